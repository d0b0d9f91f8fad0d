// tgff_1 transmission-gate D flip-flop, positive edge

module tgff_1 (D, CLK, Q, VPWR, VGND, VPB, VNB);
  input D, CLK;
  output Q;
  inout VPWR, VGND, VPB, VNB;

  reg Q;

  // take D at the rising clock edge
  always @(posedge CLK)
    Q <= D;
endmodule
