#!/usr/bin/env python3
"""Datasheet plots from the records of a signoff run."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.cal import RELEASE  # noqa: E402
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


def calibration(search, reception, path, title, release=RELEASE):
    """The search with the LO held, then the reception deck, which starts held at the codes found
    and releases the LO at release, drawn at DONE."""
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    done = search["time"][search["done"] > 0.5 * search["done"].max()][0]
    shift = done - release
    for name, label in (("outi", "I"), ("outq", "Q")):
        line, = axis.plot(search["time"] * 1e6, search[name] * 1e3, label=label)
        axis.plot((reception["time"] + shift) * 1e6, reception[name] * 1e3, color=line.get_color())
    axis.plot(search["time"] * 1e6, search["done"] * 10, color="grey", linewidth=0.8, label="DONE (scaled)")
    finish(figure, axis, ("time, us", "differential output, mV"), title, path, {"loc": "upper left"})


CORNERS = ("tt_1v20_27C", "ss_1v08_85C", "ff_1v32_m40C", "ss_1v08_m40C")


def spec_values(spec, row):
    """Values of one row from spec/values.csv, by the run's where text."""
    with open(os.path.join(spec, "values.csv"), newline="") as handle:
        found = {record["where"]: float(record["value"]) for record in csv.DictReader(handle) if record["row"] == row}
    if not found:
        raise ValueError(f"no values of {row} in the run")
    return found


def records(path):
    """A generated CSV record, with its comment line skipped."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def band(spec, path, title):
    gains = spec_values(spec, "conversion_gain")
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        points = [(flo, gains[f"{corner} flo={flo * 1e6:.1f}"]) for flo in (863, 928)]
        axis.plot([flo for flo, _ in points], [gain for _, gain in points], marker="o", label=corner)
    axis.axhline(18, color="grey", linewidth=0.8, linestyle="--", label="limit, 18 dB")
    axis.set_ylim(16, 28)
    finish(figure, axis, ("LO frequency, MHz", "conversion gain, dB"), title, path, {"loc": "lower right", "ncol": 2})


def response(spec, model_csv, path, title):
    rows = [row for row in records(model_csv) if float(row["offset_hz"]) > 0]
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.semilogx([float(row["offset_hz"]) / 1e6 for row in rows], [float(row["gain_db"]) for row in rows],
                  label="model, tt")
    at_lo = spec_values(spec, "conversion_gain")["tt_1v20_27C flo=928000000.0"]
    rejection = spec_values(spec, "rejection_20mhz")["tt_1v20_27C flo=928000000.0"]
    axis.semilogx([float(rows[0]["offset_hz"]) / 1e6, 20], [at_lo, at_lo - rejection], "o",
                  label="transistors, tt (cg at the LO, rej at 20 MHz)")
    finish(figure, axis, ("offset from the LO, MHz", "gain, dB"), title, path, {"loc": "lower left"})


def noise(spec, path, title):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for corner in CORNERS:
        spot = load(os.path.join(spec, "nf", f"{corner}_flo_928000000.0", "nf_spot.dat"), ["frequency", "nf_db"])
        axis.semilogx(spot["frequency"] / 1e3, spot["nf_db"], label=corner)
    axis.axhline(8, color="grey", linewidth=0.8, linestyle="--", label="limit, 8 dB")
    finish(figure, axis, ("baseband frequency, kHz", "DSB noise figure, dB (estimate)"), title, path,
           {"loc": "upper right", "ncol": 2})


def residual(model_csv, path, title):
    rows = records(model_csv)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for channel, label in (("rx_i_mv", "I"), ("rx_q_mv", "Q")):
        axis.hist([float(row[channel]) for row in rows], bins=40, histtype="step", label=label)
    finish(figure, axis, ("output offset in reception after calibration, mV", f"runs of {len(rows)}"), title, path,
           {"loc": "upper right"})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="build/signoff/NAME/spec of a finished run")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--records", default="doc/records", help="the model's records")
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
    band(spec, os.path.join(args.out, "gain_band.png"), "cg: conversion gain at the band edges, extracted core")
    response(spec, os.path.join(args.records, "model_response.csv"), os.path.join(args.out, "baseband_response.png"),
             "Gain against offset from the LO: model and transistors")
    noise(spec, os.path.join(args.out, "noise_figure.png"), "nf: spot DSB noise figure in the channel, estimate from .noise")
    residual(os.path.join(args.records, "model_calibration.csv"), os.path.join(args.out, "calibration_residual.png"),
             "Model, tt: offset left by the calibration over random offsets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
