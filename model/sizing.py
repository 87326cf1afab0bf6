"""Array sizing by the iterative sub-binary procedure at 4 sigma."""

import argparse
import math
import sys

CONFIDENCE = 4.0
U_PER_CELL = 4  # the formula unit u is a quarter of a unit cell
# lsb_source current over one cell for each stack height k (bias bench, tt, 10 uA range)
STACK_RATIOS = {1: 1.0, 2: 0.5016, 3: 0.3344, 4: 0.2508, 5: 0.2005, 6: 0.1671, 7: 0.1432, 8: 0.1252}
SOURCES = 13
CODES = 255


def alpha_next(total_below, spread_u):
    """Largest alpha_j that keeps mu - 4 sigma of the gap at zero (equations of section 5.2.2)."""
    k = (CONFIDENCE * spread_u) ** 2
    x = 2.0 * (1.0 + total_below) + k
    y = (1.0 + total_below) ** 2 - k * total_below
    return (x - math.sqrt(x * x - 4.0 * y)) / 2.0


def lsb_choices(ratios, max_parallel=2):
    """Sizes in u that up to max_parallel lsb_source stacks make, keyed by their stack heights.

    ratios maps a stack height k to the simulated current of a k-stack over one cell.
    """
    for k, ratio in ratios.items():
        if not 0.0 < ratio <= 1.0:
            raise ValueError(f"stack ratio {ratio} for k = {k} is not between 0 and 1")
    choices = {(k,): ratio * U_PER_CELL for k, ratio in ratios.items()}
    if max_parallel >= 2:
        for a in ratios:
            for b in ratios:
                if b >= a:
                    choices[(a, b)] = (ratios[a] + ratios[b]) * U_PER_CELL
    return choices


def size_array(cell_spread, ratios=None, sources=SOURCES):
    """Return one dict a source: size in u, cells or stacks, spare redundancy.

    cell_spread is sigma/mean of one unit cell; the spread of u is twice that.
    Sources from one cell up are rounded down to whole cells (thesis, section 6.4);
    smaller ones are rounded down to the nearest size that one or two lsb_source stacks make.
    """
    if not 0.0 < cell_spread < 0.5:
        raise ValueError(f"cell spread {cell_spread} is not a fraction between 0 and 0.5")
    if ratios is None:
        ratios = STACK_RATIOS
    spread_u = cell_spread * math.sqrt(U_PER_CELL)
    choices = lsb_choices(ratios)

    table = []
    total = 0.0
    for j in range(sources):
        ideal = alpha_next(total, spread_u)
        if ideal >= U_PER_CELL:
            cells = int(ideal // U_PER_CELL)
            size = float(cells * U_PER_CELL)
            entry = {"cells": cells, "stacks": ()}
        else:
            fitting = [(value, -len(stacks), stacks) for stacks, value in choices.items() if value <= ideal]
            if not fitting:
                raise ValueError(f"no lsb_source stack fits source {j} ({ideal:.3f} u)")
            size, _, stacks = max(fitting)
            entry = {"cells": 0, "stacks": stacks}
        entry.update(index=j, ideal=ideal, size=size, below=total)
        table.append(entry)
        total += size

    lsb = total / CODES
    for entry in table:
        entry["spare_lsb"] = (entry["below"] - entry["size"]) / lsb
    return table, total


def first_calibrated(table, offset_span_lsb=1.0):
    """J0: the first source from which every source spans the offset with its spare redundancy."""
    j0 = len(table)
    for entry in reversed(table):
        if entry["spare_lsb"] < offset_span_lsb:
            break
        j0 = entry["index"]
    return j0


def format_table(table, total, cell_spread):
    lines = [f"cell spread {100 * cell_spread:.2f} %, u spread {200 * cell_spread:.2f} %, "
             f"sum {total:.2f} u ({total / U_PER_CELL:.2f} cells), 1 LSB = {total / CODES:.3f} u"]
    lines.append("| Source | " + " | ".join(str(e["index"]) for e in table) + " |")
    lines.append("|---" * (len(table) + 1) + "|")
    lines.append("| Size (u) | " + " | ".join(f"{e['size']:.2f}" for e in table) + " |")
    lines.append("| Cells or stacks | " + " | ".join(
        str(e["cells"]) if e["cells"] else "+".join(f"1/{k}" for k in e["stacks"]) for e in table) + " |")
    lines.append("| Spare redundancy (LSB) | " + " | ".join(f"{e['spare_lsb']:.2f}" for e in table) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spread_pct", type=float, help="unit cell current spread, sigma/mean in percent")

    args = parser.parse_args(argv)

    table, total = size_array(args.spread_pct / 100.0)
    print(format_table(table, total, args.spread_pct / 100.0))
    print(f"J0 = {first_calibrated(table)}")
    print("nominal weights in eighths of u, source 12 first: " +
          ", ".join(str(round(8 * e["size"])) for e in reversed(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
