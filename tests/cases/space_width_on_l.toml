# W7 is a width but ties the l field of Mn7
[variables.W7]
kind = "width"
unit = "um"
min = 1.0
max = 6.0
ties = ["Mn7.l"]

[devices]
Mn7 = { model = "nfet_01v8", stack = 1, w = 1.6, units = 1 }
