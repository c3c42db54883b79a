Vgs mismatch of one nfet unit against four parallel units, with and without mult
* ngspice reads PDK_ROOT from the environment when it expands the .lib path.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm

* Diode-connected devices at 100 nA per unit. The kit divides the mismatch by
* sqrt(l w mult) and not by m, so XWithout keeps the spread of one unit.
XUnit unit unit 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XWith with with 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 mult=4
XWithout without without 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=4
IUnit 0 unit 100n
IWith 0 with 400n
IWithout 0 without 400n

.control
set num_threads=1
let seeds = 500

* Print keeps nine digits where echo would round to six.
set numdgt=9

* The mismatch is drawn when the circuit is parsed, so each seed needs a reset.
* The last pass draws seed 1 again to show that a seed repeats its draw.
let pass = 0
while pass <= seeds
  let seed = pass % seeds + 1
  echo "seed = $&seed"
  setseed $&seed
  reset
  op
  let vgs_unit = v(unit)
  let vgs_with_mult = v(with)
  let vgs_without_mult = v(without)
  print vgs_unit vgs_with_mult vgs_without_mult
  let pass = pass + 1
end
.endc
.end
