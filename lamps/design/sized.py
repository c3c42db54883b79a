"""Reading a sized design: one entry per device, with the ties expanded."""

from dataclasses import dataclass

from ..checks import is_count, is_number, read_toml
from ..layout.mos import SizeError, check_size, snap
from ..layout.tech import CAPACITORS

KEYS = {"model", "w", "l", "units", "fingers", "stack"}


class SizedError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    units: int
    fingers: int = 1
    stack: int = 1


def load(path, required=()):
    """Read sized.toml into a dict of Device, refusing anything not drawable."""
    data = read_toml(path, SizedError, "sized design")
    if not data:
        raise SizedError(f"{path}: holds no device")
    devices = {}
    for name, entry in data.items():
        try:
            devices[name] = read_device(name, entry)
        except SizedError as error:
            raise SizedError(f"{path}: {error}") from None
    absent = [name for name in required if name not in devices]
    if absent:
        raise SizedError(f"{path}: no entry for {', '.join(absent)}")
    return devices


def read_device(name, entry):
    """One device from its table of sizes, refused unless it can be drawn."""
    if not isinstance(entry, dict):
        raise SizedError(f"{name} is not a device table")
    unknown = set(entry) - KEYS
    if unknown:
        raise SizedError(f"{name} has unknown keys {', '.join(sorted(unknown))}")
    missing = {"model", "w", "l", "units"} - set(entry)
    if missing:
        raise SizedError(f"{name} lacks {', '.join(sorted(missing))}")
    for key in ("w", "l"):
        value = entry[key]
        if not is_number(value) or not value > 0:
            raise SizedError(f"{name}.{key} = {value!r} is not a length in um")
    for key in ("units", "fingers", "stack"):
        value = entry.get(key, 1)
        if not is_count(value) or value < 1:
            raise SizedError(f"{name}.{key} = {value!r} is not a count of at least 1")
    model = entry["model"]
    if not isinstance(model, str):
        raise SizedError(f"{name}.model = {model!r} is not a model name")
    device = Device(
        name, model, float(entry["w"]), float(entry["l"]), entry["units"],
        entry.get("fingers", 1), entry.get("stack", 1),
    )
    try:
        if model in CAPACITORS:
            check_capacitor(device)
        else:
            check_size(device.model, device.w, device.l, device.fingers)
    except SizeError as error:
        raise SizedError(f"{name}: {error}") from None
    return device


def check_capacitor(device):
    least = CAPACITORS[device.model]
    for name, value in (("W", device.w), ("L", device.l)):
        if value < least:
            raise SizeError(f"{device.model} {name} = {value} um is below the least side ({least} um)")
        if abs(snap(value) - value) > 1e-9:
            raise SizeError(f"{device.model} {name} = {value} um is off the 5 nm grid")
    if device.fingers != 1 or device.stack != 1:
        raise SizeError(f"{device.model} takes neither fingers nor a series stack")
