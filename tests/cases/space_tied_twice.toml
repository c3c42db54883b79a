# Mn7.l is sized by both Lv and L7
[variables.Lv]
kind = "length"
unit = "um"
min = 2.0
max = 10.0
ties = ["Mn6.l", "Mn7.l"]

[variables.L7]
kind = "length"
unit = "um"
min = 2.0
max = 10.0
ties = ["Mn7.l"]

[devices]
Mn6 = { model = "nfet_01v8", stack = 1, w = 8.0, units = 2 }
Mn7 = { model = "nfet_01v8", stack = 1, w = 1.6, units = 1 }
