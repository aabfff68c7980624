"""ngspice runs of the command benches."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError, read_figures

UNITS = 32
FAILURES = re.compile(r"^\s*(error|fatal)\b|no such vector|simulation\(s\) aborted|measure .* failed|"
                      r"doAnalyses: .*abort|timestep too small", re.IGNORECASE | re.MULTILINE)


def signoff_paths():
    """Header, netlist and run folder that signoff sets for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    return header, netlist, folder


def run(name, body, names, timeout=600):
    """Run one deck on the corner's header and cells, and return the figures it echoes under names."""
    header, netlist, folder = signoff_paths()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, timeout=timeout,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}")
    failure = FAILURES.search(text)
    if failure:
        raise MeasureError(f"{deck.name}: {failure[0].strip()}")
    return dict(zip(names, read_figures(text, names)))


def _bus(prefix, count=UNITS):
    return " ".join(f"{prefix}{index}" for index in range(count))


def array_fragment(drive):
    """Supplies, bias, array and loads, with outp, outn, cal and ref read through 0 V sources.

    drive(index) gives the B-source expression that is high when unit index steers to outp; the
    reference unit stays on ref, every cal switch stays off, and the sense loads of the
    preamplifier hang on cal and ref with the trim DAC off. Each gate goes through 200 Ohm, the
    driver's output resistance."""
    lines = [
        "VDDA vdda 0 {vdd}",
        "IBIAS vdda ibias 20u",
        "RIBIAS vdda ibias 10Meg",
        "VHI ghi 0 {vdd}",
        "VLO glo 0 0",
    ]
    for index in range(UNITS):
        lines += [
            f"BGP{index} gpdrv{index} 0 V = {{vdd}} * ({drive(index)})",
            f"BGN{index} gndrv{index} 0 V = {{vdd}} - v(gpdrv{index})",
            f"RGP{index} gpdrv{index} gp{index} 200",
            f"RGN{index} gndrv{index} gn{index} 200",
        ]
    lines += [
        f"XARR vdda 0 vbn vbc outp_a outn_a cal_a ref_a {_bus('gp')} {_bus('gn')} "
        + " ".join(["glo"] * UNITS) + " glo glo ghi unit_array",
        "XBIAS vdda 0 ibias vbn vbc itrim ipre bias_mirror",
        "XLOAD vdda 0 outp outn output_load",
        "VIP outp outp_a 0",
        "VIN outn outn_a 0",
        "VIC cal cal_a 0",
        "VIR ref ref_a 0",
        "RCALEN cal_en 0 200",
        "XTRIM vdda 0 itrim cal_en glo glo glo cal ref trim_dac",
        "XPRE vdda 0 ipre cal_en cal ref pre_p pre_n preamp",
    ]
    return "\n".join(lines)


def unit_currents(name="units", extra=""):
    """Each unit's current alone on outp and the reference unit's on ref, in A, from one DC sweep.

    The select ramps in tenths so that each point starts near the last, which needs far fewer
    Newton iterations than a jump from one unit to the next. extra holds more bench elements,
    such as current sources at the units' sources."""
    drive = lambda index: f"max(0, min(1, 2.5 - 5 * abs(v(sel) - {index})))"
    names = [f"unit_a_{index}" for index in range(UNITS)] + ["ref_a"]
    body = f"""{array_fragment(drive)}
{extra}
VSEL sel 0 0
.option klu
.control
dc vsel 0 {UNITS - 1} 0.1
let unit = i(vip)
let reference = i(vir)
let k = 0
while k < {UNITS}
  let value = unit[10 * k]
  echo "unit_a_$&k = $&value"
  let k = k + 1
end
let value = reference[0]
echo "ref_a = $&value"
.endc"""
    figures = run(name, body, names)
    return [figures[f"unit_a_{index}"] for index in range(UNITS)], figures["ref_a"]


def array_levels(name="levels", extra="", control="", names=(), timeout=180):
    """Each unit's current alone, the reference unit's, and the outp current at codes 0 to 32, from one deck.

    Code k steers units 0 to k-1 to outp. Each unit fades in over most of the step before the
    point that turns it on (while the previous unit fades out in the select sweep), and both sweeps
    take 20 points a step. control holds more control lines, run after both sweeps, that echo the
    figures in names. Returns the 32 unit currents, the reference unit's, the 33 levels and a dict
    of those figures."""
    select = lambda index: f"max(0, min(1, 1.125 - 1.25 * abs(v(sel) - {index})))"
    thermometer = lambda index: f"max(0, min(1, 1.25 * (v(code) - {index}) - 0.125))"
    drive = lambda index: f"max({select(index)}, {thermometer(index)})"
    unit_names = [f"unit_a_{index}" for index in range(UNITS)]
    level_names = [f"level_a_{code}" for code in range(UNITS + 1)]
    counts = {"select_points": 20 * (UNITS - 1) + 1, "code_points": 20 * UNITS + 1}
    # Put 1 TOhm from every node to ground. It moves a unit's current by about 1 nA, well inside
    # the solver's tolerance, and it halves the time on the extracted array, because far fewer
    # points fall back to gmin stepping, or to a transient operating point once the output devices
    # leave saturation. Stop each sweep half a step past its last point, because rounding can
    # drop a point that lies exactly on the stop value.
    body = f"""{array_fragment(drive)}
{extra}
VSEL sel 0 -10
VCODE code 0 0
.option klu rshunt=1e12
.control
dc vsel 0 {UNITS - 1}.025 0.05
let unit = i(vip)
let reference = i(vir)
let value = length(unit)
echo "select_points = $&value"
let k = 0
while k < {UNITS}
  let value = unit[20 * k]
  echo "unit_a_$&k = $&value"
  let k = k + 1
end
let value = reference[0]
echo "ref_a = $&value"
dc vcode 0 {UNITS}.025 0.05
let level = i(vip)
let value = length(level)
echo "code_points = $&value"
let k = 0
while k <= {UNITS}
  let value = level[20 * k]
  echo "level_a_$&k = $&value"
  let k = k + 1
end
{control}
.endc"""
    figures = run(name, body, unit_names + ["ref_a"] + level_names + list(counts) + list(names), timeout)
    for key, count in counts.items():
        if figures[key] != count:
            raise MeasureError(f"{name}: {key} is {figures[key]:g}, not {count}")
    return ([figures[key] for key in unit_names], figures["ref_a"], [figures[key] for key in level_names],
            {key: figures[key] for key in names})
