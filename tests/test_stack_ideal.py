import re
import subprocess

import numpy as np
import pytest

# Hand figure for the fault mn4_w_halved: n (k/q) ln 2 with n = 1.4
SHIFT_HAND_UVK = 1.4 * 86.17 * np.log(2)


def figures(text):
    """The name = number lines that the deck echoes."""
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def run(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stack_ideal")
    result = subprocess.run(
        ["ngspice", "-b", str(root / "benches" / "stack_ideal.sp")],
        cwd=folder, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr[-2000:]
    sweep = np.loadtxt(folder / "stack_ideal_tc.txt")
    return figures(result.stdout), sweep


def test_box_tc_agrees_with_the_printed_sweep(run):
    values, sweep = run
    temperature, vref = sweep[:, 0], sweep[:, 1]
    assert temperature[0] == -40 and temperature[-1] == 125 and len(temperature) == 34
    mean = vref.mean()
    tc = (vref.max() - vref.min()) / ((temperature[-1] - temperature[0]) * mean) * 1e6
    assert values["vref_mean"] == pytest.approx(mean, rel=1e-4)
    assert values["tc_ppm"] == pytest.approx(tc, rel=1e-3)


def test_halved_mn4_moves_vref_as_the_hand_figure(run):
    values, _ = run
    assert 0.5 * SHIFT_HAND_UVK < values["shift_uvk_mn4_half"] < 1.5 * SHIFT_HAND_UVK
    assert values["tc_ppm_mn4_half"] > 60 > values["tc_ppm"]


def test_figures_reads_only_whole_lines():
    assert figures("tc_ppm = 29.8\nnoise tc = x\n a = 1\n") == {"tc_ppm": 29.8}
    with pytest.raises(ValueError):
        figures("tc_ppm = 2x9\n")
