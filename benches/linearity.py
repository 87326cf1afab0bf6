"""Linearity bench: start-up at 1 MHz with the controller acting, then every code as an operating point."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.cosim import (ROOT, SOURCES, DRIVEN, PERIOD_US, SAMPLE_BEFORE_EDGE_US, KEEPER_BAND,  # noqa: E402
                           controller_image, corner_from_env, deck, keeper_nodes, read_nodeset, run_ngspice, run_transient,
                           read_record, sample_edges, fail)
from benches.measure import inl_dnl, weight_error_rms  # noqa: E402
from model import algorithm, dac  # noqa: E402

# The weights are final when the last search ends (cycle 157), so they are read out while
# the path connects and the filter settles, and the transient ends two cycles after READY (181)
READ_START = 167
CYCLES = 183
LOGIC_NODES = ["rst_n", "range", "cmp", "c_ready", "c_calen"] + \
    [f"code{b}" for b in range(7, -1, -1)] + [f"wsel{b}" for b in range(3, -1, -1)] + \
    [f"c_weight{b}" for b in range(12, -1, -1)]
ANALOG_NODES = ["xdut.op", "xdut.on"]
RECORD = [f"v({n})" for n in LOGIC_NODES + ANALOG_NODES]


def replay_rtl(folder, lines):
    """Run the RTL in Icarus on recorded pin lines; return the stored weights and all codes' words.

    Each line holds RST_N, RANGE, CODE[7:0], CMP and WSEL[3:0] as bits, as sampled before a rising edge.
    """
    (folder / "replay_in.txt").write_text("\n".join(lines) + "\n")
    vvp = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "benches/replay_tb.sv"),
                    str(ROOT / "rtl/dabim_ctrl.sv")], check=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+record={folder / 'replay_in.txt'}", f"+cycles={len(lines)}",
                    f"+result={folder / 'replay_out.txt'}"], check=True, stdout=subprocess.DEVNULL)

    words = []
    weights = {}
    edges = []
    for line in (folder / "replay_out.txt").read_text().splitlines():
        field = line.split()
        if field[0] == "weight":
            weights[int(field[1])] = int(field[2])
        elif field[0] == "word":
            words.append((int(field[2], 2), int(field[3], 2)))
        elif field[0] == "edge":
            try:
                edges.append((int(field[2], 2), int(field[3], 2), int(field[4], 2)))
            except (ValueError, IndexError):
                fail(f"the replay printed a garbled edge: '{line}'")
    if len(words) != 256 or sorted(weights) != list(range(SOURCES)) or len(edges) != len(lines):
        fail("the replay's output is incomplete")
    weights = [weights[j] for j in range(SOURCES)]
    return weights, words, search_trials(edges, weights)


def search_trials(edges, weights):
    """Switch words and CMP of every search trial, from the words and CMP at each rising edge.

    The searches are the first edges with a source switched on, and the RTL must have stored
    exactly the weights that the reference algorithm gives for those decisions.
    """
    count = 2 * sum(range(algorithm.FIRST_MEASURED, SOURCES))
    first = next((k for k, (dp, dn, _) in enumerate(edges) if dp | dn), None)
    if first is None or first + count > len(edges):
        fail("the replay holds no complete start-up")
    trials = edges[first:first + count]
    decisions = iter(cmp for _, _, cmp in trials)
    run = algorithm.startup(lambda dp, dn: next(decisions))
    if run.trace != [(dp, dn) for dp, dn, _ in trials] or run.weights != weights:
        fail("the replayed search words or weights differ from the reference algorithm's")
    return trials


def replay(folder, vddd):
    """Replay the recorded pins into the same RTL in Icarus; return weights, switch words and search trials."""
    time, values = read_record(folder / "record.txt", RECORD)
    logic = {n: values[f"v({n})"] for n in LOGIC_NODES}
    sampled = sample_edges(time, logic, CYCLES, vddd)

    lines = []
    for k in range(CYCLES):
        bits = [sampled["rst_n"][k], sampled["range"][k]] + \
            [sampled[f"code{b}"][k] for b in range(7, -1, -1)] + [sampled["cmp"][k]] + \
            [sampled[f"wsel{b}"][k] for b in range(3, -1, -1)]
        lines.append("".join(str(b) for b in bits))
    weights, words, trials = replay_rtl(folder, lines)
    cosim_weights = [sum(sampled[f"c_weight{b}"][READ_START + j] << b for b in range(13)) for j in range(SOURCES)]
    replayed = list(weights)
    (folder / "replay_weights.txt").write_text(
        "".join(f"{j} {replayed[j]} {cosim_weights[j]}\n" for j in range(SOURCES)))
    differ = [j for j in range(SOURCES) if replayed[j] != cosim_weights[j]]
    if differ:
        fail(f"replayed weights differ from the co-simulation's readout for sources {differ}")
    return np.array(replayed) / 8.0, words, trials


def model_inl(output, singles, trials):
    """Largest INL that the model predicts from this run's source currents and comparator offset.

    The source currents are the single-source points less the all-ON point (code 0), and the
    offset is the one that best repeats the recorded search decisions with those currents.
    Returns the INL, the offset current and the decisions that it misses.
    """
    currents = np.asarray(singles, dtype=float) - output[0]
    offset, misses = dac.offset_from_decisions(currents, [(dp, dn) for dp, dn, _ in trials],
                                               [cmp for _, _, cmp in trials])
    run = algorithm.startup(algorithm.current_comparator(currents, offset))
    inl, _ = inl_dnl(dac.transfer(currents, run.weights))
    return float(np.max(np.abs(inl))), offset, misses


def word_script(words, vdd, vddd, range_bit, out, save="vsensep#branch vsensen#branch", keepers=False):
    """Control lines that hold each switch word and append the two output currents to out.

    ngspice prints its convergence notes on the same terminal, so the results go to a file.
    With keepers, each word also sets the keepers' targets, and the fourth field of a result
    is the summed distance of the kept nodes from their targets; otherwise it is 0.
    """
    kept = keeper_nodes() if keepers else []
    if kept:
        save += " " + " ".join(f"{node} {target}" for _, node, target, _ in kept)
    script = [f"save {save}", f"alter vop_range_q dc={vddd * range_bit}",
              "alter vop_fast dc=0", "alter vop_calen dc=0"]
    band = " + ".join(f"abs(v({node})-v({target}))" for _, node, target, _ in kept) or "0"
    level = {n: None for n in DRIVEN}
    for index, (dp, dn) in enumerate(words):
        for j in range(SOURCES):
            for name, bit in ((f"dp{j}", (dp >> j) & 1), (f"dn{j}", (dn >> j) & 1)):
                if level[name] != bit:
                    script.append(f"alter vop_{name} dc={vddd * bit}")
                    for pin, _, target, follows in kept:
                        if pin == name:
                            script.append(f"alter v{target} dc={vdd * (bit if follows else 1 - bit):g}")
                    level[name] = bit
        script += ["op", "let ip = -i(vsensep)", "let in = -i(vsensen)", f"let band = {band}",
                   f"echo \"{index} $&ip $&in $&band\" >> {out}"]
    return script


def read_currents(path, count, log):
    """Current into IOUTP at each operating point, in order; fail on a gap or a failed point."""
    if not path.exists():
        fail(f"{path} is missing: the operating points did not run")
    found = {}
    for line in path.read_text().splitlines():
        field = line.split()
        try:
            index, current = int(field[0]), float(field[1])
            float(field[2])
            band = float(field[3])
        except (ValueError, IndexError):
            fail(f"{path}: garbled line '{line}'")
        if not abs(band) < KEEPER_BAND:
            fail(f"{path}: point {index} ended with a driver node {band:.3g} V from its rail, "
                 "so its keeper carried current")
        found[index] = current
    if sorted(found) != list(range(count)):
        fail(f"{path}: expected {count} operating points, found {len(found)}")
    lower = log.lower()
    if "transient op" in lower or "gmin stepping failed" in lower and "source stepping failed" in lower:
        fail("an operating point did not converge")
    return np.array([found[k] for k in range(count)])


def cal_figures(folder, vddd):
    time, values = read_record(folder / "record.txt", RECORD)
    logic = {n: values[f"v({n})"] for n in LOGIC_NODES}
    sampled = sample_edges(time, logic, CYCLES, vddd)
    released = np.flatnonzero(sampled["rst_n"])
    ready = np.flatnonzero(sampled["c_ready"])
    if len(released) == 0 or len(ready) == 0:
        fail("READY never rose in the start-up transient")
    cycles = int(ready[0] - released[0])

    # OP and ON as the latch decides, just before each falling edge, from release until CALEN
    # falls; a level sampled before edge k was set at edge k - 1, half a cycle before a decision
    calen_low = np.flatnonzero((sampled["c_calen"] == 0) & (np.arange(CYCLES) > released[0]))
    last = calen_low[0] - 1 if len(calen_low) else CYCLES
    decisions = (np.arange(released[0], last) + 1.0 - SAMPLE_BEFORE_EDGE_US) * PERIOD_US * 1e-6
    lowest = min(np.interp(decisions, time, values["v(xdut.op)"]).min(),
                 np.interp(decisions, time, values["v(xdut.on)"]).min())
    return cycles, lowest


def main():
    corner = corner_from_env()
    folder = corner.folder
    vvp = controller_image()
    for stale in ("record.txt", "replay_out.txt", "replay_weights.txt", "check.txt", "points.txt", "nodes.txt"):
        (folder / stale).unlink(missing_ok=True)

    codes = [128] * CYCLES
    wsel = [0] * READ_START + list(range(SOURCES)) + [0] * (CYCLES - READ_START - SOURCES)
    full = (1 << SOURCES) - 1
    check_word = [(full, 0)]
    check = ["alter vsel dc=1"] + \
        word_script(check_word, corner.vdd, corner.vddd, corner.range_bit, "check.txt", save="all") + \
        ["print all > nodes.txt"]
    print(f"linearity: {corner.name}, {corner.full_scale_ua:g} uA, transient of {CYCLES} cycles", file=sys.stderr)
    text = run_transient(folder, lambda step, reltol: deck(corner, CYCLES, codes, wsel, RECORD, check, vvp,
                                                           max_step_ns=step, reltol=reltol), "linearity")
    check_current = read_currents(folder / "check.txt", 1, text)[0]

    weights, words, trials = replay(folder, corner.vddd)
    print("linearity: replayed weights equal the co-simulation's readout", file=sys.stderr)

    # single sources: j on OP, every other source on ON; the check word comes first
    singles = [(1 << j, full & ~(1 << j)) for j in range(SOURCES)]
    points = check_word + words + singles
    # Start every word's operating point from the all-OP point of the transient deck, with the
    # drivers kept near their rails. A DC sweep from word to word, with or without the
    # keepers, fell back to gmin stepping at most words.
    script = word_script(points, corner.vdd, corner.vddd, corner.range_bit, "points.txt", keepers=True)
    text = run_ngspice(folder, deck(corner, CYCLES, codes, wsel, RECORD, script, vvp, cosim=False,
                                    nodeset=read_nodeset(folder / "nodes.txt")), "points")
    stepped = text.count("Starting dynamic gmin stepping")
    print(f"linearity: {len(points)} operating points, {stepped} of them by gmin stepping", file=sys.stderr)
    currents = read_currents(folder / "points.txt", len(points), text)
    # Operating points converge to about 1e-4 of a current at the default reltol, so the two
    # decks agree to 2e-4 when their circuits are the same; another mismatch draw of the 213
    # cells moves full scale by about 5e-3.
    if abs(currents[0] - check_current) > 2e-4 * abs(check_current):
        fail(f"the operating-point deck does not reproduce the transient deck's circuit "
             f"({currents[0]:.6e} A against {check_current:.6e} A on the all-OP word)")

    output = currents[1:257]
    singles = currents[257:]
    inl, dnl = inl_dnl(output)
    cycles, lowest = cal_figures(folder, corner.vddd)

    np.savetxt(folder / "transfer.txt", output)
    np.savetxt(folder / "sources.txt", np.column_stack([weights, singles]))
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"weight_error_rms_lsb = {weight_error_rms(weights, singles):.4f}")
    print(f"cal_cycles = {cycles}")
    print(f"cal_lowest_v = {lowest:.4f}")
    print(f"full_scale_measured_ua = {1e6 * (output[255] - output[0]):.4f}")

    predicted, offset, misses = model_inl(output, singles, trials)
    lsb = (output[255] - output[0]) / 255
    print(f"linearity: model offset {offset / lsb:.3f} LSB, missing {misses} of {len(trials)} decisions",
          file=sys.stderr)
    print(f"model_inl_lsb = {predicted:.4f}")
    print(f"model_inl_difference_lsb = {abs(predicted - np.max(np.abs(inl))):.4f}")
    print(f"model_offset_lsb = {offset / lsb:.4f}")
    print(f"model_missed_decisions = {misses}")
    return 0


def nominal_main():
    """Every code mapped with the nominal weights, without the self-measurement."""
    corner = corner_from_env()
    folder = corner.folder
    vvp = controller_image()
    for stale in ("check.txt", "points.txt", "nodes.txt"):
        (folder / stale).unlink(missing_ok=True)

    # A short transient in reset gives the all-OP point that starts every operating point
    cycles = 6
    full = (1 << SOURCES) - 1
    check_word = [(full, 0)]
    check = ["alter vsel dc=1"] + \
        word_script(check_word, corner.vdd, corner.vddd, corner.range_bit, "check.txt", save="all") + \
        ["print all > nodes.txt"]
    print(f"nominal: {corner.name}, {corner.full_scale_ua:g} uA, nominal weights", file=sys.stderr)
    run_transient(folder, lambda step, reltol: deck(corner, cycles, [128] * cycles, [0] * cycles, RECORD, check,
                                                    vvp, max_step_ns=step, reltol=reltol), "start")

    words = algorithm.map_all(algorithm.NOMINAL)
    points = check_word + words
    script = word_script(points, corner.vdd, corner.vddd, corner.range_bit, "points.txt", keepers=True)
    text = run_ngspice(folder, deck(corner, cycles, [128] * cycles, [0] * cycles, RECORD, script, vvp, cosim=False,
                                    nodeset=read_nodeset(folder / "nodes.txt")), "points")
    currents = read_currents(folder / "points.txt", len(points), text)
    output = currents[1:]
    inl, dnl = inl_dnl(output)
    np.savetxt(folder / "transfer.txt", output)
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(nominal_main() if sys.argv[1:] == ["--nominal"] else main())
