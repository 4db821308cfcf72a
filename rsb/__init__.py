"""rowsensebuffer measurement code: the ngspice ``wrdata`` reader
(:mod:`rsb.wrdata`), the measurement math (:mod:`rsb.measure`), the benches'
post scripts (``python3 -m rsb.post BENCH``, :mod:`rsb.post`) and the model
(:mod:`rsb.model`, its port runs :mod:`rsb.ports`, its command bench
``python3 -m rsb.bench``). Only numpy is needed at run time."""

from .measure import MeasureError
from .wrdata import InputError, read_params, read_wrdata

__all__ = ["InputError", "MeasureError", "read_params", "read_wrdata"]
