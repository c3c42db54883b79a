"""Saturation margins of ueno_vref at 1.4 V from runs of the region bench."""

import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ...spice.deck import CORNERS
from ...tables import table

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/ueno_vref.toml"
BENCH = "region"
DECK = Path("benches/region.sp")
FOLDER = Path("build/signoff/ueno_vref.sim.region")
TEMPERATURES = (-40, 125)
SUPPLY = 1.4
SAMPLES = 40
SAMPLE_CORNERS = ("ss", "sf")
SAMPLE_TEMPERATURE = -40
LEAST_MARGIN_MV = 0.0

LISTS = ("pfet_saturated", "pfet_other", "nfet_saturated", "nfet_other")
LIST_LINE = re.compile(r"^set\s+(\w+)\b(.*)$")
LIST_BODY = re.compile(r"^\s*=\s*\(([^()]*)\)\s*$")
UNIT = re.compile(r"^[a-z][a-z0-9_]*$")

LINE = re.compile(r"^(\w+) = (\S+)$")
FIGURE = re.compile(r"(?<!\w)(sat_|ic_|im_ratio)")
# A stepping warning such as "Dynamic gmin stepping failed" is allowed, since a later method
# may still find the operating point. ngspice drops a line it cannot read with a warning that
# ends in "ignored".
ERROR = re.compile(
    r"error|fatal|abort|segmentation|not parsed|ignored|not found|no such|could not|can't|cannot"
    r"|singular|timestep too small|iteration limit",
    re.IGNORECASE,
)
LISTED_MISSING = 10

# The stack devices Mn4 and Mn6 run on a few UT by the nature of the Ueno stack, so the least
# margin is also reported without them.
STACK = ("mn4", "mn6")


