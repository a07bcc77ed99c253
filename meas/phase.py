"""I/Q phase error and the spacing of each opposite pair from LO pulse centres, and the splitter's
true/complement skew."""
import argparse
import os
import sys

import numpy as np

from meas.waves import MeasurementError, crossings, env_float, load, pulses, report


def pulse_centres(time, values, level):
    return np.array([(rise + fall) / 2 for rise, fall in pulses(time, values, level)])


def centre_phasors(time, phases, level, period, periods):
    """Unit phasors of the pulse centres of each LO phase over the last whole periods."""
    start = time[-1] - (periods + 1.5) * period
    if start < time[0]:
        raise MeasurementError("record shorter than the periods asked for")
    centres = []
    for values in phases:
        found = pulse_centres(time, values, level)
        found = found[found > start]
        if found.size < periods:
            raise MeasurementError(f"{found.size} pulses found, {periods} needed")
        centres.append(found[:periods])
    return [np.exp(2j * np.pi * found / period) for found in centres]


def wrapped(degrees):
    return float((degrees + 180.0) % 360.0 - 180.0)


def phase_error(time, phases, level, period, periods):
    """Q phase minus I phase less 90 degrees, from the last whole periods of the four LO pulses."""
    lo0, lo90, lo180, lo270 = centre_phasors(time, phases, level, period, periods)
    half_turn = np.exp(-1j * np.pi)
    i_phasor = np.mean(lo0) + np.mean(lo180 * half_turn)
    q_phasor = np.mean(lo90) + np.mean(lo270 * half_turn)
    return wrapped(np.degrees(np.angle(q_phasor / i_phasor)) - 90.0)


def pair_spacing(time, phases, level, period, periods):
    """LO180 after LO0 and LO270 after LO90, each less 180 degrees."""
    lo0, lo90, lo180, lo270 = centre_phasors(time, phases, level, period, periods)
    return tuple(wrapped(np.degrees(np.angle(np.mean(late) / np.mean(early))) - 180.0)
                 for early, late in ((lo0, lo180), (lo90, lo270)))


def splitter_skew(time, true_clock, complement, level, start):
    """Complement edge minus true edge, the worse of the two edge kinds, in seconds."""
    skews = []
    for rising in (True, False):
        edges = crossings(time, true_clock, level, rising)
        edges = edges[edges > start]
        opposite = crossings(time, complement, level, not rising)
        if edges.size == 0 or opposite.size == 0:
            raise MeasurementError("no splitter edges")
        nearest = np.array([opposite[np.argmin(np.abs(opposite - edge))] for edge in edges])
        skews.append(float(np.mean(nearest - edges)))
    return max(skews, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--periods", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        flo = env_float("SIGNOFF_FLO")
        vdd = env_float("SIGNOFF_VDD")
        names = ["time", "lo0", "lo90", "lo180", "lo270", "clkt", "clkc"]
        record = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record), names)
        time = record["time"]
        period = 1.0 / flo
        phases = [record[name] for name in names[1:5]]
        error = phase_error(time, phases, vdd / 2, period, args.periods)
        pair_i, pair_q = pair_spacing(time, phases, vdd / 2, period, args.periods)
        skew = splitter_skew(time, record["clkt"], record["clkc"], vdd / 2, time[-1] - args.periods * period)
        report(error_deg=error, pair_i_deg=pair_i, pair_q_deg=pair_q, pair_deg=max(pair_i, pair_q, key=abs),
               skew_ps=skew * 1e12)
    except MeasurementError as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
