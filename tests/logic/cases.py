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
    run = algorithm.startup(comparator, first=case.first)
    return run, algorithm.map_all(run.weights)


def saturated_searches(run):
    """Searches that kept every trial or none."""
    return [(source, polarity) for source, polarity, _, kept in run.searches
            if kept in (0, (1 << source) - 1)]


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

    setup = [case.first_range, algorithm.startup_cycles(case.first), len(runs[0][0].trace),
             offset(case, 0), offset(case, 1), case.restart_delay]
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
    return (f"{case.about}; offsets {offset(case, 0)} and {offset(case, 1)} steps, "
            f"{saturated} saturated searches, weight 12 at {top[0]} and {top[1]} eighths")
