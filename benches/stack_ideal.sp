ueno_vref stack Mn3 to Mn7 on ideal current sources
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* The real IM comes from the self-biased source, which is not built yet. IM is
* held constant over temperature here, and ptat=1 makes it proportional to T.
.param lv=6 wv=8 w4=8 w7=1.09 im=100n ptat=0

* Stack
XMn3 d3 d3 d4 VSS sky130_fd_pr__nfet_01v8 W={wv} L={lv} m=12 mult=12
XMn4 d4 d3 VSS VSS sky130_fd_pr__nfet_01v8 W={w4} L={lv} m=2 mult=2
XMn5 d5 d5 d6 VSS sky130_fd_pr__nfet_01v8 W={wv} L={lv} m=12 mult=12
XMn6 d6 d5 d4 VSS sky130_fd_pr__nfet_01v8 W={wv} L={lv} m=2 mult=2
XMn7 VREF VREF d6 VSS sky130_fd_pr__nfet_01v8 W={w7} L={lv} m=1 mult=1
VSS VSS 0 0

* Ideal copies of IM
B3 0 d3 I={im*(1 - ptat + ptat*(temper + 273.15)/300.15)}
B5 0 d5 I={im*(1 - ptat + ptat*(temper + 273.15)/300.15)}
B7 0 VREF I={im*(1 - ptat + ptat*(temper + 273.15)/300.15)}

.control
set num_threads=1

* Operating point at 27 C
op
let vref_27 = v(vref)
let vgs4_27 = v(d3)
let vth4_27 = @m.xmn4.msky130_fd_pr__nfet_01v8[vth]
let gm_id_mn4 = @m.xmn4.msky130_fd_pr__nfet_01v8[gm] / @m.xmn4.msky130_fd_pr__nfet_01v8[id]
let gm_id_mn7 = @m.xmn7.msky130_fd_pr__nfet_01v8[gm] / @m.xmn7.msky130_fd_pr__nfet_01v8[id]
echo "vref_27 = $&vref_27"
echo "vgs4_27 = $&vgs4_27"
echo "vth4_27 = $&vth4_27"
echo "gm_id_mn4 = $&gm_id_mn4"
echo "gm_id_mn7 = $&gm_id_mn7"

* Constant IM
dc temp -40 125 5
wrdata stack_ideal_tc.txt v(vref)
let vref = v(vref)
let vref_mean = mean(vref)
let tc_ppm = (vecmax(vref) - vecmin(vref)) / (165 * vref_mean) * 1e6

* Points 0, 13, 14 and 33 of the sweep are -40, 25, 30 and 125 C.
let vref_slope_uvk = (vref[33] - vref[0]) / 165 * 1e6
let vgs4 = v(d3)
let vgs4_slope_uvk = (vgs4[14] - vgs4[13]) / 5 * 1e6
echo "vref_mean = $&vref_mean"
echo "tc_ppm = $&tc_ppm"
echo "vref_slope_uvk = $&vref_slope_uvk"
echo "vgs4_slope_uvk = $&vgs4_slope_uvk"
set slope_nominal = $&vref_slope_uvk

* Fault mn4_w_halved, Mn4 at wv/2
alterparam w4 = 4
reset
dc temp -40 125 5
let vref = v(vref)
let tc_ppm_mn4_half = (vecmax(vref) - vecmin(vref)) / (165 * mean(vref)) * 1e6
let vref_slope_uvk_mn4_half = (vref[33] - vref[0]) / 165 * 1e6
let shift_uvk_mn4_half = vref_slope_uvk_mn4_half - $slope_nominal
echo "tc_ppm_mn4_half = $&tc_ppm_mn4_half"
echo "vref_slope_uvk_mn4_half = $&vref_slope_uvk_mn4_half"
echo "shift_uvk_mn4_half = $&shift_uvk_mn4_half"

* IM proportional to T
alterparam w4 = 8
alterparam ptat = 1
reset
dc temp -40 125 5
let vref = v(vref)
let tc_ppm_im_ptat = (vecmax(vref) - vecmin(vref)) / (165 * mean(vref)) * 1e6
let vref_slope_uvk_im_ptat = (vref[33] - vref[0]) / 165 * 1e6
echo "tc_ppm_im_ptat = $&tc_ppm_im_ptat"
echo "vref_slope_uvk_im_ptat = $&vref_slope_uvk_im_ptat"
.endc

.end
