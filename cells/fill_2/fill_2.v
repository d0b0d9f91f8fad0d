// fill_2 filler

module fill_2 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
