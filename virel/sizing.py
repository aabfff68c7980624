# Device sizing tables

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# process section, temperature (C), supply (V)
CORNERS = {
    "tt": ("tt", 27.0, 1.80),
    "ss_cold": ("ss", -40.0, 1.71),
    "ff_hot": ("ff", 85.0, 1.89),
}

DEVICES = ("nfet", "pfet")
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0)
WIDTH = 2.0
GMID_TARGETS = (5.0, 10.0, 15.0, 20.0)
INVERTER_WIDTHS = (0.42, 1.0, 2.0, 4.0)
PFET_RATIO = 2.0
SWEEP_STEP = 0.01
MIN_DENSITY = 0.01  # uA/um, a floor for analog bias points

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINT_LINE = re.compile(r"^\s*(\S+)\s*=\s*(" + NUMBER + r")\s*$")


def library_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"{root}/sky130A/libs.tech/combined/sky130.lib.spice"


def model(device):
    return f"sky130_fd_pr__{device}_01v8"


def junctions(width):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def instance(device, index):
    return f"m.x{device[0]}{index}.m{model(device)}"


def header(corner, title):
    process, temp, _ = CORNERS[corner]
    return [f"* {title}", f".lib {library_path()} {process}", f".temp {temp}"]


# ngspice output parsing

def parse_prints(text):
    """Return the `name = value` lines of ngspice output as a dict."""
    values = {}
    for line in text.splitlines():
        match = PRINT_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def parse_sections(text, marker="@@"):
    """Split output at marker lines; return (fields, prints) pairs in order."""
    sections = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(marker):
            sections.append((stripped[len(marker):].split(), {}))
            continue
        match = PRINT_LINE.match(line)
        if match and sections:
            sections[-1][1][match.group(1)] = float(match.group(2))
    return sections


def parse_wrdata(text):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("wrdata table has no rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"wrdata line {number}: {len(fields)} fields, expected {len(names)}")
        rows.append([float(field) for field in fields])
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def interpolate_crossing(x, y, target):
    """First x where y falls through target, linear between samples; nan if it never does."""
    for k in range(len(y) - 1):
        if y[k] >= target > y[k + 1]:
            return x[k] + (target - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    return math.nan


# simulation

def run_deck(lines, workdir, name):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode})")
    return output


