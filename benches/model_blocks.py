"""Block runs for the model bench."""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.cosim import (IREF_UA, TIA_VOLTS, PERIOD_US, SAMPLE_BEFORE_EDGE_US, StepTooSmall, VNTOL, VNTOL_REASON,  # noqa: E402
                           corner_from_env, netlist_without_dummies, read_record, run_ngspice)

SOURCES = 13
CELLS = 200
STACK_HEIGHTS = (2, 3, 6, 7, 8)
STACKS_EACH = 24
COMPARATORS = 30
# Thirty comparators in one deck took 11 s each with the drawn path, decks of three 5 s each
# and decks of one 4.1 s: the deck's time grows faster than its size. Each comparator runs in a
# deck of its own, each deck after the first with a mismatch seed of its own derived from the run's.
GROUP = 1
ALL_COMPARATORS = list(range(1, COMPARATORS + 1))
LOW_DROP = 0.4
HIGH_DROP = 0.005

# Hold the cells' drains at the TIA input's 0.7 V, where the outputs sit in operation. At full
# scale the TIA model's 1 kOhm and the isolation switch take a COM line up to about 60 mV lower,
# which at the array's few hundred ppm/V moves a cell's current by less than 0.003 %.
COM_VOLTS = TIA_VOLTS

# Offsets come from 30 whole comparators, a deck each. Two operating points at each end give
# every preamplifier's gain and offset. One transient at the high end, clocked at 1 MHz, then
# runs a binary search of each comparator's flip point from its preamplifier's offset, and the
# latch's share found there, kickback included, is referred to the low end through each
# preamplifier's gain there. Searching the low end as well took twice the time and moved the
# mean there by 9 uV and the spread by 0.004 mV (ff_hot, 40 uA). The first step of 1.5 mV,
# halved after each of 6 decisions, covers the latch's share within +-3 mV, about 6 sigma at
# ff_hot, to +-47 uV. Without mismatch all 30 comparators flip alike, so the mean offset is
# then off by up to that last step.
SEARCH_FIRST_STEP = 1.5e-3
SEARCH_DECISIONS = 6
SEARCH_END = "high"
SEARCH_WINDOW_NS = 50
SEARCH_CAPACITANCE = 1e-12
GAIN_PROBE = 1e-3

KEYS = (["cell_current_na", "cell_spread_pct"] +
        [f"stack_ratio_{k}" for k in STACK_HEIGHTS] + [f"stack_spread_{k}" for k in STACK_HEIGHTS] +
        ["output_conductance_ppm_v", "load_kohm", "node_tau_ns",
         "offset_low_mv", "offset_high_mv", "offset_sigma_low_mv", "offset_sigma_high_mv",
         "gain_low", "gain_high", "noise_low_uv", "noise_high_uv"])