class RegionError(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str
    temperature: float
    samples: int = 0
    supply: float = SUPPLY

    @property
    def name(self):
        text = f"{self.corner}, {self.temperature:g} C, {self.supply:g} V"
        return text + (f", {self.samples} samples" if self.samples else "")

    def arguments(self):
        words = ["--corner", self.corner, "--at", f"vdd={self.supply:g}", "--at", f"temp={self.temperature:g}"]
        return words + (["--samples", str(self.samples)] if self.samples else [])


@dataclass(frozen=True)
class Units:
    """The MOS units of the region bench, by its four lists."""

    pfet_saturated: tuple
    pfet_other: tuple
    nfet_saturated: tuple
    nfet_other: tuple

    @property
    def saturated(self):
        return self.pfet_saturated + self.nfet_saturated

    @property
    def every(self):
        return self.pfet_saturated + self.pfet_other + self.nfet_saturated + self.nfet_other

    def figures(self):
        """Names the bench prints once each, besides im_ratio."""
        return [f"ic_{unit}" for unit in self.every] + [f"sat_{unit}" for unit in self.saturated]


@dataclass(frozen=True)
class Run:
    """The least saturation margins of one run, and its core current."""

    where: str
    im_ratio: float
    least: tuple
    least_outside_stack: tuple


@dataclass(frozen=True)
class Outcome:
    """The runs of one condition, the one of least margin with and without the stack, and the verdict."""

    condition: Condition
    runs: list
    worst: Run
    outside: Run
    held: bool


def conditions():
    nominal = [Condition(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    return nominal + [Condition(corner, SAMPLE_TEMPERATURE, SAMPLES) for corner in SAMPLE_CORNERS]


def bench_units(path=DECK):
    """The units the bench lists, refusing a list that is missing, set twice, garbled or empty."""
    path = Path(path)
    if not path.is_file():
        raise RegionError(f"{path}: no such bench")
    lists = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        found = LIST_LINE.match(line.strip())
        if not found or found.group(1) not in LISTS:
            continue
        kind, rest = found.groups()
        if kind in lists:
            raise RegionError(f"{path}:{number}: {kind} is set twice")
        body = LIST_BODY.match(rest)
        if body is None:
            raise RegionError(f"{path}:{number}: garbled list {line.strip()[:80]!r}")
        names = body.group(1).split()
        if not names:
            raise RegionError(f"{path}:{number}: {kind} is empty")
        for name in names:
            if not UNIT.match(name):
                raise RegionError(f"{path}:{number}: {name!r} in {kind} is not a unit name")
        lists[kind] = tuple(names)

    missing = [kind for kind in LISTS if kind not in lists]
    if missing:
        raise RegionError(f"{path}: no list {', '.join(missing)}")
    units = Units(**lists)
    named = [unit for unit in units.every if units.every.count(unit) > 1]
    if named:
        raise RegionError(f"{path}: {', '.join(sorted(set(named)))} listed more than once")
    for unit in STACK:
        if unit not in units.saturated:
            raise RegionError(f"{path}: the stack unit {unit} is not among the saturated units")
    return units


def read_log(path, units):
    """The saturation margins and the core current that one run printed.

    The log must hold every figure the bench lists, once and as a finite number, one
    sat_margin_mv for each saturated unit, and no line that carries an error. Every problem
    found is named in one RegionError.
    """
    path = Path(path)
    if not path.is_file():
        raise RegionError(f"{path}: no run log")
    expected = set(units.figures())
    figures = {}
    im_ratio = []
    margin_lines = 0
    problems = []

    # Lines
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if ERROR.search(line):
            problems.append(f"line {number} carries an error {line[:80]!r}")
            continue
        if not FIGURE.search(line):
            continue
        found = LINE.match(line)
        if found is None:
            problems.append(f"line {number} is a garbled figure line {line[:80]!r}")
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            problems.append(f"line {number} is a garbled figure line {line[:80]!r}")
            continue
        if not math.isfinite(value):
            problems.append(f"line {number}: {name} is {text}, not a finite number")
            continue
        if name == "im_ratio":
            im_ratio.append(value)
        elif name == "sat_margin_mv":
            margin_lines += 1
        elif name not in expected:
            problems.append(f"line {number}: {name} is not a figure of the bench")
        elif name in figures:
            problems.append(f"line {number}: {name} is printed twice")
        else:
            figures[name] = value

    # Counts
    if not im_ratio:
        problems.append("no im_ratio")
    elif len(im_ratio) > 1:
        problems.append(f"im_ratio is printed {len(im_ratio)} times")
    missing = [name for name in units.figures() if name not in figures]
    if missing:
        more = len(missing) - LISTED_MISSING
        listed = ", ".join(missing[:LISTED_MISSING]) + (f" and {more} more" if more > 0 else "")
        problems.append(f"missing {listed}")
    if margin_lines != len(units.saturated):
        problems.append(f"{margin_lines} sat_margin_mv lines for {len(units.saturated)} saturated units")
    if problems:
        raise RegionError(f"{path}: " + "; ".join(problems))

    margins = {f"sat_{unit}": figures[f"sat_{unit}"] for unit in units.saturated}
    outside = {f"sat_{unit}": figures[f"sat_{unit}"] for unit in units.saturated if unit not in STACK}
    return Run(path.parent.name, im_ratio[0], least(margins), least(outside))


def least(margins):
    name = min(margins, key=lambda key: (margins[key], key))
    return margins[name], name.removeprefix("sat_")


def read_runs(folder, expected, units):
    """Every run of one condition; the count must be the one asked for."""
    logs = sorted(Path(folder).glob("*/run.log"))
    if len(logs) != expected:
        raise RegionError(f"{folder}: {len(logs)} run logs, expected {expected}")
    return [read_log(log, units) for log in logs]


def judge(runs):
    """The run with the least margin, and whether every margin meets the limit."""
    if not runs:
        raise RegionError("no run to judge")
    worst = min(runs, key=lambda run: (run.least[0], run.where))
    return worst, worst.least[0] >= LEAST_MARGIN_MV


def simulate(condition, units, views=None, folder=FOLDER, jobs=None):
    """The runs of one condition, by signoff sim on the schematic in views (default: the configuration's)."""
    if shutil.which("signoff") is None:
        raise RegionError("signoff is not on PATH")
    folder = Path(folder)
    runs = folder / "spec" / BENCH
    if runs.exists():
        shutil.rmtree(runs)
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", *condition.arguments(), "--out", str(folder)]
    if views is not None:
        command += ["-D", f"views={views}"]
    if jobs is not None:
        command += ["-j", str(jobs)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise RegionError(f"{condition.name}: signoff sim exited {done.returncode}: {' | '.join(tail)}")
    return read_runs(ROOT / runs, max(condition.samples, 1), units)


def survey(chosen, views=None, folder=FOLDER, jobs=None):
    """The outcome of each condition in turn; raises RegionError on the first that cannot be read."""
    units = bench_units(ROOT / DECK)
    outcomes = []
    for condition in chosen:
        runs = simulate(condition, units, views, folder, jobs)
        worst, held = judge(runs)
        outside = min(runs, key=lambda run: (run.least_outside_stack[0], run.where))
        outcomes.append(Outcome(condition, runs, worst, outside, held))
    return outcomes


def lowest(outcomes):
    """The outcome of least saturation margin; of equal ones, the first."""
    if not outcomes:
        raise RegionError("no condition to judge")
    return min(outcomes, key=lambda outcome: outcome.worst.least[0])


def main(views=None, folder=FOLDER, jobs=None):
    rows = [("condition", "runs", "im_ratio", "least_mV", "device", "outside_stack_mV", "device", "run")]
    try:
        outcomes = survey(conditions(), views, folder, jobs)
    except RegionError as error:
        print(f"region: {error}", file=sys.stderr)
        return 1
    for outcome in outcomes:
        worst, outside = outcome.worst, outcome.outside
        ratios = [run.im_ratio for run in outcome.runs]
        rows.append((
            outcome.condition.name, str(len(outcome.runs)), f"{min(ratios):.3f} to {max(ratios):.3f}",
            f"{worst.least[0]:.1f}", worst.least[1], f"{outside.least_outside_stack[0]:.1f}",
            outside.least_outside_stack[1], worst.where,
        ))
    print(table(rows))
    found = lowest(outcomes)
    print(f"least saturation margin {found.worst.least[0]:.1f} mV of {found.worst.least[1]} "
          f"at {found.condition.name} ({found.worst.where})")
    passed = all(outcome.held for outcome in outcomes)
    print("every saturated unit past vdsat" if passed else f"a margin is below {LEAST_MARGIN_MV:g} mV")
    return 0 if passed else 1
