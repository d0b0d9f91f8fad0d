# buf_2 layout

draw::begin buf_2 4 logic

# Draw the strips, input stage on the left
draw::rect ndiff 0.135 0.745 1.705 1.395
draw::rect pdiff 0.135 2.09 1.705 3.09

# Add the input gate, up to its contact above the p strip
draw::rect poly 0.40 0.615 0.55 3.575

# Add the output fingers, joined between the strips
draw::rect poly 0.86 0.615 1.01 3.22
draw::rect poly 1.29 0.615 1.44 3.22
draw::rect poly 0.76 1.585 1.44 1.915

# Tie the sources to the rails
draw::contacts ndc 0.69 0.745 1.395
draw::rect li1 0.605 0.0 0.775 1.405
draw::contacts ndc 1.58 0.745 1.395
draw::rect li1 1.495 0.0 1.665 1.405
draw::contacts pdc 0.69 2.09 3.09
draw::rect li1 0.605 2.085 0.775 4.08
draw::contacts pdc 1.58 2.09 3.09
draw::rect li1 1.495 2.085 1.665 4.08

# Contact A above the p strip
draw::polycontact 0.32 3.41
draw::pin A input 0.145 2.805 0.405 3.655

# Route ab from the input drains to the output gates
# The p side gets one contact, low in the strip, so that A's pin above it reaches a third
# track crossing.
draw::contacts ndc 0.26 0.745 1.395
draw::contacts pdc 0.26 2.09 2.55
draw::rect li1 0.175 1.405 0.345 2.175
draw::polycontact 0.895 1.75
draw::rect li1 0.175 1.665 0.98 1.835

# Contact the output drains and step X past the gate contact
# X crosses between the strips 0.085 um right of its contact column, so that it keeps li.3
# (0.17 um) to the ab gate contact. That step holds no track crossing, so the pin is
# labelled on the p-side contact column.
draw::contacts ndc 1.15 0.745 1.395
draw::contacts pdc 1.15 2.185 3.05
draw::rect li1 1.15 1.235 1.32 2.28
draw::pin X output 1.065 2.11 1.235 3.12
