"""ueno_vref as the fitness sees it, and its loop-gain and region checks."""

from ...fitness.block import Block, register
from . import figures

BLOCK = register(Block("ueno_vref", figures.corner_figures, figures.context, figures.COLUMNS))
