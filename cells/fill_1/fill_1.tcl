# fill_1 layout

draw::begin fill_1 1 fill
