import math
import re
import subprocess

import numpy as np
import pytest

from lamps import cli
from lamps.blocks.ueno_vref import loop

FREQUENCY = np.logspace(0, 8, 8 * 200 + 1)
S = 2j * np.pi * FREQUENCY


def two_pole(gain=1000, first=10, second=1e4):
    return gain / ((1 + S / (2 * np.pi * first)) * (1 + S / (2 * np.pi * second)))


def crossover_squared(a, b, c):
    """Positive root u = f^2 of a u^2 + b u + c = 0."""
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def degrees(*ratios):
    return sum(math.degrees(math.atan(ratio)) for ratio in ratios)


def shaped(points):
    """T from straight pieces of gain (dB) and phase (degrees) against log frequency."""
    logf = np.log10(FREQUENCY)
    at = [math.log10(frequency) for frequency, _, _ in points]
    gain = np.interp(logf, at, [gain for _, gain, _ in points])
    phase = np.interp(logf, at, [phase for _, _, phase in points])
    return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


# Margins on synthetic T

def test_two_pole_loop_by_hand():
    # |T| = 1 where (1 + u/10^2) (1 + u/10^8) = 10^6 with u = f^2: 7861.5 Hz, where the poles
    # take 89.93 and 38.17 degrees, so the margin is 51.90 degrees.
    crossover = math.sqrt(crossover_squared(1e-10, 1e-2 + 1e-8, 1 - 1e6))
    margin = 180 - degrees(crossover / 10, crossover / 1e4)
    result = loop.margins(FREQUENCY, two_pole())

    assert crossover == pytest.approx(7861.5, rel=1e-4)
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-4)
    assert result.pm_deg == pytest.approx(margin, abs=0.02)
    assert result.lf_gain_db == pytest.approx(20 * math.log10(1000 / math.sqrt(1.01)), abs=1e-6)
    assert result.gm_db is None
    assert result.encirclements == 0
    assert loop.refusal(result) is None


def test_right_half_plane_zero_by_hand():
    # A zero at 20 kHz in the right half-plane adds its lag and lifts |T|: the crossover moves to
    # the root of (1 + u/10^2) (1 + u/10^8) = 10^6 (1 + u/(4 10^8)), and the phase reaches
    # -180 degrees near sqrt(2) 10 kHz, where tan of the two upper lags multiply to 2.
    zero = 2e4
    loop_gain = two_pole() * (1 - S / (2 * np.pi * zero))
    crossover = math.sqrt(crossover_squared(1e-10, 1e-2 + 1e-8 - 1e6 / zero**2, 1 - 1e6))
    margin = 180 - degrees(crossover / 10, crossover / 1e4, crossover / zero)
    flip = bisect(lambda f: degrees(f / 10, f / 1e4, f / zero) - 180, 1e3, 1e5)
    gain_at_flip = 1000 * math.sqrt(1 + (flip / zero) ** 2) / math.sqrt((1 + (flip / 10) ** 2) * (1 + (flip / 1e4) ** 2))
    result = loop.margins(FREQUENCY, loop_gain)

    assert flip == pytest.approx(math.sqrt(2) * 1e4, rel=0.01)
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-4)
    assert result.pm_deg == pytest.approx(margin, abs=0.02)
    assert margin < 51.9 - 15
    assert result.gm_hz == pytest.approx(flip, rel=1e-3)
    assert result.gm_db == pytest.approx(-20 * math.log10(gain_at_flip), abs=0.01)


def test_phase_is_unwrapped_from_the_low_end():
    # Three poles at 1 kHz: |T| = 1 where 1 + x^2 = 100, x = 9.95, and the phase is then
    # -3 atan(9.95) = -252.8 degrees. Wrapped, it would read +107.2 and a margin of 287. Over the
    # whole contour 1 + T turns twice clockwise, once for each closed-loop pole in the right half-plane.
    loop_gain = 1000 / (1 + S / (2 * np.pi * 1e3)) ** 3
    result = loop.margins(FREQUENCY, loop_gain)

    assert result.crossover_hz == pytest.approx(math.sqrt(99) * 1e3, rel=1e-4)
    assert result.pm_deg == pytest.approx(180 - 3 * degrees(math.sqrt(99)), abs=0.02)
    assert result.pm_deg == pytest.approx(-72.8, abs=0.1)
    assert result.gm_hz == pytest.approx(math.sqrt(3) * 1e3, rel=1e-3)
    assert result.gm_db == pytest.approx(-20 * math.log10(1000 / 8), abs=0.01)
    assert result.encirclements == -2
    assert "twice clockwise" in loop.refusal(result)


