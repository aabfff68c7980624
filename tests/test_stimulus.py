"""Tests of the function bench's stimulus."""

import numpy as np

from virel import model, stimulus


def test_dwa_selects_count_and_rotate():
    selects = model.dwa_selects([3, 30, 0, 32])
    assert list(selects.sum(axis=1)) == [3, 30, 0, 32]
    assert list(np.flatnonzero(selects[0])) == [0, 1, 2]
    assert list(np.flatnonzero(selects[1])) == sorted(unit % 32 for unit in range(3, 33))


def test_error_feedback_stays_in_range_and_tracks_signal():
    signal = model.sine(512, -6.0, 8, 512)
    codes, _ = model.modulate(signal)
    assert codes.min() >= 0 and codes.max() <= 32
    assert abs(np.mean(codes) - 16) < 0.1
    assert np.corrcoef(codes - 16, signal)[0, 1] > 0.8


def test_error_feedback_shapes_noise_out_of_band():
    length = 4096
    signal = model.sine(length, -6.0, 37, length)
    error = model.modulate(signal)[0] - 16 - signal
    spectrum = np.abs(np.fft.rfft(error * np.hanning(length))) ** 2
    band = length // 16
    assert spectrum[1:band].sum() < 1e-3 * spectrum[band:].sum()


def test_stream_pwl_matches_selects():
    codes, selects = stimulus.stream()
    lines = stimulus.pwl_sources(selects)
    assert len(codes) == stimulus.WARMUP + stimulus.SAMPLES
    assert len(lines) == 2 * model.UNITS
    assert lines[0].startswith("VD0 d0_src 0 PWL(0 0 ")


def test_committed_stream_is_current():
    codes, selects = stimulus.stream()
    rows = [line.split() for line in open("tests/cases/function_stream.txt") if not line.startswith("#")]
    assert [int(row[1]) for row in rows] == list(codes)
    assert ["".join(map(str, select)) for select in selects] == [row[2] for row in rows]
