"""ngspice runs of the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_columns, read_figures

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
    """Run one deck on the corner's header and cells, and return the figures it echoes under names,
    with the CPU seconds of the run under cpu_s."""
    header, netlist, folder = signoff_paths()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running {deck.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, timeout=timeout,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}")
    failure = FAILURES.search(text)
    if failure:
        raise MeasureError(f"{deck.name}: {failure[0].strip()}")
    return {**dict(zip(names, read_figures(text, names))), "cpu_s": cpu}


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
        "XBIAS vdda 0 ibias vbn vbc itrim ipre pgate bias_mirror",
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


def output_noise(name="output_noise"):
    """Differential output noise from 10 kHz to 6.25 MHz at codes 16 and 32, in V rms, and one LSB of
    the differential output in V, from the operating points at the two codes.

    A noiseless test current into outp names the noise input. KLU breaks .noise, so the default solver
    stays. The linear grid ends at the band edge, where a decade grid would stop short of it."""
    drive = lambda index: f"u(v(code) - {index} - 0.5)"
    names = ["noise_code16_v", "noise_code32_v", "output_code16_v", "output_code32_v"]
    lines = [array_fragment(drive), "VCODE code 0 16", "CLOADP outp 0 0.3p", "CLOADN outn 0 0.3p",
             "ITEST outp 0 dc 0 ac 1", ".control"]
    for code in (16, 32):
        lines += [
            f"alter vcode dc = {code}",
            "op",
            "let output = v(outn) - v(outp)",
            f'echo "output_code{code}_v = $&output"',
            "noise v(outp, outn) itest lin 313 10k 6.25meg 1",
            f'echo "noise_code{code}_v = $&onoise_total"',
        ]
    lines.append(".endc")
    body = "\n".join(lines)
    figures = run(name, body, names)
    lsb = (figures["output_code32_v"] - figures["output_code16_v"]) / (UNITS / 2)
    if not lsb > 0:
        raise MeasureError(f"the output does not rise from code 16 to code 32 ({lsb:.3g} V a code)")
    return figures["noise_code16_v"], figures["noise_code32_v"], lsb


def sense_thresholds(reference, name="sense"):
    """Current difference between the unit on cal and the reference unit at which the preamplifier
    balances, at each trim code 0 to 7, and the trim DAC's level (ref less cal) at each code, in A.

    Bench sinks of the reference unit's current stand in for the two units, so the run holds only the
    bias mirror, the trim DAC and the preamplifier with its sense loads. The latch is left out: its
    offset, divided by the preamplifier's gain, moves every threshold alike."""
    span, step = 1.2e-6, 20e-9
    lines = [
        "VDDA vdda 0 {vdd}",
        "IBIAS vdda ibias 20u",
        "RIBIAS vdda ibias 10Meg",
        "XBIAS vdda 0 ibias vbn vbc itrim ipre pgate bias_mirror",
        "VCALEN cal_en_src 0 {vdd}",
        "RCALEN cal_en_src cal_en 200",
    ]
    for bit in range(3):
        lines += [f"VT{bit} t{bit}_src 0 0", f"RT{bit} t{bit}_src t{bit} 200"]
    lines += [
        "XTRIM vdda 0 itrim cal_en t0 t1 t2 cal_dac ref_dac trim_dac",
        "VMCAL cal cal_dac 0",
        "VMREF ref ref_dac 0",
        "XPRE vdda 0 ipre cal_en cal ref pre_p pre_n preamp",
        f"IREF ref 0 {reference:.6e}",
        f"ICAL cal 0 {reference:.6e}",
        ".control",
        "op",
        "let high = v(vdda)",
        'set high = "$&high"',
    ]
    for code in range(8):
        lines += [f"alter vt{bit} dc = {'$high' if code >> bit & 1 else 0}" for bit in range(3)]
        lines += [
            f"dc ical {reference - span:.6e} {reference + span:.6e} {step:.3e}",
            "meas dc balance when v(pre_p)=v(pre_n)",
            f"let threshold = balance - {reference:.6e}",
            f'echo "threshold_a_{code} = $&threshold"',
            "let level = i(vmref)[0] - i(vmcal)[0]",
            f'echo "trim_level_a_{code} = $&level"',
        ]
    lines.append(".endc")
    names = [f"threshold_a_{code}" for code in range(8)] + [f"trim_level_a_{code}" for code in range(8)]
    figures = run(name, "\n".join(lines), names)
    return [figures[f"threshold_a_{code}"] for code in range(8)], [figures[f"trim_level_a_{code}"] for code in range(8)]


