"""Dynamic error of the output."""

from pathlib import Path

import numpy as np

from .measure import MeasureError

UNITS = 32
HALF = UNITS // 2
FAST, SLOW = 1, 2
STREAM_COLUMNS = ("constant", "settled", "previous", "switches", "level")


def period_averages(time, values, edges):
    """Mean of the values over each interval between successive edges, by the trapezoid over the
    saved points inside it and the values interpolated at its two edges."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("the waveform needs one value at each of two or more time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.isfinite(edges))):
        raise MeasureError("the waveform or its edges are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the waveform's time does not rise")
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("need two or more rising edges")
    # Allow an edge to miss the record's end by rounding in the written time
    slack = 1e-9 * (time[-1] - time[0])
    if edges[0] < time[0] - slack or edges[-1] > time[-1] + slack:
        raise MeasureError(f"the edges run from {edges[0]:.4g} to {edges[-1]:.4g} s, outside the record "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")

    # Integrate once over the record, then difference at the edges
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    start = time[index]
    edge_values = np.interp(edges, time, values)
    area_at_edges = area[index] + (edges - start) * (values[index] + edge_values) / 2
    return np.diff(area_at_edges) / np.diff(edges)


def switch_counts(selects):
    """Units that change state at each sample after the first, from the rows of unit selects."""
    selects = np.asarray(selects)
    if selects.ndim != 2 or selects.shape[1] != UNITS or selects.shape[0] < 2:
        raise MeasureError(f"need two or more rows of {UNITS} unit selects")
    if not np.all((selects == 0) | (selects == 1)):
        raise MeasureError("a unit select is neither 0 nor 1")
    return np.abs(np.diff(selects.astype(int), axis=0)).sum(axis=1)


def dwa_switch_counts(codes, pointers):
    """Units that change state at each sample of a DWA loop, counted from its selections; every unit
    is off before the first sample."""
    codes = np.asarray(codes, dtype=int)
    pointers = np.asarray(pointers, dtype=int)
    if codes.ndim != 1 or codes.shape != pointers.shape:
        raise MeasureError("need one pointer for each code")
    if np.any((codes < 0) | (codes > UNITS)) or np.any((pointers < 0) | (pointers >= UNITS)):
        raise MeasureError(f"a code lies outside 0 to {UNITS} or a pointer outside 0 to {UNITS - 1}")
    selects = (np.arange(UNITS)[None, :] - pointers[:, None]) % UNITS < codes[:, None]
    return switch_counts(np.vstack([np.zeros((1, UNITS), dtype=int), selects]))


def half_selects(halves):
    """Unit selects of each cycle: half 0 turns on units 0 to 15, half 1 units 16 to 31."""
    halves = np.asarray(halves)
    if halves.ndim != 1 or not np.all((halves == 0) | (halves == 1)):
        raise MeasureError("each cycle's half is 0 or 1")
    lower = np.arange(UNITS) < HALF
    return np.where(halves[:, None] == 0, lower, ~lower).astype(int)


def _pattern_inputs(averages, halves, patterns):
    """The period averages, halves and patterns as arrays of one length, with finite averages."""
    averages = np.asarray(averages, dtype=float)
    halves = np.asarray(halves)
    patterns = np.asarray(patterns)
    if averages.ndim != 1 or averages.shape != halves.shape or averages.shape != patterns.shape:
        raise MeasureError(f"need one half and one pattern for each of the {averages.size} period averages")
    if not np.all(np.isfinite(averages)):
        raise MeasureError("a period average is not finite")
    return averages, halves, patterns


def pattern_q(averages, halves, patterns, lsb):
    """Switching error per unit in LSB, from the period averages of two patterns of the same static content.

    halves gives the half that is on in each cycle and patterns marks each cycle FAST, SLOW or 0 (not
    counted). Each pattern must spend equal time in each half, so that the units' static errors cancel,
    and the two must differ in how often the halves swap. q is the difference of the mean period averages
    over the difference of the mean number of units that switch a cycle (24 when the halves swap every
    cycle against every fourth cycle)."""
    averages, halves, patterns = _pattern_inputs(averages, halves, patterns)
    if not np.isfinite(lsb) or lsb <= 0:
        raise MeasureError(f"the LSB is {lsb!r}, not a positive voltage")
    if not set(np.unique(patterns)) <= {0, FAST, SLOW}:
        raise MeasureError("a cycle belongs to no known pattern")
    if patterns[0] != 0:
        raise MeasureError("the first cycle has no previous state, so it cannot be counted")
    switches = np.concatenate(([0], switch_counts(half_selects(halves))))

    means, counts = {}, {}
    for pattern in (FAST, SLOW):
        chosen = patterns == pattern
        if not chosen.any():
            raise MeasureError(f"pattern {pattern} has no cycles")
        on_lower = int(np.sum(halves[chosen] == 0))
        if 2 * on_lower != chosen.sum():
            raise MeasureError(f"pattern {pattern} spends {on_lower} of {chosen.sum()} cycles on units 0 to 15, "
                               "so the units' static errors do not cancel")
        means[pattern] = averages[chosen].mean()
        counts[pattern] = switches[chosen].mean()
    difference = counts[FAST] - counts[SLOW]
    if difference <= 0:
        raise MeasureError("the fast pattern switches no more units than the slow one")
    return float((means[FAST] - means[SLOW]) / difference / lsb)


def read_stream(path):
    """Codes and unit selects (unit 0 first) of a stream file with one 'index code selects' row a sample."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    codes, selects = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if (len(words) != 3 or not words[0].isdigit() or not words[1].isdigit() or int(words[0]) != len(codes)
                or len(words[2]) != UNITS or set(words[2]) - {"0", "1"}):
            raise MeasureError(f"{path}:{number}: not a row of sample {len(codes)}, a code and {UNITS} selects")
        row = [int(bit) for bit in words[2]]
        if sum(row) != int(words[1]):
            raise MeasureError(f"{path}:{number}: code {words[1]} with {sum(row)} units selected")
        codes.append(int(words[1]))
        selects.append(row)
    if len(codes) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return np.array(codes), np.array(selects)


