# The series count of MR1 given as a variable of kind series
[variables.SR]
kind = "series"
unit = "none"
min = 1
max = 4
ties = ["MR1.units"]

[devices]
MR1 = { model = "nfet_01v8", stack = 2, w = 1.0, l = 16.0 }
