#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import random
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/bist.sv", ROOT / "model/sram16x16_model.sv", ROOT / "bench/yield_walk_tb.sv"]
PROBE_SOURCES = [ROOT / "model/sram16x16_model.sv", ROOT / "bench/model_read_tb.sv"]
SAMPLES = ROOT / "build/signoff/yield.sim.{bench}/spec/{bench}"
TIMING = ROOT / "build/signoff/alder_margin.sim.model/spec/model/{corner}/model_access.params"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# The model bench's lines that do not depend on mismatch. Its nominal read current stays, because the
# resolve time is reckoned from the nominal read; the cell lines of each macro come after it.
NOMINAL_KEYS = ("vdd_v", "wordline_ns", "read_shape", "bitline_shape", "t_sae_ns", "t_out_ns", "tau_ns", "c_bl_ff",
                "i_read_ua")

# read currents of the weak cell, as fractions of the nominal read current
WEAK = (0.5, 0.7)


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
            if line.split()[:1] and line.split()[0] in NOMINAL_KEYS}
    missing = [key for key in NOMINAL_KEYS if key not in kept]
    if missing:
        raise SweepError(f"{path} lacks {', '.join(missing)}")
    return kept


def differentials(probe, folder, base, current, corner):
    """The model's own differential (mV) at every code for a cell of the given read current on both sides."""
    params = folder / f"{corner}_probe.params"
    sequence = folder / f"{corner}_probe.sequence"
    params.write_text("\n".join(list(base.values()) + [f"i_read_ua {current:.6g} {current:.6g}", "offset_mv 0",
                                                          "word 0 ffff"]) + "\n")
    sequence.write_text("".join(f"0 0 0000 ffff {code}\n" for code in range(8)))
    done = subprocess.run(["vvp", "-n", str(probe), f"+params={params}", f"+sequence={sequence}", "+en_rise=1"],
                          capture_output=True, text=True)
    values = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    found = [values.get(f"model_read{code}_dv_mv") for code in range(8)]
    if done.returncode != 0 or None in found:
        raise SweepError(f"the model's differential probe at {corner} failed:\n{done.stdout}{done.stderr}")
    return found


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


def lowest_passing(result):
    return result["pass_code"] if result["pass_valid"] else 8


def sweep(corner, macros, seed, compiled, folder):
    cells = samples("cell_current", corner, ["i_read0_ua", "i_read1_ua", "held0_low_v", "held1_low_v"])
    offsets = samples("sa_offset", corner, ["offset_mv"])
    spreads = {"i_read0_ua": Spread(cells["i_read0_ua"]), "i_read1_ua": Spread(cells["i_read1_ua"]),
               "offset_mv": Spread(offsets["offset_mv"])}
    flipped = sum(low > 0.3 for low in cells["held0_low_v"] + cells["held1_low_v"])
    base = timing(corner)
    nominal = (spreads["i_read0_ua"].mean + spreads["i_read1_ua"].mean) / 2

    # The fitted sigmas, then every sigma two standard errors wider. At the fitted sigmas each part is
    # walked again with one cell, placed at random, at each weak fraction of the nominal current.
    results = {}
    higher = {fraction: 0 for fraction in WEAK}
    for widen in (0, 2):
        generator = random.Random(seed)
        placement = random.Random(seed + 1)
        lowest = []
        for index in range(macros):
            lines = list(base.values())
            read0, read1, offset = spreads["i_read0_ua"], spreads["i_read1_ua"], spreads["offset_mv"]
            lines += [f"offset_mv {column} {offset.draw(generator, widen):.4f}" for column in range(16)]
            lines += [f"cell {row} {column} {max(read0.draw(generator, widen), 0.0):.4f} {max(read1.draw(generator, widen), 0.0):.4f}"
                      for row in range(16) for column in range(16)]
            lowest.append(lowest_passing(walk(compiled, folder, lines, corner, index)))
            if widen:
                continue
            row, column = placement.randrange(16), placement.randrange(16)
            for fraction in WEAK:
                current = fraction * nominal
                weak = walk(compiled, folder, lines + [f"cell {row} {column} {current:.4f} {current:.4f}"], corner, index)
                higher[fraction] += lowest_passing(weak) > lowest[-1]
        results[widen] = [sum(code <= limit for code in lowest) / macros for limit in range(8)]
    return spreads, flipped, base, nominal, results, {fraction: count / macros for fraction, count in higher.items()}


def interval(fraction, total):
    """Wilson 95% interval of a binomial fraction."""
    z = 1.96
    centre = (fraction + z * z / (2 * total)) / (1 + z * z / total)
    half = z * math.sqrt(fraction * (1 - fraction) / total + z * z / (4 * total * total)) / (1 + z * z / total)
    return max(centre - half, 0.0), min(centre + half, 1.0)


