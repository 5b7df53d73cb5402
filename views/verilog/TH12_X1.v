// TH12_X1, written by char/verilog.tcl from the typical Liberty.
`timescale 1ns / 1ps

`celldefine
module TH12_X1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = A|B;

  specify
    (A => Y) = (0.118, 0.130);
    (B => Y) = (0.112, 0.127);
  endspecify
endmodule
`endcelldefine
