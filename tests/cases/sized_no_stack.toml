# MR1 with a series count of zero

[MR1]
model = "nfet_01v8"
w = 1.0
l = 18.0
units = 1
stack = 0
