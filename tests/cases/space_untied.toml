# Mn7.w is sized by no variable and has no constant
[variables.Lv]
kind = "length"
unit = "um"
min = 2.0
max = 10.0
ties = ["Mn7.l"]

[devices]
Mn7 = { model = "nfet_01v8", stack = 1, units = 1 }
