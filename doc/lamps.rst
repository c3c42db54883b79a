LAMPS
=====

Design
------

LAMPS sizes a block by searching its design space with a metaheuristic, and every candidate that
the search draws is scored by one fitness function. This note describes that function as it is
built for ``ueno_vref``, the optimisers of our own and the peers from pymoo and optuna, the sizing
run with its finalists, and the budgets of CI. The study is not written yet.

The package has one part for each step of that flow, and a part for each block.

.. list-table::
   :header-rows: 1

   * - Package
     - Holds
   * - ``lamps.design``
     - the design space (``space``), the sized design (``sized``), the netlist renderer
       (``netlist``) and the area model (``area``)
   * - ``lamps.spice``
     - the decks of the fitness (``deck``), the models of the kit cut to the bins of a deck
       (``kit``) and the kept ngspice sessions (``ngspice``)
   * - ``lamps.fitness``
     - the workers (``pool``), the fitness configuration (``config``), the score (``score``), the
       block registry (``block``), the report of ``lamps score`` and the session benchmark
   * - ``lamps.search``
     - the run interface (``run``), the GA, SA, PSO and PSO with a surrogate, the peers
       (``peers``), the optimiser benchmark, the comparison (``compare``) and the sizing run
       (``size``)
   * - ``lamps.blocks.ueno_vref``
     - the figures of the reference from the session's prints, its loop-gain and region checks, and
       its finalist stage (``finalist``)
   * - ``lamps.layout``
     - the klayout.db generators

No generic package imports a block. A block registers itself with ``lamps.fitness.block`` when
``lamps.blocks`` is imported, giving its figure reader, the variables of its fitness templates, the
columns of its corner table and, where it has one, its finalist stage, and the fitness finds it by
the name of its folder under ``circuits/``. ``tests/test_packages.py`` reads the imports of every
generic module and fails on one that reaches ``lamps.blocks``.

A candidate is a vector x in [0, 1]^n, one entry for each variable of
``circuits/ueno_vref/space.toml``. ``lamps.design.space`` maps it to sizes: lengths and widths go to the
nearest point of the 5 nm grid, counts share [0, 1] equally, and counts of a matched group take even
values only. A rule of the space then sets a size from the values of the variables, and the ties
are expanded into one entry per device, the form of ``sized.toml``. Two vectors that map to the
same sizes have the same key, and a result is cached under that key, so a circuit is simulated once
however often the search returns to it.

A rule is the size of a device at an anchor, the hand-sized design, times the ratio of a hand
relation at the candidate to the same relation at the anchor, so that the anchor is a fixed point.
The block registers its relations with ``lamps.design.rules``, and ``space.toml`` names the
relation, the anchor and the constants. When a space loads, every rule is evaluated at every corner
of the box of the variables it reads and along every edge, and a rule that leaves its bounds or the
model bins there, or is not monotone along an edge, refuses the space, so that no candidate is
refused in the middle of a run. ``values_of`` refuses a sized design whose ruled size disagrees
with the rule. The one rule of ``ueno_vref`` sets the length of MR1 and is given in
``doc/ueno_vref.rst``.

The sizes reach the simulator as literal values in a deck of their own. For each candidate and
corner, ``lamps.spice.deck`` renders with Jinja2 the netlist of the block from ``block.sp.j2``, the
corner deck from ``fitness.sp.j2`` and the measurement from ``measure.j2``. The corner deck holds the
same supply and loads as the benches of signoff, and takes the models of its corner from
``libs.tech/combined/sky130.lib.spice`` of the sky130A kit, cut to what the deck uses.

Decks of a candidate
--------------------

Each transistor of the kit, ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``, is a
subcircuit that holds 48 model cards, one bin each for a range of L and W, and ngspice copies every
card into every instance. The deck of ``ueno_vref`` has 84 transistors, 83 in the block and the load
on IBIAS, so a deck on the whole library expands about 4000 model cards, and its discrete models
under ``corners/`` make a load take about 4 s. ``lamps.spice.kit`` reads the corner's section of the
library when the fitness starts and writes, with each deck, a file of models that holds only what
the deck uses.

.. list-table::
   :header-rows: 1

   * - Part of the corner's section
     - In the deck
   * - ``.param`` lines
     - as they are
   * - files under ``continuous/`` that define no subcircuit, the parameters of the corner and
       ``models_global.spice``
     - included in place from the kit
   * - a transistor that the deck names
     - its subcircuit, renamed after the bins kept, with the model cards of the bins that hold its
       L and W
   * - a primitive without bins, ``sky130_fd_pr__cap_mim_m3_1``
     - its subcircuit as it is
   * - the other subcircuits of the model files under ``continuous/``, and their model cards and
       parameters outside any subcircuit
     - left out
   * - the legacy discrete models under ``corners/`` and ``rescap/``
     - left out

Each instance names its cut subcircuit, ``sky130_fd_pr__nfet_01v8__25_26`` for W = 2 um and L = 8 um,
and instances with the same bins share one. A bin holds a size when the size lies within its range,
either edge counted in to a relative 1e-9, and sizes lie on a 5 nm grid. A size on an edge thus
keeps the bins on both sides in the kit's order, and ngspice picks between them by its own rule as
it would among all 48. The cut copy goes in the worker's run folder with the deck, and the kit
itself is only read. The fitness refuses to start, naming the file and the line where there is
one, on a missing library or model file, a subcircuit without ``.ends``, and a bin card that lacks one of lmin, lmax, wmin
and wmax or gives one that is not a number. A size that no bin holds fails its candidate with the
reason in ``fitness.log``, and the design space already keeps every size inside the bins.

Corner sessions
---------------

A session (``lamps.spice.ngspice``) is one ngspice 45 process in pipe mode, ``ngspice -p``, with one
thread, kept for one corner. For each candidate the worker writes the candidate's deck over the
last one in its run folder, and the session drops the circuit it holds with ``destroy all`` and
``remcirc``, sources the new deck, and runs the measurement. Each deck is read afresh, so the
figures of a candidate do not depend on the candidates that the session ran before it, and a run
resumed in fresh sessions scores as an unbroken one. The load of a deck and the measurement are two
replies, so that the CPU of each is read apart.

