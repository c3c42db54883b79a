"""Closed tap rings: p-tap on VSS around nfets, n-tap in the n-well on VDD around pfets."""

import klayout.db as db

from .mos import snap
from .tech import LAYERS, RULES

WIDTH = 0.41
# Contacts of the upright sides start this far past the inner corner, clear of the others
CORNER = 0.1


def draw_ring(canvas, left, bottom, right, top, kind="ptap"):
    """Draw a ring whose inner edge is the given box. Returns its outer box.

    The tap, li1 and met1 run all round, with contacts along each side.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind!r}: expected ptap or ntap")
    w = WIDTH
    outer = (snap(left - w), snap(bottom - w), snap(right + w), snap(top + w))
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    grow = RULES["implant_enclose_diff"]
    implant = "psdm" if kind == "ptap" else "nsdm"
    for layer in ("tap", "li1", "met1"):
        for side in sides:
            canvas.rect(layer, *side)
    canvas.rect(implant, outer[0] - grow, outer[1] - grow, outer[2] + grow, bottom + grow)
    canvas.rect(implant, outer[0] - grow, top - grow, outer[2] + grow, outer[3] + grow)
    canvas.rect(implant, outer[0] - grow, bottom, left + grow, top)
    canvas.rect(implant, right - grow, bottom, outer[2] + grow, top)
    if kind == "ntap":
        well = RULES["nwell_enclose_diff"]
        canvas.rect("nwell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    # contacts along each side, clear of the corners
    half = RULES["contact"] / 2
    edge = RULES["tap_enclose_licon"]
    for layer, pitch in (("licon", RULES["licon_pitch"]), ("mcon", RULES["mcon_pitch"])):
        for y in (snap(bottom - w / 2), snap(top + w / 2)):
            x = outer[0] + edge + half
            while x + half <= outer[2] - edge + 1e-9:
                canvas.rect(layer, x - half, y - half, x + half, y + half)
                x = snap(x + pitch)
        for x in (snap(left - w / 2), snap(right + w / 2)):
            y = snap(bottom + CORNER + half)
            while y + half <= top - CORNER + 1e-9:
                canvas.rect(layer, x - half, y - half, x + half, y + half)
                y = snap(y + pitch)
    return outer


def ring_polygon(cell, layer=LAYERS["tap"]):
    """The cell's tap as one polygon with one hole, or None where it is anything else."""
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return None
    polygons = list(db.Region(cell.begin_shapes_rec(index)).merged().each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return None
    return polygons[0]


def is_closed(cell, layer=LAYERS["tap"]):
    """True when the tap of the cell forms one closed ring."""
    return ring_polygon(cell, layer) is not None


def inside(cell, layer=LAYERS["tap"]):
    """The region inside the cell's tap ring, empty where there is no closed ring."""
    polygon = ring_polygon(cell, layer)
    if polygon is None:
        return db.Region()
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))
