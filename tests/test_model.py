"""Tests of the error model."""

import math

import numpy as np
import pytest

from virel import dynamic, model
from virel.measure import MeasureError


def test_equal_units_have_no_inl():
    assert np.allclose(model.static_inl(model.levels(np.full(32, 20e-6))), 0, atol=1e-12)


def test_bow_gives_known_inl():
    # a quadratic bow of 0.5 LSB peak to peak about its best-fit line
    codes = np.arange(33)
    bow = 0.5 * ((codes - 16) ** 2 / 256 - 1 / 3)
    inl = model.static_inl(codes * 20e-6 + bow * 20e-6)
    assert inl.max() - inl.min() == pytest.approx(bow.max() - bow.min(), rel=0.02)


def test_halves_give_tent():
    currents = np.r_[np.full(16, 1.05), np.full(16, 0.95)]
    inl = model.static_inl(model.levels(currents))
    assert inl[16] > 0.35 and inl[0] < 0 and inl[32] < 0


@pytest.mark.parametrize("currents", [np.full(31, 1.0), np.r_[np.full(31, 1.0), np.nan], np.zeros(32)])
def test_garbled_currents_fail(currents):
    with pytest.raises(MeasureError):
        model.levels(currents)


# Loop
SIGNAL = model.sine(model.RECORD, model.SIGNAL_DBFS, model.SIGNAL_BIN, model.RECORD)
IDEAL_CODES, IDEAL_POINTERS = model.modulate(SIGNAL)
# Units 0 to 7 at +2.5%, units 8 to 15 at -2.5% and the rest with a fixed spread of 0.25%
STRESSED_ERRORS = model.unit_errors(np.r_[np.full(8, 1.025), np.full(8, 0.975),
                                          1 + 0.0025 * np.random.default_rng(3).standard_normal(16)])


def loop_sndr(errors, table):
    codes, pointers = model.modulate(SIGNAL, table)
    return model.sndr_db(model.dac_output(codes, pointers, errors))


def test_ntf_zeros_lie_in_band():
    zeros = np.roots(model.NTF)
    print("NTF zeros at", np.round(np.angle(zeros) / np.pi * model.OSR, 3), "of the band")
    assert np.allclose(np.abs(zeros), 1, atol=1e-3)
    assert np.all((np.abs(np.angle(zeros)) > 0) & (np.abs(np.angle(zeros)) < np.pi / model.OSR))


def test_ideal_loop_reaches_truncation_limit():
    # The seed paper gives 88.9 dB; white truncation noise through this NTF gives 89.9 dB at -6 dBFS
    sndr = model.sndr_db(IDEAL_CODES)
    print(f"ideal loop {sndr:.2f} dB")
    assert sndr == pytest.approx(88.9, abs=1.5)


def test_dwa_uses_every_unit_equally():
    uses = model.dwa_selects(IDEAL_CODES).sum(axis=0)
    assert uses.max() - uses.min() <= 1
    assert uses.sum() == IDEAL_CODES.sum()


def test_dwa_pointer_starts_each_code():
    assert list(IDEAL_POINTERS[:3]) == [0, IDEAL_CODES[0] % 32, (IDEAL_CODES[0] + IDEAL_CODES[1]) % 32]


def test_output_sums_the_chosen_units():
    errors = 0.001 * np.arange(32)
    errors = errors - errors.mean()
    output = model.dac_output([3, 0, 32], [30, 5, 7], errors)
    assert output == pytest.approx([3 + errors[30] + errors[31] + errors[0], 0, 32])


def test_true_table_restores_ideal_figure():
    ideal = model.sndr_db(IDEAL_CODES)
    untrimmed = loop_sndr(STRESSED_ERRORS, None)
    trimmed = loop_sndr(STRESSED_ERRORS, STRESSED_ERRORS)
    print(f"ideal {ideal:.1f} dB, no table {untrimmed:.1f} dB, true table {trimmed:.1f} dB")
    assert untrimmed < ideal - 15
    assert trimmed == pytest.approx(ideal, abs=0.5)


def test_reversed_table_makes_it_worse():
    untrimmed = loop_sndr(STRESSED_ERRORS, None)
    reversed_table = loop_sndr(STRESSED_ERRORS, -STRESSED_ERRORS)
    print(f"no table {untrimmed:.1f} dB, reversed table {reversed_table:.1f} dB")
    assert reversed_table < untrimmed - 3


def test_garbled_loop_inputs_fail():
    with pytest.raises(MeasureError):
        model.modulate(np.r_[SIGNAL[:10], np.nan])
    with pytest.raises(MeasureError):
        model.modulate(SIGNAL[:10], np.zeros(31))


# Switching term
@pytest.mark.parametrize("q, expected", [(0.00005, 79.5), (0.0001, 78.0), (0.0002, 74.0), (0.0003, 71.0),
                                         (0.0019, 56.0)])
