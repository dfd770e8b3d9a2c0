import numpy as np
import pytest

from measure import stats


def test_snm_lower_bound_known_answer():
    assert stats.lower_bound(123.1, 15.6, 3) == pytest.approx(76.3, abs=1e-9)


def test_upper_bound():
    assert stats.upper_bound(510.0, 25.0, 4) == pytest.approx(610.0, abs=1e-9)


def test_fit_uses_bessel_correction():
    values = [1.0, 2.0, 3.0, 4.0]
    mean, sigma = stats.gaussian_fit(values)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5.0 / 3.0))


def test_fit_recovers_drawn_gaussian():
    values = np.random.default_rng(7).normal(123.1, 15.6, 20000)
    mean, sigma = stats.gaussian_fit(values)
    assert mean == pytest.approx(123.1, abs=0.5)
    assert sigma == pytest.approx(15.6, rel=0.03)
    assert stats.sample_lower_bound(values, 3) == pytest.approx(76.3, abs=1.5)
    assert stats.sample_upper_bound(values, 3) == pytest.approx(169.9, abs=1.5)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [[1.0, 2.0]]])
def test_bad_samples_raise(values):
    with pytest.raises(ValueError):
        stats.gaussian_fit(values)


def test_negative_sigma_raises():
    with pytest.raises(ValueError):
        stats.lower_bound(123.1, -15.6, 3)
