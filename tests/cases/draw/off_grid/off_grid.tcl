# Cell placing a shape between grid points

draw::begin off_grid 1 logic
draw::rect li1 0.145 0.5 0.3125 0.9
