"""Out-of-band IIP3 from two tones at LO + 20 and LO + 39 MHz, with a pilot at LO - 1 MHz for the gain."""
import argparse
import math
import os
import sys

from meas.waves import MeasurementError, env_float, load, phasor, report, rotation

SOURCE_OHMS = 50.0


def iip3_dbm(first, second, im3_input):
    """IIP3 of the 2 f1 - f2 product, from input amplitudes in volts, as power into 50 ohm."""
    if not (first > 0 and second > 0 and im3_input > 0):
        raise MeasurementError("tone or product amplitude is not positive")
    amplitude = math.sqrt(first * first * second / im3_input)
    return 10.0 * math.log10(amplitude * amplitude / (2 * SOURCE_OHMS) / 1e-3)


def measure(record, flo, near, far, pilot, start, stop):
    time = record["time"]
    baseband = record["outi"] + 1j * record["outq"]
    product = 2 * near - far
    first = abs(phasor(time, record["rfin"], flo + near, start, stop))
    second = abs(phasor(time, record["rfin"], flo + far, start, stop))
    pilot_in = abs(phasor(time, record["rfin"], flo + pilot, start, stop))
    gain = abs(rotation(time, baseband, pilot, start, stop)) / pilot_in
    im3_output = abs(rotation(time, baseband, product, start, stop))
    return iip3_dbm(first, second, im3_output / gain), 20 * math.log10(gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--window", required=True, help="start:stop, s")
    parser.add_argument("--near", type=float, default=20e6)
    parser.add_argument("--far", type=float, default=39e6)
    parser.add_argument("--pilot", type=float, default=-1e6)
    args = parser.parse_args(argv)
    try:
        flo = env_float("SIGNOFF_FLO")
        start, stop = (float(value) for value in args.window.split(":"))
        record = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record), ["time", "rfin", "outi", "outq"])
        iip3, _ = measure(record, flo, args.near, args.far, args.pilot, start, stop)
        report(iip3_dbm=iip3)
    except (MeasurementError, ValueError) as error:
        print(f"im3: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
