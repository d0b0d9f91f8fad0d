# tap_1 layout

draw::begin tap_1 1 tap

# Substrate tap to VGND
draw::rect psd 0.145 0.55 0.315 1.01
draw::rect psc 0.145 0.67 0.315 0.84
draw::rect li1 0.145 0.0 0.315 0.92

# N-well tap to VPWR
draw::rect nsd 0.145 3.05 0.315 3.51
draw::rect nsc 0.145 3.22 0.315 3.39
draw::rect li1 0.145 3.14 0.315 4.08
