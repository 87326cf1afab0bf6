# Source bias layout

import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout.drawing import (  # noqa: E402
    ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, POLY, PSD, ROOT, TOPMETAL1, TOPVIA1, VIA1, VIA2,
    VIA3, VIA4, Canvas, pya)
from layout.unit_grid import (  # noqa: E402
    COLUMN, DRAIN_HEAD, ROW, SLOT_WIDTH, TIE, VC_LINE, VG_LINE, draw_rows, draw_slots)

OUT = ROOT / "build/layout/bias.gds"

# block outline in nm, all of it under the capacitors' bottom plate
WIDTH, HEIGHT = 160000, 92000

# Put the capacitors side by side, each below the kit's largest MIM area. The bottom-left
# corner keeps the top plate's way down to VG free.
CAPACITORS = 3
CAP_LEFT, CAP_GAP, CAP_EDGE = 2500, 600, 600
CAP_WIDTH = (WIDTH - CAP_EDGE - CAP_LEFT - CAP_GAP * (CAPACITORS - 1)) // CAPACITORS
CAP_LENGTH = HEIGHT - 2 * CAP_EDGE

# resistors, one row each, bodies along x
FILTER_SEGMENTS, FILTER_LENGTH = 10, 150000
FILTER_LEFT = 7000
RESISTOR_ROW, RESISTOR_Y = 1400, 1600
PLATE_RESISTOR = 60000
LADDER_UPPER, LADDER_LOWER = 33500, 140000
RIGHT_END = FILTER_LEFT + FILTER_LENGTH

# reference stack of 27 cells
STACK_COLUMNS, STACK_ROWS = 9, 3
GRID_X, GRID_Y = 9000, 21800

# device rows
MIRROR_Y, CASCODE_Y, PMOS_Y, PMOS_CASCODE_Y = 37000, 45000, 59000, 67400
MIRROR_PITCH, PMOS_PITCH = 9200, 5000

# cascode-gate diodes
DIODE_X = 120500

# left margin lines on Metal2
REFERENCE_X, FAST_X, VC_X = 3150, 3900, 2400
# right margin lines on Metal2
RANGE_X, VSS_X = 158300, 159100

canvas = Canvas("bias")
box, via1, via2, label = canvas.box, canvas.via1, canvas.via2, canvas.label
devices = {}
Mos = namedtuple("Mos", "x y w l ng strips fingers")
metal2 = []


