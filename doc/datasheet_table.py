"""Datasheet table from a sign-off run"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Rows of the table: row name, label, limit, source
ROWS = [
    ("function_corners", "INL after self-measurement, no mismatch", "at most 1.0 LSB", "transistors"),
    ("inl", "INL after self-measurement, with mismatch", "at most 1.0 LSB", "transistors"),
    ("dnl", "DNL after self-measurement, with mismatch", "at most 0.75 LSB", "transistors"),
    ("weight_error", "Weight error, rms", "at most 0.4 LSB", "transistors"),
    ("full_scale", "Full-scale error, all-OP word, output at 0.6 V, no mismatch", "at most 5 %", "transistors"),
    ("compliance", "Full-scale change, output 0.6 V to 0.8 V", "at most 0.5 LSB", "transistors"),
    ("compliance_high_supply", "Full-scale change at ss, 1.32 V, -20 C", "at most 0.5 LSB", "transistors"),
    ("noise", "Output noise at 100 kHz, full scale", "at most 6 pA/rtHz", "transistors, .noise"),
    # values.csv holds no current of the routed controller, so the total with the flow bench's figure
    # (31.8 uA in place of the 13.8 uA estimate, run of record) is typed into the label
    ("supply", "Supply current, codes at 1 MHz, controller at its Liberty estimate without clock tree "
               "(92.2 uA with the routed controller, `flow` bench)", "at most 120 uA",
     "`supply` bench, transistors and Liberty estimate"),
    ("calibration_cycles", "Start-up, reset release to READY", "at most 200 cycles", "transistors"),
    ("yield", "Instances with INL within 1 LSB", "at least 99 %", "model, 1000 instances"),
    ("yield_half_lsb", "Instances with INL within 0.5 LSB", "at least 99 %", "model, 1000 instances"),
    ("model_agreement", "Model against transistors, largest INL", "at most 0.3 LSB", "model and transistors"),
]
RANGES = (10.0, 40.0)
WHERE = re.compile(r"^(\w+)(?: full_scale_ua=([0-9.]+))?(?: vdd=[0-9.]+)?(?: sample \d+)?$")

# Drawn blocks: sign-off configuration and its area figures
DRAWN = {"array": ["array"], "bias": ["bias"], "calibration": ["cal_load", "preamp", "latch"]}
# Blocks not drawn, with their count in the circuit
BLOCKS = {"driver": 13, "out_switch": 1}
DEVICE = re.compile(r"^X\S+\s.*?\b(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|cap_cmim)\b(.*?)(;|$)", re.M)


def read_values(path):
    """Values of each row by range: a list of (where, value)."""
    table = {}
    with open(path, newline="") as source:
        for record in csv.DictReader(source):
            match = WHERE.match(record["where"])
            if not match:
                raise ValueError(f"{path}: unreadable place '{record['where']}'")
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} at {record['where']} has no value") from None
            full_scale = float(match.group(2)) if match.group(2) else None
            table.setdefault((record["row"], full_scale), []).append((record["where"], value))
    return table


def typical(values):
    """The typical corner's value without mismatch, else the mean of its samples."""
    plain = [value for where, value in values if where.startswith("tt ") and "sample" not in where]
    samples = [value for where, value in values if where.startswith("tt ")]
    if plain:
        return plain[0]
    return sum(samples) / len(samples) if samples else None


def number(value):
    if value is None:
        return "-"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def runs(count):
    return f"{count} run" if count == 1 else f"{count} runs"


def table(values):
    lines = ["| Figure | Range | Min | Typical | Max | Limit | From |", "|---|---|---|---|---|---|---|"]
    for row, label, limit, source in ROWS:
        for full_scale in RANGES:
            found = values.get((row, full_scale))
            if not found:
                continue
            numbers = [value for _, value in found]
            lines.append(f"| {label} | {full_scale:g} uA | {number(min(numbers))} | {number(typical(found))} "
                         f"| {number(max(numbers))} | {limit} | {source}, {runs(len(numbers))} |")
    return "\n".join(lines)


def device_area_um2(text):
    """Sum of drawn device areas (gates, resistor bodies, capacitor plates) in a subcircuit, in um2."""
    total = 0.0
    for match in DEVICE.finditer(text):
        size = dict(re.findall(r"\b(w|l|ng|m)=([0-9.]+)u?", match.group(2)))
        if "w" not in size or "l" not in size:
            raise ValueError(f"device without w and l: '{match.group(0)}'")
        total += float(size["w"]) * float(size["l"]) * float(size.get("m", 1))
    return total


def drawn_areas(reports):
    """Drawn area of each block from the area figures of the block sign-off reports."""
    lines = ["| Block | Drawn area | Sign-off |", "|---|---|---|"]
    total = 0.0
    for config, blocks in DRAWN.items():
        path = reports / config / "report.json"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run signoff run signoff/{config}.toml first")
        figures = json.loads(path.read_text()).get("figures", {})
        for block in blocks:
            area = figures.get(f"{block}.area_um2")
            if not isinstance(area, (int, float)) or not area > 0:
                raise SystemExit(f"{path}: no area figure for {block}")
            total += area
            lines.append(f"| `{block}` | {area:.0f} um2 | `signoff/{config}.toml` |")
    lines.append(f"| all drawn | {total:.0f} um2 | |")
    return "\n".join(lines)


def areas():
    lines = ["| Block | Count | Device area |", "|---|---|---|"]
    total = 0.0
    for block, count in BLOCKS.items():
        area = count * device_area_um2((ROOT / f"cells/{block}.spice").read_text())
        total += area
        lines.append(f"| `{block}` | {count} | {area:.0f} um2 |")
    lines.append(f"| all | | {total:.0f} um2 |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, nargs="?", default=ROOT / "build/signoff/dabim/spec/values.csv")
    args = parser.parse_args()
    if not args.values.exists():
        raise SystemExit(f"{args.values} is missing: run the sign-off first")
    print(table(read_values(args.values)))
    print()
    print(drawn_areas(args.values.parent.parent.parent))
    print()
    print(areas())
    return 0


if __name__ == "__main__":
    sys.exit(main())
