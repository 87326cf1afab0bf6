"""Logic bench cases"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import algorithm

# Source sizes in u, sources 0 to 12
SIZES = (0.52, 0.77, 1.24, 2.11, 3.74, 4, 8, 16, 28, 56, 108, 212, 420)

# Current steps per u, so that every sum is an exact integer
STEPS_PER_U = 1024

# Full scale of the 40 uA range against the 10 uA range
RANGE_SCALE = (1, 4)

# Longest start-up, with J0 at 1, and its READY cycle
SCHEDULE_MAX = algorithm.startup_cycles(1) + 1

# Nominal weights a few eighths below the limit, so that with J0 at 12 every sum and residue is at its widest
NEAR_LIMIT = tuple(algorithm.WEIGHT_MAX - (37 * j) % 64 for j in range(algorithm.SOURCES))

# Event trial, halfway down the search of source 9 on ON
EVENT = (9, algorithm.SOURCE_ON_ON, 4)
EVENT_SCENARIOS = ("reset_in_search", "range_in_search")


@dataclass(frozen=True)
class Case:
    name: str
    about: str
    seed: int
    spread: float
    offset_lsb: tuple
    first_range: int = 0
    first: int = algorithm.FIRST_MEASURED
    oversize: bool = False
    saturates: bool = False
    clips: bool = False
    restart_delay: int = 60
    scenario: str = "ranges"
    nominal: tuple = algorithm.NOMINAL


CASES = (
    Case("typical", "3 % source error, offset within the redundancy",
         seed=1, spread=0.03, offset_lsb=(0.4, -0.5)),
    Case("high_first", "start in the 40 uA range, 5 % source error",
         seed=2, spread=0.05, offset_lsb=(-0.3, 0.6), first_range=1),
    Case("saturated", "offset beyond the spare redundancy of the lower sources",
         seed=3, spread=0.03, offset_lsb=(2.5, -3.0), saturates=True),
    Case("full_size", "largest weights the table gives: no redundancy above J0, so every search saturates",
         seed=4, spread=0.01, offset_lsb=(0.2, -0.2), first_range=1, oversize=True),
    Case("first_six", "measurement from source 6 on",
         seed=5, spread=0.03, offset_lsb=(0.5, -0.2), first=6, restart_delay=90),
    Case("reset_in_search", "reset in the middle of the search of source 9, then a full start-up",
         seed=7, spread=0.03, offset_lsb=(0.3, -0.4), first_range=1, scenario="reset_in_search"),
    Case("range_in_search", "range change in the middle of the search of source 9",
         seed=8, spread=0.04, offset_lsb=(-0.4, 0.3), scenario="range_in_search"),
    Case("range_in_operation", "range change after READY with a new code on every edge",
         seed=9, spread=0.03, offset_lsb=(0.2, 0.5), scenario="range_in_operation"),
    Case("codes_before_ready", "a new code on every edge from reset on, then the first code after READY",
         seed=10, spread=0.03, offset_lsb=(-0.5, -0.3), first_range=1, scenario="codes_before_ready"),
    Case("weight_select", "WSEL stepped over all 16 values on every cycle, 13 to 15 included",
         seed=11, spread=0.03, offset_lsb=(0.4, 0.2), scenario="weight_select"),
    Case("weight_limit", "J0 at 1 and oversized sources, so every weight doubles and source 12 clips at 8191",
         seed=6, spread=0.005, offset_lsb=(0.005, -0.005), first=1, oversize=True, saturates=True,
         clips=True),
    Case("widest_map", "J0 at 12 and nominal weights near the limit, for the widest sums and residues of the map",
         seed=12, spread=0.01, offset_lsb=(0.2, -0.2), first=12, oversize=True, saturates=True,
         clips=True, restart_delay=30, nominal=NEAR_LIMIT),
)


def currents(case, range_index):
    """Source currents in steps, with a fixed random error."""
    sizes = list(SIZES)
    if case.oversize:
        for j in range(case.first, algorithm.SOURCES):
            sizes[j] = 1.1 * sum(sizes[:j])
    rng = np.random.default_rng([case.seed, range_index])
    errors = rng.normal(0.0, case.spread, algorithm.SOURCES)
    scale = RANGE_SCALE[range_index] * STEPS_PER_U
    return [int(round(size * (1 + error) * scale)) for size, error in zip(sizes, errors)]


def offset(case, range_index):
    """Comparator offset in steps; 1 LSB is the nominal full scale over 255."""
    lsb = sum(SIZES) / algorithm.CODE_MAX
    return int(round(case.offset_lsb[range_index] * lsb * RANGE_SCALE[range_index] * STEPS_PER_U))


def expected(case, range_index):
    """Start-up run and switch words of every code in one range."""
    comparator = algorithm.current_comparator(currents(case, range_index), offset(case, range_index))
    run = algorithm.startup(comparator, nominal=case.nominal, first=case.first)
    return run, algorithm.map_all(run.weights)


def saturated_searches(run):
    """Searches that kept every trial or none."""
    return [(source, polarity) for source, polarity, _, kept in run.searches
            if kept in (0, (1 << source) - 1)]


def event_cycle(case):
    """Start-up cycle of the event trial, counted as in the schedule; -1 if the source is not measured."""
    source, polarity, trial = EVENT
    if source < case.first:
        return -1
    before = sum(2 * earlier for earlier in range(case.first, source)) + polarity * source
    return algorithm.SETTLE_CYCLES + before + source - 1 - trial


def check_event(case, run, cycle):
    """Fail unless the event cycle carries the trial that EVENT names."""
    source, polarity, trial = EVENT
    if cycle < 0:
        raise ValueError(f"case {case.name}: source {source} is not measured from J0 {case.first}")
    sequence = algorithm.startup_sequence(run, case.first)
    dp, dn = sequence[cycle].dp, sequence[cycle].dn
    source_word, sum_word = (dp, dn) if polarity == algorithm.SOURCE_ON_OP else (dn, dp)
    if source_word != 1 << source or sum_word & -sum_word != 1 << trial:
        raise ValueError(f"case {case.name}: cycle {cycle} holds DP {dp:#x} DN {dn:#x}, "
                         f"not the trial {trial} of source {source}")


def nominal_parameter(nominal):
    """Nominal weights as the RTL's 169-bit parameter, source 12 first."""
    value = 0
    for weight in reversed(algorithm.check_weights(nominal)):
        value = value << algorithm.WEIGHT_BITS | weight
    return f"{algorithm.SOURCES * algorithm.WEIGHT_BITS}'h{value:043x}"


