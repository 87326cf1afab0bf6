"""Self-measurement and pre-correction algorithm"""

from dataclasses import dataclass, field
from numbers import Integral

SOURCES = 13
WEIGHT_BITS = 13
FRACTION_BITS = 3
WEIGHT_MAX = (1 << WEIGHT_BITS) - 1
CODE_MAX = 255
MIDSCALE_CODE = 128
FIRST_MEASURED = 5

# Nominal weights in eighths of u, sources 0 to 12
NOMINAL = (4, 5, 9, 15, 27, 32, 64, 128, 224, 448, 864, 1696, 3360)

SETTLE_CYCLES = 16
STEP_CYCLES = 8
END_STEPS = 3

# The search keeps the largest sum below each source, so each result is low by the residue of its
# last trial, 1.7 eighths of u on average with these sources. Three added to the sum of both
# polarities put back 1.5 of them.
RESIDUE_CORRECTION = 3

# Search polarities
SOURCE_ON_OP = 0
SOURCE_ON_ON = 1


def is_integer(value):
    return isinstance(value, Integral) and not isinstance(value, bool)


def check_weights(weights):
    """Return the weights as a list after checking their count and range."""
    weights = list(weights)
    if len(weights) != SOURCES:
        raise ValueError(f"expected {SOURCES} weights, got {len(weights)}")
    for index, weight in enumerate(weights):
        if not is_integer(weight):
            raise ValueError(f"weight {index} is not an integer: {weight!r}")
        if not 0 <= weight <= WEIGHT_MAX:
            raise ValueError(f"weight {index} out of range: {weight}")
    return [int(weight) for weight in weights]


def check_first(first):
    if not is_integer(first) or not 1 <= first < SOURCES:
        raise ValueError(f"first measured source must lie in 1 to {SOURCES - 1}: {first!r}")
    return first


def startup_cycles(first=FIRST_MEASURED):
    """Cycles from the synchronised reset release to READY."""
    check_first(first)
    searches = 2 * sum(range(first, SOURCES))
    return SETTLE_CYCLES + searches + END_STEPS * STEP_CYCLES


def trial_word(source, polarity, sum_word):
    """Switch words (DP, DN) with source on one output and sum_word on the other."""
    source_word = 1 << source
    if polarity == SOURCE_ON_OP:
        return source_word, sum_word
    return sum_word, source_word


def search(source, polarity, weights, comparator, trace=None):
    """Measure one source against the sum of its smaller sources.

    comparator(dp, dn) returns CMP for a switch word, 1 when OP carries the
    smaller current. Returns the sum of the kept weights and the kept mask.
    Each trial's switch words are appended to trace, one a cycle.
    """
    weights = check_weights(weights)
    if not is_integer(source) or not 1 <= source < SOURCES:
        raise ValueError(f"source out of range: {source!r}")
    source = int(source)
    if polarity not in (SOURCE_ON_OP, SOURCE_ON_ON):
        raise ValueError(f"polarity must be 0 or 1: {polarity!r}")

    kept = 0
    result = 0
    for trial in range(source - 1, -1, -1):
        dp, dn = trial_word(source, polarity, kept | (1 << trial))
        if trace is not None:
            trace.append((dp, dn))
        decision = comparator(dp, dn)
        if isinstance(decision, bool):
            decision = int(decision)
        if decision not in (0, 1):
            raise ValueError(f"comparator returned {decision!r} for DP={dp:#x} DN={dn:#x}")

        # Keep the trial while the sum side carries the smaller current
        keep = decision == 1 if polarity == SOURCE_ON_ON else decision == 0
        if keep:
            kept |= 1 << trial
            result += weights[trial]
    return result, kept


def average(result_a, result_b):
    """Mean of the two polarities with the residue correction, ties to even, clipped to the weight range."""
    total = result_a + result_b + RESIDUE_CORRECTION
    half = total >> 1
    if total & 1 and half & 1:
        half += 1
    return min(half, WEIGHT_MAX)


@dataclass
class Startup:
    weights: list
    searches: list = field(default_factory=list)
    trace: list = field(default_factory=list)


