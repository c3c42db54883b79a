# Lv lacks its upper bound
[variables.Lv]
kind = "length"
unit = "um"
min = 2.0
ties = ["Mn7.l"]

[devices]
Mn7 = { model = "nfet_01v8", stack = 1, w = 1.6, units = 1 }
