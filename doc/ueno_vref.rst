ueno_vref
=========

Design
------

``ueno_vref`` is the complete Ueno reference of Section 2.4 of "Metaheuristic algorithms for the
design and optimisation of voltage reference sources", with the cascodes moved to the PMOS side.
VREF is formed by the stack Mn3 to Mn7, which runs in weak inversion on copies of one current IM.

.. math::

   V_{REF} = V_{gs4} - V_{gs3} + V_{gs6} - V_{gs5} + V_{gs7}

IM comes from a self-biased source. Mn1 is a diode at ``g1``, and Mn2, with its gate on ``g1``,
drains ``d2`` with its source on MR1, a triode nfet whose gate is on VREF. Mp1 carries KP times the
current of Mp2, and Mn2 has KN times the units of Mn1. An error amplifier (Mp6, Mp7, Mn10, Mn11,
Mn12) holds ``d2`` equal to ``g1`` and drives ``pgate``, the gate of every PMOS mirror. ``d2``
goes to Mn10 and ``g1`` to Mn11, whose drain is ``pgate``, so a rise of IM above the design point
lifts ``d2`` and ``pgate`` with it. The tail Mn12, four units in series, mirrors Mn1 at a
sixteenth of a unit's current, which keeps the pair's transconductance low against that of the
``d2`` path and lets the load source more than the tail can take at any current the core reaches.

Every mirror device drains through a pfet cascode on ``pcas``. The bias leg is the narrow, long
diode Mq9 fed by Mn13, which mirrors one unit of Mn1. Cc, a cap_mim_m3_1, and the triode nfet Mz in
series form the Miller compensation from ``pgate`` to ``d2``. The start-up branch holds ``su``
high while the core is off, through the kick capacitor Ck from VDD during the supply ramp and
through the long pull-up Ms1 on a slow supply, so that Ms2 and Ms4 pull ``pgate`` and ``pcas``
low. Ms3, two units of Mn1 gated by ``g1``, pulls ``su`` low once IM flows. The clamp Ms5, an nfet
diode from ``d2`` to ``g1``, keeps ``d2`` within a threshold of ``g1`` while the kick lasts.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.4 to 2.0 V, nominal 1.8 V
   * - VSS
     - ground
     - substrate and every p-tap
   * - VREF
     - output
     - reference voltage, loaded by 1 pF in every bench
   * - IBIAS
     - output
     - copy of IM sourced into a diode-connected nfet of the user

The sizes are kept in ``circuits/ueno_vref/sized.toml``, one entry per device. A device of stack k
is k units in series, and the netlist repeats the instance k times. Parallel units are ``m=k
mult=k`` on the kit primitive. ``make netlist`` writes ``views/ueno_vref.spice`` from the template
``circuits/ueno_vref/block.sp.j2``, and with ``--parameters`` the same template gives every size as
a subcircuit parameter that ``alterparam`` can change.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - W (um)
     - L (um)
     - Units
     - Stack
   * - Mp1, Mp2
     - p1, p2 on ``pgate``
     - 8
     - 1
     - 4, 2
     - 1
   * - Mp3, Mp4, Mp5, Mp8
     - p3, p4, p5, p8 on ``pgate``
     - 8
     - 1
     - 2
     - 1
   * - Mq1 to Mq5, Mq8
     - ``g1``, ``d2``, d3, d5, VREF, IBIAS on ``pcas``
     - 8
     - 1
     - as their mirror
     - 1
   * - Mq9
     - ``pcas`` diode
     - 0.42
     - 8
     - 1
     - 1
   * - Mn13
     - ``pcas``, ``g1``, VSS
     - 2
     - 8
     - 1
     - 1
   * - Mn1, Mn2
     - ``g1`` diode; ``d2``, ``g1``, sr
     - 2
     - 8
     - 2, 8
     - 1
   * - MR1
     - sr, VREF, VSS
     - 1
     - 18
     - 1
     - 2
   * - Mp6, Mp7
     - ld diode; ``pgate``, ld, VDD
     - 8
     - 1
     - 1
     - 1
   * - Mn10, Mn11
     - ld, ``d2``, tail; ``pgate``, ``g1``, tail
     - 10
     - 1
     - 4
     - 1
   * - Mn12
     - tail, ``g1``, VSS
     - 0.5
     - 8
     - 1
     - 4
   * - Cc
     - cz to ``pgate`` (cap_mim_m3_1)
     - 15
     - 15
     - 1
     -
   * - Mz
     - cz, VDD, ``d2``
     - 0.42
     - 3
     - 1
     - 8
   * - Mn3, Mn5
     - d3, d3, d4; d5, d5, d6
     - 8
     - 6
     - 12
     - 1
   * - Mn4, Mn6
     - d4, d3, VSS; d6, d5, d4
     - 8
     - 6
     - 2
     - 1
   * - Mn7
     - VREF, VREF, d6
     - 1.6
     - 6
     - 1
     - 1
   * - Ms1
     - ``su``, VSS, VDD (pfet)
     - 0.5
     - 20
     - 1
     - 32
   * - Ms2, Ms4
     - ``pgate``, ``su``, VSS; ``pcas``, ``su``, VSS
     - 0.5
     - 20
     - 1
     - 4
   * - Ms3
     - ``su``, ``g1``, VSS
     - 2
     - 8
     - 2
     - 1
   * - Ck
     - ``su`` to VDD (cap_mim_m3_1)
     - 20
     - 20
     - 1
     -
   * - Ms5
     - ``d2``, ``d2``, ``g1``
     - 2
     - 1
     - 1
     - 1

The design space ``circuits/ueno_vref/space.toml`` ties these sizes to 26 variables in the
manner of Table 3 of the reference thesis. KP and KN are the mirror ratios, so Mp1, Mq1 and Mn2
take two units for each step, and M35 and M46 are even unit counts. Series counts, the pair's
unit count and the start-up branch are constants, but for Ms3, whose two units take the width and
length of Mn1's unit through Wn and Ln, so that its threshold follows Mn1. ``lamps.space`` refuses
a variable that would size a series count, because a new count changes the number of instances,
which ``alterparam`` cannot do. The bounds keep every unit inside the model bins and the stack
units at W of 1 um or more. Cc spans 10 to 20 um a side, so that the largest candidate, with Ck,
still fits the 30000 um2 of the area row in the area model (``tests/test_area.py``).

Hand calculation
----------------