@pytest.mark.parametrize("margin, passed", [(44.9, False), (45.1, True)])
def test_phase_margin_past_its_limit(margin, passed):
    loop_gain = shaped([(1, 40, margin - 180), (1e8, -120, margin - 180)])
    result = loop.Result(loop.Point("tt", 27, 1.8), 1.0, loop.margins(FREQUENCY, loop_gain))
    assert result.margins.crossover_hz == pytest.approx(100, rel=1e-6)
    assert result.margins.pm_deg == pytest.approx(margin, abs=1e-6)
    assert result.passed is passed


@pytest.mark.parametrize("gain", [0.5, 2e9], ids=["below", "above"])
def test_loop_that_never_crosses_unity_fails(gain):
    loop_gain = gain / (1 + S / (2 * np.pi * 1e9))
    with pytest.raises(loop.LoopError, match="never falls through 1"):
        loop.margins(FREQUENCY, loop_gain)


def test_loop_above_unity_at_the_top_fails():
    loop_gain = shaped([(1, 40, 0), (1e3, -10, -90), (1e6, 10, -90), (1e8, 10, -90)])
    with pytest.raises(loop.LoopError, match="still"):
        loop.margins(FREQUENCY, loop_gain)


@pytest.mark.parametrize("first, second", [(30, 60), (60, 30)])
def test_least_margin_of_two_crossovers(first, second):
    # |T| falls through 1 at 1 kHz, rises again and falls at 10^6.33 Hz, each where the phase is flat
    loop_gain = shaped([
        (1, 60, -90), (1e2, 20, -180 + first), (1e4, -20, -180 + first), (1e5, -20, -180 + second),
        (1e6, 10, -180 + second), (1e7, -20, -180 + second), (1e8, -100, -270),
    ])
    result = loop.margins(FREQUENCY, loop_gain)
    assert result.pm_deg == pytest.approx(30, abs=1e-6)
    assert result.crossover_hz == pytest.approx(1e3 if first < second else 10 ** (6 + 1 / 3), rel=1e-6)


@pytest.mark.parametrize("first, second", [(20, 30), (30, 20)])
def test_least_gain_margin_of_two_phase_crossings(first, second):
    # The phase dips through -180 degrees at 10^2.5 Hz and comes back at 10^5.5 Hz, each where
    # the gain is flat at first and second dB: a conditionally stable loop.
    loop_gain = shaped([
        (1, 60, -90), (1e2, first, -170), (1e3, first, -190), (1e5, second, -190),
        (1e6, second, -170), (1e8, -60, -170),
    ])
    result = loop.margins(FREQUENCY, loop_gain)
    assert result.gm_db == pytest.approx(-30, abs=1e-6)
    assert result.gm_hz == pytest.approx(10 ** 2.5 if first > second else 10 ** 5.5, rel=1e-6)


def test_open_loop_right_half_plane_poles_are_refused():
    # T = 10 (s + 1) / ((s - 1) (s - 2)), with s in units of 2 pi 1 kHz, has two poles in the
    # right half-plane, and 1 + T = (s^2 + 7 s + 12) / ((s - 1) (s - 2)) has its zeros at -3 and
    # -4: a stable loop whose curve turns twice counterclockwise about -1 over the whole contour,
    # and whose phase rises.
    s = S / (2 * np.pi * 1e3)
    result = loop.margins(FREQUENCY, 10 * (s + 1) / ((s - 1) * (s - 2)))
    assert result.encirclements == 2
    assert result.pm_deg > 180
    assert "right-half-plane poles" in loop.refusal(result)


# The whole Nyquist contour, on a sweep from 1 mHz where T of these loops is real

WIDE = np.logspace(-3, 8, 11 * 100 + 1)


