"""Flow report parsing"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flow import reports  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_corner_slacks_slow():
    assert reports.corner_slacks(case("flow_timing_slow.log")) == (34.025, 0.311)


def test_corner_slacks_fast():
    assert reports.corner_slacks(case("flow_timing_fast.log")) == (49.404, 0.106)


def test_worst_slacks_either_order():
    slow = reports.corner_slacks(case("flow_timing_slow.log"))
    fast = reports.corner_slacks(case("flow_timing_fast.log"))

    # Setup is worst at the slow corner and hold at the fast one
    assert reports.worst_slacks({"slow": slow, "fast": fast}) == (34.025, 0.106)
    assert reports.worst_slacks({"fast": fast, "slow": slow}) == (34.025, 0.106)


def test_negative_slack_is_worst():
    assert reports.worst_slacks({"slow": (-0.25, 0.3), "fast": (1.5, -0.02)}) == (-0.25, -0.02)
    assert reports.worst_slacks({"fast": (1.5, -0.02), "slow": (-0.25, 0.3)}) == (-0.25, -0.02)


def test_no_corner_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slacks({})


def test_missing_timing_report_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks("")
    text = case("flow_timing_slow.log").replace("worst slack min 0.311\n", "")
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text)


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max 1.2.3", "worst slack max nan"])
def test_garbled_slack_fails(line):
    text = case("flow_timing_slow.log").replace("worst slack max 34.025", line)
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text)


def test_two_corners_in_one_report_fail():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(case("flow_timing_slow.log") + case("flow_timing_fast.log"))


def test_drc_report():
    assert reports.drc_violations(case("flow_route_drc.rpt")) == 3


def test_clean_drc_report():
    assert reports.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(reports.ReportError):
        reports.drc_violations("detailed route stopped\n")
    text = case("flow_route_drc.rpt")
    cut = text[:text.rindex("bbox")]
    with pytest.raises(reports.ReportError):
        reports.drc_violations(cut)


def test_power_and_area():
    text = case("flow_power_typical.log")
    assert reports.total_power_w(text) == pytest.approx(36.059e-6, rel=1e-4)
    assert reports.cell_area_um2(text) == pytest.approx(158315.47 - 93704.69, abs=0.01)
    assert reports.antenna_violations(text) == 0


def test_antenna_violations_counted():
    text = case("flow_power_typical.log").replace("Found 0 net violations", "Found 3 net violations")
    assert reports.antenna_violations(text) == 3


def test_missing_power_report_fails():
    text = case("flow_power_typical.log")
    total = next(line for line in text.splitlines() if line.startswith("Total"))
    with pytest.raises(reports.ReportError):
        reports.total_power_w(text.replace(total, ""))
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(text.replace("Found 0 net violations.", ""))
    with pytest.raises(reports.ReportError):
        reports.cell_area_um2("")


def test_garbled_power_fails():
    text = case("flow_power_typical.log")

    # A total that is not the sum of its parts
    with pytest.raises(reports.ReportError):
        reports.total_power_w(text.replace("3.6059e-05 100.0%", "7.2118e-05 100.0%"))

    # A total cut short
    with pytest.raises(reports.ReportError):
        reports.total_power_w(text.replace("3.6059e-05 100.0%", "3.6059e-"))
