#!/usr/bin/env python3
"""Draws CLK-to-SAE delay against code at every corner from a sign-off run's delay_line logs.

python3 doc/plots/delay_codes.py build/signoff/alder_margin/spec/delay_line doc/delay_codes.png
"""

import re
import sys
from pathlib import Path

from code_axes import figure_against_code, save

CORNERS = ["ff", "tt", "fs", "sf", "ss"]


def delays(log):
    text = log.read_text()
    found = {int(code): float(value) for code, value in re.findall(r"(?m)^delay_c([0-7])_ps = (\S+)", text)}
    if sorted(found) != list(range(8)):
        raise SystemExit(f"{log}: the eight delays are not all there")
    return [found[code] / 1000 for code in range(8)]


def main(folder, output):
    figure, axes = figure_against_code()
    for corner in CORNERS:
        log = Path(folder) / corner / "run.log"
        if not log.exists():
            raise SystemExit(f"{log} is missing")
        axes.plot(range(8), delays(log), marker="o", markersize=3, label=corner)
    save(figure, axes, "CLK to SAE (ns)", "sense-enable delay, schematic, second read", output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: delay_codes.py RUN_FOLDER OUTPUT")
    main(*sys.argv[1:])
