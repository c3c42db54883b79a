# Mn6 with a count given as text
[Mn6]
model = "nfet_01v8"
w = 2.0
l = 4.0
units = "two"
