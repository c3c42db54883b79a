"""A corner of the kit's model library, with each primitive cut to the bins that a netlist's sizes fall in."""

import re
from dataclasses import dataclass, field
from pathlib import Path

# Sizes in a netlist are in um, since models_global.spice of the kit sets scale=1.0u
SCALE = 1e-6

# A size this close to a bin edge, relative to the edge, counts as on it. Sizes lie on a 5 nm grid,
# so a size outside a bin never comes this close.
EDGE = 1e-9

# The corner takes the continuous models of the kit. The legacy discrete models that its section
# also includes (RF devices, vpp capacitors, SONOS and SRAM cells) are left out, since no
# primitive of ours comes from them and they take most of the time of a load.
CONTINUOUS = "continuous"

PREFIX = "sky130_fd_pr__"
RANGES = ("lmin", "lmax", "wmin", "wmax")
BIN = re.compile(r"^(.+)\.(\d+)$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


class KitError(ValueError):
    pass


def number(text, where):
    """A SPICE number, with its scale suffix and any unit letters after it."""
    found = NUMBER.match(text.strip())
    if not found:
        raise KitError(f"{where}: {text!r} is not a number")
    value, letters = float(found.group(1)), found.group(2).lower()
    for suffix, factor in SUFFIXES:
        if letters.startswith(suffix):
            return value * factor
    return value


def cards(text, where):
    """Cards of SPICE text as (line number, lines), each line with its continuations; comments left out."""
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise KitError(f"{where}:{index}: a continuation line with no card before it")
            found[-1][1].append(line)
        else:
            found.append((index, [line]))
    return found


def words(lines):
    """The words of a card, with name = value written as one word name=value."""
    text = " ".join(line.strip().lstrip("+") for line in lines)
    return re.sub(r"\s*=\s*", "=", text).split()


def settings(parts):
    """The name=value words of a card by lower-case name."""
    found = {}
    for word in parts:
        name, equals, value = word.partition("=")
        if equals:
            found[name.lower()] = value
    return found


def holds(low, high, size):
    """Whether a bin's range holds a size, either edge counted in.

    A size on an edge keeps the bins on both sides of it, and ngspice picks between them by its own
    rule, as it would among all the bins of the kit.
    """
    return low * (1 - EDGE) <= size <= high * (1 + EDGE)


@dataclass(frozen=True)
class Bin:
    number: int
    length: tuple
    width: tuple


@dataclass
class Primitive:
    """One subcircuit of the kit, kept as its cards, with the bin of each binned model card by card index."""

    name: str
    path: Path
    line: int
    cards: list
    bins: dict = field(default_factory=dict)

    def cut(self, name, kept):
        """The subcircuit under a new name with only the bins of the card indices kept."""
        lines = []
        for index, (_, card) in enumerate(self.cards):
            if index in self.bins and index not in kept:
                continue
            lines += card
        lines[0] = re.sub(r"^(\s*\.subckt\s+)\S+", lambda found: found.group(1) + name, lines[0], flags=re.IGNORECASE)
        lines[-1] = f".ends {name}"
        return lines


def read_bins(primitive):
    """The bins of a primitive's model cards named base.number; refuses one without its four ranges."""
    bins = {}
    for index, (line, lines) in enumerate(primitive.cards):
        card = words(lines)
        if card[0].lower() != ".model" or len(card) < 2:
            continue
        named = BIN.match(card[1])
        if not named:
            continue
        where = f"{primitive.path}:{line}: {card[1]}"
        values = settings(card[2:])
        missing = [name for name in RANGES if name not in values]
        if missing:
            raise KitError(f"{where} is a bin of {named.group(1)} without {', '.join(missing)}")
        lmin, lmax, wmin, wmax = (number(values[name], f"{where} {name}") for name in RANGES)
        if not (0 < lmin < lmax and 0 < wmin < wmax):
            raise KitError(f"{where} has no range of sizes: L {lmin:g} to {lmax:g} m, W {wmin:g} to {wmax:g} m")
        bins[index] = Bin(int(named.group(2)), (lmin, lmax), (wmin, wmax))
    return bins


def subckts(path):
    """The subcircuits of a model file by lower-case name; refuses one left open or nested."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no model file {path}: is the kit installed under PDK_ROOT?")
    found = {}
    current = None
    for line, lines in cards(path.read_text(errors="replace"), path):
        card = words(lines)
        keyword = card[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise KitError(f"{path}:{line}: .subckt inside {current.name}, which has no .ends before it")
            if len(card) < 2:
                raise KitError(f"{path}:{line}: .subckt without a name")
            current = Primitive(card[1], path, line, [(line, lines)])
        elif current is not None:
            current.cards.append((line, lines))
            if keyword == ".ends":
                if current.name.lower() in found:
                    raise KitError(f"{path}:{current.line}: {current.name} is defined twice")
                current.bins = read_bins(current)
                found[current.name.lower()] = current
                current = None
        elif keyword == ".ends":
            raise KitError(f"{path}:{line}: .ends without a .subckt")
    if current is not None:
        raise KitError(f"{path}:{current.line}: {current.name} has no .ends")
    return found


@dataclass
class Section:
    """One corner of the library: what a deck takes in place, and the primitives it may cut."""

    corner: str
    lines: list
    primitives: dict


class Kit:
    """The model library of the kit, with each model file read once."""

    def __init__(self, library):
        self.library = Path(library)
        if not self.library.is_file():
            raise KitError(f"no model library {self.library}: is the kit installed under PDK_ROOT?")
        self.files = {}
        self.sections = {}

    def read(self, path):
        if path not in self.files:
            self.files[path] = subckts(path)
        return self.files[path]

    def section(self, corner):
        """The corner's section of the library, its continuous models read.

        The parameters of the section and the files that define no subcircuit stay as they are.
        The files that define subcircuits give their primitives, and the rest of them, model
        cards and parameters outside any subcircuit, is left out.
        """
        if corner in self.sections:
            return self.sections[corner]
        text = self.library.read_text(errors="replace")
        start = re.search(rf"^\s*\.lib\s+{re.escape(corner)}\s*$", text, re.MULTILINE | re.IGNORECASE)
        end = re.search(rf"^\s*\.endl\s+{re.escape(corner)}\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not start or not end or end.start() < start.end():
            raise KitError(f"{self.library} has no section {corner} from .lib {corner} to .endl {corner}")
        offset = text.count("\n", 0, start.end())
        lines = []
        primitives = {}
        for line, card in cards(text[start.end():end.start()], self.library):
            where = f"{self.library}:{offset + line}"
            parts = words(card)
            keyword = parts[0].lower()
            if keyword == ".lib":
                raise KitError(f"{where}: a .lib call inside the section {corner} is not followed")
            if keyword not in (".include", ".inc"):
                lines += card
                continue
            if len(parts) != 2:
                raise KitError(f"{where}: .include takes one file")
            name = parts[1].strip("'\"")
            if Path(name).parts[0] != CONTINUOUS:
                continue
            path = self.library.parent / name
            found = self.read(path)
            if not found:
                lines.append(f".include {path}")
                continue
            for key, primitive in found.items():
                if key in primitives:
                    raise KitError(f"{path}:{primitive.line}: {primitive.name} is defined in {primitives[key].path} as well")
                primitives[key] = primitive
        self.sections[corner] = Section(corner, lines, primitives)
        return self.sections[corner]


class Cut:
    """The models of one corner for one netlist: the corner's parameters, and each primitive that the
    netlist names cut to the bins that its instances' sizes fall in."""

    def __init__(self, section):
        self.section = section
        self.subckts = {}

    def netlist(self, text, where="netlist"):
        """The netlist with each instance of a binned primitive naming its cut subcircuit."""
        lines = []
        for line in text.splitlines():
            if line.lstrip().startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
                lines[-1] += " " + line.lstrip()[1:].strip()
            else:
                lines.append(line)
        return "\n".join(self.instance(line, where) for line in lines) + "\n"

    def instance(self, line, where):
        parts = words([line])
        if not parts or parts[0][0] not in "xX":
            return line
        first = next((index for index, word in enumerate(parts) if "=" in word), len(parts))
        name = parts[first - 1]
        primitive = self.section.primitives.get(name.lower())
        if primitive is None:
            if name.lower().startswith(PREFIX):
                raise KitError(f"{where}: {parts[0]} names {name}, which the continuous models of the kit "
                               f"at {self.section.corner} do not define")
            return line
        bins = primitive.bins
        if not bins:
            if primitive.name.lower() not in self.subckts:
                self.subckts[primitive.name.lower()] = primitive.cut(primitive.name, ())
            return line
        values = settings(parts[first:])
        length = size(values, "l", f"{where}: {parts[0]}")
        width = size(values, "w", f"{where}: {parts[0]}")
        fingers = size(values, "nf", f"{where}: {parts[0]}", 1) if "nf" in values else 1

        # ngspice bins by the whole width or by the width of a finger, by the option wnflag
        kept = [index for index, found in bins.items()
                if holds(*found.length, length)
                and (holds(*found.width, width) or holds(*found.width, width / fingers))]
        if not kept:
            raise KitError(f"{where}: {parts[0]} has L = {length / SCALE:g} um and W = {width / SCALE:g} um, "
                           f"which no bin of {primitive.name} holds")
        name = f"{primitive.name}__" + "_".join(str(bins[index].number) for index in kept)
        if name.lower() not in self.subckts:
            self.subckts[name.lower()] = primitive.cut(name, kept)
        parts[first - 1] = name
        return " ".join(parts)

    def models(self):
        lines = [f"* {self.section.corner} of the kit, its primitives cut to the bins of one netlist"]
        lines += self.section.lines
        for subckt in self.subckts.values():
            lines += subckt
        return "\n".join(lines) + "\n"


def size(values, name, where, scale=SCALE):
    if name not in values:
        raise KitError(f"{where} gives no {name}, so its bins cannot be picked")
    return number(values[name], f"{where} {name}") * scale
