# no corner at all
kind = "cells"

[[goal]]
figure = "inv_1.area_um2"
max = 5.6314
