import sys
import time
import types

import pytest

from lamps.search import benchmark as optim_benchmark
from lamps.search.run import Run


def busy(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


@pytest.fixture
def idle(monkeypatch):
    """An optimiser that does nothing but ask for one candidate at a time."""
    module = types.ModuleType("lamps.search.idle")
    module.DEFAULTS = {}

    def minimise(objective, dimension, budget, seed):
        run = Run(objective, dimension, budget)
        while run.left:
            run.evaluate([[0.5] * dimension])
        return run.history

    module.minimise = minimise
    monkeypatch.setitem(sys.modules, "lamps.search.idle", module)
    return "idle"


def test_objective_time_is_taken_off(idle, monkeypatch):
    # Each call of the objective burns 2 ms, which must not count as the optimiser's own time.
    original = optim_benchmark.Sphere.__call__

    def slow(self, batch):
        scores = original(self, batch)
        start = time.process_time()
        busy(2e-3)
        self.cpu += time.process_time() - start
        return scores

    monkeypatch.setattr(optim_benchmark.Sphere, "__call__", slow)
    own, total, spent = optim_benchmark.measure(idle, 5, 20, 1)
    assert spent == pytest.approx(20 * 2e-3, rel=0.3)
    assert total >= spent
    assert 0 <= own < 0.25 * 2e-3


def test_real_optimiser_costs_little(root):
    own, total, spent = optim_benchmark.measure("ga", 20, 200, 1)
    assert 0 < own < 0.01 * optim_benchmark.SIMULATION_CPU


def test_short_run_is_refused(monkeypatch, idle):
    module = sys.modules["lamps.search.idle"]
    monkeypatch.setattr(module, "minimise", lambda objective, dimension, budget, seed: Run(objective, dimension, budget).history)
    with pytest.raises(ValueError, match="spent 0 of 20"):
        optim_benchmark.measure(idle, 5, 20, 1)
