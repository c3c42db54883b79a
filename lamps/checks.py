"""Checks of numbers, counts and TOML files that every part of LAMPS shares."""

import math
import numbers
import tomllib
from pathlib import Path


def is_number(value):
    """A real number that is not a bool."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def is_finite(value):
    return is_number(value) and math.isfinite(value)


def is_count(value):
    """A whole number that is not a bool."""
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def read_toml(path, error, what):
    """The tables of a TOML file, refusing a missing or garbled file with the given error class."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as garbled:
        raise error(f"{path}: not valid TOML ({garbled})") from None
