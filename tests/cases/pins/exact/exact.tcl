# Two crossings on A, three on B

draw::begin exact 3 logic
draw::pin A input 0.145 0.34 0.405 1.02
draw::pin B input 1.005 0.34 1.265 1.36
