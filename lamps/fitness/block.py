"""What each block lends the fitness: its figure reader, its template context, its report columns and its finalist stage."""

from collections.abc import Callable
from dataclasses import dataclass

from .config import FitnessError


@dataclass(frozen=True)
class Block:
    """A block as the fitness sees it, named as its folder under circuits/.

    figures reads the raw prints of one corner session with the fitness configuration and
    returns that corner's figures, raising Failed where it cannot. context gives the variables
    of the block's fitness and measure templates from its design space and configuration.
    columns are the heading, figure and format of each column of the corner table. finalist,
    where the block has one, takes a sized design, a folder, whether to run at one point only and
    the number of cores, runs the block's whole sign-off on the schematic and returns an
    examination with passed and its reasons.
    """

    name: str
    figures: Callable
    context: Callable
    columns: tuple
    finalist: Callable | None = None


BLOCKS = {}


def register(block):
    if block.name in BLOCKS and BLOCKS[block.name] is not block:
        raise FitnessError(f"a block named {block.name} is registered already")
    BLOCKS[block.name] = block
    return block


def find(name):
    if name not in BLOCKS:
        known = ", ".join(sorted(BLOCKS)) or "none"
        raise FitnessError(f"no block {name!r} is registered (registered: {known}); import lamps.blocks first")
    return BLOCKS[name]
