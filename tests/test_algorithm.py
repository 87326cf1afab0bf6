"""Tests of the self-measurement and pre-correction algorithm"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import algorithm  # noqa: E402
from model.algorithm import (  # noqa: E402
    SOURCE_ON_ON,
    SOURCE_ON_OP,
    WEIGHT_MAX,
    average,
    current_comparator,
    map_code,
    search,
    self_measure,
    sign_add_subtract,
    startup,
    startup_cycles,
    startup_sequence,
)

# A fixed table for the known answers below, independent of the product's nominal weights
NOMINAL = (4, 6, 10, 17, 30, 32, 64, 128, 224, 448, 864, 1696, 3360)

# Sources 0 to 5, currents ten times the nominal weights of 0 to 4, source 5 at 33
CURRENTS = [40, 60, 100, 170, 300, 330] + [0] * 7


def level(dp, weights):
    return sum(w if dp >> j & 1 else -w for j, w in enumerate(weights))


def test_thesis_example():
    # Eight sources, single-ended, residue starting at the code
    weights = [0.74, 1.31, 2.42, 4.57, 8.78, 17.05, 33.39, 65.78]
    signs, residue = sign_add_subtract(63, weights[::-1])
    output = 63 - residue
    pattern = "".join(str(sign) for sign in signs)
    assert pattern == "10111100"
    assert output == pytest.approx(63.16, abs=1e-9)
    signed = [w if sign else -w for sign, w in zip(signs, weights[::-1])]
    assert sum(signed) == pytest.approx(63.16, abs=1e-9)


def test_search_with_offset():
    # Search A keeps a sum up to 330 + 25, search B one below 330 - 25
    comparator = current_comparator(CURRENTS, 25)
    assert search(5, SOURCE_ON_OP, NOMINAL, comparator) == (34, 0b10001)
    assert search(5, SOURCE_ON_ON, NOMINAL, comparator) == (30, 0b10000)

    # Reverse the offset and the polarities swap their results
    comparator = current_comparator(CURRENTS, -25)
    assert search(5, SOURCE_ON_OP, NOMINAL, comparator) == (30, 0b10000)
    assert search(5, SOURCE_ON_ON, NOMINAL, comparator) == (34, 0b10001)


def test_offset_cancels_in_average():
    # Equal and opposite offsets give the same weight
    weights = [self_measure(current_comparator(CURRENTS, offset), NOMINAL)[5] for offset in (-25, 25)]
    assert weights == [34, 34]

    # Without offset both searches keep 30 against a source of 33, and the correction stores 32
    assert self_measure(current_comparator(CURRENTS, 0), NOMINAL)[5] == 32


def test_saturating_search():
    # An offset larger than the spare redundancy keeps every trial in search A
    comparator = current_comparator(CURRENTS, 1000)
    assert search(5, SOURCE_ON_OP, NOMINAL, comparator) == (67, 0b11111)
    assert search(5, SOURCE_ON_ON, NOMINAL, comparator) == (0, 0)
    run = startup(comparator, NOMINAL)
    assert run.searches[:2] == [(5, SOURCE_ON_OP, 67, 0b11111), (5, SOURCE_ON_ON, 0, 0)]
    assert run.weights[5] == 35


def test_search_timing():
    comparator = current_comparator([1] * 13, 0)
    run = startup(comparator, NOMINAL)
    assert len(run.trace) == 2 * sum(range(5, 13))
    assert startup_cycles() == 176
    assert startup_cycles(6) == 166
    # First trial of the first search: source 5 on OP, source 4 on ON
    assert run.trace[0] == (1 << 5, 1 << 4)
    for dp, dn in run.trace:
        assert dp & dn == 0


def test_startup_goes_straight_to_midscale():
    comparator = current_comparator([1] * 13, 0)
    run = startup(comparator, NOMINAL)
    sequence = startup_sequence(run)
    assert len(sequence) == startup_cycles() + 1
    assert [cycle.ready for cycle in sequence].index(1) == startup_cycles()

    # Every source off only while the bias settles
    settle = algorithm.SETTLE_CYCLES
    assert all(cycle.dp == cycle.dn == 0 for cycle in sequence[:settle])
    assert all(cycle.dp | cycle.dn for cycle in sequence[settle:])

    # Mid-scale on the cycle after the last search word
    search_end = settle + len(run.trace)
    assert (sequence[search_end - 1].dp, sequence[search_end - 1].dn) == run.trace[-1]
    midscale = map_code(algorithm.MIDSCALE_CODE, run.weights)
    assert all((cycle.dp, cycle.dn) == midscale for cycle in sequence[search_end:])

    # CALEN, then FAST fall a step apart
    calen = [cycle.calen for cycle in sequence].index(0)
    fast = [cycle.fast for cycle in sequence].index(0)
    assert (calen - search_end, fast - search_end) == (8, 16)


def test_startup_sequence_rejects_a_short_trace():
    run = startup(current_comparator([1] * 13, 0), NOMINAL)
    run.trace.pop()
    with pytest.raises(ValueError):
        startup_sequence(run)
    with pytest.raises(ValueError):
        startup_sequence(startup(current_comparator([1] * 13, 0), NOMINAL), first=6)


def test_average_rounding():
    # The mean plus 1.5 eighths, ties to even
    assert average(33, 30) == 33
    assert average(31, 30) == 32
    assert average(32, 30) == 32
    assert average(34, 30) == 34
    assert average(30, 34) == 34
    assert average(0, 0) == 2
    assert average(8000, 9000) == WEIGHT_MAX
    assert average(WEIGHT_MAX, WEIGHT_MAX - 3) == WEIGHT_MAX


def test_weights_clip_without_redundancy():
    # Each upper source above the sum below it: every trial is kept
    currents = [4, 6, 10, 17, 30]
    for _ in range(5, 13):
        currents.append(sum(currents) * 11 // 10)
    weights = self_measure(current_comparator(currents, 0), NOMINAL)
    assert weights[5] == 68
    assert weights[11] == 68 * 64
    assert weights[12] == WEIGHT_MAX


def test_map_ends_and_midscale():
    full = (1 << 13) - 1
    assert map_code(255, NOMINAL) == (full, 0)
    assert map_code(0, NOMINAL) == (0, full)
    dp, dn = map_code(algorithm.MIDSCALE_CODE, NOMINAL)
    assert dp ^ dn == full
    assert level(dp, NOMINAL) == pytest.approx(sum(NOMINAL) / 255, abs=NOMINAL[0])


def test_map_error_bounded_by_redundancy():
    # With sub-binary weights the final residue stays within the smallest step
    for code in range(256):
        dp, _ = map_code(code, NOMINAL)
        target = (2 * code - 255) * sum(NOMINAL)
        assert abs(target - 255 * level(dp, NOMINAL)) <= 255 * NOMINAL[0]


@pytest.mark.parametrize(
    "call",
    [
        lambda: map_code(256, NOMINAL),
        lambda: map_code(-1, NOMINAL),
        lambda: map_code(3.0, NOMINAL),
        lambda: map_code("12", NOMINAL),
        lambda: map_code(12, NOMINAL[:12]),
        lambda: map_code(12, list(NOMINAL[:12]) + [WEIGHT_MAX + 1]),
        lambda: map_code(12, list(NOMINAL[:12]) + [-3]),
        lambda: search(0, SOURCE_ON_OP, NOMINAL, current_comparator(CURRENTS, 0)),
        lambda: search(5, 2, NOMINAL, current_comparator(CURRENTS, 0)),
        lambda: search(5, SOURCE_ON_OP, NOMINAL, lambda dp, dn: 2),
        lambda: search(5, SOURCE_ON_OP, NOMINAL, lambda dp, dn: None),
        lambda: self_measure(current_comparator(CURRENTS, 0), first=0),
        lambda: current_comparator(CURRENTS[:12], 0),
        lambda: current_comparator(CURRENTS, 0)(0b11, 0b10),
    ],
)
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_module_constants():
    assert len(algorithm.NOMINAL) == algorithm.SOURCES
    assert sum(algorithm.NOMINAL) == 6876


def test_product_weights_cannot_overflow():
    # a saturated search doubles the weight at most, so source 12 stays below the 13-bit limit
    largest = sum(algorithm.NOMINAL[:algorithm.FIRST_MEASURED]) * 2 ** (algorithm.SOURCES - 1 - algorithm.FIRST_MEASURED)
    assert largest < WEIGHT_MAX


def test_rtl_nominal_weights_match_model_and_sizing():
    import re
    from model.sizing import size_array
    text = (Path(__file__).resolve().parents[1] / "rtl" / "dabim_ctrl.sv").read_text()
    block = re.search(r"parameter logic \[168:0\] NOMINAL = \{([^}]*)\}", text).group(1)
    rtl = tuple(reversed([int(v) for v in re.findall(r"13'd(\d+)", block)]))
    assert rtl == algorithm.NOMINAL
    table, _ = size_array(0.0823)
    assert tuple(round(8 * e["size"]) for e in table) == algorithm.NOMINAL
