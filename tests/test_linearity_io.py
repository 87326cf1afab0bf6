"""Tests of the linearity bench's readers: operating-point results and sampled logic levels."""

import numpy as np
import pytest

from benches import cosim, linearity


def test_currents_read_in_order(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("1 2.5e-06 1e-06\n0 1.0e-06 2.5e-06\n2 3e-06 0\n")
    assert list(linearity.read_currents(path, 3, "")) == [1.0e-06, 2.5e-06, 3e-06]


@pytest.mark.parametrize("text", ["0 1e-06 1e-06\n2 3e-06 0\n",          # a point is missing
                                  "0 1e-06 1e-06\n1 2.5E 1e-06\n",        # cut number
                                  "0 1e-06\n1 2e-06 0\n",                 # a column is missing
                                  "0 1e-06 Note: gmin\n1 2e-06 0\n"])     # interleaved note
def test_garbled_points_fail(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        linearity.read_currents(path, 2, "")


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        linearity.read_currents(tmp_path / "none.txt", 1, "")


def test_fallback_operating_point_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("0 1e-06 0\n")
    with pytest.raises(SystemExit):
        linearity.read_currents(path, 1, "Note: Transient op started\n")


def test_levels_sampled_just_before_each_rising_edge():
    # a node that goes high at 2.0 us reads 0 before the edge at 1.5 us and 1 before 2.5 us
    time = np.array([0.0, 1.999e-6, 2.001e-6, 5e-6])
    wave = np.array([0.0, 0.0, 1.2, 1.2])
    levels = cosim.sample_edges(time, {"node": wave}, 4, 1.2)["node"]
    assert list(levels) == [0, 0, 1, 1]


def test_level_between_thresholds_fails():
    time = np.array([0.0, 5e-6])
    wave = np.array([0.6, 0.6])
    with pytest.raises(SystemExit):
        cosim.sample_edges(time, {"node": wave}, 2, 1.2)


def test_pwl_bits_msb_first():
    waves = cosim.pwl_bits([2, 1], 2, vhigh=1.0)
    # bit 1 starts high and falls at 1 us, bit 0 starts low and rises at 1 us
    assert waves[0].startswith("0.0000u 1")
    assert "1.0000u 1" in waves[0] and "1.0010u 0" in waves[0]
    assert waves[1].startswith("0.0000u 0")
    assert "1.0010u 1" in waves[1]


def test_nodeset_keeps_solved_nodes_and_frees_the_word(tmp_path):
    path = tmp_path / "nodes.txt"
    rows = [f"xdut.xbias.n{k} = {0.01 * k:.3e}" for k in range(120)]
    rows += ["iref = 5.9e-01", "xdut.xd3.dpb = 1.2e+00", "xdut.gp3 = 0.0e+00", "xdut.xarray.com12 = 4.5e-01",
             "vsensep#branch = -1e-05", "op_dp3 = 1.2e+00"]
    path.write_text("\n".join(rows) + "\n")
    voltages = cosim.read_nodeset(path)
    assert voltages["iref"] == pytest.approx(0.59)
    assert voltages["xdut.xbias.n7"] == pytest.approx(0.07)
    for free in ("xdut.xd3.dpb", "xdut.gp3", "xdut.xarray.com12", "vsensep#branch", "op_dp3"):
        assert free not in voltages


@pytest.mark.parametrize("text", ["iref = 0.5\n", "iref = 0.5\n" + "xdut.n1 = 0.5V\n" * 120])
def test_short_or_garbled_nodeset_fails(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        cosim.read_nodeset(path)


def test_only_shorted_transistors_are_left_out(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".subckt array OP VSS\n"
                      "X1 OP VG mid VSS sg13_lv_nmos w=0.3u l=1u\n"
                      "X2 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=5u\n"
                      "X3 VSS VSS VSS OP sg13_lv_nmos w=0.15u l=5u\n"
                      "X4 VSS VSS VSS VSS rppd w=0.5u l=10u\n"
                      ".ends\n")
    target = tmp_path / "out.spice"
    assert cosim.netlist_without_dummies(source, target) == 1
    text = target.read_text()
    assert "X1 " in text and "X3 " in text and "X4 " in text and "X2 " not in text
