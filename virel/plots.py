"""Datasheet plots from a signoff run."""

import argparse
import json
from pathlib import Path

import numpy as np

from . import dynamic, inl, measure, model, post, seeds

RUNS = Path("build/signoff/virel/spec")


def _figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    return plt, figure, axes


def _save(plt, figure, out):
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"wrote {out}")


def _run(runs, bench, corner="tt"):
    """The first run folder of a bench at a corner, a sample's where the bench has samples."""
    folders = sorted(path for path in (runs / bench).glob(f"{corner}*") if path.is_dir())
    if not folders:
        raise measure.MeasureError(f"no run of {bench} at {corner} under {runs}")
    return folders[0]


def settling(runs, out):
    folder = _run(runs, "settling")
    time, outp, outn = measure.read_columns(folder / "settling.dat", 2)
    plt, figure, axes = _figure()
    axes.plot(time * 1e9, (outn - outp) * 1e3, linewidth=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(outn) - v(outp) (mV)")
    axes.set_title("Full-scale steps at tt, extracted array")
    _save(plt, figure, out)


def trim_table(runs, out):
    folder = _run(runs, "calibration")
    codes, levels = post.trim_table(folder)
    entries = measure.table_entries_pct(codes)
    errors = measure.unit_errors_pct(levels)
    plt, figure, axes = _figure()
    units = np.arange(len(codes))
    axes.plot(units, errors, "o", markersize=4, label="unit error (walk)")
    axes.plot(units, entries - entries.mean(), "_", markersize=10, markeredgewidth=2, label="table entry")
    axes.set_xlabel("unit")
    axes.set_ylabel("error from array mean (%)")
    axes.set_title(f"Trim table against unit errors, tt, {folder.name}, extracted array")
    axes.legend(loc="lower right", fontsize=8)
    _save(plt, figure, out)


def worst_run(runs, bench, row):
    """Where a row of the run took its worst value (a row with a lower bound), the value, and the run folder."""
    table = runs / "values.csv"
    values = seeds.read_rows(table, (row,))[row]
    if not values:
        raise measure.MeasureError(f"{table} has no values of {row}")
    where = min(values, key=values.get)
    value = values[where]
    folder = runs / bench / where.replace(" ", "_")
    if not folder.is_dir():
        raise measure.MeasureError(f"no run folder {folder} for {row} at {where}")
    return where, value, folder


def spectrum(runs, out):
    where, value, folder = worst_run(runs, "model", "sndr")
    inputs = json.loads((folder / model.INPUTS_FILE).read_text())
    thresholds = np.asarray(inputs["thresholds"])
    noise = max(inputs["noise_code16"], inputs["noise_code32"]) / inputs["lsb"]
    white, own_rng, stressed_rng = model.noise_records(noise, inputs["seed"])
    transition_q = dynamic.transition_q(inputs["transition_averages"], inputs["lsb"])
    arrays = {"own array": (inputs["currents"], own_rng),
              "stressed array": (model.stressed_array(inputs["currents"], inputs["reference"], thresholds),
                                 stressed_rng)}

    # Find the array and tone that set the row
    worst = None
    for label, (currents, rng) in arrays.items():
        outputs, _ = model.array_outputs(currents, inputs["reference"], thresholds, inputs["decision_noise"], white,
                                         rng, transition_q)
        for case, static, signal_bin in (("trimmed", "static", model.SIGNAL_BIN),
                                         ("low_tone", "low_tone_static", model.LOW_SIGNAL_BIN)):
            sndr = model.sndr_db(outputs[case], signal_bin)
            if worst is None or sndr < worst[0]:
                worst = (sndr, label, signal_bin, outputs[case], outputs[static])
    sndr, label, signal_bin, dynamic_record, static_record = worst
    if abs(sndr - value) > 0.01:
        raise measure.MeasureError(f"the model gives {sndr:.2f} dB at {where}, not the row's {value:.2f} dB")

    # Scale each spectrum so that the signal bin reads its level in dBFS
    window = np.hanning(model.RECORD)
    frequency = np.fft.rfftfreq(model.RECORD, 1 / 100e6)
    plt, figure, axes = _figure()
    for record, name in ((dynamic_record, "with the switching term"), (static_record, "without the switching term")):
        power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
        level = 10 * np.log10(power / power[signal_bin]) + model.SIGNAL_DBFS
        axes.semilogx(frequency[1:] / 1e6, level[1:], linewidth=0.6,
                      label=f"{name}, SNDR {model.sndr_db(record, signal_bin):.1f} dB")
    axes.axvline(100 / (2 * model.OSR), color="black", linewidth=0.8, linestyle="--")
    axes.set_xlim(0.01, 50)
    axes.set_ylim(-160, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS, Hann window)")
    axes.set_title(f"Model, worst sndr at {where}, {label}, q {transition_q:.1e} LSB", fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    _save(plt, figure, out)


def inl_plot(runs, out):
    folder = _run(runs, "inl")
    cases = json.loads((folder / inl.LEVELS_FILE).read_text())
    plt, figure, axes = _figure()
    codes = np.arange(model.UNITS + 1)
    for case, (units, levels) in cases.items():
        line, = axes.plot(codes, model.static_inl(levels), "o", markersize=3, label=f"{case}, DC sweep")
        axes.plot(codes, model.static_inl(model.levels(units)), color=line.get_color(), linewidth=1,
                  label=f"{case}, model")
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_title(f"Untrimmed static INL at tt, {folder.name}, extracted array")
    axes.legend(loc="lower center", fontsize=8)
    _save(plt, figure, out)


PLOTS = {"spectrum_worst": spectrum, "inl_tt": inl_plot, "settling_tt": settling, "trim_table_tt": trim_table}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc", type=Path, help="folder for the PNG files")
    parser.add_argument("--runs", default=RUNS, type=Path, help="the spec folder of a signoff run")
    args = parser.parse_args()
    for name, draw in PLOTS.items():
        print(f"drawing {name} from {args.runs}")
        draw(args.runs, args.out / f"{name}.png")


if __name__ == "__main__":
    main()