.. list-table::
   :header-rows: 1

   * - Stage
     - Analysis
     - Printed
   * - op
     - operating point at 27 C and 1.8 V
     - ``op_vref``, ``op_im``, ``op_idd``, and gm/Id of each region device
   * - tc
     - DC sweep of temperature from -40 to 125 C in steps of 15 C
     - ``tc_vref`` and ``tc_im`` at each point
   * - line
     - DC sweeps of VDD from 1.4 to 2.0 V in steps of 0.1 V, at -40, 27 and 125 C
     - ``line0_vref`` to ``line2_im`` at each point

Each figure comes back as a ``name = value`` line, and the reply of a candidate ends at a sentinel
echoed after its commands. A stage marker is printed before each stage, so that a fault is charged
to the stage in which it happened. When the core current leaves its failure window at one stage,
a factor of 10 outside the window of the score, the later stages are skipped. Such a candidate has
failed already, and a collapsed or latched core is also where the solver spends most of its time.

The sessions run without ``ngbehavior=hsa``, so that a DC sweep continues from its last point
instead of solving a fresh operating point at each, which makes the temperature sweep about seven
times faster. With the tolerances tightened to reltol = 1e-6 and vntol = 1e-9, the figures at tt
agree with a run in that mode to about 1e-5. At ss and ff they do not: the kit's models give a
different core current without HSPICE compatibility, 80.69 nA against 79.19 nA at ss, -40 C,
1.4 V, with VREF 0.9 mV apart. signoff runs in hsa mode, so at those corners the fitness differs
from sign-off by about 2 % in IM. At commit 52ac0ed the TC and the worst RL of the hand-sized
design at each corner were within 0.9 % of the ``tc`` and ``line`` benches, part of it from the
15 C step of the session's sweep against 5 C in the bench.

Whether a candidate converges is decided by the counts that ngspice keeps itself, so that the same
seed scores the same on a loaded machine. The corner deck sets ``itl1=100`` (Newton iterations at
the operating point), ``itl2=50`` (at each point of a DC sweep), ``gminsteps=1`` (dynamic, then true
gmin stepping) and ``srcsteps=1`` (adaptive source stepping), from ``lamps.spice.deck``. The
``.spiceinit`` of every session holds ``optran 1 1 1 0 0 0``, which keeps those three methods and
turns off the transient operating point that ngspice 45 tries after them. No count bounds that
last method, and it can settle on a point that is not the DC solution. In a run of 201 candidates
at commit 7ceb13b, through a timing script that is not kept, 22 candidates went through it and one
reply took 39.9 s, and with the iteration limits cut to one the hand-sized design settled there at
9.8 nA, where its DC solution is 92.3 nA. A candidate that fails all three methods prints an
ngspice error, and it scores as failed at the stage where the error was printed.

A session that prints an error, ends, or hangs is closed, and the candidate it was running scores
as failed with the reason in ``fitness.log``. A deck that does not load fails its candidate the
same way. The next candidate of that worker starts a new
session. A hung process is caught by a time-out on silence alone, with no part in deciding a
candidate.

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
   * - Time-out
     - 300 s without a new line of output, at each load of a deck and at each measurement
   * - Reply
     - 20000 lines
   * - Quit
     - 2 s after ``quit``, after which the process group is killed

A candidate that hits the time-out runs once more in a fresh session, and fails only if it hits it
again. Each firing is written to ``fitness.log`` and counted, and ``lamps score`` and ``make
bench-fitness`` print the count. ``make bench-fitness`` also prints the longest reply at one corner,
a load or a measurement, and the longest silence within a reply, which set the time-out. In its run
below the longest reply took 2.61 s and the longest silence 0.45 s, so the time-out lies about 115
times above the slowest reply seen, and it fired 0 times.

Workers
-------

``lamps.fitness.pool`` scores a batch of vectors over a corner set, by default the five process
corners. Each worker is a thread with its own run folder, ``worker0`` and upwards, and runs one
session at a time, and there are no more workers than cores. With at least as many workers as
corners, each worker keeps the session of one corner and the workers of a corner take its candidates
in turn. With fewer, the corners are dealt out among the workers. A process therefore starts once
per session, and a candidate pays for the load of its own deck alone.

Figures and score
-----------------

``lamps.blocks.ueno_vref.figures`` turns the prints of one corner into figures, and
``lamps.fitness.score`` picks the worst corners and forms the score. The temperature coefficient and
the line regulation follow the box method, with Vref the mean of VREF over the sweep.

.. math::

   TC = \frac{V_{max} - V_{min}}{(T_{max} - T_{min})\,V_{ref}} \cdot 10^6 \ \mathrm{ppm/C}
   \qquad
   RL = \frac{V_{max} - V_{min}}{(V_{DD,max} - V_{DD,min})\,V_{ref}} \cdot 10^6 \ \mathrm{ppm/V}

RL is taken at the worst of the three line temperatures. The worst corner of each figure is then
picked, and the score follows Section 2.6 of "Metaheuristic algorithms for the design and
optimisation of voltage reference sources", with TC and RL entering as ratios to their targets so
that every score is positive. The targets and weights are in ``circuits/ueno_vref/fitness.toml``.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure at the worst corner
     - Form
   * - tc
     - TC
     - w (r + e max(0, r - 1)), with r the ratio to the target and e the excess weight
   * - rl
     - RL
     - as tc
   * - power
     - supply current
     - as tc
   * - area
     - footprint from the area model of the layout generator
     - as tc
   * - vref
     - least and greatest VREF
     - w times the relative distance outside the VREF window
   * - region
     - least gm/Id times UT of the region devices at the operating point
     - w times the relative shortfall below the least value
   * - current
     - least and greatest core current over the operating point and every sweep, as a ratio to
       the design IM of 100 nA
     - zero inside 0.5 to 2, and outside it w (1 + log d / log 10), with d the factor by which
       the further side lies outside

A simulated score is held at or below the ceiling. A candidate that cannot be judged scores a
multiple of the ceiling that is higher the earlier it failed, so that every score stays finite.

