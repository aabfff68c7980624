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
