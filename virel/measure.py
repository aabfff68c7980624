"""Figures computed from simulation results."""

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNIT_STEP_PCT = 0.75
TRIM_CODES = 8
TABLE_BITS = 96


class MeasureError(ValueError):
    """Raised when an input is missing, garbled or cannot give the figure."""


def read_figures(text, names):
    """Last value of each 'name = number' line for the names asked, which must all be present."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise MeasureError(f"{match[1]} is not a number: {match[2]!r}")
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return [found[name] for name in names]


def read_columns(path, count):
    """Columns of an ngspice wrdata file as float arrays (time, value pairs collapsed to one time column)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * count:
                raise MeasureError(f"{path}:{number}: expected {2 * count} columns, found {len(words)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return [data[:, 0]] + [data[:, 2 * column + 1] for column in range(count)]


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} is empty or not finite")
    return values


def worst(values, pick):
    """Largest ('max') or least ('min') of the values."""
    values = _finite(values, "values")
    if pick not in ("max", "min"):
        raise MeasureError(f"pick is max or min, not {pick!r}")
    return float(values.max() if pick == "max" else values.min())


def sigma_over_mean_pct(values):
    """Sample standard deviation over the mean, in percent."""
    values = _finite(values, "values")
    if values.size < 2 or values.mean() <= 0:
        raise MeasureError("need two or more positive values")
    return float(100 * values.std(ddof=1) / values.mean())


def code_error_lsb(codes, volts):
    """Largest deviation from the best straight line through (code, volts), in LSB of that line."""
    codes = _finite(codes, "codes")
    volts = _finite(volts, "volts")
    if codes.shape != volts.shape or np.unique(codes).size < 3:
        raise MeasureError("need equal lengths and three or more distinct codes")
    gain, offset = np.polyfit(codes, volts, 1)
    if gain <= 0:
        raise MeasureError(f"output falls with code (gain {gain:.3g} V per LSB)")
    return float(np.max(np.abs(volts - (gain * codes + offset))) / gain)


def sample_at(time, values, instants):
    """Values linearly interpolated at the instants, which must lie inside the record."""
    time = _finite(time, "time")
    instants = _finite(instants, "instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, _finite(values, "values"))


def settle_time(time, values, start, stop, band):
    """Time from start to the last exit from final +- band, where final is the value at stop."""
    time = _finite(time, "time")
    values = _finite(values, "values")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the step window lies outside the record")
    window = (time >= start) & (time <= stop)
    final = np.interp(stop, time, values)
    outside = np.abs(values[window] - final) > band
    if not outside.any():
        raise MeasureError("the output never left the band, so no step was seen")
    last = np.flatnonzero(outside)[-1]
    times, levels = time[window], values[window]
    if last + 1 >= times.size:
        raise MeasureError("the output had not settled by the end of the window")
    # Interpolate the crossing back into the band
    edge = final + math.copysign(band, levels[last] - final)
    fraction = (edge - levels[last]) / (levels[last + 1] - levels[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def rising_edges(time, values, threshold):
    """Times where the values cross the threshold upwards, interpolated."""
    time = _finite(time, "time")
    values = _finite(values, "values")
    above = values > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decode_table(time, clock, data, valid, threshold):
    """The 32 trim codes read from table_data at the rising clock edges where table_valid is high."""
    edges = rising_edges(time, clock, threshold)
    edges = edges[(edges > time[0]) & (edges < time[-1])]
    bits = [value > threshold for value, flag in zip(np.interp(edges, time, data), np.interp(edges, time, valid)) if flag > threshold]
    if len(bits) != TABLE_BITS:
        raise MeasureError(f"table has {len(bits)} bits, not {TABLE_BITS}")
    return [4 * bits[3 * unit] + 2 * bits[3 * unit + 1] + bits[3 * unit + 2] for unit in range(TABLE_BITS // 3)]


def table_entries_pct(codes):
    """Table entries that the trim codes stand for, in percent of unit current."""
    if any(code not in range(TRIM_CODES) for code in codes):
        raise MeasureError(f"a trim code lies outside 0 to {TRIM_CODES - 1}")
    return np.array([(code - 3.5) * UNIT_STEP_PCT for code in codes])


def unit_errors_pct(unit_levels):
    """Each unit's error in percent of the array mean."""
    levels = _finite(unit_levels, "unit levels")
    if levels.mean() <= 0:
        raise MeasureError("unit levels must have a positive mean")
    return 100 * (levels / levels.mean() - 1)


def trim_error_pct(codes, unit_levels):
    """Largest table entry error against the units' own errors, both relative to the array mean."""
    levels = _finite(unit_levels, "unit levels")
    if len(codes) != levels.size or levels.mean() <= 0:
        raise MeasureError("need one positive level for each trim code")
    entries = table_entries_pct(codes)
    errors = unit_errors_pct(levels)
    return float(np.max(np.abs((entries - entries.mean()) - errors)))


def codes_missing(codes):
    """How many of the eight trim codes the table never uses."""
    table_entries_pct(codes)
    return TRIM_CODES - len(set(codes))


def code_middles(thresholds):
    """Middle of each trim code between increasing thresholds; the end codes extend half a mean step outside."""
    edges = _finite(thresholds, "thresholds")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need two or more thresholds in increasing order")
    step = (edges[-1] - edges[0]) / (edges.size - 1)
    edges = np.concatenate([[edges[0] - step], edges, [edges[-1] + step]])
    return (edges[:-1] + edges[1:]) / 2


def source_currents(levels, codes, middles, gain):
    """Currents to drive into the units' sources that move each unit to the middle of its code.

    Levels and middles are currents in one frame, and gain is the fall of a unit's current per ampere
    driven into its source, which is gm*Rs/(1+gm*Rs) of a degenerated unit and so lies between 0 and 1.
    """
    levels = _finite(levels, "unit levels")
    middles = _finite(middles, "code middles")
    if not 0 < gain < 1:
        raise MeasureError(f"a source current cannot move a unit by {gain:.3g} of itself")
    if len(codes) != levels.size or any(code not in range(middles.size) for code in codes):
        raise MeasureError("need one code inside the trim range for each unit")
    return (levels - middles[list(codes)]) / gain
