// TH23_SS_X1, written by char/verilog.tcl from the typical Liberty.
`timescale 1ns / 1ps

`celldefine
primitive TH23_SS_X1_state (Q, A, B, C);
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
    0 1 1 : 0 : 1 ;
    0 1 1 : 1 : 1 ;
    0 1 1 : x : 1 ;
    0 1 x : 1 : 1 ;
    0 x 0 : 0 : 0 ;
    0 x 1 : 1 : 1 ;
    1 0 0 : 0 : 0 ;
    1 0 0 : 1 : 1 ;
    1 0 1 : 0 : 1 ;
    1 0 1 : 1 : 1 ;
    1 0 1 : x : 1 ;
    1 0 x : 1 : 1 ;
    1 1 0 : 0 : 1 ;
    1 1 0 : 1 : 1 ;
    1 1 0 : x : 1 ;
    1 1 1 : 0 : 1 ;
    1 1 1 : 1 : 1 ;
    1 1 1 : x : 1 ;
    1 1 x : 0 : 1 ;
    1 1 x : 1 : 1 ;
    1 1 x : x : 1 ;
    1 x 0 : 1 : 1 ;
    1 x 1 : 0 : 1 ;
    1 x 1 : 1 : 1 ;
    1 x 1 : x : 1 ;
    1 x x : 1 : 1 ;
    x 0 0 : 0 : 0 ;
    x 0 1 : 1 : 1 ;
    x 1 0 : 1 : 1 ;
    x 1 1 : 0 : 1 ;
    x 1 1 : 1 : 1 ;
    x 1 1 : x : 1 ;
    x 1 x : 1 : 1 ;
    x x 1 : 1 : 1 ;
  endtable
endprimitive

module TH23_SS_X1 (A, B, C, Y);
  input A, B, C;
  output Y;

  TH23_SS_X1_state state (Y, A, B, C);

  specify
    (A => Y) = (0.208, 0.259);
    (B => Y) = (0.218, 0.251);
    (C => Y) = (0.209, 0.250);
  endspecify
endmodule
`endcelldefine
