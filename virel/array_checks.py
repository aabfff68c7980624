"""Checks of the drawn unit array: gate-line coupling and the unit-current profile."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import spice
from .measure import MeasureError

UNITS = 32
SUFFIXES = [str(index) for index in range(UNITS)] + ["r"]
GATE = re.compile(r"g[pnc](\d+|r)")
NODE = re.compile(r"xu(\d+|r)_(com|mid)")
SOURCE = re.compile(r"xu(\d+)_src")
# Blocks that the profile's operating point hangs on the array, as schematics
NEIGHBOURS = ("bias_mirror", "output_load", "trim_dac", "preamp")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)[a-zA-Z]*")


def net_of(node):
    """The net that a node belongs to, with the piece that resistance extraction adds (NET__piece) removed."""
    return node.split("__", 1)[0].lower()


def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise MeasureError(f"not a capacitance: {text!r}")
    return float(match[1]) * SCALES.get(match[2].lower(), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def gate_coupling(text, suffixes=SUFFIXES):
    """Largest capacitance from a unit's gate line to another unit's com or mid, in F, with the two nets.

    The capacitance of a pair is the sum over every C line between their pieces, in either order.
    Every gate line and every com and mid net of the units named by suffixes must appear in the
    netlist, so that a netlist with other names cannot pass."""
    pairs = {}
    seen = set()
    capacitors = 0
    for line in logical_lines(text):
        words = line.split()
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise MeasureError(f"capacitor line without a value: {line!r}")
            capacitors += 1
            first, second = net_of(words[1]), net_of(words[2])
            value = parse_value(words[3])
            for gate, node in ((first, second), (second, first)):
                gate_match, node_match = GATE.fullmatch(gate), NODE.fullmatch(node)
                if gate_match and node_match and gate_match[1] != node_match[1]:
                    pairs[gate, node] = pairs.get((gate, node), 0.0) + value
        if words[0][0] not in ".":
            seen.update(net_of(word) for word in words[1:] if "=" not in word)
    if capacitors == 0:
        raise MeasureError("no capacitor lines in the netlist")
    expected = {f"g{kind}{suffix}" for kind in "pnc" for suffix in suffixes}
    expected |= {f"xu{suffix}_{kind}" for kind in ("com", "mid") for suffix in suffixes}
    missing = sorted(expected - seen)
    if missing:
        raise MeasureError(f"{len(missing)} nets missing from the netlist, first {', '.join(missing[:5])}")
    if not pairs:
        return 0.0, None, None
    (gate, node), value = max(pairs.items(), key=lambda item: item[1])
    return value, gate, node


def unit_profile_pct(currents):
    """Largest deviation of a unit current from the mean of all of them, in %."""
    if len(currents) != UNITS:
        raise MeasureError(f"expected {UNITS} unit currents, found {len(currents)}")
    signs = {value > 0 for value in currents}
    if len(signs) != 1 or 0 in currents:
        raise MeasureError("unit currents are not all of one sign")
    mean = sum(currents) / len(currents)
    return 100 * max(abs(value / mean - 1) for value in currents)


def coupling_main(netlist):
    if not netlist or not Path(netlist).is_file():
        raise MeasureError(f"extracted netlist {netlist!r} is missing")
    print(f"reading {netlist}", flush=True)
    value, gate, node = gate_coupling(Path(netlist).read_text(errors="replace"))
    if gate:
        print(f"largest pair: {gate} to {node}")
    print(f"gate_coupling_ff = {value * 1e15:.5g}")


def array_lines(text, name="unit_array"):
    """Logical lines inside the named subcircuit of a netlist."""
    lines, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return lines


def segment_probes(text, units=UNITS):
    """The two nodes of the Rs segment that ends on each unit's src, src side first, in unit order.

    Every unit's first segment is the same device, so the drops across them compare the unit
    currents. Exactly one resistor of the array must end on each unit's src."""
    found = {unit: [] for unit in range(units)}
    for line in array_lines(text):
        words = line.split()
        if words[0][0] not in "Xx" or len(words) < 4 or not any("__res_" in word.lower() for word in words[3:]):
            continue
        for end, other in ((words[1], words[2]), (words[2], words[1])):
            match = SOURCE.fullmatch(net_of(end))
            if match and int(match[1]) in found:
                found[int(match[1])].append((end, other))
    wrong = [unit for unit, segments in found.items() if len(segments) != 1]
    if wrong:
        counts = ", ".join(f"unit {unit} {len(found[unit])}" for unit in wrong[:5])
        raise MeasureError(f"expected one Rs segment on each unit's src, found {counts}")
    return [found[unit][0] for unit in range(units)]


def profile_deck(probes):
    """Operating point of the array with every unit on outn, echoing the drop across each probed segment."""
    includes = [f".include {(Path('spice') / f'{block}.sp').resolve()}" for block in NEIGHBOURS]
    lines = includes + [spice.array_fragment(lambda index: "0"), ".option klu rshunt=1e12", ".control", "op"]
    for unit, (source, join) in enumerate(probes):
        lines += [f"let drop = v(xarr.{source}) - v(xarr.{join})", f'echo "unit_drop_{unit} = $&drop"']
    lines.append(".endc")
    return "\n".join(lines)


def profile_main(netlist):
    if not netlist or not Path(netlist).is_file():
        raise MeasureError(f"extracted netlist {netlist!r} is missing")
    print(f"reading {netlist}", flush=True)
    probes = segment_probes(Path(netlist).read_text(errors="replace"))
    names = [f"unit_drop_{unit}" for unit in range(UNITS)]
    figures = spice.run("unit_profile", profile_deck(probes), names)
    drops = [figures[name] for name in names]
    mean = sum(drops) / UNITS
    for unit, value in enumerate(drops):
        print(f"unit {unit}: {100 * (value / mean - 1):+.4f} %")
    print(f"operating point in {figures['cpu_s']:.1f} CPU-s")
    print(f"unit_profile_pct = {unit_profile_pct(drops):.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks of the drawn unit array.")
    parser.add_argument("check", choices=["coupling", "profile"])
    args = parser.parse_args(argv)
    try:
        if args.check == "coupling":
            coupling_main(os.environ.get("SIGNOFF_NETLIST"))
        else:
            profile_main(os.environ.get("SIGNOFF_NETLIST"))
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
