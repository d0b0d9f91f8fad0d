// buf_2 buffer

module buf_2 (A, X, VPWR, VGND, VPB, VNB);
  input A;
  output X;
  inout VPWR, VGND, VPB, VNB;

  assign X = A;
endmodule
