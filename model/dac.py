"""Behavioural model of the DAC"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import algorithm  # noqa: E402
from benches.measure import inl_dnl  # noqa: E402

SOURCES = algorithm.SOURCES
CODES = algorithm.CODE_MAX + 1

# Sources as drawn: whole cells from source 5 up, stacks of the cell's source device below
SOURCE_CELLS = (0, 0, 0, 0, 0, 1, 2, 4, 7, 14, 27, 53, 105)
SOURCE_STACKS = ((8,), (6,), (7, 7), (3, 7), (2, 3), (), (), (), (), (), (), (), ())
STACK_HEIGHTS = (2, 3, 6, 7, 8)

# A new switch word lands on a rising clock edge and the latch decides at the falling one
SETTLE_NS = 495.0
OUTPUT_VOLTS = 0.7
LOW_END_VOLTS = 0.4
HIGH_END_VOLTS = 0.005


@dataclass
class Blocks:
    """Parameters from the block runs at one corner and range."""
    vdd: float
    full_scale_ua: float
    cell_current_na: float
    cell_spread_pct: float
    stack_ratio: dict
    stack_spread_pct: dict
    output_conductance_ppm_v: float
    load_kohm: float
    node_tau_ns: float
    offset_mv: tuple
    offset_sigma_mv: tuple
    noise_uv: tuple

    @classmethod
    def from_figures(cls, figures, vdd, full_scale_ua):
        """Build from the block runs' printed figures; fail on any that is missing or not finite."""
        def take(name):
            if name not in figures:
                raise ValueError(f"block figure {name} is missing")
            value = float(figures[name])
            if not math.isfinite(value):
                raise ValueError(f"block figure {name} is not finite: {value}")
            return value

        return cls(
            vdd=vdd,
            full_scale_ua=full_scale_ua,
            cell_current_na=take("cell_current_na"),
            cell_spread_pct=take("cell_spread_pct"),
            stack_ratio={k: take(f"stack_ratio_{k}") for k in STACK_HEIGHTS},
            stack_spread_pct={k: take(f"stack_spread_{k}") for k in STACK_HEIGHTS},
            output_conductance_ppm_v=take("output_conductance_ppm_v"),
            load_kohm=take("load_kohm"),
            node_tau_ns=take("node_tau_ns"),
            offset_mv=(take("offset_low_mv"), take("offset_high_mv")),
            offset_sigma_mv=(take("offset_sigma_low_mv"), take("offset_sigma_high_mv")),
            noise_uv=(take("noise_low_uv"), take("noise_high_uv")),
        )


def nominal_currents(blocks):
    """Source currents of an instance without mismatch, in amperes."""
    cell = blocks.cell_current_na * 1e-9
    return np.array([cell * (SOURCE_CELLS[j] + sum(blocks.stack_ratio[k] for k in SOURCE_STACKS[j]))
                     for j in range(SOURCES)])


def draw_currents(blocks, rng, instances):
    """Source currents of many instances, one row an instance; each cell and stack is its own draw."""
    cell = blocks.cell_current_na * 1e-9
    spread = blocks.cell_spread_pct / 100.0
    currents = np.zeros((instances, SOURCES))
    for j in range(SOURCES):
        if SOURCE_CELLS[j]:
            cells = cell * (1.0 + spread * rng.standard_normal((instances, SOURCE_CELLS[j])))
            currents[:, j] += cells.sum(axis=1)
        for k in SOURCE_STACKS[j]:
            stack = cell * blocks.stack_ratio[k]
            currents[:, j] += stack * (1.0 + blocks.stack_spread_pct[k] / 100.0 * rng.standard_normal(instances))
    return currents


def interpolate_ends(low, high, below_vdd):
    """A figure known at both ends of the input range, taken linearly between them."""
    share = (LOW_END_VOLTS - below_vdd) / (LOW_END_VOLTS - HIGH_END_VOLTS)
    share = min(max(share, 0.0), 1.0)
    return low + (high - low) * share


class NodeComparator:
    """Resistor pair, node settling, output conductance, offset and noise of one instance.

    The call follows algorithm.search: CMP = 1 when OP carries the smaller current, that is
    when V(OP) - V(ON) exceeds the comparator's offset plus its noise.
    """

    def __init__(self, blocks, currents, offset_z, rng=None):
        self.blocks = blocks
        self.currents = np.asarray(currents, dtype=float)
        self.offset_z = offset_z
        self.rng = rng
        self.load = blocks.load_kohm * 1e3
        self.residue = math.exp(-SETTLE_NS / blocks.node_tau_ns)
        self.conductance = blocks.output_conductance_ppm_v * 1e-6
        self.previous = (0.0, 0.0)
        self.decisions = 0

    def side_current(self, word):
        return float(sum(self.currents[j] for j in range(SOURCES) if word >> j & 1))

    def __call__(self, dp, dn):
        if dp & dn:
            raise ValueError(f"source on both outputs: DP={dp:#x} DN={dn:#x}")
        target = (self.side_current(dp), self.side_current(dn))

        # Each node settles from the last word for half a clock cycle
        seen = [new + (old - new) * self.residue for new, old in zip(target, self.previous)]
        self.previous = target

        # Sources run at the node's voltage here and at the TIA's in operation
        below = [self.load * current for current in seen]
        seen = [current * (1.0 + self.conductance * (self.blocks.vdd - drop - OUTPUT_VOLTS))
                for current, drop in zip(seen, below)]
        below = [self.load * current for current in seen]
        difference = below[1] - below[0]

        middle = 0.5 * (below[0] + below[1])
        low, high = self.blocks.offset_mv
        sigma_low, sigma_high = self.blocks.offset_sigma_mv
        offset = 1e-3 * (interpolate_ends(low, high, middle)
                         + self.offset_z * interpolate_ends(sigma_low, sigma_high, middle))
        if self.rng is not None:
            offset += 1e-6 * interpolate_ends(*self.blocks.noise_uv, middle) * self.rng.standard_normal()
        self.decisions += 1
        return 1 if difference > offset else 0


