# Cell asking the template for a value it does not have

draw::begin bad_value 1 logic
draw::rect li1 0.145 0.5 0.315 [draw::value pin.spacing]
