# inv_1 with A cut to y 1.45 to 2.04

draw::begin inv_cut_short 3 logic

# Devices
draw::rect ndiff 0.535 0.40 1.215 1.05
draw::rect pdiff 0.535 2.35 1.215 3.35
draw::rect poly 0.80 0.27 0.95 3.48

# Gate input
draw::rect poly 0.185 1.65 0.95 1.80
draw::polycontact 0.32 1.72
draw::pin A input 0.145 1.45 0.405 2.04

# Sources to the rails
draw::contacts ndc 0.66 0.40 1.05
draw::rect li1 0.575 0.0 0.745 1.05
draw::contacts pdc 0.66 2.35 3.35
draw::rect li1 0.575 2.35 0.745 4.08

# Output
draw::contacts ndc 1.09 0.40 1.05
draw::contacts pdc 1.09 2.35 3.35
draw::pin Y output 1.005 0.32 1.24 3.43
