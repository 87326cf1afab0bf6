# Source array layout

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.write_array import SWITCH_WIDTH_UM  # noqa: E402

OUT = ROOT / "build/layout/array.gds"

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL = 25

# grid in nm: a slot holds one source device and its cascode
ROW = 2280
COLUMN = 7400
ROWS = 13
TRACK = 420

# slot features, x from the slot's left edge, y from its active bottom; the cascode's
# source head lies on the source device's drain head
SOURCE_HEAD, MID_HEAD, DRAIN_HEAD = 150, 5590, 6970
CASCODE_AT = 5440
SLOT_WIDTH = CASCODE_AT + 1680
SOURCE_GATE, CASCODE_GATE = (-105, 405), (-180, 480)
TIE = (-630, -330)
VG_LINE = (480, 690)
SHIELD = (870, 1080)
VC_LINE = (1260, 1470)
VG_CONTACT_X, VC_CONTACT_X = 2870, 6280
LINK_Y = -480
STUB_Y = 700
BLOCK_TRACKS = [600 + TRACK * i for i in range(11)] + [6240]
# Put the dummies' gate contacts 45 nm above the tie's middle: at the middle, their poly
# comes within 0.18 um of the VC contact of the row below.
DUMMY_GATE_Y = -435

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

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("array")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], LABEL)).insert(pya.Text(text, x, y))


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def via1(x, y):
    # Reach down a further 0.15 um: a head's pad alone is under the Metal1 minimum area.
    box(METAL1, x - 105, y - 300, x + 105, y + 150)
    box(VIA1, x - 95, y - 95, x + 95, y + 95)
    box(METAL2, x - 105, y - 150, x + 105, y + 150)


def via2(x, y):
    box(METAL2, x - 105, y - 150, x + 105, y + 150)
    box(VIA2, x - 95, y - 95, x + 95, y + 95)
    box(METAL3, x - 150, y - 100, x + 150, y + 100)


def poly_contact(x, y):
    box(POLY, x - 150, y - 150, x + 150, y + 150)
    box(CONT, x - 80, y - 80, x + 80, y + 80)


def pcell(name, **params):
    # Evaluate each variant of the kit's PCell once, then keep a static copy.
    variant = layout.create_cell("nmos", "SG13_dev", {"ng": 1, **params})
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    return static


SOURCE = pcell("source_device", w="0.15u", l="5u")
CASCODE = pcell("cascode", w="0.3u", l="1u")
SWITCHES = {w: pcell(f"switch_{str(w).replace('.', 'p')}u", w=f"{w}u", l="0.13u") for w in sorted(set(SWITCH_WIDTH_UM.values()))}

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
gaps = {row: [] for row in range(ROWS + 2)}
drains = {}
for (column, row), slot in slots.items():
    x, y = origin(column, row)
    kind = slot[0]
    has_cascode = kind != "stack" or slot[2] == slot[3] - 1
    place(SOURCE, x, y)
    if has_cascode:
        place(CASCODE, x + CASCODE_AT, y)
    if kind != "stack" or slot[2] == 0:
        box(METAL1, x + 70, y + TIE[1], x + 230, y + 20)
    if kind == "dummy":
        # Tie the dummy's gates to VSS under the tie's metal; the tie's diffusion steps aside.
        for head in (MID_HEAD, DRAIN_HEAD):
            box(METAL1, x + head - 80, y + TIE[1], x + head + 80, y + 20)
        for gate_x, (gate_bottom, _) in ((VG_CONTACT_X, SOURCE_GATE), (VC_CONTACT_X, CASCODE_GATE)):
            box(POLY, x + gate_x - 150, y + gate_bottom, x + gate_x + 150, y + DUMMY_GATE_Y)
            poly_contact(x + gate_x, y + DUMMY_GATE_Y)
            gaps[row].append((x + gate_x - 220, x + gate_x + 220))
        continue
    gate_y = sum(VG_LINE) // 2
    box(POLY, x + VG_CONTACT_X - 150, y + SOURCE_GATE[1], x + VG_CONTACT_X + 150, y + gate_y)
    poly_contact(x + VG_CONTACT_X, y + gate_y)
    if has_cascode:
        cascode_y = sum(VC_LINE) // 2
        box(POLY, x + VC_CONTACT_X - 150, y + CASCODE_GATE[1], x + VC_CONTACT_X + 150, y + cascode_y)
        poly_contact(x + VC_CONTACT_X, y + cascode_y)
        drains.setdefault(slot[1], []).append((column, row))
        box(METAL1, x + MID_HEAD - 110, y - 150, x + MID_HEAD + 110, y + 300)
    if kind == "stack" and slot[2] > 0:
        # link the drain of the device below to this source
        below = y - ROW
        via1(x + MID_HEAD, below + 150)
        box(METAL2, x + MID_HEAD - 105, below, x + MID_HEAD + 105, y + LINK_Y + 150)
        via2(x + MID_HEAD, y + LINK_Y)
        box(METAL3, x + SOURCE_HEAD - 150, y + LINK_Y - 100, x + MID_HEAD + 150, y + LINK_Y + 100)
        via2(x + SOURCE_HEAD, y + LINK_Y)
        box(METAL2, x + SOURCE_HEAD - 105, y + LINK_Y, x + SOURCE_HEAD + 105, y + 150)
        via1(x + SOURCE_HEAD, y + 150)

# Rows: substrate tie with VSS, VG and VC lines, straps at both ends. A VSS line runs between
# VG and VC: side by side they coupled 0.59 pF, through which the cascode bias's noise reached VG.
right_edge = (COLUMNS - 1) * COLUMN + SLOT_WIDTH
RING = 400
ring_left, ring_right = -2300, right_edge + 2300
straps = {"VG": (-1400, right_edge + 1400, VG_LINE), "VC": (-700, right_edge + 700, VC_LINE)}
for row in range(ROWS + 2):
    _, y = origin(0, row)
    edges = [ring_left + RING] + [edge for gap in sorted(gaps[row]) for edge in gap] + [ring_right - RING]
    for start, end in zip(edges[::2], edges[1::2]):
        box(ACTIV, start, y + TIE[0], end, y + TIE[1])
        for contact_x in range(start + 300, end - 149, 1000):
            box(CONT, contact_x - 80, y + TIE[0] + 70, contact_x + 80, y + TIE[0] + 230)
    box(PSD, ring_left, y + TIE[0] - 30, ring_right, y + TIE[1] + 30)
    box(METAL1, ring_left, y + TIE[0], ring_right, y + TIE[1])
    box(METAL1, ring_left, y + SHIELD[0], ring_right, y + SHIELD[1])
    for left, right, (bottom, top_edge) in straps.values():
        box(METAL1, left - 200, y + bottom, right + 200, y + top_edge)
        for strap_x in (left, right):
            box(VIA1, strap_x - 95, y + bottom + 10, strap_x + 95, y + top_edge - 10)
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

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT.relative_to(ROOT)}, {top.dbbox().width():.2f} um x {top.dbbox().height():.2f} um")
