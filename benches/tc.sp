ueno_vref temperature coefficient of VREF from -40 to 125 C
.param im_design=100n temp_low=-40 temp_high=125 temp_step=5
.csparam im_design={im_design} temp_low={temp_low} temp_high={temp_high} temp_step={temp_step}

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

* Operating point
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

* Temperature sweep
dc temp $&temp_low $&temp_high $&temp_step
wrdata tc_sweep.txt v(vref) i(vibias)

* A sweep that stopped early, or left the operating point as the current plot, is too short.
let points = floor((temp_high - temp_low) / temp_step + 0.5) + 1
if length(v(vref)) = points
  let vref_mean = mean(v(vref))
  let tc_ppm = (vecmax(v(vref)) - vecmin(v(vref))) / ((temp_high - temp_low) * vref_mean) * 1e6
  let im_least = vecmin(i(vibias)) / im_design
  let im_greatest = vecmax(i(vibias)) / im_design
end

foreach figure tc_ppm vref_mean
  if abs($figure) < 1e30
    print $figure
  else
    echo "Error: $figure could not be computed"
    quit 1
  end
end

* im_ratio is printed again at the least and greatest core current of the sweep, so that its row
* also judges a sweep that falls into the zero-current or a high-current state at one point.
foreach extreme im_least im_greatest
  if abs($extreme) < 1e30
    let im_ratio = $extreme
    print im_ratio
  else
    echo "Error: $extreme could not be computed"
    quit 1
  end
end
.endc
.end
