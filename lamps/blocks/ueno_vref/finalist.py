"""A finalist of a sizing run through the loop gain, the region check and every bench of the sign-off."""

import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ...design import netlist
from ...spice.deck import CORNERS
from . import loop, region

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/ueno_vref.toml"
TEMPLATE = ROOT / "circuits" / "ueno_vref" / "block.sp.j2"
VIEW = "ueno_vref.spice"
JOBS = 3

# The one point
CORNER = "tt"
TEMPERATURE = 27
SUPPLY = 1.8

ROW = re.compile(r"^row ([\w.+-]+), ([\w ]+): (.*)$")
MET = "met on the schematic"
MISSED = "missed on the schematic"
NOT_MEASURED = "not measured"
WORST = re.compile(
    r"^(?P<value>\S+)(?: [^(]+)? \(at (?:least|most) [^)]*\) at (?P<where>[^;]+)"
    r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?$"
)
FIGURE = r"\w+=(?:none|[^\s,()]+(?:\(sigma [^\s,()]+\))?)"
FIGURES = re.compile(rf"^{FIGURE}(?:, {FIGURE})*(?: and \d+ more)?$")
END = "Not a sign-off. "


class FinalistError(ValueError):
    pass


# Rows of the configuration

@dataclass(frozen=True)
class Planned:
    name: str
    bench: str
    stretch: bool
    samples: int


