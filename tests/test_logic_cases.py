"""Tests of the logic bench's case files."""

import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from model import algorithm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import cases  # noqa: E402


def case_named(name):
    return next(case for case in cases.CASES if case.name == name)


def test_nominal_parameter_equals_the_rtl_default():
    text = (ROOT / "rtl" / "dabim_ctrl.sv").read_text()
    block = re.search(r"parameter logic \[168:0\] NOMINAL = \{([^}]*)\}", text).group(1)
    value = 0
    for weight in re.findall(r"13'd(\d+)", block):
        value = value << 13 | int(weight)
    assert cases.nominal_parameter(algorithm.NOMINAL) == f"169'h{value:043x}"


def test_nominal_parameter_puts_source_12_first():
    weights = [0] * algorithm.SOURCES
    weights[12] = 1
    assert cases.nominal_parameter(weights) == "169'h" + "1".ljust(40, "0").rjust(43, "0")
    weights = [0] * algorithm.SOURCES
    weights[0] = 2
    assert cases.nominal_parameter(weights) == "169'h" + "2".rjust(43, "0")


def test_nominal_parameter_refuses_a_bad_weight():
    with pytest.raises(ValueError):
        cases.nominal_parameter([algorithm.WEIGHT_MAX + 1] * algorithm.SOURCES)
    with pytest.raises(ValueError):
        cases.nominal_parameter(algorithm.NOMINAL[:-1])


def test_event_cycle_lands_on_the_named_trial():
    case = case_named("reset_in_search")
    assert cases.event_cycle(case) == 81
    run, _ = cases.expected(case, case.first_range)
    cases.check_event(case, run, 81)
    with pytest.raises(ValueError):
        cases.check_event(case, run, 80)
    with pytest.raises(ValueError):
        cases.check_event(case, run, 82)


def test_event_cycle_follows_j0():
    case = replace(case_named("range_in_search"), first=6)
    assert cases.event_cycle(case) == 71
    run, _ = cases.expected(case, case.first_range)
    cases.check_event(case, run, 71)


def test_event_source_below_j0_fails(tmp_path):
    case = replace(case_named("range_in_search"), first=12)
    assert cases.event_cycle(case) == -1
    with pytest.raises(ValueError):
        cases.write(case, tmp_path)


def test_limit_cases_reach_the_limit():
    for name in ("weight_limit", "widest_map"):
        case = case_named(name)
        for range_index in (0, 1):
            run, _ = cases.expected(case, range_index)
            assert run.weights[12] == algorithm.WEIGHT_MAX

    # Residue of code 0 needs all 26 bits of the RTL's register
    run, _ = cases.expected(case_named("widest_map"), 0)
    assert algorithm.CODE_MAX * sum(run.weights) >= 1 << 24
