"""Netlists rendered by Jinja2 from a sized design."""

import functools
from pathlib import Path

import jinja2

from . import sized


def instance(device, w, l, units):
    """Instance parameters of a kit primitive; parallel units as m with an equal mult."""
    parts = [f"w={w}", f"l={l}"]
    if device.fingers > 1:
        parts.append(f"nf={device.fingers}")
    parts += [f"m={units}", f"mult={units}"]
    return " ".join(parts)


def size(device):
    return instance(device, f"{device.w * device.fingers:g}", f"{device.l:g}", device.units)


def names(device):
    """Subcircuit parameters that carry the sizes of a device, for alterparam."""
    stem = device.name.lower()
    return {"w": f"{stem}_w", "l": f"{stem}_l", "units": f"{stem}_units"}


def size_parameters(device):
    """Instance parameters that refer to the subcircuit's own parameters."""
    name = names(device)
    width = f"{{{name['w']}*{device.fingers}}}" if device.fingers > 1 else f"{{{name['w']}}}"
    return instance(device, width, f"{{{name['l']}}}", f"{{{name['units']}}}")


def defaults(devices):
    """Default values of the subcircuit parameters, one name=value a device size."""
    values = []
    for device in devices.values():
        name = names(device)
        values += [f"{name['w']}={device.w:g}", f"{name['l']}={device.l:g}", f"{name['units']}={device.units}"]
    return values


def render(template, sized_path, required=(), parameters=False):
    devices = sized.load(sized_path, required)
    return render_devices(template, devices, Path(sized_path).as_posix(), parameters)


@functools.cache
def environment(folder):
    """One environment a folder of templates, which keeps each template compiled until it changes."""
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_devices(template, devices, source, parameters=False):
    """A netlist of devices that were not read from a file; source names where they came from."""
    template = Path(template)
    text = environment(str(template.parent.resolve())).get_template(template.name).render(
        devices=devices,
        size=size_parameters if parameters else size,
        parameters=defaults(devices) if parameters else [],
        source=source,
    )
    return text
