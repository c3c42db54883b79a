import os
import subprocess

import numpy as np
import pytest

DECK = "tests/cases/unit_mismatch.sp"
NAMES = ("vgs_unit", "vgs_with_mult", "vgs_without_mult")


def simulate(root, kit, folder):
    return subprocess.run(
        ["ngspice", "-b", str(root / DECK)],
        cwd=folder, env=dict(os.environ, PDK_ROOT=str(kit)), capture_output=True, text=True,
    )


def draws(text):
    """One row per seed of the deck's output, each with the seed and every Vgs."""
    rows = []
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name == "seed":
            rows.append({"seed": int(value)})
        elif name in NAMES:
            rows[-1][name] = float(value)
    for row in rows:
        missing = [name for name in NAMES if name not in row]
        if missing:
            raise ValueError(f"seed {row['seed']} has no {', '.join(missing)}")
    return rows


def sigmas(rows):
    table = np.array([[row[name] for name in NAMES] for row in rows])
    return dict(zip(NAMES, table.std(axis=0, ddof=1)))


@pytest.fixture(scope="module")
def rows(root, tmp_path_factory):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    result = simulate(root, kit, tmp_path_factory.mktemp("unit_mismatch"))
    assert result.returncode == 0, result.stderr[-2000:]
    return draws(result.stdout)


def test_every_seed_is_drawn_and_the_first_again(rows):
    assert [row["seed"] for row in rows] == list(range(1, len(rows))) + [1]
    assert rows[-1] == rows[0]
    assert rows[1]["vgs_unit"] != rows[0]["vgs_unit"]


# The deck's seed count puts the spread of each ratio of sample sigmas near 5 %,
# so each window lies over three spreads from its expected ratio of 2 or 1.
def test_mult_halves_the_spread_of_four_units(rows):
    sigma = sigmas(rows[:-1])
    assert 1.7 < sigma["vgs_unit"] / sigma["vgs_with_mult"] < 2.3


def test_four_units_without_mult_spread_as_one(rows):
    sigma = sigmas(rows[:-1])
    assert 0.8 < sigma["vgs_unit"] / sigma["vgs_without_mult"] < 1.25


def test_a_missing_kit_fails_the_run(root, tmp_path):
    result = simulate(root, tmp_path / "nokit", tmp_path)
    assert result.returncode != 0 and "library file" in result.stderr
    assert draws(result.stdout) == []


def test_draws_refuse_a_garbled_value():
    with pytest.raises(ValueError):
        draws("seed = 1\nvgs_unit = 0.51x\nvgs_with_mult = 0.51\nvgs_without_mult = 0.51\n")


def test_draws_refuse_a_missing_line():
    with pytest.raises(ValueError, match="vgs_with_mult"):
        draws("seed = 1\nvgs_unit = 0.51\nvgs_without_mult = 0.51\n")