FIGURE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Values printed as 'name = number' in a result file; every name exactly once, finite."""
    if not path.exists():
        raise SystemExit(f"{path} is missing: its deck stopped before printing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            raise SystemExit(f"{path}: garbled line '{line}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SystemExit(f"{path}: '{name}' is not a number ('{text}')") from None
        if not math.isfinite(value):
            raise SystemExit(f"{path}: '{name}' is {text}")
        if name in found:
            raise SystemExit(f"{path}: '{name}' is printed twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SystemExit(f"{path}: no value for {', '.join(missing[:5])}"
                         f"{' and more' if len(missing) > 5 else ''}")
    return found


def finite_values(values, least, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise SystemExit(f"{what}: {len(np.atleast_1d(values))} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise SystemExit(f"{what}: a value is missing")
    return values


def relative_spread_pct(values, what="spread"):
    """Sample standard deviation over the mean, in percent."""
    values = finite_values(values, 2, what)
    mean = values.mean()
    if not mean > 0:
        raise SystemExit(f"{what}: the mean {mean:.4g} is not positive")
    return float(100.0 * values.std(ddof=1) / mean)


def ratio_of_means(values, reference, what="ratio"):
    """Mean of values over the mean of reference."""
    values = finite_values(values, 1, what)
    reference = finite_values(reference, 1, what)
    if not reference.mean() > 0:
        raise SystemExit(f"{what}: the reference mean {reference.mean():.4g} is not positive")
    return float(values.mean() / reference.mean())


def conductance_ppm_per_volt(v_low, i_low, v_high, i_high):
    """Change of a current per volt, relative to its mean over the two points, in ppm/V."""
    for value in (v_low, i_low, v_high, i_high):
        if not math.isfinite(value):
            raise SystemExit("output conductance: a voltage or current is missing")
    if not v_high > v_low:
        raise SystemExit(f"output conductance: the high point {v_high} V is not above the low {v_low} V")
    mean = (i_low + i_high) / 2
    if not mean > 0:
        raise SystemExit(f"output conductance: the mean current {mean:.4g} A is not positive")
    return float(1e6 * (i_high - i_low) / mean / (v_high - v_low))


def search_result(decisions, first_step, start=0.0):
    """Flip point that a binary search reached from start, stepping down after each high decision.

    The k-th step is first_step / 2**(k - 1), so n decisions leave the flip within
    +-first_step / 2**(n - 1) of the result. Equal decisions throughout put the flip in the
    last step of the +-2 first_step that the search reaches, or beyond it.
    """
    decisions = list(decisions)
    if len(decisions) < 2 or any(d not in (0, 1) for d in decisions):
        raise SystemExit(f"search: decisions {decisions} are not two or more logic levels")
    if not first_step > 0:
        raise SystemExit(f"search: first step {first_step} is not positive")
    if len(set(decisions)) == 1:
        side = "below" if decisions[0] else "above"
        raise SystemExit(f"search: every decision was {int(decisions[0])}, so the flip lies {side} "
                         f"the last step of the reach of +-{2e3 * first_step:g} mV")
    value = start
    for k, decision in enumerate(decisions):
        value += (-1 if decision else 1) * first_step / 2 ** k
    return value


def mean_and_sigma(values, least, what):
    """Mean and sample standard deviation."""
    values = finite_values(values, least, what)
    return float(values.mean()), float(values.std(ddof=1))


def logic_levels(time, wave, sample_times, vhigh, what):
    """Logic level of a waveform at each sample time; a level between 20 % and 80 % fails."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise SystemExit(f"{what}: time and waveform do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SystemExit(f"{what}: the waveform has a missing value")
    if np.min(sample_times) < time[0] or np.max(sample_times) > time[-1]:
        raise SystemExit(f"{what}: a sample time lies outside the record")
    level = np.interp(sample_times, time, wave)
    unsure = (level > 0.2 * vhigh) & (level < 0.8 * vhigh)
    if np.any(unsure):
        first = int(np.argmax(unsure))
        raise SystemExit(f"{what}: {level[first]:.3f} V at {sample_times[first] * 1e6:.2f} us, "
                         "between logic levels")
    return (level > 0.5 * vhigh).astype(int)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(corner, text, name, results):
    """Run a deck after clearing its result files; a failed operating point fails the run."""
    for result in results:
        (corner.folder / result).unlink(missing_ok=True)
    before = cpu_seconds()
    log = run_ngspice(corner.folder, text, name)
    lower = log.lower()
    if "transient op" in lower or ("gmin stepping failed" in lower and "source stepping failed" in lower):
        raise SystemExit(f"{name}: an operating point did not converge; see {name}.log")
    print(f"model_blocks: {name} took {cpu_seconds() - before:.1f} CPU s", file=sys.stderr)
    return log


def preamble(corner, title, netlist, header=None):
    return [title,
            f".include {header or corner.header}",
            f".include {netlist}",
            ""]


def supply_and_bias(corner, fast, calen):
    """Supply, reference and the bias block, pins through 1 kOhm; fast and calen are the pins' levels."""
    vdd = corner.vdd
    return ["* supply and reference as in the circuit",
            f"VDD vdd 0 {vdd}",
            f"IREF vdd iref {IREF_UA}u",
            "RIREF vdd iref 10meg",
            "CIREF vdd iref 1p",
            ".nodeset v(iref)=0.5 v(vg)=0.3 v(vc)=0.5",
            "",
            "* bias pins through 1 kOhm",
            f"VRANGE range_s 0 {vdd * corner.range_bit:g}",
            "RRANGE range_s range 1k",
            f"BFAST fast_s 0 v = {fast}",
            "RFAST fast_s fast 1k",
            f"BCALEN calen_s 0 v = {calen}",
            "RCALEN calen_s calen 1k",
            "XBIAS vdd 0 iref range fast calen vg vc vbn bias",
            ""]


