"""Tests of the dynamic error measurements."""

import math

import numpy as np
import pytest

from virel import dynamic, model, post, stimulus
from virel.measure import MeasureError

PERIOD = 10e-9
FIRST = 10e-9
LSB = 0.04
DELAY = 0.3e-9
TAU = 0.5e-9
GLITCH_AT = 1.0e-9
GLITCH_WIDTH = 0.2e-9
# Share of a step's size that the period average misses with this delay and settling
ISI = (DELAY + TAU * (1 - math.exp(-(PERIOD - DELAY) / TAU))) / PERIOD


def time_grid(cycles, first=FIRST):
    """Saved points as a transient gives them: dense after each edge, sparse later, never on an edge."""
    rng = np.random.default_rng(4)
    offsets = np.r_[np.arange(0.01e-9, 4e-9, 0.02e-9), np.arange(4e-9, PERIOD, 0.7e-9)]
    grid = [first + cycle * PERIOD + offsets + rng.uniform(0, 0.005e-9, offsets.size) for cycle in range(cycles)]
    return np.r_[0.0, np.concatenate(grid), first + cycles * PERIOD + 1e-9]


def waveform(levels, switches, q_volts, first=FIRST):
    """Output that settles from each level to the next after the edge and carries a glitch of area
    q_volts × switches × PERIOD in each period (q_volts may differ from period to period)."""
    levels = np.asarray(levels, dtype=float)
    time = time_grid(levels.size, first)
    cycle = np.clip(np.floor((time - first) / PERIOD).astype(int), 0, levels.size - 1)
    since = time - first - cycle * PERIOD
    previous = np.where(cycle > 0, levels[np.maximum(cycle - 1, 0)], levels[0])
    settling = np.where(since < DELAY, 1.0, np.exp(-np.clip(since - DELAY, 0, None) / TAU))
    values = levels[cycle] + (previous - levels[cycle]) * settling
    area = np.broadcast_to(np.asarray(q_volts, dtype=float), levels.shape) * np.asarray(switches)
    height = area[cycle] * PERIOD / (GLITCH_WIDTH * math.sqrt(2 * math.pi))
    values += height * np.exp(-0.5 * ((since - GLITCH_AT) / GLITCH_WIDTH) ** 2) * (since >= 0)
    edges = first + PERIOD * np.arange(levels.size + 1)
    return time, values, edges


# Period averages
def test_average_of_a_ramp_is_its_middle():
    time = np.sort(np.random.default_rng(1).uniform(0, 100e-9, 300))
    edges = np.array([12.3e-9, 22.3e-9, 40.0e-9])
    averages = dynamic.period_averages(time, 2e6 * time, edges)
    assert averages == pytest.approx(2e6 * (edges[:-1] + edges[1:]) / 2, rel=1e-9)


@pytest.mark.parametrize("step", [0.5, -0.25])
def test_average_of_a_settling_step(step):
    time, values, edges = waveform([0.0, step, step], [0, 0, 0], 0.0)
    averages = dynamic.period_averages(time, values, edges)
    assert averages == pytest.approx([0.0, step * (1 - ISI), step], abs=2e-5 * abs(step))


def test_average_sees_a_glitch_area():
    time, values, edges = waveform([0.0, 0.0], [0, 32], 1e-4)
    assert dynamic.period_averages(time, values, edges) == pytest.approx([0.0, 32e-4], rel=1e-3, abs=2e-8)


@pytest.mark.parametrize("time, values, edges", [
    (np.arange(10.0), np.r_[np.zeros(9), np.nan], [1.0, 2.0]),
    (np.arange(10.0), np.zeros(9), [1.0, 2.0]),
    (np.arange(10.0)[::-1], np.zeros(10), [1.0, 2.0]),
    (np.arange(10.0), np.zeros(10), [2.0, 1.0]),
    (np.arange(10.0), np.zeros(10), [5.0, 12.0]),
    (np.arange(10.0), np.zeros(10), [5.0]),
])
def test_garbled_waveform_fails(time, values, edges):
    with pytest.raises(MeasureError):
        dynamic.period_averages(time, values, edges)


# Switch counts
def test_dwa_count_matches_the_closed_form():
    codes, pointers = model.modulate(model.sine(4096, -6.0, 41, 4096))
    counts = dynamic.dwa_switch_counts(codes, pointers)
    previous = np.r_[0, codes[:-1]]
    assert list(counts) == list(32 - np.abs(codes + previous - 32))
    assert list(counts[1:]) == list(dynamic.switch_counts(model.dwa_selects(codes)))


def test_switch_count_of_known_rows():
    rows = [[1] * 16 + [0] * 16, [0] * 16 + [1] * 16, [0] * 16 + [1] * 16, [1] * 32]
    assert list(dynamic.switch_counts(rows)) == [32, 0, 16]


