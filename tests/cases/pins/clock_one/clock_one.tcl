# Clock input over one crossing

draw::begin clock_one 3 logic
draw::pin CLK input 0.145 0.34 0.405 0.68 clock
