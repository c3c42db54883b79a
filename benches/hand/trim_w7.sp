ueno_vref box TC at tt against the width of Mn7
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/views/ueno_vref_parameters.spice

VDD vdd 0 1.8
XDUT vdd 0 vref ibias ueno_vref
Vbias ibias load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1
Cload vref 0 1p

.control
set num_threads=1
foreach width 1.09 1.4 1.5 1.6 1.7 1.8 2.0
  alterparam ueno_vref mn7_w = $width
  reset
  dc temp -40 125 5
  let vref = v(vref)
  let tc_ppm = (vecmax(vref) - vecmin(vref)) / (165 * mean(vref)) * 1e6
  let vref_mean = mean(vref)
  let im_na = mean(i(vbias)) * 1e9
  echo "w7 = $width tc_ppm = $&tc_ppm vref_mean = $&vref_mean im_mean_na = $&im_na"
end
.endc
.end
