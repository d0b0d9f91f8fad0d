# conb_1 layout

draw::begin conb_1 3 logic

# Draw the tie devices
draw::rect ndiff 0.135 0.65 0.815 1.07
draw::rect pdiff 0.135 2.355 0.815 2.775

# Split the gate column between the strips
# The two gate contacts sit 0.64 um apart in y, so that the NPC that Magic grows around
# each keeps npc.2 (0.27 um) to the other.
draw::rect poly 0.40 0.52 0.55 1.56
draw::rect poly 0.40 1.87 0.55 2.905
draw::rect poly 0.40 1.87 0.825 2.20

# Tie the sources to the rails
draw::contacts ndc 0.26 0.65 1.07
draw::rect li1 0.175 0.0 0.345 1.025
draw::contacts pdc 0.69 2.355 2.775
draw::rect li1 0.605 2.40 0.775 4.08

# Drive the nfet gate from HI
draw::contacts pdc 0.26 2.355 2.775
draw::polycontact 0.32 1.395
draw::pin HI output 0.145 1.23 0.405 2.73

# Drive the pfet gate from LO
draw::contacts ndc 0.69 0.65 1.07
draw::polycontact 0.69 2.035
draw::pin LO output 0.605 0.695 0.775 2.20
