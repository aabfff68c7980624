# Sizing table parsers

import math

import numpy as np
import pytest

from virel import sizing

NOISE_OUTPUT = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
@@ nfet 0.5 10.0 0.80682
@m.xn1.msky130_fd_pr__nfet_01v8[gm] = 1.271442e-04
@m.xn1.msky130_fd_pr__nfet_01v8[id] = 1.271000e-05

No. of Data Rows : 2
onoise.m.xn1.msky130_fd_pr__nfet_01v8.id[0] = 1.571279e-12
onoise.m.xn1.msky130_fd_pr__nfet_01v8.1overf[0] = 9.146137e-12
@@ pfet 2.0 5.0 1.37698
@m.xp3.msky130_fd_pr__pfet_01v8[gm] = 3.1e-05
"""

WRDATA = """\
 v-sweep        i(vdn0)        @m.xn0.msky130_fd_pr__nfet_01v8[gm]
 0.0000000e+00  1.3103719e-12  1.0293749e-11
 1.0000000e-02 -1.4274484e-12  1.3245982e-11
 2.0000000e-02  2.5000000e-06  4.0000000e-05
"""


def test_prints_read_names_and_signed_values():
    print("checking print lines")
    values = sizing.parse_prints("tphl = -2.5e-11\nnot a value line\nfall0 = 6.3e-11 \n")
    assert values == {"tphl": -2.5e-11, "fall0": 6.3e-11}


def test_sections_keep_their_own_values():
    print("checking marked sections")
    sections = sizing.parse_sections(NOISE_OUTPUT)
    assert [fields for fields, _ in sections] == [["nfet", "0.5", "10.0", "0.80682"],
                                                 ["pfet", "2.0", "5.0", "1.37698"]]
    first, second = sections[0][1], sections[1][1]
    assert first["onoise.m.xn1.msky130_fd_pr__nfet_01v8.id[0]"] == pytest.approx(1.571279e-12)
    assert first["@m.xn1.msky130_fd_pr__nfet_01v8[gm]"] == pytest.approx(1.271442e-4)
    assert "@m.xn1.msky130_fd_pr__nfet_01v8[gm]" not in second
    assert second["@m.xp3.msky130_fd_pr__pfet_01v8[gm]"] == pytest.approx(3.1e-5)


def test_wrdata_columns_follow_header():
    print("checking wrdata columns")
    data = sizing.parse_wrdata(WRDATA)
    assert list(data) == ["v-sweep", "i(vdn0)", "@m.xn0.msky130_fd_pr__nfet_01v8[gm]"]
    assert np.allclose(data["v-sweep"], [0.0, 0.01, 0.02])
    assert data["i(vdn0)"][1] == pytest.approx(-1.4274484e-12)
    assert data["@m.xn0.msky130_fd_pr__nfet_01v8[gm]"][2] == pytest.approx(4e-5)


def test_wrdata_rejects_short_row_and_empty_table():
    print("checking garbled wrdata")
    garbled = WRDATA.rstrip().rsplit(" ", 1)[0] + "\n"
    with pytest.raises(ValueError):
        sizing.parse_wrdata(garbled)
    with pytest.raises(ValueError):
        sizing.parse_wrdata(WRDATA.splitlines()[0])
    with pytest.raises(ValueError):
        sizing.parse_wrdata(WRDATA.replace("2.5000000e-06", "2.5e-0x"))


def test_crossing_is_interpolated_on_the_falling_side():
    print("checking crossing interpolation")
    x = np.array([0.6, 0.7, 0.8, 0.9])
    y = np.array([20.0, 16.0, 12.0, 8.0])
    assert sizing.interpolate_crossing(x, y, 10.0) == pytest.approx(0.85)
    assert sizing.interpolate_crossing(x, y, 19.0) == pytest.approx(0.625)
    assert math.isnan(sizing.interpolate_crossing(x, y, 25.0))
    assert math.isnan(sizing.interpolate_crossing(x[::-1], y[::-1], 10.0))


def test_bias_points_come_from_strong_inversion():
    print("checking noise bias choice")
    vgs = np.linspace(0.3, 1.2, 10)
    gmid = np.array([21.0, 24.0, 22.0, 19.0, 16.0, 13.0, 10.0, 7.0, 5.0, 4.0])
    density = np.full(10, 1.0)
    table = np.column_stack([np.full(10, 0.5), vgs, density, gmid, np.zeros(10), np.zeros(10)])
    tables = {"nfet": table, "pfet": table[:0]}
    biases = [b for b in sizing.noise_biases(tables) if b[1] == 0.5]
    found = {target: v for _, _, target, v in biases}
    assert found[10.0] == pytest.approx(0.9)
    assert found[5.0] == pytest.approx(1.1)
    assert found[20.0] == pytest.approx(0.6 - 0.1 / 3)


def test_noise_table_gamma_and_missing_values(monkeypatch, tmp_path):
    print("checking gamma and a truncated noise run")
    monkeypatch.setattr(sizing, "run_deck", lambda lines, workdir, name: NOISE_OUTPUT)
    biases = [("nfet", 0.5, 10.0, 0.80682), ("pfet", 2.0, 5.0, 1.37698)]
    with pytest.raises(RuntimeError):
        sizing.noise_table("tt", tmp_path, biases)

    complete = NOISE_OUTPUT.split("@@ pfet")[0]
    monkeypatch.setattr(sizing, "run_deck", lambda lines, workdir, name: complete)
    rows = sizing.noise_table("tt", tmp_path, biases[:1])
    kelvin = 27.0 + 273.15
    gamma = 1.571279e-12 ** 2 / (4 * sizing.BOLTZMANN * kelvin * 1.271442e-4)
    assert rows[0][6] == pytest.approx(gamma)
    assert rows[0][5] == pytest.approx(10.0, rel=1e-3)
    assert 1.0 < gamma < 1.3
