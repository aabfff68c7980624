"""Tests of the bench measurements."""

import math

import numpy as np
import pytest

from virel import measure, post


# Fit error
def test_code_error_known_bow():
    codes = np.arange(33)
    bow = (codes - 16.0) ** 2
    bow = 0.1 * (bow - bow.mean()) / np.max(np.abs(bow - bow.mean()))
    volts = 0.04 * (codes + bow) + 0.3
    assert measure.code_error_lsb(codes, volts) == pytest.approx(0.1, rel=1e-6)


def test_code_error_ignores_gain_and_offset():
    codes = np.arange(33)
    assert measure.code_error_lsb(codes, 0.08 * codes - 1.0) == pytest.approx(0, abs=1e-9)


def test_code_error_rejects_falling_output():
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb(np.arange(33), -0.04 * np.arange(33))


def test_code_error_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([1, 2, 3], [0.1, math.nan, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([1, 2], [0.1, 0.2])


# Settling
def _step(rising, delay=0.6e-9, tau=0.5e-9, size=1.28):
    time = np.linspace(0, 40e-9, 40001)
    start = 10e-9
    moving = np.clip(time - start - delay, 0, None)
    level = size * (1 - np.exp(-moving / tau))
    return time, start, (level if rising else size - level), delay + tau * math.log(size / 1.28e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_known_exponential(rising):
    time, start, values, expected = _step(rising)
    assert measure.settle_time(time, values, start, 39e-9, 1.28e-3) == pytest.approx(expected, rel=2e-3)


def test_settle_time_slower_pole_reads_longer():
    time, start, values, expected = _step(True, tau=1e-9)
    assert measure.settle_time(time, values, start, 39e-9, 1.28e-3) == pytest.approx(expected, rel=2e-3)


def test_settle_time_edge_after_step_fails():
    time, start, values, _ = _step(True)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, 30e-9, 39e-9, 1.28e-3)


def test_settle_time_window_outside_record_fails():
    time, start, values, _ = _step(True)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, start, 50e-9, 1.28e-3)


# Worst of several
@pytest.mark.parametrize("values", [[20.1, 24.3], [24.3, 20.1]])
def test_worst_max_either_order(values):
    assert measure.worst(values, "max") == 24.3


@pytest.mark.parametrize("values", [[84.4, 94.0, 158.0], [158.0, 94.0, 84.4], [94.0, 84.4, 158.0]])
def test_worst_min_any_order(values):
    assert measure.worst(values, "min") == 84.4


def test_worst_rejects_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, math.nan], "min")


# Spread
def test_sigma_over_mean_known():
    assert measure.sigma_over_mean_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0)


def test_sigma_over_mean_rejects_single_value():
    with pytest.raises(measure.MeasureError):
        measure.sigma_over_mean_pct([1.0])


# Table decoding
def _table_waves(codes, period=10e-9):
    bits = [(code >> shift) & 1 for code in codes for shift in (2, 1, 0)]
    time = np.arange(0, (len(bits) + 4) * period, period / 20)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    cycle = np.floor(time / period).astype(int) - 1
    valid = np.where((cycle >= 0) & (cycle < len(bits)), 1.8, 0.0)
    data = np.array([1.8 * bits[index] if 0 <= index < len(bits) else 0.0 for index in cycle])
    # Shift the data just after each edge, as the sequencer's flip-flops do
    delay = 2
    return time, clock, np.roll(data, delay), np.roll(valid, delay)


def test_decode_table_round_trip():
    codes = [unit % 8 for unit in range(32)][::-1]
    assert measure.decode_table(*_table_waves(codes), 0.9) == codes


