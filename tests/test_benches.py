import math
import re
import subprocess

import numpy as np
import pytest

CONFIG = "signoff/ueno_vref.toml"
GROUNDED = "tests/cases/vref_grounded.toml"


def figures(text, counts):
    """The named figures of a bench's log, each printed as often as counts says and finite."""
    values = {}
    for name, count in counts.items():
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(found) != count:
            raise ValueError(f"{name} is printed {len(found)} times, not {count}")
        values[name] = [float(value) for value in found]
        if not all(math.isfinite(value) for value in values[name]):
            raise ValueError(f"{name} = {', '.join(found)} is not a finite number")
    return {name: value[0] if len(value) == 1 else value for name, value in values.items()}


def simulate(root, config, bench, *options):
    """Runs a bench on the schematic at tt and returns signoff's result and the run folder."""
    result = subprocess.run(
        ["signoff", "sim", config, bench, "--schematic", "--corner", "tt", *options],
        cwd=root, capture_output=True, text=True,
    )
    folders = re.findall(r"runs in (\S+)", result.stdout)
    assert len(folders) == 1, result.stdout + result.stderr
    runs = sorted((root / folders[0] / bench).glob("tt*"))
    assert len(runs) == 1, f"{bench}: runs {runs}"
    return result, runs[0]


def sweep(path):
    """Columns of a wrdata file, by the names in its header."""
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape[1] == len(names)
    return dict(zip(names, data.T))


def box_ppm(scale, vref):
    return (vref.max() - vref.min()) / ((scale[-1] - scale[0]) * vref.mean()) * 1e6


def test_tc_agrees_with_its_sweep(root):
    result, run = simulate(root, CONFIG, "tc")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures((run / "run.log").read_text(), {"tc_ppm": 1, "vref_mean": 1, "im_ratio": 3})
    columns = sweep(run / "tc_sweep.txt")

    temperature, vref = columns["temp-sweep"], columns["v(vref)"]
    assert len(temperature) == 34 and temperature[0] == -40 and temperature[-1] == 125
    assert values["tc_ppm"] == pytest.approx(box_ppm(temperature, vref), rel=0.01)
    assert values["vref_mean"] == pytest.approx(vref.mean(), rel=0.01)
    current = columns["i(vibias)"] / 100e-9
    assert values["im_ratio"][1:] == pytest.approx([current.min(), current.max()], rel=0.01)
    assert current.min() < values["im_ratio"][0] < current.max()


def test_line_agrees_with_its_sweep(root):
    result, run = simulate(root, CONFIG, "line", "--samples", "0", "--at", "temp=27")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures((run / "run.log").read_text(), {"rl_ppm": 1, "im_ratio": 1})
    columns = sweep(run / "line_sweep.txt")

    supply, vref = columns["v-sweep"], columns["v(vref)"]
    assert len(supply) == 25 and supply[0] == pytest.approx(1.4) and supply[-1] == pytest.approx(2.0)
    assert values["rl_ppm"] == pytest.approx(box_ppm(supply, vref), rel=0.01)


@pytest.mark.parametrize("bench, figure", [("tc", "tc_ppm"), ("line", "rl_ppm")])
def test_bench_refuses_a_figure_it_cannot_compute(root, bench, figure):
    result, run = simulate(root, GROUNDED, bench)
    log = (run / "run.log").read_text()
    assert result.returncode != 0
    assert f"{figure} could not be computed" in log
    assert not re.search(rf"^{figure} =", log, re.MULTILINE)
    with pytest.raises(ValueError):
        figures(log, {figure: 1})


@pytest.mark.parametrize("text", [
    "",
    "tc_ppm = \n",
    "tc_ppm = 4.19e+01x\n",
    "tc_ppm = -NAN\n",
    "tc_ppm = INF\n",
    "tc_ppm 41.9\n",
    "tc_ppm = 41.9\ntc_ppm = 42.0\n",
])
def test_figures_refuses_a_missing_or_garbled_line(text):
    with pytest.raises(ValueError):
        figures(text, {"tc_ppm": 1})


def test_figures_reads_whole_lines():
    text = "No. of Data Rows : 34\ntc_ppm = 4.1918513981e+01\n mean tc_ppm = 3\n"
    assert figures(text, {"tc_ppm": 1}) == {"tc_ppm": pytest.approx(41.918513981)}
