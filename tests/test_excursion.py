"""Peak excursion after power-down release."""
import numpy as np
import pytest

from nevlin.excursion import peak_excursion
from nevlin.table import ExtractError


def test_overshoot_of_a_ringing_step():
    time = np.linspace(0, 4e-6, 4001)
    step = np.where(time > 0.2e-6, 0.15 * (1 + 2 * np.exp(-(time - 0.2e-6) / 0.3e-6)
                                             * np.sin(2 * np.pi * 2e6 * (time - 0.2e-6))), 0.0)
    peak, when = peak_excursion(time, step, 0.2e-6)
    index = np.argmax(step)
    assert peak == pytest.approx(step[index])
    assert when == pytest.approx(time[index])


def test_negative_peak_keeps_its_sign():
    time = np.linspace(0, 1, 11)
    value = np.array([0, 9, 0, 0, -3, 0, 2, 0, 0, 0, 0.0])
    assert peak_excursion(time, value, 0.25) == (-3.0, pytest.approx(0.4))
    assert peak_excursion(time, value, 0.0) == (9.0, pytest.approx(0.1))


@pytest.mark.parametrize("time, value, start", [
    ([0.0, 1.0], [1.0, 2.0], 2.0),
    ([0.0, 1.0, 1.0], [1.0, 2.0, 3.0], 0.0),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 3.0], 0.0),
    ([0.0], [1.0], 0.0),
])
def test_bad_waveforms_fail(time, value, start):
    with pytest.raises(ExtractError):
        peak_excursion(time, value, start)
