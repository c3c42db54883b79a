import sys
import time
import types

import pytest

import lamps.blocks  # registers ueno_vref with the fitness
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
    assert 0 < own < 1e-3


def test_short_run_is_refused(monkeypatch, idle):
    module = sys.modules["lamps.search.idle"]
    monkeypatch.setattr(module, "minimise", lambda objective, dimension, budget, seed: Run(objective, dimension, budget).history)
    with pytest.raises(ValueError, match="spent 0 of 20"):
        optim_benchmark.measure(idle, 5, 20, 1)


class StandIn:
    """A fitness whose replies cost SIMULATION seconds of CPU at each corner."""

    SIMULATION = 0.3
    counts = True

    def __init__(self, circuit, corners, workers, folder):
        self.corners = list(corners)
        self.replies = 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def evaluate(self, vectors):
        self.replies += len(vectors) * len(self.corners) if self.counts else 0
        return [optim_benchmark.pool.Result(key=(index,), score=1.0) for index, _ in enumerate(vectors)]

    @property
    def simulation_cpu(self):
        return self.SIMULATION * self.replies, self.replies


@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setattr(optim_benchmark.pool, "Fitness", StandIn)
    return StandIn


def test_simulation_cost_is_the_reply_cpu_over_the_corner_simulations(stand_in, root, tmp_path, capsys, monkeypatch):
    circuit = root / "circuits" / "ueno_vref"
    simulation = optim_benchmark.simulation_cpu(circuit, 4, 1, tmp_path / "bench")
    assert simulation.simulations == 5 * 5
    assert simulation.candidates == 5 and simulation.failed == 0
    assert simulation.cpu == pytest.approx(0.3, rel=1e-9)

    monkeypatch.setattr(optim_benchmark, "measure", lambda name, dimension, budget, seed: (3e-5, 0.5, 0.2))
    assert optim_benchmark.run(20, 1000, 1, 4, circuit, tmp_path / "bench", names=("ga",)) == 0
    printed = capsys.readouterr().out.splitlines()
    row = next(line.split() for line in printed if line.split()[:1] == ["ga"])
    assert row[-2:] == ["30.0", "1.00e-04"]
    assert "ratio = own CPU per evaluation / 0.300 s of CPU for one simulation at one corner" in printed
    assert any(line.startswith("simulation = ngspice CPU of the replies to 25 corner simulations through kept sessions, "
                               "5 candidates at tt, ss, ff, sf, fs") for line in printed)
    assert any(line.startswith("commit = ") and line != "commit = " for line in printed)


def test_no_simulation_fails_the_measurement(stand_in, root, tmp_path, monkeypatch):
    monkeypatch.setattr(StandIn, "counts", False)
    with pytest.raises(ValueError, match="0 corner simulations were scored"):
        optim_benchmark.simulation_cpu(root / "circuits" / "ueno_vref", 4, 1, tmp_path / "bench")


def test_missing_ngspice_fails_the_measurement(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match="0 corner simulations were scored"):
        optim_benchmark.simulation_cpu(root / "circuits" / "ueno_vref", 2, 1, tmp_path / "bench")
