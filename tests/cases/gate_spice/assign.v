module pass(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  assign Y = A;
endmodule
