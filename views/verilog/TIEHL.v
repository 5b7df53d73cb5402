// TIEHL, written by char/verilog.tcl from the typical Liberty.
`timescale 1ns / 1ps

`celldefine
module TIEHL (HI, LO);
  output HI, LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
