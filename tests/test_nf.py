import math

import numpy as np
import pytest

from meas import nf


def test_noiseless_amplifier_leaves_lna_times_folding():
    frequencies = np.linspace(10e3, 500e3, 50)
    factor = nf.noise_factor(1.7, 1e-16, frequencies, np.zeros(50), np.ones(50), (10e3, 500e3))
    assert factor == pytest.approx(1.7 * math.pi ** 2 / 8, rel=1e-9)


def test_amplifier_share_known_answer():
    # an amplifier density 1.2 times the source's at unit gain adds exactly 1.2
    frequencies = np.linspace(10e3, 500e3, 50)
    source = 5.5e-17
    factor = nf.noise_factor(1.0, source, frequencies, np.full(50, 4.8 * source), np.full(50, 2.0), (10e3, 500e3))
    assert factor == pytest.approx(math.pi ** 2 / 8 + 1.2, rel=1e-9)


def test_flicker_counts_over_the_channel():
    # density falling as 1/f: the channel average is the log ratio over the span
    frequencies = np.linspace(10e3, 500e3, 20001)
    density = 1e-16 * 10e3 / frequencies
    factor = nf.noise_factor(1.0, 1e-16, frequencies, density, np.ones_like(frequencies), (10e3, 500e3))
    expected = math.pi ** 2 / 8 + 10e3 * math.log(50) / 490e3
    assert factor == pytest.approx(expected, rel=1e-3)


def test_source_reference_is_290_kelvin():
    # 4 k T0 Rs at a matched pin (half the source EMF), through gain 9 and the mixer's 1.8
    density = nf.source_density_at_baseband(9.0, 0.5)
    expected = (0.5 * math.sqrt(4 * 1.380649e-23 * 290 * 50) * 9 * 2 * 2 * math.sqrt(2) / math.pi) ** 2
    assert density == pytest.approx(expected, rel=1e-12)
    assert math.sqrt(density) == pytest.approx(7.29e-9, rel=0.01)


def test_lna_factor_of_a_noiseless_lna_is_one():
    assert nf.lna_noise_factor(0.0, 3.0) == 1.0
    source = 4 * 1.380649e-23 * 290 * 50 * 9.0
    assert nf.lna_noise_factor(source * 0.7, 3.0) == pytest.approx(1.7)


def test_empty_channel_fails():
    frequencies = np.linspace(1e6, 2e6, 10)
    with pytest.raises(nf.MeasurementError):
        nf.noise_factor(1.0, 1.0, frequencies, np.ones(10), np.ones(10), (10e3, 500e3))


def test_negative_density_fails():
    frequencies = np.linspace(10e3, 500e3, 10)
    with pytest.raises(nf.MeasurementError):
        nf.noise_factor(1.0, 1.0, frequencies, -np.ones(10), np.ones(10), (10e3, 500e3))


def test_command_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_FLO", "928e6")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert nf.main([]) == 1


def test_edge_factor_reads_the_lowest_point():
    frequencies = np.linspace(10e3, 500e3, 50)
    density = np.linspace(3.0, 1.0, 50)
    average, edge = nf.channel_factors(1.0, 1.0, frequencies, density, np.ones(50), (10e3, 500e3))
    assert edge == pytest.approx(math.pi ** 2 / 8 + 3.0)
    assert average == pytest.approx(math.pi ** 2 / 8 + 2.0)


def test_spot_factors_known_answer():
    frequencies = np.array([5e3, 10e3, 100e3, 500e3, 1e6])
    gain = np.full(5, 2.0)
    density = 4.0 * np.array([9.0, 8.0, 4.0, 2.0, 1.0])
    inside, spot = nf.spot_factors(1.0, 1.0, frequencies, density, gain, (10e3, 500e3))
    assert list(inside) == [10e3, 100e3, 500e3]
    assert list(spot) == pytest.approx([nf.FOLDING + 8.0, nf.FOLDING + 4.0, nf.FOLDING + 2.0])
    average, edge = nf.channel_factors(1.0, 1.0, frequencies, density, gain, (10e3, 500e3))
    assert edge == pytest.approx(nf.FOLDING + 8.0)
    assert nf.FOLDING + 2.0 < average < nf.FOLDING + 4.0
