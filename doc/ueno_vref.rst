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
Mn12) holds ``d2`` equal to ``g1`` and drives ``pgate``, the gate of every PMOS mirror. ``d2`` goes
to Mn10 and ``g1`` to Mn11, whose drain is ``pgate``, so a rise of IM above the design point lifts
``d2`` and ``pgate`` with it. The tail Mn12, four units in series, mirrors Mn1 at a sixteenth of a
unit's current, which keeps the pair's transconductance low against that of the ``d2`` path and lets
the load source more than the tail can take at any current the core reaches.

Every mirror device drains through a pfet cascode on ``pcas``. The bias leg is the narrow, long
diode Mq9 fed by Mn13, which mirrors one unit of Mn1. Cc, a cap_mim_m3_1, and the triode nfet Mz in
series form the Miller compensation from ``pgate`` to ``d2``. The start-up branch holds ``su`` high
while the core is off, through the kick capacitor Ck from VDD during the supply ramp and through the
long pull-up Ms1 on a slow supply, so that Ms2 and Ms4 pull ``pgate`` and ``pcas`` low. Ms3, two
units of Mn1 gated by ``g1``, pulls ``su`` low once IM flows. The clamp Ms5, an nfet diode from
``d2`` to ``g1``, keeps ``d2`` within a threshold of ``g1`` while the kick lasts.

=====  =========  ==========================================================
Port   Direction  Description
=====  =========  ==========================================================
VDD    supply     1.4 to 2.0 V, nominal 1.8 V
VSS    ground     substrate and every p-tap
VREF   output     reference voltage, loaded by 1 pF in every bench
IBIAS  output     copy of IM sourced into a diode-connected nfet of the user
=====  =========  ==========================================================

The sizes are kept in ``circuits/ueno_vref/sized.toml``, one entry per device. A device of stack k
is k units in series, and parallel units are ``m=k mult=k`` on the kit primitive. ``make netlist``
writes ``views/ueno_vref.spice`` from the template ``circuits/ueno_vref/block.sp.j2``, and with
``--parameters`` the same template gives every size as a subcircuit parameter for ``alterparam``.

==================  ===============================================  ======  ======  ===============  =====
Device              Drain, gate, source                              W (um)  L (um)  Units            Stack
==================  ===============================================  ======  ======  ===============  =====
Mp1, Mp2            p1, p2 on ``pgate``                              8       1       4, 2             1
Mp3, Mp4, Mp5, Mp8  p3, p4, p5, p8 on ``pgate``                      8       1       2                1
Mq1 to Mq5, Mq8     ``g1``, ``d2``, d3, d5, VREF, IBIAS on ``pcas``  8       1       as their mirror  1
Mq9                 ``pcas`` diode                                   0.42    8       1                1
Mn13                ``pcas``, ``g1``, VSS                            2       8       1                1
Mn1, Mn2            ``g1`` diode; ``d2``, ``g1``, sr                 2       8       2, 8             1
MR1                 sr, VREF, VSS                                    1       9       1                4
Mp6, Mp7            ld diode; ``pgate``, ld, VDD                     8       1       1                1
Mn10, Mn11          ld, ``d2``, tail; ``pgate``, ``g1``, tail        10      1       4                1
Mn12                tail, ``g1``, VSS                                0.5     8       1                4
Cc                  cz to ``pgate`` (cap_mim_m3_1)                   15      15      1
Mz                  cz, VDD, ``d2``                                  0.42    3       1                8
Mn3, Mn5            d3, d3, d4; d5, d5, d6                           8       6       12               1
Mn4, Mn6            d4, d3, VSS; d6, d5, d4                          8       6       2                1
Mn7                 VREF, VREF, d6                                   1.6     6       1                1
Ms1                 ``su``, VSS, VDD (pfet)                          0.5     20      1                32
Ms2, Ms4            ``pgate``, ``su``, VSS; ``pcas``, ``su``, VSS    0.5     20      1                4
Ms3                 ``su``, ``g1``, VSS                              2       8       2                1
Ck                  ``su`` to VDD (cap_mim_m3_1)                     20      20      1
Ms5                 ``d2``, ``d2``, ``g1``                           2       1       1                1
==================  ===============================================  ======  ======  ===============  =====

The design space ``circuits/ueno_vref/space.toml`` ties these sizes to 24 variables in the manner of
Table 3 of the reference thesis, and sets the length of MR1 by a rule from the candidate (see The
rule for MR1 below). KP and KN step Mp1, Mq1 and Mn2 by two units, and M35 and M46 are even unit
counts. Series counts, the pair's unit count, MR1's width and the start-up branch are constants, but
for Ms3, whose two units take Wn and Ln of Mn1's unit, so that its threshold follows Mn1.
``lamps.design.space`` refuses a variable that would size a series count, so that the topology
stays the same over a run (R3). The bounds keep every unit inside the model bins and the stack
units at W of 1 um or more, and Cc at 10 to 20 um a side, so that the largest candidate, with Ck,
fits the 30000 um2 of the area row in the area model (``tests/test_area.py``). The findings R11
to R23 and the cases S1 and S2 named below are those of ``doc/design_review.rst``.

The cell ``ueno_vref_stack`` holds the 29 stack units in one point-symmetric interdigitated row,
with Mn7 in the middle, a dummy of the Mn3 size at each end with every terminal on VSS, and a closed
p-tap ring. ``make layout`` and ``make netlist`` generate it and ``views/ueno_vref_stack.spice``
from ``sized.toml``. At commit 09ae985, ``signoff run signoff/ueno_vref.toml`` passed drc, lvs and
pex on the cell and gave an area (``ueno_vref_stack.area_um2``) of 3706.2 um2. The run on the tree
of commit 9ccbab0, with Mn7 widened to 1.6 um, passed them again with the same area.

====  =============================================
Port  Net
====  =============================================
d3    drain and gate of Mn3, gate of Mn4
d4    source of Mn3, drain of Mn4, source of Mn6
d5    drain and gate of Mn5, gate of Mn6
d6    source of Mn5, drain of Mn6, source of Mn7
VREF  drain and gate of Mn7
VSS   source of Mn4, the dummies and the p-tap ring
====  =============================================

Hand calculation
----------------

