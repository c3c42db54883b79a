# Mn4 at 0.415 um, one grid step below the model bins
[Mn4]
model = "nfet_01v8"
w = 0.415
l = 4.0
units = 2
