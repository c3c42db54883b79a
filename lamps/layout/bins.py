"""Test rows of units at the edges of the model bins, one of nfets and one of pfets."""

from .cell import row_cell

CELLS = {"mos_bins_nfet": ("nfet_01v8", "VSS"), "mos_bins_pfet": ("pfet_01v8", "VDD")}


def build(devices, name):
    """Draw one test row: each device drains to its own port, gates on g, sources on the tie net."""
    model, tie = CELLS[name]
    names = sorted(key for key, device in devices.items() if device.model == model)
    if not names:
        raise ValueError(f"no {model} device to draw in {name}")
    nets = {key: {"G": "g", "S": tie, "D": f"d{index}"} for index, key in enumerate(names, 1)}
    ports = ["g"] + [f"d{index}" for index in range(1, len(names) + 1)] + [tie]
    order = [key for key in names for _ in range(devices[key].units)]
    return row_cell(name, devices, order, nets, ports, tie=tie)


def write(devices, name, path):
    layout, cell, row = build(devices, name)
    layout.write(str(path))
    return layout, cell, row
