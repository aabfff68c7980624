# Spread of the switching term over draws

import numpy as np
import pytest

from virel import seeds
from virel.measure import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def write_table(path, q_values, sndr_values):
    lines = [f"transition_error,tt sample {index},{value},LSB,schematic" for index, value in enumerate(q_values, 1)]
    lines += [f"sndr,tt sample {index},{value},dB,schematic" for index, value in enumerate(sndr_values, 1)]
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("freedom, exact", [(15, 7.2609), (31, 19.2806)])
def test_chi_square_point(freedom, exact):
    assert seeds.chi_square_lower(freedom) == pytest.approx(exact, rel=1e-3)


def test_sigma_bound_of_sixteen_draws():
    values = np.random.default_rng(3).normal(0, 1e-4, 16)
    sigma, bound = seeds.sigma_bound(values)
    assert sigma == pytest.approx(values.std(ddof=1), rel=1e-12)
    assert bound / sigma == pytest.approx(1.4373, rel=1e-3)


def test_bound_scales_with_the_values():
    values = np.random.default_rng(4).normal(0, 1, 16)
    assert seeds.sigma_bound(2 * values)[1] == pytest.approx(2 * seeds.sigma_bound(values)[1], rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_sndr(tmp_path, order):
    q_values = [1e-4, -2e-4, 0.5e-4, 0.0][::order]
    sndr_values = [78.0, 72.5, 79.0, 75.0][::order]
    result = seeds.summary(write_table(tmp_path / "values.csv", q_values, sndr_values), 4)
    assert result["sndr_worst"] == 72.5
    assert result["sndr_worst_at"] == f"tt sample {2 if order == 1 else 3}"
    assert (result["q_min"], result["q_max"]) == (-2e-4, 1e-4)
    assert result["q_mean"] == pytest.approx(-0.125e-4)


def test_missing_draw_fails(tmp_path):
    path = write_table(tmp_path / "values.csv", [1e-4, 2e-4, 3e-4], [78.0, 77.0, 76.0])
    with pytest.raises(MeasureError, match="3 of 4"):
        seeds.summary(path, 4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        seeds.summary(tmp_path / "values.csv", 16)


def test_garbled_value_fails(tmp_path):
    path = write_table(tmp_path / "values.csv", [1e-4, "x", 3e-4], [78.0, 77.0, 76.0])
    with pytest.raises(MeasureError, match="not a number"):
        seeds.summary(path, 3)


def test_too_few_draws_fail():
    with pytest.raises(MeasureError):
        seeds.sigma_bound([1e-4, 2e-4])


def test_main_fails_on_a_short_run(tmp_path, capsys):
    good = write_table(tmp_path / "good.csv", [1e-4, -1e-4, 0.0], [78.0, 77.0, 76.0])
    short = write_table(tmp_path / "short.csv", [1e-4, -1e-4], [78.0, 77.0])
    assert seeds.main(["--samples", "3", str(good), str(short)]) == 1
    assert "3 draws" in capsys.readouterr().out
