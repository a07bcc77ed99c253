import math
import os

import numpy as np


class MeasurementError(Exception):
    pass


def load(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


def env_float(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"{name}={value!r} is not a number")


def resample(time, values, start, stop, points):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, time, values)


def average(time, values, start, stop):
    grid, samples = resample(time, values, start, stop, 20001)
    return np.trapezoid(samples, grid) / (stop - start)


def whole_window(start, stop, frequency):
    """The longest run of whole periods of frequency from start that ends by stop."""
    count = math.floor(abs(frequency) * (stop - start) + 1e-6)
    if count < 1:
        raise MeasurementError(f"{stop - start:.4g} s holds no whole period at {frequency:.6g} Hz")
    return start + count / abs(frequency), count


def phasor(time, values, frequency, start, stop, points_per_period=64):
    """Complex amplitude c of a real tone, values = Re(c exp(j 2 pi f t)), over whole periods."""
    stop, count = whole_window(start, stop, frequency)
    grid, samples = resample(time, values, start, stop, count * points_per_period + 1)
    kernel = np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.trapezoid(samples * kernel, grid) / (stop - start)


def rotation(time, complex_values, frequency, start, stop, points_per_period=64):
    """Coefficient of exp(j 2 pi f t) in a complex record, f of either sign, over whole periods."""
    stop, count = whole_window(start, stop, frequency)
    grid, real = resample(time, complex_values.real, start, stop, count * points_per_period + 1)
    _, imaginary = resample(time, complex_values.imag, start, stop, count * points_per_period + 1)
    kernel = np.exp(-2j * math.pi * frequency * grid)
    return np.trapezoid((real + 1j * imaginary) * kernel, grid) / (stop - start)


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, values, level):
    """Rise and fall times of every whole pulse above level."""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            found.append((rise, later[0]))
    return found


def whole_periods(stop, frequency, span):
    """Start of the longest run of whole periods of frequency that fits in span and ends at stop."""
    count = math.floor(span * frequency + 1e-9)
    if count < 1:
        raise MeasurementError(f"{span:.4g} s holds no whole period at {frequency:.4g} Hz")
    return stop - count / frequency


def db(ratio):
    if not ratio > 0:
        raise MeasurementError(f"ratio {ratio!r} has no decibel value")
    return 20.0 * math.log10(ratio)


def report(**figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
