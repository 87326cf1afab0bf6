"""Tests of the model bench's block runs: readers and statistics."""

import numpy as np
import pytest

from benches import model_blocks as blocks
from benches.cosim import Corner


def flip_at(offset):
    """A comparator that decides high once its input difference exceeds offset."""
    return lambda difference: int(difference > offset)


def searched(comparator, first_step, decisions, start=0.0):
    """Decisions that the binary search of the deck makes on a comparator."""
    value, made = start, []
    for k in range(decisions):
        made.append(comparator(value))
        value += (-1 if made[-1] else 1) * first_step / 2 ** k
    return made


# reading printed figures

def test_figures_read_by_name(tmp_path):
    path = tmp_path / "node.txt"
    path.write_text("tau_low_ns = 61.5\nnoise_low_uv = 1.7e+02\n")
    assert blocks.read_figures(path, ["tau_low_ns", "noise_low_uv"]) == {"tau_low_ns": 61.5, "noise_low_uv": 170.0}


@pytest.mark.parametrize("text", ["tau_low_ns = 61.5\n",                         # a figure is missing
                                  "tau_low_ns = 61.5\nnoise_low_uv = \n",        # meas found no event
                                  "tau_low_ns = nan\nnoise_low_uv = 1\n",        # not a number
                                  "tau_low_ns = 61.5\nnoise_low_uv = 1.7e\n",    # cut number
                                  "tau_low_ns = 61.5\nnoise_low_uv = 1\nnoise_low_uv = 2\n",
                                  "tau_low_ns = 61.5\nError: no such vector\nnoise_low_uv = 1\n"])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "node.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        blocks.read_figures(path, ["tau_low_ns", "noise_low_uv"])


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        blocks.read_figures(tmp_path / "none.txt", ["tau_low_ns"])


# spread, ratio and conductance

def test_spread_of_known_values():
    # standard deviation 1 with one degree of freedom taken, mean 10
    assert blocks.relative_spread_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)
    assert blocks.relative_spread_pct([18.0, 20.0, 22.0]) == pytest.approx(10.0)
    assert blocks.relative_spread_pct([8.0, 10.0, 12.0]) == pytest.approx(20.0)


