"""Post-processing of the Jamgm testbench data written by ngspice."""

from .wrdata import MeasureError, Record, read_wrdata, write_wrdata

__all__ = ["MeasureError", "Record", "read_wrdata", "write_wrdata"]
