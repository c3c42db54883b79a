"""Each optimiser at its defaults against the known minimum of the sympy-built test functions; a missed case stays a listed miss."""

import importlib
import math
from pathlib import Path

import numpy
import pytest

from functions import DOMAINS, MINIMUM, NAMES, build
from lamps.design import space

SPACE = Path(__file__).resolve().parent.parent / "circuits" / "ueno_vref" / "space.toml"
STUDY_DIMENSION = space.load(SPACE).dimension
DIMENSIONS = (10, STUDY_DIMENSION)
OPTIMISERS = ("ga", "sa", "pso")
SEEDS = (1, 2, 3, 4, 5)
PASSES = 3

# Reached means within an RMS distance of 5 % of each variable's range from the minimum.
DISTANCE = 0.05

# Budgets in evaluations. The plain bowl gets one study run of 1000 simulations, Ackley twice that
# for its ripple over a single funnel, and the curved valley of Rosenbrock and the lattice of
# local minima of Rastrigin four times, as they are the usual hard cases.
BUDGETS = {"sphere": 1000, "ackley": 2000, "rosenbrock": 4000, "rastrigin": 4000}


def width(name):
    low, high = DOMAINS[name]
    return float(high - low)


def tolerance(name, dimension):
    """Allowed excess of the best score over the minimum.

    The sphere takes its value at the distance. Rastrigin takes the same, since it equals the
    sphere on its integer lattice next to its local minima, and Rosenbrock the value of its valley floor, whose sum of
    (1 - u)^2 is the sphere over its own domain. Ackley takes its value on its lattice at the
    distance, which does not grow with n.
    """
    if name in ("sphere", "rastrigin", "rosenbrock"):
        return (width(name) * DISTANCE) ** 2 * dimension
    if name == "ackley":
        return 20 * (1 - math.exp(-0.2 * width(name) * DISTANCE))
    raise KeyError(name)


CASES = [
    pytest.param(optimiser, name, dimension, id=f"known_minimum_{optimiser}_{name}_{dimension}")
    for optimiser in OPTIMISERS
    for name in NAMES
    for dimension in DIMENSIONS
]


def test_study_dimension():
    assert STUDY_DIMENSION == 26


def test_tolerances_at_hand_values():
    assert tolerance("sphere", 10) == pytest.approx(2.62144)
    assert tolerance("rastrigin", 26) == pytest.approx(6.815744)
    assert tolerance("rosenbrock", 26) == pytest.approx(1.04)
    assert tolerance("ackley", 26) == pytest.approx(1.9467, abs=1e-4)


def test_sphere_tolerance_is_the_distance():
    function = build("sphere", 10)
    offset = function.point_vector + DISTANCE * (-1.0) ** numpy.arange(10)
    assert function.score(offset) - MINIMUM == pytest.approx(tolerance("sphere", 10))
    assert function.distance(offset) == pytest.approx(DISTANCE)


@pytest.mark.parametrize("optimiser, name, dimension", CASES)
def test_known_minimum(optimiser, name, dimension):
    module = importlib.import_module(f"lamps.search.{optimiser}")
    function = build(name, dimension)
    budget = BUDGETS[name]
    allowed = tolerance(name, dimension)

    results = []
    for seed in SEEDS:
        history = module.minimise(function.objective, dimension, budget, seed, **module.DEFAULTS)
        assert history.count == budget, f"{optimiser} seed {seed} spent {history.count} of {budget} evaluations"
        best = history.best
        results.append((seed, best.score - MINIMUM, function.distance(best.x)))

    reached = [seed for seed, excess, _ in results if excess <= allowed]
    table = ", ".join(f"seed {seed}: excess {excess:.4g}, distance {distance:.4f}" for seed, excess, distance in results)
    assert len(reached) >= PASSES, (
        f"{optimiser} reached the minimum of {name} in {dimension} variables within {allowed:.4g} "
        f"on {len(reached)} of {len(SEEDS)} seeds in {budget} evaluations ({table})"
    )
