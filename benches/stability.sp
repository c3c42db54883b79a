ueno_vref loop gain at pgate by Tian's method
* lamps.loop writes loop_corner.spice (models, temperature and vdd) and loop_block.spice (the block split
* at pgate, as ueno_vref_probe) next to this deck, runs it, and forms T from the two wrdata files.
.include loop_corner.spice
.include loop_block.spice
.param im_design=100n
.csparam im_design={im_design}

* Supply and loads, with 2 pF of the user's gate capacitance on the IBIAS leg
VDD VDD 0 {vdd}
XDUT VDD 0 VREF IBIAS pgate_amplifier pgate_mirror ueno_vref_probe
CLOAD VREF 0 1p
VIBIAS IBIAS ibias_load 0
XMLOAD ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 mult=1
CGATE ibias_load 0 2p

* Probe between the amplifier output and the mirror gates: a series voltage source and a shunt
* current source into the mirror side. Both are 0 at DC, so the operating point is the block's.
VPROBE pgate_mirror pgate_amplifier DC 0 AC 1
IPROBE 0 pgate_mirror DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point
op
let im_ratio = i(vibias) / im_design
if abs(im_ratio) < 1e30
  print im_ratio
else
  echo "Error: im_ratio could not be computed"
  quit 1
end

* The sweeps start at 1 mHz, well below the dominant pole near 1 Hz, because the count of
* encirclements takes T at the lowest frequency as its value at DC.

* Voltage injection
ac dec 200 1m 100meg
wrdata loop_voltage.txt v(pgate_amplifier) v(pgate_mirror) i(vprobe)

* Current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 200 1m 100meg
wrdata loop_current.txt v(pgate_amplifier) v(pgate_mirror) i(vprobe)
.endc
.end
