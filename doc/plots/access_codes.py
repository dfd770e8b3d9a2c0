#!/usr/bin/env python3
"""Draws the model's CLK-to-Q against code at every corner from a sign-off run's model bench.

python3 doc/plots/access_codes.py build/signoff/alder_margin/spec/model records/yield_sweep.rst doc/access_codes.png

The model puts Q t_out after SAE, so a correct read's access is t_sae[code] + t_out, with both
taken from the block simulations of the model bench at that corner (model_access.params). A code
at which the yield sweep loses any macro at that corner is drawn as an open marker off the curve,
because a part may read wrong there and its access time is not a guarantee.
"""

import sys
from pathlib import Path

from code_axes import figure_against_code, save
from yield_codes import tables

CORNERS = ["ff", "tt", "fs", "sf", "ss"]


def parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields:
            values[fields[0]] = fields[1:]
    for name in ("t_sae_ns", "t_out_ns"):
        if name not in values:
            raise SystemExit(f"{path}: no {name}")
    if len(values["t_sae_ns"]) != 8:
        raise SystemExit(f"{path}: t_sae_ns needs eight codes")
    return [float(v) for v in values["t_sae_ns"]], float(values["t_out_ns"][0])


def access(folder, corner):
    path = Path(folder) / corner / "model_access.params"
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    sae, out = parameters(path)
    return [t + out for t in sae]


def failing_codes(record):
    """Per corner, the codes at which the sweep's yield at the fitted sigmas is below one."""
    found = {}
    for corner, rows in tables(Path(record).read_text()).items():
        found[corner] = {int(row[0]): row[1] for row in rows if row[1] < 1.0}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SystemExit(f"{record}: no code table for {', '.join(missing)}")
    return found


def main(folder, record, output):
    failing = failing_codes(record)
    figure, axes = figure_against_code()
    for corner in CORNERS:
        times = access(folder, corner)
        good = [code for code in range(8) if code not in failing[corner]]
        line, = axes.plot(good, [times[code] for code in good], marker="o", markersize=3, label=corner)
        bad = sorted(failing[corner])
        if bad:
            axes.plot(bad, [times[code] for code in bad], linestyle="none", marker="o", markersize=5,
                      markerfacecolor="none", color=line.get_color())
    axes.plot([], [], linestyle="none", marker="o", markerfacecolor="none", color="grey",
              label="fails in some parts")
    axes.axhline(5, color="grey", linewidth=0.8, linestyle="--")
    save(figure, axes, "CLK to Q (ns)", "access against code, model with block parameters", output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: access_codes.py MODEL_RUN_FOLDER YIELD_RECORD OUTPUT")
    main(*sys.argv[1:])
