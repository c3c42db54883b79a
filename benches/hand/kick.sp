ueno_vref start-up kick: capacitances of su, the tail current and the threshold of the d2 clamp at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/views/ueno_vref.spice
.param vdd=1.8
.temp 27

VDD vdd 0 {vdd}
XDUT vdd 0 vref ibias ueno_vref
Vbias ibias load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1
Cload vref 0 1p

* Copies of Ck and of the gates on su, each driven alone at 1 kHz
* The gates sit at 0.6 V, near the threshold of Ms2, where su hands the kick over.
Vck ck 0 DC 0 AC 1
XCK2 ck 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 mult=1
Vgate gate 0 DC 0.6 AC 1
XGATE2_1 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=4 mult=4
XGATE4_1 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=4 mult=4

.control
set num_threads=1
op
let im_na = i(vbias) * 1e9
let tail_na = @m.xdut.xmn12_4.msky130_fd_pr__nfet_01v8[id] * 1e9
let tail_over_im = tail_na / im_na
let clamp_vth = @m.xdut.xms5.msky130_fd_pr__nfet_01v8[vth]
let clamp_pa = @m.xdut.xms5.msky130_fd_pr__nfet_01v8[id] * 1e12
let d2_minus_g1_mv = (v(xdut.d2) - v(xdut.g1)) * 1e3
let g1 = v(xdut.g1)
print im_na tail_na tail_over_im clamp_vth clamp_pa d2_minus_g1_mv g1

ac lin 1 1k 1k
let c_kick_pf = imag(-i(vck)) / (2 * pi * 1e3) * 1e12
let c_gates_pf = imag(-i(vgate)) / (2 * pi * 1e3) * 1e12
print c_kick_pf c_gates_pf
.endc
.end
