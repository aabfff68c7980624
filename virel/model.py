"""Error model of Virel."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import dynamic, spice
from .measure import MeasureError, sigma_over_mean_pct, table_entries_pct, worst

UNITS = 32
MID_SCALE = UNITS / 2
OSR = 8
RECORD = 65536
BAND_BINS = RECORD // (2 * OSR)
SIGNAL_DBFS = -6.0
# Bin 1433 lies near 0.35 of the band, and being odd it visits every phase of the record
SIGNAL_BIN = 1433
# Bin 409 lies near 0.1 of the band, where the third harmonic of an odd switching term falls in band
LOW_SIGNAL_BIN = 409
SIGNAL_GUARD = 2
DC_BINS = 2
VOTES = (1, 9)
STRESS_PCT = 2.5
STRESSED_HIGH = range(0, 8)
STRESSED_LOW = range(8, 16)
DEFAULT_SEED = 1
INPUTS_FILE = "model_inputs.json"

# Noise transfer function of the OSR-8 design of Nonlinearity Correction for Multibit Delta-Sigma
# DACs, Section III, with its two pairs of zeros in the band
NTF = (1.0, -3.8689, 5.7399, -3.8689, 1.0)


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


def sine(samples, amplitude_dbfs, cycles, length):
    """A sine of cycles periods over length samples, in LSB about mid-scale."""
    amplitude = MID_SCALE * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / length)


def unit_errors(unit_currents):
    """Each unit's error in LSB, against the mean of the array."""
    currents = np.diff(levels(unit_currents))
    return currents / currents.mean() - 1


def _circular_sums(values):
    """Running sums over two turns of the units, so that the units from pointer p to p+c-1
    (modulo 32) sum to sums[p + c] - sums[p]."""
    values = np.asarray(values, dtype=float)
    if values.shape != (UNITS,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"expected {UNITS} finite values a unit, got {values!r}")
    return np.concatenate(([0.0], np.cumsum(np.tile(values, 2))))


