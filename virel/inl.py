"""Model INL against the transistors"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, spice
from .measure import MeasureError

UNITS = spice.UNITS
HIGH_UNITS = 16
STRESS = 0.05
TEST_CURRENT_A = 1e-6
STRESS_TOLERANCE = 0.001
LEVELS_FILE = "inl_levels.json"


def case_inl(unit_currents, code_levels):
    """Largest INL difference of the model from the swept levels, and the largest swept INL, in LSB."""
    modelled = model.static_inl(model.levels(unit_currents))
    swept = model.static_inl(code_levels)
    if swept.shape != modelled.shape:
        raise MeasureError(f"expected {modelled.size} swept levels, got {swept.size}")
    if code_levels[-1] <= code_levels[0]:
        raise MeasureError("the swept levels do not rise with code")
    return float(np.max(np.abs(modelled - swept))), float(np.max(np.abs(swept)))


def figures(sample, stressed):
    """Figures of the bench from the (unit currents, code levels) of the sample and of the stressed case."""
    sample_difference, sample_inl = case_inl(*sample)
    stressed_difference, stressed_inl = case_inl(*stressed)
    return {
        "inl_difference_lsb": max(sample_difference, stressed_difference),
        "sample_inl_lsb": sample_inl,
        "sample_difference_lsb": sample_difference,
        "stressed_inl_lsb": stressed_inl,
        "stressed_difference_lsb": stressed_difference,
    }


def stress_targets(unit_currents):
    """Units 0 to 15 at 5% above the array mean, and units 16 to 31 at 5% below it."""
    currents = np.asarray(unit_currents, dtype=float)
    model.levels(currents)
    signs = np.where(np.arange(UNITS) < HIGH_UNITS, 1.0, -1.0)
    return currents.mean() * (1 + STRESS * signs)


def source_gain(total, injected, test_current=TEST_CURRENT_A):
    """Fall of a unit's current per ampere driven into its source, from all units without and with test_current."""
    gain = (total - injected) / (UNITS * test_current)
    # A degenerated unit gives gm*Rs/(1+gm*Rs), and sources that reach no unit give about zero
    if not np.isfinite(gain) or not 0.5 < gain < 1:
        raise MeasureError(f"the unit sources take the test current with a gain of {gain:.4g}, not 0.5 to 1")
    return float(gain)


def stress_currents(unit_currents, gain):
    """Current to drive into each unit's source to bring it to its stress target."""
    return (np.asarray(unit_currents, dtype=float) - stress_targets(unit_currents)) / gain


def stress_error(sample_currents, stressed_currents):
    """Largest miss of a stressed unit from its target, relative to the sample's array mean."""
    sample = np.asarray(sample_currents, dtype=float)
    stressed = np.asarray(stressed_currents, dtype=float)
    model.levels(stressed)
    return float(np.max(np.abs(stressed - stress_targets(sample))) / sample.mean())


def source_lines(prefix, values):
    """One current source from vdda into each unit's source net."""
    return "\n".join(f"{prefix}{unit} vdda xarr.xu{unit}_src {value}" for unit, value in enumerate(values))


def measure():
    """Run the sample and the stressed case on the transistors, and return the figures."""
    # Run the sample, then drive the test current into every unit with all units on outn
    test = source_lines("GTEST", ["test 0 1"] * UNITS) + "\nVTEST test 0 0"
    control = f"""dc vtest 0 {TEST_CURRENT_A} {TEST_CURRENT_A}
let total = i(vin)
let value = total[0]
echo "unit_total_a = $&value"
let value = total[1]
echo "injected_total_a = $&value"
"""
    units, _, levels, totals = spice.array_levels("sample", test, control, ["unit_total_a", "injected_total_a"])
    gain = source_gain(totals["unit_total_a"], totals["injected_total_a"])
    print(f"unit current falls by {gain:.4f} A per A driven into its source", flush=True)

    # Run the stressed case, and check that every unit moved to its target
    stress = source_lines("ISTRESS", [f"{value:.6e}" for value in stress_currents(units, gain)])
    stressed_units, _, stressed_levels, _ = spice.array_levels("stressed", stress)
    miss = stress_error(units, stressed_units)
    if miss > STRESS_TOLERANCE:
        raise MeasureError(f"a stressed unit lies {100 * miss:.3f}% of the mean from its target")

    # Keep the currents for the datasheet's plot
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        cases = {"sample": [units, levels], "stressed": [stressed_units, stressed_levels]}
        Path(folder, LEVELS_FILE).write_text(json.dumps(cases, indent=1) + "\n")

    result = figures((units, levels), (stressed_units, stressed_levels))
    result.update(stress_gain=gain, stress_error_pct=100 * miss)
    return result


def main():
    try:
        result = measure()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
