module clash(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  wire \n.1 ;
  wire n_1;
  inv_a _0_ (
    .A(A),
    .Y(\n.1 )
  );
  inv_a _1_ (
    .A(\n.1 ),
    .Y(n_1)
  );
  inv_a _2_ (
    .A(n_1),
    .Y(Y)
  );
endmodule
