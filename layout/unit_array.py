#!/usr/bin/env python3
# Unit array layout

import argparse
import sys
from pathlib import Path

# Device sizes. M2 and the switches may still change. Both are folded into
# fingers of at most FINGER_MAX, so that each switch drain is one inner row.
M1_W = 3.4
M1_L = 2.9
RS_W = 1.41
RS_L = 15.4
M2_W = 8.0
M2_L = 0.18
SWITCH_W = 2.0
SWITCH_L = 0.18
FINGER_MAX = 2.0

POSITIONS = 33
REFERENCE = 16
ROWS = 4

# Pitches in um
COLUMN = 7.5
CHANNEL = 2.2
HEAD = 2.08
ROW = CHANNEL + RS_L + 2 * HEAD
MARGIN = 4.5

# Lanes of every column: the nets of the position in rows 0 and 2 (a) and of
# the position in rows 1 and 3 (b)
LANE_X = [0.45 + 0.95 * k for k in range(8)]
MID_B, SRC_A, SRC_B, MID_A, N1_A, N2_A, N3_B, N2_B = range(8)

# mid tracks above the array: width and pitch
MID_TRACK = (0.4, 0.8)

# Below the array, src and n2 each cross from a position's near column to its
# far one on a met3 track. The longest crossings take the tracks nearest the
# array, and each track is made as wide as gives every position the same
# resistance of track and met2 stubs, at the kit's sheet resistances.
MET2_OHMS = 0.125
MET3_OHMS = 0.047
LANE_WIDTH = 0.3
CROSSING_PITCH = 0.9
CROSSING_WIDTH = (0.4, 0.6)
CROSSING_GAP = 0.4

# Switch row: cell pitch, diffusion and mid riser in a cell, and the width and
# pitch of the met4 buses. The buses run straight over the drains of SP, SC and
# SN, with cal between outp and outn and no other met4 beside them.
SWITCH_PITCH = 5.2
DIFF_X = 1.95
MID_X = 3.0
BUS_WIDTH = 0.34
BUS_PITCH = 4.5

# Gate lines on met2 from the left of a switch cell, between two grounded
# shields: the inner one beside gn and the one at the cell's right edge, which
# faces the next cell's gp. gp and gn each have gc on one side and a shield on
# the other. The lines rise STUB_RISE above the top tap.
GATE_LINE_X = {"gp": 0.275, "gc": 0.725, "gn": 1.175}
SHIELD_X = (1.625, SWITCH_PITCH - 0.175)
SHIELD_WIDTH = 0.2
STUB_RISE = 1.85

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def unit_name(position):
    """Schematic name of the unit at a position: u0 to u31, or ur for the reference."""
    if position == REFERENCE:
        return "ur"
    return f"u{position if position < REFERENCE else position - 1}"


def placement(position):
    """Slots (row, column) of a position's M1 quarters, and of its Rs segments in series order from src."""
    near, far = position, POSITIONS - 1 - position
    slots = [(0, near), (1, far), (2, near), (3, far)]
    return {"quarters": slots, "segments": [slots[0], slots[2], slots[3], slots[1]]}


def placement_table():
    return {position: placement(position) for position in range(POSITIONS)}


def crossing_length(position, near_lane, far_lane):
    near, far = position, POSITIONS - 1 - position
    return abs((far - near) * COLUMN + LANE_X[far_lane] - LANE_X[near_lane])


def crossing_plan(near_lane, far_lane, first_depth):
    """Each position's track below the array: depth of its centre, width, and ohms of track and stubs.

    The stubs run on the lanes from the array down to the track and back up."""
    order = sorted(range(POSITIONS), key=lambda position: (-abs(POSITIONS - 1 - 2 * position), position))
    depth = lambda rank: first_depth + (rank + 0.5) * CROSSING_PITCH
    stubs = lambda rank: 2 * depth(rank) * MET2_OHMS / LANE_WIDTH
    lengths = {position: crossing_length(position, near_lane, far_lane) for position in order}
    narrowest, widest = CROSSING_WIDTH
    target = max(stubs(rank) + MET3_OHMS * lengths[position] / widest for rank, position in enumerate(order))
    plan = {}
    for rank, position in enumerate(order):
        room = target - stubs(rank)
        width = widest if room <= 0 else min(max(MET3_OHMS * lengths[position] / room, narrowest), widest)
        width = round(width / 0.01) * 0.01
        plan[position] = (depth(rank), width, stubs(rank) + MET3_OHMS * lengths[position] / width)
    return plan


