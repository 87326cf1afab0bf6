"""Test of the noise current sense used by the noise bench."""

import math
import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "noise_sense.sp"
BOLTZMANN = 1.380649e-23


def sensed(resistance, tmp_path):
    deck = CASE.read_text().replace(".param rtest=1k", f".param rtest={resistance}")
    path = tmp_path / "noise_sense.sp"
    path.write_text(deck.replace("../../benches", str(Path(__file__).parent.parent / "benches")))
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=True).stdout
    found = re.findall(r"current_100k_pa_rthz = ([0-9.eE+-]+)", out)
    if len(found) != 1:
        raise AssertionError(f"no single noise figure in the output:\n{out}")
    return float(found[0])


def test_lone_1k_gives_its_thermal_current(tmp_path):
    expected = math.sqrt(4 * BOLTZMANN * 298.15 / 1e3) * 1e12
    assert expected == pytest.approx(4.06, abs=0.005)
    assert sensed("1k", tmp_path) == pytest.approx(expected, rel=0.01)


def test_four_times_the_resistance_halves_the_current(tmp_path):
    assert sensed("4k", tmp_path) == pytest.approx(sensed("1k", tmp_path) / 2, rel=0.02)
