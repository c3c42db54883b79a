Design review findings
======================

The plan of the reference was checked for failing cases before any design work. The ten findings
below were each answered by a change of the plan. The last column names the test or run that now
covers the finding, or says that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the amplifier inputs on the mirror drains, its tail sits near 0.5 V at 1.4 V and -40 C, and
       Mn11 drops out, so the line row fails at its 1.4 V end.
     - high
     - The amplifier senses ``g1`` and ``d2``, and the pair runs wide at low current density. The
       headroom conditions on Vsd1, Vds11 and Vds12 hold at 1.4 V.
     - ``make region`` runs the bench ``region`` at 1.4 V at every corner at -40 and 125 C, and on
       40 mismatch samples at -40 C on ss and sf, and fails if any saturated unit is below vdsat.
       Vds11 and Vds12 are in the headroom table of ``doc/ueno_vref.rst``.
   * - R2
     - A capacitor from ``pgate`` to ground alone needs about 1.1 nF for 45 degrees of phase margin.
     - high
     - Miller capacitor Cc from ``pgate`` to the drain of Mp2, with a triode nulling resistor where
       needed.
     - ``make stability`` runs the bench ``stability`` (Tian's method at the amplifier output,
       2 pF on the IBIAS leg) at every corner, at -40, 27 and 125 C and 1.4, 1.8 and 2.0 V, and
       fails below 45 degrees.
   * - R3
     - A series count applied through ``alterparam`` either scores an old netlist or needs a fresh
       model load for each candidate.
     - high
     - Series counts are constants of the topology. Only lengths, widths and parallel counts vary.
     - ``tests/test_space.py`` shows that ``lamps.design.space`` refuses a series count as a variable, in
       both forms, and that every variable of ``circuits/ueno_vref/space.toml`` sizes only widths,
       lengths and parallel counts. ``tests/test_fitness.py`` scores two vectors that differ only in
       KN, and two that differ only in M35, in a kept session, and finds the core current changed
       by more than 1 % each time.
   * - R4
     - ``m=k`` without ``mult=k`` gives k parallel units the mismatch of one.
     - medium
     - Every kit instance with ``m=k`` also carries ``mult=k``.
     - ``tests/test_netlist.py`` checks m and mult on every instance of the stack netlist.
       ``tests/test_unit_mismatch.py`` runs 500 fixed seeds at tt_mm and finds the sigma of Vgs of
       a 4-unit device with ``m=4 mult=4`` at about half that of one unit, and with ``m=4`` alone
       equal to it.
   * - R5
     - Single-unit devices cannot share a centroid, and KP = 4 gives nine units for two rows.
     - medium
     - Every device of a matched group has an even number of units, placed point-symmetric.
     - The stack row refuses an odd count beside its centre and is point-symmetric
       (``tests/test_stack.py``). The PMOS array and the own centroid check are not built yet.
   * - R6
     - Scores of zero or infinity make the geometric mean of the study and the surrogate's weights
       useless.
     - medium
     - TC and RL enter as ratios to their targets, and failures get a finite score graded by stage.
     - ``tests/test_score.py`` keeps the score positive and finite on a perfect and a failed
       candidate and grades failures by stage. The surrogate trains on ln(score)
       (``tests/test_surrogate.py``). The study is not built yet.
   * - R7
     - The fitness sweeps the supply at 27 C only, while the line row holds at -40, 27 and 125 C.
     - medium
     - Every corner session sweeps the supply at all three temperatures.
     - ``measure.j2`` sweeps the supply at -40, 27 and 125 C in every corner session, and
       ``tests/test_fitness.py`` compares the worst line regulation at tt with the ``line`` bench of
       signoff. The ``line`` row holds at all three temperatures.
   * - R8
     - Halving the tied Wv leaves the PTAT ratio unchanged, so the fault mn4_w_halved would not move TC.
     - high
     - ``sized.toml`` has one entry per device, and the patch halves W of Mn4 alone. The row generator
       accepts one device of another width.
     - ``tests/test_array.py`` and ``tests/test_stack.py`` draw a row with Mn4 at half width, and
       ``tests/test_stack_ideal.py`` compares the shift on ideal current sources with the hand
       figure. The fault ``mn4_w_halved`` is entered in ``signoff/ueno_vref.toml``, and every
       ``signoff run`` of ``make test`` checks that ``spec:tc`` catches it.
   * - R9
     - With the start-up removed, the settling measure finds nothing and voids the run, so the DC
       figure of the same bench is never judged.
     - medium
     - The DC sweep has its own bench ``dcstart``, and ``startup`` always prints a finite time.
     - ``benches/dcstart.sp`` sweeps the supply in a bench of its own, and ``startup`` prints 1 ms
       when VREF never settles. The fault ``startup_removed`` is entered and caught by
       ``core_current``, since without the start-up the DC sweep still starts at -40 and 27 C and
       the temperature sweep of ``tc`` collapses at 125 C (see ``doc/ueno_vref.rst``).
   * - R10
     - 600 simulations give a GA of four sub-populations less than two generations.
     - medium
     - A population of 100 and 1000 simulations a run, with a resumable study outside CI.
     - Not built yet (the study).

