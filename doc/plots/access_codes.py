#!/usr/bin/env python3
"""Draws the model's CLK-to-Q against code at every corner from a sign-off run's model bench.

python3 doc/plots/access_codes.py build/signoff/alder_margin/spec/model doc/access_codes.png

The model puts Q t_out after SAE, so a correct read's access is t_sae[code] + t_out, with both
taken from the block simulations of the model bench at that corner (model_access.params).
"""

import sys
from pathlib import Path

from code_axes import figure_against_code, save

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


def main(folder, output):
    figure, axes = figure_against_code()
    for corner in CORNERS:
        path = Path(folder) / corner / "model_access.params"
        if not path.exists():
            raise SystemExit(f"{path} is missing")
        sae, out = parameters(path)
        axes.plot(range(8), [t + out for t in sae], marker="o", markersize=3, label=corner)
    axes.axhline(5, color="grey", linewidth=0.8, linestyle="--")
    save(figure, axes, "CLK to Q (ns)", "access against code, model with block parameters", output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: access_codes.py MODEL_RUN_FOLDER OUTPUT")
    main(*sys.argv[1:])
