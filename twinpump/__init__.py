"""Matched layout primitives for IHP SG13G2 and the twinpump charge pump."""

__version__ = "0.1.0"
