"""Datasheet table from a sign-off run"""

import argparse
import csv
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
    ("full_scale", "Full-scale error, all-OP word, output at 0.6 V", "at most 5 %", "transistors"),
    ("compliance", "Full-scale change, output 0.6 V to 0.8 V", "at most 0.5 LSB", "transistors"),
    ("compliance_high_supply", "Full-scale change at ss, 1.32 V, -20 C", "at most 0.5 LSB", "transistors"),
    ("noise", "Output noise at 100 kHz, full scale", "at most 6 pA/rtHz", "transistors, .noise"),
    ("supply", "Supply current, codes at 1 MHz", "at most 120 uA", "transistors and logic estimate"),
    ("calibration_cycles", "Start-up, reset release to READY", "at most 200 cycles", "transistors"),
    ("yield", "Instances with INL within 1 LSB", "at least 99 %", "model, 1000 instances"),
    ("yield_half_lsb", "Instances with INL within 0.5 LSB", "at least 99 %", "model, 1000 instances"),
    ("model_agreement", "Model against transistors, largest INL", "at most 0.3 LSB", "model and transistors"),
]
RANGES = ("10.0", "40.0")
WHERE = re.compile(r"^(\w+) full_scale_ua=([0-9.]+)")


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
            table.setdefault((record["row"], match.group(2)), []).append((record["where"], value))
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


def table(values):
    lines = ["| Figure | Range | Min | Typical | Max | Limit | From |", "|---|---|---|---|---|---|---|"]
    for row, label, limit, source in ROWS:
        for full_scale in RANGES:
            found = values.get((row, full_scale))
            if not found:
                continue
            numbers = [value for _, value in found]
            lines.append(f"| {label} | {float(full_scale):g} uA | {number(min(numbers))} | {number(typical(found))} "
                         f"| {number(max(numbers))} | {limit} | {source}, {len(numbers)} runs |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, nargs="?", default=ROOT / "build/signoff/dabim/spec/values.csv")
    args = parser.parse_args()
    if not args.values.exists():
        raise SystemExit(f"{args.values} is missing: run the sign-off first")
    print(table(read_values(args.values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
