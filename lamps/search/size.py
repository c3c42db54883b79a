"""A sizing run: the optimiser on the fitness at every corner, then its finalists through the checks and benches."""

import difflib
import hashlib
import json
import math
import os
import shutil
from dataclasses import asdict, dataclass
from pathlib import Path

from ..checks import is_count, is_finite
from ..design import sized
from ..design import space as spaces
from ..fitness import block as blocks
from ..fitness import pool
from ..fitness.benchmark import commit
from ..spice import deck
from ..tables import table
from . import compare, surrogate
from .run import OptimError

FOLDER = Path("build/size")
OUT = Path("runs/size")
OPTIMISER = "ga"
BUDGET = 2000
SEED = 1
FINALISTS = 5
JOURNAL = "journal.jsonl"
WINNER = "sized.toml"
REPORT = "report.md"
FIGURES = "winner.json"


class SizeError(ValueError):
    pass


def say(line):
    # Flushed, so that a piped run shows each batch as it ends
    print(line, flush=True)


@dataclass(frozen=True)
class Entry:
    """One candidate as the journal keeps it: its vector, score, failure, and worst TC and RL with their corners."""

    key: tuple
    x: tuple
    score: float
    stage: str = ""
    reason: str = ""
    tc_ppm: float | None = None
    tc_corner: str = ""
    rl_ppm: float | None = None
    rl_corner: str = ""

    @property
    def failed(self):
        return bool(self.stage)

    @classmethod
    def of(cls, x, result):
        if result.failed:
            return cls(tuple(result.key), tuple(float(value) for value in x), result.score, result.stage, result.reason)
        tc, rl = result.worst["tc_ppm"], result.worst["rl_ppm"]
        return cls(tuple(result.key), tuple(float(value) for value in x), result.score,
                   tc_ppm=tc.value, tc_corner=tc.corner, rl_ppm=rl.value, rl_corner=rl.corner)

    @classmethod
    def read(cls, data):
        if not isinstance(data, dict) or set(data) != {field for field in cls.__dataclass_fields__}:
            raise SizeError(f"a journal entry has the fields {sorted(data) if isinstance(data, dict) else data!r}")
        entry = cls(**dict(data, key=tuple(data["key"]), x=tuple(data["x"])))
        if not is_finite(entry.score) or not all(is_finite(value) for value in entry.x):
            raise SizeError(f"a journal entry holds a score or vector that is not finite: {data}")
        if not entry.failed and not (is_finite(entry.tc_ppm) and is_finite(entry.rl_ppm)):
            raise SizeError(f"a journal entry that did not fail lacks its TC or RL: {data}")
        return entry


class Journal:
    """The batches of a run, one line each, so that a stopped run continues from its last batch.

    A last line without its newline is a batch cut short by the stop, and is dropped.
    """

    def __init__(self, path, header):
        self.path = Path(path)
        self.header = header
        self.batches = []
        self.commits = []
        if self.path.exists():
            self.read()
        else:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self.write(header)

    def read(self):
        text = self.path.read_text()
        lines = text.split("\n")
        if lines[-1]:
            text = text[: text.rfind("\n") + 1]
            self.path.write_text(text)
        lines = [line for line in text.split("\n") if line]
        if not lines:
            raise SizeError(f"{self.path} is empty; remove it to start the run again")
        try:
            records = [json.loads(line) for line in lines]
        except json.JSONDecodeError as error:
            raise SizeError(f"{self.path}: a line is not JSON ({error}); remove the file to start again") from None
        if records[0] != self.header:
            changed = sorted(name for name in set(records[0]) | set(self.header)
                             if records[0].get(name) != self.header.get(name)) if isinstance(records[0], dict) else ["header"]
            raise SizeError(f"{self.path} belongs to another run (it differs in {', '.join(changed)}); "
                            f"remove {self.path.parent} or give another folder")
        for number, record in enumerate(records[1:], start=1):
            if not isinstance(record, dict) or record.get("batch") != number or not isinstance(record.get("entries"), list):
                raise SizeError(f"{self.path}: line {number + 1} is not batch {number}")
            self.batches.append([Entry.read(data) for data in record["entries"]])
            self.commits.append(str(record.get("commit", "unknown")))

    def write(self, record):
        with open(self.path, "a") as stream:
            stream.write(json.dumps(record) + "\n")
            stream.flush()
            os.fsync(stream.fileno())

    def append(self, entries):
        revision = commit()
        self.write({"batch": len(self.batches) + 1, "commit": revision,
                    "entries": [asdict(entry) for entry in entries]})
        self.batches.append(list(entries))
        self.commits.append(revision)


