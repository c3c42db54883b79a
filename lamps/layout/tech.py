"""SKY130 drawing layers and the design rules that the generators keep."""

import klayout.db as db

DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "li1_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
}

# Rules in um, at or a little above the kit's values
RULES = {
    "diff_space": 0.27,
    "poly_endcap": 0.13,
    "contact": 0.17,
    "licon_pitch": 0.34,
    "licon_to_gate": 0.06,
    "diff_enclose_licon": 0.06,
    "poly_enclose_licon": 0.08,
    "poly_licon_to_diff": 0.19,
    "poly_licon_to_pdiff": 0.235,
    "npc_enclose_licon": 0.10,
    "tap_enclose_licon": 0.12,
    "li_enclose_licon": 0.08,
    "mcon_pitch": 0.36,
    "met1_enclose_mcon": 0.03,
    "met1_enclose_mcon_end": 0.06,
    "met1_space": 0.14,
    "via": 0.15,
    "met_enclose_via": 0.085,
    "implant_enclose_diff": 0.125,
    "nwell_enclose_diff": 0.18,
}

# Model bins of nfet_01v8 and pfet_01v8
MIN_L = 0.15
MAX_L = 20.0
MIN_W = 0.42

MODELS = ("nfet_01v8", "pfet_01v8")

# MIM capacitors and their least side (capm.1)
CAPACITORS = {"cap_mim_m3_1": 1.0}


def um(value):
    """Length in um to database units, snapped to the 5 nm grid."""
    return int(round(value / 0.005)) * 5


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


class Canvas:
    """A cell with its layers looked up by name."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(um(x), um(y))))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout
