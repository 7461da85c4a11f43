from measure.waves import MeasureError, read_wrdata

__all__ = ["MeasureError", "read_wrdata"]
