"""Runner of the command benches."""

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
