"""A row of units in a given order, with a dummy at each end and straps to net tracks."""

from dataclasses import dataclass

import klayout.db as db

from .mos import draw_mos, snap
from .tech import RULES, um

DUMMY = "dummy"
PAD = RULES["via"] + 2 * RULES["met_enclose_via"]
TRACK_WIDTH = PAD
TRACK_PITCH = 0.60
STUB = 0.23


@dataclass
class Spec:
    model: str
    w: float
    l: float
    fingers: int = 1


@dataclass
class Placement:
    device: str
    x: float
    unit: object


@dataclass
class Row:
    placements: list
    left: float
    right: float
    top: float
    bottom: float

    def units_of(self, device):
        return [p for p in self.placements if p.device == device]


def draw_row(canvas, specs, order, dummy):
    """Place one unit of each entry of order, left to right, between two dummies.

    specs maps each device to its Spec, and one device may differ from the
    others in width. Units of equal size share one cell.
    """
    gap = RULES["diff_space"]
    cells = {}

    def unit_for(spec):
        key = (spec.model, spec.w, spec.l, spec.fingers)
        if key not in cells:
            name = f"{spec.model}_w{um(spec.w)}_l{um(spec.l)}_f{spec.fingers}"
            cells[key] = draw_mos(canvas.layout, name, spec.model, spec.w, spec.l, spec.fingers)
        return cells[key]

    models = {spec.model for spec in specs.values()} | {dummy.model}
    if len(models) != 1:
        raise ValueError(f"a row holds one kind of device, not {', '.join(sorted(models))}")
    missing = [device for device in order if device not in specs]
    if missing:
        raise KeyError(f"the order names devices with no size: {', '.join(sorted(set(missing)))}")
    placements = []
    x = 0.0
    for device in [DUMMY] + list(order) + [DUMMY]:
        unit = unit_for(dummy if device == DUMMY else specs[device])
        canvas.cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(um(x), 0)))
        placements.append(Placement(device, x, unit))
        x = snap(x + unit.width + gap)
    right = placements[-1].x + placements[-1].unit.width
    top = max(p.unit.gate_top for p in placements)

    # one implant over the row, so that no slit is left between units
    grow = RULES["implant_enclose_diff"]
    height = max(p.unit.w for p in placements)
    implant = "nsdm" if dummy.model.startswith("nfet") else "psdm"
    canvas.rect(implant, -grow, -grow, right + grow, height + grow)
    if dummy.model.startswith("pfet"):
        well = RULES["nwell_enclose_diff"]
        canvas.rect("nwell", -well, -well, right + well, height + well)
    return Row(placements, 0.0, right, top, -RULES["poly_endcap"])


def via_stack(canvas, x, y):
    """A via1 with its met1 pad, centred on x and y; the met2 track covers it from above."""
    half = RULES["via"] / 2
    canvas.rect("via", x - half, y - half, x + half, y + half)
    canvas.rect("met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def strap(canvas, row, nets, tie, track_order=None):
    """Join every terminal of the row to one met2 track of its net.

    Gates go to tracks above the row and sources and drains to tracks below.
    A net with tracks on both sides is joined at the left end by a met1 bar.
    The tie net, the dummies' net, is left for the caller to join to its ring.
    Returns the tracks as net to list of (y, left, right).
    """
    def terminals_of(place):
        if place.device == DUMMY:
            return {"G": tie, "S": tie, "D": tie}
        if place.device not in nets:
            raise KeyError(f"no nets for device {place.device}")
        return nets[place.device]

    top_nets, bottom_nets = [], []
    for place in row.placements:
        terminals = terminals_of(place)
        if terminals["G"] not in top_nets:
            top_nets.append(terminals["G"])
        for column in place.unit.columns:
            if terminals[column.terminal] not in bottom_nets:
                bottom_nets.append(terminals[column.terminal])
    if track_order:
        top_nets.sort(key=track_order.index)
        bottom_nets.sort(key=track_order.index)

    top_base = snap(row.top + TRACK_PITCH)
    bottom_base = snap(row.bottom - TRACK_PITCH)
    top_y = {net: snap(top_base + k * TRACK_PITCH) for k, net in enumerate(top_nets)}
    bottom_y = {net: snap(bottom_base - k * TRACK_PITCH) for k, net in enumerate(bottom_nets)}

    pads = {}
    for place in row.placements:
        unit = place.unit
        terminals = terminals_of(place)

        # gate stub up
        x = snap(place.x + unit.gate_x)
        y = top_y[terminals["G"]]
        canvas.rect("met1", x - STUB / 2, unit.gate_top - STUB, x + STUB / 2, y)
        via_stack(canvas, x, y)
        pads.setdefault(("top", terminals["G"]), []).append(x)

        # source and drain stubs down
        for column in unit.columns:
            x = snap(place.x + column.x)
            net = terminals[column.terminal]
            y = bottom_y[net]
            canvas.rect("met1", x - STUB / 2, y, x + STUB / 2, column.top)
            via_stack(canvas, x, y)
            pads.setdefault(("bottom", net), []).append(x)

    # merge pads closer than the met1 space
    for (side, net), xs in pads.items():
        y = (top_y if side == "top" else bottom_y)[net]
        xs = sorted(xs)
        for a, b in zip(xs, xs[1:]):
            if b - a - PAD < RULES["met1_space"] + 1e-9:
                canvas.rect("met1", a, y - PAD / 2, b, y + PAD / 2)

    # left bars for nets on both sides
    both = [net for net in top_nets if net in bottom_nets and net != tie]
    left_end = {}
    for k, net in enumerate(both):
        x = snap(row.left - TRACK_PITCH * (k + 1))
        canvas.rect("met1", x - PAD / 2, bottom_y[net], x + PAD / 2, top_y[net])
        via_stack(canvas, x, bottom_y[net])
        via_stack(canvas, x, top_y[net])
        left_end[net] = x - PAD / 2

    tracks = {}
    start = snap(row.left - TRACK_PITCH / 2)
    end = snap(row.right + TRACK_PITCH / 2)
    for side_y in (top_y, bottom_y):
        for net, y in side_y.items():
            left = min(left_end.get(net, start), start)
            canvas.rect("met2", left, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)
            tracks.setdefault(net, []).append((y, left, end))
    return tracks