def test_decode_table_short_table_fails():
    time, clock, data, valid = _table_waves(list(range(8)) * 4)
    valid[len(time) // 2:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.decode_table(time, clock, data, valid, 0.9)


# Unit errors
def test_unit_errors_known_answer():
    assert measure.unit_errors_pct([19.9, 20.1, 20.0]) == pytest.approx([-0.5, 0.5, 0.0], abs=1e-12)


def test_unit_errors_reject_garbled_levels():
    with pytest.raises(measure.MeasureError):
        measure.unit_errors_pct([20.0, math.nan])
    with pytest.raises(measure.MeasureError):
        measure.unit_errors_pct([-1.0, 0.5])


# Trim error
def test_trim_error_known_offset():
    codes = [4] * 32
    levels = np.full(32, 20.0)
    levels[5] = 20.0 * 1.003
    # Unit 5 is 0.3% above the others, so about 0.3% from the mean, and the flat table misses it
    assert measure.trim_error_pct(codes, levels) == pytest.approx(0.3 * 31 / 32 / (1 + 0.003 / 32), rel=1e-3)


def test_trim_error_sign_matters():
    levels = np.full(32, 20.0)
    levels[0], levels[1] = 20.0 * 1.0075, 20.0 * 0.9925
    right = [4] * 32
    right[0], right[1] = 5, 3
    wrong = [4] * 32
    wrong[0], wrong[1] = 3, 5
    assert measure.trim_error_pct(right, levels) < 0.01
    assert measure.trim_error_pct(wrong, levels) > 1.4


def test_trim_error_rejects_bad_code():
    with pytest.raises(measure.MeasureError):
        measure.trim_error_pct([8] + [4] * 31, np.full(32, 20.0))


def test_codes_missing_counts():
    assert measure.codes_missing(list(range(8)) * 4) == 0
    assert measure.codes_missing([3, 4] * 16) == 6


# Reading results
def test_read_figures_last_value_and_missing():
    text = "noise_code16_uv = 1.0\nnoise_code16_uv = 20.5\nnoise_code32_uv = 21.1\n"
    assert measure.read_figures(text, ["noise_code16_uv", "noise_code32_uv"]) == [20.5, 21.1]
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text, ["noise_code8_uv"])


def test_read_figures_garbled_number_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("margin_m1_mv = 12.x\n", ["margin_m1_mv"])


def test_read_columns_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1e-9 1.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_post_noise_picks_worse_code(tmp_path):
    (tmp_path / "run.log").write_text("noise_code16_uv = 22.0\nnoise_code32_uv = 19.0\n")
    assert post.noise(tmp_path) == {"out_noise_uv": 22.0}


def test_post_missing_run_fails(tmp_path, capsys):
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("order", [(0.31, 0.25, 0.40, 0.30), (0.40, 0.31, 0.30, 0.25)])
def test_post_driver_takes_slowest_edge(tmp_path, order):
    text = "".join(f"edge_delay_ns_{edge} = {value}\n" for edge, value in zip((20, 30, 40, 70), order))
    (tmp_path / "run.log").write_text(text)
    assert post.driver(tmp_path) == {"delay_ns": 0.40}


def test_post_comparator_needs_every_threshold(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"threshold_error_na_{code} = 0.1\n" for code in range(7)))
    with pytest.raises(measure.MeasureError):
        post.comparator(tmp_path)


# Stressed units of the calibration bench
def test_code_middles_known_thresholds():
    thresholds = [(code - 4) * 0.75 + 0.1 for code in range(1, 8)]
    expected = [(code - 3.5) * 0.75 + 0.1 for code in range(8)]
    assert measure.code_middles(thresholds) == pytest.approx(expected, abs=1e-12)


def test_code_middles_uneven_steps():
    middles = measure.code_middles([0.0, 1.0, 3.0])
    assert middles == pytest.approx([-0.75, 0.5, 2.0, 3.75])