def test_one_right_half_plane_pole_is_refused():
    # T = 10 / (s - 1), with s in units of 2 pi 1 kHz, crosses unity at sqrt(99) kHz with a phase of
    # -(180 - atan(sqrt(99))) = -95.74 degrees, so it reads 84.26 degrees of margin. It is -10 at DC,
    # and 1 + T = (s + 9) / (s - 1) turns half a turn counterclockwise over the positive frequencies,
    # once over the whole contour.
    s = 1j * WIDE / 1e3
    result = loop.margins(WIDE, 10 / (s - 1))
    reason = loop.refusal(result)
    assert reason is not None and "negative" in reason
    assert result.pm_deg == pytest.approx(84.26, abs=0.01)
    assert result.encirclements == 1


def test_two_right_half_plane_poles_are_refused():
    # T = 100 / ((s/w1 - 1) (s/w2 - 1)), with w1 = 2 pi 1 kHz and w2 = 2 pi 10 kHz, is 100 at DC and
    # its phase rises by atan(10 x) + atan(x) with x = f / 10 kHz. |T| = 1 where
    # (1 + 100 x^2) (1 + x^2) = 10^4, at x = 3.0834, where the phase has risen to 160.17 degrees.
    # The curve never reaches the negative real axis, so 1 + T does not encircle the origin, yet
    # 1 + T = 0 at the roots of s^2 - (w1 + w2) s + 101 w1 w2, both in the right half-plane.
    s = 2j * np.pi * WIDE
    loop_gain = 100 / ((s / (2 * np.pi * 1e3) - 1) * (s / (2 * np.pi * 1e4) - 1))
    result = loop.margins(WIDE, loop_gain)
    reason = loop.refusal(result)
    assert reason is not None and "right-half-plane poles" in reason
    assert result.crossover_hz == pytest.approx(30833.8, rel=1e-4)
    assert result.pm_deg == pytest.approx(180 + 160.17, abs=0.01)
    assert result.encirclements == 0


def test_negative_loop_gain_at_dc_is_refused():
    # T = -10 / (s + 1), with s in units of 2 pi 1 kHz: positive feedback at DC, and 1 + T =
    # (s - 9) / (s + 1) turns half a turn clockwise over the positive frequencies, which the
    # count over those alone rounds to none. Its phase falls from 180 to 95.74 degrees at crossover.
    s = 1j * WIDE / 1e3
    result = loop.margins(WIDE, -10 / (s + 1))
    reason = loop.refusal(result)
    assert reason is not None and "negative" in reason
    assert result.pm_deg == pytest.approx(275.74, abs=0.01)
    assert result.encirclements == -1


def test_stable_two_pole_loop_over_the_whole_contour():
    # 1000 / ((1 + s/p1) (1 + s/p2)) with poles at 10 Hz and 10 kHz crosses unity at 7861.5 Hz with
    # 180 - atan(786.15) - atan(0.78615) = 51.90 degrees of margin. From 1 mHz, where T lags by
    # 0.006 degrees, 1 + T turns by nothing over the whole contour.
    s = 2j * np.pi * WIDE
    loop_gain = 1000 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e4)))
    result = loop.margins(WIDE, loop_gain)
    assert loop.refusal(result) is None
    assert result.crossover_hz == pytest.approx(7861.5, rel=1e-4)
    assert result.pm_deg == pytest.approx(51.90, abs=0.01)
    assert result.turn_deg == pytest.approx(0, abs=0.05)
    assert result.encirclements == 0


def test_turn_off_a_whole_number_is_undecided():
    # The two-pole loop above, measured only from 200 Hz, where T = 1.50 - 49.91j and 1 + T lies at
    # -87.14 degrees. Over the whole contour 1 + T turns by 2 x 87.14 = 174.27 degrees, near half a
    # turn, because the lowest frequency no longer stands in for DC.
    frequency = np.logspace(math.log10(200), 8, 571)
    s = 2j * np.pi * frequency
    loop_gain = 1000 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e4)))
    result = loop.margins(frequency, loop_gain)
    reason = loop.refusal(result)
    assert reason is not None and "undecided" in reason
    assert result.pm_deg == pytest.approx(51.90, abs=0.01)
    assert result.turn_deg == pytest.approx(174.27, abs=0.01)
    assert result.encirclements is None