def decision_noise(name="decision"):
    """Noise of one comparison referred to the cal bus, in A rms, from .noise of the sense path.

    Unit 0 is parked on cal and the reference unit on ref at trim code 4, the other units sit at mid
    code, and the latch waits in its reset phase. The noise is integrated from 100 kHz, because slower
    noise is nearly constant over a trim and so common to every entry."""
    park = {"gp": ["glo"] + ["ghi"] * 15 + ["glo"] * 16, "gn": ["glo"] * 16 + ["ghi"] * 16,
            "gc": ["ghi"] + ["glo"] * 31}
    gates = " ".join(park["gp"] + park["gn"] + park["gc"])
    body = f"""VDDA vdda 0 {{vdd}}
IBIAS vdda ibias 20u
RIBIAS vdda ibias 10Meg
RGHI vdda ghi 200
RGLO glo 0 200
XARR vdda 0 vbn vbc outp outn cal ref {gates} glo glo ghi unit_array
XBIAS vdda 0 ibias vbn vbc itrim ipre pgate bias_mirror
XLOAD vdda 0 outp outn output_load
CLOADP outp 0 0.3p
CLOADN outn 0 0.3p
RCALEN vdda cal_en 200
RT0 t0 0 200
RT1 t1 0 200
RT2 vdda t2 200
XTRIM vdda 0 itrim cal_en t0 t1 t2 cal ref trim_dac
XPRE vdda 0 ipre cal_en cal ref pre_p pre_n preamp
RCLK cmp_clk 0 100
XSA vdda 0 cmp_clk pre_p pre_n cmp_out strongarm
CCMP cmp_out 0 5f
.nodeset v(xsa.q)=0 v(xsa.qb)={{vdd}}
ITEST 0 cal dc 0 ac 1
.control
ac lin 1 100k 100k
let transimpedance = mag(v(pre_p) - v(pre_n))
noise v(pre_p, pre_n) itest dec 20 100k 10G
setplot noise2
let comparison = onoise_total / ac1.transimpedance
echo "decision_noise_a = $&comparison"
.endc"""
    return run(name, body, ["decision_noise_a"])["decision_noise_a"]


def _readout(vector, count, stride, prefix):
    """Control lines that echo every stride-th point of a swept vector as prefix_0 to prefix_{count-1}."""
    return f"""let k = 0
while k < {count}
  let value = {vector}[{stride} * k]
  echo "{prefix}_$&k = $&value"
  let k = k + 1
end"""


def _check_points(name, figures, counts):
    for key, count in counts.items():
        if figures[key] != count:
            raise MeasureError(f"{name}: {key} is {figures[key]:g}, not {count}")


def unit_currents(name="units"):
    """Each unit's current alone on outp and the reference unit's on ref, in A, from one DC sweep.

    The select ramps in tenths so that each point starts near the last, which needs far fewer
    Newton iterations than a jump from one unit to the next. The sweep stops half a step past its
    last point, because rounding can drop a point that lies exactly on the stop value."""
    drive = lambda index: f"max(0, min(1, 2.5 - 5 * abs(v(sel) - {index})))"
    names = [f"unit_a_{index}" for index in range(UNITS)] + ["ref_a"]
    counts = {"select_points": 10 * (UNITS - 1) + 1}
    body = f"""{array_fragment(drive)}
VSEL sel 0 0
.option klu
.control
dc vsel 0 {UNITS - 1}.05 0.1
let unit = i(vip)
let reference = i(vir)
let value = length(unit)
echo "select_points = $&value"
{_readout("unit", UNITS, 10, "unit_a")}
let value = reference[0]
echo "ref_a = $&value"
.endc"""
    figures = run(name, body, names + list(counts))
    _check_points(name, figures, counts)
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
{_readout("unit", UNITS, 20, "unit_a")}
let value = reference[0]
echo "ref_a = $&value"
dc vcode 0 {UNITS}.025 0.05
let level = i(vip)
let value = length(level)
echo "code_points = $&value"
{_readout("level", UNITS + 1, 20, "level_a")}
{control}
.endc"""
    figures = run(name, body, unit_names + ["ref_a"] + level_names + list(counts) + list(names), timeout)
    _check_points(name, figures, counts)
    return ([figures[key] for key in unit_names], figures["ref_a"], [figures[key] for key in level_names],
            {key: figures[key] for key in names})


CORE = Path("spice/virel_core.sp")
CLOCK_PERIOD_NS = 10.0
FIRST_EDGE_NS = 2.0
SELECT_EDGE_NS = 0.1


def _pin_bus(name):
    return " ".join(f"{name}{index}" for index in range(UNITS))


def core_transient(selects, name="transition"):
    """Differential output (outn less outp) of the whole analog core driven from its pins, with one row
    of unit selects latched at each rising clock edge, and the clock edges at the pin.

    The selects change at the falling edge ahead of the edge that latches them. Every gate line is
    read at the middle of each cycle, and a run whose gates do not follow the selects fails."""
    selects = np.asarray(selects, dtype=int)
    if selects.ndim != 2 or selects.shape[1] != UNITS or selects.shape[0] < 2:
        raise MeasureError(f"need two or more rows of {UNITS} unit selects")
    core = CORE.resolve()
    if not core.is_file():
        raise MeasureError(f"{core} is missing")
    cycles = selects.shape[0]
    period = CLOCK_PERIOD_NS
    stop = FIRST_EDGE_NS + cycles * period

    # Give every distinct select waveform one source, and each pin its own resistance
    waveforms, lines = {}, []
    for unit in range(UNITS):
        column = tuple(selects[:, unit])
        if column not in waveforms:
            source = f"sel{len(waveforms)}"
            points, level = [f"0 {{{column[0]}*vdd}}"], column[0]
            for index, select in enumerate(column[1:], 1):
                if select != level:
                    change = FIRST_EDGE_NS + index * period - period / 2
                    points += [f"{change:.2f}n {{{level}*vdd}}", f"{change + SELECT_EDGE_NS:.2f}n {{{select}*vdd}}"]
                    level = select
            lines.append(f"V{source.upper()} {source} 0 PWL({' '.join(points)})")
            waveforms[column] = source
        lines.append(f"RD{unit} {waveforms[column]} d{unit} 500")
    lines += [f"RUUT{unit} uut{unit} 0 1k" for unit in range(UNITS)]
    gates = " ".join(f"v(xcore.gp{unit})" for unit in range(UNITS))
    names = ["supply_v", "points"]

    body = f""".include {core}