def sweep_deck(corner):
    _, _, vdd = CORNERS[corner]
    lines = header(corner, "Drain current sweep")
    lines += [f"VGN gn 0 0", f"VGP gp 0 {vdd}", f"VSUP sup 0 {vdd}", f"VMID mid 0 {vdd / 2}"]
    for k, length in enumerate(LENGTHS):
        lines.append(f"VDN{k} mid dn{k} 0")
        lines.append(f"XN{k} dn{k} gn 0 0 {model('nfet')} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
        lines.append(f"VDP{k} dp{k} mid 0")
        lines.append(f"XP{k} dp{k} gp sup sup {model('pfet')} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for device, source in (("nfet", "vgn"), ("pfet", "vgp")):
        vectors = []
        for k in range(len(LENGTHS)):
            name = instance(device, k)
            vectors += [f"i(vd{device[0]}{k})"] + [f"@{name}[{p}]" for p in ("gm", "gds", "vdsat")]
        lines.append("save " + " ".join(vectors))
        if device == "nfet":
            lines.append(f"dc {source} 0 {vdd} {SWEEP_STEP}")
        else:
            lines.append(f"dc {source} {vdd} 0 {-SWEEP_STEP}")
        lines.append(f"wrdata sweep_{device}.txt " + " ".join(vectors))
        lines.append("reset")
    lines.append(".endc")
    return lines


def gmid_tables(corner, workdir):
    _, _, vdd = CORNERS[corner]
    run_deck(sweep_deck(corner), workdir, "sweep")
    tables = {}
    for device in DEVICES:
        data = parse_wrdata((workdir / f"sweep_{device}.txt").read_text())
        gate = data[next(iter(data))]
        vgs = gate if device == "nfet" else vdd - gate
        rows = []
        for k, length in enumerate(LENGTHS):
            name = instance(device, k)
            current = np.abs(data[f"i(vd{device[0]}{k})"])
            gm = data[f"@{name}[gm]"]
            gds = data[f"@{name}[gds]"]
            vdsat = np.abs(data[f"@{name}[vdsat]"])
            keep = current > 1e-12
            for v, i, g, o, s in zip(vgs[keep], current[keep], gm[keep], gds[keep], vdsat[keep]):
                rows.append((length, v, i / WIDTH * 1e6, g / i, s, g / o))
        tables[device] = np.array(rows)
    return tables


def noise_biases(tables):
    """Gate voltages that put each length at the gm/ID targets, found from strong inversion down."""
    biases = []
    for device in DEVICES:
        table = tables[device]
        for length in LENGTHS:
            rows = table[np.isclose(table[:, 0], length) & (table[:, 2] > MIN_DENSITY)]
            rows = rows[np.argsort(-rows[:, 1])]
            vgs, gmid = rows[:, 1], rows[:, 3]
            for target in GMID_TARGETS:
                v = interpolate_crossing(vgs, -gmid, -target)
                if not math.isnan(v):
                    biases.append((device, length, target, v))
    return biases


def noise_deck(corner, biases):
    _, _, vdd = CORNERS[corner]
    lines = header(corner, "Drain noise per transconductance")
    lines += [f"VGN gn 0 dc 0 ac 1", f"VGP gp 0 dc {vdd} ac 1", f"VSUP sup 0 {vdd}",
              f"VMID mid 0 {vdd / 2}"]
    for k, length in enumerate(LENGTHS):
        lines.append(f"VDN{k} mid dn{k} 0")
        lines.append(f"HN{k} on{k} 0 VDN{k} 1")
        lines.append(f"XN{k} dn{k} gn 0 0 {model('nfet')} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
        lines.append(f"VDP{k} dp{k} mid 0")
        lines.append(f"HP{k} op{k} 0 VDP{k} 1")
        lines.append(f"XP{k} dp{k} gp sup sup {model('pfet')} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
    lines.append(".control")
    # The 2-point run makes ngspice keep each generator's own spectrum; the
    # channel (.id) generator is white, so its first point is the thermal part.
    for device, length, target, vgs in biases:
        k = LENGTHS.index(length)
        name = instance(device, k)
        gate = vgs if device == "nfet" else vdd - vgs
        source = "vgn" if device == "nfet" else "vgp"
        lines += [f"alter {source} dc = {gate:.5f}", "op",
                  f"echo \"@@ {device} {length} {target} {vgs:.5f}\"",
                  f"print @{name}[gm] @{name}[id]",
                  f"noise v(o{device[0]}{k}) {source} dec 1 1e6 1e7 1", "setplot previous",
                  f"print onoise.{name}.id[0] onoise.{name}.1overf[0]"]
    lines.append(".endc")
    return lines


def noise_table(corner, workdir, biases):
    _, temp, _ = CORNERS[corner]
    output = run_deck(noise_deck(corner, biases), workdir, "noise")
    kelvin = temp + 273.15
    rows = []
    for fields, values in parse_sections(output):
        device, length, target, vgs = fields[0], float(fields[1]), float(fields[2]), float(fields[3])
        k = LENGTHS.index(length)
        name = instance(device, k)
        try:
            gm = values[f"@{name}[gm]"]
            current = abs(values[f"@{name}[id]"])
            thermal = values[f"onoise.{name}.id[0]"] ** 2
            flicker = values[f"onoise.{name}.1overf[0]"] ** 2
        except KeyError as missing:
            raise RuntimeError(f"noise run at {device} L={length} gave no {missing}") from None
        gamma = thermal / (4 * BOLTZMANN * kelvin * gm)
        rows.append((device, length, target, vgs, current / WIDTH * 1e6, gm / current, gamma,
                     thermal, flicker))
    if len(rows) != len(biases):
        raise RuntimeError(f"noise run returned {len(rows)} of {len(biases)} bias points")
    return rows


def inverter_deck(corner):
    _, _, vdd = CORNERS[corner]
    period = 2e-9
    lines = header(corner, "Fan-out-of-4 inverter delay")
    lines += [f"VSUP sup 0 {vdd}",
              f"VIN in 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})",
              ".subckt inverter in out sup wn=1 wp=2",
              f"XN out in 0 0 {model('nfet')} w={{wn}} l=0.15 nf=1 ad={{wn*0.29}} as={{wn*0.29}} "
              "pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
              f"XP out in sup sup {model('pfet')} w={{wp}} l=0.15 nf=1 ad={{wp*0.29}} as={{wp*0.29}} "
              "pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
              ".ends inverter"]
    for s, wn in enumerate(INVERTER_WIDTHS):
        size = f"wn={wn} wp={wn * PFET_RATIO:.3g}"
        lines.append(f"XS{s} in a{s} sup inverter {size}")
        lines.append(f"XD{s} a{s} b{s} sup inverter {size}")
        lines.append(f"XT{s} b{s} c{s} sup inverter {size}")
        for j in range(3):
            lines.append(f"XSL{s}_{j} a{s} sa{s}_{j} sup inverter {size}")
        for j in range(3):
            lines.append(f"XTL{s}_{j} b{s} sb{s}_{j} sup inverter {size}")
        for j in range(4):
            lines.append(f"XL{s}_{j} c{s} lc{s}_{j} sup inverter {size}")
    half = vdd / 2
    lines += [".control", f"tran 1p {3 * period:.4g}"]
    for s, wn in enumerate(INVERTER_WIDTHS):
        lines += [f"meas tran fall{s} trig v(b{s}) val={half} rise=2 targ v(c{s}) val={half} fall=2",
                  f"meas tran rise{s} trig v(b{s}) val={half} fall=2 targ v(c{s}) val={half} rise=2",
                  f"echo \"@@ {wn}\"", f"print fall{s} rise{s}"]
    lines.append(".endc")
    return lines


def inverter_table(corner, workdir):
    output = run_deck(inverter_deck(corner), workdir, "inverter")
    rows = []
    for s, (fields, values) in enumerate(parse_sections(output)):
        try:
            fall, rise = values[f"fall{s}"], values[f"rise{s}"]
        except KeyError:
            raise RuntimeError(f"inverter run gave no delay for Wn={fields[0]}") from None
        rows.append((float(fields[0]), float(fields[0]) * PFET_RATIO, fall * 1e12, rise * 1e12,
                     (fall + rise) / 2 * 1e12))
    if len(rows) != len(INVERTER_WIDTHS):
        raise RuntimeError("inverter run is missing sizes")
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, (float, np.floating)) else v for v in row])


def characterize(corner, out):
    workdir = out / "runs" / corner
    print(f"[{corner}] sweeping drain current", flush=True)
    tables = gmid_tables(corner, workdir)
    for device in DEVICES:
        path = out / f"gmid_{device}_{corner}.csv"
        write_csv(path, ["l_um", "vgs_v", "id_per_w_ua_per_um", "gm_id_per_v", "vdsat_v", "gm_gds"],
                  tables[device])
        print(f"[{corner}] wrote {path}", flush=True)

    biases = noise_biases(tables)
    print(f"[{corner}] noise at {len(biases)} bias points", flush=True)
    rows = noise_table(corner, workdir, biases)
    path = out / f"noise_{corner}.csv"
    write_csv(path, ["device", "l_um", "gm_id_target", "vgs_v", "id_per_w_ua_per_um", "gm_id_per_v",
                     "gamma", "sid_thermal_a2_hz", "sid_flicker_1mhz_a2_hz"], rows)
    print(f"[{corner}] wrote {path}", flush=True)

    print(f"[{corner}] inverter delay", flush=True)
    rows = inverter_table(corner, workdir)
    path = out / f"inverter_fo4_{corner}.csv"
    write_csv(path, ["wn_um", "wp_um", "fall_ps", "rise_ps", "delay_ps"], rows)
    print(f"[{corner}] wrote {path}", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, noise and delay tables for SKY130 devices")
    parser.add_argument("--out", default="build/sizing", type=Path)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run (repeatable); all by default")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for corner in args.corner or list(CORNERS):
        rows = characterize(corner, args.out)
        summary = ", ".join(f"Wn={wn:g}: {delay:.1f} ps" for wn, _, _, _, delay in rows)
        print(f"[{corner}] FO4 {summary}", flush=True)
    print("sizing tables complete", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
