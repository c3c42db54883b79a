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

CONFIG = "signoff/ueno_vref.toml"
BENCH = "region"
RUNS = Path("build/signoff/ueno_vref.sim.region/spec/region")
TEMPERATURES = (-40, 125)
SUPPLY = 1.4
SAMPLES = 40
SAMPLE_CORNERS = ("ss", "sf")
SAMPLE_TEMPERATURE = -40
LEAST_MARGIN_MV = 0.0

LINE = re.compile(r"^(\w+) = (\S+)$")

# The stack devices Mn4 and Mn6 run on a few UT by the nature of the Ueno stack, so the least
# margin is also reported without them.
STACK = ("sat_mn4", "sat_mn6")


class RegionError(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str
    temperature: float
    samples: int = 0

    @property
    def name(self):
        text = f"{self.corner}, {self.temperature:g} C, {SUPPLY:g} V"
        return text + (f", {self.samples} samples" if self.samples else "")

    def arguments(self):
        words = ["--corner", self.corner, "--at", f"vdd={SUPPLY:g}", "--at", f"temp={self.temperature:g}"]
        return words + (["--samples", str(self.samples)] if self.samples else [])


@dataclass(frozen=True)
class Run:
    """The least saturation margins of one run, and its core current."""

    where: str
    im_ratio: float
    least: tuple
    least_outside_stack: tuple


def conditions():
    nominal = [Condition(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    return nominal + [Condition(corner, SAMPLE_TEMPERATURE, SAMPLES) for corner in SAMPLE_CORNERS]


def read_log(path):
    """The saturation margins and the core current that one run printed."""
    path = Path(path)
    if not path.is_file():
        raise RegionError(f"{path}: no run log")
    margins = {}
    im_ratio = None
    for line in path.read_text().splitlines():
        found = LINE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        if name != "im_ratio" and not name.startswith("sat_"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise RegionError(f"{path}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RegionError(f"{path}: {name} is {text}, not a finite number")
        if name == "im_ratio":
            im_ratio = value
        elif name != "sat_margin_mv":
            if name in margins:
                raise RegionError(f"{path}: {name} is printed twice")
            margins[name] = value
    if im_ratio is None:
        raise RegionError(f"{path}: no im_ratio")
    if not margins:
        raise RegionError(f"{path}: no saturation margin")
    outside = {name: value for name, value in margins.items() if name not in STACK}
    if not outside:
        raise RegionError(f"{path}: no saturation margin outside the stack")
    return Run(path.parent.name, im_ratio, least(margins), least(outside))


def least(margins):
    name = min(margins, key=lambda key: (margins[key], key))
    return margins[name], name.removeprefix("sat_")


def read_runs(folder, expected):
    """Every run of one condition; the count must be the one asked for."""
    logs = sorted(Path(folder).glob("*/run.log"))
    if len(logs) != expected:
        raise RegionError(f"{folder}: {len(logs)} run logs, expected {expected}")
    return [read_log(log) for log in logs]


def judge(runs):
    """The run with the least margin, and whether every margin meets the limit."""
    if not runs:
        raise RegionError("no run to judge")
    worst = min(runs, key=lambda run: (run.least[0], run.where))
    return worst, worst.least[0] >= LEAST_MARGIN_MV


def simulate(condition):
    if shutil.which("signoff") is None:
        raise RegionError("signoff is not on PATH")
    if RUNS.exists():
        shutil.rmtree(RUNS)
    done = subprocess.run(
        ["signoff", "sim", CONFIG, BENCH, "--schematic", *condition.arguments()],
        capture_output=True, text=True,
    )
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise RegionError(f"{condition.name}: signoff sim exited {done.returncode}: {' | '.join(tail)}")
    return read_runs(RUNS, max(condition.samples, 1))


def main():
    rows = [("condition", "runs", "im_ratio", "least_mV", "device", "outside_stack_mV", "device", "run")]
    passed = True
    worst_all = None
    for condition in conditions():
        try:
            runs = simulate(condition)
        except RegionError as error:
            print(f"region: {error}", file=sys.stderr)
            return 1
        worst, held = judge(runs)
        passed &= held
        outside = min(runs, key=lambda run: (run.least_outside_stack[0], run.where))
        ratios = [run.im_ratio for run in runs]
        rows.append((
            condition.name, str(len(runs)), f"{min(ratios):.3f} to {max(ratios):.3f}",
            f"{worst.least[0]:.1f}", worst.least[1], f"{outside.least_outside_stack[0]:.1f}",
            outside.least_outside_stack[1], worst.where,
        ))
        if worst_all is None or worst.least[0] < worst_all[1].least[0]:
            worst_all = (condition, worst)
    print(table(rows))
    condition, worst = worst_all
    print(f"least saturation margin {worst.least[0]:.1f} mV of {worst.least[1]} at {condition.name} ({worst.where})")
    print("every saturated unit past vdsat" if passed else f"a margin is below {LEAST_MARGIN_MV:g} mV")
    return 0 if passed else 1
