"""A row of units inside its tap ring, strapped to labelled met2 tracks."""

from .array import PAD, TRACK_WIDTH, Spec, draw_row, strap, via_stack
from .mos import snap
from .ring import WIDTH, draw_ring
from .tech import Canvas, new_layout

MARGIN = 0.6


def row_cell(name, devices, order, nets, ports, tie):
    """Draw one row cell. The tie net holds the dummies and the ring.

    A row of nfets sits in a p-tap ring and a row of pfets in an n-tap ring.
    Returns the layout, the cell and the row.
    """
    layout = new_layout()
    canvas = Canvas(layout, name)
    specs = {key: Spec(d.model, d.w, d.l, d.fingers) for key, d in devices.items() if key in order}
    row = draw_row(canvas, specs, order, dummy=specs[order[0]])
    tracks = strap(canvas, row, nets, tie=tie, track_order=list(ports))

    # ring and its joins to the tie tracks
    bbox = canvas.cell.bbox()
    dbu = layout.dbu
    inner = (snap(bbox.left * dbu - MARGIN), snap(bbox.bottom * dbu - MARGIN),
             snap(bbox.right * dbu + MARGIN), snap(bbox.top * dbu + MARGIN))
    kind = "ptap" if specs[order[0]].model.startswith("nfet") else "ntap"
    draw_ring(canvas, *inner, kind=kind)
    x = snap(inner[0] - WIDTH / 2)
    for y, left, right in tracks[tie]:
        canvas.rect("met2", x - PAD / 2, y - TRACK_WIDTH / 2, left, y + TRACK_WIDTH / 2)
        via_stack(canvas, x, y)

    # port labels
    for net in ports:
        y, left, right = tracks[net][0]
        canvas.label("met2_label", net, snap((left + right) / 2), y)
    return layout, canvas.cell, row
