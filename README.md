# LAMPS

LAMPS (Layout-Aware Metaheuristic Parameter Sizer) sizes micropower bias blocks on the SKY130 process and carries the chosen design through layout, extraction and sign-off. Its first block is `ueno_vref`, a Ueno-type all-MOS subthreshold voltage reference after "Metaheuristic algorithms for the design and optimisation of voltage reference sources" (Fattore, 2014), Section 2.4. The second is the cascoded unit cell of a 6-bit current-steering DAC, `dac6`.

The reference is built at schematic level: its netlist `views/ueno_vref.spice` is generated from the template `circuits/ueno_vref/block.sp.j2` and the hand-sized design `circuits/ueno_vref/sized.toml`, and the DC benches in `benches/` measure it at every corner. `doc/ueno_vref.rst` holds its hand calculation and results. The first cell laid out is `ueno_vref_stack`, the stack Mn3 to Mn7 that forms VREF, whose netlist and layout are generated from the same sized design. Two test rows, `mos_bins_nfet` and `mos_bins_pfet`, hold units at the edges of the model bins and are signed off with the stack, so that the device generator is checked for both kinds of transistor.

## Set-up and tests

The project runs on a machine with Python 3.11, ngspice, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this machine, which judges every layout, netlist and bench. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands set up and run everything:

    make size
    make test

`make size` is the main job. It makes the virtual environment, builds the netlists and sizes `ueno_vref` over its design space `circuits/ueno_vref/space.toml` with the GA at all five corners, 2000 candidates with one worker a core, printing a line a batch. It then runs the best five distinct designs through the loop-gain and region checks and, where they pass both, through every bench of `signoff/ueno_vref.toml` on the schematic, and writes the best that meets every row to `runs/size/sized.toml` with its report `runs/size/report.md`. A run that is stopped continues from its last batch in `build/size` when started again. `make adopt` copies the winner over `circuits/ueno_vref/sized.toml`, writes the views and the patch of the fault `mn4_w_halved` against it.

`make test` is the test command. It runs pytest, the loop-gain and saturation checks of the reference and a short sizing run (200 candidates at tt, its finalist at tt, 27 C and 1.8 V), builds the layouts from source, prints `signoff/pending`, runs `signoff run signoff/ueno_vref.toml` whole, and then `signoff run signoff/ueno_vref_crossing.toml`, the start-up of the reference with its resistors and capacitors at their high and low corners.

The fitness function of the sizing tool scores one sized design at every process corner:

    lamps score circuits/ueno_vref/sized.toml

It prints the figures of each corner, the worst corner of each figure, the terms of the score and the score. `doc/lamps.rst` describes the fitness function, the benchmark of its ngspice sessions, and the optimisers with their known-minimum tests.

| Target | Does |
|---|---|
| `make venv` | virtual environment in `.venv` from `pyproject.toml` |
| `make netlist` | the netlists in `build/views/` from their templates and sized designs, with a parametric netlist of the block for `alterparam` |
| `make layout` | the layouts in `build/gds/` |
| `make views` | copies the built netlists over the committed views in `views/` |
| `make stability` | the loop gain of the reference at `pgate` by Tian's method at every corner, temperature and supply; fails below 45 degrees of phase margin |
| `make region` | the saturation margin of every device at 1.4 V at every corner and on mismatch samples, through `signoff sim`; fails where a device falls below vdsat |
| `make size` | the sizing run of `ueno_vref` at every corner, its finalists through the checks and benches, and the winner with its report in `runs/size` |
| `make size-short` | the short sizing run of CI, in `build/size-short` |
| `make adopt` | the winner of `runs/size` over the sized design, with its views and the patch of `mn4_w_halved` |
| `make score` | `lamps score` on the sized design |
| `make bench-fitness` | the CPU per simulation of kept ngspice sessions, of their analyses alone and of a fresh `ngspice -b` per candidate and corner, not a test (`WORKERS=3` sets the workers) |
| `make bench-optim` | the optimisers' own CPU time per evaluation against one simulation measured in the same run, not a test |
| `make compare` | the six optimisers at their defaults on the fitness at tt, three seeds of 300 simulations each, and the one of least median best score; outside CI |
| `make known-minima` | every optimiser on every known-minimum case, the peers' cases that `make test` leaves out included, and the table of the runs; outside CI |
| `make space-yield` | the share of 200 uniform random candidates of `SEED` that work at all five corners, with its interval and the failures by stage, corner and side; outside CI |
| `make test-figures` | the tests of the figures of `ueno_vref` alone, as the planted fault `tc_minmax_swapped` runs them |
| `make test` | pytest, the loop-gain and region checks, the short sizing run, the builds, `signoff/pending` and both sign-off runs |

## Layout

| Path | Holds |
|---|---|
| `lamps/design/` | design spaces with their rules, sized designs, the netlist renderer and the area model |
| `lamps/spice/` | the fitness decks and the kept ngspice sessions |
| `lamps/fitness/` | the workers, the fitness configuration, the score, the block registry and the session benchmark |
| `lamps/search/` | the own optimisers (GA, SA, PSO and PSO with an RBF surrogate), the peers from pymoo and optuna, the run interface they share and their benchmark |
| `lamps/blocks/ueno_vref/` | the figures of the reference from the session's prints, the relation of its rule for MR1, its loop-gain and region checks, and the finalist stage of a sizing run |
| `lamps/layout/` | the device, row, ring, stack and test-row generators |
| `circuits/ueno_vref/` | the design space, the sized design, the netlist templates of the block and the stack, and the fitness targets, deck and measure templates |
| `benches/` | the benches that signoff runs, and in `hand/` the decks behind the hand calculation |
| `circuits/mos_bins/` | the sizes and the netlist template of the test rows |
| `views/` | committed netlist views, generated |
| `signoff/` | the sign-off configurations of the block and of its capacitance crossings, the locked limits and `pending` |
| `tests/` | pytest; `cases/` holds our own inputs and `faults/` the patches of planted faults |
| `doc/` | the design notes of the reference and the table of design-review findings |
