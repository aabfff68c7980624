# Datasheet plots

import pytest

from virel import plots
from virel.measure import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, values):
    (folder / "values.csv").write_text(HEADER + "".join(f"{line}\n" for line in values))
    for line in values:
        where = line.split(",")[1]
        (folder / "model" / where.replace(" ", "_")).mkdir(parents=True, exist_ok=True)


@pytest.mark.parametrize("first, second", [("73.2", "78.9"), ("78.9", "73.2")])
def test_worst_sample_of_a_row_is_found(tmp_path, first, second):
    write_run(tmp_path, [f"sndr,tt sample 1,{first},dB,schematic", f"sndr,ss_cold sample 2,{second},dB,schematic",
                         "transition_error,tt sample 3,-0.5,LSB,schematic"])
    where, value, folder = plots.worst_run(tmp_path, "model", "sndr")
    expected = "tt sample 1" if first == "73.2" else "ss_cold sample 2"
    assert (where, value) == (expected, 73.2)
    assert folder == tmp_path / "model" / expected.replace(" ", "_")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        plots.worst_run(tmp_path, "model", "sndr")


def test_row_without_values_fails(tmp_path):
    write_run(tmp_path, ["noise,tt,22.1,uV,schematic"])
    with pytest.raises(MeasureError, match="no values"):
        plots.worst_run(tmp_path, "model", "sndr")


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "sndr,tt sample 1,73.2,dB,schematic\n")
    with pytest.raises(MeasureError, match="no run folder"):
        plots.worst_run(tmp_path, "model", "sndr")


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, ["sndr,tt sample 1,abc,dB,schematic"])
    with pytest.raises(ValueError):
        plots.worst_run(tmp_path, "model", "sndr")
