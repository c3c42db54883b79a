# Mn3 of a model that the kit does not have
[Mn3]
model = "nokit_nfet"
w = 2.0
l = 4.0
units = 4
