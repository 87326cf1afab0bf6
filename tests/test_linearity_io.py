"""Tests of the linearity bench's readers: operating-point results and sampled logic levels."""

import subprocess

import numpy as np
import pytest

from benches import cosim, linearity


def test_currents_read_in_order(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("1 2.5e-06 1e-06 2e-06\n0 1.0e-06 2.5e-06 0\n2 3e-06 0 3.1e-06\n")
    assert list(linearity.read_currents(path, 3, "")) == [1.0e-06, 2.5e-06, 3e-06]


@pytest.mark.parametrize("text", ["0 1e-06 1e-06 0\n2 3e-06 0 0\n",      # a point is missing
                                  "0 1e-06 1e-06 0\n1 2.5E 1e-06 0\n",    # cut number
                                  "0 1e-06 0\n1 2e-06 0 0\n",             # a column is missing
                                  "0 1e-06 Note: gmin\n1 2e-06 0 0\n"])   # interleaved note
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
    path.write_text("0 1e-06 0 0\n")
    with pytest.raises(SystemExit):
        linearity.read_currents(path, 1, "Note: Transient op started\n")


@pytest.mark.parametrize("band", ["0.0101", "-0.02", "0.5"])
def test_point_with_a_working_keeper_fails(tmp_path, band):
    path = tmp_path / "points.txt"
    path.write_text(f"0 1e-06 0 0.0099\n1 2e-06 0 {band}\n")
    with pytest.raises(SystemExit):
        linearity.read_currents(path, 2, "")


def test_keepers_follow_the_word():
    script = linearity.word_script([(0b1, 0b10), (0b10, 0b1)], 1.2, 1.1, 0, "p.txt", keepers=True)
    first = script[:script.index("op")]
    second = script[script.index("op") + 1:]
    # source 0 on OP: its P-side inner node low and gate high, its N side the other way
    assert "alter vkt_pb0 dc=0" in first and "alter vkt_gp0 dc=1.2" in first
    assert "alter vkt_nb0 dc=1.2" in first and "alter vkt_gn0 dc=0" in first
    assert "alter vop_dp0 dc=1.1" in first
    # the second word swaps sources 0 and 1 and changes nothing else
    assert "alter vkt_pb0 dc=1.2" in second and "alter vkt_gp0 dc=0" in second
    assert "alter vkt_gp1 dc=1.2" in second and "alter vkt_gn1 dc=0" in second
    assert not any("kt_" in line and ("b2 " in line or "p2 " in line) for line in second)
    band = next(line for line in script if line.startswith("let band"))
    assert band.count("abs(") == 4 * linearity.SOURCES


def test_check_word_has_no_keepers():
    script = linearity.word_script([(0b1, 0)], 1.2, 1.2, 1, "c.txt", save="all")
    assert not any("kt_" in line for line in script)
    assert "let band = 0" in script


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
             "vsensep#branch = -1e-05", "op_dp3 = 1.2e+00",
             "xdut.xpre.net_4_02_n24_89 = 1.1e+00", "xdut.xpre.x25.dt = 0.0e+00", "xdut.xload.tp1 = 1.1e+00"]
    path.write_text("\n".join(rows) + "\n")
    voltages = cosim.read_nodeset(path)
    assert voltages["iref"] == pytest.approx(0.59)
    assert voltages["xdut.xbias.n7"] == pytest.approx(0.07)
    assert voltages["xdut.xarray.com12"] == pytest.approx(0.45)
    assert voltages["xdut.xload.tp1"] == pytest.approx(1.1)
    for free in ("xdut.xd3.dpb", "xdut.gp3", "vsensep#branch", "op_dp3", "xdut.xpre.net_4_02_n24_89",
                 "xdut.xpre.x25.dt"):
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


def corner_in(folder):
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt array OP VSS\n.ends\n")
    return cosim.Corner("tt", 1.2, 1.2, 10.0, folder / "header.spice", netlist, folder, "1")


