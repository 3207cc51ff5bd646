"""Wadtile, an array compiler for SKY130 analog layout."""

__version__ = "0.1.0"
