#!/usr/bin/env python3
"""Draws yield against code from the yield sweep's record.

python3 doc/plots/yield_codes.py records/yield_sweep.rst doc/yield_codes.png
"""

import re
import sys

from code_axes import figure_against_code, save


def tables(text):
    """Per corner, the rows of the code table (its header cells hold spaces, so only the numbers match)."""
    found = {}
    for corner, body in re.findall(r"(?ms)^(\w+)\n-+\n(.*?)(?=^\w+\n-+\n|\Z)", text):
        part = body[body.find("* - Code"):]
        cells = re.findall(r"(?m)^   [* ] - (\S+)$", part)
        rows = [cells[i:i + 6] for i in range(0, len(cells), 6)]
        if len(rows) != 8:
            raise SystemExit(f"corner {corner}: the code table needs eight rows")
        found[corner] = [[float(value) for value in row] for row in rows]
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
