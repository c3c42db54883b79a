# A design that sizes Mn7 alone
[Mn7]
model = "nfet_01v8"
w = 1.0
l = 4.0
units = 1
