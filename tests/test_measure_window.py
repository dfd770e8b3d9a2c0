import pytest

from measure import window


def test_required_differential_known_answer():
    assert window.required_differential(3.0, 12.5, 4.9) == pytest.approx(64.25, abs=1e-9)


def test_weak_cell_window_known_answer():
    differential = window.required_differential(3.0, 12.5, 4.9)
    assert window.weak_cell_window(differential, 100e-6, 70e-6) == pytest.approx(91.79, abs=0.01)


def test_swapped_currents_raise():
    with pytest.raises(ValueError):
        window.weak_cell_window(64.25, 70e-6, 100e-6)


@pytest.mark.parametrize("currents", [(100e-6, 0.0), (0.0, 70e-6), (100e-6, -70e-6)])
def test_non_positive_currents_raise(currents):
    with pytest.raises(ValueError):
        window.weak_cell_window(64.25, *currents)


def test_negative_sigma_raises():
    with pytest.raises(ValueError):
        window.required_differential(3.0, -12.5, 4.9)
