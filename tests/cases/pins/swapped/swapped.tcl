# Three crossings on A, two on B

draw::begin swapped 3 logic
draw::pin A input 0.145 0.34 0.405 1.36
draw::pin B input 1.005 0.34 1.265 1.02
