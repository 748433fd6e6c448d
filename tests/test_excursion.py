"""Peak excursion after power-down release."""
import numpy as np
import pytest

from nevlin.excursion import dip, magnitude_ratio, peak_excursion, ratio_to_final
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


# magnitude ratio and dip

def test_ratio_takes_the_magnitude_of_a_swing_through_zero():
    time = np.linspace(0, 1, 11)
    value = np.array([0, 0, -0.3, 0, 0.1, 0.15, 0.148, 0.148, 0.148, 0.148, 0.148])
    assert magnitude_ratio(time, value, 0.1, 0.148) == pytest.approx(0.3 / 0.148)
    assert dip(time, value, 0.1, 0.148) == pytest.approx(-0.3)


def test_ratio_and_dip_follow_the_sign_of_the_final_value():
    time = np.linspace(0, 1, 6)
    rising = np.array([0, 0.05, 0.2, 0.14, 0.15, 0.15])
    assert magnitude_ratio(time, rising, 0, 0.15) == pytest.approx(0.2 / 0.15)
    assert magnitude_ratio(time, -rising, 0, -0.15) == pytest.approx(0.2 / 0.15)
    assert dip(time, rising, 0, 0.15) == pytest.approx(0.0)
    assert dip(time, -rising, 0, -0.15) == pytest.approx(0.0)
    assert dip(time, rising, 0, -0.15) == pytest.approx(-0.2)


def test_ratio_picks_the_larger_swing_in_either_order():
    time = np.linspace(0, 1, 5)
    first = np.array([0, 0.3, -0.1, 0.1, 0.1])
    second = np.array([0, -0.1, 0.3, 0.1, 0.1])
    assert magnitude_ratio(time, first, 0, 0.1) == pytest.approx(3.0)
    assert magnitude_ratio(time, second, 0, 0.1) == pytest.approx(3.0)
    assert dip(time, first, 0, 0.1) == pytest.approx(-0.1)
    assert dip(time, second, 0, 0.1) == pytest.approx(-0.1)


def test_ratio_ignores_what_comes_before_the_start():
    time = np.linspace(0, 1, 6)
    value = np.array([-0.5, 0.9, 0, 0.12, 0.1, 0.1])
    assert magnitude_ratio(time, value, 0.4, 0.1) == pytest.approx(1.2)
    assert dip(time, value, 0.4, 0.1) == pytest.approx(0.0)


@pytest.mark.parametrize("final", [0.0, float("nan"), float("inf")])
def test_ratio_and_dip_need_a_final_value(final):
    time = np.linspace(0, 1, 5)
    value = np.array([0, 0.1, 0.2, 0.1, 0.1])
    with pytest.raises(ExtractError):
        magnitude_ratio(time, value, 0, final)
    with pytest.raises(ExtractError):
        dip(time, value, 0, final)


@pytest.mark.parametrize("time, value, start", [
    ([0.0, 1.0], [1.0, 2.0], 2.0),
    ([0.0, float("nan"), 2.0], [1.0, 2.0, 3.0], 0.0),
    ([0.0, 1.0, 2.0], [1.0, float("inf"), 3.0], 0.0),
])
def test_ratio_and_dip_reject_bad_waveforms(time, value, start):
    with pytest.raises(ExtractError):
        magnitude_ratio(time, value, start, 1.0)
    with pytest.raises(ExtractError):
        dip(time, value, start, 1.0)


def test_ratio_to_final_matches_magnitude_ratio():
    time = np.linspace(0, 1, 101)
    value = 0.15 + 0.1 * np.sin(8 * time) * np.exp(-3 * time)
    peak, _ = peak_excursion(time, value, 0.0)
    assert ratio_to_final(peak, 0.15) == pytest.approx(magnitude_ratio(time, value, 0.0, 0.15))
    with pytest.raises(ExtractError):
        ratio_to_final(peak, 0.0)
