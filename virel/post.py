"""Post-processing of the benches: reads a run's folder and prints its figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import dynamic, measure, model, stimulus

SAMPLE_AT_NS = 9.5
SETTLE_BAND_V = 1.28e-3
# a 1 ns step limit leaves at least ten saved points a period
MIN_PERIOD_POINTS = 10
WALK_READ_BEFORE_S = 1e-9
STREAM = Path("tests/cases/function_stream.txt")
LONG_STREAM = Path("build/stream_residual/function_stream.txt")
# nodes that the stream_residual bench saves after its outputs and supplies
STREAM_PROBES = (("vbn", "xcore.vbn"), ("vbc", "xcore.vbc"), ("ibias", "ibias"), ("level0", "xcore.xdriver.xd0.level"),
                 ("level16", "xcore.xdriver.xd16.level"))
STRESSED_UNITS = tuple(range(1, 32, 2))
TRIM_THRESHOLDS = range(1, 8)


def _log(folder):
    path = folder / "run.log"
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def array_dc(folder):
    """Sigma over mean of the 32 single-unit drops."""
    names = [f"unit_drop_mv_{unit}" for unit in range(32)]
    drops = measure.read_figures(_log(folder), names)
    return {"unit_sigma_pct": measure.sigma_over_mean_pct(drops)}


def _worst_of(folder, names, pick):
    return measure.worst(measure.read_figures(_log(folder), names), pick)


def noise(folder):
    """The worse of codes 16 and 32."""
    return {"out_noise_uv": _worst_of(folder, ["noise_code16_uv", "noise_code32_uv"], "max")}


def headroom(folder):
    """The least saturation margin of the output-path devices."""
    return {"sat_margin_mv": _worst_of(folder, ["margin_m1_mv", "margin_m2_mv", "margin_sp_mv"], "min")}


def driver(folder):
    """The slowest clock-to-crossing delay of the driver's edges."""
    return {"delay_ns": _worst_of(folder, [f"edge_delay_ns_{edge}" for edge in (20, 30, 40, 70)], "max")}


def comparator(folder):
    """The largest deviation of a trim threshold from its ideal."""
    return {"trim_error_na": _worst_of(folder, [f"threshold_error_na_{code}" for code in range(8)], "max")}


def _settled(time, differential, recorded):
    """Settled samples of each recorded period and of the period before it."""
    edges = (stimulus.FIRST_EDGE_NS + np.append(recorded[0] - 1, recorded) * stimulus.PERIOD_NS) * 1e-9
    values = measure.sample_at(time, differential, edges + SAMPLE_AT_NS * 1e-9)
    return values[1:], values[:-1]


def _stream(time, differential, codes, selects):
    """Fit of the period averages of a stream run over its recorded samples, with the settled samples
    of each recorded period and the one before it."""
    recorded = np.arange(stimulus.WARMUP, len(codes))
    edges = (stimulus.FIRST_EDGE_NS + recorded * stimulus.PERIOD_NS) * 1e-9
    bounds = np.append(edges, edges[-1] + stimulus.PERIOD_NS * 1e-9)
    points = np.diff(np.searchsorted(time, bounds))
    if points.min() < MIN_PERIOD_POINTS:
        raise measure.MeasureError(f"a period holds only {points.min()} saved points, fewer than "
                                   f"{MIN_PERIOD_POINTS}, so its average is not resolved")
    averages = dynamic.period_averages(time, differential, bounds)
    settled, previous_settled = _settled(time, differential, recorded)
    switches = dynamic.switch_counts(selects)[recorded - 1]
    fit = dynamic.stream_fit(averages, settled, previous_settled, codes[recorded], codes[recorded - 1], switches)
    fit["band_share"] = dynamic.band_share(fit["residuals"], model.OSR)
    return {"recorded": recorded, "bounds": bounds, "points": points, "averages": averages, "settled": settled,
            "previous_settled": previous_settled, "switches": switches, "fit": fit}


def _stream_figures(fit):
    return {"stream_q_lsb": fit["q_lsb"], "stream_q_se_lsb": fit["q_se_lsb"], "stream_level_q_lsb": fit["level_q_lsb"],
            "stream_isi": fit["isi"], "stream_residual_lsb": fit["residual_lsb"],
            "stream_residual_band": fit["band_share"]}


