import math

import numpy
import pytest

from lamps.search import pso
from lamps.search.run import OptimError


def sphere(batch):
    return [1.0 + 100.0 * float(numpy.sum((x - 0.3) ** 2)) for x in batch]


def corner(batch):
    # least at the corner where every coordinate is 1, so the swarm presses on the faces
    return [float(numpy.sum(1.0 - x)) for x in batch]


class Counted:
    def __init__(self, objective):
        self.objective = objective
        self.batches = []

    def __call__(self, batch):
        self.batches.append(len(batch))
        return self.objective(batch)


def test_same_seed_same_history():
    first = pso.minimise(sphere, 5, 200, 11)
    again = pso.minimise(sphere, 5, 200, 11)
    other = pso.minimise(sphere, 5, 200, 12)
    assert first.evaluations == again.evaluations
    assert [evaluation.score for evaluation in first.evaluations] != [evaluation.score for evaluation in other.evaluations]


def test_study_is_one_swarm_of_two_particles_per_dimension():
    assert pso.STUDY == [pso.DEFAULTS]
    assert pso.DEFAULTS["particles_per_dimension"] == 2
    objective = Counted(sphere)
    pso.minimise(objective, 7, 14 * 3, 0, **pso.STUDY[0])
    assert objective.batches == [14, 14, 14]


@pytest.mark.parametrize("setting", pso.STUDY)
def test_study_configuration_improves(setting):
    history = pso.minimise(sphere, 6, 12 * 8, 3, **setting)
    first = min(evaluation.score for evaluation in history.evaluations[:12])
    assert history.best.score < 0.5 * first


@pytest.mark.parametrize(
    "setting",
    [
        {"particles_per_dimension": 0},
        {"particles_per_dimension": 2.0},
        {"particles_per_dimension": True},
        {"informants": 0},
        {"inertia": 1.0},
        {"inertia": -0.1},
        {"inertia": math.nan},
        {"own_weight": -0.1},
        {"informant_weight": math.inf},
        {"global_weight": "1"},
        {"speed_limit": 0.0},
        {"speed_limit": 1.01},
        {"swarm": 20},
    ],
    ids=lambda setting: repr(setting),
)
def test_configuration_outside_allowed_refused(setting):
    with pytest.raises(OptimError, match="allowed is|settings are"):
        pso.minimise(sphere, 3, 10, 0, **setting)


@pytest.mark.parametrize(
    "setting",
    [{"particles_per_dimension": 1}, {"informants": 1}, {"inertia": 0.0}, {"own_weight": 0.0}, {"speed_limit": 1.0}],
    ids=lambda setting: repr(setting),
)
def test_configuration_just_inside_accepted(setting):
    assert pso.minimise(sphere, 3, 10, 0, **setting).count == 10


def test_swarm_pressed_on_faces_stays_in_box():
    history = pso.minimise(corner, 5, 500, 1, speed_limit=1.0)
    assert history.count == 500
    points = numpy.array([evaluation.x for evaluation in history.evaluations])
    assert points.min() >= 0.0 and points.max() <= 1.0
    assert points.max() > 0.999


def test_reflection_by_hand():
    position = numpy.array([0.9, 0.1, 0.5, 0.0, 1.0])
    velocity = numpy.array([0.3, -0.25, 0.2, -1.0, 0.0])
    moved, turned = pso.reflected(position + velocity, velocity)
    assert moved.tolist() == pytest.approx([0.8, 0.15, 0.7, 1.0, 1.0], abs=1e-12)
    assert turned.tolist() == [-0.3, 0.25, 0.2, 1.0, 0.0]


@pytest.mark.parametrize("budget, batches", [(1, [1]), (7, [7]), (8, [8]), (21, [8, 8, 5])])
def test_budget_never_exceeded(budget, batches):
    objective = Counted(sphere)
    history = pso.minimise(objective, 4, budget, 2)
    assert history.count == budget
    assert objective.batches == batches


@pytest.mark.parametrize("scores, chosen", [([1.0, 2.0], [0, 0]), ([2.0, 1.0], [1, 1])])
def test_informant_best_is_least_in_both_orders(scores, chosen):
    rng = numpy.random.default_rng(0)
    assert pso.informant_bests(numpy.array(scores), 3, rng).tolist() == chosen


def test_informants_are_redrawn_every_iteration():
    rng = numpy.random.default_rng(5)
    scores = numpy.arange(10.0)[::-1]
    draws = [tuple(pso.informant_bests(scores, 3, rng)) for _ in range(4)]
    assert len(set(draws)) > 1
