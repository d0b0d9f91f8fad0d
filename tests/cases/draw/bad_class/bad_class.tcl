# Cell of a class the template has no profile for

draw::begin bad_class 1 sram
