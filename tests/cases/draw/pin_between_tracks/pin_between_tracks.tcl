# Cell whose pin lies between two horizontal tracks

draw::begin pin_between_tracks 1 logic
draw::pin A input 0.145 0.55 0.315 0.80
