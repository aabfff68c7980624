"""Tests of the inl bench"""

import re

import numpy as np
import pytest

from virel import inl, model, spice
from virel.measure import MeasureError

UNIT_A = 20e-6
EQUAL = np.full(32, UNIT_A)
HALVES_INL = 68 / 165


def halves(stress):
    return UNIT_A * np.r_[np.full(16, 1 + stress), np.full(16, 1 - stress)]


def test_equal_units_agree():
    print("equal units, swept as modelled")
    assert inl.case_inl(EQUAL, model.levels(EQUAL)) == pytest.approx((0, 0), abs=1e-12)


def test_bow_gives_known_difference():
    # A bow of 0.2 LSB at the ends less its mean of 0.2 * 17/48
    print("swept levels bowed against the model")
    codes = np.arange(33)
    bow = 0.2 * (codes - 16) ** 2 / 256
    difference, swept = inl.case_inl(EQUAL, model.levels(EQUAL) + UNIT_A * bow)
    assert difference == pytest.approx(0.2 * (1 - 17 / 48), rel=1e-9)
    assert swept == pytest.approx(difference, rel=1e-9)


def test_stressed_halves_give_known_inl():
    print("halves at +-5%, swept without the stress")
    difference, swept = inl.case_inl(halves(0.05), model.levels(EQUAL))
    assert difference == pytest.approx(HALVES_INL, rel=1e-9)
    assert swept == pytest.approx(0, abs=1e-12)
    assert inl.case_inl(EQUAL, model.levels(halves(0.05)))[1] == pytest.approx(HALVES_INL, rel=1e-9)


@pytest.mark.parametrize("modelled, expected", [(halves(0.10), HALVES_INL), (halves(-0.05), 2 * HALVES_INL),
                                                (halves(0.025), HALVES_INL / 2)])
def test_wrong_model_is_caught(modelled, expected):
    print("a doubled, negated or halved model against the stressed sweep")
    difference, swept = inl.case_inl(modelled, model.levels(halves(0.05)))
    assert swept == pytest.approx(HALVES_INL, rel=1e-9)
    assert difference == pytest.approx(expected, rel=1e-9)
    assert difference > 0.1


