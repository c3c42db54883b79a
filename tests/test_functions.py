"""The sympy-built test functions: their map, minimum and objective."""

import math

import numpy
import pytest
import sympy

from functions import DOMAINS, MINIMUM, NAMES, build, minimum_point, usual_coordinates
from lamps.search.run import Run

DIMENSIONS = (10, 26)
CASES = [pytest.param(name, dimension, id=f"{name}_{dimension}") for name in NAMES for dimension in DIMENSIONS]


def width(name):
    low, high = DOMAINS[name]
    return float(high - low)


def test_point_away_from_centre_and_corners():
    point = [float(value) for value in minimum_point(26)]
    assert point[0] == pytest.approx(0.3)
    assert point[-1] == pytest.approx(0.7)
    assert point[13] == pytest.approx(0.3 + 0.4 * 13 / 25)
    assert numpy.sqrt(numpy.mean((numpy.array(point) - 0.5) ** 2)) > 0.1


@pytest.mark.parametrize("name", NAMES)
def test_map_puts_the_usual_minimum_on_the_point(name):
    variables = sympy.symbols("x0:3")
    point = minimum_point(3)
    centre = 1 if name == "rosenbrock" else 0
    assert usual_coordinates(name, point, point) == [centre] * 3
    low = usual_coordinates(name, [0, 0, 0], point)
    high = usual_coordinates(name, [1, 1, 1], point)
    assert [float(b - a) for a, b in zip(low, high)] == pytest.approx([width(name)] * 3)
    assert float(low[0]) == pytest.approx(centre - 0.3 * width(name))
    assert len(usual_coordinates(name, variables, point)) == 3


@pytest.mark.parametrize("name, dimension", CASES)
def test_value_at_the_minimum(name, dimension):
    function = build(name, dimension)
    assert function.value_at_minimum() == MINIMUM
    assert function.score(function.point_vector) == pytest.approx(MINIMUM, abs=1e-9)


@pytest.mark.parametrize("name, dimension", [case for case in CASES if case.values[0] != "ackley"])
def test_gradient_vanishes_at_the_minimum(name, dimension):
    assert set(build(name, dimension).gradient_at_minimum()) == {0}


@pytest.mark.parametrize("dimension", DIMENSIONS)
def test_ackley_rises_from_its_cusp(dimension):
    # Ackley has no gradient at its minimum, only a cone, so its one-sided slopes are checked.
    function = build("ackley", dimension)
    first = [1] + [0] * (dimension - 1)
    last = [0] * (dimension - 1) + [-1]
    slope = 4 * width("ackley") / math.sqrt(dimension)
    assert float(function.slope_from_minimum(first)) == pytest.approx(slope)
    assert float(function.slope_from_minimum(last)) == pytest.approx(slope)
    assert float(function.slope_from_minimum([1] * dimension)) == pytest.approx(slope * math.sqrt(dimension))


@pytest.mark.parametrize("name, dimension", CASES)
def test_elsewhere_scores_higher(name, dimension):
    function = build(name, dimension)
    rng = numpy.random.default_rng(7)
    others = [rng.random(dimension) for _ in range(200)]
    others += [numpy.full(dimension, 0.5), numpy.zeros(dimension), numpy.ones(dimension)]
    nearby = function.point_vector.copy()
    nearby[dimension // 2] += 0.01
    others.append(nearby)
    assert min(function.objective(others)) > MINIMUM + 1e-3


def test_scores_at_hand_values():
    sphere = build("sphere", 10)
    centre = numpy.full(10, 0.5)
    hand = 1 + sum((10.24 * (0.5 - float(p))) ** 2 for p in minimum_point(10))
    assert sphere.score(centre) == pytest.approx(hand)

    # one lattice step off in one coordinate, where Rastrigin equals the sphere
    rastrigin = build("rastrigin", 10)
    step = rastrigin.point_vector.copy()
    step[3] += 1 / 10.24
    assert rastrigin.score(step) == pytest.approx(2.0)

    # all usual coordinates at 0, where Rosenbrock gives n - 1
    rosenbrock = build("rosenbrock", 10)
    assert rosenbrock.score(rosenbrock.point_vector - 1 / 4) == pytest.approx(1 + 9)

    # all usual coordinates at 1, a local minimum of the ripple
    ackley = build("ackley", 10)
    assert ackley.score(ackley.point_vector + 1 / 10.24) == pytest.approx(1 + 20 * (1 - math.exp(-0.2)))


def test_objective_takes_a_batch():
    function = build("rosenbrock", 10)
    batch = [function.point_vector, numpy.zeros(10), numpy.ones(10)]
    scores = function.objective(batch)
    assert len(scores) == 3 and all(type(score) is float for score in scores)
    assert scores[0] == pytest.approx(1.0)
    assert scores[1] != scores[2]
    assert function.objective([]) == []
    assert Run(function.objective, 10, 2).evaluate(batch) == scores[:2]


def test_objective_refuses_a_wrong_shape():
    with pytest.raises(ValueError):
        build("sphere", 10).objective([numpy.zeros(9)])


def test_unknown_function_and_dimension():
    with pytest.raises(KeyError, match="sphere"):
        build("griewank", 10)
    with pytest.raises(ValueError, match="at least 2"):
        build("sphere", 1)


def test_distance_in_units_of_the_range():
    function = build("sphere", 10)
    assert function.distance(function.point_vector) == 0.0
    assert function.distance(function.point_vector + 0.1) == pytest.approx(0.1)
