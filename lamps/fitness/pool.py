"""The workers of the fitness: a candidate to its figures at every corner of a set, and its score."""

import logging
import os
import queue
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..design import area
from ..design import space as spaces
from ..spice import deck, ngspice
from . import block as blocks
from . import config as configs
from .score import STAGES, Failed, failure_score, score, worst

FOLDER = Path("build/fitness")

log = logging.getLogger("lamps.fitness")


@dataclass(frozen=True)
class Failure:
    """One failing corner of a candidate, and the figure that left its failure window if one did."""

    corner: str
    stage: str
    reason: str
    figure: float | None = None
    window: tuple | None = None
    side: str | None = None
    decades: float | None = None


@dataclass
class Result:
    """What one candidate scored, where it failed if it did, every failing corner, and its figures."""

    key: tuple
    score: float
    stage: str = ""
    reason: str = ""
    corners: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)
    area_um2: float = 0.0
    failures: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.stage)


def furthest(failures):
    """The failure that names a candidate: at its earliest stage, the corner furthest outside its window.

    A failure without a figure comes after every one with a figure, and among equals the order
    of the corners of the run holds.
    """
    if not failures:
        raise ValueError("no failure to name a candidate by")
    stage = min((failure.stage for failure in failures), key=STAGES.index)
    named = None
    for failure in failures:
        if failure.stage != stage:
            continue
        if named is None or (failure.decades is not None and (named.decades is None or failure.decades > named.decades)):
            named = failure
    return named


def cores():
    """Cores this process may run on, so that no more sessions are busy than there are cores."""
    return len(os.sched_getaffinity(0))


class Worker(threading.Thread):
    """One run folder, and one session per corner that it has been asked for."""

    def __init__(self, index, decks, folder, answers):
        super().__init__(name=f"fitness-worker-{index}", daemon=True)
        self.decks = decks
        self.folder = Path(folder) / f"worker{index}"
        self.tasks = queue.Queue()
        self.answers = answers
        self.sessions = {}
        self.timeouts = 0
        self.starts = 0
        self.slowest = 0.0
        self.silence = 0.0
        self.deck_cpu = 0.0
        self.loads = 0
        self.load_cpu = 0.0
        self.replies = 0
        self.reply_cpu = 0.0

    def drop(self, corner):
        session = self.sessions.pop(corner, None)
        if session is not None:
            session.close()

    def evaluate(self, corner, sizes):
        """The figures of one corner; a time-out is tried once more in a fresh session."""
        try:
            return self.attempt(corner, sizes)
        except ngspice.TimeOut as first:
            self.timeouts += 1
            log.info("time-out at %s, %s; the candidate runs once more in a fresh session", corner, first.reason)
        try:
            return self.attempt(corner, sizes)
        except ngspice.TimeOut as second:
            self.timeouts += 1
            log.info("time-out at %s again, %s; the candidate fails", corner, second.reason)
            raise ngspice.TimeOut(second.stage, f"{second.reason}, in two sessions") from None

    def attempt(self, corner, sizes):
        """Load the candidate's deck in the corner's session, starting one if there is none, and measure it."""
        session = None
        try:
            start = time.thread_time()
            path = self.decks.write_candidate(self.folder, corner, sizes)
            self.deck_cpu += time.thread_time() - start
            session = self.sessions.get(corner)
            if session is None:
                session = ngspice.Session(path)
                self.sessions[corner] = session
                self.starts += 1
                session.start()
            else:
                session.load()
            self.count(session)
            return session.run(self.decks.measure())
        except ngspice.SessionError:
            self.drop(corner)
            raise
        finally:
            if session is not None:
                self.count(session)

    def count(self, session):
        """Add the CPU and the time of the session's last load or last reply, each once."""
        if session.load_cpu is not None:
            self.loads += 1
            self.load_cpu += session.load_cpu
            session.load_cpu = None
        elif session.reply_cpu is not None:
            self.replies += 1
            self.reply_cpu += session.reply_cpu
            session.reply_cpu = None
        else:
            return
        self.slowest = max(self.slowest, session.reply_seconds)
        self.silence = max(self.silence, session.silence_seconds)

    def run(self):
        while True:
            task = self.tasks.get()
            if task is None:
                break
            token, corner, sizes = task
            try:
                self.answers.put((token, corner, self.evaluate(corner, sizes)))
            except ngspice.SessionError as error:
                self.answers.put((token, corner, error))
            except Exception as error:
                self.answers.put((token, corner, ngspice.SessionError("session", f"{type(error).__name__}: {error}")))
        for corner in list(self.sessions):
            self.drop(corner)


def setup(circuit):
    """The design space, fitness configuration, registered block and decks of a block's folder."""
    circuit = Path(circuit)
    space = spaces.load(circuit / "space.toml")
    config = configs.load(circuit / "fitness.toml")
    block = blocks.find(circuit.name)
    decks = deck.Decks(circuit, block.context(space, config))
    return space, config, block, decks