def test_switching_term_matches_the_architecture(q, expected):
    # Ideal units and 21 uV of output noise on a 40 mV LSB, as in the Virel architecture (Dynamic error)
    white, _, _ = model.noise_records(21e-6 / 0.04, 1)
    _, output = model.loop_records(model.SIGNAL_BIN, None, np.zeros(32), white, q)
    sndr = model.sndr_db(output)
    print(f"q {q} LSB: {sndr:.2f} dB")
    assert sndr == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("q", [0.0019, -0.0019])
def test_switching_term_adds_q_per_switching_unit(q):
    errors = 0.002 * np.random.default_rng(9).standard_normal(32)
    static, output = model.loop_records(model.LOW_SIGNAL_BIN, None, errors, np.zeros(model.RECORD), q)
    codes, _ = model.modulate(model.sine(model.RECORD, model.SIGNAL_DBFS, model.LOW_SIGNAL_BIN, model.RECORD))
    previous = np.r_[0, codes[:-1]]
    assert output - static == pytest.approx(q * (32 - np.abs(codes + previous - 32)))


# SNDR measurement
def sine_and_noise(sigma):
    amplitude = 8.0
    noise = sigma * np.random.default_rng(11).standard_normal(model.RECORD)
    return model.sine(model.RECORD, -6.0, model.SIGNAL_BIN, model.RECORD) + noise, amplitude


@pytest.mark.parametrize("sigma", [1e-3, 2e-3])
def test_sndr_of_sine_and_white_noise(sigma):
    record, amplitude = sine_and_noise(sigma)
    expected = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 / model.OSR))
    assert model.sndr_db(record) == pytest.approx(expected, abs=0.2)


def test_sndr_sees_twice_the_noise():
    difference = model.sndr_db(sine_and_noise(1e-3)[0]) - model.sndr_db(sine_and_noise(2e-3)[0])
    assert difference == pytest.approx(6.02, abs=0.2)


def test_sndr_ignores_noise_out_of_band():
    record, _ = sine_and_noise(1e-3)
    tone = 0.1 * np.sin(2 * np.pi * 3 * model.BAND_BINS * np.arange(model.RECORD) / model.RECORD)
    assert model.sndr_db(record + tone) == pytest.approx(model.sndr_db(record), abs=0.01)


@pytest.mark.parametrize("record, signal_bin", [(np.r_[np.zeros(100), np.nan], 5), (np.zeros(4096), 1433),
                                                (np.ones(model.RECORD), 1433), (np.zeros(model.RECORD), 1)])
def test_garbled_records_fail(record, signal_bin):
    with pytest.raises(MeasureError):
        model.sndr_db(record, signal_bin)


# Trim
THRESHOLDS = (np.arange(8) - 4) * 150e-9


def test_noiseless_trim_finds_each_code():
    differences = THRESHOLDS + 75e-9
    codes = model.trim_codes(differences, THRESHOLDS, 0.0, 1, np.random.default_rng(0))
    assert list(codes) == list(range(8))


def test_trim_follows_a_shifted_threshold():
    codes = model.trim_codes([0.0, 100e-9], THRESHOLDS + 50e-9, 0.0, 1, np.random.default_rng(0))
    assert list(codes) == [3, 4]


