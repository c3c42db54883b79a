import klayout.db as db

from lamps.layout.ring import draw_ring, inside, is_closed
from lamps.layout.tech import LAYERS, Canvas, new_layout


def ring(kind="ptap"):
    canvas = Canvas(new_layout(), "ring")
    draw_ring(canvas, 0, 0, 10, 5, kind=kind)
    return canvas


def test_ring_is_closed():
    for kind in ("ptap", "ntap"):
        assert is_closed(ring(kind).cell)


def test_planted_gap_opens_the_ring():
    canvas = ring()
    layer = canvas.layout.layer(*LAYERS["tap"])
    tap = db.Region(canvas.cell.shapes(layer)).merged()
    gap = db.Region(db.Box(4000, -1000, 4300, 0))
    canvas.cell.shapes(layer).clear()
    canvas.cell.shapes(layer).insert(tap - gap)
    assert not is_closed(canvas.cell)
    assert inside(canvas.cell).is_empty()


def test_inside_is_the_hole():
    assert inside(ring().cell).area() == 10000 * 5000


def test_no_tap_is_no_ring():
    canvas = Canvas(new_layout(), "empty")
    assert not is_closed(canvas.cell)
