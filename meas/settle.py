"""Settled value of a record that relaxes with one pole, read from a fit and checked on a later window.

The record is averaged over whole LO periods, so the ripple of the switching drops out, and
y = c + d exp(-(t - t0) / tau) is fitted with c and d complex. The same fit over the later part of
the window must give the same c, or the figure is refused: a second pole, a step inside the window
or a drift would show there.
"""
import math

import numpy as np

from meas.waves import MeasurementError, resample

TAU_LIMITS = (2e-9, 1e-6)
TAU_POINTS = 160
LATER = 1 / 3
MIN_PERIODS = 12


def period_means(time, values, frequency, start, stop, points_per_period=32):
    """Centres and means of the whole periods of frequency from start to stop."""
    count = math.floor((stop - start) * frequency + 1e-6)
    if count < MIN_PERIODS:
        raise MeasurementError(f"{stop - start:.4g} s holds {count} periods, a fit needs {MIN_PERIODS}")
    period = 1 / frequency
    stop = min(start + count * period, stop)
    _, real = resample(time, np.real(values), start, stop, count * points_per_period + 1)
    imaginary = np.zeros_like(real)
    if np.iscomplexobj(values):
        _, imaginary = resample(time, np.imag(values), start, stop, count * points_per_period + 1)
    samples = real + 1j * imaginary
    edges = samples[:-1].reshape(count, points_per_period)
    ends = samples[points_per_period::points_per_period]
    # trapezoid over each period
    means = (edges.sum(axis=1) - edges[:, 0] / 2 + ends / 2) / points_per_period
    centres = start + (np.arange(count) + 0.5) * period
    return centres, means


def fit_at(t, means, tau):
    basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)]).astype(complex)
    coefficients, _, _, _ = np.linalg.lstsq(basis, means, rcond=None)
    residual = float(np.sqrt(np.mean(np.abs(basis @ coefficients - means) ** 2)))
    return coefficients[0], coefficients[1], tau, residual


def fit_one_pole(centres, means):
    """Settled value c, initial part d at the first centre, tau and the rms residual of the best fit."""
    t = centres - centres[0]
    grid = np.geomspace(*TAU_LIMITS, TAU_POINTS)
    residuals = [fit_at(t, means, tau)[3] for tau in grid]
    best = int(np.argmin(residuals))

    # golden-section refinement of log tau between the grid neighbours
    low = math.log(grid[max(best - 1, 0)])
    high = math.log(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if fit_at(t, means, math.exp(first))[3] < fit_at(t, means, math.exp(second))[3]:
            high = second
        else:
            low = first
    return fit_at(t, means, math.exp((low + high) / 2))


def settled(time, values, frequency, start, stop, tolerance, relative=0.0):
    """Settled value of values from a one-pole fit over start to stop, refused when the fit over the
    later part of the window moves it by more than tolerance or relative times its size."""
    centres, means = period_means(time, values, frequency, start, stop)
    whole = fit_one_pole(centres, means)
    later = centres >= start + LATER * (stop - start)
    second = fit_one_pole(centres[later], means[later])
    tolerance = max(tolerance, relative * abs(whole[0]))
    if abs(whole[0] - second[0]) > tolerance:
        raise MeasurementError(f"settled value {complex(whole[0]):.4g} from {start:.4g} to {stop:.4g} s moves to "
                               f"{complex(second[0]):.4g} in the later window, more than {tolerance:.3g}")
    value = whole[0]
    return value if np.iscomplexobj(values) else float(value.real)