.. list-table::
   :header-rows: 1

   * - Stage reached
     - Failure score
   * - session (crash, error, time-out or garbled reply)
     - 6 x ceiling
   * - op (missing or non-positive operating point)
     - 5 x ceiling
   * - current (core current at the operating point below 0.05 or above 20 times the design IM)
     - 4 x ceiling
   * - tc (temperature sweep collapsed beyond the same factor, or missing)
     - 3 x ceiling
   * - line (supply sweep collapsed beyond the same factor, or missing)
     - 2 x ceiling

A core current outside the window of 0.5 to 2 times the design IM but within a factor of 10 of it
is simulated in full and pays the current term. Its step of w = 10 at the edge of the window is
four times the score of the hand-sized design, so that every candidate outside the window ranks
behind one inside that does as well as the hand-sized design, and its logarithm gives a search the
direction back to the window. Beyond the factor of 10 lie the latched core, which holds VREF near
VDD and draws 0.2 mA or more, and the collapsed one, and these fail as before. The signoff row
``core_current`` keeps the window of the specification. On the same 50 uniform random candidates
of seed 1 (``lamps sample`` of those commits, now ``lamps space-yield``, on two workers) the share
that failed fell as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - Core current
     - Failed
     - current
     - tc
     - line
   * - f1e1b9d
     - failed outside 0.5 to 2
     - 46 of 50
     - 40
     - 3
     - 3
   * - f65e0f7
     - graded to a factor of 10
     - 27 of 50
     - 12
     - 0
     - 15

At f65e0f7 the 23 candidates that were simulated in full scored from 35.5 to 253, and one at the
ceiling. Most of the 15 line failures are cores whose current falls below 0.05 of IM at 1.4 V and
-40 C, the rest operating points that ngspice could not find within its iteration limits.

``lamps score circuits/ueno_vref/sized.toml`` prints the figures of every corner and the score of a
sized design. For the hand-sized design, run at commit 52ac0ed, the worst TC is 44.73 ppm/C at sf,
the worst RL 11.22 ppm/V at fs and 125 C, and the score 2.476, of which 2.302 is the TC term, since
TC is above its target of 40 ppm/C at sf, ff and tt.

Failing corners
---------------

A candidate is judged at every corner, and each corner can fail at its own stage. The result keeps
every failing corner as a record in ``Result.failures``, in the order of the corners of the run.

.. list-table::
   :header-rows: 1

   * - Field
     - Holds
   * - ``corner``
     - the process corner
   * - ``stage``
     - the stage at which the corner failed
   * - ``reason``
     - what the figure reader or the session said
   * - ``figure``
     - the core current as a ratio to the design IM, where the failure has one
   * - ``window``
     - the failure window that the figure left, 0.05 to 20
   * - ``side``
     - below or above the window, or none
   * - ``decades``
     - log10(0.05 / ratio) below the window and log10(ratio / 20) above it

The figure reader raises a failure with the ratio of the operating point, or with the point of a
collapsed sweep furthest outside the window, which its reason names. A current that reversed lies
below the window by an unbounded distance. An ngspice error, a time-out or a missing print has no
figure. The stage of the candidate is the earliest over its corners, and the failure score is
graded by it as before. The reason names the corner furthest outside the window among those that
failed at that stage, a failure without a figure ranking after every one with a figure and equals
keeping the order of the run. The old reason took the least of stage, corner and reason and named
ff, the first in the alphabet, whatever the figures (R31). ``tests/test_fitness.py`` judges
hand-made replies with the two corners in both orders and on both sides of the window.

Yield of the design space
-------------------------

``make space-yield SEED=S`` draws 200 uniform random vectors of seed S, the same draws as ``make
bench-fitness``, and scores them at the five corners. A candidate works when none of its corners
failed. It prints the candidates by outcome, the failing corners by stage against corner and side,
and the yield with its 95 % Wilson score interval, which stays inside 0 to 1 near either end. It is
a measurement and CI does not run it. ``tests/test_space_yield.py`` counts a stub fitness with
failures first and last, refuses a short or garbled batch, checks the interval at 0, 100 and 200 of
200 against hand values and runs the first 20 candidates of seed 1 through the real fitness.

The target of the plan is at least half of 200. The space was reworked on seeds 1 to 3 with the rule
for MR1 and the bounds of ``doc/ueno_vref.rst``, and judged on seed 7, which the tuning never ran
(R33). Every run had the graded core current and four workers or two. The runs after the rework
were of commit 4805d31, on a tree that differed from it in ``doc/`` alone.

.. list-table::
   :header-rows: 1

   * - Seed
     - Run
     - Space
     - Working of 200
     - 95 % interval
   * - 1
     - 359efe7
     - before
     - 87
     - 0.368 to 0.504
   * - 3
     - 359efe7
     - before
     - 89
     - 0.378 to 0.514
   * - 7
     - 359efe7
     - before
     - 82
     - 0.344 to 0.479
   * - 3
     - 4805d31
     - after
     - 180
     - 0.851 to 0.934
   * - 7
     - 4805d31
     - after
     - 177
     - 0.833 to 0.922

Before the rework most failures lay at the current and line stages, cores latched far above the
window or collapsing below it at 1.4 V, 39 to 54 candidates each. After it, 12 and 16 candidates
fail at the operating point, where ngspice finds no point within its iteration limits at one
corner or more, 4 and 10 latch far above the window, and a sweep collapses in 1 of the 400 draws.

Checks against a second simulation
----------------------------------

``tests/test_fitness.py`` runs the spec group of signoff on the committed design and compares TC
and the worst RL at tt with the ``tc`` and ``line`` benches to 1 %. The benches step temperature by
5 C rather than 15 C, and at commit 52ac0ed TC came out 0.65 % lower in the session (41.65 against
41.92 ppm/C), while RL agreed to four digits. The same file scores a candidate in a session that
was restarted after a kill and finds the figures of a batch run of the same sizes on the whole
model library, equal to the last digit. It also compares the supply current and the least gm/Id times UT of the region devices at tt,
27 C and 1.8 V with the ``supply`` bench and the ``ic_`` figure of the same unit from the
``region`` bench. At commit 4cb99b7 the supply current agreed to 2.2e-10 (0.76332436147 against
0.76332436130 uA) and gm/Id times UT of Mn1 to 3.0e-8 (0.52688258732 against 0.52688257129). The
test shows that its comparison fails on each figure doubled, halved, inverted and negated.

