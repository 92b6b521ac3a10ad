"""Figures from the ngspice output files of the drucfoabiquad testbenches."""

from .reader import MeasureError

__all__ = ["MeasureError"]