Cases from a second reading
---------------------------

Two further cases came from a second reading of the plan and the specification. Both hold for the
plan as written. They were found by reasoning. S1 is now answered in the schematic and measured by
``line_mismatch`` and ``region``. S2 is simulated by the start-up benches, and its rows are met on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 40 28 26

   * - Case
     - Failing case
     - Rule
     - Covered by
   * - S1
     - With the amplifier on the cascode sources, 3 mV of offset in Mn8, Mn9 or the pair must be
       absorbed at the drain of Mp2, which at 1.4 V puts Mp2 into triode. VREF then moves by about
       1.3 mV over the supply range, some 3600 ppm/V, while every row runs without mismatch.
     - Mp2 stays saturated at 1.4 V with the offset of the mismatch samples, and the line bench runs
       on those samples.
     - Mn8 and Mn9 are gone, and the amplifier equalises the mirror drains ``g1`` and ``d2``, with
       the cascodes on the PMOS side (``circuits/ueno_vref/block.sp.j2``). The row
       ``line_mismatch`` runs the line bench on 40 fixed-seed samples at tt, -40 and 27 C, and
       ``make region`` runs ``region`` on 40 samples at 1.4 V and -40 C on ss and sf.
   * - S2
     - Start-up is tested only at 1.8 V. At 1.4 V, ss and -40 C the pull-up Ms1 is about five times
       weaker, and ``dcstart`` checks only the last point of its sweep.
     - ``startup`` and ``dcstart`` run with final supplies of 1.4 and 2.0 V as well, at every corner
       and temperature, and ``dcstart`` judges every point above 1.4 V.
     - The own rows ``startup_supply`` and ``zero_current_supply`` run ``startup`` and ``dcstart``
       at 1.4 and 2.0 V at every corner and temperature, and ``dcstart`` judges every point from
       1.4 V. Every start ends at the design point within 70.4 us on the schematic.

Review of the changed current source
------------------------------------

Four more findings, R11 to R14, come from simulations of a first form of the current source with
the cascodes on the PMOS side. The plan was changed for each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R11
     - A start-up with short pull-down devices kicks the core far above IM, the tail takes more
       than the load can source, and the block latches at 0.2 to 0.8 mA with VREF at VDD.
     - Long Ms2 and Ms4, a load that sources more than half of the largest tail current at 1.4 V
       on ss at -40 C, two DC states only, and a ``latch`` bench.
     - ``benches/hand/return_current.sp`` and its hand figures in ``doc/ueno_vref.rst``,
       ``tests/test_dcstates.py``, whose 72 starts all end at the design point, and ``startup`` with
       ``latch`` = 1, the kick at the full supply, whose starts all settle at every corner,
       temperature and supply. The pull of Ms2 is bounded at 8 IM, a listed miss against 3 IM.
   * - R12
     - Cc alone leaves the loop unstable at any value, since ``g1`` follows ``pgate`` with a gain
       near 1 and the loop gain tends to (1 + h) gm_a / gm_eff.
     - A nulling device Mz of 3 / gm_eff or more, or (1 + h) gm_a at most gm_eff / 2, and the
       stability bench at 1.4 and 2.0 V.
     - The second way: the tail is four units in series. ``make stability`` finds at least 55.8
       degrees at all 45 points with Cc of 15 by 15 um.
   * - R13
     - In the latch VREF sits near VDD, so a one-sided ``vref_ratio`` and a settled ``t99_us`` pass
       it.
     - Both figures judged on both sides, ``im_ratio`` in every bench, and the supply current at the
       end of ``startup``.
     - ``dcstart.vref_ratio`` is judged from below by ``zero_current`` and from above by
       ``zero_current_high``. ``startup`` prints ``im_ratio`` and the supply current at its end, held
       to 10 uA by ``startup_supply_current``. ``core_current`` holds ``tc.im_ratio`` between 0.5
       and 2, and the ``im_ratio`` of ``startup`` is printed but judged by no row, since a row takes
       one figure and the locked list names no second one.
   * - R14
     - A MOS capacitor from ``pgate`` to ``d2`` sees -0.23 to +0.88 V and falls into depletion.
     - Cc is a cap_mim_m3_1, and its area is in the area model.
     - ``circuits/ueno_vref/block.sp.j2`` draws Cc as ``sky130_fd_pr__cap_mim_m3_1``, and
       ``tests/test_area.py`` counts its plate in the footprint.

