"""Seevinck's largest-square read SNM from the two halves of a butterfly.

Both transfer curves are turned by 45 degrees, so that the diagonal of a
square that fits in a lobe becomes a line of constant u. The largest square
in a lobe is the longest such line divided by the square root of two. The
worse lobe is the cell's SNM ("Variability in sub-100 nm SRAM designs",
section III).
"""

import math
import os
import sys

import numpy as np

CURVE_FILES = ("butterfly_q.txt", "butterfly_qb.txt")

# numerical ripple allowed on a falling transfer curve, in volts
RISE_TOLERANCE = 2e-3

MINIMUM_POINTS = 10


class CurveError(ValueError):
    pass


def read_curve(path):
    """Return (forced, response) from a wrdata file whose last two columns are the forced and the read node."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from error
    if not lines:
        raise CurveError(f"{path}: empty")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) < 2:
            raise CurveError(f"{path}:{number}: expected at least two columns")
        try:
            rows.append([float(field) for field in fields[-2:]])
        except ValueError as error:
            raise CurveError(f"{path}:{number}: not a number") from error
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def check_curve(forced, response, label="curve"):
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.ndim != 1 or forced.shape != response.shape:
        raise CurveError(f"{label}: forced and response differ in shape")
    if forced.size < MINIMUM_POINTS:
        raise CurveError(f"{label}: {forced.size} points, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise CurveError(f"{label}: non-finite value")
    if np.any(np.diff(forced) < 0):
        raise CurveError(f"{label}: forced node does not rise monotonically")
    if np.max(np.diff(response)) > RISE_TOLERANCE:
        raise CurveError(f"{label}: response rises, not an inverter transfer curve")
    if np.ptp(response) <= 0:
        raise CurveError(f"{label}: flat response")
    return forced, response


def _rotate(x, y):
    return (y - x) / math.sqrt(2), (x + y) / math.sqrt(2)


def _sign_runs(values):
    """Split values into runs of constant sign; zeros join the run before them."""
    signs = np.sign(values)
    nonzero = np.flatnonzero(signs)
    if nonzero.size == 0:
        return []
    signs[: nonzero[0]] = signs[nonzero[0]]
    for index in range(1, signs.size):
        if signs[index] == 0:
            signs[index] = signs[index - 1]
    edges = np.flatnonzero(np.diff(signs)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [signs.size]))
    return [(int(signs[a]), a, b) for a, b in zip(starts, stops)]


def lobes(curve_one, curve_two):
    """Largest squares (upper-left, lower-right) in volts.

    curve_one is (q, qb) with q forced, curve_two is (qb, q) with qb forced.
    Upper-left is the lobe around the state q = 0. A lobe that has collapsed
    (a monostable cell) is returned as 0.
    """
    q_one, qb_one = check_curve(*curve_one, label="curve 1")
    qb_two, q_two = check_curve(*curve_two, label="curve 2")

    u_one, v_one = _rotate(q_one, qb_one)
    u_two, v_two = _rotate(q_two, qb_two)

    # np.interp needs rising u, which falls along curve 1
    u_one, v_one = u_one[::-1], v_one[::-1]
    if np.any(np.diff(u_one) <= 0) or np.any(np.diff(u_two) <= 0):
        raise CurveError("rotated curve is not single valued")

    low = max(u_one[0], u_two[0])
    high = min(u_one[-1], u_two[-1])
    if high <= low:
        raise CurveError("curves do not overlap")
    grid = np.union1d(u_one, u_two)
    grid = grid[(grid >= low) & (grid <= high)]

    gap = np.interp(grid, u_one, v_one) - np.interp(grid, u_two, v_two)
    side = gap / math.sqrt(2)

    # in rising u the lower-right lobe (side < 0) comes just before the
    # upper-left lobe (side > 0), while the slivers beyond the stable points
    # come in the other order
    runs = _sign_runs(side)
    best = None
    for (sign_a, a0, a1), (sign_b, b0, b1) in zip(runs, runs[1:]):
        if sign_a < 0 < sign_b:
            lower_right = float(-side[a0:a1].min())
            upper_left = float(side[b0:b1].max())
            if best is None or min(upper_left, lower_right) > min(best):
                best = (upper_left, lower_right)
    if best is not None:
        return best

    # monostable: one lobe only
    upper_left = max(0.0, float(side.max()))
    lower_right = max(0.0, float(-side.min()))
    if upper_left >= lower_right:
        return upper_left, 0.0
    return 0.0, lower_right


def snm(curve_one, curve_two):
    """Read SNM in volts, the smaller of the two lobes."""
    return min(lobes(curve_one, curve_two))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        curve_one = read_curve(os.path.join(folder, CURVE_FILES[0]))
        curve_two = read_curve(os.path.join(folder, CURVE_FILES[1]))
        upper_left, lower_right = lobes(curve_one, curve_two)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm lobes: q=0 side {upper_left * 1e3:.2f} mV, q=1 side {lower_right * 1e3:.2f} mV", file=sys.stderr)
    print(f"snm_mv = {min(upper_left, lower_right) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
