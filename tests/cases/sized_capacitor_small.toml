# Cc one grid step below the least side of a MIM capacitor

[Cc]
model = "cap_mim_m3_1"
w = 0.995
l = 25.0
units = 1
