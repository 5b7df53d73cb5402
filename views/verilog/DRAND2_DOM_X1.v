// DRAND2_DOM_X1, written by char/verilog.tcl from the typical Liberty.
`timescale 1ns / 1ps

`celldefine
primitive DRAND2_DOM_X1_Y_T (Q, A_T, B_T, EN);
  output Q;
  reg Q;
  input A_T, B_T, EN;
  table
    0 0 0 : 0 : 0 ;
    0 0 0 : 1 : 0 ;
    0 0 0 : x : 0 ;
    0 0 1 : 0 : 0 ;
    0 0 1 : 1 : 1 ;
    0 0 x : 0 : 0 ;
    0 1 0 : 0 : 0 ;
    0 1 0 : 1 : 0 ;
    0 1 0 : x : 0 ;
    0 1 1 : 0 : 0 ;
    0 1 1 : 1 : 1 ;
    0 1 x : 0 : 0 ;
    0 x 0 : 0 : 0 ;
    0 x 0 : 1 : 0 ;
    0 x 0 : x : 0 ;
    0 x 1 : 0 : 0 ;
    0 x 1 : 1 : 1 ;
    0 x x : 0 : 0 ;
    1 0 0 : 0 : 0 ;
    1 0 0 : 1 : 0 ;
    1 0 0 : x : 0 ;
    1 0 1 : 0 : 0 ;
    1 0 1 : 1 : 1 ;
    1 0 x : 0 : 0 ;
    1 1 0 : 0 : 0 ;
    1 1 0 : 1 : 0 ;
    1 1 0 : x : 0 ;
    1 1 1 : 0 : 1 ;
    1 1 1 : 1 : 1 ;
    1 1 1 : x : 1 ;
    1 x 0 : 0 : 0 ;
    1 x 0 : 1 : 0 ;
    1 x 0 : x : 0 ;
    1 x 1 : 1 : 1 ;
    x 0 0 : 0 : 0 ;
    x 0 0 : 1 : 0 ;
    x 0 0 : x : 0 ;
    x 0 1 : 0 : 0 ;
    x 0 1 : 1 : 1 ;
    x 0 x : 0 : 0 ;
    x 1 0 : 0 : 0 ;
    x 1 0 : 1 : 0 ;
    x 1 0 : x : 0 ;
    x 1 1 : 1 : 1 ;
    x x 0 : 0 : 0 ;
    x x 0 : 1 : 0 ;
    x x 0 : x : 0 ;
    x x 1 : 1 : 1 ;
  endtable
endprimitive

primitive DRAND2_DOM_X1_Y_F (Q, A_F, B_F, EN);
  output Q;
  reg Q;
  input A_F, B_F, EN;
  table
    0 0 0 : 0 : 0 ;
    0 0 0 : 1 : 0 ;
    0 0 0 : x : 0 ;
    0 0 1 : 0 : 0 ;
    0 0 1 : 1 : 1 ;
    0 0 x : 0 : 0 ;
    0 1 0 : 0 : 0 ;
    0 1 0 : 1 : 0 ;
    0 1 0 : x : 0 ;
    0 1 1 : 0 : 1 ;
    0 1 1 : 1 : 1 ;
    0 1 1 : x : 1 ;
    0 x 0 : 0 : 0 ;
    0 x 0 : 1 : 0 ;
    0 x 0 : x : 0 ;
    0 x 1 : 1 : 1 ;
    1 0 0 : 0 : 0 ;
    1 0 0 : 1 : 0 ;
    1 0 0 : x : 0 ;
    1 0 1 : 0 : 1 ;
    1 0 1 : 1 : 1 ;
    1 0 1 : x : 1 ;
    1 1 0 : 0 : 0 ;
    1 1 0 : 1 : 0 ;
    1 1 0 : x : 0 ;
    1 1 1 : 0 : 1 ;
    1 1 1 : 1 : 1 ;
    1 1 1 : x : 1 ;
    1 x 0 : 0 : 0 ;
    1 x 0 : 1 : 0 ;
    1 x 0 : x : 0 ;
    1 x 1 : 0 : 1 ;
    1 x 1 : 1 : 1 ;
    1 x 1 : x : 1 ;
    x 0 0 : 0 : 0 ;
    x 0 0 : 1 : 0 ;
    x 0 0 : x : 0 ;
    x 0 1 : 1 : 1 ;
    x 1 0 : 0 : 0 ;
    x 1 0 : 1 : 0 ;
    x 1 0 : x : 0 ;
    x 1 1 : 0 : 1 ;
    x 1 1 : 1 : 1 ;
    x 1 1 : x : 1 ;
    x x 0 : 0 : 0 ;
    x x 0 : 1 : 0 ;
    x x 0 : x : 0 ;
    x x 1 : 1 : 1 ;
  endtable
endprimitive

module DRAND2_DOM_X1 (A_T, A_F, B_T, B_F, EN, Y_T, Y_F);
  input A_T, A_F, B_T, B_F, EN;
  output Y_T, Y_F;

  DRAND2_DOM_X1_Y_T rail_Y_T (Y_T, A_T, B_T, EN);
  DRAND2_DOM_X1_Y_F rail_Y_F (Y_F, A_F, B_F, EN);

  specify
    (A_T => Y_T) = (0.146, 0.146);
    (B_T => Y_T) = (0.149, 0.149);
    (EN => Y_T) = (0.150, 0.222);
    (A_F => Y_F) = (0.134, 0.134);
    (B_F => Y_F) = (0.133, 0.133);
    (EN => Y_F) = (0.135, 0.223);
  endspecify
endmodule
`endcelldefine
