// conb_1 tie high and low

module conb_1 (HI, LO, VPWR, VGND, VPB, VNB);
  output HI, LO;
  inout VPWR, VGND, VPB, VNB;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
