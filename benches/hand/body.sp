* Operating point of ueno_vref for the hand calculation
.include ../../build/views/ueno_vref.spice

VDD vdd 0 {vdd}
XDUT vdd 0 vref ibias ueno_vref
Vbias ibias load 0
XMload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1
Cload vref 0 1p
Btemp temp 0 V=temper

* Square-law factors of one MR1 unit in triode and one Mq9 unit in saturation
Vtriode ndrain 0 10m
Vngate1 ngate1 0 0.8
Vngate2 ngate2 0 0.9
XMnk1 ndrain ngate1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=18 m=1 mult=1
XMnk2 ndrain ngate2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=18 m=1 mult=1
Vpgate1 pgate1 0 -1.2
Vpgate2 pgate2 0 -1.3
Vpdrain pdrain 0 -1.8
XMpk1 pdrain pgate1 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=1 mult=1
XMpk2 pdrain pgate2 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=1 mult=1

.control
set num_threads=1
op

* Nodes and currents
let ut_mv = 8.617e-2 * (v(temp) + 273.15)
let im_na = i(vbias) * 1e9
let idd_ua = -i(vdd) * 1e6
let vsr_mv = v(xdut.sr) * 1e3
let mr1_kohm = v(xdut.sr) / i(vbias) / 1e3
echo "temp = $&v(temp)"
echo "ut_mv = $&ut_mv"
echo "im_na = $&im_na"
echo "idd_ua = $&idd_ua"
echo "vref = $&v(vref)"
echo "vsr_mv = $&vsr_mv"
echo "mr1_kohm = $&mr1_kohm"

let kn_ua = (@m.xmnk2.msky130_fd_pr__nfet_01v8[id] - @m.xmnk1.msky130_fd_pr__nfet_01v8[id]) / (0.1 * 0.01 / 18) * 1e6
let root_step = sqrt(@m.xmpk2.msky130_fd_pr__pfet_01v8[id]) - sqrt(@m.xmpk1.msky130_fd_pr__pfet_01v8[id])
let kp_ua = 2 * root_step * root_step / 0.01 / (0.42 / 8) * 1e6
echo "kn_ua = $&kn_ua"
echo "kp_ua = $&kp_ua"

* Headroom, in mV over four thermal voltages
let four_ut_mv = 4 * ut_mv
let mirror_vsd_mv = 1e6
foreach node p1 p2 p3 p4 p5 p8
  let vsd_mv = (v(vdd) - v(xdut.$node)) * 1e3
  if vsd_mv < mirror_vsd_mv
    let mirror_vsd_mv = vsd_mv
  end
end
let cascode_vref_vsd_mv = (v(xdut.p5) - v(vref)) * 1e3
let vds11_mv = (v(xdut.pgate) - v(xdut.tail)) * 1e3
let vds12_mv = v(xdut.tail) * 1e3
let vds13_mv = v(xdut.pcas) * 1e3
let pgate_mv = v(xdut.pgate) * 1e3
let pcas_mv = v(xdut.pcas) * 1e3
let g1_mv = v(xdut.g1) * 1e3
echo "four_ut_mv = $&four_ut_mv"
echo "mirror_vsd_mv = $&mirror_vsd_mv"
echo "cascode_vref_vsd_mv = $&cascode_vref_vsd_mv"
echo "vds11_mv = $&vds11_mv"
echo "vds12_mv = $&vds12_mv"
echo "vds13_mv = $&vds13_mv"
echo "pgate_mv = $&pgate_mv"
echo "pcas_mv = $&pcas_mv"
echo "g1_mv = $&g1_mv"

* Devices
print @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gm]
print @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vth]
print @m.xdut.xmn4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn4.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmn4.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xmn4.msky130_fd_pr__nfet_01v8[gm]
print @m.xdut.xmn7.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmn7.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xmn7.msky130_fd_pr__nfet_01v8[gm]
print @m.xdut.xmr1_1.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmr1_1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xmr1_1.msky130_fd_pr__nfet_01v8[vds]
print @m.xdut.xmr1_2.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmr1_2.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xmr1_2.msky130_fd_pr__nfet_01v8[vds]
print @m.xdut.xmn11.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn11.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmn11.msky130_fd_pr__nfet_01v8[gm]
print @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm]
print @m.xdut.xmq2.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xmq2.msky130_fd_pr__pfet_01v8[vth]
print @m.xdut.xmq9.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmq9.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xmq9.msky130_fd_pr__pfet_01v8[vth]
.endc
