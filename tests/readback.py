"""Gates read back from a written GDS."""

import klayout.db as db

from lamps.layout.tech import LAYERS


def read_gates(path):
    """Gate rectangles of a GDS, as (x centre, W, L) in um, with W across the row's height."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    gates = []
    for polygon in (poly & diff).merged().each():
        box = polygon.bbox()
        gates.append((box.center().x / 1000, box.height() / 1000, box.width() / 1000))
    return layout, top, sorted(gates)


def owner(row, x):
    for place in row.placements:
        if place.x <= x <= place.x + place.unit.width:
            return place.device
    raise AssertionError(f"no unit at x = {x}")


def gate_area(gates, row):
    area = {}
    for x, w, l in gates:
        device = owner(row, x)
        area[device] = area.get(device, 0.0) + w * l
    return area