def crossing_plans():
    """Tracks of src (nearest the array) and of n2 (below them)."""
    n2_depth = 2 * CROSSING_GAP + POSITIONS * CROSSING_PITCH
    return {"src": crossing_plan(SRC_A, SRC_B, CROSSING_GAP), "n2": crossing_plan(N2_A, N2_B, n2_depth)}


def slot_centre(row, column):
    return column * COLUMN, -row * ROW


def centroid_errors(table, gradient):
    """Mean of a gradient over each position's quarters and segments, less its mean over the whole grid."""
    grid = [slot_centre(row, column) for row in range(ROWS) for column in range(POSITIONS)]
    centre = sum(gradient(x, y) for x, y in grid) / len(grid)
    errors = {}
    for position, slots in table.items():
        for kind in ("quarters", "segments"):
            values = [gradient(*slot_centre(row, column)) for row, column in slots[kind]]
            errors[position, kind] = sum(values) / len(values) - centre
    return errors


def slot_errors(table):
    """Slots that are used twice, left empty or lie off the grid, and positions without four of each."""
    problems = []
    grid = {(row, column) for row in range(ROWS) for column in range(POSITIONS)}
    for kind in ("quarters", "segments"):
        seen = {}
        for position, slots in table.items():
            if len(slots[kind]) != ROWS:
                problems.append(f"position {position} has {len(slots[kind])} {kind}")
            for slot in slots[kind]:
                if slot not in grid:
                    problems.append(f"{kind} of position {position} off the grid at {slot}")
                if slot in seen:
                    problems.append(f"{kind} slot {slot} used by positions {seen[slot]} and {position}")
                seen.setdefault(slot, position)
        problems += [f"{kind} slot {slot} left empty" for slot in sorted(grid - set(seen))]
    return problems


