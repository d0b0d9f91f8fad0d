// maj3_1 majority of three

module maj3_1 (A, B, C, X, VPWR, VGND, VPB, VNB);
  input A, B, C;
  output X;
  inout VPWR, VGND, VPB, VNB;

  assign X = (A & B) | (B & C) | (A & C);
endmodule
