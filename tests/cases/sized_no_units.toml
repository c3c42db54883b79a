# Mn5 without its count of units
[Mn5]
model = "nfet_01v8"
w = 2.0
l = 4.0
