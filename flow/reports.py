"""Figures from the flow's reports"""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"not a finite number: {text!r}")
    return value


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    setup = _number(_one(r"^worst slack max (\S+)\s*$", text, "setup slack"))
    hold = _number(_one(r"^worst slack min (\S+)\s*$", text, "hold slack"))
    return setup, hold


def worst_slacks(corners):
    """Worst setup and hold slack over corners, each given as {corner: (setup, hold)}."""
    if not corners:
        raise ReportError("no corner was timed")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


def drc_violations(text):
    """Violations in the detailed router's DRC report; an empty report has none."""
    if not text.strip():
        return 0
    kinds = re.findall(r"^\s*violation type:\s*\S", text, re.MULTILINE)
    boxes = re.findall(rf"^\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+",
                       text, re.MULTILINE)
    if not kinds or len(kinds) != len(boxes):
        raise ReportError(f"DRC report: {len(kinds)} violation lines against {len(boxes)} boxes")
    return len(kinds)


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    return int(_one(r"Found (\d+) net violations\.", text, "antenna check"))


def total_power_w(text):
    """Total power in W from the Total row of report_power."""
    row = _one(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", text,
               "power report")
    internal, switching, leakage, total = (_number(value) for value in row)
    if abs(internal + switching + leakage - total) > 0.02 * max(abs(total), 1e-15):
        raise ReportError(f"power report: the parts {internal}, {switching} and {leakage} do not add up to {total}")
    return total


def cell_area_um2(text):
    """Cell area in um2 from report_cell_usage, fill cells left out."""
    total = _number(_one(rf"^\s*Total\s+\d+\s+({NUMBER})\s*$", text, "cell usage total"))
    fill = re.findall(rf"^\s*Fill cell\s+\d+\s+({NUMBER})\s*$", text, re.MULTILINE)
    if len(fill) > 1:
        raise ReportError("cell usage: more than one fill cell line")
    area = total - (_number(fill[0]) if fill else 0.0)
    if area <= 0:
        raise ReportError(f"cell usage: no cell area left ({area})")
    return area
