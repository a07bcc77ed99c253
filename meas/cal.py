"""Calibration clocks, and the output offsets before trim and in reception after it."""
import argparse
import os
import sys

import numpy as np

from meas.waves import MeasurementError, average, crossings, env_float, load, report, whole_periods


def calibration_figures(record, vdd, flo, span):
    time = record["time"]
    level = vdd / 2
    releases = crossings(time, record["rst"], level, rising=True)
    if releases.size == 0:
        raise MeasurementError("reset is never released")
    release = releases[0]
    edges = crossings(time, record["calclk"], level, rising=True)
    edges = edges[edges > release]
    if edges.size < 4:
        raise MeasurementError("too few calibration clocks after reset")
    finished = crossings(time, record["done"], level, rising=True)
    finished = finished[finished > release]
    if finished.size == 0:
        raise MeasurementError("DONE never rises")
    clocks = int(np.count_nonzero(edges <= finished[0]))

    period = float(np.median(np.diff(edges)))
    first_trial = edges[2]
    untrimmed_i = average(time, record["outi"], first_trial + 0.1 * period, first_trial + 0.45 * period)
    untrimmed_q = average(time, record["outq"], first_trial + 0.1 * period, first_trial + 0.45 * period)

    stop = time[-1]
    start = whole_periods(stop, flo, span)
    if start < finished[0]:
        raise MeasurementError("reception record starts before DONE")
    offset_i = average(time, record["outi"], start, stop)
    offset_q = average(time, record["outq"], start, stop)
    return clocks, untrimmed_i, untrimmed_q, offset_i, offset_q


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--span", type=float, default=100e-9, help="reception averaging span, s")
    parser.add_argument("--flo", type=float, help="LO frequency, Hz (default: SIGNOFF_FLO)")
    args = parser.parse_args(argv)
    try:
        vdd = env_float("SIGNOFF_VDD")
        flo = args.flo if args.flo else env_float("SIGNOFF_FLO")
        names = ["time", "rst", "calclk", "done", "outi", "outq"]
        record = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record), names)
        clocks, untrimmed_i, untrimmed_q, offset_i, offset_q = calibration_figures(record, vdd, flo, args.span)
        report(clocks=clocks, untrimmed_i_mv=1e3 * untrimmed_i, untrimmed_q_mv=1e3 * untrimmed_q,
               offset_i_mv=1e3 * offset_i, offset_q_mv=1e3 * offset_q)
    except MeasurementError as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
