module extra(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  inv_a _0_ (
    .A(A),
    .B(A),
    .Y(Y)
  );
endmodule
