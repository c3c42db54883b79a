# Mn3 with a misspelt width key
[Mn3]
model = "nfet_01v8"
width = 2.0
w = 2.0
l = 4.0
units = 4
