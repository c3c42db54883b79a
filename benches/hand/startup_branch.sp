ueno_vref start-up branch in operation: static current, switch leakage, su, clamp, release and pull of Ms2
* The corner is set on the .lib line alone, since .lib cannot change inside the control section.
* tests/test_startup_branch.py rewrites this line for each corner and runs the deck once per corner.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/views/ueno_vref.spice
.param supply=1.8

VDD VDD 0 {supply}
XDUT VDD 0 VREF IBIAS ueno_vref
CLOAD VREF 0 1p
VIBIAS IBIAS ibias_load 0
XMLOAD ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 mult=1

* The pull of Ms2 with su at VDD, on a copy of its four units with the drain at 1.35 V, measured
* apart since su cannot be forced inside the block.
VSU su_copy 0 {supply}
VPULL pull 0 1.35
XPULL1 pull su_copy n1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XPULL2 n1 su_copy n2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XPULL3 n2 su_copy n3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1
XPULL4 n3 su_copy 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 m=1 mult=1

.control
set num_threads=1
set numdgt=4

* Least IM of the corner
* It is carried from plot to plot as a shell variable, since each op starts a new plot.
set least = 1e30
foreach temperature -40 27 125
  foreach level 1.4 1.8 2.0
    option temp=$temperature
    alter vdd dc=$level
    op
    let im_na = i(vibias) * 1e9
    if im_na < $least
      set least = "$&im_na"
    end
  end
end
let im_least_na = $least
print im_least_na

* Figures at each point
* The DC release is the core current at which Ms3, in saturation at 2 IM, sinks the static current
* of Ms1, so I(Ms1) / 2. It is given over the least IM of the corner.
* The threshold is that of the bottom unit of Ms2, whose source is on VSS and sees all of v(su).
foreach temperature -40 27 125
  foreach level 1.4 1.8 2.0
    option temp=$temperature
    alter vdd dc=$level
    alter vsu dc=$level
    op
    let im_na = i(vibias) * 1e9
    let static_na = abs(@m.xdut.xms1_1.msky130_fd_pr__pfet_01v8[id]) * 1e9
    let static_pct = static_na / im_na * 100
    let amplifier_na = abs(@m.xdut.xmp7.msky130_fd_pr__pfet_01v8[id]) * 1e9
    let leak_pgate_pa = @m.xdut.xms2_1.msky130_fd_pr__nfet_01v8[id] * 1e12
    let leak_pcas_pa = @m.xdut.xms4_1.msky130_fd_pr__nfet_01v8[id] * 1e12
    * Leakage in pA over a current in nA, in percent
    let leak_pgate_pct = abs(leak_pgate_pa) / amplifier_na / 10
    let leak_pcas_pct = abs(leak_pcas_pa) / im_na / 10
    let su_mv = v(xdut.su) * 1e3
    let vth_mv = @m.xdut.xms2_4.msky130_fd_pr__nfet_01v8[vth] * 1e3
    let su_vth = su_mv / vth_mv
    let clamp_ratio = @m.xdut.xms5.msky130_fd_pr__nfet_01v8[id] * 1e9 / im_na
    let release = static_na / 2 / $least
    let pull_na = -i(vpull) * 1e9
    echo "$temperature C $level V"
    print im_na static_na static_pct amplifier_na leak_pgate_pa leak_pcas_pa leak_pgate_pct leak_pcas_pct
    print su_mv vth_mv su_vth clamp_ratio release pull_na
  end
end
.endc
.end