Review after the schematic
--------------------------

The findings R15 to R27 come from simulations of the landed schematic at the crossings of the
specification's ranges and on fresh mismatch draws, and from a reading of the plan's changes. The
start-up findings are answered here, and the findings R17 to R21 on the checks and figures of the
sizing tool in the next section. R22, R25 and R26 concern the optimisers, the surrogate and the
budgets of CI, and the last section answers them as far as the optimisers go.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R15
     - Start-up meets 200 us only on the nominal die. It misses on mismatch samples at sf, 27 C,
       1.8 V and at ff, 125 C, 2.0 V, and with Cc high at ss, 27 C, 1.4 V.
     - The kick capacitor Ck from VDD to ``su``, Ms3 of two units that discharges it once IM flows,
       the clamp Ms5 from ``d2`` to ``g1`` and Cc of 15 by 15 um, to a design target of 100 us.
     - ``startup``, ``startup_supply``, the rows ``startup_mismatch_ss`` and
       ``startup_mismatch_fs`` on 20 samples at the two slowest points of the nominal die, and
       ``startup_crossing``, all met on the schematic within 77.8 us. ``make stability`` keeps
       55.8 degrees. The hand calculation is in ``doc/ueno_vref.rst``, and the branches tried are in
       its History of the design.
   * - R16
     - ``dcstart`` voids its runs on mismatch samples with a point of the sweep solved afresh at
       the turn-on.
     - The deck follows the supply again on a 1 s ramp from 0 V where a point was solved afresh,
       judges it on the same grid and names the retry in the log.
     - The row ``zero_current_mismatch`` on 20 samples at ss and ff, -40 and 125 C, 1.4 and 2.0 V,
       met on the schematic, with 42 of 160 runs on the ramp. ``tests/test_dcstart.py`` runs a
       sample that needs the retry, a stand-in that the ramp follows and one that it cannot.
   * - R23
     - A release near the design IM keeps the branch on at the corner where Ms1 is strongest.
     - The release stays near 0.2 of IM, the timed kick of Ck gives the fast finish, and Ms3 is
       tied to Mn1's unit in ``space.toml``.
     - ``tests/test_startup_branch.py`` at every corner, -40, 27 and 125 C and 1.4, 1.8 and 2.0 V:
       release at most 0.203 of the least IM, Ms2 at most 0.020 % of the amplifier's output
       current, Ms4 at most 0.0007 % of IM, ``su`` at most 0.018 of the nfet threshold. On 20
       mismatch samples at fs, ff and ss the release reaches 0.237 (``doc/ueno_vref.rst``).
   * - R24
     - A row that pairs each capacitance corner with one process corner misses the weakest
       pairings.
     - A configuration of its own, ``signoff/ueno_vref_crossing.toml``, with tt and both
       capacitance corners of ss, ff, sf and fs, holding the startup bench alone.
     - ``make test`` runs it whole after the block's sign-off. Its 162 starts are met on the
       schematic within 75.9 us.
   * - R27
     - Adopting a design breaks the fault patches, and a changed start-up leaves devices that
       ``startup_removed`` does not remove.
     - ``startup_removed`` removes every start-up device, and a test tries every patch.
     - ``tests/test_faults.py`` applies every patch to a copy with ``patch --dry-run`` and no
       fuzz, and checks that the patched template has no start-up device left and every other
       device in place. ``make adopt`` writes ``mn4_w_halved`` against the adopted design with the
       slope it adds by the hand calculation, and ``tests/test_size.py`` applies the patch it
       writes.

