// CEL2_SS_X1, written by char/verilog.tcl from the typical Liberty.
`timescale 1ns / 1ps

`celldefine
primitive CEL2_SS_X1_state (Q, A, B);
  output Q;
  reg Q;
  input A, B;
  table
    0 0 : 0 : 0 ;
    0 0 : 1 : 0 ;
    0 0 : x : 0 ;
    0 1 : 0 : 0 ;
    0 1 : 1 : 1 ;
    0 x : 0 : 0 ;
    1 0 : 0 : 0 ;
    1 0 : 1 : 1 ;
    1 1 : 0 : 1 ;
    1 1 : 1 : 1 ;
    1 1 : x : 1 ;
    1 x : 1 : 1 ;
    x 0 : 0 : 0 ;
    x 1 : 1 : 1 ;
  endtable
endprimitive

module CEL2_SS_X1 (A, B, Y);
  input A, B;
  output Y;

  CEL2_SS_X1_state state (Y, A, B);

  specify
    (A => Y) = (0.150, 0.194);
    (B => Y) = (0.156, 0.199);
  endspecify
endmodule
`endcelldefine
