"""Measurement code of the rowsensebuffer benches, and the model."""

from .measure import MeasureError
from .wrdata import InputError, read_params, read_wrdata

__all__ = ["InputError", "MeasureError", "read_params", "read_wrdata"]
