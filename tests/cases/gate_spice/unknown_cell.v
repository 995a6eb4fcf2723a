module odd(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  buf_z _0_ (
    .A(A),
    .X(Y)
  );
endmodule