def owners(corners, count):
    """The workers that run each corner, so that no worker loads more corners than it must.

    With at least as many workers as corners each worker keeps a single session, and the
    workers of a corner take its candidates in turn. With fewer, the corners are dealt out.
    """
    if count >= len(corners):
        return {corner: [index for index in range(count) if index % len(corners) == place]
                for place, corner in enumerate(corners)}
    return {corner: [place % count] for place, corner in enumerate(corners)}


class Fitness:
    """Scores candidates of a design space over a set of corners through kept sessions."""

    def __init__(self, circuit, corners=deck.CORNERS, workers=None, folder=FOLDER):
        circuit = Path(circuit)
        self.space, self.config, self.block, self.decks = setup(circuit)
        self.corners = deck.check_corners(corners)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cache = {}
        self.simulations = 0
        self.answers = queue.Queue()
        count = cores() if workers is None else workers
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"workers = {workers!r} is not a count of at least 1")
        for corner in self.corners:
            self.decks.library(corner)
        self.workers = [Worker(index, self.decks, self.folder, self.answers) for index in range(count)]
        self.owners = owners(self.corners, count)
        self.turns = dict.fromkeys(self.corners, 0)
        for worker in self.workers:
            worker.start()
        self.handler = logging.FileHandler(self.folder / "fitness.log", mode="w")
        self.handler.setFormatter(logging.Formatter("%(message)s"))
        log.addHandler(self.handler)
        log.setLevel(logging.INFO)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        for worker in self.workers:
            worker.tasks.put(None)
        for worker in self.workers:
            worker.join()
        log.removeHandler(self.handler)
        self.handler.close()

    @property
    def timeouts(self):
        """Time-outs of every worker so far, each firing counted, retries included."""
        return sum(worker.timeouts for worker in self.workers)

    @property
    def starts(self):
        """Sessions started so far; more than the corners means restarts."""
        return sum(worker.starts for worker in self.workers)

    @property
    def simulation_cpu(self):
        """ngspice CPU seconds of the candidates' replies to the measurement at one corner so far, and their count.

        The loads of the decks are not in it, and a reply that printed an error counts once it was read.
        """
        return sum(worker.reply_cpu for worker in self.workers), sum(worker.replies for worker in self.workers)

    @property
    def load_cpu(self):
        """ngspice CPU seconds of the decks loaded so far, the first of each session included, and their count."""
        return sum(worker.load_cpu for worker in self.workers), sum(worker.loads for worker in self.workers)

    @property
    def deck_cpu(self):
        """CPU seconds that the workers spent writing the decks of candidates so far."""
        return sum(worker.deck_cpu for worker in self.workers)

    @property
    def slowest(self):
        """The longest reply at one corner so far, a load or a measurement, and the longest silence in one, in seconds."""
        return max(worker.slowest for worker in self.workers), max(worker.silence for worker in self.workers)

    def evaluate(self, vectors):
        """Results of a batch of vectors in [0, 1]^n, simulating each new design once."""
        keys = [self.space.key(x) for x in vectors]
        pending = {}
        for x, key in zip(vectors, keys):
            if key not in self.cache and key not in pending:
                pending[key] = self.space.sizes(x)
        self.run(pending)
        return [self.cache[key] for key in keys]

    def score(self, x):
        return self.evaluate([x])[0].score

    def run(self, pending):
        tokens = list(pending)
        for token, sizes in enumerate(pending.values()):
            for corner in self.corners:
                serving = self.owners[corner]
                self.workers[serving[self.turns[corner] % len(serving)]].tasks.put((token, corner, sizes))
                self.turns[corner] += 1
        answers = {}
        for _ in range(len(tokens) * len(self.corners)):
            token, corner, answer = self.answers.get()
            answers.setdefault(token, {})[corner] = answer
        for token, key in enumerate(tokens):
            result = self.judge(key, pending[key], answers[token])
            self.cache[key] = result
            self.simulations += 1
            log.info(
                "%d score=%.6g stage=%s reason=%s key=%s",
                self.simulations, result.score, result.stage or "-", result.reason or "-", key,
            )

    def judge(self, key, sizes, answers):
        """The score of one candidate from the raw figures of every corner."""
        footprint = area.footprint_um2(sizes)
        corners = {}
        failures = []
        for corner in self.corners:
            answer = answers[corner]
            # A session marks its own stages, so a stage the score does not grade counts as the session's.
            if isinstance(answer, ngspice.SessionError):
                if answer.stage in STAGES:
                    failures.append(Failure(corner, answer.stage, answer.reason))
                else:
                    failures.append(Failure(corner, "session", f"{answer.stage}: {answer.reason}"))
                continue
            try:
                corners[corner] = self.block.figures(answer, self.config)
            except Failed as failed:
                failures.append(Failure(corner, failed.stage, failed.reason, failed.figure, failed.window,
                                        failed.side, failed.decades))
        if failures:
            named = furthest(failures)
            return Result(key, failure_score(named.stage, self.config), named.stage, f"{named.corner}: {named.reason}",
                          corners, area_um2=footprint, failures=failures)
        picks = worst(corners)
        total, terms = score(picks, footprint, self.config)
        return Result(key, total, corners=corners, worst=picks, terms=terms, area_um2=footprint)
