# Cell painting a layer the drawing procedures do not know

draw::begin bad_layer 1 logic
draw::rect met9 0.1 0.5 0.3 0.7
