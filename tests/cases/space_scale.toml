# KP as a mirror ratio, with Mp1 at twice its value in units
[variables.KP]
kind = "count"
unit = "none"
min = 1
max = 4
scale = 2
ties = ["Mp1.units"]

[devices]
Mp1 = { model = "pfet_01v8", stack = 1, w = 8.0, l = 1.0 }
