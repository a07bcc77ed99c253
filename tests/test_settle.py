import math

import numpy as np
import pytest

from meas import settle
from meas.waves import MeasurementError

FLO = 928e6


def relaxing(final, initial, tau, start=0.0, stop=300e-9, ripple=0.0, second=None, step=10e-12):
    time = np.arange(start, stop + step / 2, step)
    values = final + (initial - final) * np.exp(-(time - start) / tau)
    values = values + ripple * np.cos(2 * math.pi * 2 * FLO * time)
    if second is not None:
        size, tau_second = second
        values = values + size * np.exp(-(time - start) / tau_second)
    return time, values


def test_settled_value_of_one_pole_with_ripple():
    time, values = relaxing(0.010, 0.0, 56e-9, ripple=0.002)
    value = settle.settled(time, values, FLO, 50e-9, 300e-9, 20e-6)
    assert value == pytest.approx(0.010, abs=5e-6)
    plain = np.mean(values[time > 200e-9])
    assert abs(plain - 0.010) > 10 * abs(value - 0.010)


def test_falling_and_rising_records_give_their_own_ends():
    time, rising = relaxing(0.004, -0.003, 40e-9)
    _, falling = relaxing(-0.003, 0.004, 40e-9)
    assert settle.settled(time, rising, FLO, 30e-9, 300e-9, 20e-6) == pytest.approx(0.004, abs=5e-6)
    assert settle.settled(time, falling, FLO, 30e-9, 300e-9, 20e-6) == pytest.approx(-0.003, abs=5e-6)


def test_complex_record_and_its_time_constant():
    final, initial = 0.01 * np.exp(0.4j), -0.005j
    time, values = relaxing(final, initial, 70e-9)
    centres, means = settle.period_means(time, values, FLO, 20e-9, 300e-9)
    found, _, tau, _ = settle.fit_one_pole(centres, means)
    assert found == pytest.approx(final, abs=5e-6)
    assert tau == pytest.approx(70e-9, rel=0.05)
    assert settle.settled(time, values, FLO, 20e-9, 300e-9, 20e-6) == pytest.approx(final, abs=5e-6)


def test_second_slow_pole_is_refused():
    time, values = relaxing(0.01, 0.0, 30e-9, stop=300e-9, second=(0.004, 400e-9))
    with pytest.raises(MeasurementError, match="later window"):
        settle.settled(time, values, FLO, 20e-9, 300e-9, 20e-6)


def test_relative_tolerance_scales_with_the_value():
    time, values = relaxing(0.01, 0.0, 30e-9, stop=300e-9, second=(0.004, 400e-9))
    assert settle.settled(time, values, FLO, 20e-9, 300e-9, 20e-6, relative=0.5) == pytest.approx(0.01, abs=0.005)


def test_short_window_and_window_outside_the_record_fail():
    time, values = relaxing(0.01, 0.0, 30e-9)
    with pytest.raises(MeasurementError, match="periods"):
        settle.settled(time, values, FLO, 100e-9, 105e-9, 20e-6)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle.settled(time, values, FLO, 200e-9, 400e-9, 20e-6)
