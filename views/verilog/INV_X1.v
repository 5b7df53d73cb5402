// INV_X1, written by char/verilog.tcl from the typical Liberty.
`timescale 1ns / 1ps

`celldefine
module INV_X1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.086, 0.079);
  endspecify
endmodule
`endcelldefine