def test_margins_refuse_garbled_input():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQUENCY[:-1], two_pole())
    with pytest.raises(loop.LoopError):
        loop.margins(FREQUENCY, np.where(FREQUENCY > 1e3, np.nan, two_pole()))


# Worst of the table

@pytest.mark.parametrize("order", [(20.0, 50.0), (50.0, 20.0)])
def test_worst_point_in_both_orders(order):
    results = []
    for corner, margin in zip(("ss", "ff"), order):
        results.append(loop.Result(loop.Point(corner, 27, 1.8), 1.0, loop.Margins(80, 0, 1e4, margin, None, None, 0)))
    results.append(loop.Result(loop.Point("tt", 27, 1.8), error="ngspice failed"))
    least = loop.worst(results)
    assert least.margins.pm_deg == 20.0
    assert least.point.corner == ("ss" if order[0] < order[1] else "ff")


# Probe data

def write_runs(folder, voltage=None, current=None):
    frequency = FREQUENCY
    rows = {"voltage": voltage, "current": current}
    for name, run in zip(loop.RUNS, ("voltage", "current")):
        amplifier, mirror, probe = rows[run]
        header = "frequency " + " ".join(f"{column} {column}" for column in loop.COLUMNS)
        lines = [header] + [
            " ".join(f"{value:.10e}" for value in (f, a.real, a.imag, m.real, m.imag, p.real, p.imag))
            for f, a, m, p in zip(frequency, amplifier, mirror, probe)
        ]
        (folder / name).write_text("\n".join(lines) + "\n")
    return folder / loop.RUNS[0], folder / loop.RUNS[1]


def test_tian_combination_by_hand(tmp_path):
    # An amplifier of gain A behind an output impedance Zo drives a mirror side of impedance Zi,
    # so T = A Zi / (Zi + Zo). With r = Zo / Zi, the voltage run has v(y) = Zi / (Zi (1 + A) + Zo)
    # and v(x) = v(y) - 1, so Tv = A + r. The current run drives a current
    # i = -(1 + A) Zi / (Zo + (1 + A) Zi) from x to y, which ngspice reports as i(vprobe) = -i,
    # so Ti = (1 + A) / r. Both differ from T, and their combination gives it.
    gain = two_pole()
    output = 1 / (1 / 1.5e3 + S * 10.6103e-9)
    mirror_side = 1 / (1 / 3e3 + S * 5.30516e-9)
    mirror = mirror_side / (mirror_side * (1 + gain) + output)
    through = -(1 + gain) * mirror_side / (output + (1 + gain) * mirror_side)
    zero = 0 * S
    first, second = write_runs(tmp_path, (mirror - 1, mirror, zero), (zero, zero, -through))
    frequency, combined = loop.loop_gain(loop.read_run(first), loop.read_run(second))

    expected = gain * mirror_side / (mirror_side + output)
    assert np.allclose(combined, expected, rtol=1e-6)
    assert not np.allclose(-(mirror - 1) / mirror, expected, rtol=0.01)
    assert combined[0].real > 0


