#!/usr/bin/env python3
"""Datasheet plots from the records of a signoff run."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.waves import load  # noqa: E402


def finish(figure, axis, labels, title, path, legend):
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, **legend)
    figure.tight_layout()
    figure.savefig(path)


def conversion(record, path, title):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(record["time"] * 1e9, record["outi"] * 1e3, label="I")
    axis.plot(record["time"] * 1e9, record["outq"] * 1e3, label="Q")
    for step in (300, 550):
        axis.axvline(step, color="grey", linewidth=0.5)
    finish(figure, axis, ("time, ns", "output, mV"), title, path, {"loc": "upper right"})


def phases(record, path, title, flo):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    stop = record["time"][-1]
    keep = record["time"] > stop - 2 / flo
    for name in ("lo0", "lo90", "lo180", "lo270"):
        axis.plot((record["time"][keep] - stop) * 1e12, record[name][keep], label=name.upper())
    finish(figure, axis, ("time before the end of the record, ps", "switch gate, V"), title, path,
           {"loc": "upper right", "ncol": 4})


def calibration(record, path, title):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(record["time"] * 1e6, record["outi"] * 1e3, label="I")
    axis.plot(record["time"] * 1e6, record["outq"] * 1e3, label="Q")
    axis.plot(record["time"] * 1e6, record["done"] * 10, color="grey", linewidth=0.8, label="DONE (scaled)")
    finish(figure, axis, ("time, us", "differential output, mV"), title, path, {"loc": "upper left"})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="build/signoff/NAME/spec of a finished run")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    spec = args.run
    tt = "tt_1v20_27C"
    conversion(load(os.path.join(spec, "cg", f"{tt}_flo_928000000.0", "cg.dat"), ["time", "outi", "outq"]),
               os.path.join(args.out, "cg_steps.png"), "cg, tt, 928 MHz: tone at the LO stepped 0, 90, 180 degrees")
    phases(load(os.path.join(spec, "phase", f"{tt}_flo_928000000.0_sample_1", "phase.dat"),
                ["time", "lo0", "lo90", "lo180", "lo270"]),
           os.path.join(args.out, "lo_phases.png"), "phase, tt, 928 MHz, mismatch sample 1: LO at the switch gates", 928e6)
    calibration(load(os.path.join(spec, "cal", f"{tt}_sample_1", "cal.dat"), ["time", "outi", "outq", "done"]),
                os.path.join(args.out, "calibration.png"), "cal, tt, mismatch sample 1: search, release and reception")
    return 0


if __name__ == "__main__":
    sys.exit(main())