The calculation follows the weak-inversion relations of Section 2.4 of the reference thesis, with
the bulk of every nfet on VSS, so that a source voltage enters the exponent without the slope factor
n. Thresholds, square-law factors and the source-gate voltages of mirror devices come from the
operating points that ``benches/hand/tt.sp`` (27 C, 1.8 V), ``ss.sp`` and ``sf.sp`` (-40 C, 1.4 V)
print, run with ngspice 45 from ``benches/hand`` on the tree of commit 9ccbab0 after ``make
netlist``. These decks print every simulated figure of this section unless another run is named. We
take n = 1.4 for the nfets and 1.3 for the pfets, and UT = 25.9 mV at 27 C and 20.1 mV at -40 C.

Current source and stack
~~~~~~~~~~~~~~~~~~~~~~~~

**IM and MR1.** Mn1 carries KP IM in two units and Mn2 carries IM in 2 KN units, so their current
densities differ by KP KN = 8. With equal gate voltages the source of Mn2 settles at Vsr = UT ln(KP
KN) = 53.8 mV, and IM = Vsr / R. For IM = 100 nA, MR1 must be 538 kOhm. In triode with its gate on
VREF, R = NR Lr / (Wr kn' (VREF - VTH - Vsr/2)). With kn' = 238 uA/V² (``kn_ua``), VTH = 0.54 V and
VREF = 0.79 V, the overdrive is 0.22 V and W/L must be about 1/28. Two units of 1 by 18 um in series
(W/L = 1/36) were chosen, which gives 678 kOhm and IM = 79 nA in the hand calculation. The deck
finds Vsr = 74.8 mV, MR1 = 811 kOhm and IM = 92.3 nA. Mn1 sits in moderate inversion (gm/Id = 20.4
/V against 1/(n UT) = 27.6 /V), which raises Vsr above the weak-inversion figure, and the upper unit
of MR1 carries body effect. We keep 100 nA as the design IM, against which every bench prints
``im_ratio``. MR1 is now four units of 1 by 9 um, the same W/L, since the rule below needs room
above the hand length within the 20 um of the model bins. The split is not neutral in the models.
``lamps score --corners tt`` gave an im_ratio of 0.923 and 0.763 uA of supply for two units of 18 um
(commit 93f5729) and 0.899 and 0.744 uA for four of 9 um (commit 6770b8a), 2.6 % less current, and
the start-up at 1.8 V grew from 64.4 to 66.3 us at ss, 125 C. Every row of the specification is met
on the schematic after the split, with the figures of the table of Results at the end of that
section.

**The rule for MR1.** A candidate of the first space drew MR1's W/L and the stack, which sets VREF
and so MR1's overdrive, independently, and IM spread over three decades (R28). The design space
therefore sets MR1's unit length from the other variables of the candidate, so that IM stays near
its design value. With IM = Vsr / R and R as above, the length that gives the design IM is
proportional to

.. math::

   f = V_{sr}\,(V_{REF} - V_{TH} - V_{sr}/2)

and the rule is L = 9 um times f at the candidate over f at the hand-sized design, which is thereby
a fixed point and in which the common error of the model cancels. Vsr holds into moderate inversion
through the EKV interpolation, Vsr = UT (F(i1) - F(i2)) with F(i) = 2 ln(exp(sqrt(i)) - 1), where
i1 = KP IM / (2 Is) for Mn1 and i2 = IM / (2 KN Is) for Mn2, and Is = 2 n kn' UT² Wn / Ln is the
specific current of one unit. VREF moves from its hand value of 0.786 V by n UT times the change of
ln(2 M35² Lv / (M46² W7)), the PTAT term of the stack less the change of Vgs4 with the units of
Mn4. The constants are those of this section (IM = 100 nA, n = 1.4, UT = 25.85 mV, kn' = 238
uA/V², VTH = 0.54 V). They and the hand-sized values of the eight variables that f reads are the
anchor of the rule in ``space.toml``, and ``lamps.blocks.ueno_vref.rules`` registers f.

When the space loads, the rule is evaluated at every corner of the box of those eight variables
and along every edge, and a rule that leaves 1 to 20 um, or that is not monotone along an edge, so
that the corners would not bound it, refuses the space. With the bounds below it gives 3.1 to
17.7 um. ``tests/test_rules.py`` checks Vsr and the rule at KP = 4 against the hand values (71.27
mV at the hand point, 11.874 um at KP = 4) and, on the fitness at tt, that a point far from the
anchor in Mn1's inversion and in the stack keeps IM within 1.25 times that of the hand-sized design.

The bounds follow the same calculation. KN starts at 2 and KP at 2, so that Vsr never vanishes and
KP KN = 1 has left the space. M35 of 10 to 16, M46 of 2 to 4, W7 of 1 to 2.5 um and Lv of 4 to 8
um keep VREF at 0.69 to 0.83 V in the relation, so that MR1 keeps an overdrive of at least 0.09 V.
Wn starts at 1.5 um, since below it Mn1 reaches strong inversion at KN = 6, where Vsr eats the
overdrive and the rule turns back on itself.

Three more bounds came from trial draws of the space with the rule, which were not kept. Their
failures at the operating point, where ngspice found no point within its iteration limits, and their
latched cores had mostly an amplifier load Mp6, Mp7 narrower than 6 um or PMOS mirrors shorter than
1.5 um, so Wpa starts at 4 um and Lp at 0.8 um, against 8 and 1 um in the hand-sized design. Wv
starts at 2 um, since Mn4 and Mn6, with M46 units of Wv / Lv, need Wv / Lv of about 0.2 to stay
below an inversion coefficient of 0.6, the least gm/Id of the region term, at IM. On the 200 draws
of seed 3, counted by a script that is not in the project, that bound cut the working candidates
that paid the region term with Mn4 as their least device from 17 to 2. Mn1 and Mn7 remain the least
devices of 16 and 21 others. The hand-sized design has Mn1 at 0.53, just above the limit of 0.5, and
Mn7 in moderate inversion, so a bound that held them in weak inversion would cut the hand-sized
design out of the space, and the region term is left to steer the search there.

**VREF and the PTAT slope.** Equation (31) of the reference thesis reduces the stack to

.. math::

   V_{REF} = V_{gs4} + n U_T \ln\frac{2 S_3 S_5}{S_6 S_7}

with S the number of units times W/L. S3 = S5 = 16, S6 = 2.67 and S7 = 0.267, so the ratio is 720
and its logarithm 6.58. The PTAT term is 238 mV at 27 C, with a slope of n (k/q) ln 720 = 794 uV/K.
With Vgs4 = 0.503 V from the deck, VREF is 0.741 V in the hand calculation and 0.786 V in the deck.
Mn7 carries IM in one narrow unit and is in moderate inversion (gm/Id = 20.7 /V), which the
weak-inversion relation leaves out. The design target of 0.6 V cannot be met with a flat TC. By
equation (37), VREF at zero slope is VTH(T2) - KT, 0.84 V for these units with KT = kt1 = -0.311 V
from the model bin of the 8 um by 6 um unit, so the technology sets it.

**Trim of Mn7.** IM is not constant over temperature, because MR1 follows VREF - VTH and the
mobility (see Results), so W7 was trimmed on the real IM. ``benches/hand/trim_w7.sp`` sweeps
temperature at tt for several widths of Mn7 through ``alterparam`` on the parametric netlist. At
W7 = 1.6 um VREF is equal at both ends of the sweep and lowest near 27 C, so the 41.9 ppm/C that
remains is curvature.

=======  ====================  =============
W7 (um)  Box TC at tt (ppm/C)  Mean VREF (V)
=======  ====================  =============
1.09     103.9                 0.8235
1.4      62.3                  0.7998
1.5      51.6                  0.7936
1.6      41.9                  0.7880
1.7      46.2                  0.7828
1.8      52.0                  0.7780
2.0      64.8                  0.7693
=======  ====================  =============

Cascode bias and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~

**The pcas margin.** Each cascode runs at the current density of its mirror device and sees a
reverse body bias equal to the source-drain voltage Vsd,p of that device, so its source-gate voltage
is about Vsg,p + (n - 1) Vsd,p, and Vsd,p = (Vsg9 - Vsg,p) / np. Mq9, 0.42 by 8 um at IM, is in
strong inversion, so Vsg9 = VT9 + sqrt(2 IM / (kp' S9)), with kp' from the deck (``kp_ua``). Vsg,p
is the deck's value for Mp2.

================  =======  ===========  =========  =========  ========  =========  =========
Corner            VT9 (V)  kp' (uA/V²)  Vsg9 hand  Vsg9 deck  Vsg,p     Vsd,p      Vsd,p
                                        (V)        (V)        deck (V)  hand (mV)  deck (mV)
================  =======  ===========  =========  =========  ========  =========  =========
tt, 27 C, 1.8 V   0.900    60.9         1.141      1.121      0.843     229        221
ss, -40 C, 1.4 V  0.961    62.0         1.180      1.173      0.998     140        139
sf, -40 C, 1.4 V  1.039    72.4         1.252      1.233      1.034     168        159
================  =======  ===========  =========  =========  ========  =========  =========

**Headroom at 1.4 V and -40 C.** Each condition must leave at least 4 UT = 80.4 mV. The tail sits at
the voltage that sets the current densities of Mn1 and Mn11 apart, since both have their gates on
``g1`` and Mn11 has its source on the tail. Mn1 carries IM in each 2 by 8 um unit and each side of
the pair IM/32 in four 10 by 1 um units, a density ratio of 5120, so Vds12 = Vtail = UT ln 5120 =
172 mV. ``pgate`` sits at VDD - Vsg,p and ``pcas`` at VDD - Vsg9. The hand figures take VREF and
Vsg,p from the deck. The rows of Mn11 and Mn12 come from the same decks run again at commit 6c6de73,
with the tail as four units in series.

=================  ==================  ============  ============  ============  ============
Condition          Expression          ss hand (mV)  ss deck (mV)  sf hand (mV)  sf deck (mV)
=================  ==================  ============  ============  ============  ============
mirror devices     Vsd,p               140           139           168           159
cascode into VREF  VDD - Vsd,p - VREF  454           455           470           479
Mn11               ``pgate`` - Vtail   230           205           194           180
Mn12               Vtail               172           197           172           186
Mn13               ``pcas``            220           227           148           167
=================  ==================  ============  ============  ============  ============

Every condition holds with at least 58 mV to spare, the least being the mirror devices on ss. Mn4
and Mn6 run on a few UT, set by the differences of the stack's gate-source voltages, which is a
property of the Ueno stack and not a headroom condition.

Amplifier and loop
~~~~~~~~~~~~~~~~~~

**Tail and load.** A high-current latch needs the amplifier to hold ``pgate`` low while its tail
takes more current than the load Mp6 and Mp7 can source (R11). ``benches/hand/return_current.sp``
holds ``pgate`` at each voltage from 0 to 1.4 V at ss, -40 C and 1.4 V, on the probe copy of the
block that ``make stability`` writes, and prints the current the block returns into it. In its run
at commit 6c6de73 the largest tail current is 284 nA, at ``pgate`` = 0.15 V where the core runs at
107 times IM, and the load sources 5.9 uA there, 41 times half the tail. The square law gives 1/2
kn' (W/L)12 (Vg1 - VTn)² = 0.54 uA for the tail at ``g1`` = 1.14 V, with kn' = 238 uA/V², VTn =
0.6 V and W/L = 1/64, and 1/2 kp' (W/L)7 (Vsg - VTp)² = 21 uA for the load at Vsg = 1.25 V, with
kp' = 62 uA/V² and VTp = 0.96 V. Both overestimate the deck's 0.28 and 5.9 uA, since they leave out
the tail's small drain voltage and the velocity saturation of the 1 um load, but both agree that the
load sources far more than half the tail. The returned current crosses zero once, near ``pgate`` =
0.42 V, so the block has one stable state along this path. Above 0.55 V the start-up holds ``su``
high and Ms2 pulls ``pgate`` down with 0.45 uA, so the zero-current state is not a DC state.

**Loop gain.** The loop is broken at the amplifier's output, with the mirror gates and the top plate
of Cc beyond the probe, and the bench refuses a reading whose 1 + T encircles the origin. At tt,
27 C and 1.8 V the pair carries 2.8 nA a side, so gm_a = 77 nS. The mirror gives gm_p1 = 3.42 uS and
gm_p2 = 1.71 uS, the diode gm_n1 = 3.76 uS, so h = gm_p1 / gm_n1 = 0.91, and gm_eff is about 0.68
gm_p2 = 1.16 uS. Cc is 2 fF/um² times 15.15 by 15.15 um, 0.459 pF with the kit's edge growth, and
the six mirror devices load ``pgate`` with 0.32 pF. Cc splits the poles, so the loop crosses unity
at

.. math::

   f_c = \frac{g_{m,a}}{2 \pi C_c} = 26.7\ \mathrm{kHz}

against 26.0 kHz simulated, and the second pole sits near gm_eff / (2 pi 0.35 pF) = 530 kHz.

Cc alone leaves the loop unstable (R12). Of the two ways out, a nulling resistance of 3 / gm_eff or
more does not hold over the supply range, because Mz, with its gate on VDD, spans a factor of 25,
from 0.24 MOhm at ff, -40 C, 2.0 V to 6.2 MOhm at ss, -40 C, 1.4 V. We took the other, a pair with
(1 + h) gm_a at most gm_eff / 2. The tail of four units in series quarters the pair's current, and
(1 + h) gm_a is 0.15 uS against gm_eff / 2 = 0.58 uS at tt, and 0.22 against 0.66 uS at ff, -40 C,
2.0 V, where gm_a is largest. Mz, 3 um a unit, is 0.48 MOhm at tt. It stays below 1 / gm_eff there,
so the zero remains in the right half-plane at 1 / (2 pi Cc (1 / gm_eff - Rz)) = 910 kHz, 34 times
the crossover.

Start-up branch
~~~~~~~~~~~~~~~

The branch must leave no zero-current state, start the block within 100 us at every corner,
temperature and supply, from the ramp and from the latch kick, at both capacitance corners and on
mismatch samples, and never kick the core into the latch of R11. The other 100 us of the
specification's 200 us are left for extraction and the capacitance of the layout. The figures of
this part come from ``benches/hand/kick.sp`` at tt, 27 C and 1.8 V, run with ngspice 45 from
``benches/hand`` on the tree of commit feac28c after ``make netlist``.

**Kick during the ramp.** Ms1 is an RC line of 640 um of channel, which passes 3.4 nA at 1.4 V on sf
at -40 C and leaves ``su`` near 0 V for 80 us. Ck and the capacitance of ``su`` instead form a
divider that acts within the ramp. Ck is 2 fF/um² times 20.15 by 20.15 um, 0.812 pF with the kit's
edge growth (``c_kick_pf``), and the eight gate units of Ms2 and Ms4 add 0.514 pF at 0.6 V
(``c_gates_pf``). ``su`` therefore follows the ramp at Ck / (Ck + Csu) = 0.812 / (0.812 + 0.514) =
0.61 of VDD and ends the ramp near 0.86 V at 1.4 V, above the threshold of Ms2, with nothing from
Ms1.

**Timed kick.** While the supply ramps, Ck drives Ck dVDD/dt = 0.812 pF x 1.4 V / 10 us = 114 nA
into ``su``, 162 nA at 2.0 V. Ms3 carries 2 I at a core current I, so ``su`` cannot fall before the
core reaches about 57 nA at 1.4 V and 81 nA at 2.0 V. After the ramp Ms3 removes the charge above
the threshold of Ms2, about 1.33 pF x 0.5 V, in 3.3 us at the design IM. The kick thus ends with the
core near its design current.

**DC release.** On a slow supply Ck carries nothing, and ``su`` falls where Ms3 sinks the static
current Is1 of Ms1, so the release current over the design IM is Is1 / (2 IM). Is1 spreads from 4 %
of IM at sf, -40 C, 1.4 V to 36.5 % at ff, -40 C, 2.0 V, so the release lies between 0.02 and 0.18
of IM, below the 0.3 of the least operating IM that the branch must meet. A release near the design
IM is not possible, because Ms1's spread of 9 times would leave the branch on at the other end of it
(R23).

**Swing of d2.** Above the design current Mp2 sources more than Mn2 can sink through MR1, and ``d2``
rises until Ms5 conducts, a threshold above ``g1``. Its threshold is ``clamp_vth`` = 0.72 V with its
source at ``g1`` = 0.56 V, so ``d2`` stays below about 1.3 V at every supply. In operation ``d2``
sits 1.0 mV below ``g1``, and Ms5 carries 2.8e-5 pA.

**Slew of Cc.** Once the kick ends, the amplifier slews Cc with its whole tail current, a sixteenth
of IM by design and ``tail_na`` = 5.53 nA, 0.060 IM, in the deck. Into the 0.459 pF of the 15 by
15 um Cc that is 12.0 V/ms, so a 0.7 V return of ``d2`` takes 58 us.

Results
-------

The block has no layout yet, so every result below is on the schematic, and every row stays open in
``signoff/pending`` until the layout exists.

DC rows
~~~~~~~

The DC benches ``tc``, ``line``, ``supply`` and ``mc`` load VREF with 1 pF and IBIAS with a
diode-connected 2 by 2 um nfet, and print ``im_ratio``, the IBIAS current over the design IM of 100
nA, which ``tc`` gives at the operating point and at the least and greatest current of its sweep. A
figure that cannot be computed ends the run with an error. The table holds the worst value of each
row from ``signoff run signoff/ueno_vref.toml --only spec`` on the schematic at commit 6c6de73, and
the run of ``.ci/run`` at commit 945900a gave the same figures to the digits shown. The startup and
zero_current rows are met on the schematic through the benches ``startup`` and ``dcstart`` (see
Start-up below), and the area row waits for the layout.

=============  =======================  ===========  ================  ==================  ==========
Row            Figure                   Worst value  Where             Limit               Margin
=============  =======================  ===========  ================  ==================  ==========
tc             ``tc.tc_ppm``            44.97 ppm/C  sf                at most 60 ppm/C    15.0 ppm/C
line           ``line.rl_ppm``          11.85 ppm/V  fs, 125 C         at most 1000 ppm/V  988 ppm/V
supply         ``supply.idd_ua``        0.763 uA     tt, 27 C, 1.8 V   at most 2 uA        1.24 uA
mismatch       ``mc.vref``, sigma/mean  0.0081       40 samples at tt  at most 0.03        0.022
line_mismatch  ``line.rl_ppm``          23.90 ppm/V  sample 39 at tt,  at most 1000 ppm/V  976 ppm/V
                                                     -40 C
core_current   ``tc.im_ratio``          0.792        ss, least of the  0.5 to 2            0.29
                                                     sweep (-40 C)
=============  =======================  ===========  ================  ==================  ==========

The TC is set by curvature at every corner, since VREF ends the sweep near where it started.

======  ======  =============  ================
Corner  tc_ppm  Mean VREF (V)  im_ratio at 27 C
======  ======  =============  ================
tt      41.92   0.7880         0.923
ss      39.46   0.8019         0.847
ff      44.24   0.7740         1.000
sf      44.97   0.7586         0.942
fs      39.24   0.8174         0.903
======  ======  =============  ================

The line regulation stays below 12 ppm/V at every corner and temperature, because every mirror
device sees the same source-drain voltage through its cascode, and reaches 23.9 ppm/V at -40 C and
13.5 ppm/V at 27 C on the 40 mismatch samples. The core current at tt moves from 87.0 nA at -40 C to
103.8 nA at 125 C (``im_ratio`` of ``line``). Every bench starts from a plain operating point, which
reached the design point in every run above: at every corner at 27 C and 1.8 V, at -40 and 125 C in
the line bench, and at 1.4 V and -40 C on ss and sf in the hand decks.

Loop and headroom
~~~~~~~~~~~~~~~~~

The loop and the headroom are judged by two checks of our own beside signoff, since the loop gain
needs the block broken at ``pgate`` and the region figures have no row of the specification.
``make stability`` runs the ``stability`` bench at 45 points and ``make region`` runs ``region``
through ``signoff sim`` at 1.4 V, and each fails CI if a point misses. The region check takes the
units from the four lists of the bench, and fails a run whose log leaves out a figure of a listed
unit, prints one twice or garbled, prints a name the bench does not list, or carries an ngspice
error. Both were run at commit feac28c, on the block as the Design section gives it, and again in
``.ci/run`` at commit 945900a with the same worst figures.

============================  =========================  ==================  ======================  ===================
Check                         Figure                     Worst value         Where                   Limit
============================  =========================  ==================  ======================  ===================
phase margin                  ``stability.pm_deg``       55.8 degrees,       sf, -40 C, 2.0 V        at least 45 degrees
                                                         crossover 38.5 kHz
gain margin                   ``stability`` gain margin  11.3 dB             fs, -40 C, 1.4 V        none
saturation                    ``region.sat_margin_mv``   29.7 mV, Mn6        sample 29 of 40 at sf,  above vdsat
                                                                             -40 C, 1.4 V
saturation outside the stack  ``region.sat_margin_mv``   84.6 mV, Mp4        a sample of 40 at ss,   above vdsat
                                                                             -40 C, 1.4 V
============================  =========================  ==================  ======================  ===================

At the five corners at 1.4 V the least margin is Mn6 at 30.7 to 43.2 mV, and outside the stack it is
100.7 mV, of Mn12's drain unit at sf, -40 C. The loop crosses unity between 18.1 kHz (ss, 125 C) and
39.7 kHz (ff, -40 C, 2.0 V), with 84 to 89 dB of gain at 1 Hz. The ``step`` bench is given only for
the block of commit 6c6de73, with the larger Cc (see History).

Start-up
~~~~~~~~

``startup`` runs 1 ms from all-zero nodes on a 10 us supply ramp, or with ``latch`` = 1 from the
kick of R11 at the full supply (``pgate`` and ``pcas`` at 0 V, ``su`` at VDD), and prints t99, the
time until VREF stays within 1 % of its operating point, and the core and supply currents at the
end. ``dcstart`` sweeps the supply from 0 V, each point started from the last, and compares VREF at
every point from 1.4 V with a fresh operating point. The t99 rows read ``startup.t99_us``,
``startup_supply_current`` reads ``startup.idd_ua``, the zero_current rows ``dcstart.vref_ratio``
and ``psrr`` reads ``psrr.psrr_db``. The figures come from ``signoff run signoff/ueno_vref.toml``
and ``signoff run signoff/ueno_vref_crossing.toml`` at commit feac28c.

======================  ==========================  ========================  ==========================  ==============
Row                     Conditions                  Worst value               Where                       Limit
======================  ==========================  ========================  ==========================  ==============
startup                 1.8 V                       64.4 us                   ss, 125 C                   at most 200 us
startup_supply          1.4 and 2.0 V, both starts  70.4 us from the ramp,    ss, 125 C, 2.0 V            at most 200 us
                                                    61.4 us from the latch
startup_mismatch_ss     20 samples, from the ramp   77.8 us, sample 17        ss, 125 C, 2.0 V            at most 200 us
startup_mismatch_fs     20 samples, from the ramp   73.9 us, sample 17        fs, 125 C, 2.0 V            at most 200 us
startup_crossing        both starts                 75.9 us from the ramp,    ss with the capacitors      at most 200 us
                                                    67.0 us from the latch    high, 125 C, 2.0 V
startup_supply_current  both starts                 0.934 uA                  ff, 125 C, 2.0 V, from the  at most 10 uA
                                                                              ramp
zero_current            every corner, temperature   0.99999999 to 1.00000001                              0.99 to 1.01
                        and supply
zero_current_mismatch   20 samples at ss and ff,    0.9976 to 1.0016, 42 of                               0.99 to 1.01
                        -40 and 125 C, 1.4 and      160 runs on the ramp
                        2.0 V
psrr (stretch)          1 kHz, 1 pF                 46.7 dB                   ss, 27 C, 1.8 V             at least 40 dB
======================  ==========================  ========================  ==========================  ==============

``zero_current_supply`` and ``zero_current_high`` give the same range as ``zero_current``, at 1.4
and 2.0 V and from above. Every start ends with a supply current below 1 uA, so none latches, and
every start lies within the 100 us of the design target. The nominal die needed no ramp in
``dcstart``. The supply rejection meets its stretch goal since Cc shrank to 15 by 15 um.

``signoff/ueno_vref_crossing.toml`` runs ``startup`` with the resistors and capacitors at both
corners, and ``make test`` runs it after the block's sign-off. The next table picks the four points
where a slow and a fast corner meet opposite ends of temperature and supply, with phase margins from
``make stability`` and ``signoff sim signoff/ueno_vref_crossing.toml stability --schematic``, which
no row runs, at commit feac28c.

================  ==================  ================  ================  ================
Point             Capacitors          t99 from the      t99 from the      Phase margin
                                      ramp (us)         latch (us)        (degrees)
================  ==================  ================  ================  ================
sf, 125 C, 1.4 V  nominal, high, low  35.9, 37.4, 34.5  17.3, 19.0, 15.5  69.4, 71.2, 67.3
fs, -40 C, 2.0 V  nominal, high, low  13.2, 13.4, 10.4  5.3, 4.8, 5.9     64.7, 66.6, 62.4
ss, -40 C, 2.0 V  nominal, high, low  10.7, 10.5, 11.0  7.9, 7.4, 8.5     64.3, 66.2, 62.0
ff, 125 C, 1.4 V  nominal, high, low  34.0, 35.6, 32.6  19.1, 20.8, 17.5  69.8, 71.6, 67.8
================  ==================  ================  ================  ================

Every point meets both the 100 us of the design target and 45 degrees. Over all 32 runs of the
stability bench at the capacitance corners, at -40 and 125 C and 1.4 and 2.0 V, the least margin is
53.3 degrees, at sf with the capacitors low, -40 C, 2.0 V, where Cc is smallest.

``benches/hand/startup_branch.sp`` measures the branch in operation at every corner, at -40, 27 and
125 C and 1.4, 1.8 and 2.0 V, and ``tests/test_startup_branch.py`` holds each figure to its limit.
The release is Is1 / 2 over the least operating IM of the corner.

===================================================  ========================  ===============  ==========================
Figure                                               Limit                     Worst value      Where
===================================================  ========================  ===============  ==========================
current of Ms2, over the amplifier's output current  below 1 %                 0.020 %          sf, 125 C, 2.0 V
current of Ms4, over IM                              below 1 %                 0.0007 %         sf, 125 C, 2.0 V
``su``, over the threshold of the Ms2 unit on VSS    below 0.1                 0.018 (7.4 mV)   ff, 125 C, 2.0 V
DC release, over the least operating IM              at most 0.3               0.20             fs, -40 C, 2.0 V
current of Ms5, over IM                              none                      4.8e-7           sf, 125 C, 1.4 V
static current of Ms1, over IM                       below 5 %                 3.9 % to 40.7 %  40.7 % at fs, -40 C, 2.0 V
pull of Ms2 with ``su`` at VDD                       a few IM at 2.0 V, 125 C  894 nA, 8.1 IM   ff, 125 C, 2.0 V
===================================================  ========================  ===============  ==========================

Two figures miss, and both stay listed in ``signoff/pending``. The static current of Ms1 grows with
the square of its overdrive, since the whole supply sits on its gate, and 5 % of IM at -40 C and
2.0 V would take about 260 units in place of 32, some 11000 um2 of the block's 30000 um2. It does
not put the supply row, at 0.76 uA of 2 uA at tt, at risk. The pull of Ms2 is far below the 0.2 to
0.8 mA of the latch, but it is 8 IM and not the 3 IM that we take for a few. On 20 mismatch samples
at fs, ff and ss, each at -40, 27 and 125 C and 1.4, 1.8 and 2.0 V, the release over the least IM of
its sample reaches 0.237, at sample 17 of fs, -40 C, 2.0 V, against 0.203 on the nominal die. These
540 operating points ran through ``signoff sim`` at commit feac28c on a deck, not kept here, that
prints IM and the current of Ms1's drain unit.

After the split of MR1
~~~~~~~~~~~~~~~~~~~~~~

The tables above are of the block with MR1 in two units of 18 um. With four units of 9 um,
``signoff run signoff/ueno_vref.toml`` and ``signoff/ueno_vref_crossing.toml`` on the tree of
commit 6770b8a met every row on the schematic again, with these worst figures. ``make stability``
and ``make region`` were run again on the same hand-sized design.

======================  ==========================  ==============================  ==============
Row or check            Two units of 18 um          Four units of 9 um              Limit
======================  ==========================  ==============================  ==============
tc                      44.97 ppm/C, sf             44.05 ppm/C, sf                 at most 60
line                    11.85 ppm/V, fs, 125 C      11.85 ppm/V, fs, 125 C          at most 1000
supply                  0.763 uA                    0.744 uA                        at most 2
mismatch                0.0081                      0.0084                          at most 0.03
line_mismatch           23.90 ppm/V                 24.27 ppm/V                     at most 1000
core_current            0.792, ss                   0.769, ss                       0.5 to 2
startup                 64.4 us, ss, 125 C          66.3 us, ss, 125 C              at most 200
startup_supply          70.4 us                     72.3 us                         at most 200
startup_mismatch_ss     77.8 us                     78.4 us                         at most 200
startup_mismatch_fs     73.9 us                     76.1 us                         at most 200
startup_crossing        75.9 us                     78.1 us                         at most 200
startup_supply_current  0.934 uA                    0.912 uA                        at most 10
zero_current rows       0.9976 to 1.0016            0.9977 to 1.0022                0.99 to 1.01
psrr (stretch)          46.7 dB                     46.4 dB                         at least 40
saturation margin       29.7 mV, Mn6                30.0 mV, Mn6                    above vdsat
phase margin            55.8 degrees                55.7 degrees, sf, -40 C, 2.0 V  at least 45
======================  ==========================  ==============================  ==============

The nominal die now needs the ramp of ``dcstart`` at some points as well, where it read VREF within
0.17 % of the fresh operating point (``zero_current`` 0.9983 at fs, 125 C).

Special cases
-------------

**DC states.** ``tests/test_dcstates.py`` runs the block from 36 starting points at tt, 27 C, 1.8 V
and at ss, -40 C, 1.4 V, and every start ends at the design point (im_ratio 0.923 and 0.792).

**Turn-on in the DC sweep.** Signoff runs the kit in hsa mode, where ngspice solves each point of a
DC sweep afresh, so ``dcstart`` leaves that mode for the sweep, and a small bistable probe shows any
point solved afresh. At the turn-on VREF jumps from about 0.2 to 0.7 V between two points, and on
some mismatch samples Newton then misses the new state. On one sample at ss, 125 C and 1.4 V the
sweep failed at 10, 1 and 0.5 mV and passed at 5, 2 and 0.2 mV, so no finer step is a remedy. The
deck then follows the supply again on a 1 s ramp from 0 V, judges it on the same 10 mV grid and says
so in the log. At 2 V/s the ramp drives 2 pA through Ck and about as much through the gates on
``su``, too little to start a block that the DC sweep would leave at zero current. A ramp that stops
early fails the run. At reltol 1e-4 the ramp reads VREF within 0.25 % of the fresh operating point
on every sample.

**Second reading of t99.** ``tests/test_startup_wave.py`` runs the ramp at tt, 27 C and 1.8 V, finds
the last sample of the written waveform outside the band and interpolates the crossing after it, and
compares both with the printed figure and with a hand reading of the waveform at commit 846813e,
57.90 us from below. The reading at commit 0037adb, with MR1 in two units, was 56.35 us.

**Fault startup_removed.** The fault deletes every device of the branch, Ck and Ms5 included, from
the template. The temperature sweep of ``tc`` then collapses at the hot end, to an im_ratio of
4.3e-5, and ``core_current``, the row that R13 added for this state, caught the fault in the run at
commit feac28c. ``tests/test_faults.py`` applies every patch of ``tests/faults`` to a copy with
``patch --dry-run`` and checks that the patched template keeps every other device.

**Fault mn4_w_halved.** The fault halves W of Mn4 alone, to units of 4 um, inside the model bins.
This halves S4 in equation (35) and raises VREF by n UT ln 2, which adds n (k/q) ln 2 = 84 uV/K to
its slope, or 14 mV over the 165 C of the sweep. The deck of the stack on ideal sources,
``benches/stack_ideal.sp`` (see History), runs its sweep again with W of Mn4 at half of Wv, and
``tests/test_stack_ideal.py`` holds the shift within half and one and a half times the hand figure.

================================================  =======  ==========
Figure                                            Hand     Deck
================================================  =======  ==========
slope added to VREF (``shift_uvk_mn4_half``)      84 uV/K  64.0 uV/K
mean slope of VREF (``vref_slope_uvk_mn4_half``)  84 uV/K  63.4 uV/K
box TC (``tc_ppm_mn4_half``)                               83.8 ppm/C
================================================  =======  ==========

The deck finds about three quarters of the estimate, which leaves out that the threshold of the kit
model and its temperature coefficient depend on W, and a 4 um unit falls in another model bin. On
the whole block, built with ``make netlist layout``, the run on the tree of commit 9ccbab0 caught
the fault by ``spec:tc/schematic``, with TC from 102 to 113.7 ppm/C over the five corners against
39.2 to 45.0 ppm/C without it, and the CI run at commit 6b2619f gave the same figures. On a flat
VREF of 0.79 V the hand slope would add 84 / 0.79 = 106 ppm/C. The VREF of the block is lowest near
27 C, so a slope adds to its spread only over the 98 C from there to 125 C, which gives 106 x 98 /
165 = 63 ppm/C. The block rises by 63 to 69 ppm/C.

**Long narrow units.** At the ss corner, nfet_01v8 and pfet_01v8 units 0.42 um wide and 18 um or
more long stop ngspice in the model's parameter check (negative Pclm), while the same lengths at
0.5 um, and 0.42 um at 16 um or less, load at every corner. The long units of the block are
therefore 0.5 um wide, or at most 16 um long where they are 0.42 um wide. The test rows of the
device generator hold 0.42 by 20 um units, which are drawn and signed off but never simulated.

**Cases S1 and S2.** S1 is answered by the topology: the amplifier equalises the mirror drains, so
no node of the current source lies outside the loop, and ``line_mismatch`` covers the mismatch
samples. S2, the low supply, where Ms1 has roughly a fifth of its overdrive at 1.8 V, is covered by
``startup_supply`` and ``zero_current_supply``, with ``dcstart`` judging every point from 1.4 V.

Sizing run
----------

The first full ``make size`` sized the block with the GA at its defaults, seed 1, over 2000
candidates at the five corners (search at commit 98b8f8e, finalist stage and ``runs/size/report.md``
at commit c28154d). Its best design scores 0.875 against 2.208 and has a TC a third lower than the
hand-sized design, at a little more current and area. The block keeps the hand-sized design all the
same, since no finalist has a stable loop.

============================  ================  ===================
Figure (worst corner)         Hand-sized        Best of the run
============================  ================  ===================
score                         2.208             0.875
TC                            43.77 ppm/C (sf)  27.83 ppm/C (sf)
RL                            11.85 ppm/V (fs)  7.49 ppm/V (fs)
supply current                0.799 uA (ff)     0.846 uA (ff)
area of the model             9861 um2          12899 um2
least gm/Id times UT          0.526 (ff)        0.577 (ff)
============================  ================  ===================

The five finalists all lose on the loop gain at pgate. Three have a least phase margin of 17.1, 14.5
and 7.5 degrees at sf, -40 C and 2.0 V, and two have a closed loop with right-half-plane poles at 14
and 23 of the 45 points, so their operating points are not stable. The report gives each reason. The
fitness holds no loop gain, and the search widened the mirrors (Wp of 15.4 against 8 um) and the
amplifier load, which loads pgate, and made the nulling device Mz wider and longer (1.61 by 7.86
against 0.42 by 3 um). A loop-gain run at sf, -40 C and 2.0 V on the designs of rank 10, 20, 50,
100, 200, 400, 800, 1200, 1600 and 1900 of the same journal, with a script that was not kept, found
six unstable, three at 2.3 to 15.4 degrees and the last, of score 32.7, at 54.2 degrees. The search
has therefore spent its budget among designs whose loop cannot be signed off, and a winner needs the
loop gain in the fitness. The row ``lamps:fitness:score`` of ``signoff/pending`` holds this open.

History of the design
---------------------

**Stack on ideal current sources.** Before the current source existed, the stack was sized alone on
ideal current sources of IM = 100 nA, constant over temperature, with Mn7 1.09 um wide, for a PTAT
term of 252 mV at 27 C and a hand VREF of 0.76 V. The deck ``benches/stack_ideal.sp``, run with
ngspice 45 from the repository root at commit 09ae985, printed VREF of 0.8141 V at 27 C and a box TC
of 29.8 ppm/C over -40 to 125 C at tt. With IM proportional to absolute temperature it gave
256.5 ppm/C (``tc_ppm_im_ptat``), which is why W7 was trimmed again on the whole block, to 1.6 um.

**Loop.** The first loop had a tail of one unit, Mz of 16 um a unit and Cc of 25 by 25 um, 1.265 pF,
and crossed unity at 9.7 kHz at tt. A nulling resistance large enough at one end of the supply range
let the gain cross unity a second time at 200 to 500 kHz at the other. The rows below are ``lamps
stability`` over the 45 points of Results with 2 pF on the IBIAS leg and Cc of 25 by 25 um, on the
bench of commit 6c6de73, the first on the netlist of commit 87657c0 and the middle two on netlists
rendered from ``sized.toml`` with the other length of Mz. In the last row, the block of commit
6c6de73, the worst point crossed unity at 15.0 kHz.

==========  ===================  ============================  ================  ============================
Tail units  Mz unit length (um)  Worst phase margin (degrees)  Where             Points at 45 degrees or more
==========  ===================  ============================  ================  ============================
1           16                   2.3                           fs, -40 C, 1.4 V  31 of 45
4           8                    8.3                           fs, -40 C, 1.4 V  44 of 45
4           6                    30.3                          fs, -40 C, 1.4 V  44 of 45
4           3                    68.8                          sf, -40 C, 2.0 V  45 of 45
==========  ===================  ============================  ================  ============================

On that loop the ``step`` bench (``signoff sim signoff/ueno_vref.toml step --schematic`` at commit
6c6de73) read the settling after a 50 mV supply step, since a 10 % step of the IBIAS load moves VREF
by less than the simulator resolves. At tt, 27 C, 1.8 V, at sf, -40 C, 2.0 V and at fs, -40 C, 1.4 V
the IBIAS current settled within 1 nA after 36.2, 27.0 and 48.8 us, from one side and without
ringing.

**Start-up.** The first branch had Ms1 as its only pull-up and Ms3 of one unit. It started in 192 us
at 1.8 V on sf at 27 C and missed 200 us at 1.4 V and at 2.0 V at 125 C. Ms1 left ``su`` near 0 V
during the ramp, the kick handed over at a few nA, after which VREF crept up on its 1 pF until MR1
turned on near 0.6 V, and ``d2`` went to the rail, 2.0 V at 2.0 V, where the tail slewed a 25 by
25 um Cc of 1.265 pF at 4.4 V/ms, so that a 0.7 V return took 160 us. Each branch below ran on 126
starts: the five process corners, sf with the capacitors high and ss with them low, at -40, 27 and
125 C and 1.4, 1.8 and 2.0 V, from the ramp and from the latch. The first row is the block of commit
24e841b and the last that of commit feac28c. The others ran on netlists edited from these two, which
are not kept here.

==============================================================  =========  =================================  ==================
Branch                                                          Worst t99  Where                              Starts over 100 us
==============================================================  =========  =================================  ==================
first branch                                                    313.1 us   sf, capacitors high, -40 C, 1.4 V  60
Ck, Ms3 of two units                                            190.9 us   sf, capacitors high, 125 C, 2.0 V  30
Ck, an nfet follower from ``su`` that pre-charges VREF          190.5 us   sf, capacitors high, 125 C, 2.0 V  29
Ck, a switch from ``d2`` to ``g1`` gated by ``su``              294.3 us   ss, capacitors low, -40 C, 1.4 V   35
Ck, the pre-charge and the switch                               173.0 us   sf, capacitors high, 125 C, 2.0 V  27
Ck, a pull-down of ``d2`` gated by ``su``                       257.3 us   ss, capacitors low, -40 C, 1.4 V   28
Ck, a second tail device gated by ``d2``                        562.9 us   ss, capacitors low, -40 C, 1.4 V   126
Ck, Ms2 as a current into a pfet diode switched onto ``pgate``  474.7 us   sf, 27 C, 1.4 V                    77
Ck, Ms5 of 0.42 by 4 um                                         150.8 us   sf, capacitors high, 27 C, 2.0 V   28
Ck, Cc of 15 by 15 um                                           94.1 us    ss, 125 C, 2.0 V                   0
Ck, Cc of 12 by 12 um                                           89.6 us    sf, -40 C, 1.4 V, latch            0
Ck, Ms5 of 0.42 by 4 um to VREF, Cc of 15 by 15 um              89.8 us    ss, 125 C, 2.0 V                   0
Ck, Ms5 of 0.42 by 16 um, Cc of 15 by 15 um                     85.5 us    ss, 125 C, 2.0 V                   0
Ck, Ms5 of 0.42 by 4 um, Cc of 15 by 15 um                      79.9 us    ss, 125 C, 2.0 V                   0
Ck, Ms5 of 2 by 1 um, Cc of 15 by 15 um                         70.4 us    ss, 125 C, 2.0 V                   0
==============================================================  =========  =================================  ==================

The pre-charge of VREF followed ``su`` to 1.2 V at 2.0 V, and with MR1 wide open the amplifier drove
the core to 60 IM during the ramp. A kick held in current left ``su`` where Ms3 balanced Ms1. A Cc
of 12 by 12 um left 47.0 degrees at sf, -40 C, 2.0 V, too little for the layout. With Ms5 of 2 by
1 um the peak of ``d2`` at ss, 125 C and 2.0 V fell from 1.97 to 1.17 V, and the smaller Cc raised
the slope of its return from 3.5 to 9.3 V/ms, read off the waveforms of the runs. A clamp into VREF
bounded ``d2`` only at 1.77 V there. The weaker clamp of 0.42 by 4 um made the sweep of ``dcstart``
fail at fs, 125 C on the nominal die at steps of 10, 2, 1 and 0.5 mV, where the 2 by 1 um clamp
passes, and the bench has retried such a sweep on a slow ramp since. With Cc of 25 by 25 um the
worst supply rejection was 38.8 dB.
