"""Datasheet plots from a signoff run."""

import argparse
from pathlib import Path

import numpy as np

from . import measure, post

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
    errors = 100 * (levels / levels.mean() - 1)
    plt, figure, axes = _figure()
    units = np.arange(len(codes))
    axes.plot(units, errors, "o", markersize=4, label="unit error (walk)")
    axes.plot(units, entries - entries.mean(), "_", markersize=10, markeredgewidth=2, label="table entry")
    axes.set_xlabel("unit")
    axes.set_ylabel("error from array mean (%)")
    axes.set_title(f"Trim table against unit errors, tt, {folder.name}, extracted array")
    axes.legend(loc="lower right", fontsize=8)
    _save(plt, figure, out)


PLOTS = {"settling_tt": settling, "trim_table_tt": trim_table}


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
