"""Tests of the calibration path threshold bench's measurement."""

from pathlib import Path

import numpy as np
import pytest

from benches.calibration_threshold import (COLUMNS, decisions, node_side, read_table, switching_points,
                                           threshold)

CASES = Path(__file__).parent / "cases"
VDD = 1.2
TRIALS, SPAN, PRETRIAL = 8, 1.0, 2.0


def record(path, switch, invert=False):
    """Write the deck's record for a comparator that judges high above switch[search],
    searched as the deck does: pre-trials and trials in turn, steps of SPAN/2^m."""
    starts = {1: 2, 2: 2 + 2 * TRIALS, 3: 2 + 4 * TRIALS + 2, 4: 2 + 6 * TRIALS + 2}
    stop = starts[4] + 2 * TRIALS + 1

    def search(t):
        for label, start in starts.items():
            if start - 0.2 <= t < start + 2 * TRIALS - 0.2:
                return label
        return 0

    inputs, levels, acc, last = {}, {}, 0.0, False
    for cycle in range(stop):
        label = search(cycle + 0.5)
        start = starts.get(label, 0)
        if cycle % 2 == 0:
            m = (cycle - start) // 2
            acc = 0.0 if m <= 0 else acc + SPAN * 0.5 ** m * (-1 if last else 1)
            value = PRETRIAL if label in (2, 4) else -PRETRIAL
        else:
            value = acc
        high = value > switch.get(label, 0.0)
        if cycle % 2 == 1:
            last = high
        inputs[cycle], levels[cycle] = value, high != invert

    time = np.arange(0, stop * 1000, 5) * 1e-9
    us = time * 1e6
    cycle = np.floor(us + 1e-9).astype(int)
    phase = us - cycle
    clock = np.where(phase < 0.5, VDD, 0.0)
    value = np.array([inputs[c] for c in cycle])
    # CMP follows each decision 30 ns after the falling edge and holds until the next one
    decided = np.where(phase >= 0.53, cycle, cycle - 1)
    cmp = np.array([VDD * levels[c] if c >= 0 else 0.0 for c in decided])
    mask = (cycle % 2 == 0).astype(float)
    label = np.array([search(t) for t in us], dtype=float)
    table = np.column_stack([time, clock, cmp, value, mask, label])
    lines = [" ".join(["time"] + COLUMNS)] + [" ".join(f"{v:.10e}" for v in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(tmp_path, switch, **kwargs):
    table = read_table(record(tmp_path / "threshold.dat", switch, **kwargs))
    return switching_points(decisions(table, VDD))


def test_known_switching_points(tmp_path):
    points = measured(tmp_path, {1: 0.10, 2: -0.05, 3: 0.02, 4: 0.20})
    resolution = SPAN / 2 ** (TRIALS - 1)
    for key, expected in ((("high", "up"), 0.10), (("high", "down"), -0.05),
                          (("low", "up"), 0.02), (("low", "down"), 0.20)):
        centre, half = points[key]
        assert abs(centre - expected) <= half + 1e-9
        assert half <= resolution
    assert threshold(points) == pytest.approx(0.20, abs=resolution)


def test_sign_and_scale_of_the_threshold(tmp_path):
    up = measured(tmp_path, {1: 0.12, 2: 0.12, 3: 0.12, 4: 0.12})
    down = measured(tmp_path, {1: -0.24, 2: -0.24, 3: -0.24, 4: -0.24})
    assert up["high", "up"][0] == pytest.approx(0.12, abs=0.01)
    assert down["low", "down"][0] == pytest.approx(-0.24, abs=0.01)
    assert threshold(down) == pytest.approx(0.24, abs=0.01)


@pytest.mark.parametrize("worst", [1, 4])
def test_worst_search_in_either_place(tmp_path, worst):
    switch = {label: 0.03 for label in (1, 2, 3, 4)}
    switch[worst] = -0.18
    assert threshold(measured(tmp_path, switch)) == pytest.approx(0.18, abs=0.01)


def test_inverted_decision_fails(tmp_path):
    with pytest.raises(ValueError):
        measured(tmp_path, {1: 0.1, 2: 0.1, 3: 0.1, 4: 0.1}, invert=True)


def test_search_that_never_flips_fails(tmp_path):
    with pytest.raises(ValueError, match="never changed"):
        measured(tmp_path, {1: 1.5, 2: 0.0, 3: 0.0, 4: 0.0})


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_table(tmp_path / "none.dat")
    with pytest.raises(ValueError, match="columns"):
        read_table(CASES / "threshold_garbled.dat")
    path = record(tmp_path / "threshold.dat", {})
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_table(path)


def test_node_side_keeps_the_buses():
    text, switches, capacitors = node_side((CASES / "array_node_side.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == ".subckt array_node OP ON VG VC VSS GP0 GN0"
    assert switches == 2 and capacitors == 4
    assert not any(line.startswith(("X2", "X3", "C3")) for line in lines)
    assert "C2 ON VSS 3.0e-18" in lines
    assert "C1 OP VG 2.0e-17" in lines
    assert "C4 GP0 OP 5.0e-17" in lines


def test_node_side_needs_the_array():
    with pytest.raises(ValueError):
        node_side(".subckt other A B\nR1 A B 1k\n.ends\n")
