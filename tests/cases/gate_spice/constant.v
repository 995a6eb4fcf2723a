module constant(Y);
  output Y;
  wire Y;
  inv_a _0_ (
    .A(1'h0),
    .Y(Y)
  );
endmodule
