"""Whole-circuit testbench with the controller co-simulated through d_cosim."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = 13
PERIOD_US = 1.0
RELEASE_US = 3.0          # reset released on a falling clock edge
SAMPLE_BEFORE_EDGE_US = 0.1
IREF_UA = 5.0
TIA_VOLTS = 0.7

CONTROL_INPUTS = ["clk", "rst_n", "range"] + [f"code{b}" for b in range(7, -1, -1)] + \
    ["cmp"] + [f"wsel{b}" for b in range(3, -1, -1)]
CONTROL_OUTPUTS = [f"dp{j}" for j in range(SOURCES - 1, -1, -1)] + \
    [f"dn{j}" for j in range(SOURCES - 1, -1, -1)] + \
    ["range_q", "fast", "calen", "ready"] + [f"weight{b}" for b in range(12, -1, -1)]
DRIVEN = [f"dp{j}" for j in range(SOURCES)] + [f"dn{j}" for j in range(SOURCES)] + \
    ["range_q", "fast", "calen"]


@dataclass
class Corner:
    name: str
    vdd: float
    vddd: float
    full_scale_ua: float
    header: Path
    netlist: Path
    folder: Path
    seed: str

    @property
    def range_bit(self):
        return 1 if self.full_scale_ua > 20 else 0


def corner_from_env():
    """Read the corner that the sign-off command sets; fail on anything missing."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
             "SIGNOFF_FULL_SCALE_UA"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"missing environment: {', '.join(missing)}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=vdd,
        vddd=float(os.environ.get("SIGNOFF_VDDD") or vdd),
        full_scale_ua=float(os.environ["SIGNOFF_FULL_SCALE_UA"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
        seed=os.environ.get("SIGNOFF_SEED", ""),
    )


def controller_image():
    """The co-simulated controller, built by make rtl."""
    vvp = ROOT / "build/rtl/dabim_ctrl_cosim.vvp"
    if not vvp.exists():
        fail(f"{vvp} is missing: run make rtl")
    return vvp


def pwl_bits(values, width, period=PERIOD_US, vhigh=1.2, start=0.0):
    """PWL sources, MSB first, that hold value k from start + k periods, edges of 1 ns."""
    waves = []
    for bit in range(width - 1, -1, -1):
        level = vhigh if (values[0] >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for k, value in enumerate(values):
            new = vhigh if (value >> bit) & 1 else 0.0
            if new != level:
                t = start + k * period
                points.append((t, level))
                points.append((t + 1e-3, new))
                level = new
        waves.append(" ".join(f"{t:.4f}u {v:g}" for t, v in points))
    return waves


def deck(corner, cycles, codes, wsel, record_nodes, control_lines, vvp, cosim=True, max_step_ns=40,
         nodeset=None, reltol=None):
    """Text of the whole-circuit deck.

    codes and wsel give the pin values a cycle, changed on the falling edges. Without
    cosim the controller is left out and its outputs come from the VOP_* sources alone,
    for operating points; the device netlist is the same, so the mismatch draws are too.
    nodeset maps node names to starting voltages for the operating points.
    """
    v = corner.vddd
    netlist = corner.folder / "netlist.spice"
    netlist_without_dummies(corner.netlist, netlist)
    own_array = [] if ARRAY_SUBCKT.search(netlist.read_text()) else [f".include {ROOT}/cells/array.spice"]
    lines = [f"* DABIM whole circuit with co-simulated controller, {corner.name}",
             f".include {corner.header}",
             f".include {netlist}",
             *own_array,
             f".include {ROOT}/cells/dabim.spice",
             "",
             "* supply and reference: 5 uA source with 10 MOhm and 1 pF",
             "VDD vdd 0 {vdd}",
             f"IREF vdd iref {IREF_UA}u",
             "RIREF vdd iref 10meg",
             "CIREF vdd iref 1p",
             "",
             "* clock and pins: 1 ns edges through 1 kOhm",
             f"VCLK clk_s 0 pulse(0 {v} {PERIOD_US / 2}u 1n 1n {PERIOD_US / 2 - 0.001}u {PERIOD_US}u)",
             "RCLK clk_s clk 1k",
             f"VRST rst_s 0 pwl(0 0 {RELEASE_US}u 0 {RELEASE_US + 0.001}u {v})",
             "RRST rst_s rst_n 1k",
             f"VRANGE range_s 0 {v * corner.range_bit}",
             "RRANGE range_s range 1k"]
    for name, wave in zip([f"code{b}" for b in range(7, -1, -1)], pwl_bits(codes, 8, vhigh=v, start=0.0)):
        lines += [f"V{name} {name}_s 0 pwl({wave})", f"R{name} {name}_s {name} 1k", f"C{name} {name} 0 5f"]
    for name, wave in zip([f"wsel{b}" for b in range(3, -1, -1)], pwl_bits(wsel, 4, vhigh=v, start=0.0)):
        lines += [f"V{name} {name}_s 0 pwl({wave})", f"R{name} {name}_s {name} 1k", f"C{name} {name} 0 5f"]
    lines += ["CRST rst_n 0 5f", "CRANGE range 0 5f", "CCMP cmp 0 5f", ""]

    if not cosim:
        if nodeset:
            lines += nodeset_cards(nodeset)
        lines += ["* controller outputs held by DC sources through 1 kOhm"]
        for n in DRIVEN:
            lines += [f"VOP_{n} op_{n} 0 0", f"R_{n} op_{n} {n} 1k"]
        lines += ["", *keeper_cards()]
        lines.append("")
    else:
        lines += ["* controller",
                  f"AIN [{' '.join(CONTROL_INPUTS)}] [{' '.join('d_' + n for n in CONTROL_INPUTS)}] to_logic",
                  "* one threshold: a band between in_low and in_high reads as x, and Verilog",
                  "* counts both 0 to x and x to 1 as rising edges",
                  f".model to_logic adc_bridge(in_low={0.5 * v:.4f} in_high={0.5 * v:.4f})",
                  f"ACTRL [{' '.join('d_' + n for n in CONTROL_INPUTS)}] [{' '.join('q_' + n for n in CONTROL_OUTPUTS)}] ctrl",
                  f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
                  f"AOUT [{' '.join('q_' + n for n in CONTROL_OUTPUTS)}] [{' '.join('c_' + n for n in CONTROL_OUTPUTS)}] to_analog",
                  f".model to_analog dac_bridge(out_low=0 out_high={v} t_rise=1n t_fall=1n)",
                  ""]
        lines += ["* controller outputs into the analog top through 1 kOhm; sel = 1 holds them at",
                  "* the VOP_* word instead, for one operating point after the transient",
                  "VSEL sel 0 0"]
        for n in DRIVEN:
            lines += [f"VOP_{n} op_{n} 0 0",
                      f"B_{n} m_{n} 0 v = v(sel) > 0.5 ? v(op_{n}) : v(c_{n})",
                      f"R_{n} m_{n} {n} 1k"]
        for b in ["ready"] + [f"weight{b}" for b in range(13)]:
            lines.append(f"C_{b} c_{b} 0 5f")
        lines.append("")

    dp = " ".join(f"dp{j}" for j in range(SOURCES))
    dn = " ".join(f"dn{j}" for j in range(SOURCES))
    lines += ["* device; VSS on the ground node keeps its long matrix column out of the solve",
              f"XDUT vdd 0 iref clk ioutp ioutn cmp range_q fast calen {dp} {dn} dabim",
              "",
              "* TIA input models: 0.7 V behind 1 kOhm with 5 pF; the 0 V sources sense the current",
              "CTIAP ioutp 0 5p", "RTIAP ioutp tiap 1k", "VSENSEP tiap tiaq 0", f"VTIAP tiaq 0 {TIA_VOLTS}",
              "CTIAN ioutn 0 5p", "RTIAN ioutn tian 1k", "VSENSEN tian tiar 0", f"VTIAN tiar 0 {TIA_VOLTS}",
              "",
              "* XSPICE drops trtol to 1 by default, which doubles the run time here",
              ".options method=gear xtrtol=7",
              *([f"* {line}" for line in VNTOL_REASON] + [f".options vntol={VNTOL}"] if cosim else []),
              *([f".options reltol={reltol:g}"] if reltol else []),
              *(["* KLU finds the nodeset entries faster; in the transient it is slower",
                 ".options klu"] if not cosim else []),
              ".control",
              "set num_threads=1"]
    if cosim:
        lines += [f"save {' '.join(record_nodes)}",
                  f"tran 10n {cycles * PERIOD_US}u 0 {max_step_ns}n",
                  f"wrdata record.txt {' '.join(record_nodes)}"]
    lines += control_lines
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Newton's absolute tolerance on node voltages in the transients
VNTOL = "10u"
VNTOL_REASON = [
    "a comparator deck stopped (time step too small) where the latch's regeneration kicked a static",
    "logic node across 0 V and Newton missed the 1 uV default at every step size; 10 uV ran that deck",
    "through and bears only on nodes below 10 mV, but other stops remain (design failures)",
]


ARRAY_SUBCKT = re.compile(r"(?im)^\.subckt\s+array\s")
SHORTED_MOS = re.compile(r"(?im)^x\S+\s+(\S+)\s+\1\s+\1\s+\1\s+sg13_\S*mos\b.*\n")


def netlist_without_dummies(source, target):
    """Copy the sign-off netlist without transistors whose four terminals share one net.

    The extracted array keeps its dummy cells, every terminal at VSS. They carry no
    current and join no two nets, so leaving them out changes no node of the circuit,
    and the whole-circuit runs evaluate about a sixth fewer transistors.
    """
    text, dropped = SHORTED_MOS.subn("", source.read_text())
    target.write_text(text)
    if dropped:
        print(f"netlist: {dropped} shorted dummy transistors left out", file=sys.stderr)
    return dropped


# Nodes that follow the switch word: the driver chains and the switch gates. The source drains
# (COM) move by a few mV from word to word, since OP and ON both sit at the TIA input.
WORD_NODES = re.compile(r"^xdut\.(xd\d+\..*|g[pn]\d+|xarray\.g[pn]\d+)$")
# nets that the extractor named by position (net_X_Y) and the thermal nodes of the kit's
# resistors: each follows its named neighbours within a Newton step or two
FOLLOWER_NODES = re.compile(r"\.(net_[^.]*|dt)$")


def read_nodeset(path):
    """Node voltages of the DUT from an operating point printed with 'print all'.

    Left out: the word's own nodes, and the follower nodes (positional nets of the drawn
    blocks and resistor thermal nodes). With the drawn bias and calibration path, pinning all
    697 nodes cost 55 ms an iteration at 19 iterations a point; pinning the 122 named ones
    costs about 20 ms at 24 iterations (tt, 10 uA, 8 words, no gmin stepping either way).
    """
    if not path.exists():
        raise SystemExit(f"{path} is missing: the operating point after the transient did not print its nodes")
    voltages = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals:
            continue
        if not (name.startswith("xdut.") or name == "iref") or "#" in name or WORD_NODES.match(name) \
                or FOLLOWER_NODES.search(name):
            continue
        try:
            voltages[name] = float(value)
        except ValueError:
            raise SystemExit(f"{path}: garbled line '{line}'") from None
    if "iref" not in voltages or len(voltages) < 100:
        raise SystemExit(f"{path}: only {len(voltages)} named DUT nodes found")
    return voltages


def nodeset_cards(voltages, per_card=40):
    """Nodeset cards that start every operating point from a solved one.

    The kit's MOS models have no voltage limiting, so Newton from the default start
    (every node at 0 V, the reference input pushed far out by its current source) diverges
    and each point falls back to gmin stepping, about 260 to 700 iterations. Started from the
    solved all-OP point with the drivers and switch gates left free, a point converges in
    about 20. ngspice pins every nodeset node until the free nodes have converged, and
    each of those iterations searches the matrix for the pinned rows.
    """
    names = sorted(voltages)
    cards = ["* start from the all-OP operating point of the transient deck"]
    for first in range(0, len(names), per_card):
        chunk = names[first:first + per_card]
        cards.append(".nodeset " + " ".join(f"v({n})={voltages[n]:.9g}" for n in chunk))
    return cards


KEEPER_BAND = 0.01


def keeper_nodes():
    """Each driver's inner node and switch gate, with the target source that the word sets.

    The inner node of a driver sits at VDD when its input is low, and the gate at VDD when
    its input is high.
    """
    nodes = []
    for j in range(SOURCES):
        for side in "pn":
            nodes.append((f"d{side}{j}", f"xdut.xd{j}.d{side}b", f"kt_{side}b{j}", False))
            nodes.append((f"d{side}{j}", f"xdut.g{side}{j}", f"kt_g{side}{j}", True))
    return nodes


def keeper_cards():
    """Keepers that pull each driver node toward the rail its word gives it, outside a 10 mV band.

    Newton from the nodesets fails at tt with mismatch, because the drivers and switch gates
    start at 0 V whatever the word, and the kit's MOS models have no voltage limiting. Inside
    the band a keeper carries no current, and every solved node lies within microvolts of its
    rail, so the operating point is that of the circuit alone; the bench checks the band.
    """
    cards = [f"* driver keepers, without current inside +-{KEEPER_BAND * 1e3:g} mV of the target"]
    for _, node, target, _ in keeper_nodes():
        cards += keeper_card(node, target)
    return cards


def keeper_card(node, target):
    """A 100 Ohm pull of node toward the voltage of the source on target, beyond the band."""
    diff = f"(v({node})-v({target}))"
    return [f"V{target} {target} 0 0",
            f"B{target} {node} 0 i = 10m*({diff} > {KEEPER_BAND:g} ? {diff}-{KEEPER_BAND:g} : "
            f"({diff} < -{KEEPER_BAND:g} ? {diff}+{KEEPER_BAND:g} : 0))"]


class StepTooSmall(Exception):
    """ngspice stopped a transient with a time step too small."""


def run_ngspice(folder, deck_text, name):
    """Run one deck; exit non-zero when ngspice fails or reports an error."""
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        if "Timestep too small" in text:
            raise StepTooSmall(f"ngspice stopped with a time step too small in {log}")
        raise SystemExit(f"ngspice failed on {path} (exit {result.returncode}); see {log}")

    # A rejected analog step after a clock event reaches Icarus, which cannot step back, as a
    # "time reversal"; the logic then sees that edge about a nanosecond late. The replay check
    # of the linearity bench catches any decision that this changes.
    reversals = [line for line in text.splitlines() if "time reversal" in line and "Icarus Shim" in line]
    if reversals:
        print(f"{name}: {len(reversals)} rejected steps after a logic event (time reversal in Icarus)",
              file=sys.stderr)
    checked = "\n".join(line for line in text.splitlines() if line not in reversals)
    if "Timestep too small" in checked:
        raise StepTooSmall(f"ngspice stopped with a time step too small in {log}")
    for bad in ("Error:", "error:", "simulation(s) aborted"):
        if bad in checked:
            raise SystemExit(f"ngspice reported '{bad.strip()}' in {log}")
    return text


def run_transient(folder, make_deck, name):
    """Run a co-simulated transient at a 40 ns step limit; after a time step too small, at 39 ns,
    and after a second one at 40 ns with reltol 1e-4.

    make_deck(step, reltol) gives the deck for a step limit in ns and a relative tolerance
    (None for the default). The stops seen came during the latch's regeneration, 15 ns to 26 ns
    after a falling clock edge, with Newton failing at every step size and no node named, or in
    a comparator deck a node of the latch (see VNTOL). A step limit 1 ns shorter moves every
    time point after the first edge at no cost in CPU time, and each of the four stopped runs
    tried at 39 ns so far ran past its stop. reltol 1e-4 ran every stopped run through, for
    about twice the CPU time. A 20 ns limit ran one of three stopped runs through, and is no
    longer tried.
    """
    attempts = [(40, None, ""), (39, None, "_shifted"), (40, 1e-4, "_tight")]
    for number, (step, reltol, suffix) in enumerate(attempts):
        try:
            return run_ngspice(folder, make_deck(step, reltol), f"{name}{suffix}")
        except StepTooSmall as stop:
            if number == len(attempts) - 1:
                raise SystemExit(str(stop)) from None
            following, tolerance, _ = attempts[number + 1]
            print(f"{name}: {stop}; running again with a {following} ns step limit"
                  + (f" and reltol {tolerance:g}" if tolerance else ""), file=sys.stderr)


def read_record(path, nodes):
    """Read wrdata output: time and value columns a node."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(nodes):
        raise SystemExit(f"{path}: expected {2 * len(nodes)} columns, found {data.shape}")
    time = data[:, 0]
    return time, {n: data[:, 2 * i + 1] for i, n in enumerate(nodes)}


def sample_edges(time, values, cycles, vhigh):
    """Logic levels of each recorded node just before each rising clock edge."""
    edges = (np.arange(cycles) + 0.5) * PERIOD_US * 1e-6
    before = edges - SAMPLE_BEFORE_EDGE_US * 1e-6
    sampled = {}
    for name, wave in values.items():
        level = np.interp(before, time, wave)
        if np.any((level > 0.3 * vhigh) & (level < 0.7 * vhigh)):
            bad = int(np.argmax((level > 0.3 * vhigh) & (level < 0.7 * vhigh)))
            raise SystemExit(f"{name} is between logic levels before edge {bad} ({level[bad]:.3f} V)")
        sampled[name] = (level > 0.5 * vhigh).astype(int)
    return sampled


def fail(message):
    print(message, file=sys.stderr)
    raise SystemExit(1)
