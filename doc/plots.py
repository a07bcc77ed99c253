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


def calibration(search, reception, path, title, release=2e-9):
    """The search with the LO held, then the reception deck, which starts held at the codes found."""
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    done = search["time"][search["done"] > 0.5 * search["done"].max()][0]
    shift = done - release
    for name, label in (("outi", "I"), ("outq", "Q")):
        line, = axis.plot(search["time"] * 1e6, search[name] * 1e3, label=label)
        axis.plot((reception["time"] + shift) * 1e6, reception[name] * 1e3, color=line.get_color())
    axis.plot(search["time"] * 1e6, search["done"] * 10, color="grey", linewidth=0.8, label="DONE (scaled)")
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
    folder = os.path.join(spec, "cal", f"{tt}_sample_1")
    calibration(load(os.path.join(folder, "cal_search.dat"), ["time", "outi", "outq", "done"]),
                load(os.path.join(folder, "cal_reception.dat"), ["time", "outi", "outq"]),
                os.path.join(args.out, "calibration.png"),
                "cal, tt, mismatch sample 1: search with the LO held, then reception")
    return 0


if __name__ == "__main__":
    sys.exit(main())