def test_code_middles_rejects_disorder_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.code_middles([0.0, 2.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.code_middles([0.0, math.nan, 1.0])


def test_source_currents_known_answer():
    middles = np.array([-3e-7, 0.0, 3e-7])
    # A unit 100 nA above the middle of its code needs 125 nA driven in at a gain of 0.8
    currents = measure.source_currents([1e-7, -2e-7], [1, 2], middles, 0.8)
    assert currents == pytest.approx([1.25e-7, -6.25e-7], rel=1e-12)


def test_source_currents_rejects_bad_gain_and_code():
    with pytest.raises(measure.MeasureError):
        measure.source_currents([0.0], [0], [0.0, 1.0], -0.8)
    with pytest.raises(measure.MeasureError):
        measure.source_currents([0.0], [0], [0.0, 1.0], 1.6)
    with pytest.raises(measure.MeasureError):
        measure.source_currents([0.0], [2], [0.0, 1.0], 0.8)


def _sizing_text(scale=0.2e6, gain=0.8, shift=-30e-9, missing=None):
    """Figures that the calibration bench would write for a known sense path and known units."""
    rng = np.random.default_rng(3)
    preamp = np.array([(code - 4) * 150e-9 + 40e-9 for code in post.TRIM_THRESHOLDS]) + rng.normal(0, 1e-9, 7)
    levels = rng.normal(0, 50e-9, len(post.STRESSED_UNITS))
    probes = [(code - 4) * 150e-9 for code in post.TRIM_THRESHOLDS]
    figures = {f"threshold_probe_a_{code}": probe for code, probe in zip(post.TRIM_THRESHOLDS, probes)}
    figures |= {f"threshold_diff_v_{code}": scale * (probe - threshold)
                for code, probe, threshold in zip(post.TRIM_THRESHOLDS, probes, preamp)}
    figures |= {"scale_probe_a": 100e-9, "scale_diff_v": scale * (100e-9 - preamp[3])}
    figures |= {f"unit_diff_v_{unit}": scale * (level - preamp[3]) for unit, level in zip(post.STRESSED_UNITS, levels)}
    figures |= {"gain_unit": 1, "gain_test_a": 500e-9, "gain_probe_a": 400e-9,
                "gain_diff_v": scale * (levels[0] - gain * 500e-9 + 400e-9 - preamp[3])}
    figures["comparator_probe_a"] = preamp[3] + shift
    figures["comparator_range_a"] = 511e-9
    figures.pop(missing, None)
    middles = measure.code_middles(preamp + shift)
    placed = [middles[index // 2] for index in range(len(post.STRESSED_UNITS))]
    return "".join(f"{name} = {value:.12e}\n" for name, value in figures.items()), levels, placed, gain


def test_calibration_stress_places_units_mid_code(tmp_path):
    text, levels, placed, gain = _sizing_text()
    (tmp_path / "sizing.txt").write_text(text)
    currents = list(post.calibration_stress(tmp_path).values())
    # Each stressed unit, less what its source current takes, sits in the middle of its code
    assert levels - gain * np.array(currents) == pytest.approx(placed, abs=1e-15)


def test_calibration_stress_follows_the_comparator(tmp_path):
    text, levels, placed, gain = _sizing_text(shift=60e-9)
    (tmp_path / "sizing.txt").write_text(text)
    currents = np.array(list(post.calibration_stress(tmp_path).values()))
    assert levels - gain * currents == pytest.approx(placed, abs=1e-15)
    assert placed[0] == pytest.approx(-450e-9 + 40e-9 - 75e-9 + 60e-9, abs=5e-9)


def test_calibration_stress_missing_figure_fails(tmp_path, capsys):
    text, *_ = _sizing_text(missing="gain_diff_v")
    (tmp_path / "sizing.txt").write_text(text)
    assert post.main(["calibration_stress", "--dir", str(tmp_path)]) == 1
    assert "gain_diff_v" in capsys.readouterr().err


def test_calibration_stress_rejects_search_at_its_end(tmp_path):
    text, *_ = _sizing_text(shift=600e-9)
    (tmp_path / "sizing.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        post.calibration_stress(tmp_path)


def test_calibration_stress_rejects_inverted_preamplifier(tmp_path):
    text, *_ = _sizing_text(scale=-0.2e6)
    (tmp_path / "sizing.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        post.calibration_stress(tmp_path)


def test_post_calibration_rejects_false_operating_point(tmp_path):
    figures = {"logic_threshold_v": 0.855, "walk_start_s": 6.81e-6, "walk_slot_s": 2e-8, "bias_start_v": 8.7, "supply_v": 1.71}
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    with pytest.raises(measure.MeasureError, match="false operating point"):
        post.calibration(tmp_path)


def _calibration_folder(tmp_path, stress_flag):
    """A calibration run folder with a known table, known unit levels on the walk and a sizing record."""
    codes = [4] * 30 + [3, 5]
    time, clock, data, valid = _table_waves(codes)
    levels = np.full(32, 0.02)
    levels[30], levels[31] = 0.02 * (1 - 0.0075), 0.02 * (1 + 0.0075)
    slot = 20e-9
    unit = np.clip(np.floor(time / slot).astype(int), 0, 31)
    vdda = np.full(time.size, 1.8)
    outp = vdda - levels[unit]
    columns = [clock, data, valid, outp, vdda]
    rows = ["  ".join(f"{instant:.9e} {column[index]:.9e}" for column in columns) for index, instant in enumerate(time)]
    (tmp_path / "table.dat").write_text("\n".join(rows) + "\n")
    figures = {"logic_threshold_v": 0.9, "walk_start_s": 0.0, "walk_slot_s": slot, "bias_start_v": 1.1,
               "supply_v": 1.8}
    if stress_flag is not None:
        figures["stress_flag"] = stress_flag
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (tmp_path / "sizing.txt").write_text(_sizing_text()[0])
    return tmp_path


@pytest.mark.parametrize("stress_flag", [0, 1])
def test_post_calibration_stress_figures_follow_the_run(tmp_path, stress_flag):
    figures = post.calibration(_calibration_folder(tmp_path, stress_flag))
    # Units 30 and 31 sit one step either side and carry their codes, so every entry matches its unit
    assert figures["trim_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["unit_error_pct_31"] == pytest.approx(0.75, abs=1e-6)
    assert figures["codes_missing"] == 5
    assert ("stress_current_na_1" in figures) == bool(stress_flag)
    assert "comparator_shift_na" in figures


def test_post_calibration_without_stress_flag_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="stress_flag"):
        post.calibration(_calibration_folder(tmp_path, None))
