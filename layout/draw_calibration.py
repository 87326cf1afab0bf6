# Calibration path layout

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/layout"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = 25

# drawing grid in nm
WIRE = 290
LINE = 200
VIA = 190
TRACK = 420
SPACE = 220
PAD_DROP = 500
GATE_BAR = (100, 400)
GATE_PAD_TOP = 500
LEG = 360
RES_PITCH = 680
PAIR_SPINE = 3000


def nm(value):
    return int(round(value * 1000))


# Schematic devices
# The drawing takes every size from the schematic, so a change of w, l or ng in
# cells/*.spice needs no change here; only a new or removed device does.
@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict

    def size(self, key):
        return float(self.params[key].rstrip("u"))


def read_schematic(cell):
    devices, ports = {}, []
    for line in (ROOT / f"cells/{cell}.spice").read_text().splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if line.lower().startswith(".subckt"):
            ports = words[2:]
        if not line.startswith("X"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words if "=" in word)
        devices[words[0]] = Device(words[0], nodes[-1], nodes[:-1], params)
    return ports, devices


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cache = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(pya.Text(text, x, y))

    def pcell(self, kind, **params):
        # Evaluate each variant of a kit PCell once and keep a static copy.
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            variant = self.layout.create_cell(kind, "SG13_dev", params)
            static = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
            static.name = f"{kind}_{len(self.cache)}"
            self.cache[key] = static
        return self.cache[key]

    def shapes(self, cell, layer):
        return [shape.bbox() for shape in cell.shapes(self.layout.layer(*layer)).each() if not shape.is_text()]

    def place(self, cell, x, y, flip=False):
        trans = pya.Trans(pya.Trans.M90, x, y) if flip else pya.Trans(x, y)
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def via(self, cut, lower, upper, x, y, lower_size=(WIRE, WIRE), upper_size=(WIRE, WIRE)):
        self.box(lower, x - lower_size[0] // 2, y - lower_size[1] // 2, x + lower_size[0] // 2, y + lower_size[1] // 2)
        self.box(cut, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.box(upper, x - upper_size[0] // 2, y - upper_size[1] // 2, x + upper_size[0] // 2, y + upper_size[1] // 2)

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{self.name}.gds"
        self.layout.write(str(path))
        box = self.top.dbbox()
        print(f"wrote {path.relative_to(ROOT)}, {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
        return box.width() * box.height()


# Parts of a row. Each reports its outline (left, right, bottom, top) about its origin
# and, once drawn, the terminals that drop into the channel below the row.
@dataclass
class Terminal:
    x: int
    y: int
    net: str


class Mos:
    def __init__(self, model, w, l, ng, gate, columns, flip=False):
        self.model, self.w, self.l, self.ng = model, w, l, ng
        self.gate, self.columns, self.flip = gate, columns, flip
        assert len(columns) == ng + 1

    def build(self, drawing):
        kind = "pmos" if "pmos" in self.model else "nmos"
        self.cell = drawing.pcell(kind, w=f"{self.w:g}u", l=f"{self.l:g}u", ng=self.ng)
        boxes = drawing.shapes(self.cell, ACTIV)
        self.width = max(box.right for box in boxes)
        self.height = max(box.top for box in boxes)
        stripes = drawing.shapes(self.cell, METAL1)
        self.centres = sorted({box.center().x for box in stripes})
        self.stripe_bottom = min(box.bottom for box in stripes)
        self.fingers = sorted({(box.left, box.right) for box in drawing.shapes(self.cell, POLY)})
        assert len(self.centres) == len(self.columns), (self.model, self.w, self.l, self.ng)
        self.pmos = kind == "pmos"
        if self.flip:
            self.left, self.right = -LEG - 150, self.width - 5
        else:
            self.left, self.right = 5, self.width + LEG + 150
        self.bottom, self.top = -PAD_DROP, self.height + GATE_PAD_TOP

    def draw(self, drawing, x, y):
        drawing.place(self.cell, x + self.width if self.flip else x, y, self.flip)

        def local(value):
            return x + (self.width - value if self.flip else value)

        terminals = []
        for centre, net in zip(self.centres, self.columns):
            cx = local(centre)
            drawing.box(METAL1, cx - WIRE // 2, y - PAD_DROP, cx + WIRE // 2, y + self.stripe_bottom + 20)
            drawing.via(VIA1, METAL1, METAL2, cx, y - PAD_DROP + 250, (WIRE, PAD_DROP), (WIRE, PAD_DROP))
            terminals.append(Terminal(cx, y - PAD_DROP, net))

        # gate bar over the fingers, contact and via at the leg
        leg = local(self.width + LEG)
        ends = [local(edge) for finger in self.fingers for edge in finger] + [leg - 150, leg + 150]
        drawing.box(POLY, min(ends), y + self.height + GATE_BAR[0], max(ends), y + self.height + GATE_BAR[1])
        contact_y = y + self.height + (GATE_BAR[0] + GATE_BAR[1]) // 2
        drawing.box(CONT, leg - 80, contact_y - 80, leg + 80, contact_y + 80)
        drawing.box(METAL1, leg - WIRE // 2, y + self.height + GATE_BAR[0], leg + WIRE // 2, y + self.height + GATE_PAD_TOP)
        drawing.via(VIA1, METAL1, METAL2, leg, y + self.height + 300, (WIRE, 400), (WIRE, 400))
        terminals.append(Terminal(leg, y + self.height + GATE_PAD_TOP, self.gate))
        return terminals


class Tap:
    def __init__(self, net, well=False):
        self.net, self.well = net, well

    def build(self, drawing):
        if self.well:
            self.cell = drawing.pcell("ntap1", w="1u", l="1u")
            self.size = 1000
            self.left, self.right = -400, 1400
        else:
            self.cell = drawing.pcell("ptap1", w="0.5u", l="1u")
            self.size = 500
            self.left, self.right = -200, 700
        self.bottom, self.top = 0, 1000
        self.pmos = self.well

    def draw(self, drawing, x, y):
        drawing.place(self.cell, x, y)
        cx = x + self.size // 2
        drawing.via(VIA1, METAL1, METAL2, cx, y + 500, (WIRE, 500), (WIRE, 500))
        return [Terminal(cx, y + 750, self.net)]


class Space:
    def __init__(self, width):
        self.width = width

    def build(self, drawing):
        self.left, self.right, self.bottom, self.top, self.pmos = 0, self.width, 0, 0, None

    def draw(self, drawing, x, y):
        return []


class Resistors:
    """Poly stripes of equal length; each chain runs through its stripes in order and has
    an even number of them, so both of its ends lie at the bottom. Neighbouring stripes of
    a chain are joined on Metal1, others on Metal2 over the stripes between them."""

    def __init__(self, length, stripes, chains):
        self.length, self.stripes, self.chains = round(length, 2), stripes, chains

    def build(self, drawing):
        self.cell = drawing.pcell("rppd", w="0.5u", l=f"{self.length:g}u", b=0, ps="0.18u")
        self.span = nm(self.length)
        self.left, self.right = -200, (len(self.stripes) - 1) * RES_PITCH + 700
        self.bottom, self.top = -630, self.span + 430
        self.pmos = None

    def draw(self, drawing, x, y):
        terminals = []
        for index in range(len(self.stripes)):
            drawing.place(self.cell, x + index * RES_PITCH, y)
        for key, (start, end) in self.chains.items():
            places = [index for index, name in enumerate(self.stripes) if name == key]
            assert len(places) % 2 == 0, key
            for order, (a, b) in enumerate(zip(places, places[1:])):
                level = y + (self.span + 280 if order % 2 == 0 else -280)
                xa, xb = x + a * RES_PITCH + 250, x + b * RES_PITCH + 250
                if b == a + 1:
                    drawing.box(METAL1, xa - 230, level - 150, xb + 230, level + 150)
                else:
                    for cx in (xa, xb):
                        drawing.box(VIA1, cx - VIA // 2, level - VIA // 2, cx + VIA // 2, level + VIA // 2)
                    drawing.box(METAL2, xa - WIRE // 2, level - 150, xb + WIRE // 2, level + 150)
            for index, net in ((places[0], start), (places[-1], end)):
                cx = x + index * RES_PITCH + 250
                drawing.box(VIA1, cx - VIA // 2, y - 375, cx + VIA // 2, y - 185)
                drawing.box(METAL2, cx - WIRE // 2, y - 630, cx + WIRE // 2, y - 130)
                terminals.append(Terminal(cx, y - 630, net))
        return terminals


# Rows and channels
@dataclass
class Row:
    parts: list
    centre: tuple = None
    balance: tuple = ()
    x: list = field(default_factory=list)


class Sketch:
    """Stands in for a drawing while the terminals are collected."""

    def __getattr__(self, name):
        return lambda *args, **kwargs: None


def arrange(drawing, rows, ports, spines=None, mirrors=(), twisting=True):
    """Place the rows from the top down, each above its own channel, and route every
    net on one Metal3 track a channel, with Metal4 spines between channels.

    A row's balance lists nets, or pairs of mirror nets, that are routed first and
    symmetrically about the row's centre: a pair whose spans overlap takes two neighbouring
    tracks of equal span, and a single net a span symmetric about the centre. Other nets
    keep out of the centre on those tracks and take the tracks below."""
    spines = dict(spines or {})
    mirror = dict(mirrors)
    mirror.update({b: a for a, b in mirrors})
    for row in rows:
        for part in row.parts:
            part.build(drawing)
        x, row.x = 0, []
        for index, part in enumerate(row.parts):
            if index:
                previous = row.parts[index - 1]
                x = row.x[-1] + previous.right + SPACE - part.left
                if previous.pmos is not None and part.pmos is not None and previous.pmos != part.pmos:
                    x += 1000
            row.x.append(x)
        first, last = row.centre or (0, len(row.parts) - 1)
        middle = (row.x[first] + row.parts[first].left + row.x[last] + row.parts[last].right) // 2
        row.x = [(value - middle) // 10 * 10 for value in row.x]
        row.core = (row.x[first] + row.parts[first].left, row.x[last] + row.parts[last].right)
        row.terminals = [t for part, x in zip(row.parts, row.x) for t in part.draw(Sketch(), x, 0)]

    # spines for nets in more than one channel, mirror nets at mirrored places
    presence = {}
    for index, row in enumerate(rows):
        for terminal in row.terminals:
            presence.setdefault(terminal.net, set()).add(index)
    taken = list(spines.values())

    def twist(row, pair):
        inner = min(abs(t.x) for t in row.terminals if t.net in pair)
        outer = min(inner - 410, PAIR_SPINE - 410) // 10 * 10
        return twisting and outer >= 600, 400, outer

    # A spine of any other net must pass both nets of each mirror pair or neither, and
    # keep clear of the twists.
    def safe(spot, where):
        for index in range(min(where), max(where) + 1):
            row = rows[index]
            if any(t.net in mirror and abs(t.x - spot) < 700 for t in row.terminals):
                return False
            for level in row.balance:
                xs = {net: [t.x for t in row.terminals if t.net == net] for net in level if net in mirror}
                if len(xs) != 2 or not all(xs.values()):
                    continue
                (alo, ahi), (blo, bhi) = ((min(v), max(v)) for v in xs.values())
                if ahi + 500 <= blo or bhi + 500 <= alo:
                    if (alo - 460 <= spot <= ahi + 460) != (blo - 460 <= spot <= bhi + 460):
                        return False
                elif twist(row, level)[0] and abs(spot) <= twist(row, level)[2] + 460:
                    return False
        return True

    def free(spot):
        return all(abs(spot - other) >= TRACK for other in taken)

    pair_spines = []
    for net, where in sorted(presence.items(), key=lambda item: (item[0] not in mirror, item[0])):
        if len(where) < 2 or net in spines:
            continue
        xs = sorted(t.x for row in rows for t in row.terminals if t.net == net)
        spot, step = xs[len(xs) // 2], 0
        if net in mirror:
            # inside the centre of every row that it passes, so that no other net crosses its tracks
            reach = min(min(-rows[i].core[0], rows[i].core[1]) for i in range(min(where), max(where) + 1)) - 600
            spot = max(min(abs(spot), reach), PAIR_SPINE) * (1 if spot > 0 else -1)
            while not (free(spot + step) and free(-spot - step) and PAIR_SPINE <= abs(spot + step) <= max(reach, PAIR_SPINE)):
                step = -step if step > 0 else -step + TRACK // 2
            spines[net], spines[mirror[net]] = spot + step, -spot - step
            taken += [spot + step, -spot - step]
            pair_spines += [spot + step, -spot - step]
            continue
        while not (free(spot + step) and safe(spot + step, where) and
                   all(abs(spot + step - other) >= 1500 for other in pair_spines)):
            step = -step if step > 0 else -step + TRACK // 2
        spines[net] = spot + step
        taken.append(spot + step)

    # tracks of each channel: the balanced nets first, then the rest by the left-edge rule
    for row in rows:
        spans = {}
        for terminal in row.terminals:
            spans.setdefault(terminal.net, []).append(terminal.x)
        for net in spans:
            if net in spines:
                spans[net].append(spines[net])
        spans = {net: [min(xs), max(xs)] for net, xs in spans.items()}
        for net, span in spans.items():
            if span[1] - span[0] < 560:
                centre = (span[0] + span[1]) // 20 * 10
                spans[net] = [centre - 280, centre + 280]
        slots, row.tracks, row.crossings = [], {}, []
        sides = {}
        for terminal in row.terminals:
            sides.setdefault(terminal.net, []).append(terminal.x)

        def take(net, slot, lo, hi):
            while len(slots) <= slot:
                slots.append([])
            slots[slot].append((lo, hi))
            row.tracks.setdefault(net, []).append((slot, lo, hi))

        for level in row.balance:
            present = [net for net in level if net in spans]
            if not present:
                continue
            slot = len(slots)
            if len(present) == 1:
                # symmetric within the centre, as drawn outside it
                lo, hi = spans[present[0]]
                ends = sides[present[0]] + ([spines[present[0]]] if present[0] in spines else [])
                inside = [abs(x) for x in ends if row.core[0] <= x <= row.core[1]] or [0]
                take(present[0], slot, min(lo, -max(inside)), max(hi, max(inside)))
                continue
            (alo, ahi), (blo, bhi) = spans[present[0]], spans[present[1]]
            if ahi + 500 <= blo or bhi + 500 <= alo:
                take(present[0], slot, alo, ahi)
                take(present[1], slot, blo, bhi)
                continue
            # Twist an overlapping pair at the centre, so that each net runs on the upper
            # track on its own side and on the lower one on the other: both then see the
            # same neighbours. The left net crosses on Metal4, the right one on Metal2.
            left, right = sorted(present, key=lambda net: sum(sides[net]) / len(sides[net]))
            reach = max(abs(value) for value in (alo, ahi, blo, bhi))
            fits, near, outer = twist(row, present)
            if fits and present[0] in mirror:
                take(left, slot, -reach, -near)
                take(left, slot + 1, outer, reach)
                take(right, slot, near, reach)
                take(right, slot + 1, -reach, -outer)
                row.crossings.append((left, right, slot, near, outer))
            else:
                take(present[0], slot, -reach, reach)
                take(present[1], slot + 1, -reach, reach)
        balanced = len(slots)
        centre = (row.core[0] - TRACK, row.core[1] + TRACK)
        for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
            if net in row.tracks:
                continue
            for slot in range(len(slots) + 1):
                used = slots[slot] if slot < len(slots) else []
                clear = all(hi + 500 <= a or b + 500 <= lo for a, b in used)
                if slot < balanced and not (hi < centre[0] or lo > centre[1]):
                    clear = False
                if clear:
                    take(net, slot, lo, hi)
                    break
        row.slots = len(slots)

    # rows, channels and their wires, top down
    track_y, y = {}, 0
    for index, row in enumerate(rows):
        base = y - max(part.top for part in row.parts)
        terminals = [t for part, x in zip(row.parts, row.x) for t in part.draw(drawing, x, base)]
        wells = [(x + part.left, x + part.right, part.top) for part, x in zip(row.parts, row.x) if part.pmos]
        if wells:
            top = base + max(w[2] for w in wells) - GATE_PAD_TOP + 310
            drawing.box(NWELL, min(w[0] for w in wells) - 200, base - 310, max(w[1] for w in wells) + 200, top)
        first = base + min(part.bottom for part in row.parts) - LINE // 2
        for net, pieces in row.tracks.items():
            track_y[index, net] = [(first - slot * TRACK, lo, hi) for slot, lo, hi in pieces]
            for ty, lo, hi in track_y[index, net]:
                drawing.box(METAL3, lo - 145, ty - LINE // 2, hi + 145, ty + LINE // 2)
        for terminal in terminals:
            ty = piece(track_y[index, terminal.net], terminal.x)
            drawing.box(METAL2, terminal.x - LINE // 2, ty - 145, terminal.x + LINE // 2, terminal.y)
            drawing.box(VIA2, terminal.x - VIA // 2, ty - VIA // 2, terminal.x + VIA // 2, ty + VIA // 2)
        for left, right, slot, near, outer in row.crossings:
            upper, lower = first - slot * TRACK, first - (slot + 1) * TRACK
            for cut, metal, sign, end in ((VIA3, METAL4, -1, outer), (VIA2, METAL2, 1, -outer)):
                drawing.box(cut, sign * near - VIA // 2, upper - VIA // 2, sign * near + VIA // 2, upper + VIA // 2)
                drawing.box(metal, sign * near - LINE // 2, lower - 145, sign * near + LINE // 2, upper + 145)
                drawing.box(metal, min(sign * near, end) - 145, lower - LINE // 2, max(sign * near, end) + 145, lower + LINE // 2)
                drawing.box(cut, end - VIA // 2, lower - VIA // 2, end + VIA // 2, lower + VIA // 2)
        y = first - (row.slots - 1) * TRACK - LINE // 2 - 300

    for net, sx in spines.items():
        levels = [piece(track_y[index, net], sx) for index in range(len(rows)) if (index, net) in track_y]
        drawing.box(METAL4, sx - LINE // 2, min(levels) - 360, sx + LINE // 2, max(levels) + 360)
        for level in levels:
            drawing.box(VIA3, sx - VIA // 2, level - VIA // 2, sx + VIA // 2, level + VIA // 2)

    # every net is named on its first track, the ports as the schematic has them
    named = {net for (_, net) in track_y}
    if set(ports) - named:
        raise SystemExit(f"{drawing.name}: no track for the ports {sorted(set(ports) - named)}")
    for net in sorted(named):
        index = min(index for index in range(len(rows)) if (index, net) in track_y)
        ty, lo, hi = track_y[index, net][0]
        drawing.label(METAL3, net, (lo + hi) // 20 * 10, ty)
    return track_y, spines


def piece(pieces, x):
    """The track under x, of a net's pieces in one channel."""
    for ty, lo, hi in pieces:
        if lo <= x <= hi:
            return ty
    raise ValueError(f"no track piece under x = {x}")


def mos(device, fingers=None, width=None, flip=False, swap=False):
    drain, gate, source, _ = device.nodes
    ng = fingers or int(device.params.get("ng", 1))
    ends = (drain, source) if swap else (source, drain)
    columns = [ends[i % 2] for i in range(ng + 1)]
    return Mos(device.model, width or device.size("w"), device.size("l"), ng, gate, columns, flip)


def dummy(device, net, width=None, length=None, flip=False):
    return Mos(device.model, width or device.size("w"), length or device.size("l"), 1, net, [net, net], flip)


# Preamplifier
def draw_preamp():
    ports, dev = read_schematic("preamp")
    drawing = Drawing("preamp")
    half1, half2 = dev["XM1"].size("w") / 2, dev["XM3"].size("w") / 2

    # input pairs split in halves, ABBA between dummies, the right half mirrored. Ties at
    # the ends alone would leave the centre of the first pair's 45 um row 22 um from a
    # substrate tie, past the 20 um of latch-up rule LU.b, so a third tie sits at its centre
    pair1 = [Tap("VSS"), dummy(dev["XM1"], "VSS", half1, 1),
             mos(dev["XM1"], 1, half1), mos(dev["XM2"], 1, half1), Tap("VSS"),
             mos(dev["XM2"], 1, half1, flip=True), mos(dev["XM1"], 1, half1, flip=True),
             dummy(dev["XM1"], "VSS", half1, 1, flip=True), Tap("VSS")]
    pair2 = [Tap("VSS"), dummy(dev["XM3"], "VSS", half2, 1),
             mos(dev["XM4"], 1, half2), mos(dev["XM3"], 1, half2),
             mos(dev["XM3"], 1, half2, flip=True), mos(dev["XM4"], 1, half2, flip=True),
             dummy(dev["XM3"], "VSS", half2, 1, flip=True), Tap("VSS")]
    tails1 = [Tap("VSS"), mos(dev["XE1"]), mos(dev["XT1"])]
    tails2 = [mos(dev["XT2"], flip=True), mos(dev["XE2"], flip=True), Tap("VSS")]

    # loads: each stage's pair interdigitated, in stripes of about 12 um. Every stripe is a
    # resistor with its own nets in the extraction, and stripes of 7 um made the model bench's
    # comparators 2.6 times slower; stripes of 16 um would take the path past 8000 um2
    first, second = dev["XR1"].size("l"), dev["XR3"].size("l")
    pieces1 = 8
    pieces2 = 2 * round(second / first * pieces1 / 2)
    pattern1 = "ABBA" * (pieces1 // 2)
    pattern2 = "CDDC" * (pieces2 // 2)
    loads1 = Resistors(first / pieces1, pattern1, {"A": ("VDD", dev["XR1"].nodes[1]), "B": ("VDD", dev["XR2"].nodes[1])})
    loads2 = Resistors(second / pieces2, pattern2, {"C": ("VDD", dev["XR3"].nodes[1]), "D": ("VDD", dev["XR4"].nodes[1])})

    rows = [Row(pair1, balance=[("t1",), ("o1n", "o1p"), ("INP", "INN"), ("VSS",)]),
            Row(tails1 + pair2 + tails2, (len(tails1), len(tails1) + len(pair2) - 1), [("t2",), ("OUTP", "OUTN"), ("VSS",), ("o1n", "o1p")]),
            Row([Tap("VSS"), loads1, Space(400), loads2, Tap("VSS")], balance=[("VDD",), ("OUTP", "OUTN"), ("VSS",), ("o1n", "o1p")])]
    arrange(drawing, rows, ports, mirrors=[("o1n", "o1p"), ("OUTP", "OUTN")], twisting=False)
    return drawing.write()


# Latch
def draw_latch():
    ports, dev = read_schematic("latch")
    drawing = Drawing("latch")

    def pair(left, right, fingers=None):
        return [mos(dev[left], fingers)], [mos(dev[right], fingers, flip=True)]

    # mirror-symmetric core between the clock logic on the left and the output latch on the right
    p_left, p_right = zip(*(pair(*names) for names in (("XP7", "XP8"), ("XP5", "XP6"), ("XP3", "XP4", 2), ("XPA", "XPB"))))
    n_left, n_right = zip(*(pair(a, b, f) for a, b, f in (("XN3", "XN4", 2), ("XNA", "XNB", None))))
    core_p = [p[0] for p in p_left] + [Tap("VDD", True)] + [p[0] for p in p_right][::-1]
    core_n = [n[0] for n in n_left] + [Space(200), Tap("VSS"), Space(200)] + [n[0] for n in n_right][::-1]
    clock_p = [mos(dev[name]) for name in ("XPE", "XPK1", "XPK2", "XPD1", "XPD2")]
    clock_n = [mos(dev[name]) for name in ("XNE", "XNK1", "XNK2", "XND1", "XND2")]
    output_p = [mos(dev[name]) for name in ("XPS1", "XPS2", "XPR1", "XPR2", "XPR3")]
    output_n = [mos(dev[name]) for name in ("XNS1", "XNS2", "XNR1", "XNR2", "XNR3")]
    # input gates at the outer ends, away from the tail clock's gate at the centre
    inputs = [Tap("VSS"), mos(dev["XN1"], 6, flip=True), mos(dev["XN0"]), mos(dev["XN2"], 6), Tap("VSS")]

    def core_row(left, core, right):
        return Row(left + core + right, (len(left), len(left) + len(core) - 1))

    rows = [core_row(clock_p, core_p, output_p), core_row(clock_n, core_n, output_n), Row(inputs)]
    rows[0].balance = [("x1", "x2"), ("VDD",), ("outa", "outb"), ("clki",)]
    rows[1].balance = [("x1", "x2"), ("VSS",), ("outa", "outb")]
    rows[2].balance = [("x1", "x2"), ("tail",), ("INP", "INN"), ("clkt",), ("VSS",)]
    arrange(drawing, rows, ports, mirrors=[("x1", "x2"), ("outa", "outb")])
    return drawing.write()


# Calibration load
MIM_ENCLOSURE = 600
MIM_GAP = 1100
TAB_GAP = 3500
ISLAND = 620
TAB = 1750


def draw_cal_load():
    ports, dev = read_schematic("cal_load")
    drawing = Drawing("cal_load")

    # switches mirrored about the logic, OP side on the left
    switches_p = [mos(dev[name], swap=True) for name in ("XCPS", "XSP1", "XSP2", "XSP3", "XSP4")]
    switches_n = [mos(dev[name], swap=True, flip=True) for name in ("XSN4", "XSN3", "XSN2", "XSN1", "XCNS")]
    logic_p = [mos(dev[name]) for name in ("XPC", "XPR1", "XPR2")]
    top = [Tap("VDD", True)] + switches_p + logic_p + switches_n + [Tap("VDD", True)]

    # OP and ON segments interdigitated, four stripes each in ABBA order
    length = dev["XRP1"].size("l")
    stripes, chains = [], {}
    for index in range(1, 5):
        p, n = f"XRP{index}", f"XRN{index}"
        stripes += [p, n, n, p, p, n, n, p]
        chains[p] = tuple(dev[p].nodes[:2])
        chains[n] = tuple(dev[n].nodes[:2])
    segments = Resistors(length / 4, stripes, chains)
    bottom = [Tap("VSS"), mos(dev["XKP"]), mos(dev["XNC"]), mos(dev["XNR1"]), Space(300), segments,
              Space(300), mos(dev["XNR2"]), mos(dev["XKN"], flip=True), Tap("VSS")]

    # MIM columns: node P, range P, range N, node N; tops reach their vias in the tab gaps
    caps = [dev[name] for name in ("XCOP", "XCP", "XCN", "XCON")]
    widths = [nm(cap.size("w")) for cap in caps]
    height = max(nm(cap.size("l")) for cap in caps)
    gaps = [TAB_GAP, MIM_GAP, TAB_GAP]
    span = sum(widths) + sum(gaps)
    lefts, x = [], -span // 2 // 10 * 10
    for width, gap in zip(widths, gaps + [0]):
        lefts.append(x)
        x += width + gap
    # vias of the tops: node caps at the top end, range caps at the bottom end
    islands = {}
    for index, cap in enumerate(caps):
        node = cap.nodes[0]
        outward = 1 if index in (0, 2) else -1
        edge = lefts[index] + (widths[index] if outward > 0 else 0)
        ix = edge + outward * (MIM_ENCLOSURE + 210 + ISLAND // 2)
        islands[node] = (ix, index, outward, edge)

    spines = {node: ix for node, (ix, *_) in islands.items()}
    spines["VSS"] = 0
    track_y, spines = arrange(drawing, [Row(top), Row(bottom)], ports, spines)

    # place the block over the circuit, centred on it
    box = drawing.top.bbox()
    base = (box.top + box.bottom) // 2 // 10 * 10 - height // 2
    plate = pya.Region(pya.Box(lefts[0] - MIM_ENCLOSURE, base - MIM_ENCLOSURE, lefts[-1] + widths[-1] + MIM_ENCLOSURE, base + height + MIM_ENCLOSURE))
    plates = {}
    for index, cap in enumerate(caps):
        cell = drawing.pcell("cmim", w=f"{cap.size('w'):g}u", l=f"{cap.size('l'):g}u")
        drawing.place(cell, lefts[index], base)
        plates[index] = drawing.shapes(cell, TOPMETAL1)[0].moved(pya.Vector(lefts[index], base))
    for node, (ix, index, outward, edge) in islands.items():
        plate_top = plates[index]
        inner = plate_top.right if outward > 0 else plate_top.left
        if index in (1, 2):
            y1, y2 = plate_top.top - 1640, plate_top.top
        else:
            y1, y2 = plate_top.bottom, plate_top.bottom + 1640
        iy = (y1 + y2) // 2
        drawing.box(TOPMETAL1, inner - outward * 1000, y1, edge + outward * TAB, y2)
        drawing.box(TOPVIA1, ix - 210, iy - 210, ix + 210, iy + 210)
        drawing.box(METAL5, ix - ISLAND // 2, iy - ISLAND // 2, ix + ISLAND // 2, iy + ISLAND // 2)
        drawing.box(VIA4, ix - VIA // 2, iy - VIA // 2, ix + VIA // 2, iy + VIA // 2)
        plate -= pya.Region(pya.Box(ix - ISLAND // 2 - 210, iy - ISLAND // 2 - 210, ix + ISLAND // 2 + 210, iy + ISLAND // 2 + 210))
        levels = [piece(pieces, ix) for (row, net), pieces in track_y.items() if net == node]
        drawing.box(METAL4, ix - WIRE // 2, min(levels + [iy]) - WIRE // 2, ix + WIRE // 2, max(levels + [iy]) + WIRE // 2)
    drawing.top.shapes(drawing.layout.layer(*METAL5)).insert(plate)

    # bottom plates down to the VSS spine
    vss_x = spines["VSS"]
    vss_y = piece(track_y[1, "VSS"], vss_x)
    drawing.box(VIA4, vss_x - VIA // 2, vss_y - VIA // 2, vss_x + VIA // 2, vss_y + VIA // 2)
    return drawing.write()


if __name__ == "__main__":
    areas = {"preamp": draw_preamp(), "latch": draw_latch(), "cal_load": draw_cal_load()}
    print(f"total {sum(areas.values()):.0f} um2")
