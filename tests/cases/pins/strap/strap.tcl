# Input beside a VGND strap on met1

draw::begin strap 3 logic
draw::pin A input 0.145 0.34 0.405 3.74

# Run the strap up from the VGND rail
# It overlaps the pads of the three lowest crossings of A and stays 0.215 um below the fourth.
draw::rect met1 0.40 0.0 0.70 1.20
