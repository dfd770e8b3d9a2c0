#!/usr/bin/env python3
"""Datasheet curves from a sign-off run's statistical benches.

python3 doc/plots/statistics.py build/signoff/alder_margin/spec doc

Writes butterfly.png (one fixed-seed sample of the extracted cell at fs, the read condition,
with the largest square of its worse lobe) and distributions.png (write trip and sense-amplifier
offset at every corner, one mark per fixed-seed sample).
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import snm as snm_measure  # noqa: E402

CORNERS = ["ff", "tt", "fs", "sf", "ss"]


def samples(folder, bench, figure, corner):
    """Every sample's figure of one bench at one corner, from the runs' logs."""
    values = []
    for log in sorted((Path(folder) / bench).glob(f"{corner}_sample_*/run.log")):
        found = re.findall(rf"(?m)^{figure} = (\S+)", log.read_text())
        if not found:
            raise SystemExit(f"{log}: no {figure}")
        values.append(float(found[-1]))
    if not values:
        raise SystemExit(f"{folder}/{bench}: no samples at {corner}")
    return values


def square(one, two, value):
    """Corners of the largest square of the worse lobe, in (q, qb), found as in measure.snm."""
    q_one, qb_one = one
    qb_two, q_two = two
    u_one, v_one = (qb_one - q_one) / math.sqrt(2), (q_one + qb_one) / math.sqrt(2)
    u_two, v_two = (qb_two - q_two) / math.sqrt(2), (q_two + qb_two) / math.sqrt(2)
    u_one, v_one = u_one[::-1], v_one[::-1]
    grid = np.union1d(u_one, u_two)
    grid = grid[(grid >= max(u_one[0], u_two[0])) & (grid <= min(u_one[-1], u_two[-1]))]
    top, bottom = np.interp(grid, u_one, v_one), np.interp(grid, u_two, v_two)
    index = int(np.argmin(np.abs(np.abs(top - bottom) / math.sqrt(2) - value)))
    corners = [((v - grid[index]) / math.sqrt(2), (grid[index] + v) / math.sqrt(2)) for v in (top[index], bottom[index])]
    (q_a, qb_a), (q_b, qb_b) = corners
    return min(q_a, q_b), min(qb_a, qb_b), abs(q_a - q_b)


def butterfly(folder, output):
    run = Path(folder) / "snm" / "fs_sample_1"
    one = snm_measure.read_curve(run / "butterfly_q.txt")
    two = snm_measure.read_curve(run / "butterfly_qb.txt")
    value = snm_measure.snm(one, two)
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axes.plot(one[0], one[1], label="q forced")
    axes.plot(two[1], two[0], label="qb forced")
    q_low, qb_low, side = square(one, two, value)
    axes.add_patch(plt.Rectangle((q_low, qb_low), side, side, fill=False, color="black", linewidth=0.8))
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.set_title(f"read butterfly, fs sample 1, extracted cell\nSNM {value * 1000:.1f} mV", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def distributions(folder, output):
    figure, (trip_axes, offset_axes) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for row, corner in enumerate(CORNERS):
        trips = samples(folder, "write_trip", "trip_mv", corner)
        offsets = samples(folder, "sa_offset", "offset_mv", corner)
        trip_axes.plot(trips, [row] * len(trips), "|", markersize=9)
        offset_axes.plot(offsets, [row] * len(offsets), "|", markersize=9)
        for axes, values in ((trip_axes, trips), (offset_axes, offsets)):
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
            axes.annotate(f"{mean:.0f} / {sigma:.1f}", (max(values), row), xytext=(4, -3),
                          textcoords="offset points", fontsize=6)
    for axes in (trip_axes, offset_axes):
        axes.set_yticks(range(len(CORNERS)))
        axes.set_yticklabels(CORNERS)
        axes.grid(alpha=0.3)
    trip_axes.set_xlabel("write trip (mV), mean / sigma")
    offset_axes.set_xlabel("sense-amplifier offset (mV), mean / sigma")
    trip_axes.set_title("extracted cell, 40 samples a corner", fontsize=8)
    offset_axes.set_title("extracted column, 30 samples a corner", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: statistics.py SPEC_FOLDER OUTPUT_FOLDER")
    butterfly(sys.argv[1], Path(sys.argv[2]) / "butterfly.png")
    distributions(sys.argv[1], Path(sys.argv[2]) / "distributions.png")
