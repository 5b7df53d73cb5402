// CEL3_SS_X1, written by char/verilog.tcl from the typical Liberty.
`timescale 1ns / 1ps

`celldefine
primitive CEL3_SS_X1_state (Q, A, B, C);
  output Q;
  reg Q;
  input A, B, C;
  table
    0 0 0 : 0 : 0 ;
    0 0 0 : 1 : 0 ;
    0 0 0 : x : 0 ;
    0 0 1 : 0 : 0 ;
    0 0 1 : 1 : 1 ;
    0 0 x : 0 : 0 ;
    0 1 0 : 0 : 0 ;
    0 1 0 : 1 : 1 ;
    0 1 1 : 0 : 0 ;
    0 1 1 : 1 : 1 ;
    0 1 x : 0 : 0 ;
    0 1 x : 1 : 1 ;
    0 x 0 : 0 : 0 ;
    0 x 1 : 0 : 0 ;
    0 x 1 : 1 : 1 ;
    0 x x : 0 : 0 ;
    1 0 0 : 0 : 0 ;
    1 0 0 : 1 : 1 ;
    1 0 1 : 0 : 0 ;
    1 0 1 : 1 : 1 ;
    1 0 x : 0 : 0 ;
    1 0 x : 1 : 1 ;
    1 1 0 : 0 : 0 ;
    1 1 0 : 1 : 1 ;
    1 1 1 : 0 : 1 ;
    1 1 1 : 1 : 1 ;
    1 1 1 : x : 1 ;
    1 1 x : 1 : 1 ;
    1 x 0 : 0 : 0 ;
    1 x 0 : 1 : 1 ;
    1 x 1 : 1 : 1 ;
    1 x x : 1 : 1 ;
    x 0 0 : 0 : 0 ;
    x 0 1 : 0 : 0 ;
    x 0 1 : 1 : 1 ;
    x 0 x : 0 : 0 ;
    x 1 0 : 0 : 0 ;
    x 1 0 : 1 : 1 ;
    x 1 1 : 1 : 1 ;
    x 1 x : 1 : 1 ;
    x x 0 : 0 : 0 ;
    x x 1 : 1 : 1 ;
  endtable
endprimitive

module CEL3_SS_X1 (A, B, C, Y);
  input A, B, C;
  output Y;

  CEL3_SS_X1_state state (Y, A, B, C);

  specify
    (A => Y) = (0.215, 0.234);
    (B => Y) = (0.226, 0.239);
    (C => Y) = (0.223, 0.232);
  endspecify
endmodule
`endcelldefine
