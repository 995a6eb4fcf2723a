module chain(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  wire pwr;
  inv_a _0_ (
    .A(A),
    .Y(pwr)
  );
  inv_a _1_ (
    .A(pwr),
    .Y(Y)
  );
endmodule