def word(dp, dn):
    return f"{dp << 13 | dn:07x}"


def cycle_line(cycle):
    """One start-up cycle as DP, DN, CALEN, FAST and READY in 29 bits."""
    bits = (cycle.dp << 13 | cycle.dn) << 3 | cycle.calen << 2 | cycle.fast << 1 | cycle.ready
    return f"{bits:08x}\n"


def write(case, directory):
    """Write the case files that tb_dabim_ctrl reads; return a progress line."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    runs = [expected(case, range_index) for range_index in (0, 1)]

    # Check that the case still exercises what it is named for
    saturated = sum(len(saturated_searches(run)) for run, _ in runs)
    if case.saturates and saturated == 0:
        raise ValueError(f"case {case.name}: no search saturates")
    clipped = sum(run.weights.count(algorithm.WEIGHT_MAX) for run, _ in runs)
    if case.clips and clipped == 0:
        raise ValueError(f"case {case.name}: no weight reaches the limit")
    event = event_cycle(case)
    if case.scenario in EVENT_SCENARIOS:
        check_event(case, runs[case.first_range][0], event)

    setup = [case.first_range, algorithm.startup_cycles(case.first), len(runs[0][0].trace),
             offset(case, 0), offset(case, 1), case.restart_delay, event, case.seed]
    (directory / "setup.mem").write_text("".join(f"{value & 0xFFFFFFFF:08x}\n" for value in setup))

    lines = []
    for range_index in (0, 1):
        lines += [f"{value & 0xFFFFFFFF:08x}\n" for value in currents(case, range_index)]
    (directory / "currents.mem").write_text("".join(lines))

    lines = []
    for run, _ in runs:
        lines += [f"{weight:04x}\n" for weight in run.weights]
    (directory / "weights.mem").write_text("".join(lines))

    lines = []
    for _, words in runs:
        lines += [word(dp, dn) + "\n" for dp, dn in words]
    (directory / "codes.mem").write_text("".join(lines))

    lines = []
    for run, _ in runs:
        sequence = algorithm.startup_sequence(run, case.first)
        lines += [cycle_line(cycle) for cycle in sequence]
        lines += ["0" * 8 + "\n"] * (SCHEDULE_MAX - len(sequence))
    (directory / "schedule.mem").write_text("".join(lines))

    top = [run.weights[-1] for run, _ in runs]
    totals = [sum(run.weights) for run, _ in runs]
    return (f"{case.about}; offsets {offset(case, 0)} and {offset(case, 1)} steps, "
            f"{saturated} saturated searches, weight 12 at {top[0]} and {top[1]} eighths, "
            f"weight sum {totals[0]} and {totals[1]}")
