ueno_vref VREF at the operating point of one mismatch sample
.param im_design=100n
.csparam im_design={im_design}

* Supply and loads
VDD VDD 0 {vdd}
XDUT VDD 0 VREF IBIAS ueno_vref
CLOAD VREF 0 1p
VIBIAS IBIAS ibias_load 0
XMLOAD ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 mult=1

.control
set num_threads=1

* Operating point
op
let im_ratio = i(vibias) / im_design

* ngspice exits 0 after a failed let or meas, and the vector keeps its old value or stays undefined.
* Print a figure only if it is a finite number, and otherwise end the run with exit code 1.
foreach figure vref im_ratio
  if abs($figure) < 1e30
    print $figure
  else
    echo "Error: $figure could not be computed"
    quit 1
  end
end
.endc
.end