Two more tests of that file hold the decks of candidates to exact equality of every printed number.
One runs candidates A, B and A in one session at tt, and A once more in a fresh session, and finds
A's prints the same all three times. The other runs the hand-sized design and three of the first
eight uniform draws of seed 1 at the five corners and compares their prints with those that the
``alterparam`` and ``reset`` sessions of commit 8e8398f gave, kept in
``tests/cases/fitness_alterparam_prints.json``. All prints are equal, and the draw that fails
stops at the same stage as before at each corner.
``tests/test_kit.py`` holds the choice of bins at sizes on an edge and one grid step to either side
of it, in L and in W, for both transistors, and the refusal of a missing or garbled model file.

Benchmark
---------

``make bench-fitness`` scores the same candidates at the five corners through kept sessions and
through a fresh ``ngspice -b`` for each candidate and corner on the whole model library, and prints
the CPU per simulation, one candidate at one corner, of three routes. It is a benchmark, not a test.

.. list-table::
   :header-rows: 1

   * - Route
     - CPU counted
   * - kept sessions
     - every ngspice process of the sessions from its start to its end, the loads of the decks
       included, read by ``getrusage`` for the children of lamps
   * - analyses alone
     - the replies to the measurement, each read from ``/proc`` before and after the reply, so that
       the loads of the decks, each a reply of its own, are not in it
   * - fresh ``ngspice -b``
     - every batch process, read by ``getrusage``

It also prints the CPU that the workers spent writing the decks, and the largest relative
difference of any figure between the kept sessions and the fresh runs at each corner, with the
count of corners that the two judged differently, at another stage included.

At commit 2b7b13f we ran ``make bench-fitness WORKERS=3``, 50 uniform candidates of seed 1 with 3
workers. The 8 cores of the machine were shared with other jobs at a load average near 10, so the
CPU of a simulation lies above that of an idle machine, and the ratios are taken within the one
run.

.. list-table::
   :header-rows: 1

   * - Route
     - Simulations
     - CPU (s)
     - CPU per simulation (s)
     - Wall (s)
   * - kept sessions
     - 250
     - 162.4
     - 0.650
     - 74.6
   * - analyses alone
     - 250
     - 145.2
     - 0.581
     -
   * - fresh ``ngspice -b``
     - 250
     - 1254.5
     - 5.018
     - 490.4

The kept sessions took 1.119 times the CPU of their analyses alone, against a target of at most
1.25, and 1.126 times with the 1.1 s that the workers spent writing decks. The row
``lamps:fitness:score`` stays in ``signoff/pending`` all the same, for the loop gain that the
fitness lacks (see Sizing run). The 250 loads took
0.065 s each in 18 sessions, 13 of them started after a candidate had failed in the one before.
7 of the 50 candidates failed, the two routes judged every corner alike, and the figures of the
kept sessions equalled those of the fresh runs at all five corners, a largest relative difference
of 0.

The fresh runs took 7.72 times the CPU of the kept sessions. The plan asks for 10 times, which no
route that runs these analyses can give, since a fresh run costs 8.6 times the analyses alone.
The KLU solver in place of Sparse 1.3 was tried on a tree that was never committed and not
adopted, because the analyses ran slower with it.

Optimisers
----------

Every optimiser minimises a score over x in [0, 1]^n through ``lamps.search.run``. A ``Run`` holds the
objective under a budget counted in simulations. It takes candidates in batches, a generation, a
swarm or one annealing step, so that the fitness can spread a batch over its workers, cuts the
last batch to the budget, and refuses a candidate outside [0, 1]^n and a score that is missing,
NaN or infinite, naming the candidate. The history keeps the count, score and vector of every
evaluation, the best score so far and a surrogate's prediction where one was made, and notes of
events of the run. All randomness of a run comes from its seed. There are four own optimisers,
GA, SA, PSO and PSO with a surrogate, after Section 2.5 of "Metaheuristic algorithms for the
design and optimisation of voltage reference sources", and two peers from libraries. Each is a
module with ``minimise``, its ``DEFAULTS`` and the configurations of the study in ``STUDY``.

.. list-table::
   :header-rows: 1

   * - GA step
     - Choice
     - Reason
   * - first generation
     - Latin hypercube
     - spreads the first simulations over the range of every variable
   * - selection
     - tournament of 4, the first entrant winning a tie
     - uses only the order of the scores, so failure scores do not swamp it, and gives the
       pressure that 10 generations need
   * - crossover
     - blend crossover with alpha = 0.3, always applied
     - children come from the parents' span widened on each side, so steps shrink as an island
       converges, and no simulation is spent on an unchanged copy
   * - mutation
     - polynomial, index 20, each variable with probability 1/n
     - small moves that keep a converged island searching
   * - survival
     - the best of parents and children together
     - elitist, and a surviving parent is never simulated again
   * - bounds
     - reflection at the crossed bound
     - a child stays near where it was aimed, and no points pile up on a bound
   * - islands
     - 1 to 4 of equal size, ring migration every 2 generations
     - each island's best replaces the worst of the next, the last sending to the first

A population that does not split evenly is refused, so the study's three islands hold 33
individuals each, 99 in all. PSO moves a swarm of 2 n particles with inertia 0.7298 and equal
pulls towards each particle's own best, the best of 3 informants drawn at random every iteration,
and the global best, with the speed held to 0.5. A particle that leaves the cube is reflected at
the face with its velocity reversed, so the swarm keeps its momentum and no particles collect on
the faces.

Simulated annealing
~~~~~~~~~~~~~~~~~~~

The thesis ran its annealing in MATLAB's ``simulannealbnd`` with bounds of 0 and 1 on every
variable, so ``lamps.search.sa`` follows that tool's defaults as MathWorks documents them in "How
Simulated Annealing Works" and "Simulated Annealing Terminology". A run starts from a uniform
point and takes one candidate a step.

