import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import snm

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def step_curves(threshold_one, threshold_two, width=1e-6):
    """Ideal inverters: curve 1 switches at q = threshold_one, curve 2 at qb = threshold_two."""
    def curve(threshold):
        forced = np.concatenate((np.linspace(0.0, threshold - width, 20),
                                 np.linspace(threshold + width, VDD, 20)))
        return forced, np.where(forced < threshold, VDD, 0.0)
    return curve(threshold_one), curve(threshold_two)


def linear_inverter(gain):
    forced = np.linspace(0.0, VDD, 241)
    response = np.clip(VDD / 2 - gain * (forced - VDD / 2), 0.0, VDD)
    return forced, response


def write_curve(path, forced, response):
    with open(path, "w") as handle:
        for index, (x, y) in enumerate(zip(forced, response)):
            handle.write(f" {index * 1e-3:.10e}  {x:.10e}  {y:.10e} \n")


# known answers

def test_step_inverters_give_rectangle_lobes():
    # lobes are [0, 0.5] x [0.6, 1.2] and [0.5, 1.2] x [0, 0.6]
    upper_left, lower_right = snm.lobes(*step_curves(0.5, 0.6))
    assert upper_left == pytest.approx(0.5, abs=1e-5)
    assert lower_right == pytest.approx(0.6, abs=1e-5)


def test_worse_lobe_is_taken_in_either_order():
    assert snm.snm(*step_curves(0.5, 0.6)) == pytest.approx(0.5, abs=1e-5)
    assert snm.snm(*step_curves(0.7, 0.6)) == pytest.approx(0.5, abs=1e-5)
    upper_left, lower_right = snm.lobes(*step_curves(0.7, 0.6))
    assert upper_left == pytest.approx(0.6, abs=1e-5)
    assert lower_right == pytest.approx(0.5, abs=1e-5)


def test_linear_inverters():
    # clipped linear inverters of gain g: the square is VDD (g - 1) / (2 g)
    for gain in (2.0, 4.0):
        curve = linear_inverter(gain)
        upper_left, lower_right = snm.lobes(curve, curve)
        expected = VDD * (gain - 1) / (2 * gain)
        assert upper_left == pytest.approx(expected, abs=1e-9)
        assert lower_right == pytest.approx(expected, abs=1e-9)


def test_monostable_cell_has_no_margin():
    # curve 2 never leaves the q = 1 rail, so the q = 0 state cannot hold
    forced = np.linspace(0.0, VDD, 121)
    curve_one = linear_inverter(4.0)
    curve_two = (forced, VDD - 0.01 * forced)
    upper_left, lower_right = snm.lobes(curve_one, curve_two)
    assert upper_left == 0.0
    assert lower_right > 0.3
    assert snm.snm(curve_one, curve_two) == 0.0


def largest_square(fits, corners, limit):
    best = 0.0
    for x0, y0 in corners:
        if not fits(x0, y0, 0.0):
            continue
        low, high = 0.0, limit
        for _ in range(30):
            middle = (low + high) / 2
            low, high = (middle, high) if fits(x0, y0, middle) else (low, middle)
        best = max(best, low)
    return best


def test_simulated_butterfly_matches_square_search():
    # one mismatch sample at fs, 1.08 V, with unequal lobes
    supply = 1.08
    curve_one = snm.read_curve(CASES / "butterfly_fs_q.txt")
    curve_two = snm.read_curve(CASES / "butterfly_fs_qb.txt")
    (q_one, qb_one), (qb_two, q_two) = curve_one, curve_two

    def qb_of(q):
        return np.interp(q, q_one, qb_one)

    def q_of(qb):
        return np.interp(qb, qb_two, q_two)

    def boxed(x0, y0, side):
        return x0 + side <= supply and y0 + side <= supply

    def fits_upper_left(x0, y0, side):
        return boxed(x0, y0, side) and y0 + side <= qb_of(x0 + side) and x0 >= q_of(y0)

    def fits_lower_right(x0, y0, side):
        return boxed(x0, y0, side) and x0 + side <= q_of(y0 + side) and y0 >= qb_of(x0)

    grid = np.linspace(0.0, supply, 1081)
    upper_left = largest_square(fits_upper_left, [(q_of(y), y) for y in grid], supply)
    lower_right = largest_square(fits_lower_right, [(x, qb_of(x)) for x in grid], supply)
    assert abs(upper_left - lower_right) > 0.02

    lobes = snm.lobes(curve_one, curve_two)
    assert lobes[0] == pytest.approx(upper_left, abs=2e-4)
    assert lobes[1] == pytest.approx(lower_right, abs=2e-4)
    assert snm.snm(curve_one, curve_two) == pytest.approx(min(upper_left, lower_right), abs=2e-4)


# bad input

def test_missing_file_raises(tmp_path):
    with pytest.raises(snm.CurveError):
        snm.read_curve(tmp_path / "absent.txt")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(snm.CurveError):
        snm.read_curve(path)


def test_non_numeric_line_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    write_curve(path, *linear_inverter(4.0))
    with open(path, "a") as handle:
        handle.write(" 1.0e+00  nan?  x\n")
    with pytest.raises(snm.CurveError):
        snm.read_curve(path)


def test_rising_curve_raises():
    forced, response = linear_inverter(4.0)
    with pytest.raises(snm.CurveError):
        snm.lobes((forced, response[::-1]), (forced, response))


def test_short_and_non_finite_curves_raise():
    forced, response = linear_inverter(4.0)
    with pytest.raises(snm.CurveError):
        snm.lobes((forced[:5], response[:5]), (forced, response))
    broken = response.copy()
    broken[100] = np.nan
    with pytest.raises(snm.CurveError):
        snm.lobes((forced, response), (forced, broken))


# post entry point

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figure(tmp_path):
    curve = linear_inverter(4.0)
    for name in snm.CURVE_FILES:
        write_curve(tmp_path / name, *curve)
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "snm_mv = 450.00"


def test_post_fails_without_figure(tmp_path):
    write_curve(tmp_path / snm.CURVE_FILES[0], *linear_inverter(4.0))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout

    (tmp_path / snm.CURVE_FILES[1]).write_text("Error: no such vector\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
