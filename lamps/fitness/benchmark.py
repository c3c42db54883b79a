"""CPU per simulation through kept sessions, of their analyses alone, and through a fresh ngspice -b per run."""

import math
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..checks import is_finite
from ..spice import deck, ngspice
from ..tables import table
from . import pool, space_yield
from .score import STAGES, Failed


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def commit():
    if shutil.which("git") is None:
        return "unknown"
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return done.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


@dataclass
class Kept:
    """What the kept sessions gave and cost: results, CPU in seconds with its counts, and their bounds."""

    results: list
    cpu: float
    wall: float
    analyses: tuple
    loads: tuple
    deck_cpu: float
    starts: int
    timeouts: int
    slowest: float
    silence: float


def kept(circuit, vectors, workers, folder):
    """Scores through kept sessions, with the loads of the decks and the sessions' ends counted."""
    before = children_cpu()
    start = time.monotonic()
    with pool.Fitness(circuit, deck.CORNERS, workers, folder) as scorer:
        results = scorer.evaluate(vectors)
        analyses, loads, deck_cpu = scorer.simulation_cpu, scorer.load_cpu, scorer.deck_cpu
        starts, timeouts, (slowest, silence) = scorer.starts, scorer.timeouts, scorer.slowest
    cpu, wall = children_cpu() - before, time.monotonic() - start
    return Kept(results, cpu, wall, analyses, loads, deck_cpu, starts, timeouts, slowest, silence)


def fresh(scorer_space, decks, config, block, vectors, workers, folder):
    """Scores of the same vectors, each corner of each candidate in its own ngspice -b on the whole model library."""
    folder = Path(folder)

    def one(task):
        index, corner = task
        name = f"candidate{index:02d}_{corner}"
        sized_path = folder / f"candidate{index:02d}.sized.toml"
        path = decks.write_batch(folder, corner, sized_path, name)
        try:
            return index, corner, block.figures(ngspice.batch(path), config)
        except (ngspice.SessionError, Failed) as failure:
            return index, corner, failure

    for index, x in enumerate(vectors):
        scorer_space.write_sized(scorer_space.from_unit(x), folder / f"candidate{index:02d}.sized.toml")
    tasks = [(index, corner) for index in range(len(vectors)) for corner in deck.CORNERS]
    before = children_cpu()
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as executor:
        answers = list(executor.map(one, tasks))
    return answers, children_cpu() - before, time.monotonic() - start


def stage(answer):
    """The stage of a failed corner as the score names it, or None for figures."""
    if isinstance(answer, Failed):
        return answer.stage
    if isinstance(answer, ngspice.SessionError):
        return answer.stage if answer.stage in STAGES else "session"
    if isinstance(answer, pool.Failure):
        return answer.stage
    return None


def difference(first, second):
    """Relative difference of two figures, over the larger of the two in size."""
    scale = max(abs(first), abs(second))
    return 0.0 if scale == 0 else abs(first - second) / scale


def agreement(results, answers, corners):
    """The largest relative difference of any figure between the kept sessions and the fresh runs at
    each corner, and the count of corners that the two routes judged differently.

    A corner is judged differently when one route failed it and the other did not, when both failed
    it at different stages, or when the two give different names or words for a figure.
    """
    largest = dict.fromkeys(corners, 0.0)
    differently = 0
    for index, corner, answer in answers:
        result = results[index]
        if corner in result.corners:
            held = result.corners[corner]
        else:
            failures = [failure for failure in result.failures if failure.corner == corner]
            if len(failures) != 1:
                raise ValueError(f"candidate {index} has neither figures nor one failure at {corner}")
            held = failures[0]
        if stage(held) is not None or stage(answer) is not None:
            differently += stage(held) != stage(answer)
            continue
        if set(held) != set(answer):
            differently += 1
            continue
        for name, value in held.items():
            if is_finite(value) and is_finite(answer[name]):
                largest[corner] = max(largest[corner], difference(value, answer[name]))
            elif value != answer[name]:
                differently += 1
                break
    return largest, differently


def run(circuit, candidates, seed, workers, folder):
    circuit = Path(circuit)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    space, config, block, decks = pool.setup(circuit)
    vectors = space_yield.vectors(space.dimension, candidates, seed)
    workers = workers or pool.cores()

    sessions = kept(circuit, vectors, workers, folder / "kept")
    fresh_answers, fresh_cpu, fresh_wall = fresh(space, decks, config, block, vectors, workers, folder / "fresh")
    largest, differently = agreement(sessions.results, fresh_answers, deck.CORNERS)

    simulations = candidates * len(deck.CORNERS)
    analyses_cpu, replies = sessions.analyses
    load_cpu, loads = sessions.loads
    failed = sum(result.failed for result in sessions.results)
    rows = [
        ("route", "simulations", "cpu_s", "cpu_s/simulation", "wall_s"),
        ("kept sessions", str(simulations), f"{sessions.cpu:.1f}", f"{sessions.cpu / simulations:.3f}",
         f"{sessions.wall:.1f}"),
        ("analyses alone", str(replies), f"{analyses_cpu:.1f}", f"{analyses_cpu / simulations:.3f}", "-"),
        ("fresh ngspice -b, whole library", str(simulations), f"{fresh_cpu:.1f}", f"{fresh_cpu / simulations:.3f}",
         f"{fresh_wall:.1f}"),
    ]
    print(table(rows))
    print(f"kept sessions / analyses alone = {sessions.cpu / analyses_cpu:.3f}, "
          f"with the decks written by lamps = {(sessions.cpu + sessions.deck_cpu) / analyses_cpu:.3f}")
    print(f"fresh ngspice -b / kept sessions = {fresh_cpu / sessions.cpu:.2f}")
    print(f"deck loads = {loads}, {load_cpu:.1f} s of CPU, {load_cpu / max(loads, 1):.3f} s each; "
          f"decks written = {sessions.deck_cpu:.1f} s of CPU; sessions started = {sessions.starts}")
    print(f"candidates = {candidates}, seed = {seed}, corners = {','.join(deck.CORNERS)}, workers = {workers}")
    print(f"candidates failed = {failed}, corners judged differently = {differently}")
    print("largest relative difference of the figures, kept against fresh = "
          + ", ".join(f"{corner} {value:.1e}" for corner, value in largest.items()))
    print(f"slowest reply = {sessions.slowest:.2f} s, longest silence = {sessions.silence:.2f} s, "
          f"time-outs = {sessions.timeouts} of {ngspice.TIMEOUT:g} s")
    print(f"commit = {commit()}")
    ratio = sessions.cpu / analyses_cpu if analyses_cpu > 0 else math.nan
    return 0 if math.isfinite(ratio) and replies else 1