Checks and figures of the sizing tool
-------------------------------------

The findings R17 to R21 are ways in which a check of the tool passed, or a figure was reported,
without the work behind it. Each is mended with a test that fails on the code before the mend.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R17
     - A listed miss whose body raises TypeError reads as the miss, and a row of
       ``lamps:misses:`` that matches no case is never flagged.
     - The strict xfail marker of a listed miss names ``AssertionError`` alone. Each row ends with
       the test file of its case, and collection fails on a row that names a missing file, a case
       in another file, or no case of a file that was collected.
     - ``tests/test_misses.py`` runs our ``tests/conftest.py`` on a small project of its own: a
       listed case that raises TypeError fails, one that passes fails as XPASS(strict), and each
       kind of bad row fails collection.
   * - R18
     - T = 10 / (s - 1) passes with 84.3 degrees and no encirclement, since the count took half the
       Nyquist contour and rounded half a turn to 0.
     - ``lamps.blocks.ueno_vref.loop`` counts the turns of 1 + T over the whole contour, leaves a
       total off a whole turn undecided, and refuses a loop that encircles, is negative at the
       lowest frequency, leads at crossover or is undecided. The stability bench sweeps from
       1 mHz, below the dominant pole, so that T is real at its lowest frequency.
     - ``tests/test_loop.py`` refuses 10 / (s - 1), a loop with two right-half-plane poles,
       -10 / (s + 1) and a loop cut at half a turn, and passes a stable two-pole loop at its hand
       margin of 51.9 degrees. ``make stability`` judges every point with no encirclement.
   * - R19
     - A log with an ``Error:`` line and two garbled lines among three good ones is held.
     - ``lamps.blocks.ueno_vref.region`` takes the units from the four lists of
       ``benches/region.sp`` and fails a log with a missing, repeated, garbled or unlisted figure,
       a wrong count of ``sat_margin_mv`` or an error line.
     - ``tests/test_region.py``, with the review's log as ``tests/cases/region_review.txt``, a case
       for each way to fail and a complete log built from the bench's lists that passes.
   * - R20
     - The session's bound counted 50 ms polls of silence, so a loaded machine could fail a slow
       candidate.
     - ngspice's own counts decide convergence (itl1, itl2, gmin and source stepping), with the
       transient operating point, which no count bounds, turned off. The silence bound is a time-out
       of 300 s, and a candidate that hits it runs once more in a fresh session before it fails.
       Each firing is logged in ``fitness.log`` and counted by ``lamps score`` and ``make
       bench-fitness``. No test bounds a run in seconds.
     - ``tests/test_ngspice.py`` fails a deck with no operating point within its counts and without
       the transient operating point, and times out a session silent for longer than its time-out
       and not one silent for less. ``tests/test_workers.py`` runs a hung candidate twice and fails it, and
       scores one that hangs only once in the fresh session.
   * - R21
     - ``idd_ua`` and gm/Id of the region devices feed the score with no second simulation, and the
       optimiser benchmark divides by 0.28 s of CPU that no run made.
     - The fitness at tt, 27 C and 1.8 V is compared with signoff's ``supply`` and ``region``
       benches, and ``make bench-optim`` measures the CPU of a corner simulation in its own run.
     - ``tests/test_fitness.py`` holds ``idd_ua`` to the ``supply`` bench and gm/Id times UT of the
       least region device to the ``ic_`` figure of the ``region`` bench, and shows that the
       comparison fails on each figure doubled, halved, inverted and negated.
       ``tests/test_optim_benchmark.py`` checks the division against a stand-in of known cost and
       fails a measurement with no simulation or no ngspice, and ``tests/test_ngspice.py`` holds
       the CPU of a session's load and replies to what the kernel gives for the ended process.

Optimisers and budgets
----------------------

