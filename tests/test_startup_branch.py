import re
import subprocess

import pytest

DECK = "startup_branch.sp"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
POINTS = {(temperature, supply) for temperature in (-40.0, 27.0, 125.0) for supply in (1.4, 1.8, 2.0)}
FIGURES = {
    "im_na", "static_na", "static_pct", "amplifier_na", "leak_pgate_pa", "leak_pcas_pa", "leak_pgate_pct",
    "leak_pcas_pct", "su_mv", "vth_mv", "su_vth", "clamp_ratio", "release", "pull_na",
}
NUMBER = r"-?\d\.\d+e[+-]\d+"
LIB = re.compile(r"^(\.lib \S+/sky130\.lib\.spice) ff$", re.MULTILINE)


def read_corner(text):
    """The least IM of one run of the deck, and the figures of each point by temperature and supply."""
    blocks = re.split(r"^(\S+) C (\S+) V$", text, flags=re.MULTILINE)
    least = re.findall(rf"^im_least_na = ({NUMBER})$", blocks[0], re.MULTILINE)
    if len(least) != 1:
        raise ValueError("the least IM of the corner is not printed before the points")
    points = {}
    for temperature, supply, block in zip(blocks[1::3], blocks[2::3], blocks[3::3]):
        figures = dict(re.findall(r"^(\w+) = (\S+)$", block, re.MULTILINE))
        if set(figures) != FIGURES:
            raise ValueError(f"{temperature} C {supply} V has the figures {sorted(figures)}")
        garbled = {name: value for name, value in figures.items() if not re.fullmatch(NUMBER, value)}
        if garbled:
            raise ValueError(f"{temperature} C {supply} V prints {garbled}")
        points[(float(temperature), float(supply))] = {name: float(value) for name, value in figures.items()}
    if set(points) != POINTS:
        raise ValueError(f"the run prints the points {sorted(points)}")
    return float(least[0]), points


def worst(points, name):
    """The point with the greatest value of a figure, and that value."""
    where, figures = max(points.items(), key=lambda item: item[1][name])
    return where, figures[name]


def place(where):
    corner, temperature, supply = where
    return f"{corner}, {temperature:g} C, {supply:g} V"


@pytest.fixture(scope="module")
def runs(root):
    deck = (root / "benches" / "hand" / DECK).read_text()
    found = {}
    for corner in CORNERS:
        text, count = LIB.subn(rf"\1 {corner}", deck)
        assert count == 1, f"{DECK} has no single .lib line at ff to rewrite"
        done = subprocess.run(["ngspice", "-b"], input=text, cwd=root / "benches" / "hand", capture_output=True, text=True)
        assert done.returncode == 0, done.stderr[-2000:]
        found[corner] = read_corner(done.stdout)
    return found


@pytest.fixture(scope="module")
def points(runs):
    return {(corner, *point): figures for corner, (_, found) in runs.items() for point, figures in found.items()}


# Reading the deck

def printed(skip_point=None, skip_figure=None, value="1.0000e+00"):
    lines = ["im_least_na = 1.0000e+02"]
    for temperature, supply in sorted(POINTS):
        if (temperature, supply) == skip_point:
            continue
        lines.append(f"{temperature:g} C {supply:g} V")
        lines += [f"{name} = {value}" for name in sorted(FIGURES) if name != skip_figure]
    return "\n".join(lines) + "\n"


def test_reading_takes_every_point_and_the_least_im():
    least, found = read_corner(printed())
    assert least == 100
    assert set(found) == POINTS
    assert found[(125.0, 2.0)]["release"] == 1


def test_reading_fails_on_a_missing_point():
    with pytest.raises(ValueError, match="points"):
        read_corner(printed(skip_point=(27.0, 1.8)))


def test_reading_fails_on_a_missing_figure():
    with pytest.raises(ValueError, match="has the figures"):
        read_corner(printed(skip_figure="su_vth"))


@pytest.mark.parametrize("value", ["nan", "inf", "1.0000e+0x", "-"])
def test_reading_fails_on_a_garbled_figure(value):
    with pytest.raises(ValueError, match="prints"):
        read_corner(printed(value=value))


def test_reading_fails_without_the_least_im():
    with pytest.raises(ValueError, match="least IM"):
        read_corner(printed().replace("im_least_na", "im_least"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_greatest_in_either_order(order):
    found = dict([(("tt", 27.0, 1.8), {"release": 0.1}), (("ss", -40.0, 1.4), {"release": 0.2})][::order])
    assert worst(found, "release") == (("ss", -40.0, 1.4), 0.2)


# Figures of the branch

def test_printed_ratios_follow_from_their_parts(runs):
    for corner, (least, found) in runs.items():
        assert least == pytest.approx(min(figures["im_na"] for figures in found.values()), rel=1e-4), corner
        for point, figures in found.items():
            where = place((corner, *point))
            assert figures["static_pct"] == pytest.approx(figures["static_na"] / figures["im_na"] * 100, rel=1e-3), where
            assert figures["leak_pgate_pct"] == pytest.approx(abs(figures["leak_pgate_pa"]) / figures["amplifier_na"] / 10, rel=1e-3), where
            assert figures["leak_pcas_pct"] == pytest.approx(abs(figures["leak_pcas_pa"]) / figures["im_na"] / 10, rel=1e-3), where
            assert figures["su_vth"] == pytest.approx(figures["su_mv"] / figures["vth_mv"], rel=1e-3), where
            assert figures["release"] == pytest.approx(figures["static_na"] / 2 / least, rel=1e-3), where


@pytest.mark.parametrize("case", ["startup_static_current"])
def test_static_current_below_five_percent_of_im(points, case):
    where, value = worst(points, "static_pct")
    assert value < 5, f"{value:.1f} % at {place(where)}"


def test_ms2_leaks_below_one_percent_of_the_amplifier_current(points):
    where, value = worst(points, "leak_pgate_pct")
    assert value < 1, f"{value:.3g} % at {place(where)}"


def test_ms4_leaks_below_one_percent_of_im(points):
    where, value = worst(points, "leak_pcas_pct")
    assert value < 1, f"{value:.3g} % at {place(where)}"


def test_su_stays_below_a_tenth_of_the_threshold(points):
    assert all(figures["vth_mv"] > 0 for figures in points.values())
    where, value = worst(points, "su_vth")
    assert value < 0.1, f"{value:.3g} of the threshold at {place(where)}"


def test_release_at_most_three_tenths_of_the_least_im(points):
    where, value = worst(points, "release")
    assert value <= 0.3, f"{value:.3f} of the least IM at {place(where)}"


@pytest.mark.parametrize("case", ["startup_pull_few_im"])
def test_pull_is_a_few_im_at_2_v_and_125_c(points, case):
    figures = points[("ff", 125.0, 2.0)]
    assert 0.5 * figures["im_na"] < figures["pull_na"] < 3 * figures["im_na"], f"{figures['pull_na']:.0f} nA against {figures['im_na']:.1f} nA of IM"
