# A sized design whose second table is cut off mid-line
[Mn3]
model = "nfet_01v8"
w = 2.0
l = 4.0
units = 4

[Mn4
model = "nfet_01v8"
w = 2.
