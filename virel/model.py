"""Error model of Virel."""

import numpy as np

from .measure import MeasureError

UNITS = 32


def levels(unit_currents):
    """Output level of each code 0..32, with code k turning on units 0 to k-1."""
    currents = np.asarray(unit_currents, dtype=float)
    if currents.shape != (UNITS,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError(f"expected {UNITS} positive unit currents, got {currents!r}")
    return np.concatenate(([0.0], np.cumsum(currents)))


def static_inl(level_values):
    """INL of each level in LSB about the least-squares line through all of them."""
    values = np.asarray(level_values, dtype=float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise MeasureError(f"levels are not a finite vector: {values!r}")
    codes = np.arange(len(values))
    slope, offset = np.polyfit(codes, values, 1)
    if slope == 0:
        raise MeasureError("levels do not change with code")
    return (values - (offset + slope * codes)) / slope