.. list-table::
   :header-rows: 1

   * - Step
     - simulannealbnd default as documented
     - LAMPS
   * - trial point
     - ``annealingfast``, a step as long as the temperature in a uniformly random direction
     - the same, the direction a normalised Gaussian vector
   * - bounds
     - each component outside a bound moved to a uniform draw between that bound and its value
       at the previous point
     - the same
   * - acceptance
     - ``acceptancesa``, a worse point with probability 1 / (1 + exp(delta / T))
     - the same on the score itself, an equal score always accepted
   * - temperature
     - ``temperatureexp``, T0 times 0.95 to the power of the annealing parameter
     - the parameter counts the steps since the last re-annealing, and the floor of 1e-4 that the
       thesis added holds the temperature
   * - re-annealing
     - raises the temperature after ``ReannealInterval`` accepted points
     - back to T0 after 50, 75 or 100 accepted points, better or worse

We keep one temperature for all variables where the tool allows one for each, and we go back to
T0 at re-annealing because the rule by which the tool picks its lower annealing parameter was not
in the text we read. The acceptance function and ``temperatureexp`` were read in a copy of the
MathWorks outline, since the page at hand stops after the annealing functions. The probability is
computed as e / (1 + e) with e = exp(-delta / T), so that a failure thousands above the current
point at the floor gives exactly 0 and not an overflow. The defaults are T0 = 2 and re-annealing
after 50 points, SAT2Int50, the best annealing of the thesis on the full Ueno circuit (Section
3.2.2).

The first SA stepped by a Gaussian of 0.1 times the square root of T / T0 in every variable and
re-annealed only after accepted improvements. It sat at its floor through the second half of
every run, since a walk held in a local minimum makes no improvements (R22). On Rastrigin at
n = 10, seeds 1 to 5, it reached a median best of 84.6 at commit b9d5339, against 60.7 for the SA
of commit 86ca9c8 and 83.7 for uniform random search, all at 4000 evaluations. The held-out
function of R22 is not in the project and was not run again. The new SA still stalls on
Rastrigin, where 40 to 56 % of its steps are at the floor between re-annealings, and it is worse
than the first one on the sphere at n = 26 and on Rosenbrock at n = 10.

PSO with a surrogate
~~~~~~~~~~~~~~~~~~~~

``lamps.search.pso_rbf`` is the PSON of Section 2.5 of the thesis. A swarm of Ntotal particles
moves by the rule of the own PSO, and a radial-basis network trained on the results so far ranks
all of them, so that only the Ntest = n that it predicts best are simulated. A particle that is
not simulated keeps its own best, as the thesis repeats its score. The first iteration simulates
the whole swarm, as the thesis does, 104 to 208 of a study run's 1000 simulations at n = 26. The
study holds the thesis's 12 configurations, Ntotal of 4, 6 and 8 n with Ntrain of 100, 200, 300
and 400, and the defaults are 6 n and 100, PSON6x100, its best on the full Ueno circuit (Section
3.3.2).

The network (``lamps.search.surrogate``) predicts the natural logarithm of the score from one
layer of Gaussian units over a constant, so every prediction is a positive score.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
   * - training set
     - the best Ntrain simulated results, all of them while fewer exist, failures at their graded
       score, the earlier result first among equal scores
   * - centres
     - ceil(n / 2) training points, 13 at n = 26, by farthest-point selection from the best
       result, the earlier point winning a tie
   * - width
     - one for all units, half the mean distance from each centre to its nearest other centre, so
       that a unit falls to exp(-2) of its peak at a typical neighbour
   * - constant
     - the mean logarithm of the training scores, so that far from every centre the network
       predicts their geometric mean and never a score near 1
   * - unit weights
     - least squares of the logarithms less the constant

The constant is held at the mean rather than fitted with the unit weights, since a fitted constant
trades off against the broad units and can leave an untried corner ranked first (R25). On the
logarithm a failure of 2000 and a working score near 1 differ by 7.6, so the failures do not swamp
the fit. The network refuses a training score that is not finite and positive, fewer points than
centres and one, and points that all coincide. The width was chosen from factors of 1, 0.5 and
0.25 of the spacing on trial runs that were not kept, so no figures are given for the others.

A result counts as failed above ``failure_above``, 1000 by default, since the fitness scores every
failure above its ceiling of 1000. Until the results that did not fail outnumber the centres, the
swarm fits no network. It simulates n particles drawn at random from the swarm and notes the
iteration, the count and the working results in the history, and it refuses nothing.
``tests/test_pso_rbf.py`` runs it on a function of 26 variables that works only inside a ball of
about 10 % of the cube and grades its failures from 2000 up. Each of seeds 1 to 5 notes one random
iteration after its first 104 simulations and reaches 1.5 or less within 1000 simulations, where
1000 uniform draws stay above 10.

Every simulated particle that the network ranked keeps its prediction in the ``predicted`` field
of its evaluation. ``surrogate.prediction_error`` gives the count of pairs, the RMS of predicted
less simulated score in score units and Spearman's rank correlation of the two. A failure enters
the RMS at its full score, so one mispredicted failure of 2000 outweighs every working candidate,
and the rank correlation tells better how well the network chose. The logged errors of the
known-minimum runs are below.

Peers
~~~~~

``lamps.search.peers.pymoo_ga`` and ``lamps.search.peers.optuna_tpe`` run pymoo 0.6.2 and optuna
5.1 at their defaults through the same ``Run`` as the own optimisers, so a peer spends a budget in
simulations, hands over batches, has its last batch cut and fails on a bad score alike.

.. list-table::
   :header-rows: 1

   * - Peer
     - Setting, default
     - What the library does at its defaults
   * - GA of pymoo
     - ``population``, 100
     - uniform first generation, binary tournament, SBX (0.9 a pair, 0.5 a variable, index 15),
       PM (0.9 a child, min(0.5, 1/n) a variable, index 20), the best of parents and children
       survive, a child within 1e-16 of another dropped
   * - TPE of optuna
     - ``batch``, 10
     - default ``TPESampler`` seeded by the run, 10 random start-up trials, multivariate, constant
       liar for trials asked and not yet told, in-memory study, one float on [0, 1] a variable

