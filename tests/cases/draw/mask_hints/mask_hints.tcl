# Tap-class cell with three nsdm hint rectangles and two psdm

draw::begin mask_hints 2 tap

# Add a third nsdm rectangle inside the psdm gap
draw::hint NSDM 0.23 1.60 0.69 1.80
