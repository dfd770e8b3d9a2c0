#!/usr/bin/env python3
import argparse
import math
import random
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/bist.sv", ROOT / "model/sram16x16_model.sv", ROOT / "bench/yield_walk_tb.sv"]
SAMPLES = ROOT / "build/signoff/yield.sim.{bench}/spec/{bench}"
TIMING = ROOT / "build/signoff/alder_margin.sim.model/spec/model/{corner}/model.params"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SweepError(Exception):
    pass


def figures(path):
    return {key.lower(): float(value) for key, value in FIGURE.findall(path.read_text(errors="replace"))}


def samples(bench, corner, names):
    """Every figure of names from each mismatch sample of a bench at a corner."""
    runs = sorted(Path(str(SAMPLES).format(bench=bench)).glob(f"{corner}_sample_*/run.log"))
    if len(runs) < 2:
        raise SweepError(f"fewer than two samples of {bench} at {corner}; run make yield-samples first")
    found = {name: [] for name in names}
    for run in runs:
        values = figures(run)
        for name in names:
            if name not in values or not math.isfinite(values[name]):
                raise SweepError(f"{run} gives no {name}")
            found[name].append(values[name])
    return found


def timing(corner):
    path = Path(str(TIMING).format(corner=corner))
    if not path.is_file():
        raise SweepError(f"no model parameters at {corner} ({path}); run the model bench there first")
    kept = {line.split()[0]: line for line in path.read_text().splitlines()
            if line.split()[:1] and line.split()[0] in ("t_wl_ns", "t_sae_ns", "t_out_ns", "c_bl_ff")}
    if len(kept) != 4:
        raise SweepError(f"{path} lacks a timing line")
    return kept


def weak_differential(base, spreads, code):
    """Bitline differential (mV) at a code of a cell whose weaker side is 6 sigma below its mean."""
    window = max(float(base["t_sae_ns"].split()[1 + code]) - float(base["t_wl_ns"].split()[1]), 0.0)
    current = min(max(spreads[name].mean - 6 * spreads[name].sigma, 0.0) for name in ("i_read0_ua", "i_read1_ua"))
    return 1000 * current * window / float(base["c_bl_ff"].split()[1])


class Spread:
    def __init__(self, values):
        self.count = len(values)
        self.mean = statistics.fmean(values)
        self.sigma = statistics.stdev(values)
        # standard error of a Gaussian sigma estimated from count samples
        self.error = self.sigma / math.sqrt(2 * (self.count - 1))

    def draw(self, generator, widen):
        return generator.gauss(self.mean, self.sigma + widen * self.error)


def walk(compiled, folder, lines, corner, index):
    params = folder / f"{corner}_macro.params"
    params.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+params={params}"], capture_output=True, text=True)
    values = {key: int(float(value)) for key, value in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or "pass_valid" not in values:
        (folder / f"{corner}_macro{index}.log").write_text(done.stdout + done.stderr)
        raise SweepError(f"the walk of macro {index} at {corner} failed; see {folder / f'{corner}_macro{index}.log'}")
    return values


def sweep(corner, macros, seed, compiled, folder):
    cells = samples("cell_current", corner, ["i_read0_ua", "i_read1_ua", "held0_low_v", "held1_low_v"])
    offsets = samples("sa_offset", corner, ["offset_mv"])
    spreads = {"i_read0_ua": Spread(cells["i_read0_ua"]), "i_read1_ua": Spread(cells["i_read1_ua"]),
               "offset_mv": Spread(offsets["offset_mv"])}
    flipped = sum(low > 0.3 for low in cells["held0_low_v"] + cells["held1_low_v"])
    base = timing(corner)

    # the fitted sigmas, then every sigma two standard errors wider
    results = {}
    for widen in (0, 2):
        generator = random.Random(seed)
        lowest = []
        for index in range(macros):
            lines = list(base.values())
            read0, read1, offset = spreads["i_read0_ua"], spreads["i_read1_ua"], spreads["offset_mv"]
            lines += [f"offset_mv {column} {offset.draw(generator, widen):.4f}" for column in range(16)]
            lines += [f"cell {row} {column} {max(read0.draw(generator, widen), 0.0):.4f} {max(read1.draw(generator, widen), 0.0):.4f}"
                      for row in range(16) for column in range(16)]
            result = walk(compiled, folder, lines, corner, index)
            lowest.append(result["pass_code"] if result["pass_valid"] else 8)
        results[widen] = [sum(code <= limit for code in lowest) / macros for limit in range(8)]
    return spreads, flipped, base, results


def bound(passed, total):
    """Upper 95% bound on the failing fraction when none of total failed, else the fraction itself."""
    failed = round((1 - passed) * total)
    return 3 / total if failed == 0 else failed / total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--macros", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    folder = ROOT / "build/yield_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "yield_walk.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "yield_walk_tb", "-o", str(compiled),
                            *map(str, SOURCES)], capture_output=True, text=True)
    if built.returncode != 0:
        raise SweepError(f"iverilog stopped with exit code {built.returncode}:\n{built.stdout}{built.stderr}")

    text = [
        "Yield sweep",
        "===========",
        "",
        "Written by ``make yield-sweep`` (``bench/yield_sweep.py``), do not edit. Each macro of the",
        "sweep is the timed model with 256 cells whose two read currents, and 16 columns whose",
        "sense-amplifier offsets, are drawn from Gaussians fitted to mismatch samples of the block",
        "benches (``bench/yield.toml``: ``cell_current`` on the extracted bitcell, ``sa_offset`` on",
        "the extracted column). Wordline, sense-enable and output timing and the bitline capacitance",
        "are the model bench's at the same corner, without mismatch. The controller walks every",
        f"macro from code 7 down to code 0 (``bench/yield_walk_tb.sv``), {args.macros} macros a",
        f"corner, seed {args.seed}. A macro passes a code when its walk passed that code and every",
        "code above it.",
        "",
    ]
    for corner in args.corner:
        spreads, flipped, base, results = sweep(corner, args.macros, args.seed, compiled, folder)
        count = spreads["offset_mv"].count
        text += [corner, "-" * len(corner), "",
                 f"Samples: {spreads['i_read0_ua'].count} of ``cell_current`` and {count} of ``sa_offset``; "
                 f"{flipped} read-current samples left the cell flipped (low node above 0.3 V).", "",
                 "Timing taken from the model bench: " + "; ".join(f"``{line}``" for line in base.values()) + ".", "",
                 ".. list-table::", "   :header-rows: 1", "",
                 "   * - Figure", "     - Mean", "     - Sigma", "     - Standard error of sigma"]
        for name, spread in spreads.items():
            text += [f"   * - {name}", f"     - {spread.mean:.4g}", f"     - {spread.sigma:.4g}", f"     - {spread.error:.3g}"]
        text += ["", ".. list-table::", "   :header-rows: 1", "",
                 "   * - Code", "     - Yield, fitted sigmas", "     - Yield, sigmas two standard errors wider",
                 "     - Failing fraction, 95% upper bound at the wider sigmas",
                 "     - Differential of a cell 6 sigma weak (mV)",
                 "     - The same, in offset sigmas"]
        for code in range(7, -1, -1):
            weak = weak_differential(base, spreads, code)
            text += [f"   * - {code}", f"     - {results[0][code]:.4f}", f"     - {results[2][code]:.4f}",
                     f"     - {bound(results[2][code], args.macros):.4f}", f"     - {weak:.1f}",
                     f"     - {weak / spreads['offset_mv'].sigma:.1f}"]
        text.append("")
    Path(args.output).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"yield sweep: {error}", file=sys.stderr)
        sys.exit(1)
