"""Netlists rendered by Jinja2 from a sized design."""

from pathlib import Path

import jinja2

from . import sized


def size(device):
    """Instance parameters of a kit primitive; parallel units as m with an equal mult."""
    parts = [f"w={device.w * device.fingers:g}", f"l={device.l:g}"]
    if device.fingers > 1:
        parts.append(f"nf={device.fingers}")
    parts += [f"m={device.units}", f"mult={device.units}"]
    return " ".join(parts)


def render(template, sized_path, required=()):
    template = Path(template)
    devices = sized.load(sized_path, required)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template.parent)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    text = environment.get_template(template.name).render(
        devices=devices, size=size, source=Path(sized_path).as_posix()
    )
    return text
