import math

import numpy as np
import pytest

from meas.waves import MeasurementError
from tools import model_response


def test_tone_gains_known_answer():
    offset, amplitude = 2e6, 0.5e-3
    time = np.linspace(0, 2e-6, 40001)
    baseband = 0.01 * np.exp(2j * math.pi * offset * time + 0.4j) + 0.001 * np.exp(-2j * math.pi * offset * time)
    record = {"time": time, "outi": baseband.real + 0.002, "outq": baseband.imag}
    wanted, image = model_response.tone_gains(record, offset, amplitude)
    assert wanted == pytest.approx(20.0, rel=1e-3)
    assert image == pytest.approx(2.0, rel=1e-3)


def test_tone_gains_swapped_quadrature_reads_as_image():
    offset = 2e6
    time = np.linspace(0, 2e-6, 40001)
    baseband = 0.01 * np.exp(2j * math.pi * offset * time)
    record = {"time": time, "outi": baseband.real, "outq": -baseband.imag}
    wanted, image = model_response.tone_gains(record, offset, 0.5e-3)
    assert wanted < 0.01 and image == pytest.approx(20.0, rel=1e-3)


def test_corner_frequency_known_answer():
    frequency = np.logspace(5, math.log10(60e6), 40)
    gain_db = 26 - 10 * np.log10(1 + (frequency / 3e6) ** 2)
    assert model_response.corner_frequency(frequency, gain_db) == pytest.approx(3e6, rel=0.03)


def test_corner_frequency_from_a_reference():
    frequency = np.logspace(5, math.log10(60e6), 40)
    gain_db = 26 - 10 * np.log10(1 + (frequency / 3e6) ** 2)
    assert model_response.corner_frequency(frequency, gain_db - 1, 26.0) < 3e6
    assert model_response.corner_frequency(frequency, gain_db, 26.0) == pytest.approx(3e6, rel=0.03)


def test_corner_frequency_needs_a_fall():
    frequency = np.logspace(5, 6, 10)
    with pytest.raises(MeasurementError):
        model_response.corner_frequency(frequency, np.full(10, 26.0))
    with pytest.raises(MeasurementError):
        model_response.corner_frequency(frequency[::-1], 26 - frequency / 1e5)


def test_offsets_hold_20_mhz_and_rise():
    grid = model_response.offsets()
    assert 20e6 in grid and grid[0] == 1e5 and grid[-1] == 60e6
    assert np.all(np.diff(grid) > 0)


def test_record_span_whole_periods():
    window, every = model_response.record_span(100e3, 928e6)
    assert window == pytest.approx(10e-6)
    assert every == 1 + int(10e-6 / 4000 * 32 * 928e6)
    window, every = model_response.record_span(20e6, 928e6)
    assert window == pytest.approx(400e-9)
    assert every == 3
    window, _ = model_response.record_span(3e6, 928e6)
    assert window == pytest.approx(2 / 3e6)