def function(folder):
    """Largest sample error after gain and offset, supply power, and the fit of the period averages
    against the settled output, the number of units that switch and its level term, over the recorded
    samples, with the rms of what the fit leaves and the share of it that lies in the band."""
    (vdd,) = measure.read_figures(_log(folder), ["supply_v"])
    time, outp, outn, supply_a, supply_d = measure.read_columns(folder / "function.dat", 4)
    codes, selects = dynamic.read_stream(STREAM)
    run = _stream(time, outn - outp, codes, selects)
    bounds = run["bounds"]
    window = (time >= bounds[0]) & (time <= bounds[-1])
    current = -np.trapezoid((supply_a + supply_d)[window], time[window]) / (time[window][-1] - time[window][0])
    return {"code_error_lsb": measure.code_error_lsb(codes[run["recorded"]], run["settled"]),
            "power_mw": 1e3 * vdd * current, **_stream_figures(run["fit"]), "period_points_min": int(run["points"].min())}


def stream_residual(folder):
    """The fit of the long stream, and how the residual that code, ISI and the switch count leave follows
    the level term and the period averages of the bias lines and gate levels."""
    names = [name for name, _ in STREAM_PROBES]
    time, outp, outn, *probes = measure.read_columns(folder / "stream_residual.dat", 2 + len(names))
    codes, selects = dynamic.read_stream(LONG_STREAM)
    run = _stream(time, outn - outp, codes, selects)
    recorded, switches = run["recorded"], run["switches"]
    figures = _stream_figures(run["fit"])
    figures["stream_samples"] = recorded.size

    # Refit without the level term
    level = switches * (codes[recorded - 1] - dynamic.HALF)
    plain = dynamic.stream_fit(run["averages"], run["settled"], run["previous_settled"], codes[recorded],
                               codes[recorded - 1], switches, level=False)["residuals"]
    figures["plain_residual_lsb"] = float(np.sqrt(np.mean(plain ** 2)))
    figures["plain_residual_band"] = dynamic.band_share(plain, model.OSR)
    figures["level_correlation"] = float(np.corrcoef(plain, level)[0, 1])

    # Follow each probe over the periods
    for name, values in zip(names, probes):
        means = dynamic.period_averages(time, values, run["bounds"])
        figures[f"{name}_swing_mv"] = 1e3 * float(np.ptp(means))
        figures[f"{name}_correlation"] = float(np.corrcoef(plain, means)[0, 1])
    return figures


def settling(folder):
    """Settling into 0.1% of the full-scale step after the clock edges of both steps."""
    rise_edge, fall_edge, rise_stop, fall_stop = measure.read_figures(
        _log(folder), ["edge_up_s", "edge_down_s", "end_up_s", "end_down_s"])
    time, outp, outn = measure.read_columns(folder / "settling.dat", 2)
    up = measure.settle_time(time, outn - outp, rise_edge, rise_stop, SETTLE_BAND_V)
    down = measure.settle_time(time, outn - outp, fall_edge, fall_stop, SETTLE_BAND_V)
    return {"settle_up_ns": up * 1e9, "settle_down_ns": down * 1e9, "settle_ns": measure.worst([up, down], "max") * 1e9}


