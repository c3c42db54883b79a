import math

import numpy
import pytest

from lamps.search import sa
from lamps.search.run import OptimError, fold


def sphere(batch):
    # scores of 1 to about 50, the scale of working candidates
    return [1.0 + 100.0 * float(numpy.sum((x - 0.3) ** 2)) for x in batch]


class Counted:
    def __init__(self):
        self.batches = []

    def __call__(self, batch):
        self.batches.append(len(batch))
        return sphere(batch)


class Fixed:
    """A stand-in random source that always draws the same uniform number."""

    def __init__(self, value):
        self.value = value

    def random(self):
        return self.value


def scores(history):
    return [evaluation.score for evaluation in history.evaluations]


def test_same_seed_same_history():
    first = sa.minimise(sphere, 5, 200, 11)
    again = sa.minimise(sphere, 5, 200, 11)
    other = sa.minimise(sphere, 5, 200, 12)
    assert first.evaluations == again.evaluations
    assert scores(first) != scores(other)


def test_study_grid():
    assert len(sa.STUDY) == 9
    assert {(setting["initial_temperature"], setting["reanneal_after"]) for setting in sa.STUDY} == {
        (temperature, improvements) for temperature in (2.0, 1.5, 1.0) for improvements in (50, 75, 100)
    }
    assert all(setting["floor"] == 1e-4 for setting in sa.STUDY)


@pytest.mark.parametrize("setting", sa.STUDY, ids=lambda setting: f"t{setting['initial_temperature']}-r{setting['reanneal_after']}")
def test_study_configuration_improves(setting):
    history = sa.minimise(sphere, 6, 150, 3, **setting)
    assert history.count == 150
    assert history.best.score < 0.1 * history.evaluations[0].score


@pytest.mark.parametrize(
    "setting",
    [
        {"initial_temperature": 0.0},
        {"initial_temperature": -1.0},
        {"initial_temperature": math.nan},
        {"initial_temperature": math.inf},
        {"initial_temperature": "2"},
        {"initial_temperature": True},
        {"initial_temperature": 1e-5},
        {"reanneal_after": 0},
        {"reanneal_after": 2.5},
        {"reanneal_after": True},
        {"floor": 0.0},
        {"cooling": 1.0},
        {"cooling": 0.0},
        {"step": 0.0},
        {"step": 1.5},
        {"temperature": 2.0},
    ],
    ids=lambda setting: repr(setting),
)
def test_configuration_outside_allowed_refused(setting):
    with pytest.raises(OptimError, match="allowed is|settings are"):
        sa.minimise(sphere, 3, 10, 0, **setting)


@pytest.mark.parametrize(
    "setting",
    [{"initial_temperature": 1.0001e-4}, {"reanneal_after": 1}, {"cooling": 0.999}, {"step": 1.0}, {"floor": 1e-9}],
    ids=lambda setting: repr(setting),
)
def test_configuration_just_inside_accepted(setting):
    assert sa.minimise(sphere, 3, 10, 0, **setting).count == 10


def test_floor_equal_to_initial_temperature_refused():
    with pytest.raises(OptimError, match="initial_temperature"):
        sa.minimise(sphere, 3, 10, 0, initial_temperature=1e-4)


def test_wide_steps_stay_in_box():
    # Steps of a standard deviation of 1 cross the faces often, and Run refuses any vector outside.
    history = sa.minimise(sphere, 8, 400, 5, step=1.0)
    assert history.count == 400
    points = numpy.array([evaluation.x for evaluation in history.evaluations])
    assert points.min() >= 0.0 and points.max() <= 1.0
    assert points.min() < 0.02 and points.max() > 0.98


def test_reflection_by_hand():
    x = numpy.array([0.4, 1.2, -0.3, 2.5, -1.25, 0.0, 1.0])
    assert fold(x).tolist() == pytest.approx([0.4, 0.8, 0.3, 0.5, 0.75, 0.0, 1.0], abs=1e-12)
    assert fold(x)[0] == 0.4


@pytest.mark.parametrize("budget", [1, 2, 37])
def test_budget_never_exceeded(budget):
    objective = Counted()
    history = sa.minimise(objective, 4, budget, 2)
    assert history.count == budget
    assert objective.batches == [1] * budget


def test_acceptance_by_hand():
    # exp(-1) = 0.368 and exp(-1.5) = 0.223 against a draw of 0.3
    assert sa.accepts(6.0, 5.0, 1.0, Fixed(0.3))
    assert not sa.accepts(6.5, 5.0, 1.0, Fixed(0.3))
    assert sa.accepts(6.5, 5.0, 2.0, Fixed(0.3))
    assert sa.accepts(5.0, 5.0, 1e-4, Fixed(0.999))
    assert sa.accepts(4.0, 5.0, 1e-4, Fixed(0.999))
    assert not sa.accepts(2000.0, 5.0, 2.0, Fixed(1e-300))


def test_schedule_reanneals_after_improvements():
    schedule = sa.Schedule(2.0, 50, 1e-4, 0.95)
    assert schedule.temperature == 2.0
    for _ in range(49):
        schedule.advance(True)
        schedule.advance(False)
    assert schedule.temperature == pytest.approx(2.0 * 0.95**98)
    schedule.advance(False)
    assert schedule.temperature < 2.0
    schedule.advance(True)
    assert schedule.temperature == 2.0
    schedule.advance(True)
    assert schedule.temperature == pytest.approx(1.9)


def test_schedule_stops_at_floor():
    schedule = sa.Schedule(1.5, 75, 1e-4, 0.95)
    temperatures = []
    for _ in range(5000):
        temperatures.append(schedule.temperature)
        schedule.advance(False)
    assert min(temperatures) == 1e-4
    assert temperatures[-1] == 1e-4
    # 1.5 * 0.95^k passes 1e-4 between k = 187 and 188
    assert temperatures[187] > 1e-4 and temperatures[188] == 1e-4


@pytest.mark.parametrize(
    "setting, least", [(dict(sa.DEFAULTS, reanneal_after=5, cooling=0.5), 10), (sa.STUDY[-1], 1)], ids=["fast", "study"]
)
def test_run_reanneals_and_respects_floor(setting, least):
    history, steps = sa.anneal(sphere, 6, 1500, 4, **setting)
    assert len(steps) == history.count - 1
    initial = setting["initial_temperature"]
    assert min(step.temperature for step in steps) == setting["floor"]
    assert steps[0].temperature == initial
    improvements = 0
    reannealed = 0
    for step, following in zip(steps, steps[1:]):
        improvements += step.improved
        if improvements == setting["reanneal_after"]:
            assert following.temperature == initial
            improvements = 0
            reannealed += 1
        else:
            assert following.temperature <= step.temperature
            assert following.temperature >= setting["floor"]
    assert reannealed >= least
    assert all(step.accepted for step in steps if step.improved)