The GA runs on a pymoo ``Problem`` through ask and tell, one generation a batch, and only the
budget ends it. pymoo draws every random number from the generator that it hands to its operators,
and the peer puts the run's generator there, so that the GA evaluates the same vectors as pymoo's
own ``minimize`` at the same seed whatever numpy's global state holds. SBX clamps and PM clips to
the bounds, so nothing leaves the cube. A generation in which duplicate elimination leaves no new
child ends the run with an error rather than a loop. The TPE peer asks a whole batch before it
tells any trial, so that the fitness can spread it over the workers. The batch is a fixed count and
never the number of workers, so a history does not depend on the machine. We take 10, the
sampler's random start-up, and on the sphere and Ackley at n = 10 batches of 1, 5, 10 and 20 gave
no difference beyond the seeds' spread (commit 8bc4421). With a batch of 1 the peer draws what
optuna's own ``optimize`` draws. The sampler can land one rounding step outside [0, 1], so the
peer clips each vector.

Optimisers on the fitness
-------------------------

``lamps compare`` runs each optimiser at its defaults on the fitness of ``ueno_vref``, a few seeds
each, every run with its own fitness of one worker in its own folder, and names the optimiser of
the least median best score. It is the comparison that chooses the default of a sizing run. One
run of it, ``lamps compare --budget 300 --seeds 1,2,3 --jobs 6`` at tt alone, at commit 8a2403a,
gave the following.

.. list-table::
   :header-rows: 1

   * - Optimiser
     - Median best score
     - Least best score
     - Median TC at tt (ppm/C)
     - Failed simulations
   * - GA
     - 0.970
     - 0.934
     - 32.44
     - 6.0 %
   * - SA
     - 1.201
     - 0.878
     - 34.52
     - 0.3 %
   * - PSO
     - 1.053
     - 0.936
     - 34.30
     - 6.4 %
   * - PSO with surrogate
     - 0.975
     - 0.848
     - 32.52
     - 5.8 %
   * - GA of pymoo
     - 1.069
     - 1.002
     - 35.15
     - 6.9 %
   * - TPE of optuna
     - 0.972
     - 0.967
     - 31.38
     - 1.4 %

The own GA has the least median, and TPE and the surrogate swarm lie within 0.5 % of it, closer
than the spread of the seeds of any of them. The GA is therefore the default, at its defaults of
one island of 100. SA reached the least single score, 0.878, and the worst median, so one seed
tells little about it. At 300 simulations the GA has run three generations and the surrogate swarm
six iterations, so this ranks the first part of a run, not its end. At tt the hand-sized design
scores 1.76 with a TC of 42.18 ppm/C (``lamps score --corners tt`` at commit 8a2403a), and every
optimiser passed it within 300 simulations on every seed.

Sizing run
----------

``make size`` runs ``lamps size``, the main job of the tool. The GA at its defaults, seed 1, sizes
``ueno_vref`` over ``circuits/ueno_vref/space.toml`` with the fitness at the five corners, 2000
candidates with one worker a core. It prints a line after each batch with the candidates done of
the budget, the best score, and the worst-corner TC and RL of the best candidate with their corners.

Every batch goes as one line to ``build/size/journal.jsonl``, which begins with the optimiser, seed,
budget, corners and digests of the design space, the fitness configuration and the fitness
templates. A run started again in the same folder replays the optimiser from its seed and serves
each batch from the journal while it holds one, after checking that the seed draws the same
vectors, and simulates from the first batch that is missing. A design of an earlier batch is judged
by its record in the journal, so a resumed run gives the same scores as an unbroken one. A last
line cut short by a stop is dropped and its batch run again, and a journal of other settings or
digests is refused, with the setting that differs named.

Two searches of seed 1 wrote the same 2000 scores. The first ran at commit 63ccdba, on the route
of ``alterparam`` and ``reset`` that the decks of a candidate replaced, and was stopped after its
first batch and continued with five workers in place of four. The second ran unbroken at commit
98b8f8e on the decks of a candidate. Their journals agree in every entry but the header, whose
digest of the fitness templates differs.

The best five distinct designs that worked at every corner are the finalists, and each goes
through the stage of the next section, at every corner and condition of every row. The winner is
the finalist of least score that meets every row and both checks, so a finalist that misses one row
loses whatever its score. A bench result that is missing or cannot be read stops the stage, and the
run then names no winner and exits with an error.

The run writes the winner to ``runs/size/sized.toml`` and its figures to ``runs/size/winner.json``,
both generated, and ``runs/size/report.md``. The report gives the run's settings and counts, the
winner's figures at every corner beside those of the design held in
``circuits/ueno_vref/sized.toml``, the terms of both scores, the variables of both, each finalist
with the reason it lost, the surrogate's error where the optimiser has one, and the commit. Where
there is no winner it says why.

