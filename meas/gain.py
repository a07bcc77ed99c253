"""Conversion gain, sideband ratio and 20 MHz rejection from a phase-stepped tone at the LO."""
import argparse
import math
import os
import sys

import numpy as np

from meas.waves import MeasurementError, average, db, env_float, load, phasor, report, rotation, whole_periods


def solve_steps(z0, z90, z180):
    """Offset o, wanted part a and image part b of I + jQ = o + a exp(j theta) + b exp(-j theta)."""
    offset = (z0 + z180) / 2
    plus = (z0 - z180) / 2
    minus = (z90 - offset) / 1j
    return offset, (plus + minus) / 2, (plus - minus) / 2


def step_figures(record, flo, ends, span):
    time = record["time"]
    baseband = record["outi"] + 1j * record["outq"]
    outputs, amplitudes = [], []
    for end in ends:
        start = whole_periods(end, flo, span)
        outputs.append(average(time, baseband.real, start, end) + 1j * average(time, baseband.imag, start, end))
        amplitudes.append(abs(phasor(time, record["rfin"], flo, start, end)))
    offset, wanted, image = solve_steps(*outputs)
    rfin = float(np.mean(amplitudes))
    if not rfin > 0:
        raise MeasurementError("no tone at RFIN")
    return abs(wanted) / rfin, abs(wanted) / abs(image), rfin, offset


def offset_tone_gain(record, flo, offset_frequency, start, stop):
    time = record["time"]
    baseband = record["outi"] + 1j * record["outq"]
    wanted = rotation(time, baseband, offset_frequency, start, stop)
    rfin = abs(phasor(time, record["rfin"], flo + offset_frequency, start, stop))
    if not rfin > 0:
        raise MeasurementError("no offset tone at RFIN")
    return abs(wanted) / rfin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--ends", required=True, help="end times of the 0, 90 and 180 degree steps, s")
    parser.add_argument("--span", type=float, required=True, help="averaging span before each end, s")
    parser.add_argument("--offset-tone", type=float, help="offset of the second tone from the LO, Hz")
    parser.add_argument("--offset-window", help="start:stop of the second tone's record, s")
    parser.add_argument("--figures", default="gain_db,sideband_db,rfin_mv", help="figures to print, of the step mode")
    args = parser.parse_args(argv)
    try:
        flo = env_float("SIGNOFF_FLO")
        ends = [float(value) for value in args.ends.split(",")]
        if len(ends) != 3:
            raise MeasurementError("three step ends are needed")
        record = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record), ["time", "rfin", "outi", "outq"])
        gain, sideband, rfin, offset = step_figures(record, flo, ends, args.span)
        if args.offset_tone is None:
            figures = {"gain_db": db(gain), "sideband_db": db(sideband), "rfin_mv": 1e3 * rfin}
            names = args.figures.split(",")
            unknown = [name for name in names if name not in figures]
            if unknown:
                raise MeasurementError(f"no figure {', '.join(unknown)}")
            report(**{name: figures[name] for name in names})
        else:
            start, stop = (float(value) for value in args.offset_window.split(":"))
            far = offset_tone_gain(record, flo, args.offset_tone, start, stop)
            report(rejection_db=db(gain / far))
    except (MeasurementError, ValueError) as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
