"""LAMPS, a layout-aware sizer for micropower bias blocks on SKY130."""

__version__ = "0.1.0"