The calculation follows the weak-inversion relations of Section 2.4 of the reference thesis, with
the bulk of every nfet on VSS, so that a source voltage enters the exponent without the slope
factor n. Where it needs a threshold, a square-law factor or the source-gate voltage of a mirror
device, it takes the value from the operating point that the decks in ``benches/hand/`` print
(``tt.sp`` at 27 C and 1.8 V, ``ss.sp`` and ``sf.sp`` at -40 C and 1.4 V), run with ngspice 45 from
``benches/hand`` on the tree of commit 9ccbab0 after ``make netlist``. The same decks print every simulated figure
quoted below. We take n = 1.4 for the nfets and 1.3 for the pfets, and UT = 25.9 mV at 27 C and
20.1 mV at -40 C.

**IM and MR1.** Mn1 carries KP IM in two units and Mn2 carries IM in 2 KN units, so their current
densities differ by KP KN = 8. With equal gate voltages the source of Mn2 settles at

.. math::

   V_{sr} = U_T \ln(K_P K_N) = 53.8\ \mathrm{mV}

and IM = Vsr / R. For IM = 100 nA, MR1 must be 538 kOhm. In triode with its gate on VREF,

.. math::

   R = \frac{N_R L_r}{W_r\, k_n' \,(V_{REF} - V_{TH} - V_{sr}/2)}

With kn' = 238 uA/V² (``kn_ua``), VTH = 0.54 V and VREF = 0.79 V, the overdrive is 0.22 V and W/L
must be about 1/28. Two units of 1 by 18 um in series (W/L = 1/36) were chosen, which gives
678 kOhm and IM = 79 nA in the hand calculation. The deck finds Vsr = 74.8 mV, MR1 = 811 kOhm and
IM = 92.3 nA. Mn1 sits in moderate inversion (gm/Id = 20.4 /V against 1/(n UT) = 27.6 /V), which
raises Vsr above the weak-inversion figure, and the upper unit of MR1 carries body effect. We keep
100 nA as the design IM, against which every bench prints ``im_ratio``.

**VREF and the PTAT slope.** Equation (31) of the reference thesis reduces the stack to

.. math::

   V_{REF} = V_{gs4} + n U_T \ln\frac{2 S_3 S_5}{S_6 S_7}

with S the number of units times W/L. S3 = S5 = 16, S6 = 2.67 and S7 = 0.267, so the ratio is 720
and its logarithm 6.58. The PTAT term is 238 mV at 27 C, with a slope of n (k/q) ln 720 =
794 uV/K. With Vgs4 = 0.503 V from the deck, VREF is 0.741 V in the hand calculation and
0.786 V in the deck. Mn7 carries IM in one narrow unit and is in moderate inversion (gm/Id =
20.7 /V), which the weak-inversion relation leaves out.

IM is not constant over temperature, because MR1 follows VREF - VTH and the mobility. At tt it rises
from 87.0 nA at -40 C to 103.8 nA at 125 C (the schematic results below), where the first check of
the stack held IM constant, so W7 was trimmed again on the real IM. The deck
``benches/hand/trim_w7.sp`` sweeps temperature at tt for several widths of Mn7 through
``alterparam`` on the parametric netlist.

.. list-table::
   :header-rows: 1

   * - W7 (um)
     - Box TC at tt (ppm/C)
     - Mean VREF (V)
   * - 1.09
     - 103.9
     - 0.8235
   * - 1.4
     - 62.3
     - 0.7998
   * - 1.5
     - 51.6
     - 0.7936
   * - 1.6
     - 41.9
     - 0.7880
   * - 1.7
     - 46.2
     - 0.7828
   * - 1.8
     - 52.0
     - 0.7780
   * - 2.0
     - 64.8
     - 0.7693

At W7 = 1.6 um VREF is equal at both ends of the sweep and lowest near 27 C, so the 41.9 ppm/C
that remains is curvature.

**The pcas margin.** Each cascode runs at the current density of its mirror device and sees a
reverse body bias equal to the source-drain voltage Vsd,p of that device, so its source-gate
voltage is about Vsg,p + (n - 1) Vsd,p, and

.. math::

   V_{sd,p} = \frac{V_{sg9} - V_{sg,p}}{n_p}

Mq9, 0.42 by 8 um at IM, is in strong inversion, so Vsg9 = VT9 + sqrt(2 IM / (kp' S9)), with kp'
from the deck (``kp_ua``). Vsg,p is the deck's value for Mp2.

.. list-table::
   :header-rows: 1

   * - Corner
     - VT9 (V)
     - kp' (uA/V²)
     - Vsg9 hand (V)
     - Vsg9 deck (V)
     - Vsg,p deck (V)
     - Vsd,p hand (mV)
     - Vsd,p deck (mV)
   * - tt, 27 C, 1.8 V
     - 0.900
     - 60.9
     - 1.141
     - 1.121
     - 0.843
     - 229
     - 221
   * - ss, -40 C, 1.4 V
     - 0.961
     - 62.0
     - 1.180
     - 1.173
     - 0.998
     - 140
     - 139
   * - sf, -40 C, 1.4 V
     - 1.039
     - 72.4
     - 1.252
     - 1.233
     - 1.034
     - 168
     - 159

**Headroom at 1.4 V and -40 C.** Each condition must leave at least 4 UT = 80.4 mV. The amplifier's
tail sits at the voltage that sets the current densities of Mn1 and Mn11 apart, since both have
their gates on ``g1`` and Mn11 has its source on the tail. Mn1 carries IM in each 2 by 8 um unit,
and each side of the pair carries IM/32 in four 10 by 1 um units, a density ratio of 5120, so

.. math::

   V_{ds12} = V_{tail} = U_T \ln 5120 = 172\ \mathrm{mV}

``pgate`` sits at VDD - Vsg,p and ``pcas`` at VDD - Vsg9. The hand figures take VREF and Vsg,p from
the deck.

.. list-table::
   :header-rows: 1

   * - Condition
     - Expression
     - ss hand (mV)
     - ss deck (mV)
     - sf hand (mV)
     - sf deck (mV)
   * - mirror devices
     - Vsd,p
     - 140
     - 139
     - 168
     - 159
   * - cascode into VREF
     - VDD - Vsd,p - VREF
     - 454
     - 455
     - 470
     - 479
   * - Mn11
     - ``pgate`` - Vtail
     - 230
     - 205
     - 194
     - 180
   * - Mn12
     - Vtail
     - 172
     - 197
     - 172
     - 186
   * - Mn13
     - ``pcas``
     - 220
     - 227
     - 148
     - 167

The rows of Mn11 and Mn12 come from the same decks run again at commit 6c6de73, with the tail
as four units in series (see below). Every condition holds with at least 58 mV to spare, the least being the mirror
devices on ss. Mn4
and Mn6 of the stack run with a drain-source voltage of only a few UT, set by the differences of
the stack's gate-source voltages. This is a property of the Ueno stack and not a headroom condition
of the supply.

Amplifier and loop
------------------

**Tail and load.** A high-current latch needs the amplifier to hold ``pgate`` low while its tail,
which mirrors Mn1, takes more current than the load Mp6 and Mp7 can source (R11). The deck
``benches/hand/return_current.sp`` holds ``pgate`` at each voltage from 0 to 1.4 V at ss, -40 C
and 1.4 V, on the probe copy of the block that ``make stability`` writes, and prints the current
that the block returns into it. The figures below are from its run at commit 6c6de73. Below the design point ``d2`` rises above ``g1``, Mn10 takes the
tail, and Mp7 mirrors it into ``pgate``, so the load sources at least the whole tail current. The
largest tail current on the sweep is 284 nA, at ``pgate`` = 0.15 V where the core runs at 107
times IM. The load sources 5.9 uA there, 41 times half the tail. When ``pgate`` falls further,
Mn11, with its gate on ``g1`` near 1.2 V, pulls the tail towards ``pgate``, the tail current falls
and Mp6 and Mp7 get nearly the whole supply as gate drive.

The square law bounds the tail at ``g1`` = 1.14 V by 1/2 kn' (W/L)12 (Vg1 - VTn)² = 0.54 uA, with
kn' = 238 uA/V², VTn = 0.6 V and the four units of 0.5 by 8 um in series as W/L = 1/64. The load
at Vsg = 1.25 V gives 1/2 kp' (W/L)7 (Vsg - VTp)² = 21 uA, with kp' = 62 uA/V² and VTp = 0.96 V of
the ``pcas`` table. The square law overestimates both, against 0.28 and 5.9 uA in the deck, since
it leaves out the tail's small drain voltage and the velocity saturation of the 1 um load, but
both estimates agree that the load sources far more than half the tail. The returned current crosses zero once, near
``pgate`` = 0.42 V, from sourcing to sinking, so the block has one stable state along this path.
Above 0.55 V the start-up holds ``su`` high and Ms2 pulls ``pgate`` down with 0.45 uA, which is
why the zero-current state is not a DC state of the whole block. ``tests/test_dcstates.py`` runs
the block from 36 starting points at tt, 27 C, 1.8 V and at ss, -40 C, 1.4 V, and every start ends
at the design point (im_ratio 0.923 and 0.792).

**Loop gain.** The loop is broken at the amplifier's output. The drains of Mp7, Mn11 and Ms2 stay
on ``pgate``, and the mirror gates and the top plate of Cc move to the other side of the probe. On
the amplifier's side Cc would close a positive loop through ``d2``, the amplifier's
non-inverting input, and the loop gain would have poles in the right half-plane. The bench counts
the turns of 1 + T around the origin and refuses such a reading.

At tt, 27 C and 1.8 V the operating point gives these small-signal values. The pair carries
2.8 nA a side, so gm_a = 77 nS. The mirror gives gm_p1 = 3.42 uS and gm_p2 = 1.71 uS, the diode
gm_n1 = 3.76 uS, so h = gm_p1 / gm_n1 = 0.91, and gm_eff is about 0.68 gm_p2 = 1.16 uS. Cc is
2 fF/um² times 15.15 by 15.15 um, 0.459 pF with the kit's edge growth, and the six mirror devices
load ``pgate`` with 0.32 pF. Cc splits the poles, so the loop crosses unity at

.. math::

   f_c = \frac{g_{m,a}}{2 \pi C_c} = 26.7\ \mathrm{kHz}

against 26.0 kHz simulated, and the second pole sits near gm_eff / (2 pi 0.35 pF) = 530 kHz. Cc was
25 by 25 um, 1.265 pF, until the start-up needed a faster slew (see Start-up), and the loop then
crossed at 9.7 kHz.

Two ways out of R12 were open: a nulling resistance of 3 / gm_eff or more, or a pair with
(1 + h) gm_a at most gm_eff / 2. The first does not hold over the supply range here. Mz, with its
gate on VDD, spans a factor of 25, from 0.24 MOhm at ff, -40 C, 2.0 V to 6.2 MOhm at ss, -40 C,
1.4 V, and a resistance large enough at the first end isolates Cc within the loop bandwidth at
the other, where the gain then crosses unity a second time at 200 to 500 kHz. The tail was
therefore made four units in series, which quarters the pair's current, and (1 + h) gm_a is now
0.15 uS against gm_eff / 2 = 0.58 uS at tt, and 0.22 against 0.66 uS at ff, -40 C, 2.0 V, where
gm_a is largest. Mz was shortened from 16 to 3 um a unit, which keeps it at 0.48 MOhm at tt. It
stays below 1 / gm_eff there, so the zero remains in the right half-plane at
1 / (2 pi Cc (1 / gm_eff - Rz)) = 910 kHz, 34 times the crossover.

.. list-table::
   :header-rows: 1

   * - Tail units
     - Mz unit length (um)
     - Worst phase margin (degrees)
     - Where
     - Points at 45 degrees or more
   * - 1
     - 16
     - 2.3
     - fs, -40 C, 1.4 V
     - 31 of 45
   * - 4
     - 8
     - 8.3
     - fs, -40 C, 1.4 V
     - 44 of 45
   * - 4
     - 6
     - 30.3
     - fs, -40 C, 1.4 V
     - 44 of 45
   * - 4
     - 3
     - 68.8
     - sf, -40 C, 2.0 V
     - 45 of 45
   * - 4, with Cc of 15 by 15 um
     - 3
     - 55.8
     - sf, -40 C, 2.0 V
     - 45 of 45

Each row is ``lamps stability`` over 5 corners, -40, 27 and 125 C, and 1.4, 1.8 and 2.0 V, with
2 pF on the IBIAS leg. The first four rows have Cc of 25 by 25 um and ran with the bench of commit
6c6de73, the first on the netlist of commit 87657c0, before the change, and the middle two on
netlists rendered from ``sized.toml`` with the other length of Mz. The last row is the block of
commit feac28c.

Start-up
--------

The start-up branch must leave no zero-current state at any corner or supply, start the block
within 100 us at every corner, at -40, 27 and 125 C and at 1.4, 1.8 and 2.0 V, from the supply
ramp and from the latch kick, with the capacitors at their high and low corners and on mismatch
samples, and never kick the core into the latched state of R11. The specification allows 200 us,
and the other 100 us are left for extraction and the capacitance of the layout.

Four parts do this. The kick capacitor Ck, a 20 by 20 um cap_mim_m3_1 from VDD to ``su``, lifts
``su`` with the supply ramp, so that Ms2 and Ms4 pull ``pgate`` and ``pcas`` low at once. Ms1, 32
units of 0.5 by 20 um with the gate on VSS, stays as the DC path that holds ``su`` high on a slow
supply. Ms3, two units of Mn1's unit gated by ``g1``, removes the charge of Ck once IM flows, which
makes the kick a timed one, and it releases ``su`` in DC long before the design IM. Ms3 is tied to
Mn1's unit in ``space.toml``, so that the search cannot move its threshold. The clamp Ms5, one
2 by 1 um nfet with drain and gate on ``d2`` and source on ``g1``, bounds the swing of ``d2``
during the kick, and Cc is 15 by 15 um, so that the amplifier's tail slews it back faster.

The first branch had Ms1 as its only pull-up and Ms3 of one unit. It started in 192 us at 1.8 V on
sf at 27 C and missed 200 us at 1.4 V and at 2.0 V at 125 C. Its three slow mechanisms set the
calculation below. The figures of the calculation come from ``benches/hand/kick.sp`` at tt, 27 C
and 1.8 V, run with ngspice 45 from ``benches/hand`` on the tree of commit feac28c after
``make netlist``.

**Kick during the ramp.** Ms1 is an RC line of 640 um of channel, which passes 3.4 nA at 1.4 V
on sf at -40 C and leaves ``su`` near 0 V for 80 us. Ck and the capacitance of ``su`` instead form
a divider that acts within the ramp. Ck is 2 fF/um² times 20.15 by 20.15 um, 0.812 pF with the
kit's edge growth (``c_kick_pf`` = 0.812 pF), and the eight gate units of Ms2 and Ms4 add 0.514 pF
at 0.6 V (``c_gates_pf``). ``su`` therefore follows the ramp at

.. math::

   \frac{V_{su}}{V_{DD}} = \frac{C_k}{C_k + C_{su}} = \frac{0.812}{0.812 + 0.514} = 0.61

and ends the ramp near 0.86 V at 1.4 V, above the threshold of Ms2, with nothing from Ms1.

**Timed kick.** While the supply ramps, Ck drives Ck dVDD/dt = 0.812 pF x 1.4 V / 10 us = 114 nA
into ``su``, 162 nA at 2.0 V. Ms3 carries 2 I at a core current I, so ``su`` cannot fall before
the core reaches about 57 nA at 1.4 V and 81 nA at 2.0 V. After the ramp Ms3 removes the charge
above the threshold of Ms2, about 1.33 pF x 0.5 V, in 3.3 us at the design IM. The kick thus ends
with the core near its design current, where the first branch handed over at a few nA and VREF
then crept up on its 1 pF until MR1 turned on near 0.6 V.

**DC release.** On a slow supply Ck carries nothing, and ``su`` falls where Ms3 sinks the static
current Is1 of Ms1. The release current over the design IM is

.. math::

   \frac{I_{release}}{I_M} = \frac{I_{s1}}{2 I_M}

Is1 spreads from 4 % of IM at sf, -40 C, 1.4 V to 36.5 % at ff, -40 C, 2.0 V, so the release lies
between 0.02 and 0.18 of IM, below the 0.3 of the least operating IM that the branch must meet. A
release near the design IM is not possible, because Ms1's spread of 9 times would leave the
branch on at the other end of it (R23).

**Swing of d2.** Above the design current Mp2 sources more than Mn2 can sink through MR1, and
``d2`` rises. With the first branch it went to the rail, 2.0 V at 2.0 V, and the loop walked it
back through Cc. Ms5 conducts once ``d2`` lies a threshold above ``g1``. Its threshold is
``clamp_vth`` = 0.72 V with its source at ``g1`` = 0.56 V, so ``d2`` stays below about 1.3 V at
every supply. In operation ``d2`` sits 1.0 mV below ``g1``, and Ms5 carries 2.8e-5 pA.

**Slew of Cc.** Once the kick ends, the amplifier slews Cc with its whole tail current. Mn12 is
four units of 0.5 by 8 um in series against Mn1's 2 by 8 um unit, a sixteenth of IM, and the deck
gives ``tail_na`` = 5.53 nA, 0.060 IM. The slew is Itail / Cc, 4.4 V/ms with the 1.265 pF of a 25 by
25 um Cc and 12.0 V/ms with the 0.459 pF of a 15 by 15 um one. A 0.7 V return of ``d2`` then
takes 58 us instead of 160 us. The smaller Cc moves the crossover of the loop from 9.7 kHz to
gm_a / (2 pi 0.459 pF) = 26.7 kHz at tt, 27 C and 1.8 V, against 26.0 kHz simulated, and the worst
phase margin over the 45 points of ``make stability`` falls from 68.8 to 55.8 degrees.

The table lists the branches that were tried, each on 126 starts: the five process corners and sf
with the capacitors high and ss with them low, at -40, 27 and 125 C, 1.4, 1.8 and 2.0 V, from the
ramp and from the latch. The first row is the block of commit 24e841b and the last the block of
commit feac28c. The others ran on netlists edited from these two, which are not kept here.

.. list-table::
   :header-rows: 1

   * - Branch
     - Worst t99
     - Where
     - Starts over 100 us
   * - first branch
     - 313.1 us
     - sf, capacitors high, -40 C, 1.4 V
     - 60
   * - Ck, Ms3 of two units
     - 190.9 us
     - sf, capacitors high, 125 C, 2.0 V
     - 30
   * - Ck, an nfet follower from ``su`` that pre-charges VREF
     - 190.5 us
     - sf, capacitors high, 125 C, 2.0 V
     - 29
   * - Ck, a switch from ``d2`` to ``g1`` gated by ``su``
     - 294.3 us
     - ss, capacitors low, -40 C, 1.4 V
     - 35
   * - Ck, the pre-charge and the switch
     - 173.0 us
     - sf, capacitors high, 125 C, 2.0 V
     - 27
   * - Ck, a pull-down of ``d2`` gated by ``su``
     - 257.3 us
     - ss, capacitors low, -40 C, 1.4 V
     - 28
   * - Ck, a second tail device gated by ``d2``
     - 562.9 us
     - ss, capacitors low, -40 C, 1.4 V
     - 126
   * - Ck, Ms2 as a current into a pfet diode switched onto ``pgate``
     - 474.7 us
     - sf, 27 C, 1.4 V
     - 77
   * - Ck, Ms5 of 0.42 by 4 um
     - 150.8 us
     - sf, capacitors high, 27 C, 2.0 V
     - 28
   * - Ck, Cc of 15 by 15 um
     - 94.1 us
     - ss, 125 C, 2.0 V
     - 0
   * - Ck, Cc of 12 by 12 um
     - 89.6 us
     - sf, -40 C, 1.4 V, latch
     - 0
   * - Ck, Ms5 of 0.42 by 4 um to VREF, Cc of 15 by 15 um
     - 89.8 us
     - ss, 125 C, 2.0 V
     - 0
   * - Ck, Ms5 of 0.42 by 16 um, Cc of 15 by 15 um
     - 85.5 us
     - ss, 125 C, 2.0 V
     - 0
   * - Ck, Ms5 of 0.42 by 4 um, Cc of 15 by 15 um
     - 79.9 us
     - ss, 125 C, 2.0 V
     - 0
   * - Ck, Ms5 of 2 by 1 um, Cc of 15 by 15 um
     - 70.4 us
     - ss, 125 C, 2.0 V
     - 0

The pre-charge of VREF followed ``su`` to 1.2 V at 2.0 V, and with MR1 wide open the amplifier
drove the core to 60 IM during the ramp. A kick held in current left ``su`` where Ms3 balanced Ms1,
which is the hand-over at a few nA again. A Cc of 12 by 12 um left 47.0 degrees of phase margin
at sf, -40 C, 2.0 V, too little for the layout, so 15 by 15 um is the least Cc. With Ms5 of 2 by
1 um the peak of ``d2`` at ss, 125 C and 2.0 V fell from 1.97 to 1.17 V, and the smaller Cc raised
the slope of its return from 3.5 to 9.3 V/ms, read off the waveforms of the runs. A clamp into VREF
bounded ``d2`` only at VREF plus a threshold, 1.77 V there. The weaker clamp of 0.42 by 4 um made
the supply sweep of ``dcstart`` fail at fs, 125 C on the nominal die, at steps of 10, 2, 1 and
0.5 mV, where the 2 by 1 um clamp passes, and the bench now retries such a sweep on a slow ramp
(see below).

The benches judge the start-up on the whole block. ``startup`` runs 1 ms from every node at 0 V
with a 10 us supply ramp, or with ``latch`` = 1 from the kick of R11 at the full supply, with
``pgate`` and ``pcas`` at 0 V and ``su`` at VDD. It prints t99, the time until VREF stays within
1 % of its operating point, and the core and supply currents at the end. ``dcstart`` sweeps the
supply from 0 V with each point started from the last, and compares VREF at every point from
1.4 V with a fresh operating point at that supply. In hsa mode, which signoff sets for the kit,
ngspice solves each point of a DC sweep afresh, so the deck switches that mode off for the sweep
alone and checks with a small bistable probe that no point was solved afresh.

At the turn-on of the core VREF jumps from about 0.2 to 0.7 V between two points of the sweep,
and on some mismatch samples Newton then fails to reach the new state from the point before it.
Whether it does depends on the step. On one sample at ss, 125 C and 1.4 V the sweep failed at
10, 1 and 0.5 mV and passed at 5, 2 and 0.2 mV, so no single finer step is a remedy. Where the
probe shows a point solved afresh, the deck therefore follows the supply again on a ramp from 0 V
over 1 s, each time point started from the last, and judges the ramp on the same 10 mV grid. The
log says so in a line of its own. The ramp moves the supply by 2 V/s at most, which drives
2 pA through Ck and about as much through the gates on ``su``, so it cannot start a block that
the DC sweep would leave at zero current. A ramp that stops before its end fails the run. At
reltol 1e-4 the ramp reads VREF within 0.25 % of the fresh operating point on every sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Worst value
     - Where
     - Limit
   * - startup
     - ``startup.t99_us``, 1.8 V
     - 64.4 us
     - ss, 125 C
     - at most 200 us
   * - startup_supply
     - ``startup.t99_us``, 1.4 and 2.0 V, both starts
     - 70.4 us, from the ramp, and 61.4 us from the latch
     - ss, 125 C, 2.0 V
     - at most 200 us
   * - startup_mismatch_ss
     - ``startup.t99_us``, 20 samples
     - 77.8 us, sample 17
     - ss, 125 C, 2.0 V, from the ramp
     - at most 200 us
   * - startup_mismatch_fs
     - ``startup.t99_us``, 20 samples
     - 73.9 us, sample 17
     - fs, 125 C, 2.0 V, from the ramp
     - at most 200 us
   * - startup_crossing
     - ``startup.t99_us``, both starts
     - 75.9 us, from the ramp, and 67.0 us from the latch
     - ss with the capacitors high, 125 C, 2.0 V
     - at most 200 us
   * - startup_supply_current
     - ``startup.idd_ua``
     - 0.934 uA
     - ff, 125 C, 2.0 V, from the ramp
     - at most 10 uA
   * - zero_current, zero_current_supply, zero_current_high
     - ``dcstart.vref_ratio``
     - 0.99999999 to 1.00000001
     - every corner, temperature and supply
     - 0.99 to 1.01
   * - zero_current_mismatch
     - ``dcstart.vref_ratio``, 20 samples
     - 0.9976 to 1.0016, 42 of 160 runs on the ramp
     - ss and ff, -40 and 125 C, 1.4 and 2.0 V
     - 0.99 to 1.01
   * - psrr (stretch)
     - ``psrr.psrr_db`` at 1 kHz, 1 pF
     - 46.7 dB
     - ss, 27 C, 1.8 V
     - at least 40 dB

These figures come from ``signoff run signoff/ueno_vref.toml`` and ``signoff run
signoff/ueno_vref_crossing.toml`` at commit feac28c, on the schematic. Every start of either kind
at every supply ends with a supply current below 1 uA, so no start latches, and every start lies
within the 100 us of the design target. The nominal die needed no ramp in ``dcstart``. The supply
rejection rose from 38.8 dB to 46.7 dB at its worst corner when Cc shrank from 25 by 25 to 15 by
15 um, and meets its stretch goal on the schematic.

The branch in operation is measured at every corner by ``benches/hand/startup_branch.sp``, at -40,
27 and 125 C and 1.4, 1.8 and 2.0 V, and ``tests/test_startup_branch.py`` holds each figure to its
limit. The release is Is1 / 2 over the least operating IM of the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst value
     - Where
   * - current of Ms2, over the amplifier's output current
     - below 1 %
     - 0.020 %
     - sf, 125 C, 2.0 V
   * - current of Ms4, over IM
     - below 1 %
     - 0.0007 %
     - sf, 125 C, 2.0 V
   * - ``su``, over the threshold of the Ms2 unit on VSS
     - below 0.1
     - 0.018 (7.4 mV)
     - ff, 125 C, 2.0 V
   * - DC release, over the least operating IM
     - at most 0.3
     - 0.20
     - fs, -40 C, 2.0 V
   * - current of Ms5, over IM
     - none
     - 4.8e-7
     - sf, 125 C, 1.4 V
   * - static current of Ms1, over IM
     - below 5 %
     - 3.9 % to 40.7 %
     - 40.7 % at fs, -40 C, 2.0 V
   * - pull of Ms2 with ``su`` at VDD
     - a few IM at 2.0 V, 125 C
     - 894 nA, 8.1 IM
     - ff, 125 C, 2.0 V

Two figures miss, as they did with the first branch. The static current of Ms1 grows with the
square of its overdrive, since the whole supply sits on its gate, and 5 % of IM at -40 C and 2.0 V
would take about 260 units in place of 32, some 11000 um2 of the block's 30000 um2. The pull of
Ms2 is bounded, far below the 0.2 to 0.8 mA of the latch, but it is 8 IM and not the 3 IM that we
take for a few. Both stay listed in ``signoff/pending`` (``startup_static_current`` and
``startup_pull_few_im``) with their figures. The supply row, at 0.76 uA of 2 uA at tt, is not at
risk from the static current. On 20 mismatch samples at fs, ff and ss, each at -40, 27 and 125 C
and 1.4, 1.8 and 2.0 V, the release over the least IM of its sample reaches 0.237, at sample 17 of
fs, -40 C, 2.0 V, against 0.203 on the nominal die. These 540 operating points ran through
``signoff sim`` at commit feac28c on a deck that prints IM and the current of Ms1's drain unit,
which is not kept here.

The ``t99`` of one start is read a second time from the waveform that the bench writes:
``tests/test_startup_wave.py`` runs the ramp at tt, 27 C and 1.8 V, finds the last sample outside
the band in Python and interpolates the crossing after it, and compares both with the printed
figure and with a reading of the waveform by eye, 56.35 us from below.

The fault ``startup_removed`` deletes every device of the branch, Ck and Ms5 included, from the
template. Without them the temperature sweep of ``tc`` collapses at the hot end, to an im_ratio of
4.3e-5, and the fault is caught by ``core_current``, the row that R13 added for this state, in the
run at commit feac28c. ``tests/test_faults.py`` applies every patch of ``tests/faults`` to a copy
with ``patch --dry-run`` and checks that the patched template keeps every other device.

Crossings of the specification
------------------------------

The specification's ranges were also crossed once outside CI, at the four points where a slow and
a fast corner meet the opposite ends of temperature and supply, on the nominal die and with the
resistors and capacitors at both corners. The start-up figures come from the two runs above, and
the phase margins from ``make stability`` and from ``signoff sim signoff/ueno_vref_crossing.toml
stability --schematic``, all at commit feac28c.

.. list-table::
   :header-rows: 1

   * - Point
     - Capacitors
     - t99 from the ramp (us)
     - t99 from the latch (us)
     - Phase margin (degrees)
   * - sf, 125 C, 1.4 V
     - nominal, high, low
     - 35.9, 37.4, 34.5
     - 17.3, 19.0, 15.5
     - 69.4, 71.2, 67.3
   * - fs, -40 C, 2.0 V
     - nominal, high, low
     - 13.2, 13.4, 10.4
     - 5.3, 4.8, 5.9
     - 64.7, 66.6, 62.4
   * - ss, -40 C, 2.0 V
     - nominal, high, low
     - 10.7, 10.5, 11.0
     - 7.9, 7.4, 8.5
     - 64.3, 66.2, 62.0
   * - ff, 125 C, 1.4 V
     - nominal, high, low
     - 34.0, 35.6, 32.6
     - 19.1, 20.8, 17.5
     - 69.8, 71.6, 67.8

Every point meets both the 100 us of the design target and 45 degrees. Over all 32 runs of the
stability bench at the capacitance corners, at -40 and 125 C and 1.4 and 2.0 V, the least margin
is 53.3 degrees, at sf with the capacitors low, -40 C, 2.0 V, where Cc is smallest.

Schematic results
-----------------

The DC benches in ``benches/`` (``tc``, ``line``, ``supply`` and ``mc``) each load VREF with
1 pF and IBIAS with a diode-connected nfet of 2 by 2 um, and print ``im_ratio``, the IBIAS current
over the design IM of 100 nA. ``tc`` prints it at the operating point and again at the least and
greatest current of its temperature sweep. A figure that cannot be computed ends the run with an
error instead of a number. The table holds the worst value of each row from
``signoff run signoff/ueno_vref.toml --only spec`` on the schematic, run at commit 6c6de73. The
block has no layout yet, so every row below is met on the schematic and still open in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Worst value
     - Where
     - Limit
     - Margin
   * - tc
     - ``tc.tc_ppm``
     - 44.97 ppm/C
     - sf
     - at most 60 ppm/C
     - 15.0 ppm/C
   * - line
     - ``line.rl_ppm``
     - 11.85 ppm/V
     - fs, 125 C
     - at most 1000 ppm/V
     - 988 ppm/V
   * - supply
     - ``supply.idd_ua``
     - 0.763 uA
     - tt, 27 C, 1.8 V
     - at most 2 uA
     - 1.24 uA
   * - mismatch
     - ``mc.vref``, sigma/mean
     - 0.0081
     - 40 samples at tt
     - at most 0.03
     - 0.022
   * - line_mismatch
     - ``line.rl_ppm``
     - 23.90 ppm/V
     - sample 39 at tt, -40 C
     - at most 1000 ppm/V
     - 976 ppm/V
   * - core_current
     - ``tc.im_ratio``
     - 0.792
     - ss, least of the sweep (-40 C)
     - 0.5 to 2
     - 0.29

The startup and zero_current rows have no bench yet, and the area row waits for the layout.

The loop and the headroom are judged by two checks of our own beside signoff, because the loop
gain needs the block broken at ``pgate``, and signoff holds no row of the block on the schematic
alone before its layout exists. ``make stability`` runs the ``stability`` bench at 45 points and
``make region`` runs ``region`` through ``signoff sim`` at 1.4 V, and each fails CI if a point
misses. Both were run at commit feac28c, with Cc of 15 by 15 um and the start-up branch of Start-up
below.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
     - Worst value
     - Where
     - Limit
   * - phase margin
     - ``stability.pm_deg``
     - 55.8 degrees, crossover 38.5 kHz
     - sf, -40 C, 2.0 V
     - at least 45 degrees
   * - gain margin
     - ``stability`` gain margin
     - 11.3 dB
     - fs, -40 C, 1.4 V
     - none
   * - saturation
     - ``region.sat_margin_mv``
     - 29.7 mV, Mn6
     - sample 29 of 40 at sf, -40 C, 1.4 V
     - above vdsat
   * - saturation outside the stack
     - ``region.sat_margin_mv``
     - 84.6 mV, Mp4
     - a sample of 40 at ss, -40 C, 1.4 V
     - above vdsat

At the five corners at 1.4 V the least margin is Mn6 at 30.7 to 43.2 mV, and outside the stack
it is 100.7 mV, of Mn12's drain unit at sf, -40 C. Mn4 and Mn6 run on a few UT by the nature of
the Ueno stack, as the headroom calculation above says. The loop crosses unity between 18.1 kHz
(ss, 125 C) and 39.7 kHz (ff, -40 C, 2.0 V), with 84 to 89 dB of gain at 1 Hz. Before Cc shrank
from 25 by 25 um, at commit 6c6de73, the worst margin was 68.8 degrees at the same point, with a
crossover of 15.0 kHz.

The ``step`` bench gives a second look at the loop in the time domain. A 10 % step of the IBIAS
load moves the IBIAS current by 0.11 pA and VREF by less than the simulator resolves at tt, since
IBIAS is a cascoded copy outside the loop, so the settling is read after a 50 mV supply step
instead, which the loop must follow at ``pgate``.

.. list-table::
   :header-rows: 1

   * - Point
     - IBIAS settles within 1 nA (us)
     - Peak of IBIAS (% of IM)
     - Vsg of the mirrors settles within 1 mV (us)
     - Phase margin (degrees)
   * - tt, 27 C, 1.8 V
     - 36.2
     - 16.4
     - 29.5
     - 76.1
   * - sf, -40 C, 2.0 V
     - 27.0
     - 17.8
     - 23.2
     - 68.8
   * - fs, -40 C, 1.4 V
     - 48.8
     - 17.7
     - 36.0
     - 127.0

The peak comes from the supply edge coupling into the IBIAS node within 0.13 us of the edge, not
from the loop. After it the IBIAS current returns to its final value from one side at all three
points, without ringing, which agrees with margins of 69 degrees and more. These runs are
``signoff sim signoff/ueno_vref.toml step --schematic`` at commit 6c6de73 with the corner and
point of each row.

The TC is set by curvature at every corner, since VREF ends the sweep near where it started.

.. list-table::
   :header-rows: 1

   * - Corner
     - tc_ppm
     - Mean VREF (V)
     - im_ratio at 27 C
   * - tt
     - 41.92
     - 0.7880
     - 0.923
   * - ss
     - 39.46
     - 0.8019
     - 0.847
   * - ff
     - 44.24
     - 0.7740
     - 1.000
   * - sf
     - 44.97
     - 0.7586
     - 0.942
   * - fs
     - 39.24
     - 0.8174
     - 0.903

The line regulation stays below 12 ppm/V at every corner and temperature, because every mirror
device sees the same source-drain voltage through its cascode. On the 40 mismatch samples it
rises to 23.9 ppm/V at -40 C and 13.5 ppm/V at 27 C. The core current at tt moves from 87.0 nA at
-40 C to 103.8 nA at 125 C (``im_ratio`` of ``line`` at each temperature). Every bench starts
from a plain operating point, which reached the design point in every run above: at every corner
at 27 C and 1.8 V, at -40 and 125 C in the line bench, and at 1.4 V and -40 C on ss and sf in the
hand decks.

Stack cell
----------

The cell ``ueno_vref_stack`` holds the 29 units in one row, in a point-symmetric interdigitated
order with Mn7 in the middle and a dummy of the Mn3 size at each end, inside a closed p-tap ring.
Gates are joined to met2 tracks above the row and sources and drains to tracks below it. Nets
that appear on both sides are joined by met1 bars at the left end, and both VSS tracks drop onto
the ring. The dummies have gate, source and drain on VSS. The layout and the netlist
``views/ueno_vref_stack.spice`` are both generated from ``sized.toml``, by ``make layout`` and
``make netlist``. At commit 09ae985, ``signoff run signoff/ueno_vref.toml`` passed drc, lvs
and pex on the cell and gave ``ueno_vref_stack.area_um2`` = 3706.2 um2. The run on the tree of
commit 9ccbab0, with Mn7 widened to 1.6 um, passed them again with the same area.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - d3
     - drain and gate of Mn3, gate of Mn4
   * - d4
     - source of Mn3, drain of Mn4, source of Mn6
   * - d5
     - drain and gate of Mn5, gate of Mn6
   * - d6
     - source of Mn5, drain of Mn6, source of Mn7
   * - VREF
     - drain and gate of Mn7
   * - VSS
     - source of Mn4, the dummies and the p-tap ring

Stack on ideal current sources
------------------------------

Before the current source existed, the stack was sized and checked alone, fed by ideal current
sources. Mn7 was then 1.09 um wide, and the figures below are for that width.


In weak inversion, equation (31) of Section 2.4 reduces the stack to one gate-source voltage and a
PTAT term, with S the number of units times W/L.

.. math::

   V_{REF} = V_{gs4} + n U_T \ln\frac{2 S_3 S_5}{S_6 S_7}

We take IM = 100 nA, T2 = 27 C, UT = 25.9 mV and n = 1.4. The sizes give S3 = S5 = 16,
S6 = 2.67 and S7 = 0.182, so the ratio 2 S3 S5 / (S6 S7) = 2 M35² Wv / (M46 W7) is 1057 and its
logarithm is 6.96. The PTAT term is then n UT ln(1057) = 252 mV at 27 C, and its slope is
n (k/q) ln(1057) = 0.84 mV/K.

This slope must cancel the CTAT slope of Vgs4. Equation (22) of Section 2.2 gives that slope as
(KT + Vgs4 - VTH - VOFF) / T2. The model bin that holds the 8 um by 6 um unit gives KT = kt1 =
-0.311 V and VOFF = voff = -0.109 V, and the operating point of the deck below gives Vgs4 - VTH =
-23 mV for Mn4 at 3 IM, so Vgs4 falls by 0.75 mV/K. The deck finds a steeper fall
(``vgs4_slope_uvk``), since equation (22) is a first-order model that leaves out, among other
terms, the temperature dependence of the current factor I0. Against that value the PTAT slope
cancels to within 1 %, and W7 was trimmed with the deck to the width in the table.

VREF follows as Vgs4 + 252 mV = 0.76 V. The design target of 0.6 V cannot be met with a flat TC.
By equation (37), VREF at zero slope is VTH(T2) - KT, which is 0.84 V for these units and is set
by the technology rather than by the sizes.


The deck ``benches/stack_ideal.sp`` holds the five kit instances with these sizes, at tt, fed
by ideal current sources of IM = 100 nA into d3, d5 and VREF. IM is held constant over
temperature. The deck runs an operating point at 27 C and a DC sweep
of temperature from -40 to 125 C in 5 C steps. TC follows the box method with the mean of VREF
over the sweep in the denominator. The figures below were printed by ngspice 45 when the deck was
run from the repository root at commit 09ae985.

.. code-block:: sh

   ngspice -b benches/stack_ideal.sp

.. list-table::
   :header-rows: 1

   * - Name
     - Value
     - Unit
     - Meaning
   * - ``vref_27``
     - 0.8141
     - V
     - VREF at 27 C
   * - ``vref_mean``
     - 0.8155
     - V
     - mean of VREF over the sweep
   * - ``tc_ppm``
     - 29.8
     - ppm/C
     - box TC over the sweep
   * - ``vref_slope_uvk``
     - -0.6
     - uV/K
     - mean slope of VREF from -40 to 125 C
   * - ``vgs4_27``
     - 0.5062
     - V
     - Vgs4 at 27 C
   * - ``vth4_27``
     - 0.5293
     - V
     - threshold of Mn4 at 27 C
   * - ``vgs4_slope_uvk``
     - -836
     - uV/K
     - slope of Vgs4 between 25 and 30 C
   * - ``gm_id_mn4``
     - 22.9
     - 1/V
     - gm/Id of Mn4 at 27 C
   * - ``gm_id_mn7``
     - 19.0
     - 1/V
     - gm/Id of Mn7 at 27 C

The TC is half of the 60 ppm/C limit. VREF ends the sweep where it started, so what remains is
curvature, which the slope balance at 27 C cannot remove. In full weak inversion gm/Id would be
1/(n UT) = 27.6 /V. Mn4 sits near the edge of weak inversion, and Mn7, which carries IM in a narrow
unit, is in moderate inversion. The hand calculation treats Mn7 as a weak-inversion device, which
is one reason why the deck places VREF above the hand figure.

The same deck also sweeps with IM proportional to absolute temperature and equal to 100 nA at
27 C. TC then rises to 256.5 ppm/C (``tc_ppm_im_ptat``) and VREF climbs by 210 uV/K
(``vref_slope_uvk_im_ptat``). The TC of the reference therefore depends on how the IM of the
self-biased source varies with temperature, which is why W7 was trimmed again on the whole block.

Fault mn4_w_halved
------------------

The fault halves W of Mn4 alone, to units of 4 um, which stay inside the model bins. In the hand
calculation this halves S4 in equation (35) and raises VREF by n UT ln 2, which adds
n (k/q) ln 2 = 84 uV/K to its slope, or 14 mV over the 165 C of the sweep. The same deck runs the sweep
again with W of Mn4 at half of Wv.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Deck
   * - slope added to VREF (``shift_uvk_mn4_half``)
     - 84 uV/K
     - 64.0 uV/K
   * - mean slope of VREF (``vref_slope_uvk_mn4_half``)
     - 84 uV/K
     - 63.4 uV/K
   * - box TC (``tc_ppm_mn4_half``)
     -
     - 83.8 ppm/C

The test ``tests/test_stack_ideal.py`` runs the deck in pytest. It recomputes the box TC from
the sweep that the deck writes and holds the shift within half and one and a half times the hand
figure. The deck finds about three quarters of the estimate. The estimate leaves out that the threshold of
the kit model and its temperature coefficient depend on W, and a 4 um unit falls in a different
model bin from an 8 um unit. With the fault, the TC of the stack lies above the 60 ppm/C limit of
``spec:tc``. On the whole block the fault is entered in ``signoff/ueno_vref.toml`` and built
with ``make netlist layout``. In the run on the tree of commit 9ccbab0 it was caught by
``spec:tc/schematic``, with TC from 102 to 113.7 ppm/C over the five corners against 39.2 to
45.0 ppm/C without it, and the CI run at commit 6b2619f gave the same figures. Added to a VREF of
0.79 V, the hand slope of 84 uV/K would raise the box TC by 84 / 0.79 = 106 ppm/C on a flat VREF.
The VREF of the block is curved, equal at both ends of the sweep and lowest near 27 C, so a slope
adds to its spread only over the 98 C from that minimum to 125 C, which gives 106 x 98 / 165 =
63 ppm/C. The block rises by 63 to 69 ppm/C.

Notes on the kit
----------------

At the ss corner, nfet_01v8 and pfet_01v8 units 0.42 um wide and 18 um or more long stop ngspice
in the model's parameter check (negative Pclm), while the same lengths at 0.5 um, and 0.42 um at
16 um or less, load at every corner. The long units of the block are therefore 0.5 um wide, or at
most 16 um long where they are 0.42 um wide. The test rows of the device generator hold 0.42 by
20 um units, which are drawn and signed off but never simulated.

Open conditions
---------------

The case S1 of the second reading of the plan is answered by the topology: the amplifier
equalises the mirror drains, so no node of the current source lies outside the loop, and the row
``line_mismatch`` runs the line bench on the mismatch samples.

The case S2 concerns the low end of the supply. At 1.4 V the pull-up Ms1 has roughly a fifth of
the overdrive that it has at 1.8 V. The benches ``startup`` and ``dcstart`` therefore run with
final supplies of 1.4, 1.8 and 2.0 V at every corner and at -40, 27 and 125 C, and ``dcstart``
judges every point of its sweep from 1.4 V. No start stays at zero current, and with the kick
capacitor every start settles within 100 us (see Start-up).
