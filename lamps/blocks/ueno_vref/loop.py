"""Loop gain of ueno_vref at pgate by Tian's method."""

import itertools
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ...spice import deck, ngspice
from ...tables import table as text_table

ROOT = Path(__file__).resolve().parents[3]
DECK = ROOT / "benches" / "stability.sp"
NETLIST = Path("build/views/ueno_vref.spice")
FOLDER = Path("build/stability")

CELL = "ueno_vref"
PROBE_CELL = "ueno_vref_probe"
PORTS = ("vdd", "vss", "vref", "ibias")
NET = "pgate"
MIRROR_NET = "pgate_mirror"

HEADER = "loop_corner.spice"
PROBE = "loop_block.spice"
RUNS = ("loop_voltage.txt", "loop_current.txt")
COLUMNS = ("v(pgate_amplifier)", "v(pgate_mirror)", "i(vprobe)")
LEAST_POINTS_PER_DECADE = 100

TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.4, 1.8, 2.0)
LEAST_MARGIN_DEG = 45
# Room for T a few degrees off real at the lowest frequency
TURN_TOLERANCE_DEG = 20
CORE_WINDOW = (0.5, 2)

# Same start-up file as signoff writes for sky130, so that both modes simulate alike
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class LoopError(ValueError):
    pass


class LoopRefusal(LoopError):
    """The loop was simulated and read, and what it shows leaves no margin to judge."""


# Netlist split

def cards(lines, start):
    """Index ranges of the cards from a line on: a card and its continuation lines."""
    index = start
    while index < len(lines):
        end = index + 1
        while end < len(lines) and lines[end].lstrip().startswith("+"):
            end += 1
        yield index, end
        index = end


def words(lines):
    text = " ".join(line.strip().lstrip("+") for line in lines)
    return text.split()


def nodes(tokens):
    """Nodes and model of an X or M card; parameters start at the first name=value."""
    kind = tokens[0][0].lower()
    rest = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        rest.append(token)
    if kind == "m":
        return rest[:4], rest[4] if len(rest) > 4 else ""
    return rest[:-1], rest[-1] if rest else ""


def replace_word(line, position, new):
    """The line with its word at a position (from 0) replaced, spacing kept."""
    spans = [match.span() for match in re.finditer(r"\S+", line)]
    if position >= len(spans):
        return None
    start, end = spans[position]
    return line[:start] + new + line[end:]


