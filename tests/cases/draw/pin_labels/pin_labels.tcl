# Cell with pins whose centres lie off the crossings

draw::begin pin_labels 2 logic

# Centre midway between two vertical tracks, on track 1
draw::pin A input 0.145 0.425 0.775 0.595

# Centre nearer track 4 than track 3
draw::pin B input 0.145 1.105 0.315 1.635

# Centre nearer the second vertical track, on track 6
draw::pin C input 0.145 2.125 0.815 2.295

# Contact at the crossing flush with the bottom edge
draw::pin D input 0.605 3.145 0.775 3.56