def digest(*paths):
    hashed = hashlib.sha256()
    for path in paths:
        hashed.update(Path(path).read_bytes())
    return hashed.hexdigest()[:16]


class Search:
    """The objective of a sizing run: batches served from the journal while it holds them, then simulated.

    Every design the run has met is kept by its key, so that a resumed run judges a design of an
    earlier batch by the same record as an unbroken run.
    """

    def __init__(self, journal, simulate, budget, say=say):
        self.journal = journal
        self.simulate = simulate
        self.budget = budget
        self.say = say
        self.served = 0
        self.count = 0
        self.best = None
        self.known = {}
        for batch in journal.batches:
            for entry in batch:
                self.known.setdefault(entry.key, entry)

    def __call__(self, batch):
        vectors = [tuple(float(value) for value in x) for x in batch]
        if self.served < len(self.journal.batches):
            entries = self.journal.batches[self.served]
            if [entry.x for entry in entries] != vectors:
                raise SizeError(f"batch {self.served + 1} of {self.journal.path} is not the batch that this seed draws; "
                                "the journal comes from other code or settings")
            source = "journal"
        else:
            entries = self.simulate(vectors, self.known)
            for entry in entries:
                self.known.setdefault(entry.key, entry)
            self.journal.append(entries)
            source = "simulated"
        self.served += 1
        self.count += len(entries)
        for entry in entries:
            if self.best is None or entry.score < self.best.score:
                self.best = entry
        self.say(progress(self.served, self.count, self.budget, self.best, source))
        return [entry.score for entry in entries]


def progress(batch, count, budget, best, source):
    line = f"batch {batch}: {count} of {budget} candidates, best score {best.score:.5g}"
    if best.failed:
        line += f", failed at {best.stage}"
    else:
        line += (f", TC {best.tc_ppm:.2f} ppm/C at {best.tc_corner}, "
                 f"RL {best.rl_ppm:.2f} ppm/V at {best.rl_corner}")
    return line + ("" if source == "simulated" else " (from the journal)")


def simulator(scorer):
    """Entries of a batch, a design met before taken from its record and the rest from the fitness."""

    def simulate(vectors, known):
        keys = [scorer.space.key(x) for x in vectors]
        fresh = [x for x, key in zip(vectors, keys) if key not in known]
        results = {result.key: result for result in scorer.evaluate([list(x) for x in fresh])} if fresh else {}
        entries = []
        for x, key in zip(vectors, keys):
            entry = known.get(key) or Entry.of(x, results[key])
            entries.append(entry if entry.x == x else Entry(**dict(asdict(entry), x=x)))
        return entries

    return simulate


def ranked(entries, count):
    """The best distinct designs that did not fail, least score first, the earlier on a tie."""
    if not is_count(count) or count < 1:
        raise SizeError(f"finalists = {count!r} is not a count of at least 1")
    seen = {}
    for order, entry in enumerate(entries):
        if not entry.failed and entry.key not in seen:
            seen[entry.key] = (entry.score, order, entry)
    return [entry for _, _, entry in sorted(seen.values(), key=lambda item: item[:2])][:count]


@dataclass
class Finalist:
    rank: int
    entry: Entry
    sized_path: Path
    examination: object = None


def winner(finalists):
    """The finalist of least score that passed every bench and check, or None."""
    passed = [finalist for finalist in finalists if finalist.examination.passed]
    return min(passed, key=lambda finalist: (finalist.entry.score, finalist.rank)) if passed else None