def array_card(name, op, on, on_op, on_on):
    """The array with the sources of on_op switched to OP, those of on_on to ON and the rest to VDD."""
    gp = " ".join("hi" if j in on_op else "lo" for j in range(SOURCES))
    gn = " ".join("hi" if j in on_on else "lo" for j in range(SOURCES))
    gd = " ".join("lo" if j in on_op or j in on_on else "hi" for j in range(SOURCES))
    return f"{name} {op} {on} vg vc 0 vdd {gp} {gn} {gd} array"


def printed(names, path, per_line=20):
    """Print commands that append 'name = value' lines of scalar vectors to path."""
    return [f"print {' '.join(names[k:k + per_line])} >> {path}" for k in range(0, len(names), per_line)]


def currents_deck(corner, netlist):
    vdd = corner.vdd
    low, high = vdd - LOW_DROP, vdd - HIGH_DROP
    lines = preamble(corner, "Model bench block runs: source currents and array output conductance", netlist)
    calibration = f"v(step) > 0.5 ? {vdd} : 0"
    lines += supply_and_bias(corner, fast=calibration, calen=calibration)
    lines += ["* Step 0 is operation. Steps 1 and 2 put the array's outputs at the ends of the",
              "* calibration range with the bias as in calibration. Sweep the steps so that each",
              "* starts from the last solution, since separate operating points each needed gmin stepping.",
              "VSTEP step 0 0",
              f"BOUT out 0 v = v(step) < 0.5 ? {COM_VOLTS} : (v(step) < 1.5 ? {low:.6g} : {high:.6g})",
              "",
              "* array at the all-OP word, so that VG carries its load as in the circuit",
              f"VHI hi 0 {vdd}",
              "VLO lo 0 0",
              array_card("XARRAY", "op", "on", range(SOURCES), ()),
              "VOP out op 0",
              "VON out on 0",
              "",
              "* Feed the measured cells and stacks from copies of VG and VC. On VG itself their",
              "* gate leakage would pull the filter more than twice as far as the array does.",
              "EVG vg_copy 0 vg 0 1",
              "EVC vc_copy 0 vc 0 1",
              f"VDRAIN drain 0 {COM_VOLTS}",
              "",
              "* unit cells, each its own instance for its own mismatch"]
    for n in range(1, CELLS + 1):
        lines += [f"VS{n} drain d{n} 0", f"XC{n} d{n} vg_copy vc_copy 0 unit_cell"]
    lines += ["", "* sub-cell stacks, each its own instance"]
    for k in STACK_HEIGHTS:
        for n in range(1, STACKS_EACH + 1):
            lines += [f"VK{k}_{n} drain k{k}_{n} 0", f"XK{k}_{n} k{k}_{n} vg_copy vc_copy 0 lsb_source k={k}"]

    cells = [f"i(vs{n})[0]" for n in range(1, CELLS + 1)]
    stacks = [f"i(vk{k}_{n})[0]" for k in STACK_HEIGHTS for n in range(1, STACKS_EACH + 1)]
    lines += ["",
              ".control",
              "set num_threads=1",
              "",
              "* sweep operation and the two calibration ends",
              "dc vstep 0 2 1",
              "let steps = length(v(step))",
              "let array_low = i(vop)[1]",
              "let array_high = i(vop)[2]",
              "let vbn = v(vbn)[1]",
              "print steps array_low array_high vbn > array.txt",
              "",
              "* print every current in operation",
              *printed(cells + stacks, "currents.txt"),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", cells, stacks


def calibration_path(corner, op, on):
    """Load, preamplifier, latch in reset and open isolation switches on op and on, as in dabim."""
    vdd = corner.vdd
    return ["* calibration path as in the circuit, clock high",
            f"XLOAD vdd 0 load_{op} load_{on} range calen cal_load",
            f"VLOADP load_{op} {op} 0",
            f"VLOADN load_{on} {on} 0",
            f"XPRE vdd 0 {op} {on} prep pren vbn calen preamp",
            f"VCLK clk_s 0 {vdd}",
            "RCLK clk_s clk 1k",
            "XLATCH vdd 0 prep pren clk calen cmp latch",
            "CCMP cmp 0 5f ; logic input",
            "CWPREP prep 0 5f ; wire load as in dabim",
            "CWPREN pren 0 5f ; wire load as in dabim",
            "",
            "* open isolation switches into the TIA input models",
            f"XISO {op} {on} ioutp ioutn calen vdd out_switch",
            "CTIAP ioutp 0 5p",
            "RTIAP ioutp tiap 1k",
            f"VTIAP tiap 0 {TIA_VOLTS}",
            "CTIAN ioutn 0 5p",
            "RTIAN ioutn tian 1k",
            f"VTIAN tian 0 {TIA_VOLTS}",
            ""]


def node_deck(corner, netlist):
    vdd = corner.vdd
    lines = preamble(corner, "Model bench block runs: calibration node, gain and decision noise", netlist)
    lines += supply_and_bias(corner, fast=vdd, calen=vdd)
    lines += ["* source 12 on OP and sources 0 to 11 on ON, as at the end of the search of source 12",
              f"VHI hi 0 {vdd}",
              "VLO lo 0 0",
              array_card("XARRAY", "op", "on", [12], range(12)),
              "",
              "* Hold each node at the end of the input range through 1 MH from an ideal source.",
              "* The inductor shorts it at DC and is open from 1 kHz up, and it makes no noise.",
              f"VHOLDP holdp 0 {vdd - LOW_DROP}",
              "LHOLDP op holdp 1meg ; 6 GOhm at 1 kHz against the node's 15 kOhm to 65 kOhm",
              f"VHOLDN holdn 0 {vdd - LOW_DROP}",
              "LHOLDN on holdn 1meg ; same as LHOLDP",
              "IAC op 0 dc 0 ac 1",
              ""]
    lines += calibration_path(corner, "op", "on")
    lines += [".control", "set num_threads=1", ""]
    for end, drop in (("low", LOW_DROP), ("high", HIGH_DROP)):
        lines += [f"* hold the {end} end of the input range",
                  f"alter vholdp dc={vdd - drop}",
                  f"alter vholdn dc={vdd - drop}",
                  "op",
                  f"let drop_{end} = v(vdd) - v(op)",
                  f"let load_{end} = i(vloadp)",
                  f"echo \"drop_{end} = $&drop_{end}\" >> node.txt",
                  f"echo \"load_{end} = $&load_{end}\" >> node.txt",
                  "",
                  "* take the time constant and the gain",
                  "ac dec 20 1k 1g",
                  "let zin = vm(op)",
                  "let z3 = zin[0]/sqrt(2)",
                  "let g0 = vm(prep,pren)[0]/vm(op,on)[0]",
                  "set g0 = \"$&g0\"",
                  "meas ac f3 when zin=$&z3 fall=1",
                  "let tau = 1/(2*pi*f3)/1n",
                  f"echo \"tau_{end}_ns = $&tau\" >> node.txt",
                  f"echo \"gain_{end} = $g0\" >> node.txt",
                  "",
                  "* refer the integrated output noise to the input",
                  "noise v(prep,pren) iac dec 20 1k 10g",
                  "let vn = onoise_total/$g0/1u",
                  f"echo \"noise_{end}_uv = $&vn\" >> node.txt",
                  ""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_schedule():
    """Times of the search, in us: decision samples, the reading of the result, the end.

    The latch decides on the falling edge at m - 0.5 us, CMP is sampled before the rising
    edge at m us, and the input steps in a 50 ns window just after that edge.
    """
    n = SEARCH_DECISIONS
    return {"samples": [m - SAMPLE_BEFORE_EDGE_US for m in range(1, n + 1)],
            "scales": {m: 2.0 ** -(m - 1) for m in range(1, n + 1)},
            "read": n + 0.15, "end": n + 0.2}


def comparator_groups():
    """Comparator numbers of each deck."""
    return [ALL_COMPARATORS[first:first + GROUP] for first in range(0, COMPARATORS, GROUP)]


def group_header(corner, index):
    """Header of comparator deck index (from 0): the run's own for the first, else the run's
    with seed S replaced by 100 S + index, so that no two decks or samples below 100 share draws."""
    if index == 0:
        return corner.header
    text = corner.header.read_text()
    seeded = re.sub(r"\bseed=(\d+)", lambda match: f"seed={100 * int(match.group(1)) + index}", text)
    if corner.seed and seeded == text:
        raise SystemExit(f"{corner.header} holds no seed for the comparator decks")
    path = corner.folder / f"header{index + 1}.spice"
    path.write_text(seeded)
    return path


def comparator_deck(corner, netlist, vbn, members=None, tag="", header=None):
    members = ALL_COMPARATORS if members is None else members
    vdd = corner.vdd
    schedule = search_schedule()

    # halve the step after each decision
    scale_points = ["0 0"]
    for m, scale in sorted(schedule["scales"].items()):
        previous = scale_points[-1].split()[1]
        scale_points += [f"{m - 0.3:.3f}u {previous}", f"{m - 0.299:.3f}u {scale:.9g}"]
    drive = SEARCH_CAPACITANCE * SEARCH_FIRST_STEP / (SEARCH_WINDOW_NS * 1e-9)

    lines = preamble(corner, "Model bench block runs: comparator offset and preamplifier gain", netlist, header)
    lines += ["* supply, tail bias from the bias block in calibration, static enable",
              f"VDD vdd 0 {vdd}",
              f"VVBN vbn 0 {vbn:.9g}",
              f"VCALEN calen 0 {vdd}",
              "",
              "* Clock at 1 MHz with 1 ns edges, high at the start, each latch through its own 1 kOhm.",
              "* Through one shared 1 kOhm the transient stopped at a falling edge (ff_hot).",
              f"VCLK clk_s 0 dc {vdd} pulse({vdd} 0 {PERIOD_US / 2}u 1n 1n {PERIOD_US / 2 - 0.001}u {PERIOD_US}u)",
              "",
              "* input level, VDD - 0.4 V at end 0 and VDD - 5 mV at end 1",
              "VEND end 0 dc 0",
              f"BCM cm 0 v = {vdd - LOW_DROP:.6g} + {LOW_DROP - HIGH_DROP:.6g}*v(end)",
              "VPROBE probe 0 dc 0",
              "",
              "* Step each input difference by charging a capacitor in a 50 ns window after each",
              "* rising edge, down after a high decision and up after a low one, by a step that",
              "* halves with every decision.",
              f"VWINDOW window 0 pulse(0 1 {PERIOD_US + 0.01}u 1n 1n {SEARCH_WINDOW_NS - 1}n {PERIOD_US}u)",
              f"VSCALE scale 0 pwl({' '.join(scale_points)})",
              ""]
    for i in members:
        lines += ["", f"* comparator {i}",
                  f"CD{i} d{i} 0 {SEARCH_CAPACITANCE:g} ; {drive * 1e9:g} nA for {SEARCH_WINDOW_NS} ns "
                  "make the first step",
                  f"RD{i} d{i} 0 1t ; holds the node at DC, 1 s with the capacitor",
                  f"BD{i} 0 d{i} i = {drive:.9g}*v(window)*v(scale)*(v(cmp{i}) > {vdd / 2:g} ? -1 : 1)",
                  f"VSTART{i} start{i} 0 dc 0",
                  f"BP{i} inp{i} 0 v = v(cm) + 0.5*(v(start{i}) + v(d{i}) + v(probe))",
                  f"BN{i} inn{i} 0 v = v(cm) - 0.5*(v(start{i}) + v(d{i}) + v(probe))",
                  f"XPRE{i} vdd 0 inp{i} inn{i} prep{i} pren{i} vbn calen preamp",
                  f"RCLK{i} clk_s clk{i} 1k",
                  f"XLATCH{i} vdd 0 prep{i} pren{i} clk{i} calen cmp{i} latch",
                  f"CCMP{i} cmp{i} 0 5f ; logic input",
                  f"CWPREP{i} prep{i} 0 5f ; wire load as in dabim",
                  f"CWPREN{i} pren{i} 0 5f ; wire load as in dabim"]

    # start each search at the preamplifier's zero crossing
    outputs = [f"v(prep{i},pren{i})[{point}]" for point in range(4) for i in members]
    below, above = (0, 1) if SEARCH_END == "low" else (2, 3)
    starts = []
    for i in members:
        out = f"v(prep{i},pren{i})"
        span = f"({out}[{above}] - {out}[{below}])"
        starts += [f"let centre{i} = {-GAIN_PROBE:g} - {out}[{below}]*{2 * GAIN_PROBE:g}/{span}",
                   f"alter vstart{i} dc=$&centre{i}"]
    record = [f"v(cmp{i})" for i in members] + [f"v(d{i})" for i in members]
    lines += ["",
              ".control",
              "set num_threads=1",
              "",
              "* take the preamplifier outputs at -1 mV and +1 mV at both ends, latch in reset",
              f"dc vprobe {-GAIN_PROBE:g} {GAIN_PROBE:g} {2 * GAIN_PROBE:g} vend 0 1 1",
              "let points = length(v(probe))",
              f"print points > preamp{tag}.txt",
              *printed(outputs, f"preamp{tag}.txt"),
              "",
              f"* search the {SEARCH_END} end from each preamplifier's offset",
              f"alter vend dc={1 if SEARCH_END == 'high' else 0}",
              *starts,
              *printed([f"centre{i}" for i in members], f"start{tag}.txt"),
              f"save {' '.join(record)}",
              *[f"* {line}" for line in VNTOL_REASON],
              f"option vntol={VNTOL}",
              f"tran 1n {schedule['end']:.3f}u 0 40n",
              f"wrdata search{tag}.txt {' '.join(record)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", record


def preamp_figures(folder, members=None, tag=""):
    """Each preamplifier's gain and offset at both ends, from its outputs at -1 mV and +1 mV.

    The sweep runs the probe inside the end, so points 0 and 1 are the low end and 2 and 3
    the high end.
    """
    members = ALL_COMPARATORS if members is None else members
    names = [f"v(prep{i},pren{i})[{point}]" for point in range(4) for i in members]
    found = read_figures(folder / f"preamp{tag}.txt", ["points"] + names)
    if found["points"] != 4:
        raise SystemExit(f"comparators: the preamplifier sweep made {found['points']:g} points, not 4")
    figures = {}
    for end, first in (("low", 0), ("high", 2)):
        below = np.array([found[f"v(prep{i},pren{i})[{first}]"] for i in members])
        above = np.array([found[f"v(prep{i},pren{i})[{first + 1}]"] for i in members])
        figures[end] = preamp_offsets(-GAIN_PROBE, below, GAIN_PROBE, above)
    return figures


def preamp_offsets(v_below, out_below, v_above, out_above):
    """Gain and input offset (the input where the output crosses zero) from two points of each stage."""
    out_below = finite_values(out_below, 1, "preamplifier outputs")
    out_above = finite_values(out_above, len(out_below), "preamplifier outputs")
    if len(out_above) != len(out_below) or not v_above > v_below:
        raise SystemExit("preamplifier: the two points do not match")
    gain = (out_above - out_below) / (v_above - v_below)
    if not np.all(gain > 0):
        raise SystemExit(f"preamplifier: a gain of {gain.min():.3g} is not positive")
    return gain, v_below - out_below / gain


def search_offsets(folder, record, vhigh, members=None, tag=""):
    """Each comparator's flip point from its start and decisions, checked against its integrator."""
    schedule = search_schedule()
    members = ALL_COMPARATORS if members is None else members
    starts = read_figures(folder / f"start{tag}.txt", [f"centre{i}" for i in members])
    time, values = read_record(folder / f"search{tag}.txt", record)
    if time[-1] < schedule["read"] * 1e-6:
        raise SystemExit(f"comparators: the transient stopped at {time[-1] * 1e6:.3f} us, "
                         f"before the search ended at {schedule['read']:g} us")
    last_step = SEARCH_FIRST_STEP / 2 ** (SEARCH_DECISIONS - 1)
    found = []
    for i in members:
        samples = np.array(schedule["samples"]) * 1e-6
        decisions = logic_levels(time, values[f"v(cmp{i})"], samples, vhigh, f"comparator {i}")
        start = starts[f"centre{i}"]
        result = search_result(decisions, SEARCH_FIRST_STEP, start)
        simulated = start + float(np.interp(schedule["read"] * 1e-6, time, values[f"v(d{i})"]))
        if abs(simulated - result) > 0.1 * last_step:
            raise SystemExit(f"comparator {i}: the input reached {simulated * 1e3:.5f} mV "
                             f"where its decisions lead to {result * 1e3:.5f} mV")
        found.append(result)
    return np.array(found)


def latch_referred(offset, preamp_offset, gain, other_preamp_offset, other_gain):
    """Comparator offsets at the other end, from the latch's share measured at one end.

    The latch's own offset, kickback into the preamplifier's outputs included, appears at
    the latch input as gain times the comparator's offset less the preamplifier's.
    """
    arrays = [finite_values(a, 1, "offsets and gains") for a in
              (offset, preamp_offset, gain, other_preamp_offset, other_gain)]
    if len({len(a) for a in arrays}) != 1:
        raise SystemExit("latch share: offsets and gains of unequal counts")
    offset, preamp_offset, gain, other_preamp_offset, other_gain = arrays
    if not (np.all(gain > 0) and np.all(other_gain > 0)):
        raise SystemExit("latch share: a gain is not positive")
    return other_preamp_offset + (offset - preamp_offset) * gain / other_gain


def resistance_kohm(drop_low, current_low, drop_high, current_high):
    """Resistance between two points of a load's drop against its current, in kOhm."""
    for value in (drop_low, current_low, drop_high, current_high):
        if not math.isfinite(value):
            raise SystemExit("load: a drop or current is missing")
    if not (drop_low > drop_high and current_low > current_high):
        raise SystemExit(f"load: {drop_low} V at {current_low} A and {drop_high} V at {current_high} A "
                         "do not rise together")
    return float((drop_low - drop_high) / (current_low - current_high) / 1e3)


def source_figures(corner, netlist):
    """Mean cell current and spread, stack ratios and spreads, output conductance, and VBN."""
    folder = corner.folder
    text, cells, stacks = currents_deck(corner, netlist)
    run_deck(corner, text, "currents", ["array.txt", "currents.txt"])

    # compare the stacks with the cells
    currents = read_figures(folder / "currents.txt", cells + stacks)
    cell = np.array([currents[name] for name in cells])
    figures = {"cell_current_na": float(cell.mean() * 1e9),
               "cell_spread_pct": relative_spread_pct(cell, "unit cells")}
    for k in STACK_HEIGHTS:
        stack = np.array([currents[f"i(vk{k}_{n})[0]"] for n in range(1, STACKS_EACH + 1)])
        figures[f"stack_ratio_{k}"] = ratio_of_means(stack, cell, f"stacks of {k}")
        figures[f"stack_spread_{k}"] = relative_spread_pct(stack, f"stacks of {k}")

    # read the array at both ends
    array = read_figures(folder / "array.txt", ["steps", "array_low", "array_high", "vbn"])
    if array["steps"] != 3:
        raise SystemExit(f"currents: the sweep made {array['steps']:g} steps, not 3")
    figures["output_conductance_ppm_v"] = conductance_ppm_per_volt(
        corner.vdd - LOW_DROP, array["array_low"], corner.vdd - HIGH_DROP, array["array_high"])
    return figures, array["vbn"]


NODE_NAMES = [f"{name}_{end}{unit}" for end in ("low", "high")
              for name, unit in (("drop", ""), ("load", ""), ("tau", "_ns"), ("gain", ""), ("noise", "_uv"))]


def node_results(node):
    """Load resistance, the larger time constant and the noise from the node deck's figures."""
    for end, drop in (("low", LOW_DROP), ("high", HIGH_DROP)):
        if abs(node[f"drop_{end}"] - drop) > 1e-4:
            raise SystemExit(f"node: the {end} end sat {node[f'drop_{end}']:.4f} V below VDD, not {drop} V")
    for name in ("tau_low_ns", "tau_high_ns", "noise_low_uv", "noise_high_uv"):
        if not node[name] > 0:
            raise SystemExit(f"node: {name} is {node[name]:g}")
    return {"load_kohm": resistance_kohm(node["drop_low"], node["load_low"], node["drop_high"], node["load_high"]),
            "node_tau_ns": max(node["tau_low_ns"], node["tau_high_ns"]),
            "noise_low_uv": node["noise_low_uv"],
            "noise_high_uv": node["noise_high_uv"]}


def node_figures(corner, netlist):
    """Load resistance, node time constant and decision noise."""
    run_deck(corner, node_deck(corner, netlist), "node", ["node.txt"])
    node = read_figures(corner.folder / "node.txt", NODE_NAMES)
    print("model_blocks: node " + ", ".join(f"{name} {value:.4g}" for name, value in node.items()), file=sys.stderr)
    return node_results(node)


def comparator_figures(corner, netlist, vbn):
    """Mean and spread of the comparator offset and the preamplifier gain at both ends."""
    folder = corner.folder
    gains = {"low": [], "high": []}
    offsets = {"low": [], "high": []}
    searched = []
    for index, members in enumerate(comparator_groups()):
        tag = str(index + 1)
        name = f"comparators{tag}"
        text, record = comparator_deck(corner, netlist, vbn, members, tag, group_header(corner, index))
        results = [f"preamp{tag}.txt", f"start{tag}.txt", f"search{tag}.txt"]
        try:
            run_deck(corner, text, name, results)
        except (StepTooSmall, SystemExit) as stop:
            if "Timestep too small" not in (folder / f"{name}.log").read_text(errors="replace"):
                raise

            # Rerun at the comparator bench's tolerance, which takes about 1.7 times as long. At the
            # default tolerance the flip points came out the same to the last step.
            print(f"model_blocks: {stop}; running again at reltol 1e-4", file=sys.stderr)
            try:
                run_deck(corner, text.replace(".control", ".options reltol=1e-4\n.control", 1), f"{name}_fine",
                         results)
            except StepTooSmall as again:
                raise SystemExit(str(again)) from None

        # gather each deck's comparators in order
        preamp = preamp_figures(folder, members, tag)
        for end in ("low", "high"):
            gains[end].append(preamp[end][0])
            offsets[end].append(preamp[end][1])
        searched.append(search_offsets(folder, record, corner.vdd, members, tag))
    preamp = {end: (np.concatenate(gains[end]), np.concatenate(offsets[end])) for end in ("low", "high")}
    return offset_results(preamp, np.concatenate(searched))


def offset_results(preamp, searched):
    """Mean and spread of the offsets at both ends, in mV, and the mean gains.

    preamp holds each end's gains and offsets, searched the comparators' flip points at
    the searched end.
    """
    # refer the latch's share to the other end
    other = "low" if SEARCH_END == "high" else "high"
    found = {SEARCH_END: searched,
             other: latch_referred(searched, preamp[SEARCH_END][1], preamp[SEARCH_END][0],
                                   preamp[other][1], preamp[other][0])}

    figures = {}
    for end in ("low", "high"):
        mean, sigma = mean_and_sigma(found[end] * 1e3, COMPARATORS, f"offsets at the {end} end")
        figures[f"offset_{end}_mv"] = mean
        figures[f"offset_sigma_{end}_mv"] = sigma
        figures[f"gain_{end}"], _ = mean_and_sigma(preamp[end][0], COMPARATORS, f"gains at the {end} end")
    return figures


def measure(corner):
    """Block figures at the run's corner, supply, temperature, seed and range."""
    print(f"model_blocks: {corner.name}, {corner.full_scale_ua:g} uA, seed {corner.seed or 'none'}",
          file=sys.stderr)
    # drop the array's shorted dummies
    netlist = corner.folder / "netlist.spice"
    netlist_without_dummies(corner.netlist, netlist)

    # run the three decks, VBN from the first
    figures, vbn = source_figures(corner, netlist)
    figures.update(node_figures(corner, netlist))
    figures.update(comparator_figures(corner, netlist, vbn))
    return {key: figures[key] for key in KEYS}


def main():
    corner = corner_from_env()
    figures = measure(corner)
    for key in KEYS:
        print(f"{key} = {figures[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
