"""Post-processing of the benches: reads a run's folder and prints its figures."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, stimulus

SAMPLE_AT_NS = 9.5
SETTLE_BAND_V = 1.28e-3
WALK_READ_BEFORE_S = 1e-9
STREAM = Path("tests/cases/function_stream.txt")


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


def function(folder):
    """Largest sample error after gain and offset, and supply power, over the recorded samples."""
    (vdd,) = measure.read_figures(_log(folder), ["supply_v"])
    time, outp, outn, supply_a, supply_d = measure.read_columns(folder / "function.dat", 4)
    codes = np.loadtxt(STREAM, usecols=1, dtype=int)
    recorded = np.arange(stimulus.WARMUP, len(codes))
    edges = (stimulus.FIRST_EDGE_NS + recorded * stimulus.PERIOD_NS) * 1e-9
    volts = measure.sample_at(time, outn - outp, edges + SAMPLE_AT_NS * 1e-9)
    start, stop = edges[0], edges[-1] + stimulus.PERIOD_NS * 1e-9
    window = (time >= start) & (time <= stop)
    current = -np.trapezoid((supply_a + supply_d)[window], time[window]) / (time[window][-1] - time[window][0])
    return {"code_error_lsb": measure.code_error_lsb(codes[recorded], volts), "power_mw": 1e3 * vdd * current}


def settling(folder):
    """Settling into 0.1% of the full-scale step after the clock edges of both steps."""
    rise_edge, fall_edge, rise_stop, fall_stop = measure.read_figures(
        _log(folder), ["edge_up_s", "edge_down_s", "end_up_s", "end_down_s"])
    time, outp, outn = measure.read_columns(folder / "settling.dat", 2)
    up = measure.settle_time(time, outn - outp, rise_edge, rise_stop, SETTLE_BAND_V)
    down = measure.settle_time(time, outn - outp, fall_edge, fall_stop, SETTLE_BAND_V)
    return {"settle_up_ns": up * 1e9, "settle_down_ns": down * 1e9, "settle_ns": measure.worst([up, down], "max") * 1e9}


def calibration(folder):
    """Table read from table_data against each unit's settled level on outp, taken in the same run."""
    threshold, start, slot = measure.read_figures(_log(folder), ["logic_threshold_v", "walk_start_s", "walk_slot_s"])
    time, clock, data, valid, outp, vdda = measure.read_columns(folder / "table.dat", 5)
    codes = measure.decode_table(time, clock, data, valid, threshold)
    instants = start + slot * np.arange(1, 33) - WALK_READ_BEFORE_S
    levels = measure.sample_at(time, vdda - outp, instants)
    figures = {"trim_error_pct": measure.trim_error_pct(codes, levels), "codes_missing": measure.codes_missing(codes)}
    for unit, code in enumerate(codes):
        figures[f"trim_code_{unit}"] = code
    return figures


BENCHES = {"array_dc": array_dc, "noise": noise, "headroom": headroom, "driver": driver, "comparator": comparator,
           "function": function, "settling": settling, "calibration": calibration}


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
