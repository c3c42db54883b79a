import klayout.db as db
import pytest

from lamps.layout.array import DUMMY, Spec, draw_row, strap
from lamps.layout.tech import LAYERS, Canvas, new_layout


def gate_widths(canvas, row):
    """The drawn W of each placed unit, read back as the height of poly over diffusion."""
    layout = canvas.layout
    poly = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    diff = db.Region(canvas.cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    gates = (poly & diff).merged()
    widths = []
    for place in row.placements:
        span = db.Box(round(place.x * 1000), -10**6, round((place.x + place.unit.width) * 1000), 10**6)
        inside = gates & db.Region(span)
        widths.append(round(inside.bbox().height() / 1000, 3))
    return widths


def build(order, a=1.0, b=1.0):
    canvas = Canvas(new_layout(), "row")
    specs = {"A": Spec("nfet_01v8", a, 1.0), "B": Spec("nfet_01v8", b, 1.0)}
    row = draw_row(canvas, specs, order, dummy=specs["A"])
    return canvas, row


def test_dummy_at_each_end_and_units_in_order():
    canvas, row = build(["A", "B", "B", "A"])
    assert [p.device for p in row.placements] == [DUMMY, "A", "B", "B", "A", DUMMY]
    xs = [p.x for p in row.placements]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_one_device_of_another_width(order):
    canvas, row = build(order, a=2.0, b=1.0)
    expected = [2.0] + [2.0 if device == "A" else 1.0 for device in order] + [2.0]
    assert gate_widths(canvas, row) == expected


def test_order_with_an_unsized_device_fails():
    with pytest.raises(KeyError, match="C"):
        build(["A", "C"])


def test_mixed_kinds_in_one_row_fail():
    canvas = Canvas(new_layout(), "row")
    specs = {"A": Spec("nfet_01v8", 1.0, 1.0), "B": Spec("pfet_01v8", 1.0, 1.0)}
    with pytest.raises(ValueError, match="one kind"):
        draw_row(canvas, specs, ["A", "B"], dummy=specs["A"])


def test_dummies_tie_to_the_tie_net():
    canvas, row = build(["A", "B"])
    tracks = strap(canvas, row, {"A": {"G": "g", "S": "s", "D": "d"}, "B": {"G": "g", "S": "s", "D": "d"}}, tie="VSS")
    assert set(tracks) == {"g", "s", "d", "VSS"}
    assert len(tracks["VSS"]) == 2
