#!/usr/bin/env python3
"""Draws yield against code from the yield sweep's record.

python3 doc/plots/yield_codes.py records/yield_sweep.rst doc/yield_codes.png
"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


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
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, rows in tables(open(record).read()).items():
        codes = [int(row[0]) for row in rows]
        axes.plot(codes, [row[1] for row in rows], marker="o", markersize=3, label=f"{corner}, fitted sigmas")
        axes.plot(codes, [1 - row[3] for row in rows], linestyle="--", linewidth=0.8,
                  label=f"{corner}, 95% lower bound, sigmas wider")
    axes.set_xlabel("CODE")
    axes.set_ylabel("macro yield")
    axes.set_title("yield against code, model with mismatch spreads", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: yield_codes.py RECORD OUTPUT")
    main(*sys.argv[1:])
