"""Figures and score of one sized design, printed as tables."""

from pathlib import Path

from ..design import sized
from ..design import space as spaces
from ..tables import table
from . import pool

WORST = ("tc_ppm", "rl_ppm", "idd_ua", "vref_least", "vref_greatest", "im_least", "im_greatest", "region")


def corner_rows(result, columns):
    rows = [["corner"] + [heading for heading, _, _ in columns]]
    for corner, figures in result.corners.items():
        rows.append([corner] + [form.format(figures[name]) for _, name, form in columns])
    return rows


def text(result, columns, timeouts=0):
    lines = []
    if result.corners:
        lines += [table(corner_rows(result, columns)), ""]
    lines.append(f"area_um2 = {result.area_um2:.0f}")
    if result.failed:
        lines.append(f"failed at stage {result.stage}: {result.reason}")
    else:
        worst = result.worst
        lines.append("worst: " + ", ".join(f"{name} = {worst[name].value:.4g} ({worst[name].corner})" for name in WORST))
        lines.append("terms: " + ", ".join(f"{name} = {value:.4g}" for name, value in result.terms.items()))
    lines.append(f"score = {result.score:.6g}")
    lines.append(f"time-outs = {timeouts}")
    return "\n".join(lines)


def score(sized_path, circuit, corners, workers, folder):
    """Print the figures at every corner and the score; exit 1 for a candidate that failed."""
    sized_path = Path(sized_path)
    circuit = Path(circuit) if circuit else sized_path.parent
    space = spaces.load(circuit / "space.toml")
    x = space.to_unit(space.values_of(sized.load(sized_path, list(space.devices))))
    with pool.Fitness(circuit, corners, workers, folder) as scorer:
        result = scorer.evaluate([x])[0]
        timeouts = scorer.timeouts
    print(text(result, scorer.block.columns, timeouts))
    return 1 if result.failed else 0