def modulate(signal, table=None):
    """Codes 0..32 and DWA pointers of the error-feedback loop for a signal in LSB about mid-scale.

    table[i] is the estimate of unit i's error in LSB. The loop feeds back its estimate of the output,
    the code plus the table entries of the units that DWA chooses, less the value it wanted, so the
    table is subtracted inside the loop and only its residue reaches the band."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or not np.all(np.isfinite(signal)):
        raise MeasureError("the signal is not a finite vector")
    sums = _circular_sums(np.zeros(UNITS) if table is None else table).tolist()
    _, c1, c2, c3, c4 = NTF
    e1 = e2 = e3 = e4 = 0.0
    pointer = 0
    codes, pointers = [], []
    for value in signal.tolist():
        wanted = MID_SCALE + value + (c1 * e1 + c2 * e2 + c3 * e3 + c4 * e4)
        code = min(max(round(wanted), 0), UNITS)
        estimate = code + sums[pointer + code] - sums[pointer]
        e1, e2, e3, e4 = estimate - wanted, e1, e2, e3
        codes.append(code)
        pointers.append(pointer)
        pointer = (pointer + code) % UNITS
    return np.array(codes), np.array(pointers)


def dwa_selects(codes):
    """Unit selects for each code: data-weighted averaging rotates a pointer by each code."""
    codes = np.asarray(codes, dtype=int)
    pointers = (np.cumsum(codes) - codes) % UNITS
    selects = np.zeros((len(codes), UNITS), dtype=int)
    for index, (pointer, code) in enumerate(zip(pointers, codes)):
        selects[index, (pointer + np.arange(code)) % UNITS] = 1
    return selects


def dac_output(codes, pointers, errors):
    """Sum of the chosen unit currents in LSB, for unit errors in LSB."""
    sums = _circular_sums(errors)
    codes = np.asarray(codes, dtype=int)
    pointers = np.asarray(pointers, dtype=int)
    return codes + sums[pointers + codes] - sums[pointers]


def sndr_db(output, signal_bin=SIGNAL_BIN, band_bins=BAND_BINS):
    """In-band SNDR of a record that holds a whole number of signal periods, with a Hann window.

    The signal is the main lobe of its bin, and the noise is every other bin of the band above
    the two that the window spreads DC into."""
    samples = np.asarray(output, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasureError("the output record is not a finite vector")
    if not DC_BINS + SIGNAL_GUARD <= signal_bin < band_bins - SIGNAL_GUARD or 2 * band_bins > samples.size:
        raise MeasureError(f"bin {signal_bin} does not lie inside a band of {band_bins} bins of the record")
    count = samples.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    signal = power[signal_bin - SIGNAL_GUARD:signal_bin + SIGNAL_GUARD + 1].sum()
    noise = power[DC_BINS:band_bins].sum() - signal
    if not noise > 0 or not signal > 0:
        raise MeasureError("the record has no signal or no noise in the band")
    return float(10 * np.log10(signal / noise))


def trim_codes(differences, thresholds, noise, votes, rng):
    """Trim code of each unit from three SAR decisions, each the majority of votes noisy comparisons.

    differences are each unit's current less the reference unit's, thresholds the current
    difference at which the comparator turns at each trim code 0..7, and noise the sigma of one
    comparison, all in the same unit."""
    differences = np.asarray(differences, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (8,) or not np.all(np.isfinite(thresholds)) or np.any(np.diff(thresholds) <= 0):
        raise MeasureError(f"need eight increasing thresholds, got {thresholds!r}")
    if differences.ndim != 1 or not np.all(np.isfinite(differences)):
        raise MeasureError("unit differences are not a finite vector")
    if not noise >= 0 or votes < 1 or votes % 2 == 0:
        raise MeasureError(f"need noise of zero or more and an odd count of votes, got {noise!r} and {votes!r}")
    codes = np.zeros(differences.size, dtype=int)
    for bit in (4, 2, 1):
        trial = codes | bit
        comparisons = differences[:, None] + noise * rng.standard_normal((differences.size, votes))
        high = np.sum(comparisons > thresholds[trial][:, None], axis=1)
        codes = np.where(high > votes // 2, trial, codes)
    return codes


def table_lsb(codes):
    """Table that the loop subtracts, in LSB: the entries that the codes stand for, less their mean."""
    entries = table_entries_pct(codes) / 100
    if entries.size != UNITS:
        raise MeasureError(f"the table needs {UNITS} codes, got {entries.size}")
    return entries - entries.mean()


def stressed_array(currents, reference, thresholds):
    """Units 0 to 7 at +2.5% and units 8 to 15 at -2.5% of the trim range's centre, the rest as they are.

    The centre is the reference unit plus the mean of the outer thresholds, so it carries the reference
    unit's error and the comparator's offset, and the stressed units fall in the outer codes."""
    currents = np.diff(levels(currents))
    centre = reference + (thresholds[1] + thresholds[7]) / 2
    currents[list(STRESSED_HIGH)] = centre * (1 + STRESS_PCT / 100)
    currents[list(STRESSED_LOW)] = centre * (1 - STRESS_PCT / 100)
    return currents


def loop_records(signal_bin, table, errors, white, transition_q):
    """Output records (LSB) of the loop on a -6 dBFS tone, without and with transition_q LSB added for
    each unit that changes state, both with the output noise record white."""
    codes, pointers = modulate(sine(RECORD, SIGNAL_DBFS, signal_bin, RECORD), table)
    static = dac_output(codes, pointers, errors) + white
    return static, static + transition_q * dynamic.dwa_switch_counts(codes, pointers)


def array_outputs(currents, reference, thresholds, decision_noise, white, rng, transition_q=0.0):
    """Output records (LSB) of one array, and the largest error of the nine-vote table against the
    units' own errors (%).

    At the tone near 0.35 of the band the loop runs with the nine-vote table, the one-vote table, no
    table and the nine-vote table reversed, each with the switching term, and with the nine-vote table
    also without it (static). The tone near 0.1 of the band runs with the nine-vote table only, with
    and without the term. Every record carries the same output noise record white."""
    errors = unit_errors(currents)
    differences = np.asarray(currents) - reference
    tables = {votes: table_lsb(trim_codes(differences, thresholds, decision_noise, votes, rng)) for votes in VOTES}
    cases = {"trimmed": tables[9], "one_vote": tables[1], "no_table": None, "reversed": -tables[9]}
    outputs = {}
    for case, table in cases.items():
        static, outputs[case] = loop_records(SIGNAL_BIN, table, errors, white, transition_q)
        if case == "trimmed":
            outputs["static"] = static
    outputs["low_tone_static"], outputs["low_tone"] = loop_records(LOW_SIGNAL_BIN, tables[9], errors, white,
                                                                   transition_q)
    return outputs, 100 * float(np.max(np.abs(tables[9] - errors)))


def array_sndr(currents, reference, thresholds, decision_noise, white, rng, transition_q=0.0):
    """SNDR of each record of array_outputs, and the nine-vote table's largest error."""
    outputs, table_error = array_outputs(currents, reference, thresholds, decision_noise, white, rng, transition_q)
    result = {case: sndr_db(output, LOW_SIGNAL_BIN if case.startswith("low_tone") else SIGNAL_BIN)
              for case, output in outputs.items()}
    result["table_error_pct"] = table_error
    return result


def read_seed(text):
    """Seed of the model's noise, from SIGNOFF_SEED when it is set."""
    if text is None or text == "":
        return DEFAULT_SEED
    if not text.strip().isdigit():
        raise MeasureError(f"SIGNOFF_SEED is not a whole number: {text!r}")
    return int(text)


