"""Synthetic waveform records with known answers."""
import math

import numpy as np


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def stepped_tone(flo, amplitude, offset, wanted, image, ends, step=5e-12):
    """RFIN and I, Q for a tone at the LO stepped through 0, 90 and 180 degrees, or through 0 and
    180 degrees where two ends are given."""
    time = np.linspace(0.0, ends[-1], round(ends[-1] / step) + 1)
    if len(ends) == 2:
        theta = np.where(time < ends[0], 0.0, math.pi)
    else:
        theta = np.select([time < ends[0], time < ends[1]], [0.0, math.pi / 2], math.pi)
    rfin = amplitude * np.cos(2 * math.pi * flo * time + theta)
    baseband = offset + wanted * np.exp(1j * theta) + image * np.exp(-1j * theta)
    return {"time": time, "rfin": rfin, "outi": baseband.real, "outq": baseband.imag}


def lo_pulses(flo, vdd, q_delay, cycles=12, step=1e-12, edge=20e-12, delays=None):
    """Four 25% LO pulse trains, LO90 and LO270 delayed by q_delay beyond a quarter period, and each
    phase named in delays by its own extra delay."""
    delays = delays or {}
    period = 1 / flo
    time = np.arange(0.0, cycles * period, step)
    record = {"time": time}
    for index, name in enumerate(["lo0", "lo90", "lo180", "lo270"]):
        start = index * period / 4 + (q_delay if index % 2 else 0.0) + period / 8 + delays.get(name, 0.0)
        phase = np.mod(time - start, period)
        rise = np.clip(phase / edge, 0, 1)
        fall = np.clip((phase - period / 4) / edge, 0, 1)
        record[name] = vdd * (rise - fall)
    return record
