module wide(A, Y);
  input [1:0] A;
  wire [1:0] A;
  output Y;
  wire Y;
  inv_a _0_ (
    .A(A[0]),
    .Y(Y)
  );
endmodule