def noise_records(noise_lsb, seed):
    """White output noise (LSB) whose in-band part is noise_lsb rms, and the random streams of the
    two arrays' decisions, all from one seed."""
    white_rng, own_rng, stressed_rng = (np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(3))
    return noise_lsb * np.sqrt(OSR) * white_rng.standard_normal(RECORD), own_rng, stressed_rng


def figures(inputs, seed):
    """Figures of the bench from its block inputs: unit currents and the reference unit's (A), the
    comparator thresholds and trim DAC levels at each code (A), decision noise per comparison (A),
    output noise at codes 16 and 32 (V), one LSB of the differential output (V) and the period
    averages of the differential output (V) over the cycles of dynamic.transition_sequence."""
    currents = np.asarray(inputs["currents"], dtype=float)
    mean = float(levels(currents)[-1] / UNITS)
    reference = float(inputs["reference"])
    thresholds = np.asarray(inputs["thresholds"], dtype=float)
    trim_levels = np.asarray(inputs["trim_levels"], dtype=float)
    if thresholds.shape != (8,) or trim_levels.shape != (8,):
        raise MeasureError("need a threshold and a trim level at each of the eight codes")
    decision = float(inputs["decision_noise"])
    noise = worst([inputs["noise_code16"], inputs["noise_code32"]], "max")
    lsb = float(inputs["lsb"])
    for name, value in (("reference unit", reference), ("decision noise", decision), ("output noise", noise),
                        ("LSB", lsb)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} is {value!r}, which no run of the blocks gives")

    halves, patterns = dynamic.transition_sequence()
    transition_q = dynamic.transition_q(inputs["transition_averages"], lsb)
    transition_repeat = dynamic.repeat_spread(inputs["transition_averages"], halves, patterns) / lsb
    print(f"switching term {transition_q:.3g} LSB a unit", flush=True)

    white, own_rng, stressed_rng = noise_records(noise / lsb, seed)

    print("running the loop on the sample's own array", flush=True)
    own = array_sndr(currents, reference, thresholds, decision, white, own_rng, transition_q)
    print("running the loop on the stressed array", flush=True)
    stressed = array_sndr(stressed_array(currents, reference, thresholds), reference, thresholds, decision, white,
                          stressed_rng, transition_q)

    result = {"sndr_db": worst([array[case] for array in (own, stressed) for case in ("trimmed", "low_tone")], "min"),
              "transition_q_lsb": transition_q, "transition_repeat_lsb": transition_repeat}
    for label, array in (("own", own), ("stressed", stressed)):
        result[f"{label}_sndr_db"] = array["trimmed"]
        result[f"{label}_low_tone_sndr_db"] = array["low_tone"]
        result[f"{label}_static_sndr_db"] = array["static"]
        result[f"{label}_low_tone_static_sndr_db"] = array["low_tone_static"]
        result[f"{label}_one_vote_sndr_db"] = array["one_vote"]
        result[f"{label}_no_table_sndr_db"] = array["no_table"]
        result[f"{label}_reversed_sndr_db"] = array["reversed"]
        result[f"{label}_table_error_pct"] = array["table_error_pct"]
    result["unit_sigma_pct"] = sigma_over_mean_pct(currents)
    result["reference_error_pct"] = 100 * (reference / mean - 1)
    result["trim_step_na"] = 1e9 * (trim_levels[7] - trim_levels[0]) / 7
    result["sense_offset_na"] = 1e9 * float(np.mean(thresholds - trim_levels))
    result["range_centre_na"] = 1e9 * (thresholds[1] + thresholds[7]) / 2
    result["decision_noise_pct"] = 100 * decision / mean
    result["output_noise_uv"] = 1e6 * noise
    result["lsb_mv"] = 1e3 * lsb
    return result


def block_inputs():
    """Unit currents, sense thresholds, decision noise, output noise and the switching transient from runs
    of the blocks at the corner and sample that signoff sets, and the CPU seconds of the transient."""
    currents, reference = spice.unit_currents("model_units")
    thresholds, trim_levels = spice.sense_thresholds(reference, "model_sense")
    decision = spice.decision_noise("model_decision")
    noise16, noise32, lsb = spice.output_noise("model_noise")
    halves, _ = dynamic.transition_sequence()
    time, output, edges, cpu = spice.core_transient(dynamic.half_selects(halves), "model_transition")
    averages = dynamic.period_averages(time, output, edges)
    return {"currents": currents, "reference": reference, "thresholds": thresholds, "trim_levels": trim_levels,
            "decision_noise": decision, "noise_code16": noise16, "noise_code32": noise32, "lsb": lsb,
            "transition_averages": averages.tolist()}, cpu


def main():
    try:
        seed = read_seed(os.environ.get("SIGNOFF_SEED"))
        print(f"model seed {seed}", flush=True)
        inputs, transition_cpu = block_inputs()
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            Path(folder, INPUTS_FILE).write_text(json.dumps({"seed": seed, **inputs}, indent=1) + "\n")
        result = figures(inputs, seed)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    result["transition_cpu_s"] = transition_cpu
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
