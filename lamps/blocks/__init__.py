"""The blocks of LAMPS; importing this package registers each with the fitness."""

from . import ueno_vref  # registers the block
