ueno_vref line regulation of VREF for a supply from 1.4 to 2.0 V
.param im_design=100n supply_low=1.4 supply_high=2.0 supply_step=0.025
.csparam im_design={im_design} supply_low={supply_low} supply_high={supply_high} supply_step={supply_step}

* Supply and loads
VDD VDD 0 {vdd}
XDUT VDD 0 VREF IBIAS ueno_vref
CLOAD VREF 0 1p
VIBIAS IBIAS ibias_load 0
XMLOAD ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 mult=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point at the corner's supply
op
let im_ratio = i(vibias) / im_design

* ngspice exits 0 after a failed let or meas, and the vector keeps its old value or stays undefined.
* Print a figure only if it is a finite number, and otherwise end the run with exit code 1.
foreach figure im_ratio
  if abs($figure) < 1e30
    print $figure
  else
    echo "Error: $figure could not be computed"
    quit 1
  end
end

* Supply sweep
dc VDD $&supply_low $&supply_high $&supply_step
wrdata line_sweep.txt v(vref) i(vibias)

* A sweep that stopped early, or left the operating point as the current plot, is too short.
let points = floor((supply_high - supply_low) / supply_step + 0.5) + 1
if length(v(vref)) = points
  let rl_ppm = (vecmax(v(vref)) - vecmin(v(vref))) / ((supply_high - supply_low) * mean(v(vref))) * 1e6
end

foreach figure rl_ppm
  if abs($figure) < 1e30
    print $figure
  else
    echo "Error: $figure could not be computed"
    quit 1
  end
end
.endc
.end