@pytest.mark.parametrize("case, message", [
    ("loop_garbled.txt", "garbled"),
    ("loop_short_row.txt", "expected 7"),
    ("loop_columns.txt", "columns"),
    ("loop_missing.txt", "no probe data"),
])
def test_broken_probe_data_fails(cases, case, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.read_run(cases / case)


def test_sparse_or_falling_frequencies_fail(tmp_path):
    ones = np.ones_like(S)
    first, _ = write_runs(tmp_path, (ones, ones, ones), (ones, ones, ones))
    lines = first.read_text().splitlines()
    (tmp_path / "sparse.txt").write_text("\n".join(lines[:1] + lines[1::3]) + "\n")
    with pytest.raises(loop.LoopError, match="a decade"):
        loop.read_run(tmp_path / "sparse.txt")
    (tmp_path / "falling.txt").write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    with pytest.raises(loop.LoopError, match="rising"):
        loop.read_run(tmp_path / "falling.txt")


def test_runs_on_other_frequencies_fail(tmp_path):
    ones = np.ones_like(S)
    first, second = write_runs(tmp_path, (ones, ones, ones), (ones, ones, ones))
    lines = second.read_text().splitlines()
    second.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(loop.LoopError, match="different frequencies"):
        loop.loop_gain(loop.read_run(first), loop.read_run(second))


# Netlist split

def test_split_breaks_the_loop_at_the_amplifier_output(root):
    text = (root / "views" / "ueno_vref.spice").read_text()
    probe, moved = loop.split(text)
    assert moved == ["XMp1", "XMp2", "XMp3", "XMp4", "XMp5", "XMp8", "XCc"]

    before, after = text.splitlines(keepends=True), probe.splitlines(keepends=True)
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == 8
    assert changed[0] == (".subckt ueno_vref VDD VSS VREF IBIAS\n",
                          ".subckt ueno_vref_probe VDD VSS VREF IBIAS pgate pgate_mirror\n")
    for old, new in changed[1:]:
        words_before, words_after = old.split(), new.split()
        assert words_before[0] in moved
        assert words_before[2] == "pgate" and words_after[2] == "pgate_mirror"
        assert words_before[:2] + words_before[3:] == words_after[:2] + words_after[3:]
    assert re.search(r"^XCc cz pgate_mirror ", probe, re.MULTILINE)
    assert re.search(r"^XMp7 pgate ld ", probe, re.MULTILINE)
    assert re.search(r"^XMn11 pgate g1 ", probe, re.MULTILINE)
    assert re.search(r"^XMs2_1 pgate su ", probe, re.MULTILINE)


@pytest.mark.parametrize("case, message", [
    ("loop_no_pgate.spice", "no MOS instance"),
    ("loop_no_subckt.spice", "no subcircuit ueno_vref"),
    ("loop_ports.spice", "ports"),
])
def test_split_refuses(cases, case, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.split((cases / case).read_text())


def test_command_refuses_an_unknown_corner_with_negative_temperatures(capsys):
    assert cli.main(["stability", "--corners", "nokit", "--temps", "-40,27"]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


# Simulations

def test_linear_loop_through_the_deck_matches_the_hand_calculation(cases, tmp_path):
    # The test loop is the two-pole loop above: crossover 7861.5 Hz, margin 51.90 degrees.
    crossover = math.sqrt(crossover_squared(1e-10, 1e-2 + 1e-8, 1 - 1e6))
    margin = 180 - degrees(crossover / 10, crossover / 1e4)
    deck = loop.write_run(tmp_path, loop.header(loop.Point("tt", 27, 1.8)), (cases / "loop_rc.spice").read_text())
    ratio, result = loop.simulate(deck)

    assert ratio == pytest.approx(1, rel=1e-3)
    assert result.pm_deg == pytest.approx(margin, abs=1)
    assert result.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert result.lf_gain_db == pytest.approx(20 * math.log10(1000 / math.sqrt(1.01)), abs=0.05)
    assert result.encirclements == 0


def test_block_at_tt_runs(root, tmp_path):
    probe, _ = loop.split((root / "build" / "views" / "ueno_vref.spice").read_text())
    result = loop.run_point(loop.Point("tt", 27, 1.8), probe, tmp_path)
    assert result.margins is not None, result.error
    assert 0.5 <= result.im_ratio <= 2
    assert result.margins.lf_gain_db > 60
    assert 1e3 < result.margins.crossover_hz < 1e7


def step(root, folder, block):
    result = subprocess.run(
        ["signoff", "sim", "tests/cases/loop_step.toml", "step", "--schematic", "--corner", "tt",
         "-D", f"block={block}", "--out", str(folder)],
        cwd=root, capture_output=True, text=True,
    )
    folders = re.findall(r"runs in (\S+)", result.stdout)
    assert len(folders) == 1, result.stdout + result.stderr
    return result, (root / folders[0] / "step" / "tt" / "run.log").read_text()


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert len(found) == 1, name
    return float(found[0])


def ring_current(damping, time, natural=2 * np.pi * 1e4, capacitance=1e-9, supply_step=0.05):
    """Current of the series RLC of the stand-ins after an ideal step of the supply."""
    inductance = 1 / (natural**2 * capacitance)
    damped = natural * math.sqrt(1 - damping**2)
    return supply_step / (damped * inductance) * np.exp(-damping * natural * time) * np.sin(damped * time)


def settle_us(deviation, time, band):
    outside = np.abs(deviation) > band
    return time[outside][-1] * 1e6 if outside.any() else 0.0


RUN = np.linspace(0, 2e-3, 2000001)
RING = ring_current(0.5, RUN)
RING_PEAK = 1.71623e-6


def test_ring_peak_by_hand():
    # The first maximum of exp(-a t) sin(wd t) lies at wd t = atan(wd / a) = 60 degrees for a damping of 0.5.
    peak = 0.05 / (2 * np.pi * 1e4 * math.sqrt(0.75) * 0.2533030) * math.exp(-math.pi / 3 / math.sqrt(3)) * math.sin(math.pi / 3)
    assert np.abs(RING).max() == pytest.approx(peak, rel=1e-5)
    assert peak == pytest.approx(RING_PEAK, rel=1e-5)


def test_supply_step_of_a_second_order_block_by_hand(root, tmp_path):
    # With 10 kHz and a damping of 0.5, the IBIAS current peaks 17.16 nA away from its final value and
    # leaves the band of 1 nA for the last time 101.8 us after the step. The mirror gate-source
    # voltage leaves its band of 1 mV for the last time after 91.2 us.
    result, log = step(root, tmp_path, "loop_step_block.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(log, "supply_settle_us") == pytest.approx(settle_us(0.01 * RING, RUN, 1e-9), abs=0.3)
    assert figure(log, "supply_peak_pct") == pytest.approx(0.01 * RING_PEAK / 100e-9 * 100, rel=0.005)
    assert figure(log, "vsg_settle_us") == pytest.approx(settle_us(5000 * RING, RUN, 1e-3), abs=0.3)
    assert figure(log, "load_step_vref_uv") == 0
    assert figure(log, "load_step_ibias_pa") == 0


def test_load_step_into_a_held_node_by_hand(root, tmp_path):
    # The whole 10 nA of the load step flows through VIBIAS, and VREF rises by 100 kOhm times 10 nA.
    result, log = step(root, tmp_path, "loop_step_load.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(log, "load_step_ibias_pa") == pytest.approx(10000, rel=1e-3)
    assert figure(log, "load_step_vref_uv") == pytest.approx(1000, rel=1e-3)
    assert figure(log, "supply_settle_us") == 0
    assert figure(log, "supply_peak_pct") == pytest.approx(0, abs=1e-3)
    assert figure(log, "vsg_settle_us") == 0


@pytest.mark.parametrize("block, ibias_peak, vsg_peak", [
    ("loop_step_past_ibias.spice", -1.02e-9, 0.98e-3),
    ("loop_step_past_vsg.spice", 0.98e-9, -1.02e-3),
])
def test_band_just_past_in_both_directions(root, tmp_path, block, ibias_peak, vsg_peak):
    # A signal that peaks 2 % inside its band never leaves it and settles at the edge, one that peaks
    # 2 % outside settles where the first lobe falls back into the band, about 22.4 us after the step.
    result, log = step(root, tmp_path, block)
    assert result.returncode == 0, result.stdout + result.stderr
    ibias_settle = settle_us(ibias_peak / RING_PEAK * RING, RUN, 1e-9)
    vsg_settle = settle_us(vsg_peak / RING_PEAK * RING, RUN, 1e-3)
    assert min(ibias_settle, vsg_settle) == 0
    assert max(ibias_settle, vsg_settle) == pytest.approx(22.4, abs=0.5)
    assert figure(log, "supply_settle_us") == pytest.approx(ibias_settle, abs=0.3)
    assert figure(log, "vsg_settle_us") == pytest.approx(vsg_settle, abs=0.3)
    assert figure(log, "supply_peak_pct") == pytest.approx(abs(ibias_peak) / 100e-9 * 100, rel=0.005)


@pytest.mark.parametrize("block", ["loop_step_ringing.spice", "loop_step_tail.spice"])
def test_block_that_never_settles_fails(root, tmp_path, block):
    result, log = step(root, tmp_path, block)
    assert result.returncode != 0
    assert "does not settle" in log
    assert "settle_us =" not in log


def test_block_without_mirror_gate_fails(root, tmp_path):
    result, log = step(root, tmp_path, "loop_step_no_pgate.spice")
    assert result.returncode != 0
    assert "could not be read" in log
    assert "settle_us =" not in log