def header(circuit, optimiser, seed, budget, corners):
    circuit = Path(circuit)
    return {
        "optimiser": optimiser,
        "seed": seed,
        "budget": budget,
        "corners": list(corners),
        "space": digest(circuit / "space.toml"),
        "fitness": digest(*(circuit / name for name in ("fitness.toml", *deck.TEMPLATES))),
    }


def search(circuit, optimiser, seed, budget, corners, workers, folder, say=say):
    """The run's entries in the order simulated, and its history, resuming from the journal in folder."""
    module = compare.optimiser(optimiser)
    if not is_count(budget) or budget < 1:
        raise SizeError(f"budget = {budget!r} is not a count of candidates of at least 1")
    folder = Path(folder)
    journal = Journal(folder / JOURNAL, header(circuit, optimiser, seed, budget, corners))
    if journal.batches:
        say(f"continuing from batch {len(journal.batches)} of {journal.path}")
    space = spaces.load(Path(circuit) / "space.toml")
    scorer = None

    def simulate(vectors, known):
        nonlocal scorer
        if scorer is None:
            scorer = pool.Fitness(circuit, corners, workers, folder / "fitness")
        return simulator(scorer)(vectors, known)

    objective = Search(journal, simulate, budget, say)
    try:
        history = module.minimise(objective, space.dimension, budget, seed, **module.DEFAULTS)
    finally:
        if scorer is not None:
            scorer.close()
    entries = [entry for batch in journal.batches for entry in batch]
    if len(entries) != history.count:
        raise SizeError(f"the journal holds {len(entries)} candidates and the run {history.count}")
    return entries, history, list(dict.fromkeys(journal.commits))


def examine(block, finalists, point, jobs, folder, say=say):
    """Each finalist through the block's benches and checks, best first; a bench that cannot be read stops the stage."""
    if block.finalist is None:
        raise SizeError(f"the block {block.name} has no finalist stage")
    for finalist in finalists:
        say(f"finalist {finalist.rank}: score {finalist.entry.score:.5g}, examined"
            + (" at one point" if point else " at every corner and condition"))
        finalist.examination = block.finalist(finalist.sized_path, Path(folder) / f"finalist{finalist.rank}", point, jobs)
        verdict = "passed" if finalist.examination.passed else "lost: " + "; ".join(finalist.examination.reasons)
        say(f"finalist {finalist.rank}: {verdict}")
    return finalists


def held_title(space):
    return (space.path.parent / "sized.toml").read_text().split("\n", 1)[0].lstrip("# ")


def held_vector(space, circuit):
    return space.to_unit(space.values_of(sized.load(Path(circuit) / "sized.toml", list(space.devices))))


def run(circuit, optimiser=OPTIMISER, seed=SEED, budget=BUDGET, corners=deck.CORNERS, workers=None,
        finalists=FINALISTS, point=False, folder=FOLDER, out=OUT, say=say):
    """A whole sizing run; 0 once the report is written, with a winner or the reason there is none."""
    circuit, folder, out = Path(circuit), Path(folder), Path(out)

    # Read before the outputs are cleared, since a committed report counts as a change once removed
    revision = commit()
    corners = deck.check_corners(corners)
    workers = pool.cores() if workers is None else workers
    space = spaces.load(circuit / "space.toml")
    block = blocks.find(circuit.name)
    entries, history, commits = search(circuit, optimiser, seed, budget, corners, workers, folder, say)

    out.mkdir(parents=True, exist_ok=True)
    for name in (WINNER, REPORT, FIGURES):
        (out / name).unlink(missing_ok=True)
    chosen = [Finalist(rank, entry, folder / "finalists" / f"finalist{rank}" / WINNER)
              for rank, entry in enumerate(ranked(entries, finalists), start=1)]
    for finalist in chosen:
        space.write_sized(space.from_unit(finalist.entry.x), finalist.sized_path)

    stage_error = None
    try:
        examine(block, chosen, point, workers, folder / "finalists", say)
    except (OSError, ValueError) as error:
        stage_error = f"{type(error).__name__}: {error}"
        say(f"the finalist stage failed: {stage_error}")
    best = None if stage_error else winner(chosen)

    with pool.Fitness(circuit, corners, workers, folder / "figures") as scorer:
        vectors = [list(finalist.entry.x) for finalist in chosen] + [held_vector(space, circuit)]
        results = scorer.evaluate(vectors)
    held = results[-1]
    figures = {finalist.rank: result for finalist, result in zip(chosen, results)}

    if best is not None:
        space.write_sized(space.from_unit(best.entry.x), out / WINNER)
        text = (out / WINNER).read_text().split("\n", 1)[1]
        (out / WINNER).write_text(
            f"# Generated by lamps size (make size): the winner of {optimiser} seed {seed} over "
            f"{budget} candidates, score {best.entry.score:.6g}, commit {revision}\n" + text)
        (out / FIGURES).write_text(json.dumps({"score": best.entry.score, "corners": figures[best.rank].corners},
                                              indent=1, sort_keys=True) + "\n")
    settings = dict(optimiser=optimiser, seed=seed, budget=budget, corners=corners, workers=workers, point=point,
                    commits=commits, revision=revision,
                    designs=len({entry.key for entry in entries}), failed=sum(entry.failed for entry in entries))
    (out / REPORT).write_text(report(settings, history, chosen, best, figures, held, block, space, stage_error))
    say(f"report written to {out / REPORT}: " + (f"the winner is finalist {best.rank}" if best else "no winner"))
    return 1 if stage_error else 0


