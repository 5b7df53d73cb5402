// Gate-level C-element of kit NAND gates, y = a.b + a.y + b.y.
module NAIVE_CEL (A, B, Y, VDD, VSS);
  input A, B;
  output Y;
  inout VDD, VSS;

  wire nab, nay, nby;

  sg13g2_nand2_1 x1 (.A(A), .B(B), .Y(nab), .VDD(VDD), .VSS(VSS));
  sg13g2_nand2_1 x2 (.A(A), .B(Y), .Y(nay), .VDD(VDD), .VSS(VSS));
  sg13g2_nand2_1 x3 (.A(B), .B(Y), .Y(nby), .VDD(VDD), .VSS(VSS));
  sg13g2_nand3_1 x4 (.A(nab), .B(nay), .C(nby), .Y(Y), .VDD(VDD), .VSS(VSS));
endmodule