@pytest.mark.parametrize("votes", [1, 9])
def test_majority_against_known_noise(votes):
    # Units half a sigma above the code-4 threshold, with the other thresholds far away,
    # land on code 3 whenever the majority of the first decision is wrong
    thresholds = np.array([-40, -30, -20, -10, 0, 10, 20, 30], dtype=float)
    codes = model.trim_codes(np.full(20000, 0.5), thresholds, 1.0, votes, np.random.default_rng(5))
    wrong = math.erfc(0.5 / math.sqrt(2)) / 2
    expected = sum(math.comb(votes, high) * (1 - wrong) ** high * wrong ** (votes - high)
                   for high in range(votes // 2 + 1))
    print(f"{votes} votes: {np.mean(codes == 3):.4f} wrong, expected {expected:.4f}")
    assert set(codes) <= {3, 4}
    assert np.mean(codes == 3) == pytest.approx(expected, abs=0.01)


def test_table_entries_less_their_mean():
    table = model.table_lsb([7] * 16 + [0] * 16)
    assert table == pytest.approx(np.r_[np.full(16, 0.02625), np.full(16, -0.02625)])
    assert model.table_lsb([4] * 32) == pytest.approx(np.zeros(32))


@pytest.mark.parametrize("thresholds", [THRESHOLDS[:7], THRESHOLDS[::-1], np.r_[THRESHOLDS[:7], np.nan]])
def test_garbled_thresholds_fail(thresholds):
    with pytest.raises(MeasureError):
        model.trim_codes([0.0], thresholds, 0.0, 1, np.random.default_rng(0))


def test_even_votes_and_short_tables_fail():
    with pytest.raises(MeasureError):
        model.trim_codes([0.0], THRESHOLDS, 0.0, 2, np.random.default_rng(0))
    with pytest.raises(MeasureError):
        model.table_lsb([4] * 31)


def test_stressed_array_sits_about_the_range_centre():
    currents = np.full(32, 20e-6)
    stressed = model.stressed_array(currents, 20e-6, THRESHOLDS + 30e-9)
    centre = 20e-6 + 30e-9
    assert stressed[:8] == pytest.approx(np.full(8, 1.025 * centre))
    assert stressed[8:16] == pytest.approx(np.full(8, 0.975 * centre))
    assert stressed[16:] == pytest.approx(currents[16:])


# Bench figures
INPUTS = {"currents": 20e-6 * (1 + 0.0025 * np.random.default_rng(7).standard_normal(32)), "reference": 20.02e-6,
          "thresholds": THRESHOLDS + 20e-9, "trim_levels": THRESHOLDS, "decision_noise": 15e-9,
          "noise_code16": 20e-6, "noise_code32": 21e-6, "lsb": 40e-3}


def transition_averages(q_lsb, lsb=40e-3):
    """Period averages of the core transient with q_lsb a switching unit and unequal halves."""
    halves, _ = dynamic.transition_sequence()
    switches = np.r_[0, dynamic.switch_counts(dynamic.half_selects(halves))]
    return (lsb * (np.where(halves == 0, 0.003, -0.003) + q_lsb * switches)).tolist()


INPUTS["transition_averages"] = transition_averages(0.0)
CASES = ["trimmed", "one_vote", "no_table", "reversed", "static", "low_tone", "low_tone_static", "table_error_pct"]


def test_figures_of_a_typical_sample():
    result = model.figures(INPUTS, 1)
    print({name: round(value, 2) for name, value in result.items()})
    assert result["output_noise_uv"] == pytest.approx(21)
    assert result["decision_noise_pct"] == pytest.approx(0.075, rel=0.01)
    assert result["trim_step_na"] == pytest.approx(150)
    assert result["sense_offset_na"] == pytest.approx(20)
    assert 78 < result["own_sndr_db"] < 82 and 78 < result["stressed_sndr_db"] < 82
    assert result["stressed_no_table_sndr_db"] < result["stressed_sndr_db"] - 8
    assert result["stressed_reversed_sndr_db"] < result["stressed_no_table_sndr_db"] - 3
    assert result["transition_q_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["own_static_sndr_db"] == pytest.approx(result["own_sndr_db"])


@pytest.mark.parametrize("q", [0.0019, -0.0019])
def test_figures_carry_the_switching_term(q):
    result = model.figures({**INPUTS, "transition_averages": transition_averages(q)}, 1)
    print({name: round(value, 4) for name, value in result.items()})
    assert result["transition_q_lsb"] == pytest.approx(q, rel=1e-6)
    assert 54 < result["sndr_db"] < 58
    for label in ("own", "stressed"):
        assert 78 < result[f"{label}_static_sndr_db"] < 82 and 78 < result[f"{label}_low_tone_static_sndr_db"] < 82
        assert result[f"{label}_sndr_db"] < 58 and result[f"{label}_low_tone_sndr_db"] < 58


@pytest.mark.parametrize("own, stressed", [((74.0, 79.0), (79.0, 79.5)), ((79.0, 79.5), (74.0, 79.0)),
                                           ((79.0, 74.0), (79.5, 79.0)), ((79.5, 79.0), (79.0, 74.0))])
def test_figures_take_the_worst_array_and_tone(monkeypatch, own, stressed):
    figures = iter([own, stressed])

    def array_sndr(*args):
        high, low = next(figures)
        return {**dict.fromkeys(CASES, 90.0), "trimmed": high, "low_tone": low}
    monkeypatch.setattr(model, "array_sndr", array_sndr)
    assert model.figures(INPUTS, 1)["sndr_db"] == 74.0


@pytest.mark.parametrize("name, value", [("decision_noise", 0.0), ("noise_code32", np.nan), ("lsb", -0.04),
                                         ("thresholds", THRESHOLDS[:7]), ("currents", np.full(31, 20e-6)),
                                         ("transition_averages", INPUTS["transition_averages"][:-1]),
                                         ("transition_averages", [np.nan] * 13)])
def test_missing_inputs_fail(name, value):
    with pytest.raises(MeasureError):
        model.figures({**INPUTS, name: value}, 1)


def test_seed_from_signoff():
    assert model.read_seed(None) == model.DEFAULT_SEED
    assert model.read_seed("17") == 17
    with pytest.raises(MeasureError):
        model.read_seed("seven")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "not run by signoff" in capsys.readouterr().err