R22 and R25 are answered by the optimisers and the graded core current, and R26 in part. In CI,
``make size`` runs short, with one finalist at one point, and the CI table of ``doc/lamps.rst``
gives its time on 2 cores. The study in CI is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R22
     - SA reaches its floor in about 190 evaluations and loses to uniform random search on a
       function with many local minima.
     - ``lamps.search.sa`` follows the documented defaults of ``simulannealbnd``: a step as long
       as the temperature in a random direction, the tool's rule at the bounds, acceptance with
       probability 1 / (1 + exp(delta / T)) held at 0 where exp would overflow, and re-annealing
       after 50, 75 or 100 accepted points.
     - ``tests/test_sa.py`` checks the schedule, the acceptance and the step length against hand
       values and the floor without an overflow. ``tests/test_known_minima.py`` holds every
       optimiser to a lower median than uniform random search at the same budget on all eight
       cases, peers on two in the tests and the rest in ``make known-minima``.
   * - R25
     - 46 of 50 random candidates fail, so a surrogate has almost nothing to train on, and one
       without a constant predicts near 1 far from its centres.
     - The fitness simulates a core current within a factor of 10 of its window in full and
       penalises it in decades. The surrogate trains on failures at their graded score, holds a
       constant at the mean logarithm, and simulates n random particles while too few results
       work.
     - ``tests/test_score.py`` and ``tests/test_figures.py`` at each edge of the window and of
       the factor, and a latched operating point. ``tests/test_surrogate.py`` far from every
       centre, and ``tests/test_pso_rbf.py`` on a function where about 90 % of the cube fails.
       ``lamps sample`` counted 46 then 27 failures of the same 50 candidates.
   * - R26
     - optuna's TPE through every known-minimum case costs about an hour of CI on 2 cores.
     - The tests run the peers at n = 10 on the sphere and Ackley, and ``make known-minima`` runs
       the whole grid outside CI.
     - ``tests/test_known_minima_grid.py`` holds the rest, collected only with ``--grid``.
       ``make size-short`` took 1.8 minutes of a 44.2 minute ``.ci/run`` on 2 cores at commit
       3293d34, in which pytest and both signoff runs were over their lines.

Design space
------------

The findings R28 to R33 come from a run of the fitness on the landed space with five searches and
from a reading of the plan's change that followed. R32 concerns the study, which is not built yet,
and stays open until it is. The study must then carry the digest of its space.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R28
     - 529 of 600 uniform candidates fail, most with IM spread over three decades by MR1's W/L
       and the stack ratio.
     - MR1's length is a rule of the hand relation for IM, and the bounds keep VREF, Vsr and Mn1's
       inversion where the relation holds.
     - ``make space-yield``: 82 to 89 of 200 candidates worked before and 177 and 180 after, on the seeds of ``doc/lamps.rst``. ``tests/test_rules.py`` holds IM at a far point of the
       space within 1.25 times that of the hand-sized design on the fitness at tt.
   * - R29
     - A rule leaves the model bins over part of the box, and a refused candidate ends the run.
     - The space evaluates each rule at every corner and along every edge of its box when it loads,
       and refuses it outside its bounds, the bins or where it is not monotone. MR1 is four units
       of 9 um, and KP KN = 1 has left the space.
     - ``tests/test_rules.py`` refuses a rule that leaves its bounds or the bins, or turns back on
       itself in the box, and loads one just inside.
   * - R30
     - A rule from the hand relations does not return the hand-sized design, and Vsr = UT ln(KP
       KN) does not see Mn1's inversion.
     - The rule is the hand-sized length times the ratio of the relation at the candidate to that
       at the anchor in ``space.toml``, and Vsr follows the EKV interpolation.
     - ``tests/test_rules.py``: the hand-sized design of ``sized.toml`` is a fixed point,
       ``values_of`` refuses an MR1 that disagrees with the rule, and Vsr and the rule at KP = 4
       match the hand values.
   * - R31
     - The failure reason names ff, the first corner in the alphabet.
     - A result keeps every failing corner, and the reason names the one furthest out.
     - ``tests/test_fitness.py`` with two failing corners in both orders and on both sides.
   * - R32
     - A resumed study mixes two design spaces.
     - Not built yet: the study carries a digest of its space, fitness and templates.
     - Open until the study is built.
   * - R33
     - The yield target is judged on the sample that tuned it.
     - The yield is printed with its interval, tuned on seeds 1 to 3 and judged on seed 7.
     - ``make space-yield SEED=7`` at 4805d31: 177 of 200, 0.833 to 0.922.