def mos(kind, w, l, x, y, ng=1):
    key = (kind, w, l, ng)
    if key not in devices:
        devices[key] = canvas.pcell(f"{kind}_{w}_{l}_{ng}", kind, w=f"{w / 1000:g}u", l=f"{l / 1000:g}u", ng=ng)
    canvas.place(devices[key], x, y)
    pitch = l + 380
    strips = [x + 150 + k * pitch for k in range(ng + 1)]
    fingers = [(x + 340 + k * pitch, x + 340 + k * pitch + l) for k in range(ng)]
    return Mos(x, y, w // ng, l, ng, strips, fingers)


def gate(device, side="top", at=None, y=None):
    """Join the fingers with poly and put one contact above or below the active."""
    first, last = device.fingers[0][0], device.fingers[-1][1]
    x = (first + last) // 2 if at is None else at
    if side == "top":
        y = y or device.y + device.w + 550
        box(POLY, min(first, x - 150), device.y + device.w + 100, max(last, x + 150), y + 150)
    else:
        y = device.y - 550
        box(POLY, min(first, x - 150), y - 150, max(last, x + 150), device.y - 100)
    box(CONT, x - 80, y - 80, x + 80, y + 80)
    return x, y


def resistor(kind, length, x, y):
    """A resistor with its body from x to x + length; returns its left and right head centres."""
    key = (kind, length)
    if key not in devices:
        devices[key] = canvas.pcell(f"{kind}_{length}", kind, w="0.5u", l=f"{length / 1000:g}u")
    canvas.place(devices[key], x + length, y, rotation=1)
    return (x - 280, y + 250), (x + length + 280, y + 250)


def strip_to(device, index, y):
    """Extend a source or drain strip's Metal1 to y."""
    x = device.strips[index]
    box(METAL1, x - 80, min(y, device.y), x + 80, max(y, device.y + device.w))


def wire(layer, x1, y1, x2, y2, net=None, half=105):
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    if layer == METAL2:
        metal2.append((net, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))


def stack(x, y, top, bottom=METAL1):
    """Vias from one metal up to another, with pads large enough for the area rules."""
    layers = [METAL1, METAL2, METAL3, METAL4, METAL5]
    cuts = [VIA1, VIA2, VIA3, VIA4]
    low, high = layers.index(bottom), layers.index(top)
    for layer in layers[low:high + 1]:
        box(layer, x - 200, y - 200, x + 200, y + 200)
    for cut in cuts[low:high]:
        box(cut, x - 95, y - 95, x + 95, y + 95)


def tie(x1, x2, y, well=False):
    """Substrate or well tie: diffusion with contacts under a Metal1 rail, y its bottom."""
    box(ACTIV, x1, y, x2, y + 300)
    for contact_x in range(x1 + 200, x2 - 199, 500):
        box(CONT, contact_x - 80, y + 70, contact_x + 80, y + 230)
    if not well:
        box(PSD, x1 - 30, y - 30, x2 + 30, y + 330)
    box(METAL1, x1, y - 100, x2, y + 400)


# channels: a Metal3 track for each net, reached by Metal2 from the pins
tracks = {}
points = {}


def channel(nets, bottom):
    for index, net in enumerate(nets):
        tracks[net, bottom] = bottom + 500 * index
    return bottom


def pin(net, x, y, lane, contact=True):
    """Via1 at a Metal1 point, then Metal2 to the net's track in the lane."""
    track = tracks[net, lane]
    if contact:
        via1(x, y)
    wire(METAL2, x, y, x, track, net)
    via2(x, track)
    points.setdefault((net, lane), []).append(x)


def reach(net, lane, x):
    """Extend a track to x, where a margin line or a port meets it."""
    points.setdefault((net, lane), []).append(x)


def draw_tracks():
    for (net, lane), xs in points.items():
        y = tracks[net, lane]
        box(METAL3, max(min(xs) - 150, 0), y - 100, max(xs) + 150, y + 100)


def check_metal2():
    """Refuse Metal2 of two nets closer than the rule, before DRC and LVS see it."""
    for index, (net, *a) in enumerate(metal2):
        for other, *b in metal2[index + 1:]:
            if net is None or other is None or net == other:
                continue
            if a[0] < b[2] + 210 and b[0] < a[2] + 210 and a[1] < b[3] + 210 and b[1] < a[3] + 210:
                raise SystemExit(f"Metal2 of {net} and {other} too close at {a} and {b}")


def port(layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    label(layer, name, (x1 + x2) // 2, (y1 + y2) // 2)



# draw the filter serpentine, the reference at the top left and VG at the bottom left
heads = []
for segment in range(FILTER_SEGMENTS):
    heads.append(resistor("rhigh", FILTER_LENGTH, FILTER_LEFT, RESISTOR_Y + (FILTER_SEGMENTS - 1 - segment) * RESISTOR_ROW))
for segment in range(FILTER_SEGMENTS - 1):
    side = 1 if segment % 2 == 0 else 0
    x, y_from = heads[segment][side]
    box(METAL1, x - 150, heads[segment + 1][side][1] - 230, x + 150, y_from + 230)
reference_head, vg_head = heads[0][0], heads[-1][0]

# draw the plate and ladder resistors
plate_left, plate_right = resistor("rhigh", PLATE_RESISTOR, RIGHT_END - PLATE_RESISTOR, RESISTOR_Y + 10 * RESISTOR_ROW)
lower_left, lower_right = resistor("rppd", LADDER_LOWER, RIGHT_END - LADDER_LOWER, RESISTOR_Y + 12 * RESISTOR_ROW)
upper_left, upper_right = resistor("rppd", LADDER_UPPER, RIGHT_END - LADDER_UPPER, RESISTOR_Y + 13 * RESISTOR_ROW)
box(METAL1, upper_right[0] - 150, lower_right[1] - 230, upper_right[0] + 150, upper_right[1] + 230)
stack(plate_left[0], plate_left[1], METAL5)

# join VG to the top plates through an island in the bottom plate
VG_STACK = (900, 1800)
vg_y = vg_head[1]
box(METAL1, VG_STACK[0] - 200, vg_y - 230, vg_head[0] + 150, vg_y + 230)
stack(VG_STACK[0], VG_STACK[1], METAL4)
box(VIA4, VG_STACK[0] - 95, VG_STACK[1] - 95, VG_STACK[0] + 95, VG_STACK[1] + 95)
box(METAL5, 300, 1200, 1500, 2400)
box(TOPVIA1, VG_STACK[0] - 210, VG_STACK[1] - 210, VG_STACK[0] + 210, VG_STACK[1] + 210)
box(TOPMETAL1, 100, 980, CAP_LEFT + 1000, 2620)
port(METAL3, "VG", 0, VG_STACK[1] - 200, VG_STACK[0] + 200, VG_STACK[1] + 200)

# place the bypass switch beside VG
bypass = mos("nmos", 4000, 130, 3000, 2600)
strip_to(bypass, 1, vg_y)
fast_gate = gate(bypass, at=bypass.x + 900)

# draw the reference stack in the array's slots, reference on their VG line
slots = {}
for column in range(STACK_COLUMNS + 2):
    for row in range(STACK_ROWS + 2):
        inside = 0 < column <= STACK_COLUMNS and 0 < row <= STACK_ROWS
        slots[column, row] = ("cell", "reference") if inside else ("dummy",)


def origin(column, row):
    return GRID_X + column * COLUMN, GRID_Y + row * ROW


gaps, drains = draw_slots(canvas, slots, origin)
grid_right = origin(STACK_COLUMNS + 1, 0)[0] + SLOT_WIDTH
ring_left, ring_right = GRID_X - 2300, grid_right + 2300
straps = [(GRID_X - 1400, grid_right + 1400, VG_LINE), (GRID_X - 700, grid_right + 700, VC_LINE)]
draw_rows(canvas, {row: origin(0, row)[1] for row in range(STACK_ROWS + 2)}, gaps, ring_left, ring_right, 400, straps)
grid_top = origin(0, STACK_ROWS + 1)[1] + VC_LINE[1]

# join the drains and both lines in bars above the stack
REFERENCE_BAR, VC_BAR = grid_top + 800, grid_top + 1500
for (left, right, _), bar, net in ((straps[0], REFERENCE_BAR, "reference"), (straps[1], VC_BAR, "VC")):
    for strap_x in (left, right):
        wire(METAL2, strap_x, GRID_Y, strap_x, bar, net, half=200)
        via2(strap_x, bar)
for column in range(1, STACK_COLUMNS + 1):
    x = origin(column, 0)[0] + DRAIN_HEAD
    for row in range(1, STACK_ROWS + 1):
        y = origin(column, row)[1]
        box(VIA1, x - 95, y + 55, x + 95, y + 245)
        box(METAL1, x - 105, y - 150, x + 105, y + 300)
    wire(METAL2, x, origin(column, 1)[1], x, REFERENCE_BAR, "reference")
    via2(x, REFERENCE_BAR)
box(METAL3, REFERENCE_X - 150, REFERENCE_BAR - 100, straps[0][1] + 150, REFERENCE_BAR + 100)
box(METAL3, 0, VC_BAR - 100, straps[1][1] + 150, VC_BAR + 100)
label(METAL3, "VC", 200, VC_BAR)

# tie the stack rows to the mirror's rail and the ladder's foot
mirror_rail = MIRROR_Y - 1250
for strap_x in (ring_left + 200, ring_right - 200):
    for row in range(STACK_ROWS + 2):
        y = origin(0, row)[1] + (TIE[0] + TIE[1]) // 2
        box(VIA1, strap_x - 95, y - 95, strap_x + 95, y + 95)
    box(VIA1, strap_x - 95, mirror_rail + 55, strap_x + 95, mirror_rail + 245)
    wire(METAL2, strap_x, origin(0, 0)[1] + TIE[0], strap_x, mirror_rail + 250, "VSS")
box(METAL1, lower_left[0] - 150, lower_left[1] - 230, lower_left[0] + 150, GRID_Y + TIE[1])

# set the channels between the rows
LOWER = channel(["IREF", "input_mid", "unit1", "unit2", "unit3", "unit4", "vbn_mid"], MIRROR_Y + 2000)
MIDDLE = channel(["pmos_gate", "VDD", "RANGE", "CALEN", "calen_bar", "VBN", "vbn_gate", "FAST", "fast_bar"], CASCODE_Y + 5500)
WELL = channel(["pmos_mid", "reference_feed", "cascode_feed"], PMOS_Y + 3800)
UPPER = channel(["pmos_gate", "reference", "VC"], PMOS_CASCODE_Y + 5500)

# draw the mirror row, dummies at the ends
MIRROR = ["dummy", "input_mid", "unit1", "unit2", "input_mid", "vbn_mid", "input_mid", "unit3", "unit4", "input_mid", "dummy"]
tie(8000, GRID_X + MIRROR_PITCH * len(MIRROR), mirror_rail)
box(METAL1, 0, mirror_rail - 100, VSS_X + 200, mirror_rail + 400)
label(METAL1, "VSS", 200, mirror_rail + 150)
iref_gates = []
for index, drain in enumerate(MIRROR):
    x = GRID_X + MIRROR_PITCH * index
    unit = mos("nmos", 800 if drain == "vbn_mid" else 500, 8000, x, MIRROR_Y)
    strip_to(unit, 0, mirror_rail)
    if drain == "dummy":
        strip_to(unit, 1, mirror_rail)
        gate_x, gate_y = gate(unit, "bottom")
        box(METAL1, gate_x - 105, mirror_rail, gate_x + 105, gate_y + 150)
        continue
    iref_gates.append(gate(unit, y=MIRROR_Y + 1350))
    pin(drain, unit.strips[1], MIRROR_Y + 250, LOWER)
gate_y = iref_gates[0][1]
box(METAL1, iref_gates[0][0] - 150, gate_y - 150, iref_gates[-1][0] + 150, gate_y + 150)
pin("IREF", iref_gates[len(iref_gates) // 2][0], gate_y, LOWER)
reach("IREF", LOWER, 0)
label(METAL3, "IREF", 200, tracks["IREF", LOWER])

# draw the mirror's cascodes, range switches and tail branch
cascode_rail = CASCODE_Y - 550
jumper_y = CASCODE_Y + 500


def cascode(x, ng, width, source, drain=None):
    """NMOS cascode with its gate on IREF and its source fingers joined below."""
    device = mos("nmos", width, 500, x, CASCODE_Y, ng)
    for index in range(0, ng + 1, 2):
        strip_to(device, index, cascode_rail - 150)
    box(METAL1, device.strips[0] - 80, cascode_rail - 150, device.strips[-1] + 80, cascode_rail + 150)
    pin(source, device.strips[0], cascode_rail, LOWER)
    if drain:
        for index in range(1, ng + 1, 2):
            via1(device.strips[index], jumper_y)
        wire(METAL2, device.strips[1], jumper_y, device.strips[-2], jumper_y, drain)
    return device, gate(device, y=CASCODE_Y + 4550)


def switch(x, net_gate, net_drain, rail=None, width=1000):
    """Minimum-length NMOS with its gate contact above its source, the source on a rail if given."""
    y, lane = CASCODE_Y, MIDDLE
    device = mos("nmos", width, 130, x, y)
    gate_x, gate_y = gate(device, at=device.strips[0])
    pin(net_gate, gate_x, gate_y, lane)
    pin(net_drain, device.strips[1], y + 250, lane)
    if rail:
        strip_to(device, 0, rail)
    return device


cascode_gates = []
for index in range(4):
    device, gate_point = cascode(GRID_X + 2600 * index, 2, 8000, "input_mid")
    strip_to(device, 1, gate_point[1])
    cascode_gates.append(gate_point)
first_cascode = GRID_X + 2600 * 4 + 400
pin("IREF", GRID_X + 1030, jumper_y, LOWER)
for index in range(4):
    x = first_cascode + 3600 * index
    device, gate_point = cascode(x, 2, 8000, f"unit{index + 1}", f"select{index + 1}")
    cascode_gates.append(gate_point)
    selector = switch(x + 2300, "VDD" if index == 0 else "RANGE", "pmos_gate")
    via1(selector.strips[0], jumper_y)
    wire(METAL2, device.strips[1], jumper_y, selector.strips[0], jumper_y, f"select{index + 1}")
tail_x = first_cascode + 3600 * 4
device, gate_point = cascode(tail_x, 4, 12800, "vbn_mid", "vbn_sink")
cascode_gates.append(gate_point)
enable = switch(tail_x + 4200, "CALEN", "vbn_gate")
via1(enable.strips[0], jumper_y)
wire(METAL2, device.strips[-2], jumper_y, enable.strips[0], jumper_y, "vbn_sink")
gate_y = cascode_gates[0][1]
box(METAL1, cascode_gates[0][0] - 150, gate_y - 150, cascode_gates[-1][0] + 150, gate_y + 150)

# draw the switches to VSS
small_x = tail_x + 7000
small_rail = CASCODE_Y - 1300
tie(small_x - 800, small_x + 14000, small_rail)
box(METAL1, small_x + 14000, small_rail - 100, VSS_X + 200, small_rail + 400)
tail = mos("nmos", 2000, 1000, small_x, CASCODE_Y)
strip_to(tail, 0, small_rail)
tail_gate = gate(tail)
box(METAL1, tail_gate[0] - 105, tail_gate[1] - 150, tail.strips[1] + 80, tail_gate[1] + 150)
strip_to(tail, 1, tail_gate[1])
pin("VBN", tail.strips[1], CASCODE_Y + 1000, MIDDLE)
switch(small_x + 2500, "calen_bar", "VBN", small_rail, 500)
switch(small_x + 4000, "CALEN", "calen_bar", small_rail, 500)
switch(small_x + 5500, "FAST", "fast_bar", small_rail, 500)
plate_switch = mos("nmos", 10000, 130, small_x + 7000, CASCODE_Y, 4)
for index in (0, 2, 4):
    strip_to(plate_switch, index, small_rail)
plate_y = CASCODE_Y + 1250
for index in (1, 3):
    via1(plate_switch.strips[index], plate_y)
wire(METAL2, plate_switch.strips[1], plate_y, plate_switch.strips[3], plate_y, "plate", half=200)
stack(plate_switch.strips[2], plate_y, METAL5, METAL2)
plate_gate = gate(plate_switch)
pin("fast_bar", plate_gate[0], plate_gate[1], MIDDLE)

# draw the PMOS units, dummies at the ends and between the groups
PMOS_ROW = ["dummy", "pmos_mid", "reference_feed", "cascode_feed", "pmos_mid", "reference_feed", "cascode_feed",
            "cascode_feed", "reference_feed", "pmos_mid", "cascode_feed", "reference_feed", "pmos_mid", "dummy",
            "vbn_gate", "VBN", "dummy"]
pmos_rail = PMOS_Y + 2900
tie(GRID_X - 600, GRID_X + PMOS_PITCH * len(PMOS_ROW) + 4000, pmos_rail, well=True)
box(METAL1, 0, pmos_rail - 100, GRID_X, pmos_rail + 400)
label(METAL1, "VDD", 200, pmos_rail + 150)
gate_groups = {"pmos_gate": [], "vbn_gate": []}
for index, drain in enumerate(PMOS_ROW):
    x = GRID_X + PMOS_PITCH * index
    unit = mos("pmos", 2000, 4000, x, PMOS_Y)
    strip_to(unit, 0, pmos_rail)
    if drain == "dummy":
        strip_to(unit, 1, pmos_rail)
        gate_x, gate_y = gate(unit)
        box(METAL1, gate_x - 105, gate_y - 150, gate_x + 105, pmos_rail)
        continue
    group = "vbn_gate" if drain in ("vbn_gate", "VBN") else "pmos_gate"
    gate_groups[group].append(gate(unit, "bottom"))
    if drain == "vbn_gate":
        strip_to(unit, 1, PMOS_Y - 400)
    elif drain == "VBN":
        pin("VBN", unit.strips[1], PMOS_Y + 1000, MIDDLE)
    else:
        pin(drain, unit.strips[1], PMOS_Y + 1000, WELL)
for group, contacts in gate_groups.items():
    gate_y = contacts[0][1]
    box(METAL1, contacts[0][0] - 150, gate_y - 150, contacts[-1][0] + 150, gate_y + 150)
    pin(group, contacts[-1][0], gate_y, MIDDLE)

# draw the PMOS inverters
inverter_x = GRID_X + PMOS_PITCH * len(PMOS_ROW) + 1000
for offset, (net_gate, net_drain) in enumerate((("FAST", "fast_bar"), ("CALEN", "calen_bar"))):
    device = mos("pmos", 1000, 130, inverter_x + 2000 * offset, PMOS_Y)
    strip_to(device, 0, pmos_rail)
    gate_x, gate_y = gate(device, "bottom", at=device.strips[0])
    pin(net_gate, gate_x, gate_y, MIDDLE)
    pin(net_drain, device.strips[1], PMOS_Y + 250, MIDDLE)
box(NWELL, GRID_X - 1200, PMOS_Y - 700, inverter_x + 3500, PMOS_CASCODE_Y + 4700)

# draw the PMOS cascodes
pmos_cascode_rail = PMOS_CASCODE_Y - 550
pmos_gates = []
for index, (source, drain) in enumerate((("pmos_mid", "pmos_gate"), ("reference_feed", "reference"), ("cascode_feed", "VC"))):
    device = mos("pmos", 16000, 500, GRID_X + 5000 * index, PMOS_CASCODE_Y, 4)
    for strip in (0, 2, 4):
        strip_to(device, strip, pmos_cascode_rail - 150)
    box(METAL1, device.strips[0] - 80, pmos_cascode_rail - 150, device.strips[-1] + 80, pmos_cascode_rail + 150)
    pin(source, device.strips[0], pmos_cascode_rail, WELL)
    drain_y = PMOS_CASCODE_Y + 2000
    for strip in (1, 3):
        via1(device.strips[strip], drain_y)
    wire(METAL2, device.strips[1], drain_y, device.strips[3], drain_y, drain)
    pin(drain, device.strips[3], drain_y, UPPER, contact=False)
    pmos_gates.append(gate(device))
gate_y = pmos_gates[0][1]
box(METAL1, pmos_gates[0][0] - 150, gate_y - 150, pmos_gates[-1][0] + 150, gate_y + 150)
pin("pmos_gate", pmos_gates[-1][0], gate_y, UPPER)

# draw the cascode-gate diodes on the ladder
ladder_tie = GRID_Y + 700
tie(grid_right + 26000, RIGHT_END - 1000, ladder_tie)
cascode_source_y = GRID_Y + 3000
diodes = [mos("nmos", 300, 1000, DIODE_X + 2200 * index, cascode_source_y) for index in range(2)]
for device in diodes:
    gate_x, gate_y = gate(device)
    box(METAL1, gate_x - 105, gate_y - 150, device.strips[1] + 80, gate_y + 150)
    strip_to(device, 1, gate_y)
    via1(gate_x, gate_y)
    wire(METAL2, gate_x, gate_y, gate_x, VC_BAR, "VC")
    via2(gate_x, VC_BAR)
box(METAL3, straps[1][1], VC_BAR - 100, diodes[-1].fingers[0][0] + 650, VC_BAR + 100)
box(METAL1, diodes[0].strips[0] - 80, cascode_source_y - 500, diodes[1].strips[0] + 80, cascode_source_y - 200)
for device in diodes:
    strip_to(device, 0, cascode_source_y - 500)
# Run the ladder's top on Metal3: a longer upper resistor then reaches left under the margin lines.
via1(diodes[0].strips[0], cascode_source_y - 350)
wire(METAL2, diodes[0].strips[0], cascode_source_y - 350, diodes[0].strips[0], upper_left[1], "cascode_source")
via2(diodes[0].strips[0], upper_left[1])
box(METAL3, min(diodes[0].strips[0], upper_left[0]) - 150, upper_left[1] - 100, max(diodes[0].strips[0], upper_left[0]) + 150, upper_left[1] + 100)
stack(upper_left[0], upper_left[1], METAL3)

# draw the ladder's range switch
range_switch = mos("nmos", 4000, 130, RIGHT_END - 8000, cascode_source_y)
strip_to(range_switch, 0, ladder_tie)
range_gate = gate(range_switch)
via1(*range_gate)
wire(METAL2, range_gate[0], range_gate[1], RANGE_X, range_gate[1], "RANGE")
ladder_y = (lower_right[1] + upper_right[1]) // 2
via1(range_switch.strips[1], cascode_source_y + 500)
wire(METAL2, range_switch.strips[1], cascode_source_y + 500, range_switch.strips[1], ladder_y, "ladder")
wire(METAL2, range_switch.strips[1], ladder_y, upper_right[0], ladder_y, "ladder")
via1(upper_right[0], ladder_y)

# route RANGE and VSS in the right margin
wire(METAL2, RANGE_X, range_gate[1], RANGE_X, tracks["RANGE", MIDDLE], "RANGE")
via2(RANGE_X, tracks["RANGE", MIDDLE])
reach("RANGE", MIDDLE, RANGE_X)
box(METAL1, plate_right[0] - 150, plate_right[1] - 230, VSS_X + 200, plate_right[1] + 230)
box(METAL1, RIGHT_END - 1000, ladder_tie - 100, VSS_X + 200, ladder_tie + 400)
rails = [plate_right[1], ladder_tie + 150, mirror_rail + 150, small_rail + 150]
for y in rails:
    box(VIA1, VSS_X - 95, y - 95, VSS_X + 95, y + 95)
wire(METAL2, VSS_X, rails[0] - 100, VSS_X, rails[-1] + 100, "VSS")

# route reference, FAST, VC and VDD in the left margin
via1(bypass.strips[0], bypass.y + 500)
wire(METAL2, REFERENCE_X, bypass.y + 500, REFERENCE_X, tracks["reference", UPPER], "reference")
via1(REFERENCE_X, reference_head[1])
box(METAL1, REFERENCE_X - 105, reference_head[1] - 230, reference_head[0] + 150, reference_head[1] + 230)
via2(REFERENCE_X, REFERENCE_BAR)
via2(REFERENCE_X, tracks["reference", UPPER])
reach("reference", UPPER, REFERENCE_X)
via1(*fast_gate)
wire(METAL2, fast_gate[0], fast_gate[1], FAST_X, fast_gate[1], "FAST")
wire(METAL2, FAST_X, fast_gate[1], FAST_X, tracks["FAST", MIDDLE], "FAST")
via2(FAST_X, tracks["FAST", MIDDLE])
reach("FAST", MIDDLE, FAST_X)
wire(METAL2, VC_X, VC_BAR, VC_X, tracks["VC", UPPER], "VC")
via2(VC_X, VC_BAR)
via2(VC_X, tracks["VC", UPPER])
reach("VC", UPPER, VC_X)
VDD_X = 5200
wire(METAL2, VDD_X, tracks["VDD", MIDDLE], VDD_X, pmos_rail + 250, "VDD")
via2(VDD_X, tracks["VDD", MIDDLE])
box(VIA1, VDD_X - 95, pmos_rail + 55, VDD_X + 95, pmos_rail + 245)
reach("VDD", MIDDLE, VDD_X)
# join pmos_gate across the PMOS rows and put the ports on the tracks
GATE_X = inverter_x + 5000
wire(METAL2, GATE_X, tracks["pmos_gate", MIDDLE], GATE_X, tracks["pmos_gate", UPPER], "pmos_gate")
for lane in (MIDDLE, UPPER):
    via2(GATE_X, tracks["pmos_gate", lane])
    reach("pmos_gate", lane, GATE_X)
for name in ("RANGE", "CALEN", "VBN", "FAST"):
    reach(name, MIDDLE, 0)
    label(METAL3, name, 200, tracks[name, MIDDLE])

# check and draw the tracks
check_metal2()
draw_tracks()

# draw the filter capacitors over everything
capacitor = canvas.pcell("filter_capacitor", "cmim", w=f"{CAP_WIDTH / 1000:g}u", l=f"{CAP_LENGTH / 1000:g}u")
top_plate = pya.Region(capacitor.begin_shapes_rec(canvas.layout.layer(*TOPMETAL1))).bbox().moved(0, CAP_EDGE)
for index in range(CAPACITORS):
    x = CAP_LEFT + (CAP_WIDTH + CAP_GAP) * index
    canvas.place(capacitor, x, CAP_EDGE)
    if index:
        box(TOPMETAL1, x - CAP_GAP - 2000, top_plate.bottom, x + 2000, top_plate.top)
plate = pya.Region(pya.Box(0, 0, WIDTH, HEIGHT)) - pya.Region(pya.Box(0, 0, 1900, 3000))
canvas.top.shapes(canvas.layout.layer(*METAL5)).insert(plate)

print(f"filter: {FILTER_SEGMENTS} segments of {FILTER_LENGTH / 1000:g} um, {CAPACITORS} capacitors of "
      f"{CAP_WIDTH / 1000:g} um x {CAP_LENGTH / 1000:g} um")
canvas.write(OUT)