@pytest.mark.parametrize("worse", ["sample", "stressed"])
def test_figures_pick_the_worse_case(worse):
    print(f"the {worse} case differs more")
    bad = (halves(0.05), model.levels(EQUAL))
    good = (halves(0.05), model.levels(halves(0.05)))
    sample, stressed = (bad, good) if worse == "sample" else (good, bad)
    result = inl.figures(sample, stressed)
    assert result["inl_difference_lsb"] == pytest.approx(HALVES_INL, rel=1e-9)
    assert result[f"{worse}_difference_lsb"] == pytest.approx(HALVES_INL, rel=1e-9)
    other = "stressed" if worse == "sample" else "sample"
    assert result[f"{other}_difference_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["sample_inl_lsb"] == pytest.approx(0 if worse == "sample" else HALVES_INL, abs=1e-9)


@pytest.mark.parametrize("levels", [model.levels(EQUAL)[:32], np.r_[model.levels(EQUAL)[:32], np.nan],
                                    -model.levels(EQUAL), np.zeros(33), "garbled"])
def test_garbled_levels_fail(levels):
    print("garbled swept levels")
    with pytest.raises((MeasureError, ValueError)):
        inl.case_inl(EQUAL, levels)


def test_garbled_unit_currents_fail():
    with pytest.raises(MeasureError):
        inl.case_inl(np.r_[EQUAL[:31], -UNIT_A], model.levels(EQUAL))


def test_stress_targets_and_currents():
    print("stress sizing on a known array")
    units = EQUAL * (1 + 0.01 * np.sin(np.arange(32)))
    targets = inl.stress_targets(units)
    assert targets[:16] == pytest.approx(np.full(16, 1.05 * units.mean()), rel=1e-12)
    assert targets[16:] == pytest.approx(np.full(16, 0.95 * units.mean()), rel=1e-12)

    currents = inl.stress_currents(EQUAL, 0.8)
    assert currents[:16] == pytest.approx(np.full(16, -1.25e-6), rel=1e-9)
    assert currents[16:] == pytest.approx(np.full(16, 1.25e-6), rel=1e-9)


def test_source_gain():
    print("gain of the unit sources")
    assert inl.source_gain(640e-6, 640e-6 - 32 * 0.8e-6) == pytest.approx(0.8)
    for injected in (640e-6, 640e-6 + 32 * 0.8e-6, np.nan):
        with pytest.raises(MeasureError):
            inl.source_gain(640e-6, injected)


def test_stress_error():
    stressed = inl.stress_targets(EQUAL)
    assert inl.stress_error(EQUAL, stressed) == 0
    stressed[20] += 0.002 * UNIT_A
    assert inl.stress_error(EQUAL, stressed) == pytest.approx(0.002)
    with pytest.raises(MeasureError):
        inl.stress_error(EQUAL, stressed[:31])


def test_sources_reach_every_unit():
    lines = inl.source_lines("ISTRESS", range(32)).splitlines()
    assert lines[0] == "ISTRESS0 vdda xarr.xu0_src 0"
    assert lines[31] == "ISTRESS31 vdda xarr.xu31_src 31"


def fake_deck(decks, points=(621, 641)):
    """Stand-in for one ngspice run that keeps the deck and numbers the figures in order."""

    def run(name, body, names, timeout=600):
        decks[name] = body
        figures = {key: index * 1e-6 for index, key in enumerate(names)}
        figures.update(select_points=points[0], code_points=points[1])
        return figures

    return run


def test_array_levels_drive_and_readout(monkeypatch):
    print("drive of the two sweeps and the figures read back")
    decks = {}
    monkeypatch.setattr(spice, "run", fake_deck(decks))
    units, reference, levels, extra = spice.array_levels("case", "ITEST 0 0 0", "echo", ["gain_a"])
    assert units == pytest.approx(np.arange(32) * 1e-6)
    assert reference == pytest.approx(32e-6)
    assert levels == pytest.approx(np.arange(33, 66) * 1e-6)
    assert extra == {"gain_a": pytest.approx(68e-6)}
    assert "ITEST 0 0 0" in decks["case"]

    # Every unit is fully on or off at each point read
    drives = dict(re.findall(r"^BGP(\d+) gpdrv\d+ 0 V = \{vdd\} \* \((.*)\)$", decks["case"], re.MULTILINE))
    assert len(drives) == 32

    def drive(unit, sel, code):
        names = {"v": {"sel": sel, "code": code}.get, "sel": "sel", "code": "code", "max": max, "min": min, "abs": abs}
        return eval(drives[str(unit)], names)

    for unit in range(32):
        assert [drive(unit, -10, code) for code in range(33)] == [float(unit < code) for code in range(33)]
        assert [drive(unit, sel, 0) for sel in range(32)] == [float(unit == sel) for sel in range(32)]


@pytest.mark.parametrize("points", [(620, 641), (621, 640)])
def test_short_sweep_fails(monkeypatch, points):
    print("a sweep that lost its last point")
    monkeypatch.setattr(spice, "run", fake_deck({}, points))
    with pytest.raises(MeasureError, match="points"):
        spice.array_levels("case")


def fake_array(compress=0.0, reach=True):
    """Stand-in for the two decks: a linear array whose sources take 0.8 of what is driven in."""
    sample = UNIT_A * (1 + 0.003 * np.cos(np.arange(32)))

    def array_levels(name, extra="", control="", names=()):
        driven = np.zeros(32)
        for unit, value in re.findall(r"^ISTRESS(\d+) vdda xarr\.xu\d+_src (\S+)$", extra, re.MULTILINE):
            driven[int(unit)] = float(value) if reach else 0.0
        units = sample - 0.8 * driven
        levels = model.levels(units)
        levels = levels - compress * UNIT_A * (np.arange(33) / 32) ** 4
        totals = {"unit_total_a": sample.sum(), "injected_total_a": sample.sum() - 0.8 * 32 * inl.TEST_CURRENT_A}
        return list(units), UNIT_A, list(levels), {key: totals[key] for key in names}

    return array_levels


def test_measure_on_a_linear_array(monkeypatch):
    print("whole bench on a linear stand-in array")
    monkeypatch.setattr(spice, "array_levels", fake_array())
    result = inl.measure()
    assert result["stress_gain"] == pytest.approx(0.8)
    assert result["stress_error_pct"] == pytest.approx(0, abs=1e-5)
    assert result["stressed_inl_lsb"] == pytest.approx(HALVES_INL, rel=1e-6)
    assert result["inl_difference_lsb"] == pytest.approx(0, abs=1e-9)


def test_measure_catches_compression(monkeypatch):
    print("levels that sag near full scale")
    monkeypatch.setattr(spice, "array_levels", fake_array(compress=1.0))
    assert inl.measure()["inl_difference_lsb"] > 0.2


@pytest.mark.parametrize("array", [fake_array(reach=False), None])
def test_failed_run_prints_no_figure(monkeypatch, capsys, array):
    print("stress that reaches no unit, and a run outside signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    if array:
        monkeypatch.setattr(spice, "array_levels", array)
    assert inl.main() == 1
    out = capsys.readouterr()
    assert "=" not in out.out
    assert out.err.startswith("inl: ")
