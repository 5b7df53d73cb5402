// Four-stage Muller pipeline whose first stage is one bit of the dual-rail ripple-carry adder.
module muller4 (R_IN, A_OUT, A_T, A_F, B_T, B_F, C_T, C_F, A_IN, R_OUT, S_T, S_F, CO_T, CO_F);
  input R_IN, A_OUT, A_T, A_F, B_T, B_F, C_T, C_F;
  output A_IN, R_OUT, S_T, S_F, CO_T, CO_F;

  wire C1, X_T, X_F, K_T, K_F, ONE_T, ONE_F, V_S, V_K, V_CO, V;
  wire C2, C3, C2_N, C3_N, C4_N, A_OUT_N;

  // STAGE 1: SUM
  CEL2_SS_X1 c1 (.A(R_IN), .B(C2_N), .Y(C1));
  DRXOR2_DOM_X1 xor_ab (.A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F), .EN(C1), .Y_T(X_T), .Y_F(X_F));
  DRXOR2_DOM_X1 xor_xc (.A_T(X_T), .A_F(X_F), .B_T(C_T), .B_F(C_F), .EN(C1), .Y_T(S_T), .Y_F(S_F));

  // STAGE 1: CARRY
  // The raw carry K returns to null with the operands. The AND2 with a
  // constant true input holds it as CO until EN falls.
  TH23_SS_X1 carry_t (.A(A_T), .B(B_T), .C(C_T), .Y(K_T));
  TH23_SS_X1 carry_f (.A(A_F), .B(B_F), .C(C_F), .Y(K_F));
  TIEHL one (.HI(ONE_T), .LO(ONE_F));
  DRAND2_DOM_X1 hold_co (.A_T(K_T), .A_F(K_F), .B_T(ONE_T), .B_F(ONE_F), .EN(C1), .Y_T(CO_T), .Y_F(CO_F));

  // STAGE 1: COMPLETION
  // The raw carry's validity is joined too, so A_IN falls only after K has
  // returned to null.
  TH12_X1 valid_s (.A(S_T), .B(S_F), .Y(V_S));
  TH12_X1 valid_k (.A(K_T), .B(K_F), .Y(V_K));
  TH12_X1 valid_co (.A(CO_T), .B(CO_F), .Y(V_CO));
  CEL3_SS_X1 valid (.A(V_S), .B(V_K), .C(V_CO), .Y(V));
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
