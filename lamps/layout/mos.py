"""One nfet_01v8 or pfet_01v8 unit with its fingers, contacts and implants."""

from dataclasses import dataclass, field

from .tech import MAX_L, MIN_L, MIN_W, MODELS, RULES, Canvas, um

R = RULES


class SizeError(ValueError):
    pass


def snap(value):
    return um(value) / 1000.0


def check_size(model, w, l, fingers=1):
    """Refuse a unit outside the model bins of the kit."""
    if model not in MODELS:
        raise SizeError(f"unknown model {model!r}: expected one of {', '.join(MODELS)}")
    if not MIN_L <= l <= MAX_L:
        raise SizeError(f"{model} L = {l} um is outside the model bins ({MIN_L} to {MAX_L} um)")
    if w < MIN_W:
        raise SizeError(f"{model} W = {w} um per finger is below the model bins ({MIN_W} um)")
    if int(fingers) != fingers or fingers < 1:
        raise SizeError(f"{model} fingers = {fingers} must be a whole number of at least 1")
    for name, value in (("W", w), ("L", l)):
        if abs(snap(value) - value) > 1e-9:
            raise SizeError(f"{model} {name} = {value} um is off the 5 nm grid")


@dataclass
class Column:
    terminal: str
    x: float
    bottom: float
    top: float


@dataclass
class Unit:
    """A drawn unit: its cell, its extent and where its terminals are reached."""

    cell: object
    model: str
    w: float
    l: float
    fingers: int
    width: float
    columns: list = field(default_factory=list)
    gate_x: float = 0.0
    gate_top: float = 0.0
    gates: list = field(default_factory=list)


def spread(low, high, size, pitch):
    """Centres of as many squares of the size as fit from low to high at the pitch."""
    count = int((high - low - size) / pitch + 1e-9) + 1
    if count < 1:
        return []
    span = (count - 1) * pitch + size
    first = snap(low + (high - low - span) / 2)
    return [first + size / 2 + k * pitch for k in range(count)]


def draw_mos(layout, name, model, w, l, fingers=1):
    """Draw a unit with the lower left corner of its diffusion at the origin.

    Sources and drains alternate from the left, starting with a source, and
    every gate is strapped by one poly bar above the diffusion.
    """
    check_size(model, w, l, fingers)
    canvas = Canvas(layout, name)
    contact = R["contact"]
    half = contact / 2
    sd = snap(contact + 2 * R["licon_to_gate"])
    length = fingers * l + (fingers + 1) * sd

    # diffusion and implant
    canvas.rect("diff", 0, 0, length, w)
    grow = R["implant_enclose_diff"]
    implant = "nsdm" if model.startswith("nfet") else "psdm"
    canvas.rect(implant, -grow, -grow, length + grow, w + grow)
    if model.startswith("pfet"):
        well = R["nwell_enclose_diff"]
        canvas.rect("nwell", -well, -well, length + well, w + well)

    # gates, with the poly contacts further from p-diffusion, whose implant reaches out to them
    gap = R["poly_licon_to_diff"] if model.startswith("nfet") else R["poly_licon_to_pdiff"]
    bar_bottom = snap(w + gap - R["poly_enclose_licon"])
    bar_top = snap(bar_bottom + contact + 2 * R["poly_enclose_licon"])
    gates = []
    for index in range(fingers):
        left = snap(sd + index * (l + sd))
        canvas.rect("poly", left, -R["poly_endcap"], left + l, bar_bottom)
        gates.append((left, left + l))
    centre = snap((gates[0][0] + gates[-1][1]) / 2)
    least = contact + 2 * R["poly_enclose_licon"] + 2 * R["li_enclose_licon"]
    bar_left = min(gates[0][0], snap(centre - least / 2))
    bar_right = max(gates[-1][1], snap(centre + least / 2))
    canvas.rect("poly", bar_left, bar_bottom, bar_right, bar_top)

    # gate contacts
    licon_y = bar_bottom + R["poly_enclose_licon"]
    xs = spread(bar_left + R["poly_enclose_licon"], bar_right - R["poly_enclose_licon"], contact, R["licon_pitch"])
    for x in xs:
        canvas.rect("licon", x - half, licon_y, x + half, licon_y + contact)
    npc = R["npc_enclose_licon"]
    canvas.rect("npc", xs[0] - half - npc, licon_y - npc, xs[-1] + half + npc, licon_y + contact + npc)
    # li1 pieces are stretched past the contacts to clear the minimum li1 area of 0.0561 um2
    li_left = min(xs[0] - half - R["li_enclose_licon"], snap(centre - 0.18))
    li_right = max(xs[-1] + half + R["li_enclose_licon"], snap(centre + 0.18))
    canvas.rect("li1", li_left, licon_y, li_right, licon_y + contact)
    ms = spread(li_left, li_right, contact, R["mcon_pitch"])
    for x in ms:
        canvas.rect("mcon", x - half, licon_y, x + half, licon_y + contact)
    m1_bottom = licon_y - R["met1_enclose_mcon"]
    m1_top = licon_y + contact + R["met1_enclose_mcon"]
    canvas.rect("met1", ms[0] - half - R["met1_enclose_mcon_end"], m1_bottom,
                ms[-1] + half + R["met1_enclose_mcon_end"], m1_top)

    # source and drain columns
    columns = []
    sd_top = snap(m1_bottom - R["met1_space"])
    ys = spread(R["diff_enclose_licon"], w - R["diff_enclose_licon"], contact, R["licon_pitch"])
    li_bottom = ys[0] - half - R["li_enclose_licon"] - 0.03
    li_top = ys[-1] + half + R["li_enclose_licon"]
    for index in range(fingers + 1):
        x = snap(sd / 2 + index * (l + sd))
        for y in ys:
            canvas.rect("licon", x - half, y - half, x + half, y + half)
        canvas.rect("li1", x - half, li_bottom, x + half, li_top)
        mcon_top = min(li_top, sd_top - R["met1_enclose_mcon_end"])
        mys = spread(li_bottom, mcon_top, contact, R["mcon_pitch"])
        for y in mys:
            canvas.rect("mcon", x - half, y - half, x + half, y + half)
        bottom = mys[0] - half - R["met1_enclose_mcon_end"]
        top = mys[-1] + half + R["met1_enclose_mcon_end"]
        canvas.rect("met1", x - half - R["met1_enclose_mcon"], bottom, x + half + R["met1_enclose_mcon"], top)
        columns.append(Column("S" if index % 2 == 0 else "D", x, bottom, top))

    return Unit(canvas.cell, model, w, l, fingers, length, columns, centre, m1_top, gates)
