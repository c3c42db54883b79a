# Mn7 at 20.005 um, one grid step past the model bins
[Mn7]
model = "nfet_01v8"
w = 1.0
l = 20.005
units = 1
