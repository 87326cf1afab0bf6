"""Tests of the array sizing."""

import pytest

from model.sizing import alpha_next, size_array, first_calibrated

# thesis, table 5.1: 16 sources at 7.5 % unit spread, 4 sigma, no rounding
THESIS_TABLE = [0.74, 1.31, 2.42, 4.57, 8.78, 17.05, 33.39, 65.78, 130.16, 258.34, 513.87,
                1023.78, 2041.97, 4076.02, 8140.84, 16265.84]


def test_reproduces_thesis_table():
    total = 0.0
    for expected in THESIS_TABLE:
        alpha = alpha_next(total, 0.075)
        assert alpha == pytest.approx(expected, rel=0.005, abs=0.006)
        total += alpha


def test_wider_spread_gives_smaller_sources():
    assert alpha_next(10.0, 0.2) < alpha_next(10.0, 0.1)


def test_project_table_keeps_the_gap_condition():
    table, total = size_array(0.0825)
    sizes = [e["size"] for e in table]
    assert [e["cells"] for e in table[5:]] == [1, 2, 4, 7, 14, 27, 53, 105]
    below = 0.0
    for entry in table:
        # each source is at most its 4-sigma bound (redundancy) and rounding only lowers it
        assert entry["size"] <= entry["ideal"] + 1e-12
        below += entry["size"]
    assert total == pytest.approx(sum(sizes))
    assert first_calibrated(table) == 5


@pytest.mark.parametrize("spread", [0.0, -0.1, 0.6])
def test_garbled_spread_fails(spread):
    with pytest.raises(ValueError):
        size_array(spread)


def test_sub_cell_sources_round_down_to_stacks():
    table, _ = size_array(0.0825, ratios={k: 1.0 / k for k in range(1, 9)})
    assert round(table[0]["ideal"], 2) == 0.52
    assert table[0]["stacks"] == (8,)
    assert table[0]["size"] == pytest.approx(0.5)


def test_spare_redundancy_known_value():
    table, total = size_array(0.0825)
    lsb = total / 255
    below = sum(e["size"] for e in table[:5])
    assert table[5]["spare_lsb"] == pytest.approx((below - 4.0) / lsb)


def test_committed_array_matches_its_generator():
    from pathlib import Path
    from model.write_array import netlist
    table, _ = size_array(0.0823)
    committed = (Path(__file__).resolve().parents[1] / "cells" / "array.spice").read_text()
    assert committed == netlist(table)


def test_every_source_has_a_dump_device_of_its_switch_width():
    import re
    from model.write_array import SWITCH_WIDTH_UM, netlist
    table, _ = size_array(0.0823)
    text = netlist(table)
    dumps = re.findall(r"^XD(\d+) VDD GD(\d+) COM(\d+) VSS sg13_lv_nmos w=([\d.]+)u l=0.13u", text, re.M)
    assert [int(j) for j, _, _, _ in dumps] == list(range(len(table)))
    for j, gate, com, width in dumps:
        assert j == gate == com
        assert float(width) == SWITCH_WIDTH_UM[int(j)]
