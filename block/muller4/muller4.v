// Four-stage Muller pipeline whose first stage is a dual-rail domino half adder.
module muller4 (R_IN, A_OUT, A_T, A_F, B_T, B_F, A_IN, R_OUT, Y_T, Y_F, S_T, S_F);
  input R_IN, A_OUT, A_T, A_F, B_T, B_F;
  output A_IN, R_OUT, Y_T, Y_F, S_T, S_F;

  wire C1, V_Y, V_S, V, C2, C3, C2_N, C3_N, C4_N, A_OUT_N;

  // STAGE 1
  CEL2_SS_X1 c1 (.A(R_IN), .B(C2_N), .Y(C1));
  DRAND2_DOM_X1 and2 (.A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F), .EN(C1), .Y_T(Y_T), .Y_F(Y_F));
  DRXOR2_DOM_X1 xor2 (.A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F), .EN(C1), .Y_T(S_T), .Y_F(S_F));
  TH12_X1 valid_y (.A(Y_T), .B(Y_F), .Y(V_Y));
  TH12_X1 valid_s (.A(S_T), .B(S_F), .Y(V_S));
  CEL2_MAJ_X1 valid (.A(V_Y), .B(V_S), .Y(V));
  CEL2_MAJ_X1 cj (.A(C1), .B(V), .Y(A_IN));

  // STAGES 2 TO 4
  CEL2_MAJ_X1 c2 (.A(A_IN), .B(C3_N), .Y(C2));
  CEL2_SS_X1 c3 (.A(C2), .B(C4_N), .Y(C3));
  CEL2_MAJ_X1 c4 (.A(C3), .B(A_OUT_N), .Y(R_OUT));

  // INVERTED ACKNOWLEDGES
  INV_X1 c2_n (.A(C2), .Y(C2_N));
  INV_X1 c3_n (.A(C3), .Y(C3_N));
  INV_X1 c4_n (.A(R_OUT), .Y(C4_N));
  INV_X1 a_out_n (.A(A_OUT), .Y(A_OUT_N));
endmodule
