# W7 lets the centre unit of the stack fall below 1 um
[variables.W7]
kind = "width"
unit = "um"
min = 0.5
max = 6.0
ties = ["Mn7.w"]

[devices]
Mn7 = { model = "nfet_01v8", stack = 1, l = 6.0, units = 1 }
