"""CPU time of each optimiser's own work per evaluation, against the CPU time of one simulation."""

import importlib
import math
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..checks import is_count
from ..design import sized
from ..fitness import pool
from ..fitness.benchmark import children_cpu, commit
from ..spice import deck
from ..tables import table

OPTIMISERS = ("ga", "sa", "pso")
FOLDER = Path("build/bench-optim")


class Sphere:
    """A free objective that also counts the CPU time spent in it, to take it off the run's."""

    def __init__(self, dimension):
        self.centre = numpy.full(dimension, 0.5)
        self.cpu = 0.0

    def __call__(self, batch):
        start = time.process_time()
        scores = [1.0 + float(numpy.sum((x - self.centre) ** 2)) for x in batch]
        self.cpu += time.process_time() - start
        return scores


def measure(name, dimension, budget, seed):
    """The optimiser's own CPU seconds per evaluation, over one run at its defaults."""
    module = importlib.import_module(f"lamps.search.{name}")
    objective = Sphere(dimension)
    start = time.process_time()
    history = module.minimise(objective, dimension, budget, seed, **module.DEFAULTS)
    total = time.process_time() - start
    if history.count != budget:
        raise ValueError(f"{name} spent {history.count} of {budget} evaluations")
    return (total - objective.cpu) / history.count, total, objective.cpu


def scored_cpu(circuit, warmup, vectors, folder):
    """ngspice CPU seconds of a fitness that scores a warm-up candidate and then the vectors.

    Returns the CPU, the corner simulations after the warm-up and the results of every candidate.
    """
    before = children_cpu()
    with pool.Fitness(circuit, deck.CORNERS, len(deck.CORNERS), folder) as scorer:
        results = scorer.evaluate([warmup])
        warm = scorer.simulations
        if vectors:
            results += scorer.evaluate(vectors)
        simulations = (scorer.simulations - warm) * len(scorer.corners)
        restarts = scorer.starts - len(scorer.corners)
    return children_cpu() - before, simulations, results, restarts


@dataclass
class Simulation:
    """ngspice CPU seconds of one corner simulation, and how it was measured."""

    cpu: float
    simulations: int
    candidates: int
    failed: int
    loads: float


def simulation_cpu(circuit, candidates, seed, folder):
    """CPU of one corner simulation through kept sessions, over the hand-sized design and random vectors.

    Every candidate is scored at all five corners with one session a corner, as the fitness
    scores an evaluation of the optimisers. The warm-up candidate is drawn before the others.
    """
    if not is_count(candidates) or candidates < 0:
        raise ValueError(f"candidates = {candidates!r} is not a count")
    circuit = Path(circuit)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    space, _, _, _ = pool.setup(circuit)
    generator = numpy.random.default_rng(seed)
    warmup = list(generator.random(space.dimension))
    hand = space.to_unit(space.values_of(sized.load(circuit / "sized.toml", list(space.devices))))
    vectors = [hand] + [list(generator.random(space.dimension)) for _ in range(candidates)]

    # RUSAGE_CHILDREN counts a session only once it has quit and been waited for, so each
    # reading is taken after the fitness has closed and holds the model loads. A first fitness
    # scores the warm-up candidate alone, and its CPU is taken off that of the second.
    loads, _, _, _ = scored_cpu(circuit, warmup, [], folder / "loads")
    total, simulations, results, restarts = scored_cpu(circuit, warmup, vectors, folder / "scored")

    # A session restarted after a fault loads its models again inside the measurement
    if restarts:
        reasons = [result.reason for result in results if result.failed]
        raise ValueError(f"{restarts} sessions were restarted after a fault ({reasons[0] if reasons else 'no reason kept'}), "
                         "and the simulation cost was not measured")
    if simulations < 1:
        raise ValueError(f"{simulations} corner simulations were scored, and the simulation cost was not measured")
    cpu = (total - loads) / simulations
    if not math.isfinite(cpu) or cpu <= 0:
        raise ValueError(f"{total - loads:.3f} s of CPU over {simulations} corner simulations is no simulation cost")
    scored = results[1:]
    return Simulation(cpu, simulations, len(scored), sum(result.failed for result in scored), loads)


def run(dimension, budget, seed, candidates, circuit, folder, names=OPTIMISERS):
    simulation = simulation_cpu(circuit, candidates, seed, folder)
    rows = [("optimiser", "evaluations", "run_cpu_s", "objective_cpu_s", "own_cpu_us/evaluation", "ratio")]
    ratios = []
    for name in names:
        own, total, spent = measure(name, dimension, budget, seed)
        ratio = own / simulation.cpu
        ratios.append(ratio)
        rows.append((name, str(budget), f"{total:.3f}", f"{spent:.3f}", f"{own * 1e6:.1f}", f"{ratio:.2e}"))
    print(table(rows))
    print(f"ratio = own CPU per evaluation / {simulation.cpu:.3f} s of CPU for one simulation at one corner")
    print(f"simulation = ngspice CPU over {simulation.simulations} corner simulations through kept sessions, "
          f"{simulation.candidates} candidates at {', '.join(deck.CORNERS)}, {simulation.failed} of them failed")
    print(f"candidates = the hand-sized design and {candidates} uniform random vectors of seed {seed}, "
          "at every corner as the fitness scores an evaluation")
    print(f"model loads and warm-up = {simulation.loads:.2f} s of CPU, measured apart and not counted")
    print(f"objective = sphere, dimension = {dimension}, budget = {budget}, seed = {seed}, configuration = defaults")
    print(f"commit = {commit()}")
    return 0 if all(math.isfinite(ratio) and ratio > 0 for ratio in ratios) else 1
