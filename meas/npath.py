"""Input impedance of the N-path mixer at the LO and at an offset, from a two-tone test current."""
import argparse
import os
import sys

from meas.waves import MeasurementError, env_float, load, phasor, report


def impedances(record, flo, offset, current, start, stop):
    time = record["time"]
    inband = abs(phasor(time, record["rf"], flo, start, stop)) / current
    outside = abs(phasor(time, record["rf"], flo + offset, start, stop)) / current
    return inband, outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--window", required=True, help="start:stop, s")
    parser.add_argument("--offset", type=float, default=20e6)
    parser.add_argument("--current", type=float, default=20e-6, help="amplitude of each test tone, A")
    args = parser.parse_args(argv)
    try:
        flo = env_float("SIGNOFF_FLO")
        start, stop = (float(value) for value in args.window.split(":"))
        record = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record), ["time", "rf"])
        inband, outside = impedances(record, flo, args.offset, args.current, start, stop)
        report(z_offset_ohm=outside)
        with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "npath_inband.txt"), "w") as handle:
            handle.write(f"z_lo_ohm {inband:.6g}\n")
    except (MeasurementError, ValueError) as error:
        print(f"npath: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
