# maj3_1 layout

draw::begin maj3_1 7 logic

# Draw the diffusion strips
draw::rect ndiff 0.135 0.815 3.03 1.465
draw::rect pdiff 0.135 2.265 3.03 3.265

# Draw the gate columns B A C B A and the output inverter
draw::rect poly 0.40 0.265 0.55 3.395
draw::rect poly 0.83 0.685 0.98 3.815
draw::rect poly 1.26 0.685 1.41 3.395
draw::rect poly 1.69 0.265 1.84 3.395
draw::rect poly 2.05 0.685 2.20 3.815
draw::rect poly 2.48 0.685 2.63 3.395

# Join both B gates under the n strip and both A gates over the p strip
# B and A alternate along the row, so they cannot both be joined in li1.
draw::rect poly 0.40 0.265 1.84 0.415
draw::rect poly 0.83 3.665 2.20 3.815

# Contact A on its strap, above the p strip
draw::rect pc 1.295 3.655 1.465 3.825
draw::rect poly 1.215 3.605 1.545 3.875
draw::rect li1 1.215 3.655 1.545 3.825
draw::pin A input 0.945 3.485 2.085 3.655

# Contact B on its strap, below the n strip
draw::rect pc 1.065 0.255 1.235 0.425
draw::rect poly 0.985 0.205 1.315 0.475
draw::rect li1 0.985 0.255 1.315 0.425
draw::pin B input 0.945 0.425 2.085 0.595

# Contact C between the strips
draw::polycontact 1.335 1.87
draw::pin C input 0.605 1.785 1.42 1.955

# Tie both VGND nodes to the rail
draw::contacts ndc 0.69 0.855 1.025
draw::rect li1 0.605 0.0 0.775 1.105
draw::contacts ndc 2.34 0.855 1.425
draw::rect li1 2.255 0.0 2.425 1.475

# Tie both VPWR nodes to the rail
draw::contacts pdc 0.69 3.055 3.225
draw::rect li1 0.605 2.975 0.775 4.08
draw::contacts pdc 2.34 2.305 3.225
draw::rect li1 2.255 2.26 2.425 4.08

# Strap n2 along the top of the n strip
draw::rect ndc 0.175 1.235 0.345 1.405
draw::rect li1 0.175 1.155 0.345 1.485
draw::rect ndc 1.035 1.235 1.205 1.405
draw::rect li1 1.035 1.155 1.205 1.485
draw::rect li1 0.175 1.275 1.205 1.445

# Strap p2 along the bottom of the p strip
draw::rect pdc 0.175 2.325 0.345 2.495
draw::rect li1 0.175 2.245 0.345 2.575
draw::rect pdc 1.035 2.325 1.205 2.495
draw::rect li1 1.035 2.245 1.205 2.575
draw::rect li1 0.175 2.325 1.205 2.495

# Route xn from both drains past the B gate to the inverter input
draw::rect ndc 1.465 1.255 1.635 1.425
draw::rect li1 1.465 1.175 1.635 1.505
draw::rect li1 1.465 1.255 2.03 1.425
draw::rect pdc 1.465 2.305 1.635 2.475
draw::rect li1 1.465 2.225 1.635 2.555
draw::rect li1 1.465 2.305 2.03 2.475
draw::rect li1 1.86 1.255 2.03 2.475
draw::polycontact 2.555 1.87
draw::rect li1 1.86 1.785 2.64 1.955

# Widen the output drains onto the track at x = 2.99
# The X contacts sit 0.135 um further from the inverter gate than the rules need, so that
# this column keeps li.3 to the inverter's poly contact.
draw::contacts ndc 2.905 0.815 1.465
draw::contacts pdc 2.905 2.265 3.265
draw::pin X output 2.82 0.805 3.075 3.27
