# Cc given a series stack, which a capacitor does not take

[Cc]
model = "cap_mim_m3_1"
w = 25.0
l = 25.0
units = 1
stack = 2