def test_points_deck_uses_klu_and_the_transient_deck_does_not(tmp_path):
    corner = corner_in(tmp_path)
    points = cosim.deck(corner, 4, [128] * 4, [0] * 4, [], [], tmp_path / "x.vvp", cosim=False)
    transient = cosim.deck(corner, 4, [128] * 4, [0] * 4, [], [], tmp_path / "x.vvp")
    assert ".options klu" in points.splitlines()
    assert ".options klu" not in transient.splitlines()


def test_only_the_points_deck_has_keepers(tmp_path):
    corner = corner_in(tmp_path)
    points = cosim.deck(corner, 4, [128] * 4, [0] * 4, [], [], tmp_path / "x.vvp", cosim=False)
    transient = cosim.deck(corner, 4, [128] * 4, [0] * 4, [], [], tmp_path / "x.vvp")
    keepers = [line.split() for line in points.splitlines() if line.startswith("Bkt_")]
    assert sorted(k[1] for k in keepers) == sorted(
        [f"xdut.xd{j}.d{side}b" for j in range(13) for side in "pn"] +
        [f"xdut.g{side}{j}" for j in range(13) for side in "pn"])
    assert not any(line.startswith(("Bkt_", "Vkt_")) for line in transient.splitlines())
    for text in (points, transient):
        assert any(line.startswith("XDUT vdd 0 iref ") for line in text.splitlines())


@pytest.mark.parametrize("target, expected", [(1.005, 1.0), (0.995, 1.0),
                                              (1.2, (1 + 1e4 * 1.19) / (1 + 1e4)),
                                              (0.5, (1 + 1e4 * 0.51) / (1 + 1e4))])
def test_keeper_is_silent_inside_its_band(tmp_path, target, expected):
    """A node held at 1 V through 1 MOhm; the keeper moves it only when its target is over 10 mV away."""
    lines = ["* keeper", "VS s 0 1", "RS s x 1meg", *cosim.keeper_card("x", "kt"),
             ".control", f"alter vkt dc={target}", "op", "print v(x) > out.txt", ".endc", ".end"]
    (tmp_path / "k.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "k.sp"], cwd=tmp_path, check=True, capture_output=True)
    value = float((tmp_path / "out.txt").read_text().split("=")[1])
    assert value == pytest.approx(expected, abs=1e-6)


def test_transient_attempts_in_order(tmp_path, monkeypatch):
    tried = []

    def fake_run(folder, text, name):
        tried.append((text, name))
        if len(tried) < 3:
            raise cosim.StepTooSmall("stopped")
        return "done"

    monkeypatch.setattr(cosim, "run_ngspice", fake_run)
    assert cosim.run_transient(tmp_path, lambda step, reltol: f"{step} {reltol}", "run") == "done"
    assert tried == [("40 None", "run"), ("39 None", "run_shifted"), ("40 0.0001", "run_tight")]

    # a third stop fails the bench
    tried.clear()
    monkeypatch.setattr(cosim, "run_ngspice", lambda folder, text, name: (_ for _ in ()).throw(cosim.StepTooSmall("x")))
    with pytest.raises(SystemExit):
        cosim.run_transient(tmp_path, lambda step, reltol: "deck", "run")


def test_tight_tolerance_reaches_the_deck(tmp_path):
    corner = corner_in(tmp_path)
    tight = cosim.deck(corner, 4, [128] * 4, [0] * 4, [], [], tmp_path / "x.vvp", reltol=1e-4)
    plain = cosim.deck(corner, 4, [128] * 4, [0] * 4, [], [], tmp_path / "x.vvp")
    assert ".options reltol=0.0001" in tight.splitlines()
    assert not any("reltol" in line for line in plain.splitlines())


def test_voltage_tolerance_only_in_the_transient(tmp_path):
    corner = corner_in(tmp_path)
    transient = cosim.deck(corner, 4, [128] * 4, [0] * 4, [], [], tmp_path / "x.vvp")
    points = cosim.deck(corner, 4, [128] * 4, [0] * 4, [], [], tmp_path / "x.vvp", cosim=False)
    assert ".options vntol=10u" in transient.splitlines()
    assert not any("vntol" in line for line in points.splitlines() if not line.startswith("*"))
