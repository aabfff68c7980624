"""Tests of the datasheet's results table."""

import pytest

from virel import results
from virel.measure import MeasureError

LIMITS = """
[[spec]]
name = "noise"
about = "Output noise"
figure = "noise.out_noise_uv"
max = 30
unit = "uV"

[[spec]]
name = "sndr"
about = "Model SNDR"
figure = "model.sndr_db"
min = 72
unit = "dB"
"""


def _write(tmp_path, values):
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    csv_path = tmp_path / "values.csv"
    csv_path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    return f"{config}={csv_path}"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_corner_in_both_orders(tmp_path, order):
    values = ["noise,tt,20.5,uV,extracted", "noise,tt,21.5,uV,extracted",
              "sndr,tt sample 1,80.1,dB,extracted", "sndr,tt sample 2,79.2,dB,extracted",
              "sndr,ss_cold sample 1,78,dB,extracted"][::order]
    out = tmp_path / "results.rst"
    assert results.main(["--run", "test", "--out", str(out), _write(tmp_path, values)]) == 0
    text = out.read_text()
    assert "     - 21.5\n" in text and "20.5" not in text
    assert "     - 79.2\n     - 78\n" in text and "80.1" not in text
    assert "model, on block runs" in text and "≥ 72 dB" in text


def test_garbled_value_fails(tmp_path):
    out = tmp_path / "results.rst"
    assert results.main(["--run", "test", "--out", str(out), _write(tmp_path, ["noise,tt,nan uV,uV,x"])]) == 1
    assert not out.exists()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        results.table([tuple(_write(tmp_path, ["noise,fs_warm,20,uV,x"]).split("="))], "test")


def test_missing_values_fail(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text(LIMITS)
    assert results.main(["--run", "test", "--out", str(tmp_path / "r.rst"), f"{config}={tmp_path / 'no.csv'}"]) == 1


def test_row_note_follows_its_row(tmp_path):
    out = tmp_path / "results.rst"
    values = ["sndr,tt sample 1,80.1,dB,extracted", "noise,tt,20.5,uV,extracted"]
    assert results.main(["--run", "test", "--out", str(out), _write(tmp_path, values)]) == 0
    text = out.read_text()
    assert "   * - Model SNDR, without the level term of the switching term\n" in text
    assert "   * - Output noise\n" in text
