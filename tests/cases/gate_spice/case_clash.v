module sync(CLK, BIAS_OK, Q);
  input CLK;
  wire CLK;
  input BIAS_OK;
  wire BIAS_OK;
  output Q;
  wire Q;
  wire bias_ok;
  flop_a _0_ (
    .CLK(CLK),
    .D(BIAS_OK),
    .Q(bias_ok),
    .RESET_B(CLK)
  );
  inv_a _1_ (
    .A(bias_ok),
    .Y(Q)
  );
endmodule
