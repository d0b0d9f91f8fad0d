# Cell whose pin reaches a crossing only with its bottom edge

draw::begin pin_on_outline 1 logic
draw::pin A input 0.145 0.51 0.315 0.84
