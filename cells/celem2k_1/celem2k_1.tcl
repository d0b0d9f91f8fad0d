# celem2k_1 layout

draw::begin celem2k_1 7 logic

# Draw the n strip, narrowed under the keeper
draw::rect ndiff 0.135 0.265 1.59 0.915
draw::rect ndiff 1.59 0.265 3.08 0.685

# Draw the p strip, narrowed under the keeper and the output pfet
draw::rect pdiff 0.565 2.345 1.595 3.845
draw::rect pdiff 1.595 3.425 1.895 3.845
draw::rect pdiff 1.895 2.845 2.62 3.845

# Add the input gates
draw::rect poly 0.83 0.135 0.98 3.975
draw::rect poly 1.19 0.135 1.34 3.975

# Add the output gates, separate on each side
draw::rect poly 0.40 0.135 0.55 1.355
draw::rect poly 2.205 1.835 2.355 3.975

# Add the keeper gates, long on the n side
draw::rect poly 1.665 0.135 2.815 0.815
draw::rect poly 1.67 0.815 2.14 1.265
draw::rect poly 1.67 1.265 1.82 3.975

# Tie the n-side sources to VGND
draw::contacts ndc 0.69 0.265 0.915
draw::rect li1 0.605 0.0 0.775 0.925
draw::contacts ndc 2.955 0.265 0.685
draw::rect li1 2.87 0.0 3.04 0.64

# Tie the p-side sources to VPWR
draw::contacts pdc 0.69 2.345 3.845
draw::rect li1 0.605 2.42 0.775 4.08
draw::contacts pdc 2.025 2.845 3.845
draw::rect li1 1.94 2.84 2.11 4.08

# Contact the stack outputs
draw::contacts ndc 1.48 0.265 0.685
draw::contacts pdc 1.53 3.425 3.845

# Contact the inverter outputs
draw::contacts ndc 0.26 0.265 0.915
draw::contacts pdc 2.495 2.845 3.675

# Contact the gates
draw::rect poly 0.34 1.025 0.61 1.355
draw::rect pc 0.39 1.105 0.56 1.275
draw::rect poly 0.71 1.705 0.98 2.035
draw::rect pc 0.76 1.785 0.93 1.955
draw::rect poly 1.19 1.445 1.46 1.775
draw::rect pc 1.24 1.525 1.41 1.695
draw::rect pc 1.92 1.015 2.09 1.185
draw::rect poly 2.055 1.835 2.355 2.165
draw::rect pc 2.105 1.915 2.275 2.085

# Route yb to both output gates
draw::rect li1 0.31 1.105 1.75 1.275
draw::rect li1 1.395 0.47 1.75 0.64
draw::rect li1 1.58 0.47 1.75 3.80
draw::rect li1 1.58 1.915 2.275 2.085
draw::rect li1 2.105 1.835 2.275 2.165

# Route Y to the keeper gates
draw::rect li1 1.92 0.665 2.09 1.265
draw::rect li1 1.92 1.015 2.615 1.185

# Bridge the n-side output over yb on met1, because yb splits li1 between the two outputs
draw::rect mcon 0.175 0.665 0.345 0.835
draw::rect mcon 1.92 0.665 2.09 0.835
draw::rect met1 0.115 0.635 2.15 0.865

# Add the pins
draw::rect li1 0.145 1.785 1.01 1.955
draw::pin A input 0.145 1.785 0.345 3.825
draw::rect li1 1.24 1.445 1.41 1.775
draw::pin B input 0.145 1.445 1.41 1.615
draw::pin Y output 2.445 1.015 2.615 3.825