def switch_words(weights):
    """DP of every code by the sign, add and subtract map, as algorithm.map_code, all codes at once."""
    weights = algorithm.check_weights(weights)
    codes = np.arange(CODES, dtype=np.int64)
    residue = (2 * codes - algorithm.CODE_MAX) * sum(weights)
    dp = np.zeros(CODES, dtype=np.int64)
    for j in range(SOURCES - 1, -1, -1):
        sign = residue >= 0
        dp |= sign.astype(np.int64) << j
        residue = np.where(sign, residue - algorithm.CODE_MAX * weights[j], residue + algorithm.CODE_MAX * weights[j])
    return dp


def transfer(currents, weights):
    """Current into IOUTP at every code."""
    dp = switch_words(weights)
    bits = (dp[:, None] >> np.arange(SOURCES)) & 1
    return bits @ np.asarray(currents, dtype=float)


def saturated(searches):
    """Searches that kept every trial or none."""
    return sum(1 for source, _, _, kept in searches if kept in (0, (1 << source) - 1))


@dataclass
class Instance:
    weights: list
    inl: float
    dnl: float
    saturated: int


def run_instance(blocks, currents, offset_z, rng=None, first=algorithm.FIRST_MEASURED):
    """Start-up of one instance, then its transfer curve; INL and DNL in LSB."""
    comparator = NodeComparator(blocks, currents, offset_z, rng)
    run = algorithm.startup(comparator, first=first)
    inl, dnl = inl_dnl(transfer(currents, run.weights))
    return Instance(run.weights, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))), saturated(run.searches))


def population(blocks, instances, seed, first=algorithm.FIRST_MEASURED):
    """INL, DNL and saturated searches of many instances with one fixed seed."""
    rng = np.random.default_rng(seed)
    currents = draw_currents(blocks, rng, instances)
    offsets = rng.standard_normal(instances)
    results = [run_instance(blocks, currents[i], offsets[i], rng, first) for i in range(instances)]
    return (np.array([r.inl for r in results]), np.array([r.dnl for r in results]),
            np.array([r.saturated for r in results]))


def plain_binary(blocks, instances, seed, bits=8):
    """INL and DNL of the same cells as a plain binary array, 1 to 128 cells, without correction."""
    rng = np.random.default_rng(seed)
    spread = blocks.cell_spread_pct / 100.0
    weights = [np.sum(1.0 + spread * rng.standard_normal((instances, 1 << b)), axis=1) for b in range(bits)]
    weights = np.column_stack(weights)
    codes = np.arange(1 << bits)
    bits_of_code = (codes[:, None] >> np.arange(bits)) & 1
    inl = np.zeros(instances)
    dnl = np.zeros(instances)
    for i in range(instances):
        curve_inl, curve_dnl = inl_dnl(bits_of_code @ weights[i])
        inl[i] = np.max(np.abs(curve_inl))
        dnl[i] = np.max(np.abs(curve_dnl))
    return inl, dnl


def figures(inl, dnl):
    """Yield at 1 LSB and 0.5 LSB in percent, and 99th percentiles of INL and DNL."""
    inl = np.asarray(inl, dtype=float)
    dnl = np.asarray(dnl, dtype=float)
    if inl.size == 0 or inl.shape != dnl.shape or not (np.all(np.isfinite(inl)) and np.all(np.isfinite(dnl))):
        raise ValueError("INL and DNL must be equal, non-empty lists of finite values")
    return {
        "yield_pct": 100.0 * np.mean(inl <= 1.0),
        "yield_half_lsb_pct": 100.0 * np.mean(inl <= 0.5),
        "inl_p99_lsb": float(np.percentile(inl, 99)),
        "dnl_p99_lsb": float(np.percentile(dnl, 99)),
    }


def offset_from_decisions(currents, trace, decisions):
    """Comparator offset current that best repeats recorded decisions, and the decisions it misses.

    Decision i is CMP = 1 when the current on ON exceeds that on OP by more than the offset,
    for the switch words trace[i]. Of the offsets with the fewest misses, the middle one is taken.
    """
    currents = np.asarray(currents, dtype=float)
    decisions = np.asarray(decisions)
    if len(trace) != len(decisions) or len(trace) == 0:
        raise ValueError(f"{len(trace)} switch words against {len(decisions)} decisions")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a decision is neither 0 nor 1")
    if currents.shape != (SOURCES,) or not np.all(np.isfinite(currents)):
        raise ValueError("expected one finite current a source")

    bits = np.arange(SOURCES)
    dp = np.array([word[0] for word in trace])
    dn = np.array([word[1] for word in trace])
    difference = ((dn[:, None] >> bits) & 1) @ currents - ((dp[:, None] >> bits) & 1) @ currents

    # offsets between neighbouring differences, and beyond both ends
    ordered = np.sort(difference)
    gap = max(float(np.ptp(ordered)), 1e-12)
    candidates = np.concatenate([[ordered[0] - gap], (ordered[1:] + ordered[:-1]) / 2, [ordered[-1] + gap]])
    above = difference[None, :] > candidates[:, None]
    misses = np.sum(above != (decisions[None, :] == 1), axis=1)
    best = np.flatnonzero(misses == misses.min())
    return float(candidates[best[len(best) // 2]]), int(misses.min())