def startup(comparator, nominal=NOMINAL, first=FIRST_MEASURED):
    """Start-up measurement with its searches and switch words.

    Sources below first keep their nominal weights. Each later source is
    searched with itself on OP, then on ON, using the weights stored so far.
    searches holds (source, polarity, result, kept) of every search.
    """
    weights = check_weights(nominal)
    check_first(first)
    run = Startup(weights)
    for source in range(first, SOURCES):
        results = []
        for polarity in (SOURCE_ON_OP, SOURCE_ON_ON):
            result, kept = search(source, polarity, weights, comparator, run.trace)
            run.searches.append((source, polarity, result, kept))
            results.append(result)
        weights[source] = average(*results)
    return run


def self_measure(comparator, nominal=NOMINAL, first=FIRST_MEASURED):
    """Weights after start-up, in eighths of u."""
    return startup(comparator, nominal, first).weights


def sign_add_subtract(residue, steps):
    """Successive-approximation map from the largest step down.

    Returns the signs (1 for OP, 0 for ON, in the order of steps) and the
    final residue. Works on integers and on floats.
    """
    signs = []
    for step in steps:
        if residue >= 0:
            signs.append(1)
            residue -= step
        else:
            signs.append(0)
            residue += step
    return signs, residue


def map_code(code, weights):
    """Switch words (DP, DN) of one code.

    The residue starts at (2X - 255) W and steps by 255 w_j, which is the
    single-ended form scaled by 255 W, so no divider is needed.
    """
    weights = check_weights(weights)
    if not is_integer(code) or not 0 <= code <= CODE_MAX:
        raise ValueError(f"code out of range: {code!r}")

    residue = (2 * int(code) - CODE_MAX) * sum(weights)
    steps = [CODE_MAX * weights[j] for j in range(SOURCES - 1, -1, -1)]
    signs, _ = sign_add_subtract(residue, steps)

    dp = 0
    for sign, j in zip(signs, range(SOURCES - 1, -1, -1)):
        dp |= sign << j
    dn = dp ^ ((1 << SOURCES) - 1)
    return dp, dn


def map_all(weights):
    """Switch words of every code."""
    return [map_code(code, weights) for code in range(CODE_MAX + 1)]


@dataclass(frozen=True)
class Cycle:
    dp: int
    dn: int
    calen: int
    fast: int
    ready: int


def startup_sequence(run, first=FIRST_MEASURED):
    """Outputs of every cycle from the synchronised reset release up to READY.

    Every source is off while the bias settles. The mid-scale word of the
    stored weights follows the last search word on the next cycle and holds
    through the three end steps, so no cycle after the searches turns every
    source off.
    """
    searches = 2 * sum(range(check_first(first), SOURCES))
    if len(run.trace) != searches:
        raise ValueError(f"expected {searches} search words, got {len(run.trace)}")

    sequence = [Cycle(0, 0, 1, 1, 0)] * SETTLE_CYCLES
    sequence += [Cycle(dp, dn, 1, 1, 0) for dp, dn in run.trace]

    # End steps: mid-scale, outputs connected, filter in, then READY
    dp, dn = map_code(MIDSCALE_CODE, run.weights)
    for step in range(END_STEPS):
        sequence += [Cycle(dp, dn, int(step < 1), int(step < 2), 0)] * STEP_CYCLES
    sequence.append(Cycle(dp, dn, 0, 0, 1))
    return sequence


def current_comparator(currents, offset):
    """Comparator on source currents with an input offset.

    CMP = 1 when I(OP) + offset < I(ON). With integer currents the decision
    has no rounding, so two implementations agree exactly.
    """
    currents = list(currents)
    if len(currents) != SOURCES:
        raise ValueError(f"expected {SOURCES} currents, got {len(currents)}")

    def compare(dp, dn):
        if dp & dn:
            raise ValueError(f"source on both outputs: DP={dp:#x} DN={dn:#x}")
        op = sum(current for j, current in enumerate(currents) if dp >> j & 1)
        on = sum(current for j, current in enumerate(currents) if dn >> j & 1)
        return 1 if op + offset < on else 0

    return compare
