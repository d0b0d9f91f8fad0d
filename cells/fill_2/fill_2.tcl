# fill_2 layout

draw::begin fill_2 2 fill
