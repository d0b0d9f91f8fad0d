# Cell with a clock input

draw::begin pin_clock 3 logic
draw::pin CLK input 0.145 0.34 0.405 1.02 clock
