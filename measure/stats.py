"""Gaussian fit to a fixed-seed mismatch sample and its N-sigma bounds."""

import math

import numpy as np


def gaussian_fit(values):
    """Mean and sigma of a sample.

    sigma is the sample standard deviation with Bessel's correction (n - 1),
    so that a 40-sample run does not understate the spread.
    """
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < 2:
        raise ValueError("a Gaussian fit needs at least two samples")
    if not np.all(np.isfinite(data)):
        raise ValueError("sample holds a non-finite value")
    return float(data.mean()), float(data.std(ddof=1))


def _check(mean, sigma, count):
    if not all(math.isfinite(x) for x in (mean, sigma, count)):
        raise ValueError("non-finite argument")
    if sigma < 0:
        raise ValueError("sigma must not be negative")
    if count < 0:
        raise ValueError("the number of sigmas must not be negative")


def lower_bound(mean, sigma, count):
    """mean - count x sigma"""
    _check(mean, sigma, count)
    return mean - count * sigma


def upper_bound(mean, sigma, count):
    """mean + count x sigma"""
    _check(mean, sigma, count)
    return mean + count * sigma


def sample_lower_bound(values, count):
    mean, sigma = gaussian_fit(values)
    return lower_bound(mean, sigma, count)


def sample_upper_bound(values, count):
    mean, sigma = gaussian_fit(values)
    return upper_bound(mean, sigma, count)