* supplies and bias
VDDA vdda 0 {{vdd}}
VDDD vddd 0 {{vdd}}
IBIAS vdda ibias 20u
RIBIAS vdda ibias 10Meg
CIBIAS ibias 0 1p

* clock, first rising edge at {FIRST_EDGE_NS:g} ns
VCLK clk_src 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS - 0.05:.2f}n 0.1n 0.1n {period / 2 - 0.1:.2f}n {period:g}n)
RCLK clk_src clk 100

* sequencer pins, idle
VHI hi 0 {{vdd}}
RCLKEN hi clk_en 1k
RCALEN cal_en 0 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RCMPCLK cmp_clk 0 1k
CCMP cmp_out 0 5f

* unit selects
{chr(10).join(lines)}

XCORE vdda vddd 0 ibias clk clk_en cal_en {_pin_bus('d')}
+ {_pin_bus('uut')} t0 t1 t2 cmp_clk cmp_out outp outn virel_core
CLOADP outp 0 0.3p
CLOADN outn 0 0.3p

* start the idle latch decided, because the operating point leaves it metastable
.nodeset v(xcore.xlatch.q)=0 v(xcore.xlatch.qb)={{vdd}}

* Tighten reltol to 1e-4. At the default 1e-3 cycles that must repeat differed by up to
* 0.009 LSB on mismatch samples, and the term moved by 0.0001 LSB, while 1e-4 and 1e-5
* agreed within 0.000001 LSB.
.option klu reltol=1e-4
.control
set xtrtol=7
save v(outp) v(outn) v(vddd) {gates}
tran 1n {stop:g}n 0 1n
let supply_v = v(vddd)[0]
echo "supply_v = $&supply_v"
let points = length(time)
echo "points = $&points"
wrdata {name}.dat v(outp) v(outn) {gates}
.endc"""
    figures = run(name, body, names)
    record = signoff_paths()[2] / f"{name}.dat"
    if not record.is_file():
        raise MeasureError(f"{name}: {record} is missing")
    columns = read_columns(record, 2 + UNITS)
    time, outp, outn, gate_values = columns[0], columns[1], columns[2], np.array(columns[3:])
    if time.size != figures["points"] or time[-1] < stop * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{name}: the record holds {time.size} points up to {time[-1]:.4g} s, "
                           f"not {figures['points']:g} up to {stop:g} ns")

    # Check each gate line in the middle of each cycle
    edges = (FIRST_EDGE_NS + period * np.arange(cycles + 1)) * 1e-9
    middles = edges[:-1] + period / 2 * 1e-9
    on = np.array([np.interp(middles, time, values) for values in gate_values]).T > figures["supply_v"] / 2
    wrong = np.argwhere(on != (selects == 1))
    if wrong.size:
        cycle, unit = wrong[0]
        raise MeasureError(f"{name}: {len(wrong)} gate states do not follow the selects, first gp{unit} "
                           f"in cycle {cycle}")
    return time, outn - outp, edges, figures["cpu_s"]
