"""Calibration path threshold bench"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.cosim import ROOT, StepTooSmall, corner_from_env, fail, run_ngspice  # noqa: E402
from benches.model_blocks import cpu_seconds  # noqa: E402

TEMPLATE = ROOT / "benches/calibration_threshold.sp"
RECORD = "threshold.dat"
COLUMNS = ["v(clk)", "v(cmp)", "v(dsig)", "v(mask)", "v(label)"]

# searches of the deck, by the level of v(label)
SEARCHES = {1: ("high", "up"), 2: ("high", "down"), 3: ("low", "up"), 4: ("low", "down")}

# the input is read just before the falling clock edge, the decision well after it
INPUT_BEFORE_EDGE = 5e-9
DECISION_AFTER_EDGE = 400e-9

NODE_PORTS = ("OP", "ON")
ARRAY_START = re.compile(r"(?im)^\.subckt\s+array\s+(.*)$")


def node_side(netlist):
    """The array subcircuit cut down to what loads OP and ON: the switches with a terminal on
    either, and every capacitor to either. Nets that no kept switch reaches are static in
    calibration and go to VSS; they carried the cells, cascodes and their bias lines."""
    match = ARRAY_START.search(netlist)
    if not match:
        raise ValueError("the netlist has no array subcircuit")
    ports = match.group(1).split()
    if not set(NODE_PORTS) <= set(ports) or "VSS" not in ports:
        raise ValueError("the array subcircuit lacks OP, ON or VSS")
    end = netlist.find(".ends", match.end())
    if end < 0:
        raise ValueError("the array subcircuit has no end")
    body = netlist[match.end():end].splitlines()

    switches, capacitors = [], []
    for line in body:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and set(words[1:5]) & set(NODE_PORTS):
            switches.append(words)
        elif words[0][0] in "Cc" and set(words[1:3]) & set(NODE_PORTS):
            capacitors.append(words)
    if not switches:
        raise ValueError("no switch of the array reaches OP or ON")

    kept = set(ports) | {net for words in switches for net in words[1:5]}
    lines = [f".subckt array_node {' '.join(ports)}"]
    lines += [" ".join(words) for words in switches]
    for words in capacitors:
        a, b = (net if net in kept else "VSS" for net in words[1:3])
        lines.append(" ".join([words[0], a, b] + words[3:]))
    lines.append(".ends array_node")
    return "\n".join(lines) + "\n", len(switches), len(capacitors)


def read_table(path):
    """Read the deck's record: one time column, then the columns of COLUMNS."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != COLUMNS:
        raise ValueError(f"{path}: expected columns {COLUMNS}, found {header[1:]}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: garbled table")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: missing value or time out of order")
    return {name: data[:, index] for index, name in enumerate(header)}


def decisions(table, vdd):
    """Each trial as (search, input in LSB, decision high), one a falling clock edge."""
    time, clock, half = table["time"], table["v(clk)"], vdd / 2
    falling = np.nonzero((clock[:-1] > half) & (clock[1:] <= half))[0]
    edges = time[falling] + (time[falling + 1] - time[falling]) * \
        (clock[falling] - half) / (clock[falling] - clock[falling + 1])
    edges = edges[edges + DECISION_AFTER_EDGE < time[-1]]
    if len(edges) == 0:
        raise ValueError("the record holds no clock edge")
    value = np.interp(edges - INPUT_BEFORE_EDGE, time, table["v(dsig)"])
    mask = np.interp(edges, time, table["v(mask)"])
    label = np.rint(np.interp(edges, time, table["v(label)"])).astype(int)
    decision = np.interp(edges + DECISION_AFTER_EDGE, time, table["v(cmp)"])
    if np.any(np.abs(decision - half) < 0.3 * vdd):
        raise ValueError("CMP sits between logic levels after a decision")
    trials = []
    for index in range(len(edges)):
        if label[index] in SEARCHES:
            trials.append((int(label[index]), float(value[index]), bool(decision[index] > half), mask[index] > 0.5))
    return trials


def switching_points(trials):
    """Per search, the switching point in LSB and half the span that it may take.

    The trials of a search lie between its pre-trials. Between the highest input that was
    judged low and the lowest that was judged high the decision changes; where these overlap,
    it changes over the whole overlap."""
    points = {}
    for search, (end, side) in SEARCHES.items():
        pre = [(value, high) for label, value, high, is_pre in trials if label == search and is_pre]
        own = [(value, high) for label, value, high, is_pre in trials if label == search and not is_pre]
        if not pre or not own:
            raise ValueError(f"search {search} ({end} end, {side}) has no trials")
        if any((value > 0) != (side == "down") for value, _ in pre):
            raise ValueError(f"search {search}: a pre-trial lies on the wrong side")
        if any(high != (value > 0) for value, high in pre):
            raise ValueError(f"search {search}: a pre-trial was judged on the wrong side")
        low = [value for value, high in own if not high]
        high = [value for value, high in own if high]
        if not low or not high:
            raise ValueError(f"search {search} ({end} end, {side}) never changed its decision")
        top_low, bottom_high = max(low), min(high)
        points[end, side] = ((top_low + bottom_high) / 2, abs(top_low - bottom_high) / 2)
    return points


def threshold(points):
    """Largest magnitude at which the decision may change, over every search."""
    return max(abs(centre) + half for centre, half in points.values())


def deck_text(corner):
    netlist = corner.netlist.read_text()
    array, switches, capacitors = node_side(netlist)
    print(f"calibration_threshold: array node side with {switches} switches and {capacitors} capacitors",
          file=sys.stderr)
    title, _, body = TEMPLATE.read_text().partition("\n")
    return "\n".join([title,
                      f".include {corner.header}",
                      f".include {corner.netlist}",
                      f".include {ROOT / 'cells/out_switch.spice'}",
                      f".param vdd={corner.vdd:g} full_scale_ua={corner.full_scale_ua:g}",
                      array,
                      body])


def main():
    corner = corner_from_env()
    print(f"calibration_threshold: {corner.name}, {corner.full_scale_ua:g} uA", file=sys.stderr)
    try:
        text = deck_text(corner)
    except ValueError as error:
        fail(f"calibration_threshold: {error}")
    (corner.folder / RECORD).unlink(missing_ok=True)
    before = cpu_seconds()
    try:
        log = run_ngspice(corner.folder, text, "threshold")

    # Run again at reltol 1e-4 where the kit's MOS models stop the step, the setting
    # that the comparator testbench uses throughout.
    except StepTooSmall:
        print("calibration_threshold: time step too small, running again at reltol 1e-4", file=sys.stderr)
        (corner.folder / RECORD).unlink(missing_ok=True)
        text = text.replace("\ntran ", "\noption reltol=1e-4\ntran ", 1)
        log = run_ngspice(corner.folder, text, "threshold_fine")
    print(f"calibration_threshold: ngspice took {cpu_seconds() - before:.1f} CPU s", file=sys.stderr)
    if "transient op" in log.lower():
        fail("calibration_threshold: the operating point did not converge; see threshold.log")
    try:
        points = switching_points(decisions(read_table(corner.folder / RECORD), corner.vdd))
    except ValueError as error:
        fail(f"calibration_threshold: {error}")
    for (end, side), (centre, half) in sorted(points.items()):
        print(f"switch_{end}_{side}_lsb = {centre:.5f}")
    print(f"resolution_lsb = {max(half for _, half in points.values()):.5f}")
    print(f"threshold_lsb = {threshold(points):.5f}")


if __name__ == "__main__":
    main()