def stream_fit(averages, settled, previous_settled, codes, previous, switches, level=True):
    """Least-squares fit of the period averages against a constant, the settled output of the period
    and of the one before, the number of units that switch, and that number times the previous code's
    distance from mid-scale.

    The settled samples carry the static transfer, so its curvature, which is an even function of the
    signal like the switch count, does not leak into the switching term. The gain is the held-code
    slope of the fit in volts a code, and q is the switching coefficient over that gain, in LSB a
    switching unit, with its standard error. level_q is the change of q with the output level that the
    units switch from, in LSB a switching unit for each LSB above mid-scale. isi is the previous
    period's share of the gain, and residuals what the fit leaves, in LSB. Without level, the fit leaves
    the level term out and level_q is zero."""
    columns = [np.asarray(values, dtype=float) for values in (averages, settled, previous_settled, codes, previous,
                                                              switches)]
    if any(values.ndim != 1 or values.shape != columns[0].shape for values in columns):
        raise MeasureError("need two settled samples, a code, a previous code and a switch count for each "
                           "period average")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise MeasureError("a stream value is not finite")
    averages, settled, previous_settled, codes, previous, switches = columns
    matrix = np.column_stack([np.ones_like(averages), settled, previous_settled, switches,
                              switches * (previous - HALF)][:5 if level else 4])
    if averages.size < 2 * matrix.shape[1]:
        raise MeasureError(f"{averages.size} periods are too few to fit {matrix.shape[1]} terms")
    if np.ptp(codes) == 0:
        raise MeasureError("the stream holds one code, so the settled samples give no slope")

    # Volts a code of the settled samples
    slope = np.polyfit(codes, settled, 1)[0]
    if not slope > 0:
        raise MeasureError(f"the settled output does not rise with code ({slope:.3g} V a code)")

    coefficients, _, rank, _ = np.linalg.lstsq(matrix, averages, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the stream does not separate the settled output, switching and level")
    terms = {"level": 0.0, **dict(zip(STREAM_COLUMNS, coefficients))}
    weight = terms["settled"] + terms["previous"]
    gain = weight * slope
    if not gain > 0:
        raise MeasureError(f"the period averages do not rise with code (gain {gain:.3g} V a code)")
    residual = averages - matrix @ coefficients

    # Carry the covariance of the coefficients through q = switches / gain
    variance = np.sum(residual ** 2) / (averages.size - matrix.shape[1])
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    q = terms["switches"] / gain
    gradient = np.array([0.0, -q / weight, -q / weight, 1 / gain, 0.0])[:matrix.shape[1]]
    return {"q_lsb": float(q), "q_se_lsb": float(np.sqrt(gradient @ covariance @ gradient)),
            "level_q_lsb": float(terms["level"] / gain), "gain": float(gain), "isi": float(terms["previous"] / weight),
            "residual_lsb": float(np.sqrt(np.mean(residual ** 2)) / gain), "residuals": residual / gain}


def band_share(values, osr):
    """Share of the power of values, about their mean and under a Hann window, that lies in the band of
    oversampling ratio osr, up to 1/(2·osr) of the sample rate."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError("the record is not a finite vector")
    if not osr >= 1:
        raise MeasureError(f"an oversampling ratio of {osr!r} has no band")
    edge = int(values.size // (2 * osr))
    if edge < 2:
        raise MeasureError(f"{values.size} values are too few to resolve a band of 1/{2 * osr} of the sample rate")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(values.size) / values.size)
    power = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    total = power[1:].sum()
    if not total > 0:
        raise MeasureError("the record is constant")
    return float(power[1:edge + 1].sum() / total)


def transition_sequence():
    """Halves and patterns of the core transient: one warm-up cycle, then the halves swapped every
    fourth cycle for four cycles, every cycle for four, and every fourth cycle for four more.

    The slow pattern is split about the fast one so that a linear drift of the output cancels, and
    every cycle after the warm-up starts from the state that its pattern intends."""
    halves = [0] + [1] * 4 + [0, 1] * 2 + [0] * 4
    patterns = [0] + [SLOW] * 4 + [FAST] * 4 + [SLOW] * 4
    return np.array(halves), np.array(patterns)


def transition_q(averages, lsb):
    """Switching error per unit in LSB from the period averages of the core transient's sequence."""
    halves, patterns = transition_sequence()
    return pattern_q(averages, halves, patterns, lsb)

def repeat_spread(averages, halves, patterns):
    """Largest range of the period averages over counted cycles that should repeat exactly: those with
    the same half on and the same half before."""
    averages, halves, patterns = _pattern_inputs(averages, halves, patterns)
    counted = np.flatnonzero(patterns[1:] != 0) + 1
    spread = 0.0
    for half in (0, 1):
        for before in (0, 1):
            group = averages[counted[(halves[counted] == half) & (halves[counted - 1] == before)]]
            if group.size > 1:
                spread = max(spread, float(group.max() - group.min()))
    return spread
