"""CPU time of each optimiser's own work per evaluation, against the CPU time of one simulation."""

import importlib
import math
import time

import numpy

from ..fitness.benchmark import commit
from ..tables import table

OPTIMISERS = ("ga", "sa", "pso")

# CPU seconds of one simulation at one corner, the figure the study is budgeted with
SIMULATION_CPU = 0.28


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


def run(dimension, budget, seed, names=OPTIMISERS):
    rows = [("optimiser", "evaluations", "run_cpu_s", "objective_cpu_s", "own_cpu_us/evaluation", "ratio")]
    ratios = []
    for name in names:
        own, total, spent = measure(name, dimension, budget, seed)
        ratio = own / SIMULATION_CPU
        ratios.append(ratio)
        rows.append((name, str(budget), f"{total:.3f}", f"{spent:.3f}", f"{own * 1e6:.1f}", f"{ratio:.2e}"))
    print(table(rows))
    print(f"ratio = own CPU per evaluation / {SIMULATION_CPU} s of CPU for one simulation at one corner")
    print(f"objective = sphere, dimension = {dimension}, budget = {budget}, seed = {seed}, configuration = defaults")
    print(f"commit = {commit()}")
    return 0 if all(math.isfinite(ratio) and ratio > 0 for ratio in ratios) else 1