def bound(passed, total):
    """Upper 95% bound on the failing fraction when none of total failed, else the fraction itself."""
    failed = round((1 - passed) * total)
    return 3 / total if failed == 0 else failed / total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--macros", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=1, help="corners swept at once")
    parser.add_argument("--schematic", action="store_true", help="the samples and the model bench ran on schematics")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    folder = ROOT / "build/yield_sweep"
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "yield_walk.vvp"
    probe = folder / "model_read.vvp"
    for top, target, sources in (("yield_walk_tb", compiled, SOURCES), ("model_read_tb", probe, PROBE_SOURCES)):
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(target),
                                *map(str, sources)], capture_output=True, text=True)
        if built.returncode != 0:
            raise SweepError(f"iverilog stopped with exit code {built.returncode}:\n{built.stdout}{built.stderr}")

    view = "schematic" if args.schematic else "extracted"
    text = [
        "Yield sweep",
        "===========",
        "",
        "Written by ``make yield-sweep`` (``bench/yield_sweep.py``), do not edit. Each macro of the",
        "sweep is the timed model with 256 cells whose two read currents, and 16 columns whose",
        "sense-amplifier offsets, are drawn from Gaussians fitted to mismatch samples of the block",
        f"benches (``bench/yield.toml``: ``cell_current`` on the {view} bitcell, ``sa_offset`` on",
        f"the {view} column). The wordline, read-current and bitline tables, sense-enable and output",
        "timing, regeneration time, bitline capacitance and the nominal read current that the resolve",
        "time is reckoned from are the model bench's at the same corner, without mismatch. The",
        "controller walks every macro from code 7 down to code 0",
        f"(``bench/yield_walk_tb.sv``), {args.macros} macros a corner, seed {args.seed}. A macro passes",
        "a code when its walk passed that code and every code above it. Every differential below comes",
        "from the model's own equations.",
        "",
        "Each macro at the fitted sigmas is walked again with one cell, at a place drawn at random, set",
        "to a fraction of the nominal read current on both sides. A higher stop means that its lowest",
        "passing code is above that of the same macro without the weak cell.",
        "",
    ]
    # every corner writes its own parameter files, so corners can be swept side by side
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        swept = {corner: pool.submit(sweep, corner, args.macros, args.seed, compiled, folder) for corner in args.corner}
        swept = {corner: future.result() for corner, future in swept.items()}
    for corner in args.corner:
        spreads, flipped, base, nominal, results, higher = swept[corner]
        weakest = min(max(spreads[name].mean - 6 * spreads[name].sigma, 0.0) for name in ("i_read0_ua", "i_read1_ua"))
        nominal_mv = differentials(probe, folder, base, nominal, corner)
        weak_mv = differentials(probe, folder, base, weakest, corner)
        sigma = spreads["offset_mv"].sigma
        count = spreads["offset_mv"].count
        text += [corner, "-" * len(corner), "",
                 f"Samples: {spreads['i_read0_ua'].count} of ``cell_current`` and {count} of ``sa_offset``; "
                 f"{flipped} read-current samples left the cell flipped (low node above 0.3 V).", "",
                 "Parameters taken from the model bench: " + "; ".join(f"``{line}``" for line in base.values()) + ".", "",
                 ".. list-table::", "   :header-rows: 1", "",
                 "   * - Figure", "     - Mean", "     - Sigma", "     - Standard error of sigma"]
        for name, spread in spreads.items():
            text += [f"   * - {name}", f"     - {spread.mean:.4g}", f"     - {spread.sigma:.4g}", f"     - {spread.error:.3g}"]
        text += ["", ".. list-table::", "   :header-rows: 1", "",
                 "   * - Code", "     - Yield, fitted sigmas", "     - Yield, sigmas two standard errors wider",
                 "     - Failing fraction, 95% upper bound at the wider sigmas",
                 "     - Differential of a nominal cell (mV)",
                 "     - Gain over the code below (mV)",
                 f"     - Differential of a cell 6 sigma weak, {weakest:.3g} uA (mV)",
                 "     - The same, in offset sigmas"]
        for code in range(7, -1, -1):
            gain = f"{nominal_mv[code] - nominal_mv[code - 1]:.1f}" if code else ""
            text += [f"   * - {code}", f"     - {results[0][code]:.4f}", f"     - {results[2][code]:.4f}",
                     f"     - {bound(results[2][code], args.macros):.4f}", f"     - {nominal_mv[code]:.1f}",
                     f"     - {gain}", f"     - {weak_mv[code]:.1f}", f"     - {weak_mv[code] / sigma:.1f}"]
        text += ["", ".. list-table::", "   :header-rows: 1", "",
                 "   * - Weak cell, share of the nominal read current",
                 "     - Read current (uA)",
                 "     - Macros that stop a code higher",
                 "     - 95% interval"]
        for fraction, share in higher.items():
            low, high = interval(share, args.macros)
            text += [f"   * - {fraction:.0%}", f"     - {fraction * nominal:.3g}", f"     - {share:.3f}",
                     f"     - {low:.3f} to {high:.3f}"]
        text.append("")
    Path(args.output).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"yield sweep: {error}", file=sys.stderr)
        sys.exit(1)