@pytest.mark.parametrize("bad", [[], [1.0], [1.0, np.nan, 2.0], [-1.0, -2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_spread_of_garbled_values_fails(bad):
    with pytest.raises(SystemExit):
        blocks.relative_spread_pct(bad)


def test_ratio_of_means():
    assert blocks.ratio_of_means([1.0, 3.0], [4.0, 4.0, 4.0]) == pytest.approx(0.5)
    assert blocks.ratio_of_means([4.0, 4.0], [1.0, 3.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("values, reference", [([], [1.0]), ([1.0], []), ([1.0], [0.0]), ([np.inf], [1.0])])
def test_garbled_ratio_fails(values, reference):
    with pytest.raises(SystemExit):
        blocks.ratio_of_means(values, reference)


def test_conductance_sign_and_size():
    # 1 % more current over 0.5 V is 20000 ppm/V about the mean, and less current is negative
    assert blocks.conductance_ppm_per_volt(0.7, 0.995e-6, 1.2, 1.005e-6) == pytest.approx(20000.0)
    assert blocks.conductance_ppm_per_volt(0.7, 1.005e-6, 1.2, 0.995e-6) == pytest.approx(-20000.0)


@pytest.mark.parametrize("point", [(1.2, 1e-6, 0.7, 1e-6), (0.7, np.nan, 1.2, 1e-6), (0.7, 0.0, 1.2, 0.0)])
def test_garbled_conductance_fails(point):
    with pytest.raises(SystemExit):
        blocks.conductance_ppm_per_volt(*point)


def test_load_resistance_between_two_points():
    assert blocks.resistance_kohm(0.4, 6.4e-6, 0.005, 0.08e-6) == pytest.approx(0.395 / 6.32e-6 / 1e3)
    with pytest.raises(SystemExit):
        blocks.resistance_kohm(0.005, 0.08e-6, 0.4, 6.4e-6)
    with pytest.raises(SystemExit):
        blocks.resistance_kohm(0.4, np.nan, 0.005, 0.08e-6)


# binary search

@pytest.mark.parametrize("offset", [0.7e-3, -0.7e-3, 1.9e-3, -1.3e-3, 0.0123e-3])
def test_search_finds_a_known_flip(offset):
    decisions = searched(flip_at(offset), 1e-3, 6)
    assert blocks.search_result(decisions, 1e-3) == pytest.approx(offset, abs=1e-3 / 2 ** 5)


def test_search_from_a_start():
    decisions = searched(flip_at(0.55e-3), 0.25e-3, 8, start=0.5e-3)
    assert blocks.search_result(decisions, 0.25e-3, 0.5e-3) == pytest.approx(0.55e-3, abs=0.25e-3 / 2 ** 7)


def test_search_steps_down_after_a_high_decision():
    assert blocks.search_result([1, 1, 0], 1e-3) == pytest.approx(-1.25e-3)
    assert blocks.search_result([0, 1], 1e-3) == pytest.approx(0.5e-3)
    assert blocks.search_result([1, 0], 1e-3) == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1], [0, 0, 0, 0], [1], [], [1, 0.5, 0], [1, 2, 0]])
def test_search_without_a_flip_or_with_garbled_decisions_fails(decisions):
    with pytest.raises(SystemExit):
        blocks.search_result(decisions, 1e-3)


def test_search_schedule_matches_the_steps():
    schedule = blocks.search_schedule()
    assert len(schedule["samples"]) == blocks.SEARCH_DECISIONS
    assert [schedule["scales"][m] for m in range(1, blocks.SEARCH_DECISIONS + 1)] == \
        [2.0 ** -k for k in range(blocks.SEARCH_DECISIONS)]
    # each sample lies after its falling edge and before the next step's window
    for m, sample in enumerate(schedule["samples"], start=1):
        assert m - 0.5 < sample < m
    assert schedule["samples"][-1] < schedule["read"] < schedule["end"]


def test_logic_levels_sampled():
    time = np.array([0.0, 1e-6, 1.001e-6, 2e-6, 2.001e-6, 3e-6])
    wave = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert list(blocks.logic_levels(time, wave, [0.5e-6, 1.5e-6, 2.5e-6], 1.2, "cmp")) == [0, 1, 0]


@pytest.mark.parametrize("wave, samples", [([0.0, 0.6, 0.6, 0.0], [1.5e-6]),          # between levels
                                           ([0.0, 1.2, np.nan, 0.0], [0.5e-6]),       # missing point
                                           ([0.0, 1.2, 1.2, 0.0], [4e-6]),            # outside the record
                                           ([0.0, 1.2, 1.2], [0.5e-6])])              # short waveform
def test_garbled_logic_levels_fail(wave, samples):
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    with pytest.raises(SystemExit):
        blocks.logic_levels(time, np.array(wave), samples, 1.2, "cmp")


# preamplifier and latch share

def test_preamp_gain_and_offset_sign():
    gain, offset = 10.0, np.array([0.3e-3, -0.3e-3])
    below = gain * (-1e-3 - offset)
    above = gain * (1e-3 - offset)
    found_gain, found_offset = blocks.preamp_offsets(-1e-3, below, 1e-3, above)
    assert found_gain == pytest.approx([10.0, 10.0])
    assert found_offset == pytest.approx([0.3e-3, -0.3e-3])


@pytest.mark.parametrize("below, above", [([0.01], [-0.01]),            # inverted output
                                          ([0.01, 0.02], [0.03]),       # unequal counts
                                          ([np.nan], [0.01])])
def test_garbled_preamp_points_fail(below, above):
    with pytest.raises(SystemExit):
        blocks.preamp_offsets(-1e-3, np.array(below), 1e-3, np.array(above))


def test_latch_share_referred_through_the_other_gain():
    # a latch offset of 2 mV at its input: 0.2 mV behind a gain of 10, 0.5 mV behind a gain of 4
    preamp_high, preamp_low = np.array([0.1e-3, -0.1e-3]), np.array([0.15e-3, -0.05e-3])
    comparator_high = preamp_high + np.array([2e-3, -2e-3]) / 10
    low = blocks.latch_referred(comparator_high, preamp_high, np.array([10.0, 10.0]),
                                preamp_low, np.array([4.0, 4.0]))
    assert low == pytest.approx([0.65e-3, -0.55e-3])


def test_latch_share_with_garbled_gain_fails():
    with pytest.raises(SystemExit):
        blocks.latch_referred([1e-3], [0.0], [0.0], [0.0], [5.0])
    with pytest.raises(SystemExit):
        blocks.latch_referred([1e-3, 0.0], [0.0], [5.0], [0.0], [5.0])


def test_offset_results_in_millivolts():
    count = blocks.COMPARATORS
    offsets = np.where(np.arange(count) % 2 == 0, 1e-3, -0.5e-3)
    gains = np.full(count, 8.0)
    preamp = {"low": (2 * gains, np.zeros(count)), "high": (gains, np.zeros(count))}
    figures = blocks.offset_results(preamp, offsets)
    assert figures[f"offset_{blocks.SEARCH_END}_mv"] == pytest.approx(0.25)
    assert figures[f"offset_sigma_{blocks.SEARCH_END}_mv"] == pytest.approx(np.std(offsets * 1e3, ddof=1))
    other = "low" if blocks.SEARCH_END == "high" else "high"
    scale = preamp[blocks.SEARCH_END][0][0] / preamp[other][0][0]
    assert figures[f"offset_{other}_mv"] == pytest.approx(0.25 * scale)
    assert figures["gain_low"] == pytest.approx(16.0)
    assert figures["gain_high"] == pytest.approx(8.0)


def test_offset_results_need_thirty_comparators():
    preamp = {"low": (np.full(5, 8.0), np.zeros(5)), "high": (np.full(5, 8.0), np.zeros(5))}
    with pytest.raises(SystemExit):
        blocks.offset_results(preamp, np.zeros(5))


# calibration node

def node(**changes):
    figures = {"drop_low": 0.4, "load_low": 6.4e-6, "tau_low_ns": 60.0, "gain_low": 9.0, "noise_low_uv": 150.0,
               "drop_high": 0.005, "load_high": 0.08e-6, "tau_high_ns": 70.0, "gain_high": 8.0,
               "noise_high_uv": 140.0}
    figures.update(changes)
    return figures


def test_node_takes_the_larger_time_constant_in_both_orders():
    assert blocks.node_results(node())["node_tau_ns"] == 70.0
    assert blocks.node_results(node(tau_low_ns=75.0))["node_tau_ns"] == 75.0


def test_node_keeps_each_end_noise():
    figures = blocks.node_results(node())
    assert (figures["noise_low_uv"], figures["noise_high_uv"]) == (150.0, 140.0)
    assert figures["load_kohm"] == pytest.approx(0.395 / 6.32e-6 / 1e3)


@pytest.mark.parametrize("changes", [{"drop_low": 0.3}, {"drop_high": 0.05}, {"tau_high_ns": 0.0},
                                     {"noise_low_uv": -1.0}])
def test_node_off_its_ends_or_without_a_figure_fails(changes):
    with pytest.raises(SystemExit):
        blocks.node_results(node(**changes))


# decks

@pytest.fixture
def corner(tmp_path):
    return Corner(name="tt", vdd=1.2, vddd=1.2, full_scale_ua=40.0, header=tmp_path / "header.spice",
                         netlist=tmp_path / "cells.spice", folder=tmp_path, seed="1")


def decks(corner):
    netlist = corner.folder / "netlist.spice"
    return [blocks.currents_deck(corner, netlist)[0], blocks.node_deck(corner, netlist),
            blocks.comparator_deck(corner, netlist, 0.4)[0]]


def test_decks_start_with_a_title_and_run_on_one_thread(corner):
    for text in decks(corner):
        lines = text.splitlines()
        assert lines[0].startswith("Model bench block runs")
        assert lines[1] == f".include {corner.header}"
        assert "set num_threads=1" in lines


def test_decks_hold_separate_instances(corner):
    currents, node, comparators = decks(corner)
    assert currents.count(" unit_cell\n") == blocks.CELLS
    for k in blocks.STACK_HEIGHTS:
        assert currents.count(f" lsb_source k={k}\n") == blocks.STACKS_EACH
    assert comparators.count(" preamp\n") == blocks.COMPARATORS
    assert comparators.count(" latch\n") == blocks.COMPARATORS
    assert not any(" m=" in line for text in (currents, node, comparators) for line in text.splitlines())


def test_comparator_groups_cover_every_comparator_once():
    groups = blocks.comparator_groups()
    assert [i for group in groups for i in group] == list(range(1, blocks.COMPARATORS + 1))
    assert max(len(group) for group in groups) == blocks.GROUP


def test_each_comparator_deck_has_its_own_seed(corner):
    corner.header.write_text("* tt sample 3\n.option seed=3 method=gear rshunt=1e12\n.temp 25\n")
    corner.seed = "3"
    assert blocks.group_header(corner, 0) == corner.header
    second, fifth = blocks.group_header(corner, 1), blocks.group_header(corner, 4)
    assert ".option seed=301 method=gear rshunt=1e12" in second.read_text()
    assert ".option seed=304 " in fifth.read_text()
    text = blocks.comparator_deck(corner, corner.folder / "netlist.spice", 0.4, [7, 8], "2", second)[0]
    assert f".include {second}" in text
    assert text.count(" preamp\n") == 2 and "XPRE7 " in text and "XPRE1 " not in text
    assert "wrdata search2.txt v(cmp7) v(cmp8) v(d7) v(d8)" in text


def test_comparator_deck_without_a_seed_in_a_mismatch_run_fails(corner):
    corner.header.write_text("* tt sample 1\n.option method=gear\n")
    with pytest.raises(SystemExit):
        blocks.group_header(corner, 1)


def test_range_pin_follows_the_full_scale(corner):
    assert "VRANGE range_s 0 1.2\n" in blocks.node_deck(corner, corner.folder / "netlist.spice")
    corner.full_scale_ua = 10.0
    assert "VRANGE range_s 0 0\n" in blocks.node_deck(corner, corner.folder / "netlist.spice")


def test_search_steps_down_after_a_high_decision_in_the_deck(corner):
    comparators = decks(corner)[2]
    assert "(v(cmp1) > 0.6 ? -1 : 1)" in comparators


def test_search_starts_at_the_preamp_offset(corner):
    # the deck's start expression, with the outputs of a gain-10 stage offset by +0.3 mV
    line = next(line for line in decks(corner)[2].splitlines() if line.startswith("let centre1 = "))
    outputs = {0: 10 * (-1e-3 - 0.5e-3), 1: 10 * (1e-3 - 0.5e-3), 2: 10 * (-1e-3 - 0.3e-3), 3: 10 * (1e-3 - 0.3e-3)}
    expression = line.split("=", 1)[1]
    for point, value in outputs.items():
        expression = expression.replace(f"v(prep1,pren1)[{point}]", f"({value!r})")
    expected = 0.3e-3 if blocks.SEARCH_END == "high" else 0.5e-3
    assert eval(expression) == pytest.approx(expected)


def write_search(folder, offsets, starts, end_us=None):
    """start.txt and a search record as the deck writes them, for comparators with known offsets."""
    schedule = blocks.search_schedule()
    end_us = schedule["end"] if end_us is None else end_us
    time = np.arange(0.0, end_us + 1e-9, 0.01) * 1e-6
    cmps, inputs = [], []
    for offset, start in zip(offsets, starts):
        cmp = np.zeros_like(time)
        d = np.zeros_like(time)
        value = 0.0
        for k in range(blocks.SEARCH_DECISIONS):
            decision = int(start + value > offset)
            cmp[time >= (k + 0.53) * 1e-6] = 1.2 * decision
            value += (-1 if decision else 1) * blocks.SEARCH_FIRST_STEP / 2 ** k
            d[time >= (k + 1.05) * 1e-6] = value
        cmps.append(np.column_stack([time, cmp]))
        inputs.append(np.column_stack([time, d]))
    np.savetxt(folder / "search.txt", np.hstack(cmps + inputs))
    (folder / "start.txt").write_text("".join(f"centre{i} = {s:.10e}\n" for i, s in enumerate(starts, start=1)))
    return [f"v(cmp{i})" for i in range(1, len(offsets) + 1)] + [f"v(d{i})" for i in range(1, len(offsets) + 1)]


def known_offsets():
    """Offsets across +-1.5 mV and starts up to 0.8 mV off them, on either side."""
    count = blocks.COMPARATORS
    offsets = np.linspace(-1.2e-3, 1.5e-3, count)
    starts = offsets + np.linspace(0.8e-3, -0.8e-3, count)
    return offsets, starts


def test_search_offsets_read_back_known_flips(tmp_path):
    offsets, starts = known_offsets()
    record = write_search(tmp_path, offsets, starts)
    found = blocks.search_offsets(tmp_path, record, 1.2)
    last_step = blocks.SEARCH_FIRST_STEP / 2 ** (blocks.SEARCH_DECISIONS - 1)
    assert np.max(np.abs(found - offsets)) <= last_step


def test_search_that_stopped_early_fails(tmp_path):
    offsets, starts = known_offsets()
    record = write_search(tmp_path, offsets, starts, end_us=blocks.search_schedule()["read"] - 0.1)
    with pytest.raises(SystemExit):
        blocks.search_offsets(tmp_path, record, 1.2)


def test_decisions_that_disagree_with_the_integrator_fail(tmp_path):
    offsets, starts = known_offsets()
    record = write_search(tmp_path, offsets, starts)

    # invert the first comparator's recorded decisions
    data = np.loadtxt(tmp_path / "search.txt")
    data[:, 1] = 1.2 - data[:, 1]
    np.savetxt(tmp_path / "search.txt", data)
    with pytest.raises(SystemExit):
        blocks.search_offsets(tmp_path, record, 1.2)
