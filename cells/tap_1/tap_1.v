// tap_1 well taps

module tap_1 (VPWR, VGND);
  inout VPWR, VGND;
endmodule