def read_config(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FinalistError(f"{path}: cannot be read ({error})") from None


def plan(config=ROOT / CONFIG):
    """The rows of the configuration and its included limits, and the names of its benches."""
    own = read_config(config)
    tables = [read_config(ROOT / own["include"]), own] if "include" in own else [own]
    benches = [entry["name"] for table in tables for entry in table.get("bench", [])]
    rows = []
    for table in tables:
        for entry in table.get("spec", []):
            if "name" not in entry:
                raise FinalistError(f"{config}: a row has no name")
            bench = entry.get("figure", "").rpartition(".")[0]
            rows.append(Planned(entry["name"], bench, bool(entry.get("stretch", False)), int(entry.get("samples", 0))))
    if not benches or not rows:
        raise FinalistError(f"{config}: no bench or no row")
    return rows, benches


def expected(rows, benches, point):
    """The rows that signoff sim runs, and those that may be absent from its output, with the reason.

    A row whose figure belongs to a cell, not a bench, is a figure of the layout, and signoff sim
    never runs it. At the one point, --samples 0 leaves out every row that has samples, while
    --corner and --at replace the corners and conditions of every other row, so all the others
    run at tt, 27 C and 1.8 V and must be printed.
    """
    run, absent, layout = [], {}, []
    for row in rows:
        if row.bench not in benches:
            layout.append((row.name, "a figure of the layout, which the schematic does not have"))
            continue
        run.append(row)
        if point and row.samples:
            absent[row.name] = f"{row.samples} mismatch samples, which the one point leaves out"
    return run, absent, layout


# Output of signoff sim

@dataclass(frozen=True)
class Verdict:
    """One row as signoff judged it, with signoff's own line."""

    name: str
    met: bool
    stretch: bool
    value: float
    where: str
    line: str


def read_row(line, planned):
    found = ROW.match(line)
    if found is None:
        raise FinalistError(f"unread row line: {line}")
    name, status, text = found.groups()
    if name not in planned:
        raise FinalistError(f"signoff printed a row {name} that the configuration does not have: {line}")
    if status == NOT_MEASURED:
        raise FinalistError(f"row {name} was not measured: {text}")
    if status not in (MET, MISSED):
        raise FinalistError(f"row {name} has the status {status!r}, neither met nor missed on the schematic: {line}")
    worst = WORST.match(text)
    if worst is None:
        raise FinalistError(f"unread value of row {name}: {text}")
    try:
        value = float(worst["value"])
    except ValueError:
        raise FinalistError(f"row {name} has the value {worst['value']!r}, not a number: {line}") from None
    return Verdict(name, status == MET, planned[name].stretch, value, worst["where"].strip(), line)


def read_sim(text, code, printed, benches, allowed=()):
    """The verdicts that signoff sim printed for the rows it ran, in the configuration's order.

    allowed names the rows that may be absent. Raises FinalistError on an exit code other than
    0 or 1, a failed run, an unread line, a row printed twice, unknown or absent, a row not
    measured, output cut short, or an exit code that disagrees with the rows.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise FinalistError(f"signoff sim printed nothing (exit {code})")
    if code not in (0, 1):
        raise FinalistError(f"signoff sim exited {code}: {' | '.join(lines[-3:])}")
    if not lines[-1].startswith(END):
        raise FinalistError(f"signoff sim stopped before its last line: {lines[-1]}")

    # Lines
    planned = {row.name: row for row in printed}
    verdicts = {}
    for line in lines[:-1]:
        if line.startswith("row "):
            verdict = read_row(line, planned)
            if verdict.name in verdicts:
                raise FinalistError(f"row {verdict.name} is printed twice")
            verdicts[verdict.name] = verdict
            continue
        label, colon, summary = line.partition(": ")
        if not colon or label.split()[0] not in benches:
            raise FinalistError(f"unread line: {line}")
        if not FIGURES.match(summary):
            raise FinalistError(f"a run of bench {label.split()[0]} failed: {line}")

    # Rows
    absent = [name for name in planned if name not in verdicts and name not in allowed]
    if absent:
        raise FinalistError(f"signoff printed no row {', '.join(absent)}")
    binding_missed = [verdict.name for verdict in verdicts.values() if not verdict.met and not verdict.stretch]
    if code == 1 and not binding_missed:
        raise FinalistError("signoff sim exited 1 with every binding row met and every run read")
    if code == 0 and binding_missed:
        raise FinalistError(f"signoff sim exited 0 with {', '.join(binding_missed)} missed")
    return [verdicts[name] for name in planned if name in verdicts]


# Loop gain and region

@dataclass(frozen=True)
class Loop:
    """The least phase margin over the points, where, and the points whose loop has no margin to judge."""

    points: int
    least_pm_deg: float | None
    where: str | None
    crossover_hz: float | None
    refused: tuple

    @property
    def passed(self):
        return not self.refused and self.least_pm_deg is not None and self.least_pm_deg >= loop.LEAST_MARGIN_DEG


@dataclass(frozen=True)
class Region:
    """The least saturation margin over the conditions, its device and where."""

    conditions: int
    least_mv: float
    device: str
    where: str
    passed: bool


def place(point):
    return f"{point.corner}, {point.temperature:g} C, {point.supply:g} V"


def loop_verdict(results):
    """The loop result of the points; raises FinalistError where a point was not simulated or read."""
    if not results:
        raise FinalistError("the loop gain was taken at no point")
    failed = [result for result in results if result.error is not None]
    if failed:
        raise FinalistError(f"the loop gain could not be taken at {len(failed)} of {len(results)} points, "
                            f"first at {place(failed[0].point)}: {failed[0].error}")
    refused = tuple((place(result.point), result.refused) for result in results if result.refused is not None)
    least = loop.worst(results)
    if least is None:
        return Loop(len(results), None, None, None, refused)
    return Loop(len(results), least.margins.pm_deg, place(least.point), least.margins.crossover_hz, refused)


def region_verdict(outcomes):
    found = region.lowest(outcomes)
    margin, device = found.worst.least
    return Region(len(outcomes), margin, device, f"{found.condition.name} ({found.worst.where})",
                  all(outcome.held for outcome in outcomes))


def reasons(verdicts, loop_result, region_result):
    """Why a finalist loses, in words, or nothing."""
    words = [f"row {verdict.name} is missed on the schematic: {verdict.line.partition(': ')[2]}"
             for verdict in verdicts if not verdict.met]
    grouped = {}
    for where, why in loop_result.refused:
        grouped.setdefault(why, []).append(where)
    for why, places in grouped.items():
        if len(places) == 1:
            words.append(f"the loop gain at {places[0]} leaves no margin to judge: {why}")
        else:
            words.append(f"the loop gain leaves no margin to judge at {len(places)} points "
                         f"({'; '.join(places)}): {why}")
    least = loop_result.least_pm_deg
    if least is not None and least < loop.LEAST_MARGIN_DEG:
        words.append(f"the phase margin is {least:.1f} degrees at {loop_result.where}, "
                     f"below {loop.LEAST_MARGIN_DEG} degrees")
    if not region_result.passed:
        words.append(f"the saturation margin of {region_result.device} is {region_result.least_mv:.1f} mV "
                     f"at {region_result.where}, below vdsat")
    return tuple(words)


# Examination

@dataclass(frozen=True)
class Examination:
    """What the stage found of one sized design: passed when there is no reason."""

    sized: str
    point: bool
    rows: tuple
    left_out: tuple
    loop: Loop
    region: Region
    reasons: tuple

    @property
    def passed(self):
        return not self.reasons


def render(sized_path, views):
    views.mkdir(parents=True, exist_ok=True)
    try:
        text = netlist.render(TEMPLATE, sized_path)
    except jinja2.TemplateError as error:
        raise FinalistError(f"{sized_path}: the netlist cannot be rendered ({error})") from None
    path = views / VIEW
    path.write_text(text)
    return path


def simulate(views, out, point, jobs, benches):
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "-j", str(jobs),
               "-D", f"views={views}", "--out", str(out)]
    if point:
        command += ["--corner", CORNER, "--samples", "0", "--at", f"temp={TEMPERATURE:g}", "--at", f"vdd={SUPPLY:g}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise FinalistError(f"signoff sim cannot be started: {error}") from None
    return done


def examine(sized_path, folder, point=False, jobs=JOBS):
    """A sized design through the loop gain, the region check and, if it passes both, every bench, in folder.

    With point, everything runs at tt, 27 C and 1.8 V without mismatch samples; without it,
    at every corner and condition of each row, samples included, with the loop gain at every
    corner, temperature and supply and the region check at its own conditions. A row that
    signoff prints as missed, a loop without margin and a device below vdsat make findings,
    which the examination lists as reasons. Anything that cannot be run or read raises
    FinalistError, or the SizedError of a sized design that cannot be drawn.
    """
    if jobs < 1:
        raise FinalistError(f"jobs = {jobs} runs nothing")
    folder = Path(folder).resolve()
    views = folder / "views"
    path = render(sized_path, views)

    rows, benches = plan()
    run, absent, left_out = expected(rows, benches, point)

    # Loop gain
    if point:
        corners, temperatures, supplies = [CORNER], [TEMPERATURE], [SUPPLY]
    else:
        corners, temperatures, supplies = CORNERS, loop.TEMPERATURES, loop.SUPPLIES
    try:
        results = loop.run_points(path, corners, temperatures, supplies, jobs, folder / "stability")
    except loop.LoopError as error:
        raise FinalistError(f"loop gain: {error}") from None
    loop_result = loop_verdict(results)

    # Region
    chosen = [region.Condition(CORNER, TEMPERATURE, supply=SUPPLY)] if point else region.conditions()
    try:
        region_result = region_verdict(region.survey(chosen, views, folder / "region", jobs))
    except region.RegionError as error:
        raise FinalistError(f"region: {error}") from None

    # A finalist that has lost on the loop or the region skips the benches, whose transients run
    # far longer on a loop with little or no margin and cannot change the outcome.
    if reasons((), loop_result, region_result):
        skipped = "not run, since the finalist lost on its loop gain or region check"
        left_out += [(row.name, skipped) for row in run]
        verdicts = []
    else:
        done = simulate(views, folder / "signoff", point, jobs, benches)
        (folder / "signoff.txt").write_text(done.stdout + done.stderr)
        verdicts = read_sim(done.stdout, done.returncode, run, benches, absent)
        printed = {verdict.name for verdict in verdicts}
        left_out += [(name, why) for name, why in absent.items() if name not in printed]

    return Examination(str(sized_path), point, tuple(verdicts), tuple(left_out), loop_result, region_result,
                       reasons(verdicts, loop_result, region_result))
