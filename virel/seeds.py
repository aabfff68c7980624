"""Spread of the switching term over mismatch draws."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError

Q_ROW = "transition_error"
SNDR_ROW = "sndr"
# One-sided 95% point of the standard normal, for the lower chi-square quantile
Z_95 = 1.6449


def chi_square_lower(freedom, z=Z_95):
    """Lower 5% point of the chi-square distribution (Wilson and Hilferty), within 0.1% from 15
    degrees of freedom up."""
    if freedom < 2:
        raise MeasureError(f"{freedom} degrees of freedom are too few for a bound on a sigma")
    term = 2 / (9 * freedom)
    return freedom * (1 - term - z * np.sqrt(term)) ** 3


def sigma_bound(values):
    """Sample sigma and its one-sided 95% upper bound."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("need three or more finite values for a sigma and its bound")
    sigma = float(values.std(ddof=1))
    freedom = values.size - 1
    return sigma, sigma * float(np.sqrt(freedom / chi_square_lower(freedom)))


def read_rows(path, rows):
    """Values of the named rows in a signoff values.csv, keyed by row and then by where they were taken."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {row: {} for row in rows}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table with row, where and value columns")
        for record in reader:
            if record["row"] in found:
                try:
                    found[record["row"]][record["where"]] = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: {record['row']} at {record['where']} is not a number") from None
    return found


def summary(path, samples):
    """Range, mean, sigma and its bound of q, and the worst sndr, over one corner's draws, which must
    all be present in both rows."""
    found = read_rows(path, (Q_ROW, SNDR_ROW))
    for row, values in found.items():
        if len(values) != samples:
            raise MeasureError(f"{path}: {row} has {len(values)} of {samples} draws")
    if set(found[Q_ROW]) != set(found[SNDR_ROW]):
        raise MeasureError(f"{path}: the {Q_ROW} and {SNDR_ROW} rows come from different draws")
    q = np.array(list(found[Q_ROW].values()))
    sigma, bound = sigma_bound(q)
    sndr = found[SNDR_ROW]
    worst = min(sndr, key=sndr.get)
    return {"draws": samples, "q_min": float(q.min()), "q_max": float(q.max()), "q_mean": float(q.mean()),
            "q_sigma": sigma, "q_sigma_bound": bound, "sndr_worst": sndr[worst], "sndr_worst_at": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("tables", nargs="+", help="values.csv of each corner's run")
    args = parser.parse_args(argv)
    failed = False
    for table in args.tables:
        try:
            result = summary(table, args.samples)
        except MeasureError as error:
            print(f"seeds: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{table}: {result['draws']} draws, q {result['q_min']:.6f} to {result['q_max']:.6f} LSB, "
              f"mean {result['q_mean']:.6f}, sigma {result['q_sigma']:.6f} (95% bound {result['q_sigma_bound']:.6f}), "
              f"worst sndr {result['sndr_worst']:.2f} dB at {result['sndr_worst_at']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