def finalist_words(count):
    if count == 0:
        return "No design worked at every corner, so none"
    if count == 1:
        return "The best design that worked at every corner"
    return f"The best {count} distinct designs that worked at every corner"


def corner_table(block, designs):
    """The figures of each design at each corner, one row a corner and design."""
    rows = [["corner", "design"] + [heading for heading, _, _ in block.columns]]
    corners = list(dict.fromkeys(corner for _, result in designs for corner in result.corners))
    for corner in corners:
        for name, result in designs:
            figures = result.corners.get(corner)
            if figures is None:
                rows.append([corner, name] + ["failed"] + [""] * (len(block.columns) - 1))
            else:
                rows.append([corner, name] + [form.format(figures[figure]) for _, figure, form in block.columns])
    return rows


def markdown(rows):
    lines = ["| " + " | ".join(str(cell) for cell in rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows[1:]]
    return "\n".join(lines)


def report(settings, history, chosen, best, figures, held, block, space, stage_error):
    corners = ", ".join(settings["corners"])
    lines = [
        "# Sizing run of ueno_vref" if block.name == "ueno_vref" else f"# Sizing run of {block.name}",
        "",
        f"Generated by lamps size (make size), written at commit {settings['revision']}. The optimiser {settings['optimiser']} "
        f"at its defaults, seed {settings['seed']}, sized {block.name} over its design space with the fitness at "
        f"{corners}. {finalist_words(len(chosen))} then went through the block's loop-gain and region checks "
        "and, where they passed both, through every bench of its sign-off configuration on the schematic"
        + (", at one point (tt, 27 C, 1.8 V, no mismatch samples)." if settings["point"] else
           ", at every corner and condition of every row.")
        + " The winner is the finalist of least score that meets every row and check.",
        "",
        markdown([
            ("Run", "Value"),
            ("optimiser", settings["optimiser"]),
            ("seed", settings["seed"]),
            ("budget", f"{settings['budget']} candidates"),
            ("candidates evaluated", history.count),
            ("distinct designs simulated", f"{settings['designs']}, at {len(settings['corners'])} "
                                           + ("corner each" if len(settings["corners"]) == 1 else "corners each")),
            ("failed designs", settings["failed"]),
            ("workers", settings["workers"]),
            ("commits of the search's batches", ", ".join(settings["commits"])),
            ("best score", f"{history.best.score:.6g}"),
            ("held design's score", f"{held.score:.6g}" + (f" (failed at {held.stage})" if held.failed else "")),
        ]),
        "",
        f"The held design is the one in {space.path.parent / 'sized.toml'}, whose first line reads "
        f"\"{held_title(space)}\".",
        "",
        "## Winner",
        "",
    ]
    if stage_error:
        lines.append(f"There is no winner: the finalist stage failed with {stage_error}.")
    elif not chosen:
        lines.append("There is no winner: no candidate of the run worked at every corner.")
    elif best is None:
        lines.append("There is no winner: " + ("the finalist did not" if len(chosen) == 1 else
                                               f"none of the {len(chosen)} finalists") + " met every row and check.")
    else:
        lines.append(f"The winner is finalist {best.rank}, of score {best.entry.score:.6g}, written to {WINNER}.")
    shown = best or (chosen[0] if chosen else None)
    if shown is not None:
        name = "winner" if best else f"finalist {shown.rank}"
        result = figures[shown.rank]
        lines += ["", f"Figures of {'the winner' if best else name} and of the held design at every corner of the run:", "",
                  markdown(corner_table(block, [(name, result), ("held", held)])), ""]
        if not result.failed and not held.failed:
            terms = list(result.terms)
            lines += ["Terms of the score at the worst corners, and the area of the model:", "",
                      markdown([("design", *terms, "score", "area_um2")]
                               + [(label, *(f"{value.terms[term]:.4g}" for term in terms), f"{value.score:.5g}",
                                   f"{value.area_um2:.0f}")
                                  for label, value in ((name, result), ("held", held))]), ""]
        values = space.from_unit(shown.entry.x)
        try:
            held_values = space.values_of(sized.load(space.path.parent / "sized.toml", list(space.devices)))
        except (ValueError, KeyError) as error:
            held_values = {}
            lines += [f"The held design is not a point of the space ({error}).", ""]
        lines += ["Variables of the design space:", "",
                  markdown([("variable", name, "held")]
                           + [(variable, f"{values[variable]:g}", f"{held_values[variable]:g}" if variable in held_values else "")
                              for variable in values]), ""]

    lines += ["## Finalists", ""]
    if chosen:
        rows = [("rank", "score", "TC ppm/C", "RL ppm/V", "outcome")]
        for finalist in chosen:
            entry = finalist.entry
            if finalist.examination is None:
                outcome = "not examined, since the stage stopped"
            elif best is not None and finalist is best:
                outcome = "winner"
            elif finalist.examination.passed:
                outcome = "met every row and check, and scored above the winner"
            else:
                outcome = "lost: " + "; ".join(finalist.examination.reasons)
            rows.append((finalist.rank, f"{entry.score:.5g}", f"{entry.tc_ppm:.2f} ({entry.tc_corner})",
                         f"{entry.rl_ppm:.2f} ({entry.rl_corner})", outcome))
        lines += [markdown(rows), ""]
        skipped = {}
        for finalist in chosen:
            rows_by_reason = {}
            for name, why in getattr(finalist.examination, "left_out", ()):
                rows_by_reason.setdefault(why, []).append(name)
            for why, names in rows_by_reason.items():
                skipped.setdefault((why, tuple(names)), []).append(str(finalist.rank))
        for (why, names), ranks in skipped.items():
            who = f"finalist {ranks[0]}" if len(ranks) == 1 else f"finalists {', '.join(ranks[:-1])} and {ranks[-1]}"
            lines.append(f"{'Row' if len(names) == 1 else 'Rows'} {', '.join(names)} of {who}: {why}.")
        lines.append("")
    else:
        lines += ["No design of the run worked at every corner, so there are no finalists.", ""]

    predicted = [evaluation for evaluation in history.evaluations if evaluation.predicted is not None]
    if predicted:
        lines += ["## Surrogate", ""]
        try:
            error = surrogate.prediction_error(history)
            lines.append(f"Over {error.pairs} predicted candidates the surrogate's RMS error was {error.rms:.4g} in "
                         f"score units, with a rank correlation of {error.rank_correlation:.3f}.")
        except OptimError as failure:
            lines.append(f"The surrogate's error cannot be given: {failure}.")
        lines.append("")
    return "\n".join(lines)


# Halving W of Mn4 alone halves S4 and raises VREF by n UT ln 2, at n = 1.4 of the hand calculation.
SLOPE_FACTOR = 1.4
BOLTZMANN_OVER_CHARGE_UV = 86.17
FAULT = Path("tests/faults/mn4_w_halved.patch")
FAULT_DEVICE = "Mn4"
GRID_UM = 0.005


def halved_fault(text, vref, path=f"circuits/ueno_vref/{WINNER}"):
    """The patch of the fault mn4_w_halved against a sized design, and the slope it adds to VREF in uV/K."""
    lines = text.split("\n")
    try:
        start = lines.index(f"[{FAULT_DEVICE}]")
    except ValueError:
        raise SizeError(f"the design has no [{FAULT_DEVICE}] table") from None
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    found = [index for index in range(start + 1, end) if lines[index].startswith("w = ")]
    if len(found) != 1:
        raise SizeError(f"[{FAULT_DEVICE}] holds {len(found)} lines of w, not one")
    at = found[0]
    try:
        width = float(lines[at].removeprefix("w = "))
    except ValueError:
        raise SizeError(f"[{FAULT_DEVICE}] has the width {lines[at]!r}") from None
    if not is_finite(width) or width <= 0:
        raise SizeError(f"[{FAULT_DEVICE}] has the width {width!r}")
    halved = round(round(width / 2 / GRID_UM) * GRID_UM, 3)
    if not is_finite(vref) or vref <= 0:
        raise SizeError(f"VREF = {vref!r} V is not a voltage above zero")
    slope = SLOPE_FACTOR * BOLTZMANN_OVER_CHARGE_UV * math.log(width / halved)
    changed = lines[:at] + ["# Deliberate test bug: W of Mn4 alone is halved.", f"w = {halved!r}"] + lines[at + 1:]
    hunks = list(difflib.unified_diff([line + "\n" for line in lines[:-1]] + [lines[-1]],
                                      [line + "\n" for line in changed[:-1]] + [changed[-1]],
                                      f"a/{path}", f"b/{path}"))
    head = [
        "Deliberate test bug: halves W of Mn4 alone in the sized design.",
        "Applied by signoff to a copy of the project; never part of the product.",
        f"Generated by lamps adopt (make adopt) from the adopted design: W of Mn4 goes from {width:g} to {halved:g} um.",
        f"By the hand calculation this adds n (k/q) ln(W/W') = {slope:.0f} uV/K to the slope of VREF (n = {SLOPE_FACTOR:g}),",
        f"which is {slope / vref:.0f} ppm/C of box TC on a flat VREF of {vref:.4f} V at tt.",
        "",
        f"diff -ru a/{path} b/{path}",
    ]
    return "\n".join(head) + "\n" + "".join(hunks), slope


def adopt(run_folder, circuit, fault=FAULT, say=say):
    """Copy a run's winner over the block's sized design and write the fault patch against it."""
    run_folder, circuit = Path(run_folder), Path(circuit)
    winner_path, figures_path = run_folder / WINNER, run_folder / FIGURES
    if not winner_path.is_file():
        raise SizeError(f"{run_folder} holds no winner ({WINNER}), so there is nothing to adopt")
    if not figures_path.is_file():
        raise SizeError(f"{run_folder} holds a winner without its figures ({FIGURES})")
    space = spaces.load(circuit / "space.toml")
    space.values_of(sized.load(winner_path, list(space.devices)))
    try:
        corners = json.loads(figures_path.read_text())["corners"]
        vref = float(corners["tt"]["vref"] if "tt" in corners else next(iter(corners.values()))["vref"])
    except (ValueError, KeyError, TypeError, StopIteration) as error:
        raise SizeError(f"{figures_path} holds no VREF of the winner ({type(error).__name__}: {error})") from None
    text = winner_path.read_text()
    patch, slope = halved_fault(text, vref)
    shutil.copyfile(winner_path, circuit / WINNER)
    Path(fault).write_text(patch)
    say(f"adopted {winner_path} as {circuit / WINNER}; {fault} adds {slope:.0f} uV/K to VREF "
        f"({slope / vref:.0f} ppm/C on {vref:.4f} V)")
    return 0
