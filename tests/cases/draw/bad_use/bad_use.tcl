# Cell with a pin of no known use

draw::begin bad_use 1 logic
draw::pin A input 0.145 0.34 0.315 1.0 reset
