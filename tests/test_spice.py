"""Runner of the command benches."""

import numpy as np
import pytest

from virel import spice
from virel.measure import MeasureError


def test_run_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        spice.run("units", "", ["x"])


def test_missing_header_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="header.spice is missing"):
        spice.run("units", "", ["x"])


def test_array_fragment_drives_every_unit():
    text = spice.array_fragment(lambda index: f"v(sel) > {index}")
    for index in (0, 31):
        assert f"BGP{index} gpdrv{index} 0 V = {{vdd}} * (v(sel) > {index})" in text
    assert text.count(" unit_array") == 1


def capture_run(monkeypatch, values):
    decks = []

    def fake_run(name, body, names):
        decks.append(body)
        return {name: values(name) for name in names}
    monkeypatch.setattr(spice, "run", fake_run)
    return decks


def test_sense_thresholds_set_each_code(monkeypatch):
    decks = capture_run(monkeypatch, lambda name: float(name[-1]) * 1e-7)
    thresholds, levels = spice.sense_thresholds(20e-6)
    blocks = decks[0].split("alter vt0")[1:]
    assert len(blocks) == 8
    assert "dc = $high\nalter vt1 dc = $high\nalter vt2 dc = 0" in blocks[3]
    assert "dc = 0\nalter vt1 dc = $high\nalter vt2 dc = $high" in blocks[6]
    assert 'echo "threshold_a_6 = $&threshold"' in blocks[6]
    assert thresholds == [code * 1e-7 for code in range(8)] and levels == thresholds


def test_decision_noise_parks_unit_zero(monkeypatch):
    decks = capture_run(monkeypatch, lambda name: 1e-8)
    spice.decision_noise()
    gates = decks[0].split("XARR vdda 0 vbn vbc outp outn cal ref ")[1].split(" unit_array")[0].split()
    gp, gn, gc, reference = gates[:32], gates[32:64], gates[64:96], gates[96:]
    assert (gp[0], gn[0], gc[0]) == ("glo", "glo", "ghi")
    assert gp[1:16] == ["ghi"] * 15 and gn[16:] == ["ghi"] * 16 and gc[1:] == ["glo"] * 31
    assert reference == ["glo", "glo", "ghi"]


def test_output_noise_needs_a_rising_output(monkeypatch):
    capture_run(monkeypatch, lambda name: {"output_code16_v": 0.0, "output_code32_v": -0.64}.get(name, 2e-5))
    with pytest.raises(MeasureError):
        spice.output_noise()
    capture_run(monkeypatch, lambda name: {"output_code16_v": 0.0, "output_code32_v": 0.64}.get(name, 2e-5))
    assert spice.output_noise() == (2e-5, 2e-5, pytest.approx(0.04))


# Core transient
def fake_core_run(monkeypatch, tmp_path, selects, wrong_unit=None, stop_short=False):
    for name, path in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice")):
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def fake_run(name, body, names):
        decks.append(body)
        cycles = len(selects)
        stop = (spice.FIRST_EDGE_NS + cycles * spice.CLOCK_PERIOD_NS - (5 if stop_short else 0)) * 1e-9
        time = np.linspace(0, stop, 40 * cycles + 1)
        cycle = np.clip(((time * 1e9 - spice.FIRST_EDGE_NS) // spice.CLOCK_PERIOD_NS).astype(int), 0, cycles - 1)
        gates = 1.8 * np.asarray(selects)[cycle].T.astype(float)
        if wrong_unit is not None:
            gates[wrong_unit] = 1.8 - gates[wrong_unit]
        columns = [0.9 - 0.01 * cycle, 0.9 + 0.01 * cycle] + list(gates)
        rows = [" ".join(f"{instant:.6e} {column[index]:.6e}" for column in columns) for index, instant in enumerate(time)]
        (tmp_path / f"{name}.dat").write_text("\n".join(rows) + "\n")
        return {"supply_v": 1.8, "points": float(time.size), "cpu_s": 2.0}
    monkeypatch.setattr(spice, "run", fake_run)
    return decks


SELECTS = np.array([[1] * 16 + [0] * 16, [0] * 16 + [1] * 16, [1] * 16 + [0] * 16])


def test_core_transient_drives_every_pin(monkeypatch, tmp_path):
    decks = fake_core_run(monkeypatch, tmp_path, SELECTS)
    time, output, edges, cpu = spice.core_transient(SELECTS)
    deck = decks[0]
    assert deck.count("PWL(") == 2 and all(f"RD{unit} sel" in deck for unit in range(32))
    assert "RD0 sel0 d0 500" in deck and "RD16 sel1 d16 500" in deck
    assert "VSEL0 sel0 0 PWL(0 {1*vdd} 7.00n {1*vdd} 7.10n {0*vdd} 17.00n {0*vdd} 17.10n {1*vdd})" in deck
    assert " virel_core" in deck and "tran 1n 32n 0 1n" in deck and "CLOADP outp 0 0.3p" in deck
    assert edges == pytest.approx([2e-9, 12e-9, 22e-9, 32e-9])
    assert output[-1] == pytest.approx(0.04) and cpu == 2.0


def test_core_transient_gates_must_follow(monkeypatch, tmp_path):
    fake_core_run(monkeypatch, tmp_path, SELECTS, wrong_unit=20)
    with pytest.raises(MeasureError, match="first gp20 in cycle 0"):
        spice.core_transient(SELECTS)


def test_core_transient_short_record_fails(monkeypatch, tmp_path):
    fake_core_run(monkeypatch, tmp_path, SELECTS, stop_short=True)
    with pytest.raises(MeasureError):
        spice.core_transient(SELECTS)


def test_core_transient_missing_waveform_fails(monkeypatch, tmp_path):
    fake_core_run(monkeypatch, tmp_path, SELECTS)
    monkeypatch.setattr(spice, "run", lambda name, body, names: {"supply_v": 1.8, "points": 10.0, "cpu_s": 1.0})
    with pytest.raises(MeasureError, match="missing"):
        spice.core_transient(SELECTS)