class Drawing:
    """Rectangles and labels of one flat cell, snapped to the 5 nm grid."""

    def __init__(self, name):
        import gdstk
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        snap = lambda value: round(value / 0.005) * 0.005
        layer_number, datatype = LAYERS[layer]
        self.cell.add(self.gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                           (snap(max(x0, x1)), snap(max(y0, y1))),
                                           layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        layer_number, texttype = LABELS[layer]
        self.cell.add(self.gdstk.Label(text, (round(x, 3), round(y, 3)), layer=layer_number, texttype=texttype))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)

    def stack(self, x, y):
        """via1 and via2 on one met2 pad, from a met1 strip to met3."""
        self.via1(x, y)
        self.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.via2(x, y)

    def contacts(self, layer, x0, x1, y, size=0.17, pitch=0.36, margin=0.06):
        """A centred row of square cuts between x0 and x1; returns the first and last cut's edges."""
        count = int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1
        start = (x0 + x1) / 2 - ((count - 1) * pitch + size) / 2
        for index in range(count):
            self.rect(layer, start + index * pitch, y - size / 2, start + index * pitch + size, y + size / 2)
        return start, start + (count - 1) * pitch + size

    def tap_strip(self, x0, x1, y, metal_x0, metal_x1):
        self.rect("tap", x0, y - 0.205, x1, y + 0.205)
        self.rect("psdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
        self.contacts("licon", x0, x1, y, pitch=0.5, margin=0.12)
        self.rect("li", x0, y - 0.2, x1, y + 0.2)
        self.contacts("mcon", x0, x1, y, pitch=0.5, margin=0.12)
        self.rect("met1", metal_x0, y - 0.25, metal_x1, y + 0.25)


# Matched slot

def draw_resistor(drawing, x, y):
    """A res_high_po segment centred on x from y upward; returns the centres of its bottom and top heads."""
    top = y + RS_L + 2 * HEAD
    half = RS_W / 2
    drawing.rect("poly", x - half, y, x + half, top)
    drawing.rect("polyres", x - half, y + HEAD, x + half, top - HEAD)
    drawing.rect("rpm", x - half - 0.2, y - 0.2, x + half + 0.2, top + 0.2)
    drawing.rect("npc", x - half - 0.095, y - 0.095, x + half + 0.095, top + 0.095)
    drawing.rect("psdm", x - half - 0.11, y - 0.11, x + half + 0.11, top + 0.11)
    heads = []
    for start in (y + HEAD - 2.0, top - HEAD):
        for side in (-1, 1):
            drawing.rect("licon", x + side * 0.26, start, x + side * 0.45, start + 2.0)
        drawing.rect("li", x - half, start - 0.08, x + half, start + 2.08)
        for row in range(6):
            for offset in (-0.625, -0.265, 0.095, 0.455):
                base = start + 0.01 + 0.36 * row
                drawing.rect("mcon", x + offset, base, x + offset + 0.17, base + 0.17)
        drawing.rect("met1", x - half + 0.05, start - 0.055, x + half - 0.05, start + 2.05)
        heads.append(start + 1.0)
    return heads


def draw_quarter(drawing, x, y, dummy):
    """An M1 quarter with its diffusion from x and its gate centred on y; returns source and drain strip centres."""
    half = M1_L / 2
    drawing.rect("diff", x, y - half - 0.29, x + M1_W, y + half + 0.29)
    drawing.rect("nsdm", x - 0.125, y - half - 0.415, x + M1_W + 0.125, y + half + 0.415)
    drawing.rect("poly", x - 0.44, y - half, x + M1_W + 0.13, y + half)
    drawing.rect("npc", x - 0.46, y - half + 0.005, x - 0.09, y + half - 0.005)
    for index in range(8):
        base = y - half + 0.105 + 0.36 * index
        drawing.rect("licon", x - 0.36, base, x - 0.19, base + 0.17)
    drawing.rect("li", x - 0.36, y - half + 0.025, x - 0.19, y + half - 0.025)
    strips = []
    for centre in (y - half - 0.145, y + half + 0.145):
        first, last = drawing.contacts("licon", x, x + M1_W, centre)
        drawing.rect("li", first - 0.08, centre - 0.085, last + 0.08, centre + 0.085)
        drawing.contacts("mcon", x, x + M1_W, centre)
        strips.append(centre)

    # Tie a dummy's gate to its source in li; a unit's gate meets vbn in met1
    if dummy:
        drawing.rect("li", x - 0.36, strips[0] - 0.085, x - 0.19, y - half + 0.1)
        drawing.rect("li", x - 0.36, strips[0] - 0.085, x + 0.2, strips[0] + 0.085)
    else:
        drawing.rect("mcon", x - 0.36, y - 0.085, x - 0.19, y + 0.085)
    return strips


def draw_slot(drawing, x, y, links, dummy=False, dummy_row=False):
    """One slot: channel at the bottom, M1 quarter and Rs segment above it; returns the gate's centre.

    links maps 'drain', 'source', 'bottom' and 'top' to a lane index, or a head to 'vss'
    to tie it to the channel beside it. A dummy row ties its strips to the channel in met1."""
    device_x = x + 1.0
    resistor_x = x + 5.805
    y_resistor = y + CHANNEL
    gate_y = round((y_resistor + (RS_L + 2 * HEAD) / 2) / 0.005) * 0.005
    source_y, drain_y = draw_quarter(drawing, device_x, gate_y, dummy)
    bottom_y, top_y = draw_resistor(drawing, resistor_x, y_resistor)

    # Join strips and heads to their lanes
    for end, centre in (("source", source_y), ("drain", drain_y)):
        lane = links.get(end)
        x0, x1 = device_x + 0.055, device_x + M1_W - 0.055
        if dummy_row:
            x0 = x + 0.1
        if lane is not None:
            x0, x1 = min(x0, x + LANE_X[lane] - 0.16), max(x1, x + LANE_X[lane] + 0.16)
            drawing.via1(x + LANE_X[lane], centre)
        drawing.rect("met1", x0, centre - 0.13, x1, centre + 0.13)
    for end, centre in (("bottom", bottom_y), ("top", top_y)):
        lane = links.get(end)
        if lane == "vss":
            channel_y = y + CHANNEL / 2 if end == "bottom" else y + ROW + CHANNEL / 2
            drawing.rect("met1", resistor_x - 0.5, min(centre, channel_y), resistor_x + 0.5, max(centre, channel_y))
        elif lane is not None:
            lane_x = x + LANE_X[lane]
            drawing.rect("met1", min(lane_x - 0.16, resistor_x), centre - 0.16,
                         max(lane_x + 0.16, resistor_x), centre + 0.16)
            drawing.via1(lane_x, centre)

    # Tie a dummy row's devices to the channel below
    if dummy_row:
        drawing.rect("met1", x + 0.1, y + CHANNEL / 2, x + 0.34, drain_y + 0.13)
    return gate_y


# Switch cell

def finger_rows(drain, source, gate, fingers):
    """Diffusion rows of one device: alternating drain and source, gates between."""
    rows = [drain if (index + fingers) % 2 else source for index in range(fingers + 1)]
    return rows, [gate] * fingers


def device_fingers(width):
    fingers = 1
    while width / fingers > FINGER_MAX + 1e-9:
        fingers += 1
    return fingers


def draw_strip(drawing, x, y, rows, gates, width, length, spans={}):
    """Diffusion from (x, y) upward with li rows and gates between; returns row and gate centres and the top.

    spans limits the contacts of the rows that it names to an x range."""
    heights = [0.29 if index in (0, len(rows) - 1) else 0.40 for index in range(len(rows))]
    top = y + sum(heights) + length * len(gates)
    drawing.rect("diff", x, y, x + width, top)
    drawing.rect("nsdm", x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    row_centres, gate_centres = [], []
    level = y
    for index, height in enumerate(heights):
        row_centres.append(level + height / 2)
        level += height
        if index < len(gates):
            gate_centres.append(level + length / 2)
            drawing.rect("poly", x - 0.44 if length >= 0.27 else x - 0.11, level, x + width + 0.13, level + length)
            level += length
    for role, centre in zip(rows, row_centres):
        if role in spans:
            first, last = drawing.contacts("licon", *spans[role], centre)
        else:
            first, last = drawing.contacts("licon", x, x + width, centre)
        drawing.rect("li", first - 0.08, centre - 0.085, last + 0.08, centre + 0.085)
    for centre in gate_centres:
        drawing.rect("poly", x - 0.44, centre - 0.135, x - 0.11, centre + 0.135)
        drawing.rect("licon", x - 0.36, centre - 0.085, x - 0.19, centre + 0.085)
        drawing.rect("li", x - 0.36, centre - 0.18, x - 0.19, centre + 0.18)
        drawing.rect("mcon", x - 0.36, centre - 0.085, x - 0.19, centre + 0.085)
    drawing.rect("npc", x - 0.46, gate_centres[0] - 0.185, x - 0.09, gate_centres[-1] + 0.185)
    return row_centres, gate_centres, top


def draw_switch_cell(drawing, x, y, nets, stub_top, bus_y, lane_from=None):
    """M2 with SP, SC and SN above it, BUS_PITCH apart, in a cell SWITCH_PITCH wide from (x, y).

    nets maps the cell's roles to net names, or every role to 'vss' in a dummy. Each drain goes up a
    via stack to its bus in bus_y, or on met2 to stub_top where its net is no bus, and the gate lines
    go up to stub_top. mid comes up from lane_from. Returns the drain rows' centres and the top tap's."""
    dummy = nets["mid"] == "vss"
    diff_x = x + DIFF_X
    com_x = diff_x + FINGER_MAX + 0.25
    mid_x = x + MID_X
    drain_x = {"outp": diff_x + 0.35, "cal": diff_x + 1.0, "outn": diff_x + 1.65}
    gate_line_x = {role: x + offset for role, offset in GATE_LINE_X.items()}
    bar_x = x + 1.0
    vbc_y = y + 1.25

    # Strips bottom up: M2, then SP, SC and SN under their buses
    strips = [(finger_rows("com", "mid", "vbc", device_fingers(M2_W)), M2_W / device_fingers(M2_W), M2_L)]
    for drain, gate in (("outp", "gp"), ("cal", "gc"), ("outn", "gn")):
        strips.append((finger_rows(drain, "com", gate, device_fingers(SWITCH_W)),
                       SWITCH_W / device_fingers(SWITCH_W), SWITCH_L))
    rows_of = {role: [] for role in ("mid", "com", "outp", "cal", "outn")}
    gate_rows = []
    level = y + 1.9

    # Contact the drains and mid only around their vias, which keeps their li short beside com
    spans = {} if dummy else {role: (at - 0.35, at + 0.35) for role, at in dict(drain_x, mid=mid_x).items()}
    for index, ((rows, gates), width, length) in enumerate(strips):
        row_centres, gate_centres, top = draw_strip(drawing, diff_x, level, rows, gates, width, length, spans)
        for role, centre in zip(rows, row_centres):
            rows_of[role].append(centre)
        gate_rows += list(zip(gates, gate_centres))
        level = top + 0.65 if index == 0 else level + BUS_PITCH
    top_tap = top + 0.8
    drains = {role: rows_of[role][0] for role in ("outp", "cal", "outn")}

    # Join com, or every row of a dummy, to the com column in li
    joined = sorted(centre for role in rows_of for centre in rows_of[role]) if dummy else rows_of["com"]
    for centre in joined:
        drawing.rect("li", diff_x + 1.0, centre - 0.085, com_x + 0.1, centre + 0.085)
        drawing.square("mcon", com_x, centre, 0.17)
        drawing.rect("met1", com_x - 0.16, centre - 0.145, com_x + 0.16, centre + 0.145)
        drawing.via1(com_x, centre)
    column_top = (top_tap if dummy else max(joined)) + 0.185
    drawing.rect("met2", com_x - 0.15, min(joined) - 0.185, com_x + 0.15, column_top)
    lines_from = min(centre for role, centre in gate_rows if role != "vbc") - 0.3

    # Shield the gate lines on met2 from com on the left and from the cell's own devices on the right
    for shield_x in SHIELD_X:
        shield_x += x
        drawing.rect("met2", shield_x - SHIELD_WIDTH / 2, y + 0.5, shield_x + SHIELD_WIDTH / 2, top_tap + STUB_RISE)
        for tap_y in (y + 0.5, top_tap):
            drawing.via1(shield_x, tap_y)
            drawing.rect("met2", shield_x - 0.13, tap_y - 0.16, shield_x + 0.13, tap_y + 0.16)
    if dummy:
        drawing.via1(com_x, top_tap)
        gate_centres = [centre for _, centre in gate_rows]
        drawing.rect("met1", bar_x, min(gate_centres) - 0.13, bar_x + 0.3, top_tap)
        for centre in gate_centres:
            drawing.rect("met1", bar_x, centre - 0.13, diff_x - 0.13, centre + 0.13)

        # Give the last unit's com the gate lines that every other com has beside it
        for line_x in gate_line_x.values():
            drawing.rect("met2", line_x - 0.15, lines_from, line_x + 0.15, top_tap + 0.185)
            drawing.via1(line_x, top_tap)
        return drains, top_tap

    # Bring mid up on met4 from its track to M2's mid column
    mid_rows = rows_of["mid"]
    drawing.via3(mid_x, lane_from)
    drawing.rect("met4", mid_x - 0.2, lane_from - 0.2, mid_x + 0.2, min(mid_rows) + 0.2)
    drawing.via3(mid_x, min(mid_rows))
    drawing.rect("met3", mid_x - 0.25, min(mid_rows) - 0.25, mid_x + 0.25, min(mid_rows) + 0.25)
    drawing.via2(mid_x, min(mid_rows))
    drawing.rect("met2", mid_x - 0.15, min(mid_rows) - 0.185, mid_x + 0.15, max(mid_rows) + 0.185)
    for centre in mid_rows:
        drawing.square("mcon", mid_x, centre, 0.17)
        drawing.rect("met1", mid_x - 0.16, centre - 0.145, mid_x + 0.16, centre + 0.145)
        drawing.via1(mid_x, centre)

    # Tie M2's gates to vbc and the switch gates to their lines
    drawing.rect("met1", x - 0.05, vbc_y - 0.2, x + SWITCH_PITCH + 0.05, vbc_y + 0.2)
    vbc_gates = [centre for role, centre in gate_rows if role == "vbc"]
    drawing.rect("met1", bar_x, vbc_y, bar_x + 0.3, max(vbc_gates) + 0.13)
    for role, centre in gate_rows:
        if role == "vbc":
            drawing.rect("met1", bar_x, centre - 0.13, diff_x - 0.13, centre + 0.13)
        else:
            drawing.rect("met1", gate_line_x[role] - 0.16, centre - 0.13, diff_x - 0.13, centre + 0.13)
            drawing.via1(gate_line_x[role], centre)

    # Run every gate line past every bus, so that outp and outn see the same crossings
    for role, line_x in gate_line_x.items():
        drawing.rect("met2", line_x - 0.15, lines_from, line_x + 0.15, stub_top)
        drawing.label("met2", nets[role], line_x, stub_top - 0.15)

    # Stack each drain up to its bus, or run it up on met2 where its net is no bus
    for role, centre in drains.items():
        drain = drain_x[role]
        drawing.square("mcon", drain, centre, 0.17)
        drawing.rect("met1", drain - 0.16, centre - 0.145, drain + 0.16, centre + 0.145)
        if nets[role] in bus_y:
            drawing.stack(drain, centre)
            bus = bus_y[nets[role]]
            drawing.rect("met3", drain - 0.17, min(centre, bus) - 0.36, drain + 0.17, max(centre, bus) + 0.36)
            drawing.via3(drain, bus)
        else:
            drawing.via1(drain, centre)
            drawing.rect("met2", drain - 0.15, centre - 0.185, drain + 0.15, stub_top)
    return drains, top_tap


# Whole array

def draw(path):
    drawing = Drawing("unit_array")
    columns = POSITIONS + 2
    width = 2 * MARGIN + columns * COLUMN
    column_x = lambda column: MARGIN + (column + 1) * COLUMN
    lane_x = lambda column, lane: column_x(column) + LANE_X[lane]
    switch_x = lambda column: column_x(REFERENCE) + (column - REFERENCE) * SWITCH_PITCH

    # Vertical plan, bottom up
    plans = crossing_plans()
    array_base = 1.0 + 2 * CROSSING_GAP + 2 * POSITIONS * CROSSING_PITCH
    array_top = array_base + (ROWS + 2) * ROW + CHANNEL
    mid_base = array_top + 0.8
    track_y = lambda base, pitch, position: base + pitch[0] / 2 + position * pitch[1]

    # Matched rows and the dummy ring
    gate_lines = {}
    table = placement_table()
    for physical in range(ROWS + 2):
        row = ROWS - physical
        dummy_row = row in (-1, ROWS)
        for column in range(-1, POSITIONS + 1):
            dummy_column = column in (-1, POSITIONS)
            if dummy_row or dummy_column:
                links = {"bottom": "vss", "top": "vss"}
                if dummy_column:
                    links.update(source=SRC_A, drain=MID_A)
            elif row % 2 == 0:
                links = {"drain": MID_A, "source": SRC_A,
                         "top": SRC_A if row == 0 else N1_A, "bottom": N1_A if row == 0 else N2_A}
            else:
                links = {"drain": MID_B, "source": SRC_B,
                         "top": "vss" if row == 1 else N3_B, "bottom": N3_B if row == 1 else N2_B}
            gate_lines[physical] = draw_slot(drawing, column_x(column), array_base + physical * ROW, links,
                                             dummy=dummy_row or dummy_column,
                                             dummy_row=dummy_row and not dummy_column)

    # Check that the rows drawn above put every position where the placement does
    for position, slots in table.items():
        for row, column in slots["quarters"]:
            assert column == (position if row % 2 == 0 else POSITIONS - 1 - position)

    # vbn along the matched rows, vss along the dummy rows
    strap_x = MARGIN - 0.7
    for physical, y in gate_lines.items():
        dummy_row = physical in (0, ROWS + 1)
        x0 = column_x(-1) + 0.1 if dummy_row else strap_x - 0.2
        drawing.rect("met1", x0, y - 0.2, column_x(POSITIONS + 1) - 0.1, y + 0.2)
        if not dummy_row:
            drawing.via1(strap_x, y)
    matched_gates = [y for physical, y in gate_lines.items() if physical not in (0, ROWS + 1)]
    drawing.rect("met2", strap_x - 0.2, min(matched_gates) - 0.2, strap_x + 0.2, max(matched_gates) + 0.2)
    drawing.label("met2", "vbn", strap_x, max(matched_gates))

    # Channel taps, stitched to the vss plane in every column
    for channel in range(ROWS + 3):
        y = array_base + channel * ROW + CHANNEL / 2
        drawing.tap_strip(column_x(-1) + 0.1, column_x(POSITIONS + 1) - 0.1, y, 0.5, width - 0.5)
        for column in range(-1, POSITIONS + 1):
            drawing.stack(column_x(column) + 3.775, y)
        for x in (1.5, width - 1.5):
            drawing.stack(x, y)
    drawing.rect("met3", 0.5, array_base, width - 0.5, array_top)
    drawing.label("met3", "vss", width / 2, array_base + ROW / 2)

    # Lanes; the dummy columns' lanes are vss
    for column in range(-1, POSITIONS + 1):
        for lane in range(8):
            x = lane_x(column, lane)
            drawing.rect("met2", x - 0.15, array_base, x + 0.15, array_top)
            if column in (-1, POSITIONS):
                for channel in range(ROWS + 3):
                    drawing.via1(x, array_base + channel * ROW + CHANNEL / 2)

    # Channel tracks join each position's two columns, mid above the array and src and n2 below
    for position in range(POSITIONS):
        near, far = position, POSITIONS - 1 - position
        mid_y = track_y(mid_base, MID_TRACK, position)
        tracks = [(mid_y, MID_TRACK[0], MID_A, MID_B, True)]
        for stack, near_lane, far_lane in (("src", SRC_A, SRC_B), ("n2", N2_A, N2_B)):
            depth, track_width, _ = plans[stack][position]
            tracks.append((array_base - depth, track_width, near_lane, far_lane, False))
        for y, track_width, near_lane, far_lane, upward in tracks:
            ends = (lane_x(near, near_lane), lane_x(far, far_lane))
            reach = ends + ((switch_x(position) + MID_X,) if upward else ())
            drawing.rect("met3", min(reach) - 0.165, y - track_width / 2, max(reach) + 0.165, y + track_width / 2)
            for x in ends:
                drawing.via2(x, y)
                if upward:
                    drawing.rect("met2", x - 0.15, array_top, x + 0.15, y + 0.185)
                else:
                    drawing.rect("met2", x - 0.15, y - 0.185, x + 0.15, array_base)

    # Switch row, its dummy cells first; their drain rows set the buses
    switch_base = mid_base + POSITIONS * MID_TRACK[1] + 1.0
    dummy_nets = {role: "vss" for role in ("mid", "com", "vbc", "cal", "outp", "outn", "gp", "gn", "gc")}
    for column in (-1, POSITIONS):
        buses, top_tap = draw_switch_cell(drawing, switch_x(column), switch_base, dummy_nets, 0, {})
    row_top = top_tap + 0.25
    stub_top = top_tap + STUB_RISE
    for column in range(POSITIONS):
        name = unit_name(column)
        suffix = "r" if name == "ur" else name[1:]
        nets = {"mid": "mid", "com": "com", "vbc": "vbc", "gp": f"gp{suffix}", "gn": f"gn{suffix}",
                "gc": f"gc{suffix}", "outp": "outp", "outn": "outn", "cal": "cal"}
        if column == REFERENCE:
            nets.update(outp="vdda", outn="vdda", cal="ref")
        draw_switch_cell(drawing, switch_x(column), switch_base, nets, stub_top, buses,
                         lane_from=track_y(mid_base, MID_TRACK, column))
    drawing.label("met1", "vbc", switch_x(0) + 0.2, switch_base + 1.25)
    for y in (switch_base + 0.5, top_tap):
        drawing.tap_strip(switch_x(-1) + 0.1, switch_x(POSITIONS + 1) - 0.1, y, 0.5, width - 0.5)
        for x in (1.5, width - 1.5):
            drawing.stack(x, y)

    # Buses from the first drain to the last
    x0, x1 = switch_x(0) + DIFF_X, switch_x(POSITIONS - 1) + DIFF_X + FINGER_MAX
    for name, y in buses.items():
        drawing.rect("met4", x0, y - BUS_WIDTH / 2, x1, y + BUS_WIDTH / 2)
        drawing.label("met4", name, x1 - 0.5, y)

    # Reference cell: its outp and outn drains go to vdda, its cal drain is ref
    reference_x = switch_x(REFERENCE) + DIFF_X
    bridge_y = row_top + 0.8
    for offset in (0.35, 1.65):
        drawing.via2(reference_x + offset, bridge_y)
    drawing.rect("met3", reference_x + 0.35 - 0.17, bridge_y - 0.25, reference_x + 1.65 + 0.17, bridge_y + 0.25)
    drawing.label("met3", "vdda", reference_x + 0.5, bridge_y)
    drawing.label("met2", "ref", reference_x + 1.0, stub_top - 0.15)

    # vss spines on both sides
    for x in (0.5, width - 2.5):
        drawing.rect("met3", x, array_base, x + 2.0, row_top)

    library = drawing.gdstk.Library("virel", unit=1e-6, precision=5e-9)
    library.add(drawing.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return width, stub_top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the unit array into a GDS file.")
    parser.add_argument("--out", type=Path, default=Path("build/layout/unit_array.gds"))
    args = parser.parse_args(argv)
    problems = slot_errors(placement_table())
    if problems:
        print("\n".join(problems), file=sys.stderr)
        return 1
    width, height = draw(args.out)
    print(f"unit_array: {width:.1f} x {height:.1f} um written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
