ueno_vref start-up on a DC supply sweep from 0 V, each point started from the last
.param im_design=100n supply_step=10m ramp_time=1 judged_from=1.4 op_floor=0.1
.csparam im_design={im_design} supply={vdd} supply_step={supply_step} ramp_time={ramp_time}
.csparam judged_from={judged_from} op_floor={op_floor}

* Supply and loads
* The DC value serves the sweep and the operating points, and the ramp serves the retry alone.
VDD VDD 0 DC {vdd} PWL(0 0 {ramp_time} {vdd})
XDUT VDD 0 VREF IBIAS ueno_vref
CLOAD VREF 0 1p
VIBIAS IBIAS ibias_load 0
XMLOAD ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 mult=1

* Continuation probe
* A bistable node of ideal elements, apart from the block. It stays low on a sweep that starts each point from
* the last, and the nodeset lifts it to its high state in any solution made afresh.
RHOLD hold 0 1
BHOLD 0 hold I = v(vdd) / (1 + exp(-(v(hold) - 0.5) / 0.02))
.nodeset v(hold)=2.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Compatibility mode
* signoff runs sky130 with ngbehavior=hsa, and in the HSPICE mode ngspice solves every point of a DC sweep
* afresh from the initial guesses of the devices. ngspice reads ngbehavior again only when it sources a file,
* so the mode is dropped for the sweep and restored after it through an empty command script.
echo "*ng_script" > dcstart_compat.cir
if $?ngbehavior
  set behaviour = $ngbehavior
  unset ngbehavior
  source dcstart_compat.cir
end

* Supply sweep
* Newton may take thousands of iterations where the amplifier takes over the loop, and past the limit ngspice
* solves the point afresh, which the probe reports. The limit is raised for the sweep alone and then set back to
* the default of 50, because every step of gmin stepping in the operating points below also runs up to it.
option itl2=10000
dc vdd 0 $&supply $&supply_step

* Retry on a slow ramp
* At the turn-on of the core VREF can jump by half a volt within one step, and Newton then fails to reach the
* new state from the point before it, at some steps and not at others. The retry follows the supply instead on
* a ramp from 0 V, each time point started from the last, so slow that the block stays in its DC state. The
* ramp is read on the supply_step grid, so the judged points and their operating points stay the same. At the
* default reltol of 1e-3 the ramp left VREF of one sample 0.26 % off its operating point, at 1e-4 0.02 %.
if vecmax(v(hold)) > 0.1
  let step_mv = supply_step * 1e3
  echo "dcstart: a point of the $&step_mv mV sweep was solved afresh, following the supply again on a ramp of $&ramp_time s"
  let ramp_step = ramp_time * supply_step / supply
  option reltol=1e-4
  tran $&ramp_step $&ramp_time 0 $&ramp_step uic
  option reltol=1e-3
  let ramp_end = time[length(time) - 1]
  if ramp_end < ramp_time * 0.999999
    echo "Error: the ramp of the retry stopped at $&ramp_end s, before its end at $&ramp_time s"
    quit 1
  end
  linearize v(vdd) v(vref) i(vibias) v(hold)
end
option itl2=50
set sweep = $curplot
if $?behaviour
  set ngbehavior = $behaviour
  source dcstart_compat.cir
end

let points = floor(supply / supply_step + 0.5) + 1
let first = floor(judged_from / supply_step + 0.5)
let count = points - first
let last = points - 1
if count < 1
  echo "Error: no point of the sweep to $&supply V lies at or above $&judged_from V"
  quit 1
end
let vref_sweep = v(vref)
let supply_sweep = v(vdd)
let ibias_sweep = i(vibias)
let hold_sweep = v(hold)
if length(vref_sweep) = points & length(supply_sweep) = points & length(ibias_sweep) = points & length(hold_sweep) = points
  wrdata dcstart_sweep.txt vref_sweep ibias_sweep
else
  echo "Error: the sweep to $&supply V stopped early or VREF and the IBIAS current could not be read"
  quit 1
end
if abs(supply_sweep[last] - supply) > supply_step * 1e-3 | abs(supply_sweep[first] - judged_from) > supply_step * 1e-3
  echo "Error: the sweep does not step through $&judged_from V to $&supply V"
  quit 1
end
if vecmax(hold_sweep) > 0.1
  echo "Error: a point of the sweep was solved afresh, not from the point before it"
  quit 1
end

* Operating point at each judged supply
* Each op starts afresh from the initial guesses of the devices, not from the sweep.
let vref_op = vector(count)
let k = 0
while k < count
  let level = supply_sweep[first + k]
  set level_text = "$&level"
  alter vdd dc = $level_text
  op
  set point = $curplot
  let vref_here = v(vref)
  let im_here = i(vibias) / im_design
  if length(vref_here) <> 1 | length(im_here) <> 1
    echo "Error: the operating point at $level_text V failed"
    quit 1
  end
  if abs(vref_here) > 1e30 | abs(im_here) > 1e30 | vref_here <= 0
    echo "Error: VREF at the operating point at $level_text V is not a positive number"
    quit 1
  end
  * An operating point in the zero-current state is no reference, since a ratio of two zeros would pass.
  if im_here < op_floor
    echo "Error: the operating point at $level_text V is in the zero-current state, its IBIAS current is $&im_here IM"
    quit 1
  end
  setplot $sweep
  let vref_op[k] = {$point}.vref_here
  destroy $point
  let k = k + 1
end

* Ratios from judged_from up
let ratio = vref_sweep[first, last] / vref_op
let supply_judged = supply_sweep[first, last]
let ratio_least = vecmin(ratio)
let ratio_greatest = vecmax(ratio)
let im_ratio = ibias_sweep[last] / im_design
setplot new
let supply_judged = {$sweep}.supply_judged
let ratio = {$sweep}.ratio
let vref_op = {$sweep}.vref_op
setscale supply_judged
wrdata dcstart_ratio.txt ratio vref_op
setplot $sweep

* ngspice exits 0 after a failed let or meas, and the vector keeps its old value or stays undefined.
* Print a figure only if it is a finite number, and otherwise end the run with exit code 1.
* vref_ratio is printed at both extremes, so that each of its rows judges both.
foreach extreme ratio_least ratio_greatest
  if abs($extreme) < 1e30
    let vref_ratio = $extreme
    print vref_ratio
  else
    echo "Error: $extreme could not be computed"
    quit 1
  end
end
foreach figure im_ratio
  if abs($figure) < 1e30
    print $figure
  else
    echo "Error: $figure could not be computed"
    quit 1
  end
end
.endc
.end
