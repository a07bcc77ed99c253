"""Conversion gain, sideband ratio and 20 MHz rejection from a phase-stepped tone at the LO.

Three steps (0, 90 and 180 degrees) separate the offset, the wanted part and the image. Two steps
(0 and 180 degrees) separate the offset from the wanted part plus the image at 0 degrees, which
reads the gain to within the image ratio (0.3 dB at a 30 dB sideband ratio) in a shorter record.
"""
import argparse
import math
import os
import sys

import numpy as np

from meas.settle import settled
from meas.waves import MeasurementError, average, db, env_float, load, phasor, report, rotation, whole_periods

# a settled step may move by 1% (0.09 dB) between the whole fit window and its later part
FIT_RELATIVE = 0.01
FIT_FLOOR = 20e-6
SOURCE_OHMS = 50.0


def solve_steps(z0, z90, z180):
    """Offset o, wanted part a and image part b of I + jQ = o + a exp(j theta) + b exp(-j theta)."""
    offset = (z0 + z180) / 2
    plus = (z0 - z180) / 2
    minus = (z90 - offset) / 1j
    return offset, (plus + minus) / 2, (plus - minus) / 2


def solve_two_steps(z0, z180):
    """Offset o and wanted plus image a + b of I + jQ = o + a exp(j theta) + b exp(-j theta), theta = 0 and 180 degrees."""
    return (z0 + z180) / 2, (z0 - z180) / 2


def step_outputs(record, flo, ends, span, fit=False):
    """I + jQ before each end, and the mean RFIN amplitude. I + jQ is the average over the whole LO
    periods in span, or with fit the settled value of a one-pole fit over span."""
    time = record["time"]
    baseband = record["outi"] + 1j * record["outq"]
    outputs, amplitudes = [], []
    for end in ends:
        start = whole_periods(end, flo, span)
        if fit:
            outputs.append(settled(time, baseband, flo, start, end, FIT_FLOOR, FIT_RELATIVE))
        else:
            outputs.append(average(time, baseband.real, start, end) + 1j * average(time, baseband.imag, start, end))
        amplitudes.append(abs(phasor(time, record["rfin"], flo, start, end)))
    rfin = float(np.mean(amplitudes))
    if not rfin > 0:
        raise MeasurementError("no tone at RFIN")
    return outputs, rfin


def step_figures(record, flo, ends, span, fit=False):
    outputs, rfin = step_outputs(record, flo, ends, span, fit)
    offset, wanted, image = solve_steps(*outputs)
    return abs(wanted) / rfin, abs(wanted) / abs(image), rfin, offset


def two_step_gain(record, flo, ends, span, fit=False):
    """Gain of the wanted part plus the image, and the offset, from steps at 0 and 180 degrees."""
    outputs, rfin = step_outputs(record, flo, ends, span, fit)
    offset, both = solve_two_steps(*outputs)
    return abs(both) / rfin, rfin, offset


def input_match(record, flo, ends, span):
    """Impedance at RFIN and S11 of RFIN with the DC block, from the 50 ohm source's current, over each
    step's window. The impedances of the steps are averaged."""
    time = record["time"]
    pins, loads = [], []
    for end in ends:
        start = whole_periods(end, flo, span)
        source = phasor(time, record["source"], flo, start, end)
        block = phasor(time, record["block"], flo, start, end)
        current = (source - block) / SOURCE_OHMS
        if not abs(current) > 0:
            raise MeasurementError("no current from the source")
        pins.append(phasor(time, record["rfin"], flo, start, end) / current)
        loads.append(block / current)
    load = complex(np.mean(loads))
    reflection = abs((load - SOURCE_OHMS) / (load + SOURCE_OHMS))
    return complex(np.mean(pins)), db(reflection)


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
    parser.add_argument("--ends", required=True, help="end times of the 0, 90 and 180 degree steps, or of the 0 and 180 degree steps, s")
    parser.add_argument("--span", type=float, required=True, help="averaging span before each end, s")
    parser.add_argument("--offset-tone", type=float, help="offset of the second tone from the LO, Hz")
    parser.add_argument("--offset-window", help="start:stop of the second tone's record, s")
    parser.add_argument("--figures", default="gain_db,sideband_db,rfin_mv",
                        help="figures to print, of the step mode: gain_db, sideband_db, rfin_mv, s11_db, zin_re_ohm, zin_im_ohm")
    parser.add_argument("--fit", action="store_true", help="read each step settled from a one-pole fit over its span")
    args = parser.parse_args(argv)
    try:
        flo = env_float("SIGNOFF_FLO")
        ends = [float(value) for value in args.ends.split(",")]
        if len(ends) not in (2, 3):
            raise MeasurementError("two or three step ends are needed")
        names = args.figures.split(",")
        columns = ["time", "rfin", "outi", "outq"]
        if {"s11_db", "zin_re_ohm", "zin_im_ohm"} & set(names):
            columns += ["source", "block"]
        record = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record), columns)
        if len(ends) == 2:
            if args.offset_tone is not None or names != ["gain_db"]:
                raise MeasurementError("two steps give gain_db alone")
            gain, rfin, offset = two_step_gain(record, flo, ends, args.span, args.fit)
            report(gain_db=db(gain))
            return 0
        gain, sideband, rfin, offset = step_figures(record, flo, ends, args.span, args.fit)
        if args.offset_tone is None:
            figures = {"gain_db": db(gain), "sideband_db": db(sideband), "rfin_mv": 1e3 * rfin}
            if "source" in record:
                impedance, figures["s11_db"] = input_match(record, flo, ends, args.span)
                figures.update(zin_re_ohm=impedance.real, zin_im_ohm=impedance.imag)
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
