# The benches of ueno_vref on a stand-in block whose VREF sits at VSS
kind = "analog"
kit = "sky130"

# signoff wants a typical corner and two extremes, and the tests run tt alone.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27

[[cell]]
name = "ueno_vref"
layout = ""
schematic = "tests/cases/vref_grounded.spice"
ports = "VDD VSS VREF IBIAS"

[[bench]]
name = "tc"
deck = "benches/tc.sp"

[[bench]]
name = "line"
deck = "benches/line.sp"
