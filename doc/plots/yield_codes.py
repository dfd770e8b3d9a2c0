#!/usr/bin/env python3
"""Draws yield against code from the yield sweep's record.

python3 doc/plots/yield_codes.py records/yield_sweep.rst doc/yield_codes.png
"""

import re
import sys

from code_axes import figure_against_code, save


def tables(text):
    """Per corner, the rows of the code table: code, yield at the fitted sigmas, yield at the wider sigmas and
    the failing fraction's upper bound."""
    found = {}
    for corner, body in re.findall(r"(?ms)^(\w+)\n-+\n(.*?)(?=^\w+\n-+\n|\Z)", text):
        start = body.find("* - Code")
        if start < 0:
            raise SystemExit(f"corner {corner}: no code table")
        rows = []
        for line in body[body.rfind("\n", 0, start) + 1:].split(".. list-table::")[0].splitlines():
            if line.startswith("   * - "):
                rows.append([line[7:].strip()])
            elif line.startswith("     - ") or line.rstrip() == "     -":
                rows[-1].append(line[7:].strip())
        rows = rows[1:]
        if len(rows) != 8 or any(len(row) < 4 for row in rows):
            raise SystemExit(f"corner {corner}: the code table needs eight rows of at least four cells")
        found[corner] = [[float(value) for value in row[:4]] for row in rows]
    if not found:
        raise SystemExit("no corner in the record")
    return found


def main(record, output):
    figure, axes = figure_against_code()
    for corner, rows in tables(open(record).read()).items():
        codes = [int(row[0]) for row in rows]
        axes.plot(codes, [row[1] for row in rows], marker="o", markersize=3, label=f"{corner}, fitted sigmas")
        axes.plot(codes, [1 - row[3] for row in rows], linestyle="--", linewidth=0.8,
                  label=f"{corner}, 95% lower bound, sigmas wider")
    save(figure, axes, "macro yield", "yield against code, model with mismatch spreads", output, default_code=False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: yield_codes.py RECORD OUTPUT")
    main(*sys.argv[1:])
