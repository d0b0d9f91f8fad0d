# Cell with a pin of no known direction

draw::begin bad_direction 1 logic
draw::pin A sideways 0.145 0.5 0.315 1.0
