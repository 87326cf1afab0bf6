"""Tests of the behavioural model"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import algorithm, dac

ROOT = Path(__file__).resolve().parent.parent


def block_figures(**changes):
    figures = dict(cell_current_na=46.5, cell_spread_pct=8.2, output_conductance_ppm_v=200.0, load_kohm=14.9,
                   node_tau_ns=65.0, offset_low_mv=0.3, offset_high_mv=0.2, offset_sigma_low_mv=0.6,
                   offset_sigma_high_mv=0.5, noise_low_uv=120.0, noise_high_uv=100.0)
    for k, ratio in zip(dac.STACK_HEIGHTS, (0.5016, 0.3344, 0.1671, 0.1432, 0.1252)):
        figures[f"stack_ratio_{k}"] = ratio
        figures[f"stack_spread_{k}"] = 8.2 / math.sqrt(k)
    figures.update(changes)
    return figures


def blocks(**changes):
    return dac.Blocks.from_figures(block_figures(**changes), vdd=1.2, full_scale_ua=10.0)


def test_sources_match_the_drawn_array():
    text = (ROOT / "cells/array.spice").read_text()
    for j in range(dac.SOURCES):
        cells = len(re.findall(rf"^XS{j}C\d+ ", text, re.M))
        assert cells == dac.SOURCE_CELLS[j]
        heights = []
        for s in range(4):
            devices = len(re.findall(rf"^XS{j}L{s}M\d+ ", text, re.M))
            if devices:
                heights.append(devices)
        assert tuple(heights) == dac.SOURCE_STACKS[j]


def test_missing_or_garbled_block_figure_fails():
    figures = block_figures()
    del figures["node_tau_ns"]
    with pytest.raises(ValueError, match="node_tau_ns"):
        dac.Blocks.from_figures(figures, 1.2, 10.0)
    with pytest.raises(ValueError):
        dac.Blocks.from_figures(block_figures(load_kohm="fifteen"), 1.2, 10.0)
    with pytest.raises(ValueError, match="finite"):
        dac.Blocks.from_figures(block_figures(cell_spread_pct=float("nan")), 1.2, 10.0)


def test_switch_words_equal_the_reference_map():
    rng = np.random.default_rng(3)
    cases = [list(algorithm.NOMINAL)]
    cases += [[int(w) for w in np.array(algorithm.NOMINAL) * rng.uniform(0.9, 1.1, dac.SOURCES)] for _ in range(5)]
    for weights in cases:
        expected = [dp for dp, _ in algorithm.map_all(weights)]
        assert list(dac.switch_words(weights)) == expected


def test_drawn_currents_have_the_cell_spread():
    model = blocks(cell_spread_pct=8.0)
    currents = dac.draw_currents(model, np.random.default_rng(1), 4000)
    cell = currents[:, 5] / (model.cell_current_na * 1e-9)
    assert abs(cell.mean() - 1.0) < 0.01
    assert abs(cell.std() - 0.08) < 0.005

    # source 12 is 105 cells, so its spread is the cell's over sqrt(105)
    source = currents[:, 12] / (105 * model.cell_current_na * 1e-9)
    assert abs(source.std() - 0.08 / math.sqrt(105)) < 0.0015


def test_comparator_sign_and_offset():
    model = blocks(offset_low_mv=0.0, offset_high_mv=0.0, output_conductance_ppm_v=0.0)
    currents = dac.nominal_currents(model)
    load = model.load_kohm * 1e3

    # OP carries source 5, ON the smaller sources 0 to 4 (a little more than one cell)
    comparator = dac.NodeComparator(model, currents, 0.0)
    comparator.previous = (currents[5], currents[:5].sum())
    assert comparator(1 << 5, 0b11111) == 1
    comparator.previous = (currents[:5].sum(), currents[5])
    assert comparator(0b11111, 1 << 5) == 0

    # an offset above the difference turns the first decision over
    difference_mv = 1e3 * load * (currents[:5].sum() - currents[5])
    positive = blocks(offset_low_mv=2 * difference_mv, offset_high_mv=2 * difference_mv, output_conductance_ppm_v=0.0)
    comparator = dac.NodeComparator(positive, currents, 0.0)
    comparator.previous = (currents[5], currents[:5].sum())
    assert comparator(1 << 5, 0b11111) == 0


def test_settling_carries_the_last_word():
    model = blocks(node_tau_ns=1e6, offset_low_mv=0.0, offset_high_mv=0.0)
    currents = dac.nominal_currents(model)
    comparator = dac.NodeComparator(model, currents, 0.0)

    # with a node far slower than the clock the decision follows the old word
    comparator.previous = (0.0, 1.0e-6)
    assert comparator(1 << 12, 1) == 1


def test_ideal_instance_is_linear_and_mismatch_is_corrected():
    model = blocks(cell_spread_pct=1e-6, noise_low_uv=0.0, noise_high_uv=0.0)
    ideal = dac.run_instance(model, dac.nominal_currents(model), 0.0)
    assert ideal.inl < 0.2

    model = blocks(noise_low_uv=0.0, noise_high_uv=0.0)
    currents = dac.draw_currents(model, np.random.default_rng(7), 1)[0]
    corrected = dac.run_instance(model, currents, 0.0)
    nominal_inl = np.max(np.abs(dac.inl_dnl(dac.transfer(currents, algorithm.NOMINAL))[0]))
    assert corrected.inl < nominal_inl
    assert corrected.inl < 1.0


def test_figures_known_answer():
    inl = [0.2, 0.6, 1.2, 0.4]
    dnl = [0.1, 0.2, 0.3, 0.4]
    result = dac.figures(inl, dnl)
    assert result["yield_pct"] == pytest.approx(75.0)
    assert result["yield_half_lsb_pct"] == pytest.approx(50.0)
    assert result["inl_p99_lsb"] == pytest.approx(np.percentile(inl, 99))
    with pytest.raises(ValueError):
        dac.figures([], [])
    with pytest.raises(ValueError):
        dac.figures([0.1, float("nan")], [0.1, 0.1])
    with pytest.raises(ValueError):
        dac.figures([0.1, 0.2], [0.1])


def test_plain_binary_without_spread_is_exact():
    inl, dnl = dac.plain_binary(blocks(cell_spread_pct=0.0), 3, 1)
    assert np.all(inl < 1e-9) and np.all(dnl < 1e-9)
    inl, _ = dac.plain_binary(blocks(cell_spread_pct=8.0), 200, 1)
    assert 0.5 < np.median(inl) < 2.0


def test_offset_is_recovered_from_decisions():
    model = blocks()
    currents = dac.draw_currents(model, np.random.default_rng(11), 1)[0]
    lsb = currents.sum() / 255
    for offset in (-0.8 * lsb, 1.3 * lsb):
        decisions = []

        def record(dp, dn, compare=algorithm.current_comparator(currents, offset)):
            decisions.append(compare(dp, dn))
            return decisions[-1]

        run = algorithm.startup(record)
        found, misses = dac.offset_from_decisions(currents, run.trace, decisions)
        assert misses == 0
        assert abs(found - offset) < 0.3 * lsb

    with pytest.raises(ValueError):
        dac.offset_from_decisions(currents, run.trace, decisions[:-1])
    with pytest.raises(ValueError):
        dac.offset_from_decisions(currents, run.trace, [2] * len(run.trace))