@pytest.mark.parametrize("rows", [[[1] * 32], [[1] * 31, [0] * 31], [[2] + [0] * 31, [0] * 32]])
def test_garbled_selects_fail(rows):
    with pytest.raises(MeasureError):
        dynamic.switch_counts(rows)


def test_garbled_dwa_inputs_fail():
    with pytest.raises(MeasureError):
        dynamic.dwa_switch_counts([3, 33], [0, 3])
    with pytest.raises(MeasureError):
        dynamic.dwa_switch_counts([3, 4], [0])


# Two patterns of the same static content
def core_run(q_lsb, lower_error_lsb=0.0, upper_error_lsb=0.0):
    """Period averages of the core transient with static errors (LSB) on each half and q_lsb a switch."""
    halves, patterns = dynamic.transition_sequence()
    levels = LSB * np.where(halves == 0, lower_error_lsb, upper_error_lsb)
    switches = np.r_[0, dynamic.switch_counts(dynamic.half_selects(halves))]
    time, values, edges = waveform(levels, switches, q_lsb * LSB)
    return dynamic.period_averages(time, values, edges), halves, patterns, levels


def test_sequence_differs_by_24_switches_a_cycle():
    halves, patterns = dynamic.transition_sequence()
    switches = np.r_[0, dynamic.switch_counts(dynamic.half_selects(halves))]
    fast, slow = switches[patterns == dynamic.FAST], switches[patterns == dynamic.SLOW]
    assert fast.size == 4 and slow.size == 8
    assert fast.mean() - slow.mean() == 24


@pytest.mark.parametrize("q", [0.0019, -0.0019, 0.0001])
def test_pattern_q_known_term(q):
    averages, halves, patterns, _ = core_run(q, 0.01, -0.01)
    assert dynamic.pattern_q(averages, halves, patterns, LSB) == pytest.approx(q, abs=2e-6)


@pytest.mark.parametrize("lower, upper", [(0.01, -0.01), (-0.01, 0.01)])
def test_pattern_q_rejects_unit_mismatch(lower, upper):
    # Against a static code with units 0 to 15 on, the fast pattern reads q + (S_B - S_A)/64
    q = 0.0002
    averages, halves, patterns, levels = core_run(q, lower, upper)
    fast = averages[patterns == dynamic.FAST].mean()
    against_static = (fast - levels[halves == 0][0]) / 32 / LSB
    assert against_static == pytest.approx(q + (upper - lower) / 64, abs=2e-6)
    assert abs(against_static - q) > 1e-4
    assert dynamic.pattern_q(averages, halves, patterns, LSB) == pytest.approx(q, abs=2e-6)


def test_pattern_q_refuses_a_static_code():
    averages, halves, patterns, _ = core_run(0.0, 0.01, -0.01)
    halves = np.where(patterns == dynamic.SLOW, 0, halves)
    with pytest.raises(MeasureError, match="do not cancel"):
        dynamic.pattern_q(averages, halves, patterns, LSB)


