"""Transistor-level layout primitives for SKY130 and IHP SG13G2, and the blocks built from them."""

__version__ = "0.1.0"
