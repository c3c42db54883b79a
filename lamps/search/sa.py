"""Simulated annealing of LAMPS, with re-annealing to the initial temperature."""

import math
from dataclasses import dataclass

import numpy

from ..checks import is_count, is_finite
from .run import OptimError, Run, fold, generator, merged

DEFAULTS = {
    "initial_temperature": 2.0,
    "reanneal_after": 50,
    "floor": 1e-4,
    "cooling": 0.95,
    "step": 0.1,
}

STUDY = [
    dict(DEFAULTS, initial_temperature=temperature, reanneal_after=improvements)
    for temperature in (2.0, 1.5, 1.0)
    for improvements in (50, 75, 100)
]

ALLOWED = {
    "initial_temperature": "a finite number above the floor",
    "reanneal_after": "a whole number of accepted improvements of at least 1",
    "floor": "a finite number above 0",
    "cooling": "a number above 0 and below 1",
    "step": "a number above 0 and at most 1",
}


@dataclass(frozen=True)
class Step:
    """One annealing step: the temperature it was judged at and what became of its neighbour."""

    temperature: float
    accepted: bool
    improved: bool


class Schedule:
    """Geometric cooling that restarts at the initial temperature after enough accepted improvements."""

    def __init__(self, initial_temperature, reanneal_after, floor, cooling):
        self.initial_temperature = initial_temperature
        self.reanneal_after = reanneal_after
        self.floor = floor
        self.cooling = cooling
        self.steps = 0
        self.improvements = 0

    @property
    def temperature(self):
        return max(self.floor, self.initial_temperature * self.cooling**self.steps)

    def advance(self, improved):
        self.steps += 1
        if improved:
            self.improvements += 1
        if self.improvements >= self.reanneal_after:
            self.steps = 0
            self.improvements = 0


def checked(configuration):
    """The full configuration, refusing an unknown setting or a value outside its range."""
    settings = merged("SA", DEFAULTS, configuration)

    def number(name):
        value = settings[name]
        if not is_finite(value):
            raise OptimError(f"SA {name} = {value!r}; allowed is {ALLOWED[name]}")
        return float(value)

    floor = number("floor")
    initial_temperature = number("initial_temperature")
    cooling = number("cooling")
    step = number("step")
    reanneal_after = settings["reanneal_after"]
    ranges = {
        "floor": floor > 0.0,
        "initial_temperature": initial_temperature > floor,
        "cooling": 0.0 < cooling < 1.0,
        "step": 0.0 < step <= 1.0,
        "reanneal_after": is_count(reanneal_after) and reanneal_after >= 1,
    }
    for name, inside in ranges.items():
        if not inside:
            raise OptimError(f"SA {name} = {settings[name]!r}; allowed is {ALLOWED[name]}")
    return {
        "initial_temperature": initial_temperature,
        "reanneal_after": int(reanneal_after),
        "floor": floor,
        "cooling": cooling,
        "step": step,
    }


def accepts(candidate, current, temperature, rng):
    """Whether the walk moves to the candidate, judged on the difference of the scores."""
    # Compare the scores themselves and not their logarithms, because the study's temperatures of 1 to 2
    # suit working scores of 1 to 10. A failure scored 2000 or more is then never taken from a working
    # candidate, and among failures the walk only descends.
    if candidate <= current:
        return True
    return rng.random() < math.exp(-(candidate - current) / temperature)


def anneal(objective, dimension, budget, seed, **configuration):
    """The history of one annealing run and the record of its steps."""
    settings = checked(configuration)
    run = Run(objective, dimension, budget)
    rng = generator(seed)
    schedule = Schedule(settings["initial_temperature"], settings["reanneal_after"], settings["floor"], settings["cooling"])
    steps = []

    # Starting point
    current = rng.random(run.dimension)
    (current_score,) = run.evaluate([current])

    # Walk
    while run.left > 0:
        temperature = schedule.temperature
        spread = settings["step"] * math.sqrt(temperature / settings["initial_temperature"])
        candidate = fold(current + spread * rng.standard_normal(run.dimension))
        (candidate_score,) = run.evaluate([candidate])
        improved = candidate_score < current_score
        accepted = accepts(candidate_score, current_score, temperature, rng)
        if accepted:
            current, current_score = candidate, candidate_score
        steps.append(Step(temperature, accepted, improved))
        schedule.advance(improved)
    return run.history, steps


def minimise(objective, dimension, budget, seed, **configuration):
    history, _ = anneal(objective, dimension, budget, seed, **configuration)
    return history