``make adopt`` copies the winner over ``circuits/ueno_vref/sized.toml``, writes the views, and
writes ``tests/faults/mn4_w_halved.patch`` against the adopted design, since its hunk holds the
literal width of Mn4. Its first lines give the slope that the fault adds to VREF by the hand
calculation, n (k/q) ln(W/W') with n = 1.4, and the box TC that slope gives on a flat VREF. It
refuses a run folder without a winner. Adopting a design is a commit of its own.

The first full run searched at commit 98b8f8e with five workers, one a corner, on a machine of eight
cores shared with other jobs, and ran its finalists at commit c28154d with eight. The search took 24
minutes, 0.72 s of wall time a candidate at five corners, and 26 of its 2000 candidates failed. Its
best score fell from 1.148 after the first batch to 0.875, with a worst-corner TC of 27.8 ppm/C at
sf against 43.8 ppm/C of the hand-sized design. There is no winner, since every finalist loses on
its loop gain, and ``doc/ueno_vref.rst`` gives the comparison and the reason. The finalist stage
took about three minutes, since no finalist reached the benches.

``make test`` runs a short sizing run, ``make size-short``, of 200 candidates at tt with its one
finalist through the checks and every bench at tt, 27 C and 1.8 V without mismatch samples, and checks that the
report names a winner or says why there is none. A finalist through every condition is a second
spec run, which CI has no room for.

``tests/test_size.py`` runs the search on a stub fitness over the real design space. It stops a
run after two batches and checks that the resumed run and its journal equal an unbroken run's,
cuts the last line of a journal short, refuses a journal of another seed, a batch that the seed
does not draw, and four kinds of damaged line. It checks that a finalist that misses a row is not
the winner in both orders of score and both orders of the list, that a missing or garbled bench
result fails the stage, and that ``make adopt`` refuses a folder without a winner or without its
VREF. The fault patch it writes is applied with ``patch --dry-run`` and no fuzz.

Finalists
---------

The fitness holds no transient, so the best score of a run may belong to a candidate that starts
slowly or has little phase margin. The best five distinct candidates of a sizing run therefore go
through the block's whole sign-off on the schematic, and the run takes the best of them that meets
every row. For ``ueno_vref`` the stage is ``examine(sized_path, folder, point=False, jobs=3)`` in
``lamps.blocks.ueno_vref.finalist``. The block registers it as ``finalist``, so that generic code
calls ``block.finalist(sized_path, folder, point, jobs)``.

``examine`` renders the candidate's netlist from ``block.sp.j2`` into ``views/`` under the folder.
It first takes the loop gain at pgate at every corner, temperature and supply, as ``make
stability`` does, and runs the region check at its own conditions, as ``make region`` does, both
on the candidate's netlist. These take about a minute and a half. A finalist that passes both then
goes through ``signoff sim`` on every bench of ``signoff/ueno_vref.toml`` with ``-D views=`` that
folder. The configuration names the schematic of the block as ``$views/ueno_vref.spice``, with
``build/views`` as the default, so ``signoff run`` reads the same files as before. Signoff judges
every row, and we read its verdict rather than judge the row again. A finalist that has lost on
the loop gain or the region check skips the benches, since they cannot change the outcome and the
transients of a loop with little or no margin run far longer. Its rows are listed as not run, with
that reason. At most ``jobs`` cores are used at a time.

.. list-table::
   :header-rows: 1

   * - Field of the examination
     - Holds
   * - ``rows``
     - each row that signoff printed, with its name, whether it is met, whether it is a stretch row,
       its worst value, where that value lies, and signoff's own line
   * - ``left_out``
     - the rows that were not run, each with the reason
   * - ``loop``
     - the number of points, the least phase margin with its point and crossover, and the points
       whose loop leaves no margin to judge
   * - ``region``
     - the number of conditions, the least saturation margin with its device and condition, and
       whether every saturated device is past vdsat
   * - ``reasons``
     - why the candidate loses, one sentence each
   * - ``passed``
     - true when there is no reason

A row that signoff prints as missed, a phase margin below 45 degrees, a loop that leaves no margin
to judge and a device below vdsat are findings. The candidate loses, and the reasons say why. A
stretch row counts like any other here, since the run takes a finalist that meets every row.
Anything that cannot be run or read raises ``FinalistError``, a ``ValueError``. That covers an exit
code of signoff other than 0 and 1, an exit code of 1 with no binding row missed, a run line that
reports a failed bench, a line that does not read, a row printed twice or not at all, a row that
was not measured, output that ends before signoff's last line, and a loop point that was not
simulated or read.

With ``point``, everything runs at tt, 27 C and 1.8 V through ``--corner tt --samples 0 --at
temp=27 --at vdd=1.8``, the region check included. The sample option leaves out every row with
mismatch samples, and the corner and conditions of every other row are replaced, so that only the
five rows with samples may be absent. The row ``area`` is a figure of the layout, which the
schematic does not have, and is left out in both modes.

On the hand-sized design, with three cores of a machine shared with other jobs, the one point took
24 to 50 s in two runs, and the whole examination took 26 minutes, 24 of them in ``signoff sim``.
It met all 16 rows, with a least phase margin of 55.7 degrees at sf, -40 C and 2.0 V and a least
saturation margin of 30.0 mV for mn6 on the sf samples at -40 C and 1.4 V, the figures of
``make stability`` and ``make region``. ``tests/test_finalist.py`` runs the one point in
``make test``.

Known minima
------------

``tests/functions.py`` builds sphere, Rosenbrock, Rastrigin and Ackley in sympy on their usual
domains (Rosenbrock on -2 to 2, the others on -5.12 to 5.12), maps each affinely onto [0, 1]^n
with the minimum at 0.3 + 0.4 k / (n - 1) in coordinate k and raises it by 1, so that the least
score is 1 like a good fitness. It checks there symbolically that the value is 1 and the gradient
vanishes (for Ackley, a cone point, that the one-sided slopes match the hand value), and
lambdifies the function to numpy. Each optimiser runs at its defaults at n = 10 and 26, the size of
the first design space and more than the 24 variables of today's, on seeds 1 to 5. A case is met when 3 of the 5 runs
end within a tolerance of the minimum, the score excess of a point whose RMS distance from the
minimum is 5 % of the range. The budgets are 1000 simulations for the sphere, one run of the
study, 2000 for Ackley and 4000 for Rosenbrock and Rastrigin. Every optimiser must also beat
uniform random search, the best of ``numpy.random.default_rng(seed).random((budget, n))`` on the
same seeds, by a lower median excess.

``make test`` runs the own optimisers on all eight cases and the peers on the sphere and Ackley at
n = 10, since optuna's TPE costs 12 s for 1000 trials at n = 10 and 128 s for 4000, and grows
faster than the trials. ``make known-minima`` runs every case, the peers' others from
``tests/test_known_minima_grid.py`` included, one job a function, and prints the tables below from
the runs it records in ``build/known-minima``. Each cell gives the seeds that reached the
tolerance and the median excess. The run of commit 93f5729 passed with every miss listed in
``signoff/pending`` and took 38 minutes on 4 cores, most of it TPE at n = 26. It gave the same
tables as a first run at f27e3c4, before the misses of the grid were listed.

.. list-table::
   :header-rows: 1

   * - Function, n, budget
     - ga
     - sa
     - pso
     - pso_rbf
     - pymoo_ga
     - optuna_tpe
     - uniform
   * - sphere, 10, 1000
     - 5, 0.303
     - 5, 0.0119
     - 5, 0.0107
     - 5, 0.00011
     - 2, 4.27
     - 5, 0.352
     - 16.7
   * - sphere, 26, 1000
     - 3, 6.37
     - 5, 1.09
     - 2, 7.51
     - 5, 2.3
     - 0, 40.5
     - 0, 11.9
     - 107
   * - rosenbrock, 10, 4000
     - 0, 4.92
     - 0, 7.42
     - 1, 0.546
     - 0, 3.28
     - 0, 7.68
     - 0, 10.8
     - 343
   * - rosenbrock, 26, 4000
     - 0, 47.4
     - 0, 33.3
     - 0, 23.3
     - 0, 16.9
     - 0, 130
     - 0, 60.6
     - 4.29e+03
   * - rastrigin, 10, 4000
     - 0, 3.51
     - 0, 59.7
     - 0, 8.96
     - 0, 23.9
     - 3, 1.77
     - 0, 42.4
     - 82.7
   * - rastrigin, 26, 4000
     - 0, 28.6
     - 0, 157
     - 0, 172
     - 0, 62.4
     - 0, 35.9
     - 0, 211
     - 315
   * - ackley, 10, 2000
     - 5, 0.13
     - 0, 3.22
     - 5, 0.00412
     - 3, 2.72e-05
     - 5, 0.938
     - 4, 1.62
     - 5.91
   * - ackley, 26, 2000
     - 5, 1.61
     - 0, 7.26
     - 0, 2.31
     - 4, 1.86
     - 0, 4.05
     - 0, 2.98
     - 8.31

Sixteen of the 48 cases are met, and every optimiser beats uniform random search in every case.
Each case that is missed stays a listed miss in ``signoff/pending`` with its least and greatest
excess. No optimiser meets Rosenbrock's curved valley, and only pymoo's GA meets Rastrigin's
lattice, on 3 seeds at n = 10. The peers, whose defaults were not tuned for ten generations or
4000 trials, miss the sphere at n = 26, where pymoo's GA ends 40 above the minimum. PSO with the
surrogate meets the sphere and Ackley at both sizes, and its network ranks the simulated particles
with a median rank correlation of 0.77 to 0.98.

.. list-table::
   :header-rows: 1

   * - Function, n
     - Predicted and simulated, each seed
     - Median RMS error
     - Median rank correlation
   * - sphere, 10
     - 940
     - 5.757
     - 0.983
   * - sphere, 26
     - 844
     - 20.75
     - 0.968
   * - rosenbrock, 10
     - 3890 to 3920
     - 151.7
     - 0.981
   * - rosenbrock, 26
     - 2908 to 3194
     - 243.7
     - 0.975
   * - rastrigin, 10
     - 3940
     - 27.66
     - 0.878
   * - rastrigin, 26
     - 3844
     - 120
     - 0.769
   * - ackley, 10
     - 1940
     - 0.4845
     - 0.976
   * - ackley, 26
     - 1844
     - 0.6145
     - 0.968

The RMS error is large on Rosenbrock, which scores above 1000 over most of the cube, so the
surrogate is ranking failures there. At commit aaa15ad, with the same swarm, the runs on
Rosenbrock spent 15 iterations over the 5 seeds in the random phase at n = 10 and 159 at n = 26,
and the runs on the other functions none.

``make bench-optim`` times each optimiser's own work on a free objective at n = 20 over 1000
evaluations, with the objective's time taken off, and sets it against the CPU of one simulation
at one corner measured in the same run. That cost is the ngspice CPU of the replies to the
hand-sized design and 10 uniform random vectors of seed 1 at the five corners through kept
sessions, over the 55 corner simulations. Each session reads its process's CPU from ``/proc``
before and after each reply, so the loads of the decks are not in it. At the two commits below a
reply also held the ``alterparam`` and ``reset`` of its candidate. ``tests/test_ngspice.py`` holds the load and the replies of one session to
the CPU that the kernel gives for the process once it has ended.

At commit f27e3c4, with 3 cores for the fitness, one simulation took 1.018 s of CPU, and 6 of the
11 candidates failed. At a1f53fc it took 0.615 s with 9 of 11 failed. The candidates whose core
current lies outside its window are now simulated in full, which accounts for much of the rise.

.. list-table::
   :header-rows: 1

   * - Optimiser
     - Own CPU an evaluation (us)
     - Fraction of a simulation
   * - GA
     - 32.1
     - 3.2e-5
   * - SA
     - 89.7
     - 8.8e-5
   * - PSO
     - 63.7
     - 6.3e-5
   * - PSO with surrogate
     - 262.1
     - 2.6e-4
   * - GA of pymoo
     - 637.8
     - 6.3e-4
   * - TPE of optuna
     - 19701.1
     - 1.9e-2

TPE's own work grows with the trials that its model holds. A run of 4000 trials at n = 10 took
128 s of CPU at commit 397edc0, 32 ms a trial and about 3 % of a simulation.

CI and budgets
--------------

``.ci/run`` installs what it uses and runs ``make test``. It must end within 60 minutes on 2
cores. The times below are from ``.ci/run`` on a clean clone of commit 3293d34, with an empty HOME,
only PATH and PDK_ROOT set, and the process held to 2 cores of a machine whose other cores ran a
sizing run. It ended with exit code 0 after 44.2 minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 2 cores
     - Time on 2 cores
   * - install and virtual environment
     - 5 min
     - 0.7 min
   * - pytest
     - 6 min
     - 10.4 min
   * - netlists and layouts
     - 3 min
     - under 0.1 min
   * - ``make stability`` and ``make region``
     - 4 min
     - 1.9 and 0.6 min
   * - ``make size-short``, its finalist at one point a bench
     - 5 min
     - 1.8 min
   * - signoff ueno_vref
     - 15 min
     - 21.5 min
   * - signoff ueno_vref_crossing
     - 6 min
     - 7.3 min

pytest, the spec run of ``ueno_vref`` and the crossing configuration are over their lines. The
short sizing run's one finalist lost on its phase margin of 35.3 degrees at the one point, and
its report said so.

