"""Figures of the sequencer's stock OpenROAD flow."""

import json
import re
import sys
from pathlib import Path

from .measure import NUMBER, MeasureError

SLOW = "ss_100C_1v60"
FAST = "ff_n40C_1v95"
TYPICAL = "tt_025C_1v80"
LOGS = Path("logs/sky130hd/trim_sequencer/base")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def _metrics(path):
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    return data


def _count(data, key, path):
    value = data.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"{path}: no count {key}")
    return value


def route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    return _count(_metrics(path), "detailedroute__route__drc_errors", path)


def cell_count(path):
    """Standard cells of the final netlist, tap cells and fillers left out."""
    data = _metrics(path)
    cells = _count(data, "finish__design__instance__count", path)
    taps = _count(data, "finish__design__instance__count__class:tap_cell", path)
    if taps > cells:
        raise MeasureError(f"{path}: more tap cells than cells")
    return cells - taps


def worst_slack(text, check):
    """Worst slack in ns that OpenSTA's report_worst_slack gives for check 'max' (setup) or 'min' (hold)."""
    found = re.findall(rf"^worst slack {check} ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one worst {check} slack, found {len(found)}")
    return float(found[0])


def total_power_mw(text, section):
    """Total of the power table that follows the line 'section', in mW."""
    start = re.search(rf"^{re.escape(section)}$", text, re.MULTILINE)
    if not start:
        raise MeasureError(f"no power report '{section}'")
    table = re.split(r"^power ", text[start.end():], maxsplit=1, flags=re.MULTILINE)[0]
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+\S+%\s*$", table, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"power report '{section}' has no single total")
    watts = float(found[0])
    if watts <= 0:
        raise MeasureError(f"power report '{section}' gives {watts} W")
    return 1e3 * watts


def worst(slacks):
    """Corner and value of the smallest slack."""
    if not slacks:
        raise MeasureError("no corner timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def figures(work):
    """Every figure of one flow run in the folder work."""
    work = Path(work)
    timing = {corner: _read(work / f"timing_{corner}.log") for corner in (SLOW, FAST, TYPICAL)}
    setup = {corner: worst_slack(timing[corner], "max") for corner in (SLOW, FAST)}
    hold = {corner: worst_slack(timing[corner], "min") for corner in (SLOW, FAST)}
    result = {"route_violations": route_violations(work / LOGS / "5_2_route.json"),
              "setup_slack_ns": worst(setup)[1],
              "hold_slack_ns": worst(hold)[1]}
    for name, corner in (("slow", SLOW), ("fast", FAST)):
        result[f"setup_slack_{name}_ns"] = setup[corner]
        result[f"hold_slack_{name}_ns"] = hold[corner]
    result["cells"] = cell_count(work / LOGS / "6_report.json")
    result["power_mw"] = total_power_mw(timing[TYPICAL], "power while idle")
    result["power_trim_mw"] = total_power_mw(timing[TYPICAL], "power during a trim")
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m virel.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
