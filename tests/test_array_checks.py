# Array checks

from pathlib import Path

import pytest

from virel import array_checks
from virel.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
SMALL = ["0", "1", "r"]


def coupling(text):
    value, gate, node = array_checks.gate_coupling(text, suffixes=SMALL)
    print(f"largest pair {gate} to {node}: {value * 1e15:.4f} fF")
    return value, gate, node


def swap_nodes(text):
    """The same netlist with the two nodes of every C line exchanged."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            words[1], words[2] = words[2], words[1]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Gate coupling

def test_largest_pair_is_found():
    value, gate, node = coupling((CASES / "coupling_units.spice").read_text())
    assert (gate, node) == ("gn1", "xu0_com")
    assert value == pytest.approx(0.59e-15, rel=1e-9)


def test_node_order_does_not_matter():
    text = (CASES / "coupling_units.spice").read_text()
    assert coupling(swap_nodes(text)) == coupling(text)


def test_own_gate_does_not_count():
    text = (CASES / "coupling_units.spice").read_text().replace("C2 gp0 xu0_com 9.0e-16", "C2 gp0 xu0_com 9.0e-14")
    value, gate, _ = coupling(text)
    assert gate == "gn1"
    assert value == pytest.approx(0.59e-15, rel=1e-9)


def test_reference_unit_counts():
    text = (CASES / "coupling_units.spice").read_text().replace("C3 gcr xu1_mid 3.0e-16", "C3 gcr xu1_mid 8.0e-16")
    assert coupling(text)[1:] == ("gcr", "xu1_mid")


def test_pieces_of_a_net_add_up():
    value, gate, node = coupling((CASES / "coupling_pieces.spice").read_text())
    assert (gate, node) == ("gc1", "xu0_mid")
    assert value == pytest.approx(0.4e-15, rel=1e-9)


def test_suffixed_values_are_read():
    text = (CASES / "coupling_units.spice").read_text().replace("5.8e-16", "0.58f")
    assert coupling(text)[0] == pytest.approx(0.59e-15, rel=1e-9)


@pytest.mark.parametrize("line", ["C9 gn0 xu1_com abc", "C9 gn0 xu1_com", "C9 gn0 xu1_com 1e-15x3"])
def test_garbled_capacitor_fails(line):
    text = (CASES / "coupling_units.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(MeasureError):
        coupling(text)


def test_empty_netlist_fails():
    with pytest.raises(MeasureError):
        coupling("")


def test_netlist_without_the_array_nets_fails():
    text = (CASES / "coupling_units.spice").read_text().replace("xu1_mid", "x1_mid")
    with pytest.raises(MeasureError, match="missing"):
        coupling(text)


def test_whole_array_needs_every_unit():
    with pytest.raises(MeasureError, match="missing"):
        array_checks.gate_coupling((CASES / "coupling_units.spice").read_text())


# Unit profile

def profile(scales):
    return array_checks.unit_profile_pct([20e-6 * scale for scale in scales])


def test_profile_of_equal_units_is_zero():
    assert profile([1.0] * 32) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(3, 7), (7, 3)])
def test_profile_takes_the_largest_deviation(low, high):
    scales = [1.0] * 32
    scales[low], scales[high] = 0.998, 1.001
    mean = 1 + (0.001 - 0.002) / 32
    assert profile(scales) == pytest.approx(100 * (1 - 0.998 / mean), rel=1e-9)
    scales[low], scales[high] = 0.999, 1.002
    assert profile(scales) == pytest.approx(100 * (1.002 / (1 + 0.001 / 32) - 1), rel=1e-9)


def test_profile_of_negative_currents():
    scales = [1.0] * 32
    scales[5] = 1.001
    assert array_checks.unit_profile_pct([-20e-6 * scale for scale in scales]) == pytest.approx(profile(scales))


@pytest.mark.parametrize("currents", [[20e-6] * 31, [20e-6] * 31 + [-20e-6], [20e-6] * 31 + [0.0]])
def test_bad_profile_fails(currents):
    with pytest.raises(MeasureError):
        array_checks.unit_profile_pct(currents)


# Segments read for the profile

def probes(text):
    found = array_checks.segment_probes(text, units=2)
    print(f"segments {found}")
    return found


def test_first_segment_of_each_unit_is_found():
    found = probes((CASES / "profile_units.spice").read_text())
    assert found == [("xu0_src", "net_4_1_10_2"), ("xu1_src__a_300_400t0", "net_9_1_10_2")]


def test_unit_without_a_segment_fails():
    text = (CASES / "profile_units.spice").read_text().replace("X4 net_9_1_10_2 xu1_src__a_300_400t0", "X4 net_9_1_10_2 net_9_0")
    with pytest.raises(MeasureError, match="unit 1 0"):
        probes(text)


def test_unit_with_two_segments_fails():
    text = (CASES / "profile_units.spice").read_text().replace("X1 net_4_1_10_2 net_4_2_10_2", "X1 xu0_src net_4_2_10_2")
    with pytest.raises(MeasureError, match="unit 0 2"):
        probes(text)


def test_transistors_on_src_are_not_segments():
    text = (CASES / "profile_units.spice").read_text().replace("X3 xu0_mid vbn xu0_src", "X3 xu0_src vbn xu0_mid")
    assert probes(text)[0] == ("xu0_src", "net_4_1_10_2")


def test_netlist_without_the_array_fails():
    text = (CASES / "profile_units.spice").read_text().replace("unit_array", "other_cell")
    with pytest.raises(MeasureError, match="no subcircuit"):
        probes(text)


def test_profile_deck_reads_every_probe():
    deck = array_checks.profile_deck([("xu0_src", "net_a"), ("xu1_src__p", "net_b")])
    assert "let drop = v(xarr.xu1_src__p) - v(xarr.net_b)" in deck
    assert 'echo "unit_drop_1 = $&drop"' in deck
    assert deck.count("\nop\n") == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        array_checks.profile_main(tmp_path / "unit_array.spice")
