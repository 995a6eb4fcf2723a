module open(CLK, Q);
  input CLK;
  wire CLK;
  output Q;
  wire Q;
  flop_a _0_ (
    .CLK(CLK),
    .D(Q),
    .Q(Q),
    .RESET_B()
  );
endmodule
