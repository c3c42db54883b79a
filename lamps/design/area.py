"""Footprint of a block from its expanded sizes, before it is laid out."""

from collections.abc import Mapping

from ..layout.mos import check_size, snap
from ..layout.tech import CAPACITORS, RULES
from . import sized

R = RULES

FIELDS = ("model", "w", "l", "units", "stack")

# Enclosure of the MIM plate by its met3 bottom plate (capm.3)
PLATE_ENCLOSURE = 0.14

# The ueno_vref_stack cell of the hand-sized design spans 2.24 times the area of its units,
# with its dummies, diffusion spacing, met2 tracks, margin and ring. We round that up to 2.25
# and apply it to every device and capacitor alike. The channels and rails between the rows
# of the block are not in that cell.
OVERHEAD = 2.25


class AreaError(ValueError):
    pass


def unit_extent(model, w, l):
    """Width and height in um of the bounding box of one single-finger unit as draw_mos draws it."""
    check_size(model, w, l)
    nfet = model.startswith("nfet")

    # across the channel: two contacted source and drain strips, then implant or n-well
    strip = snap(R["contact"] + 2 * R["licon_to_gate"])
    grow = R["implant_enclose_diff"] if nfet else max(R["implant_enclose_diff"], R["nwell_enclose_diff"])
    width = l + 2 * strip + 2 * grow

    # along the channel: poly endcap below, poly contact bar with its npc above
    gap = R["poly_licon_to_diff"] if nfet else R["poly_licon_to_pdiff"]
    bar_bottom = snap(w + gap - R["poly_enclose_licon"])
    cover = max(R["npc_enclose_licon"], R["poly_enclose_licon"], R["met1_enclose_mcon"])
    top = max(bar_bottom + R["poly_enclose_licon"] + R["contact"] + cover, w + grow)
    height = top + max(R["poly_endcap"], grow)
    return snap(width), snap(height)


def unit_area_um2(model, w, l):
    """Drawn area of one unit: a transistor's bounding box, or a MIM plate inside its bottom plate."""
    if model in CAPACITORS:
        return (w + 2 * PLATE_ENCLOSURE) * (l + 2 * PLATE_ENCLOSURE)
    width, height = unit_extent(model, w, l)
    return width * height


def device_area_um2(name, entry):
    """Area of the units of one device, before the overhead."""
    if not isinstance(entry, Mapping):
        raise AreaError(f"device {name}: {entry!r} is not a table of sizes")
    missing = [key for key in FIELDS if key not in entry]
    if missing:
        raise AreaError(f"device {name} lacks {', '.join(missing)}")
    unknown = sorted(set(entry) - set(FIELDS))
    if unknown:
        raise AreaError(f"device {name} has unknown keys {', '.join(unknown)}")
    try:
        device = sized.read_device(name, dict(entry))
    except sized.SizedError as error:
        raise AreaError(f"device {error}") from None
    return device.units * device.stack * unit_area_um2(device.model, device.w, device.l)


def footprint_um2(devices):
    """Footprint in um2 of a block from its expanded sizes (Space.expand), overhead included."""
    if not isinstance(devices, Mapping) or not devices:
        raise AreaError(f"no devices to measure in {devices!r}")
    return OVERHEAD * sum(device_area_um2(name, entry) for name, entry in devices.items())
