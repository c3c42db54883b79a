"""ueno_vref as the fitness sees it, its loop-gain and region checks, and its finalist stage."""

from ...fitness.block import Block, register
from . import figures, finalist, rules  # rules registers its relation

BLOCK = register(Block("ueno_vref", figures.corner_figures, figures.context, figures.COLUMNS, finalist.examine))
