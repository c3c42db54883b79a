"""Decks of the fitness, one for each candidate and corner, and the measurement, rendered by Jinja2."""

import os
from pathlib import Path

import jinja2

from ..design import netlist, sized
from . import kit

KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPLATES = ("block.sp.j2", "fitness.sp.j2", "measure.j2")

# ngspice's own counts decide whether a candidate converges: Newton at the operating point
# (itl1) and at each point of a sweep (itl2), then gmin stepping and source stepping.
LIMITS = "itl1=100 itl2=50 gminsteps=1 srcsteps=1"

# Read by ngspice from its working folder in batch and pipe mode alike. optran keeps Newton, gmin
# and source stepping on and turns the transient operating point off: no count bounds it, it took
# up to 38 s a candidate, and it can settle on a point that is not the DC solution.
SPICEINIT = """\
set ng_nomodcheck
set num_threads=1
set numdgt=10
optran 1 1 1 0 0 0
"""


class DeckError(ValueError):
    pass


def models(name=KIT):
    """The combined model library of the kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the model library cannot be found")
    path = Path(root) / name / LIBRARY
    if not path.is_file():
        raise DeckError(f"no model library {path}: is the kit {name} installed under PDK_ROOT?")
    return path


def check_corners(corners):
    """The corners as a tuple, refusing an empty set or a corner the kit lacks."""
    corners = tuple(corners)
    for corner in corners:
        if corner not in CORNERS:
            raise DeckError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    if not corners:
        raise DeckError("no corner to simulate at")
    return corners


def environment(folder):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def devices(sizes):
    """Expanded sizes of a candidate as the devices of a sized design."""
    return {
        name: sized.Device(name, entry["model"], entry["w"], entry["l"], entry["units"], 1, entry["stack"])
        for name, entry in sizes.items()
    }


class Decks:
    """Renders the decks of one block from its folder of templates.

    The context holds what the block's fitness and measure templates need beside the corner,
    the models and the netlist: sweeps, windows and the paths of the devices it reads.
    """

    def __init__(self, circuit, context):
        self.circuit = Path(circuit)
        self.context = dict(context)
        self.kit = None
        self.folders = set()
        for name in TEMPLATES:
            if not (self.circuit / name).is_file():
                raise DeckError(f"{self.circuit}: no template {name}")
        self.templates = environment(self.circuit)

    def library(self, corner):
        """The kit's models at a corner, read on first use and kept."""
        check_corners([corner])
        if self.kit is None:
            self.kit = kit.Kit(models())
        return self.kit.section(corner)

    def corner(self, corner, block, library):
        check_corners([corner])
        text = self.templates.get_template("fitness.sp.j2").render(
            self.context, corner=corner, library=library, block=block, limits=LIMITS
        )
        if LIMITS not in text:
            raise DeckError(f"{self.circuit / 'fitness.sp.j2'} does not set the iteration limits {{{{ limits }}}}")
        return text

    def measure(self):
        """Commands that print the raw figures of the circuit loaded."""
        return self.templates.get_template("measure.j2").render(self.context)

    def write_candidate(self, folder, corner, sizes):
        """A worker's deck of one candidate at one corner, with literal sizes and the kit's primitives
        cut to their bins; returns the deck, which replaces the one the corner's session last loaded."""
        folder = Path(folder)
        if folder.resolve() not in self.folders:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            self.folders.add(folder.resolve())
        cut = kit.Cut(self.library(corner))
        block = netlist.render_devices(self.circuit / "block.sp.j2", devices(sizes), "the sizes of a candidate")
        names = {"block": f"{corner}.block.spice", "models": f"{corner}.models.spice", "deck": f"{corner}.sp"}
        texts = {
            "block": cut.netlist(block, names["block"]),
            "deck": cut.netlist(self.corner(corner, names["block"], f".include {names['models']}"), names["deck"]),
        }
        texts["models"] = cut.models()

        # ext4 flushes a file that is cut short and written again, which takes milliseconds, so
        # each file is removed and written anew.
        for part in ("block", "models", "deck"):
            (folder / names[part]).unlink(missing_ok=True)
            (folder / names[part]).write_text(texts[part])
        return folder / names["deck"]

    def write_batch(self, folder, corner, sized_path, name):
        """A deck on the whole model library that sizes the block from its own sized design and
        measures it in one batch run."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        block = folder / f"{name}.block.spice"
        block.write_text(netlist.render(self.circuit / "block.sp.j2", sized_path))
        text = self.corner(corner, block.name, f".lib {models()} {corner}").removesuffix(".end\n")
        text += ".control\n" + self.measure() + "quit\n.endc\n.end\n"
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        return deck