def _sizing(folder):
    """Bench currents for the stressed units from the sense-path runs at the start of the calibration bench.

    Every quantity is a current relative to unit 0. The preamplifier is linear over the small differences
    that its balancing probe leaves, so each output difference is read as a current through the scale run.
    """
    path = folder / "sizing.txt"
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    probes = measure.read_figures(text, [f"threshold_probe_a_{code}" for code in TRIM_THRESHOLDS])
    diffs = measure.read_figures(text, [f"threshold_diff_v_{code}" for code in TRIM_THRESHOLDS])
    scale_probe, scale_diff = measure.read_figures(text, ["scale_probe_a", "scale_diff_v"])
    units = measure.read_figures(text, [f"unit_diff_v_{unit}" for unit in STRESSED_UNITS])
    gain_unit, gain_probe, gain_test, gain_diff = measure.read_figures(
        text, ["gain_unit", "gain_probe_a", "gain_test_a", "gain_diff_v"])
    comparator_probe, comparator_range = measure.read_figures(text, ["comparator_probe_a", "comparator_range_a"])
    if gain_unit not in STRESSED_UNITS or gain_test <= 0:
        raise measure.MeasureError("the gain run needs a stressed unit and a positive test current")
    if abs(comparator_probe) >= comparator_range:
        raise measure.MeasureError("the comparator search ended at the end of its range")

    # Scale the preamplifier from the probe step at code 4
    middle = TRIM_THRESHOLDS.index(4)
    scale = (scale_diff - diffs[middle]) / (scale_probe - probes[middle])
    if not scale > 0:
        raise measure.MeasureError(f"the preamplifier output falls as the cal current rises ({scale:.3g} V/A)")

    # Place the thresholds, the units and the comparator in the frame of unit 0
    preamp = np.array(probes) - np.array(diffs) / scale
    levels = preamp[middle] + np.array(units) / scale
    gain_level = levels[STRESSED_UNITS.index(int(gain_unit))]
    gain = (gain_level + gain_probe - preamp[middle] - gain_diff / scale) / gain_test
    shift = comparator_probe - preamp[middle]
    thresholds = preamp + shift

    # Two units a code, in the middle of the code
    codes = [index // 2 for index in range(len(STRESSED_UNITS))]
    currents = measure.source_currents(levels, codes, measure.code_middles(thresholds), gain)
    return {"scale": scale, "gain": gain, "shift": shift, "thresholds": thresholds, "levels": levels,
            "codes": codes, "currents": currents}


def calibration_stress(folder):
    """Current to drive into each stressed unit's source, read by the calibration bench before its trim."""
    return {f"stress_current_a_{unit}": current for unit, current in zip(STRESSED_UNITS, _sizing(folder)["currents"])}


def trim_table(folder):
    """Codes read from table_data, and each unit's settled level on outp from the walk of the same run."""
    threshold, start, slot, bias, supply = measure.read_figures(
        _log(folder), ["logic_threshold_v", "walk_start_s", "walk_slot_s", "bias_start_v", "supply_v"])
    if not 0 < bias < supply:
        raise measure.MeasureError(f"vbn starts at {bias:.3g} V, outside the supply: a false operating point")
    time, clock, data, valid, outp, vdda = measure.read_columns(folder / "table.dat", 5)
    codes = measure.decode_table(time, clock, data, valid, threshold)
    instants = start + slot * np.arange(1, 33) - WALK_READ_BEFORE_S
    return codes, measure.sample_at(time, vdda - outp, instants)


def calibration(folder):
    """Table read from table_data against each unit's settled level on outp, taken in the same run."""
    codes, levels = trim_table(folder)
    stressed, = measure.read_figures(_log(folder), ["stress_flag"])
    figures = {"trim_error_pct": measure.trim_error_pct(codes, levels), "codes_missing": measure.codes_missing(codes)}
    for unit, code in enumerate(codes):
        figures[f"trim_code_{unit}"] = code
    for unit, error in enumerate(measure.unit_errors_pct(levels)):
        figures[f"unit_error_pct_{unit}"] = error

    # Record the sense path, and how the stressed units were placed
    sizing = _sizing(folder)
    figures["stress_gain"] = sizing["gain"]
    figures["comparator_shift_na"] = 1e9 * sizing["shift"]
    if not stressed:
        return figures
    figures["stress_codes_moved"] = sum(codes[unit] != code for unit, code in zip(STRESSED_UNITS, sizing["codes"]))
    for unit, current in zip(STRESSED_UNITS, sizing["currents"]):
        figures[f"stress_current_na_{unit}"] = 1e9 * current
    return figures


BENCHES = {"array_dc": array_dc, "noise": noise, "headroom": headroom, "driver": driver, "comparator": comparator,
           "function": function, "stream_residual": stream_residual, "settling": settling, "calibration": calibration,
           "calibration_stress": calibration_stress}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(args.dir))
    except (measure.MeasureError, OSError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
