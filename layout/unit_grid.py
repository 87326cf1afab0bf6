# Unit cell slots and their row lines

from layout.drawing import ACTIV, CONT, METAL1, METAL2, METAL3, POLY, PSD, VIA1

# grid in nm: a slot holds one source device and its cascode
ROW = 2280
COLUMN = 7400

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
# Put the dummies' gate contacts 45 nm above the tie's middle: at the middle, their poly
# comes within 0.18 um of the VC contact of the row below.
DUMMY_GATE_Y = -435


def slot_devices(canvas):
    """The unit cell's source device and cascode, one static cell each."""
    return canvas.pcell("source_device", w="0.15u", l="5u"), canvas.pcell("cascode", w="0.3u", l="1u")


def draw_slots(canvas, slots, origin):
    """Draw every slot: ("dummy",), ("cell", key) or ("stack", key, position, height).

    Returns the gaps that the dummies' gate ties leave in each row's tie, and the
    slots of each key whose cascode drain needs a connection."""
    source, cascode = slot_devices(canvas)
    rows = {row for _, row in slots}
    gaps = {row: [] for row in rows}
    drains = {}
    for (column, row), slot in slots.items():
        x, y = origin(column, row)
        kind = slot[0]
        has_cascode = kind != "stack" or slot[2] == slot[3] - 1
        canvas.place(source, x, y)
        if has_cascode:
            canvas.place(cascode, x + CASCODE_AT, y)
        if kind != "stack" or slot[2] == 0:
            canvas.box(METAL1, x + 70, y + TIE[1], x + 230, y + 20)
        if kind == "dummy":
            # Tie the dummy's gates to VSS under the tie's metal; the tie's diffusion steps aside.
            for head in (MID_HEAD, DRAIN_HEAD):
                canvas.box(METAL1, x + head - 80, y + TIE[1], x + head + 80, y + 20)
            for gate_x, (gate_bottom, _) in ((VG_CONTACT_X, SOURCE_GATE), (VC_CONTACT_X, CASCODE_GATE)):
                canvas.box(POLY, x + gate_x - 150, y + gate_bottom, x + gate_x + 150, y + DUMMY_GATE_Y)
                canvas.poly_contact(x + gate_x, y + DUMMY_GATE_Y)
                gaps[row].append((x + gate_x - 220, x + gate_x + 220))
            continue
        gate_y = sum(VG_LINE) // 2
        canvas.box(POLY, x + VG_CONTACT_X - 150, y + SOURCE_GATE[1], x + VG_CONTACT_X + 150, y + gate_y)
        canvas.poly_contact(x + VG_CONTACT_X, y + gate_y)
        if has_cascode:
            cascode_y = sum(VC_LINE) // 2
            canvas.box(POLY, x + VC_CONTACT_X - 150, y + CASCODE_GATE[1], x + VC_CONTACT_X + 150, y + cascode_y)
            canvas.poly_contact(x + VC_CONTACT_X, y + cascode_y)
            drains.setdefault(slot[1], []).append((column, row))
            canvas.box(METAL1, x + MID_HEAD - 110, y - 150, x + MID_HEAD + 110, y + 300)
        if kind == "stack" and slot[2] > 0:
            link_stack(canvas, x, y)
    return gaps, drains


def link_stack(canvas, x, y):
    """Join the drain of the device below to the source of this one."""
    below = y - ROW
    canvas.via1(x + MID_HEAD, below + 150)
    canvas.box(METAL2, x + MID_HEAD - 105, below, x + MID_HEAD + 105, y + LINK_Y + 150)
    canvas.via2(x + MID_HEAD, y + LINK_Y)
    canvas.box(METAL3, x + SOURCE_HEAD - 150, y + LINK_Y - 100, x + MID_HEAD + 150, y + LINK_Y + 100)
    canvas.via2(x + SOURCE_HEAD, y + LINK_Y)
    canvas.box(METAL2, x + SOURCE_HEAD - 105, y + LINK_Y, x + SOURCE_HEAD + 105, y + 150)
    canvas.via1(x + SOURCE_HEAD, y + 150)



def draw_rows(canvas, row_ys, gaps, left, right, inset, straps):
    """Draw each row's substrate tie, its VSS shield between the gate lines, and the two
    gate lines with a Via1 at each strap.

    The tie's diffusion runs from left + inset to right - inset and steps around the
    dummies' gate ties; straps maps a line to (strap left, strap right, (bottom, top))."""
    for row, y in row_ys.items():
        edges = [left + inset] + [edge for gap in sorted(gaps[row]) for edge in gap] + [right - inset]
        for start, end in zip(edges[::2], edges[1::2]):
            canvas.box(ACTIV, start, y + TIE[0], end, y + TIE[1])
            for contact_x in range(start + 300, end - 149, 1000):
                canvas.box(CONT, contact_x - 80, y + TIE[0] + 70, contact_x + 80, y + TIE[0] + 230)
        canvas.box(PSD, left, y + TIE[0] - 30, right, y + TIE[1] + 30)
        canvas.box(METAL1, left, y + TIE[0], right, y + TIE[1])
        canvas.box(METAL1, left, y + SHIELD[0], right, y + SHIELD[1])
        for line_left, line_right, (bottom, top_edge) in straps:
            canvas.box(METAL1, line_left - 200, y + bottom, line_right + 200, y + top_edge)
            for strap_x in (line_left, line_right):
                canvas.box(VIA1, strap_x - 95, y + bottom + 10, strap_x + 95, y + top_edge - 10)