def split(text, cell=CELL):
    """The netlist with cell renamed to its probe copy, broken at the amplifier's output.

    Every MOS instance of the cell whose gate is on pgate moves its gate to pgate_mirror, and so
    does the pgate plate of every capacitor. Only the drains on pgate, of the amplifier's output
    devices and the start-up pull-down, stay on pgate. The copy gains the ports pgate and
    pgate_mirror after its own, and every other line is kept as it was. Returns the new text and
    the names of the moved instances.
    """
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if not starts:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    if len(starts) > 1:
        raise LoopError(f"the netlist defines the subcircuit {cell} {len(starts)} times")
    start = starts[0]

    # Ports
    header_end = next(cards(lines, start))[1]
    tokens = words(lines[start:header_end])
    ports = []
    for token in tokens[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    if [port.lower() for port in ports] != list(PORTS):
        raise LoopError(f"{cell} has the ports {' '.join(ports)}, and the bench wires {' '.join(PORTS).upper()}")
    first = lines[start].split()
    if len(first) < 2 + len(PORTS):
        raise LoopError(f"the ports of {cell} continue on the next line, which the split does not handle")
    renamed = replace_word(lines[start], 1, PROBE_CELL)
    renamed = replace_word(renamed, 1 + len(PORTS), f"{first[1 + len(PORTS)]} {NET} {MIRROR_NET}")
    out = lines[:start] + [renamed]

    # Body up to .ends
    moved = []
    gates = 0
    ends = None
    for index, end in cards(lines, header_end):
        card = lines[index:end]
        tokens = words(card)
        if not tokens or tokens[0].startswith("*"):
            out += card
            continue
        if tokens[0].lower() == ".ends":
            if len(tokens) > 1 and tokens[1].lower() == cell.lower():
                card = [replace_word(card[0], 1, PROBE_CELL)] + card[1:]
            out += card
            ends = end
            break
        if tokens[0].lower() == ".subckt":
            raise LoopError(f"a subcircuit starts inside {cell} at line {index + 1}")
        if any(token.lower() == MIRROR_NET for token in tokens):
            raise LoopError(f"{cell} already has a net {MIRROR_NET} (line {index + 1})")
        if tokens[0][0].lower() in "xm":
            terminals, model = nodes(tokens)
            if len(terminals) == 4 and "fet" in model.lower() and terminals[1].lower() == NET:
                if len(card[0].split()) < 3:
                    raise LoopError(f"the gate of {tokens[0]} is on a continuation line, which the split does not handle")
                card = [replace_word(card[0], 2, MIRROR_NET)] + card[1:]
                moved.append(tokens[0])
                gates += 1

            # Cc stays with the mirrors: on the amplifier's side it would close a positive
            # loop through d2 around the amplifier, and the loop gain would have poles in the
            # right half-plane.
            elif "cap" in model.lower() and NET in [terminal.lower() for terminal in terminals]:
                position = 1 + [terminal.lower() for terminal in terminals].index(NET)
                if len(card[0].split()) <= position:
                    raise LoopError(f"the plates of {tokens[0]} continue on the next line, which the split does not handle")
                card = [replace_word(card[0], position, MIRROR_NET)] + card[1:]
                moved.append(tokens[0])
        out += card
    if ends is None:
        raise LoopError(f"the subcircuit {cell} has no .ends")
    out += lines[ends:]

    if not gates:
        raise LoopError(f"no MOS instance of {cell} has its gate on {NET}")
    return "".join(out), moved


# Loop-gain math

def read_run(path):
    """Frequency and the complex probe quantities of one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no probe data {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise LoopError(f"{path} is empty")
    expected = ["frequency"] + [name for name in COLUMNS for _ in range(2)]
    if lines[0].split() != expected:
        raise LoopError(f"{path} has the columns {' '.join(lines[0].split())}, not {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: garbled line: {line.strip()[:80]}") from None
        if len(row) != len(expected) or not all(map(math.isfinite, row)):
            raise LoopError(f"{path}:{number}: expected {len(expected)} finite numbers: {line.strip()[:80]}")
        rows.append(row)
    if len(rows) < 2:
        raise LoopError(f"{path} holds {len(rows)} frequency points")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequencies are not positive and rising")
    decades = math.log10(frequency[-1] / frequency[0])
    if (len(frequency) - 1) < LEAST_POINTS_PER_DECADE * decades * 0.999:
        raise LoopError(f"{path}: {len(frequency)} points over {decades:.2f} decades, fewer than {LEAST_POINTS_PER_DECADE} a decade")
    quantities = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(COLUMNS))]
    return frequency, quantities


def loop_gain(voltage_run, current_run):
    """T at each frequency from the voltage-injection and the current-injection run.

    The probe is a voltage source from the amplifier side x to the mirror side y, with
    v(y) - v(x) = 1 in the first run, and a current source of 1 into y in the second. With
    i the current of the source from x to y, the two return ratios are

        Tv = -v(x) / v(y)           (first run)
        Ti = -i / (i + 1)           (second run, i + 1 being the current into the mirror side)

    and T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for negative feedback.
    """
    frequency, (amplifier, mirror, _) = voltage_run
    frequency_current, (_, _, probe_current) = current_run
    if len(frequency) != len(frequency_current) or not np.allclose(frequency, frequency_current, rtol=1e-9):
        raise LoopError("the two probe runs have different frequencies")
    if np.any(mirror == 0):
        raise LoopError("the mirror side of the probe is at zero in the voltage run")
    voltage_ratio = -amplifier / mirror
    # ngspice counts a source's current from its + node (the mirror side) through the source
    through = -probe_current
    current_ratio = -through / (through + 1)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("Tv + Ti + 2 is zero, so T cannot be formed")
    return frequency, (voltage_ratio * current_ratio - 1) / denominator


@dataclass(frozen=True)
class Margins:
    lf_gain_db: float
    lf_phase_deg: float
    crossover_hz: float
    pm_deg: float
    gm_db: float | None
    gm_hz: float | None
    turn_deg: float

    @property
    def encirclements(self):
        """Whole turns of 1 + T about the origin, or None when the turn is not near a whole number."""
        turns = round(self.turn_deg / 360)
        if abs(self.turn_deg - 360 * turns) > TURN_TOLERANCE_DEG:
            return None
        return turns


def crossings(values, level):
    """Indices i where the values pass level between i and i + 1, with the fraction of that step."""
    found = []
    for index in range(len(values) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if (low > 0 >= high) or (low < 0 <= high):
            found.append((index, low / (low - high)))
    return found


def between(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(frequency, loop):
    """Low-frequency gain, crossover, phase margin and gain margin of T.

    The crossover is where |T| falls through 1, interpolated in log frequency; of several
    the one with the least phase margin is given. The phase is unwrapped from the lowest
    frequency. The gain margin is the least over the crossings of -180 degrees, or None.

    The turn of 1 + T about the origin is taken over the whole Nyquist contour and counted
    counterclockwise positive. Nyquist's Z = N + P counts N, the encirclements of -1 by T,
    clockwise, so N is minus this count. P, the open-loop poles in the right half-plane, is not
    known from T, so refusal() refuses any whole turn in either sense.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop) or len(frequency) < 2:
        raise LoopError("T needs two or more points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("T or its frequencies are not finite")
    if np.any(loop == 0):
        raise LoopError("T is zero at some frequency")
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    logf = np.log10(frequency)

    falls = [(index, fraction) for index, fraction in crossings(gain, 0) if gain[index] > 0]
    if not falls:
        where = "below" if gain[0] <= 0 else "above"
        raise LoopRefusal(f"|T| never falls through 1: it is {where} unity from {frequency[0]:g} to {frequency[-1]:g} Hz")
    if gain[-1] >= 0:
        raise LoopRefusal(f"|T| is still {gain[-1]:.2f} dB at {frequency[-1]:g} Hz")
    candidates = [(180 + between(phase, index, fraction), 10 ** between(logf, index, fraction))
                  for index, fraction in falls]
    pm_deg, crossover_hz = min(candidates)

    gm_db = gm_hz = None
    flips = crossings(phase, -180)
    if flips:
        gm_db, gm_hz = min((-between(gain, index, fraction), 10 ** between(logf, index, fraction))
                           for index, fraction in flips)

    # Turn over the whole contour
    # T at -f is the conjugate of T at f, so the negative frequencies turn 1 + T as far as the
    # positive ones. The arcs that close the contour through DC and through infinity add nothing
    # as long as T is real and positive at the lowest frequency, which stands in for DC, and |T| is
    # below 1 at the highest, where 1 + T is near 1. A total off a whole number of turns means that
    # one of the two does not hold, and the count is left undecided.
    angle = np.degrees(np.unwrap(np.angle(1 + loop)))
    turn_deg = 2 * (angle[-1] - angle[0])
    return Margins(float(gain[0]), float(phase[0]), float(crossover_hz), float(pm_deg),
                   None if gm_db is None else float(gm_db), None if gm_hz is None else float(gm_hz),
                   float(turn_deg))


def refusal(result):
    """Why a margin cannot judge stability, or None."""
    if abs(result.lf_phase_deg) > 90:
        return (f"T is negative at the lowest frequency, at {result.lf_phase_deg:.1f} degrees: "
                "the loop is positive feedback at DC and no margin applies")

    count = result.encirclements
    if count is None:
        return (f"1 + T turns {result.turn_deg / 360:.2f} times about the origin over the Nyquist contour, "
                f"so the count is undecided: T lies at {result.lf_phase_deg:.1f} degrees at the lowest frequency "
                "and must be real there, with |T| well below 1 at the highest")
    if count:
        times = {1: "once", 2: "twice"}.get(abs(count), f"{abs(count)} times")
        if count > 0:
            return (f"1 + T turns {times} counterclockwise about the origin: T has at least {count} "
                    "right-half-plane poles and no phase margin applies")
        return (f"1 + T turns {times} clockwise about the origin: the closed loop has at least {-count} "
                "right-half-plane poles")

    # Two right-half-plane poles can lift the phase without the curve ever reaching -1, as in
    # 100 / ((s/w1 - 1)(s/w2 - 1)), whose closed loop has both its poles in the right half-plane.
    # A phase that leads at crossover is refused for that reason.
    if result.pm_deg > 180:
        return (f"T leads by {result.pm_deg - 180:.1f} degrees at crossover, as right-half-plane poles "
                "make it, and no phase margin applies")
    return None


# Runs

@dataclass
class Point:
    corner: str
    temperature: float
    supply: float

    @property
    def name(self):
        return f"{self.corner}_{self.temperature:g}C_{self.supply:g}V"


@dataclass
class Result:
    """error says why a point could not be simulated or read, refused why its loop has no margin to judge."""

    point: Point
    im_ratio: float | None = None
    margins: Margins | None = None
    error: str | None = None
    refused: str | None = None

    @property
    def passed(self):
        return self.error is None and self.refused is None and self.margins.pm_deg >= LEAST_MARGIN_DEG


def write_run(folder, header, probe, init=True):
    """A run folder with the deck, its header and the probe netlist; returns the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in RUNS:
        (folder / name).unlink(missing_ok=True)
    if init:
        (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / HEADER).write_text(header)
    (folder / PROBE).write_text(probe)
    target = folder / DECK.name
    shutil.copyfile(DECK, target)
    return target


def simulate(deck_path):
    """Runs the deck and returns the core-current ratio at its operating point and the margins."""
    figures = ngspice.batch(deck_path)
    ratios = figures.get("im_ratio", [])
    if len(ratios) != 1:
        raise LoopError(f"the deck printed im_ratio {len(ratios)} times, not once")
    low, high = CORE_WINDOW
    if not low <= ratios[0] <= high:
        raise LoopRefusal(f"im_ratio = {ratios[0]:.3g} at the operating point lies outside {low:g} to {high:g}: not the design state")
    folder = Path(deck_path).parent
    frequency, loop = loop_gain(read_run(folder / RUNS[0]), read_run(folder / RUNS[1]))
    return ratios[0], margins(frequency, loop)


def header(point):
    return (f".lib {deck.models()} {point.corner}\n"
            f".temp {point.temperature:g}\n"
            f".param vdd={point.supply:g}\n")


def run_point(point, probe, folder):
    result = Result(point)
    try:
        result.im_ratio, result.margins = simulate(write_run(Path(folder) / point.name, header(point), probe))
        result.refused = refusal(result.margins)
    except LoopRefusal as reason:
        result.refused = str(reason)
    except (LoopError, ngspice.SessionError, deck.DeckError, OSError) as error:
        result.error = str(error)
    return result


def worst(results):
    """The result with the least phase margin among those that have one, or None."""
    judged = [result for result in results
              if result.margins is not None and result.error is None and result.refused is None]
    return min(judged, key=lambda result: result.margins.pm_deg, default=None)


def number(value, form):
    return "-" if value is None else form.format(value)


def table(results):
    rows = [["corner", "temp_C", "vdd_V", "lf_gain_dB", "crossover_Hz", "pm_deg", "gm_dB", "note"]]
    for result in results:
        figures = result.margins
        rows.append([
            result.point.corner, f"{result.point.temperature:g}", f"{result.point.supply:g}",
            number(figures and figures.lf_gain_db, "{:.1f}"),
            number(figures and figures.crossover_hz, "{:.4g}"),
            number(figures and figures.pm_deg, "{:.1f}"),
            number(figures and figures.gm_db, "{:.1f}"),
            result.error or result.refused or ("" if result.passed else f"below {LEAST_MARGIN_DEG} degrees"),
        ])
    return text_table(rows, note=True)


def run_points(netlist, corners, temperatures, supplies, jobs, folder):
    """The result of every combination, at most jobs ngspice at once, each point in its folder under folder."""
    deck.check_corners(corners)
    if jobs < 1:
        raise LoopError(f"--jobs {jobs} runs nothing")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LoopError(f"no netlist {netlist}: run make netlist first")
    probe, _ = split(netlist.read_text())
    points = [Point(*values) for values in itertools.product(corners, temperatures, supplies)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda point: run_point(point, probe, folder), points))


def sweep(netlist, corners, temperatures, supplies, jobs, folder):
    """Every combination; prints the table and returns the exit code."""
    results = run_points(netlist, corners, temperatures, supplies, jobs, folder)
    print(table(results))
    print()
    least = worst(results)
    failed = [result for result in results if result.error is not None or result.refused is not None]
    if least is not None:
        point = least.point
        print(f"worst phase margin {least.margins.pm_deg:.1f} degrees at {point.corner}, "
              f"{point.temperature:g} C, {point.supply:g} V (crossover {least.margins.crossover_hz:.4g} Hz)")
    print(f"{len(results) - len(failed)} of {len(results)} runs judged, "
          f"{sum(result.passed for result in results)} at {LEAST_MARGIN_DEG} degrees or more")
    return 0 if all(result.passed for result in results) else 1


def signoff():
    """One corner of a signoff command bench: prints the figures, exits non-zero on any failure."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
    except KeyError as missing:
        print(f"lamps stability: {missing.args[0]} is not set; is this a signoff command bench?", file=sys.stderr)
        return 2
    try:
        probe, _ = split(netlist.read_text())
        # signoff's SPICE_USERINIT_DIR already points ngspice at its own start-up file
        ratio, result = simulate(write_run(folder, f".include {header_path}\n", probe, init=False))
    except (LoopError, ngspice.SessionError, OSError) as error:
        print(f"lamps stability: {error}", file=sys.stderr)
        return 1
    print(f"im_ratio = {ratio:.6g}")
    print(f"lf_gain_db = {result.lf_gain_db:.6g}")
    print(f"crossover_hz = {result.crossover_hz:.6g}")
    print(f"pm_deg = {result.pm_deg:.6g}")
    reason = refusal(result)
    if reason:
        print(f"lamps stability: {reason}", file=sys.stderr)
        return 1
    return 0
