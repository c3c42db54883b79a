# Lz reaches past the longest model bin
[variables.Lz]
kind = "length"
unit = "um"
min = 4.0
max = 24.0
ties = ["Mz.l"]

[devices]
Mz = { model = "nfet_01v8", stack = 8, w = 0.42, units = 1 }
