# tgff_1 layout

draw::begin tgff_1 14 logic

# Draw the n strips: flop body, clock input and I7, output inverter
draw::rect ndiff 0.135 0.32 3.96 0.74
draw::rect ndiff 4.24 0.32 5.35 0.74
draw::rect ndiff 5.62 0.32 6.30 0.97

# Draw the p strips, widened under the 0.64 um and 1.0 um pfets
# Each step sits 0.25 um from the wide gate (poly.7) and 0.075 um from the narrow one (poly.4).
draw::rect pdiff 0.135 3.27 3.96 3.69
draw::rect pdiff 1.485 3.20 2.135 3.84
draw::rect pdiff 3.295 3.20 3.96 3.84
draw::rect pdiff 4.24 3.20 5.35 3.84
draw::rect pdiff 5.62 2.845 6.30 3.845

# Add the inverter gates, one column each
draw::rect poly 1.26 0.19 1.41 3.82
draw::rect poly 1.735 0.19 1.885 3.97
draw::rect poly 3.07 0.19 3.22 3.82
draw::rect poly 3.545 0.19 3.695 3.97
draw::rect poly 4.505 0.19 4.655 3.97
draw::rect poly 4.935 0.19 5.085 3.97
draw::rect poly 5.885 0.19 6.035 3.975

# Split the transmission-gate columns
# Each gate's ckb halves meet on a bar at y 1.53, with ck contacted below it on the n side
# and above it on the p side.
draw::rect poly 0.40 0.19 0.55 1.665
draw::rect poly 0.40 2.785 0.55 3.82
draw::rect poly 0.83 0.19 0.98 1.185
draw::rect poly 0.83 1.395 0.98 3.82
draw::rect poly 0.40 1.395 0.98 1.665
draw::rect poly 2.21 0.19 2.36 1.185
draw::rect poly 2.21 1.395 2.36 3.82
draw::rect poly 2.64 0.19 2.79 1.665
draw::rect poly 2.64 2.785 2.79 3.82
draw::rect poly 2.21 1.395 2.79 1.665

# Join both sb gates of the slave side
draw::rect poly 4.935 1.735 6.035 2.005

# Contact the gates, each on its net's line
foreach {x y} {
    0.905 1.02  2.285 1.02  4.58 1.02
    3.62 1.53
    1.81 1.87
    1.335 2.41  3.145 2.41
    0.475 2.95  2.715 2.95
} {
    draw::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    draw::rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
foreach {x y} {0.69 1.53  2.50 1.53  5.485 1.87} {
    draw::rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Contact the n side
foreach x {0.26 0.69 1.12 1.57 2.05 2.50 2.93 3.385 3.835 4.365 4.795 5.225} {
    draw::contacts ndc $x 0.32 0.74
}
draw::contacts ndc 5.745 0.32 0.97
draw::contacts ndc 6.175 0.32 0.97

# Contact the p side, keeping the wide strips' contacts clear of the ck line below
foreach x {0.26 0.69 1.12 2.50 2.93} {
    draw::contacts pdc $x 3.27 3.69
}
foreach x {1.57 2.05 3.385 3.835 4.365 5.225} {
    draw::contacts pdc $x 3.29 3.62
}
draw::contacts pdc 4.795 3.20 3.84
draw::contacts pdc 5.745 2.885 3.805
draw::contacts pdc 6.175 2.885 3.60

# Tie the sources to the rails
foreach x {1.57 3.385 4.795} {
    draw::rect li1 [expr {$x - 0.085}] 0.0 [expr {$x + 0.085}] 0.695
}
draw::rect li1 5.66 0.0 5.83 0.98
foreach x {1.57 3.385} {
    draw::rect li1 [expr {$x - 0.085}] 3.29 [expr {$x + 0.085}] 4.08
}
draw::rect li1 4.71 3.185 4.88 4.08
draw::rect li1 5.66 2.84 5.83 4.08

# Strap each drain node from the n side to the p side on met1
# The lines cross the cell on li1, so every node they pass is strapped on met1.
foreach {x top lines} {
    0.69 3.48 1.87
    1.12 3.48 {}
    2.05 3.455 2.41
    2.50 3.48 1.87
    2.93 3.48 {}
    3.835 3.455 {1.02 2.95}
    4.365 3.455 1.53
} {
    draw::rect met1 [expr {$x - 0.115}] 0.385 [expr {$x + 0.115}] [expr {$top + 0.145}]
    foreach y [list 0.53 $top {*}$lines] {
        draw::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Strap D from above its pin, so that the pin keeps two crossings clear of mcon.2
draw::rect met1 0.145 1.385 0.375 3.625
draw::rect mcon 0.175 1.445 0.345 1.615
draw::rect mcon 0.175 3.395 0.345 3.565

# Strap s at the narrow width beside CLK, so that CLK's access pads keep met1.2
draw::rect met1 5.155 0.385 5.295 3.60
foreach y {0.53 2.41 3.455} {
    draw::rect met1 5.11 [expr {$y - 0.145}] 5.34 [expr {$y + 0.145}]
    draw::rect mcon 5.14 [expr {$y - 0.085}] 5.31 [expr {$y + 0.085}]
}

# Run the lines: ck below, ckb, m and sb, mb and s, ck above
draw::rect li1 0.74 0.935 3.92 1.105
draw::rect li1 0.525 1.445 4.45 1.615
draw::rect li1 0.605 1.785 1.975 1.955
draw::rect li1 2.415 1.785 5.65 1.955
draw::rect li1 1.17 2.325 2.135 2.495
draw::rect li1 2.98 2.325 5.31 2.495
draw::rect li1 0.31 2.865 3.92 3.035

# Add the pins
draw::pin D input 0.145 0.365 0.345 1.615
draw::rect li1 4.415 0.935 4.915 1.105
draw::pin CLK input 4.745 0.935 4.915 1.615
draw::pin Q output 6.09 0.31 6.295 3.575