def test_repeat_spread_finds_an_odd_cycle():
    averages, halves, patterns, _ = core_run(0.0019, 0.01, -0.01)
    assert dynamic.repeat_spread(averages, halves, patterns) < 1e-7
    averages[7] += 50e-6
    averages[0] += 1.0
    assert dynamic.repeat_spread(averages, halves, patterns) == pytest.approx(50e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        dynamic.repeat_spread(averages[:-1], halves, patterns)


@pytest.mark.parametrize("change", ["nan", "short", "lsb", "first", "no_slow", "unknown"])
def test_pattern_q_garbled_input_fails(change):
    averages, halves, patterns, _ = core_run(0.001)
    lsb = LSB
    if change == "nan":
        averages[5] = np.nan
    elif change == "short":
        averages = averages[:-1]
    elif change == "lsb":
        lsb = 0.0
    elif change == "first":
        patterns[0] = dynamic.SLOW
    elif change == "no_slow":
        patterns = np.where(patterns == dynamic.SLOW, 0, patterns)
    else:
        patterns[3] = 7
    with pytest.raises(MeasureError):
        dynamic.pattern_q(averages, halves, patterns, lsb)


# Stream fit
STREAM_CODES, STREAM_SELECTS = dynamic.read_stream("tests/cases/function_stream.txt")
STREAM_SWITCHES = np.r_[0, dynamic.switch_counts(STREAM_SELECTS)]
FIRST_RECORDED = stimulus.WARMUP


def stream_run(q_lsb, level_q_lsb=0.0, gain=LSB, offset=0.1, curvature=0.0, first=FIRST):
    """Time, output and edges of the committed stream, with the switching term q_lsb plus level_q_lsb
    for each LSB of the previous code above mid-scale, and a static bow of curvature LSB a code squared."""
    centred = STREAM_CODES - dynamic.HALF
    levels = offset + gain * (STREAM_CODES + curvature * centred ** 2)
    previous = np.r_[0, centred[:-1]]
    return waveform(levels, STREAM_SWITCHES, gain * (q_lsb + level_q_lsb * previous), first)


def fit_stream(time, values, edges, recorded=slice(FIRST_RECORDED, None), noise=None, level=True):
    averages = dynamic.period_averages(time, values, edges)
    if noise is not None:
        averages = averages + noise
    settled = np.interp(edges[:-1] + 9.5e-9, time, values)
    index = np.arange(STREAM_CODES.size)[recorded]
    return dynamic.stream_fit(averages[index], settled[index], settled[index - 1], STREAM_CODES[index],
                              STREAM_CODES[index - 1], STREAM_SWITCHES[index], level)


@pytest.mark.parametrize("q, level_q", [(0.0019, 0.0), (-0.0019, 0.0), (0.0002, -9e-5), (-0.0002, 9e-5)])
def test_stream_fit_known_term_level_and_isi(q, level_q):
    fit = fit_stream(*stream_run(q, level_q))
    assert fit["q_lsb"] == pytest.approx(q, abs=5e-6)
    assert fit["level_q_lsb"] == pytest.approx(level_q, abs=1e-6)
    assert fit["isi"] == pytest.approx(ISI, abs=1e-4)
    assert fit["gain"] == pytest.approx(LSB, rel=1e-4)
    assert fit["residual_lsb"] < 1e-4


def test_stream_fit_without_the_level_term_leaves_a_third_harmonic():
    time, values, edges = stream_run(0.0, -9e-5)
    plain = fit_stream(time, values, edges, level=False)
    full = fit_stream(time, values, edges)
    print(f"residual {plain['residual_lsb']:.3g} LSB without the level term, {full['residual_lsb']:.3g} with it")
    assert plain["level_q_lsb"] == 0.0 and plain["residual_lsb"] > 5e-4 > 1e-4 > full["residual_lsb"]
    assert dynamic.band_share(plain["residuals"], 8) > 0.3


def test_stream_fit_without_a_term_reads_zero():
    fit = fit_stream(*stream_run(0.0, gain=0.02))
    assert abs(fit["q_lsb"]) < 5e-6 and abs(fit["level_q_lsb"]) < 5e-7
    assert fit["gain"] == pytest.approx(0.02, rel=1e-4)


@pytest.mark.parametrize("curvature", [2e-5, -2e-5])
def test_stream_fit_ignores_a_static_bow(curvature):
    # A bow of 0.0029 LSB at the stream's extreme codes, an even function of the signal like the switch
    # count, which a fit against the codes took for a switching term
    fit = fit_stream(*stream_run(0.0001, curvature=curvature))
    assert fit["q_lsb"] == pytest.approx(0.0001, abs=5e-6)
    assert fit["residual_lsb"] < 1e-4


def test_stream_fit_standard_error_matches_the_spread():
    time, values, edges = stream_run(0.0)
    rng = np.random.default_rng(5)
    fits = [fit_stream(time, values, edges, noise=0.002 * LSB * rng.standard_normal(STREAM_CODES.size))
            for _ in range(300)]
    spread = np.std([fit["q_lsb"] for fit in fits])
    print(f"spread of q {spread:.3g} LSB, mean standard error {np.mean([fit['q_se_lsb'] for fit in fits]):.3g}")
    assert np.mean([fit["q_se_lsb"] for fit in fits]) == pytest.approx(spread, rel=0.15)
    assert np.mean([fit["residual_lsb"] for fit in fits]) == pytest.approx(0.002, rel=0.15)


def test_stream_fit_garbled_input_fails():
    time, values, edges = stream_run(0.001)
    averages = dynamic.period_averages(time, values, edges)[8:]
    settled = np.interp(edges[:-1] + 9.5e-9, time, values)
    inputs = [averages, settled[8:], settled[7:-1], STREAM_CODES[8:], STREAM_CODES[7:-1], STREAM_SWITCHES[8:]]
    assert dynamic.stream_fit(*inputs)["q_lsb"] == pytest.approx(0.001, abs=5e-6)
    short = [values[:-1] if index == 0 else values for index, values in enumerate(inputs)]
    missing = [np.r_[values[:-1], np.nan] if index == 1 else values for index, values in enumerate(inputs)]
    falling = [-values if index in (1, 2) else values for index, values in enumerate(inputs)]
    inverted = [-values if index == 0 else values for index, values in enumerate(inputs)]
    held = [np.full(values.size, 16) if index in (3, 4) else values for index, values in enumerate(inputs)]
    few = [values[:6] for values in inputs]
    for case in (short, missing, falling, inverted, held, few):
        with pytest.raises(MeasureError):
            dynamic.stream_fit(*case)


# Band share
def test_band_share_of_white_noise_is_the_band():
    values = np.random.default_rng(2).standard_normal(4096)
    assert dynamic.band_share(values, 8) == pytest.approx(1 / 8, abs=0.02)


@pytest.mark.parametrize("cycles, inside", [(7, True), (29, True), (40, False), (300, False)])
def test_band_share_of_a_tone(cycles, inside):
    values = 0.3 + np.sin(2 * np.pi * cycles * np.arange(512) / 512)
    share = dynamic.band_share(values, 8)
    assert share > 0.99 if inside else share < 0.01


@pytest.mark.parametrize("values, osr", [(np.r_[np.zeros(63), np.nan], 8), (np.ones(64), 8), (np.zeros((8, 8)), 8),
                                         (np.arange(20.0), 8), (np.arange(64.0), 0)])
def test_band_share_garbled_input_fails(values, osr):
    with pytest.raises(MeasureError):
        dynamic.band_share(values, osr)


# Function bench
def function_run(folder, q_lsb, step_ns=None, level_q_lsb=0.0):
    """Run folder of the function bench with the stream's output carrying q_lsb a switching unit."""
    time, values, _ = stream_run(q_lsb, level_q_lsb, offset=0.001 - 16 * LSB, first=stimulus.FIRST_EDGE_NS * 1e-9)
    if step_ns:
        values = np.interp(np.arange(0, time[-1], step_ns * 1e-9), time, values)
        time = np.arange(0, time[-1], step_ns * 1e-9)
    supply = np.full(time.size, -9e-4)
    columns = [1.2 - values / 2, 1.2 + values / 2, supply, supply / 10]
    rows = [" ".join(f"{instant:.9e} {column[index]:.9e}" for column in columns) for index, instant in enumerate(time)]
    (folder / "function.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("supply_v = 1.8\n")


@pytest.mark.parametrize("q, level_q", [(0.0019, 0.0), (-0.0019, 9e-5)])
def test_post_function_fits_the_stream(tmp_path, q, level_q):
    function_run(tmp_path, q, level_q_lsb=level_q)
    figures = post.function(tmp_path)
    print(figures)
    assert figures["stream_q_lsb"] == pytest.approx(q, abs=5e-6)
    assert figures["stream_level_q_lsb"] == pytest.approx(level_q, abs=1e-6)
    assert 0 < figures["stream_q_se_lsb"] < 5e-6
    assert figures["stream_residual_lsb"] < 1e-4 and 0 <= figures["stream_residual_band"] <= 1
    assert figures["stream_isi"] == pytest.approx(ISI, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(1.8 * 0.99, rel=1e-3)


def test_post_function_needs_saved_points(tmp_path):
    function_run(tmp_path, 0.0019, step_ns=2)
    with pytest.raises(MeasureError, match="saved points"):
        post.function(tmp_path)


def test_post_function_garbled_waveform_fails(tmp_path):
    function_run(tmp_path, 0.0019)
    path = tmp_path / "function.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        post.function(tmp_path)


def test_post_function_missing_waveform_fails(tmp_path):
    function_run(tmp_path, 0.0019)
    (tmp_path / "function.dat").unlink()
    with pytest.raises(OSError):
        post.function(tmp_path)


def test_post_stream_residual_missing_waveform_fails(tmp_path):
    with pytest.raises((OSError, MeasureError)):
        post.stream_residual(tmp_path)


# Stream file
def test_stream_file_reads_codes_and_selects():
    assert STREAM_CODES.size == STREAM_SELECTS.shape[0] == stimulus.WARMUP + stimulus.SAMPLES
    assert list(STREAM_SELECTS.sum(axis=1)) == list(STREAM_CODES)


@pytest.mark.parametrize("row", ["0 16 1111", "0 15 11111111111111110000000000000000",
                                 "1 16 11111111111111110000000000000000", "0 16 1111111111111111000000000000000x"])
def test_garbled_stream_fails(tmp_path, row):
    path = tmp_path / "stream.txt"
    path.write_text(f"# sample code selects\n{row}\n1 0 {'0' * 32}\n")
    with pytest.raises(MeasureError):
        dynamic.read_stream(path)


def test_missing_stream_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        dynamic.read_stream(tmp_path / "stream.txt")


def test_average_allows_rounding_at_the_record_end():
    time = np.linspace(0, 1.32e-7, 200)
    edges = (2 + 10 * np.arange(14)) * 1e-9
    assert edges[-1] > time[-1]
    assert dynamic.period_averages(time, np.ones(200), edges) == pytest.approx(np.ones(13))
