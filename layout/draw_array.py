# Source array layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.drawing import ACTIV, CONT, METAL1, METAL2, METAL3, POLY, PSD, ROOT, VIA1, Canvas  # noqa: E402
from layout.unit_grid import (  # noqa: E402
    COLUMN, DRAIN_HEAD, ROW, SLOT_WIDTH, TIE, VC_LINE, VG_LINE, draw_rows, draw_slots)
from model.write_array import SWITCH_WIDTH_UM  # noqa: E402

OUT = ROOT / "build/layout/array.gds"

ROWS = 13
TRACK = 420
STUB_Y = 700
BLOCK_TRACKS = [600 + TRACK * i for i in range(11)] + [6240]

# full columns beside the block, from the block outwards; the right side mirrors the left
OUTER = [12, 11, 12, 10, 12, 11, 12]

# Central block, top row first. A number is a unit cell of that source, Ln a slot of a stack
# of source n (a run of them down a column is one stack, VSS at its foot), -- a dummy.
BLOCK = """
 9  5 L3 L4 L4  9
 7  9 L3 L4 L4  8
 9  8 L3 L3 L4  9
 6 L2 L3 L3 L2  7
 9 L2 L3 L3 L2  9
 8 L2 L3 L0 L2  8
12 L2 L3 L0 L2 11
 8 L2 L1 L0 L2  8
 9 L2 L1 L0 L2  9
 7 L2 L1 L0 L2  6
 9 -- L1 L0 10  9
 8 -- L1 L0  9  7
 9 -- L1 L0 --  9
"""

# switch pairs left to right over the middle of the array, half a column apart
SWITCH_ORDER = [12, 10, 8, 6, 4, 2, 0, 1, 3, 5, 7, 9, 11]
SWITCH_PITCH = COLUMN // 2
# channel lines from the array upwards; the long lines of sources 10 to 12 keep 1 um from their neighbours
CHANNEL = [12, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0, 10, 11]
LONG_GAP = 1000
# a switch pair's second device starts where its source head lies on the first's
SWITCH_SHARE = 510
# A dump device stands in the gap beside its pair, left of the pairs of the left half and right
# of the rest, with its gate line midway between the risers of the gap, so OP and ON see the same
# gate lines. The gap between the two halves stays empty.
DUMP_LEFT, DUMP_RIGHT = -1595, 2105
VDD_BELOW = 550

canvas = Canvas("array")
box, label, place, via1, via2 = canvas.box, canvas.label, canvas.place, canvas.via1, canvas.via2
SWITCHES = {w: canvas.pcell(f"switch_{str(w).replace('.', 'p')}u", w=f"{w}u", l="0.13u") for w in sorted(set(SWITCH_WIDTH_UM.values()))}

# floorplan: column 0 and the last are dummies, as are rows 0 and ROWS + 1
block = [line.split() for line in BLOCK.strip().splitlines()][::-1]
BLOCK_COLUMNS = len(block[0])
outer_left = OUTER[::-1]
COLUMNS = 2 + 2 * len(OUTER) + BLOCK_COLUMNS
FIRST_BLOCK = 1 + len(OUTER)
slots = {}
for column in range(COLUMNS):
    for row in range(ROWS + 2):
        slots[column, row] = ("dummy",)
for index, source in enumerate(outer_left):
    for row in range(1, ROWS + 1):
        slots[1 + index, row] = ("cell", source)
        slots[COLUMNS - 2 - index, row] = ("cell", source)
for index in range(BLOCK_COLUMNS):
    column = FIRST_BLOCK + index
    run = []
    for row in range(ROWS + 1):
        token = block[row][index] if row < ROWS else ""
        if run and token != run[0][1]:
            source = int(run[0][1][1:])
            for position, (stack_row, _) in enumerate(run):
                slots[column, stack_row] = ("stack", source, position, len(run))
            run = []
        if token.startswith("L"):
            run.append((row + 1, token))
        elif token.isdigit():
            slots[column, row + 1] = ("cell", int(token))


def origin(column, row):
    return column * COLUMN, row * ROW


# Report each source's centroid against the centre of the active slots; a stack device carries
# 1/k of the stack's current, which is itself 1/k of a cell.
def centre(column, row):
    x, y = origin(column, row)
    return x + SLOT_WIDTH / 2, y + 150


