"""Draws the datasheet's plots from the runs of signoff sim."""

import argparse
from pathlib import Path

import numpy as np

from . import measure, post, stimulus

RUNS = Path("build/signoff/virel/spec")


def _figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    return plt, figure, axes


def settling(folder, out):
    time, outp, outn = measure.read_columns(folder / "settling.dat", 2)
    plt, figure, axes = _figure()
    axes.plot(time * 1e9, (outn - outp) * 1e3, linewidth=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(outn) - v(outp) (mV)")
    axes.set_title("Full-scale steps at tt (schematic)")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def function(folder, out):
    time, outp, outn, _, _ = measure.read_columns(folder / "function.dat", 4)
    codes = np.loadtxt(post.STREAM, usecols=1, dtype=int)
    recorded = np.arange(stimulus.WARMUP, len(codes))
    instants = (stimulus.FIRST_EDGE_NS + recorded * stimulus.PERIOD_NS + post.SAMPLE_AT_NS) * 1e-9
    plt, figure, axes = _figure()
    axes.plot(time * 1e9, (outn - outp) * 1e3, linewidth=0.8, label="output")
    axes.plot(instants * 1e9, measure.sample_at(time, outn - outp, instants) * 1e3, ".", markersize=4, label="samples")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(outn) - v(outp) (mV)")
    axes.set_title("-6 dBFS error-feedback stream at 100 MS/s, tt (schematic)")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--runs", default=RUNS, type=Path, help="the spec folder of a signoff run")
    args = parser.parse_args()
    folder = Path(args.out)
    for name, draw in (("settling", settling), ("function", function)):
        run = args.runs / name / "tt"
        print(f"drawing {name} from {run}")
        draw(run, folder / f"{name}_tt.png")


if __name__ == "__main__":
    main()
