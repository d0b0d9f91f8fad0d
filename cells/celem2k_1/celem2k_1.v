// celem2k_1 C-element with keeper

module celem2k_1 (A, B, Y, VPWR, VGND, VPB, VNB);
  input A, B;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  reg Y;

  // follow when inputs agree
  always @*
    if (A == B) Y = A;
endmodule
