# Placement of the unit array

import copy
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "unit_array.py"
spec = importlib.util.spec_from_file_location("unit_array_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

GRADIENTS = {
    "x": lambda x, y: 1e-3 * x,
    "y": lambda x, y: 1e-3 * y,
    "diagonal": lambda x, y: 1e-3 * (x + y),
}


def worst(errors):
    return max(abs(value) for value in errors.values())


@pytest.mark.parametrize("direction", sorted(GRADIENTS))
def test_linear_gradient_cancels(direction):
    errors = layout.centroid_errors(layout.placement_table(), GRADIENTS[direction])
    assert len(errors) == 2 * layout.POSITIONS
    print(f"{direction} gradient: worst centroid error {worst(errors):.3g}")
    assert worst(errors) < 1e-12


def test_every_slot_used_once():
    assert layout.slot_errors(layout.placement_table()) == []


def test_reference_fills_the_centre_column():
    slots = layout.placement(layout.REFERENCE)
    assert {column for _, column in slots["quarters"] + slots["segments"]} == {layout.REFERENCE}


@pytest.mark.parametrize("kind", ["quarters", "segments"])
def test_moved_slot_breaks_the_centroid(kind):
    table = copy.deepcopy(layout.placement_table())
    row, column = table[3][kind][1]
    table[3][kind][1] = (row, column - 1)
    for direction, gradient in GRADIENTS.items():
        errors = layout.centroid_errors(table, gradient)
        print(f"{kind} of position 3 moved, {direction} gradient: error {errors[3, kind]:.3g}")
        if direction != "y":
            assert abs(errors[3, kind]) > 1e-6


def test_missing_slot_is_found():
    table = copy.deepcopy(layout.placement_table())
    del table[8]["segments"][2]
    problems = layout.slot_errors(table)
    print("\n".join(problems))
    assert any("left empty" in problem for problem in problems)
    assert any("has 3 segments" in problem for problem in problems)


def test_duplicated_slot_is_found():
    table = copy.deepcopy(layout.placement_table())
    table[9]["quarters"][0] = table[10]["quarters"][0]
    problems = layout.slot_errors(table)
    print("\n".join(problems))
    assert any("used by positions" in problem for problem in problems)
    assert any("left empty" in problem for problem in problems)


def test_slot_off_the_grid_is_found():
    table = copy.deepcopy(layout.placement_table())
    table[0]["quarters"][3] = (4, 0)
    assert any("off the grid" in problem for problem in layout.slot_errors(table))


# Wiring of the Rs path and the gate lines

def test_crossings_have_equal_resistance():
    for stack, plan in layout.crossing_plans().items():
        ohms = [entry[2] for entry in plan.values()]
        print(f"{stack}: {min(ohms):.2f} to {max(ohms):.2f} Ohm")
        assert len(ohms) == layout.POSITIONS
        assert max(ohms) - min(ohms) < 0.5


def test_crossing_of_unit_0():
    depth, width, ohms = layout.crossing_plans()["src"][0]
    stubs = 2 * (layout.CROSSING_GAP + 0.5 * layout.CROSSING_PITCH) * 0.125 / 0.3
    track = 0.047 * ((layout.POSITIONS - 1) * layout.COLUMN + 0.95) / width
    assert depth == pytest.approx(layout.CROSSING_GAP + 0.5 * layout.CROSSING_PITCH)
    assert ohms == pytest.approx(stubs + track)


def test_crossing_tracks_keep_their_spacing():
    for plan in layout.crossing_plans().values():
        tracks = sorted((depth, width) for depth, width, _ in plan.values())
        for (upper, upper_width), (lower, lower_width) in zip(tracks, tracks[1:]):
            assert lower - upper - (upper_width + lower_width) / 2 >= 0.3 - 1e-9


def test_gate_lines_see_the_same_neighbours():
    lines = layout.GATE_LINE_X
    inner, edge = layout.SHIELD_X
    left_shield = edge - layout.SWITCH_PITCH
    assert lines["gc"] - lines["gp"] == pytest.approx(lines["gn"] - lines["gc"])
    assert lines["gp"] - left_shield == pytest.approx(inner - lines["gn"])
