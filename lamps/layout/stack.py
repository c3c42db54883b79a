"""The ueno_vref stack cell: Mn3 to Mn7 interdigitated in one row inside a p-tap ring."""

from .cell import row_cell

NAME = "ueno_vref_stack"
DEVICES = ("Mn3", "Mn4", "Mn5", "Mn6", "Mn7")
CENTRE = "Mn7"
PORTS = ("d3", "d4", "d5", "d6", "VREF", "VSS")
NETS = {
    "Mn3": {"D": "d3", "G": "d3", "S": "d4"},
    "Mn4": {"D": "d4", "G": "d3", "S": "VSS"},
    "Mn5": {"D": "d5", "G": "d5", "S": "d6"},
    "Mn6": {"D": "d6", "G": "d5", "S": "d4"},
    "Mn7": {"D": "VREF", "G": "VREF", "S": "d6"},
}


def interdigitate(counts, centre):
    """A point-symmetric order: the centre device in the middle, the others dealt in turn about it."""
    if counts.get(centre, 0) % 2 != 1:
        raise ValueError(f"{centre} sits in the middle of the row and needs an odd number of units")
    half = {}
    for device, count in counts.items():
        if device == centre:
            continue
        if count % 2:
            raise ValueError(f"{device} has {count} units; a device beside the centre needs an even count")
        half[device] = count // 2
    left = []
    while any(half.values()):
        for device in half:
            if half[device]:
                left.append(device)
                half[device] -= 1
    middle = [centre] * counts[centre]
    return left + middle + left[::-1]


def build(devices):
    """Draw the stack cell from sized devices. Returns the layout, the top cell and the row."""
    order = interdigitate({name: devices[name].units for name in DEVICES}, CENTRE)
    return row_cell(NAME, devices, order, NETS, PORTS, tie="VSS")


def write(devices, path):
    layout, cell, row = build(devices)
    layout.write(str(path))
    return layout, cell, row
