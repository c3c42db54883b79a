# A space whose variable table is cut off mid-line
[variables.Lv]
kind = "length"
unit = "um"
min = 2.0
max = 10.0
ties = ["Mn7.l"

[devices