active = [centre(column, row) for column in range(1, COLUMNS - 1) for row in range(1, ROWS + 1)]
middle = [sum(axis) / len(active) for axis in zip(*active)]
print("source  on its COM line           centroid offset x, y (um)")
for source in sorted({slot[1] for slot in slots.values() if slot[0] != "dummy"}, reverse=True):
    members = [(slot, centre(*place)) for place, slot in slots.items() if slot[0] != "dummy" and slot[1] == source]
    weights = [1.0 if slot[0] == "cell" else 1.0 / slot[3] ** 2 for slot, _ in members]
    offset = [(sum(w * point[axis] for w, (_, point) in zip(weights, members)) / sum(weights) - middle[axis]) / 1000 for axis in (0, 1)]
    cells = sum(slot[0] == "cell" for slot, _ in members)
    stacks = sorted(slot[3] for slot, _ in members if slot[0] == "stack" and slot[2] == 0)
    load = f"{cells} cells" if cells else "stacks " + " + ".join(f"1/{k}" for k in stacks)
    print(f"{source:>6}  {load:<24}  {offset[0]:+7.3f} {offset[1]:+7.3f}")


# devices, gates and heads
gaps, drains = draw_slots(canvas, slots, origin)

# Rows: substrate tie with VSS, VG and VC lines, straps at both ends. A VSS line runs between
# VG and VC: side by side they coupled 0.59 pF, through which the cascode bias's noise reached VG.
right_edge = (COLUMNS - 1) * COLUMN + SLOT_WIDTH
RING = 400
ring_left, ring_right = -2300, right_edge + 2300
straps = {"VG": (-1400, right_edge + 1400, VG_LINE), "VC": (-700, right_edge + 700, VC_LINE)}
draw_rows(canvas, {row: origin(0, row)[1] for row in range(ROWS + 2)}, gaps, ring_left, ring_right, RING, straps.values())
_, top_row = origin(0, ROWS + 1)
for name, (left, right, _) in straps.items():
    join_y = 150 if name == "VG" else 850
    for strap_x in (left, right):
        box(METAL2, strap_x - 200, 0, strap_x + 200, top_row + VC_LINE[1])
        via2(strap_x, join_y)
    box(METAL3, left - 150, join_y - 150, right + 150, join_y + 150)
    label(METAL3, name, (left + right) // 2, join_y)

# COM lines: full columns on the drain heads, block columns on their own tracks
channel_y, y = {}, top_row + 200
for below, source in zip([None] + CHANNEL, CHANNEL):
    if below is not None:
        y += LONG_GAP if below in OUTER or source in OUTER else TRACK
    channel_y[source] = y
risers = {source: [] for source in CHANNEL}
for column in range(1, COLUMNS - 1):
    x, _ = origin(column, 0)
    column_sources = sorted({source for source, places in drains.items() if any(c == column for c, _ in places)}, reverse=True)
    if not FIRST_BLOCK <= column < FIRST_BLOCK + BLOCK_COLUMNS:
        source = column_sources[0]
        for row in range(1, ROWS + 1):
            box(VIA1, x + DRAIN_HEAD - 95, origin(column, row)[1] + 55, x + DRAIN_HEAD + 95, origin(column, row)[1] + 245)
            box(METAL1, x + DRAIN_HEAD - 105, origin(column, row)[1] - 150, x + DRAIN_HEAD + 105, origin(column, row)[1] + 300)
        risers[source].append((x + DRAIN_HEAD, origin(column, 1)[1]))
        continue
    tracks = dict(zip(column_sources, BLOCK_TRACKS))
    for source, track in tracks.items():
        rows = [row for c, row in drains[source] if c == column]
        for row in rows:
            _, y = origin(column, row)
            via1(x + DRAIN_HEAD, y + 150)
            box(METAL2, x + DRAIN_HEAD - 105, y, x + DRAIN_HEAD + 105, y + STUB_Y + 150)
            via2(x + DRAIN_HEAD, y + STUB_Y)
            box(METAL3, x + track - 150, y + STUB_Y - 100, x + DRAIN_HEAD + 150, y + STUB_Y + 100)
            via2(x + track, y + STUB_Y)
        risers[source].append((x + track, origin(column, min(rows))[1] + STUB_Y - 150))
for source, lines in risers.items():
    y = channel_y[source]
    for line_x, bottom in lines:
        box(METAL2, line_x - 105, bottom, line_x + 105, y + 150)
        via2(line_x, y)

# switch row: pairs share their COM head, OP and ON buses above, gates to the top edge; each
# dump device takes COM from its pair's riser on a Metal3 link above the channel, where no
# riser of the array reaches
switch_y = max(channel_y.values()) + 1000
link_y = max(channel_y.values()) + 520
vdd_y = switch_y - VDD_BELOW
dump_drains = []
widest = max(SWITCH_WIDTH_UM.values())
op_y = switch_y + round(widest * 1000) + 1200
on_y = op_y + 1000
gate_top = on_y + 2400
bus_ends = []
for index, source in enumerate(SWITCH_ORDER):
    width = round(SWITCH_WIDTH_UM[source] * 1000)
    x = origin(FIRST_BLOCK - 1, 0)[0] + 2340 + SWITCH_PITCH * index
    place(SWITCHES[SWITCH_WIDTH_UM[source]], x, switch_y)
    place(SWITCHES[SWITCH_WIDTH_UM[source]], x + SWITCH_SHARE, switch_y)
    com_x = x + 660
    via1(com_x, switch_y + 150)
    box(METAL2, com_x - 105, channel_y[source] - 150, com_x + 105, switch_y + 300)
    via2(com_x, channel_y[source])
    risers[source].append((com_x, 0))
    # Run both risers up past both buses, so that each bus sees the same crossings.
    for pad, riser_x, bus_y in ((x + 150, com_x - 1060, op_y), (x + 1170, com_x + 1060, on_y)):
        box(METAL1, min(pad, riser_x) - 105, switch_y, max(pad, riser_x) + 105, switch_y + 300)
        via1(riser_x, switch_y + 150)
        box(METAL2, riser_x - 105, switch_y, riser_x + 105, on_y + 150)
        via2(riser_x, bus_y)
        bus_ends.append(riser_x)
    left = index < (len(SWITCH_ORDER) + 1) // 2
    dump_x = x + (DUMP_LEFT if left else DUMP_RIGHT)
    place(SWITCHES[SWITCH_WIDTH_UM[source]], dump_x, switch_y)
    dump_com, dump_drain = (dump_x + 660, dump_x + 150) if left else (dump_x + 150, dump_x + 660)
    via2(com_x, link_y)
    box(METAL3, min(com_x, dump_com) - 150, link_y - 100, max(com_x, dump_com) + 150, link_y + 100)
    via2(dump_com, link_y)
    box(METAL2, dump_com - 105, link_y, dump_com + 105, switch_y + 300)
    via1(dump_com, switch_y + 150)
    box(METAL1, dump_drain - 80, vdd_y - 150, dump_drain + 80, switch_y + 150)
    dump_drains.append(dump_drain)
    for gate_x, name in ((x + 405, "GP"), (x + 915, "GN"), (dump_x + 405, "GD")):
        contact_y = switch_y + width + 330
        box(POLY, gate_x - 150, switch_y + width + 180, gate_x + 150, contact_y + 150)
        box(CONT, gate_x - 80, contact_y - 80, gate_x + 80, contact_y + 80)
        box(METAL1, gate_x - 105, contact_y - 150, gate_x + 105, contact_y + 300)
        box(VIA1, gate_x - 95, contact_y + 55, gate_x + 95, contact_y + 245)
        box(METAL2, gate_x - 105, contact_y, gate_x + 105, gate_top)
        label(METAL2, f"{name}{source}", gate_x, gate_top - 100)
for source, y in channel_y.items():
    xs = [line_x for line_x, _ in risers[source]]
    box(METAL3, min(xs) - 150, y - 100, max(xs) + 150, y + 100)
box(METAL1, min(dump_drains) - 300, vdd_y - 150, max(dump_drains) + 300, vdd_y + 150)
label(METAL1, "VDD", (min(dump_drains) + max(dump_drains)) // 2, vdd_y)
bus_left, bus_right = min(bus_ends) - 150, max(bus_ends) + 150
for name, y in (("OP", op_y), ("ON", on_y)):
    box(METAL3, bus_left, y - 200, bus_right, y + 200)
    label(METAL3, name, (bus_left + bus_right) // 2, y)

# ptap ring
ring_bottom, ring_top = TIE[0] - 870 - RING, on_y + 1500 + RING
for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right, ring_bottom + RING), (ring_left, ring_top - RING, ring_right, ring_top),
                       (ring_left, ring_bottom, ring_left + RING, ring_top), (ring_right - RING, ring_bottom, ring_right, ring_top)):
    box(ACTIV, x1, y1, x2, y2)
    box(METAL1, x1, y1, x2, y2)
    box(PSD, x1 - 30, y1 - 30, x2 + 30, y2 + 30)
for x in range(ring_left + 200, ring_right - 199, 1000):
    for y in (ring_bottom + 200, ring_top - 200):
        box(CONT, x - 80, y - 80, x + 80, y + 80)
for y in range(ring_bottom + 1200, ring_top - 1199, 1000):
    for x in (ring_left + 200, ring_right - 200):
        box(CONT, x - 80, y - 80, x + 80, y + 80)
label(METAL1, "VSS", ring_left + 200, (ring_bottom + ring_top) // 2)

canvas.write(OUT)
