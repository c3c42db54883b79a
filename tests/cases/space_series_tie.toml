# A count that ties the series count of MR1
[variables.SR]
kind = "count"
unit = "none"
min = 1
max = 4
ties = ["MR1.stack"]

[devices]
MR1 = { model = "nfet_01v8", stack = 2, w = 1.0, l = 16.0, units = 1 }
