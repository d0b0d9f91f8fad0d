# One crossing on A, three on B

draw::begin short 3 logic
draw::pin A input 0.145 0.34 0.405 0.68
draw::pin B input 1.005 0.34 1.265 1.36
