#!/usr/bin/env python3
"""Run the rx bench at one corner, report how far it has come, and plot I and Q."""
import argparse
import glob
import os
import re
import subprocess
import sys
import time

STOP = 2.151e-6
MARK = re.compile(r"condition met: stop\s+when time > ([0-9.eE+-]+)")
REPORT_EVERY = 30


def progress(run_log):
    """The last 25 ns mark that the rx deck has passed, in seconds, or 0."""
    if not os.path.isfile(run_log):
        return 0.0
    with open(run_log, errors="replace") as handle:
        marks = MARK.findall(handle.read())
    return float(marks[-1]) if marks else 0.0


def plot(record_path, image_path, gain_line):
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(record_path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(record_path, skiprows=1)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
    axis.plot(1e6 * columns["time"], 1e3 * columns["outi"], label="I (OUTIP - OUTIN)", linewidth=0.8)
    axis.plot(1e6 * columns["time"], 1e3 * columns["outq"], label="Q (OUTQP - OUTQN)", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output (mV)")
    axis.set_title(f"rx: reset, calibration, then the tone at the LO ({gain_line})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v20_27C")
    parser.add_argument("--out", default="build/rx")
    args = parser.parse_args(argv)
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("make rx: the plot needs matplotlib (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    print(f"rx at {args.corner}: reset and calibration by cal_sar with CLK2X stopped (1.6 us), then the tone "
          f"at the LO with the LO running (0.55 us). About 17 minutes on one core at tt_1v20_27C, longer at "
          f"the slow corners.", flush=True)
    command = ["signoff", "sim", "signoff/leemix.toml", "rx", "--corner", args.corner, "--out", args.out]
    started = time.time()
    job = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    while job.poll() is None:
        time.sleep(REPORT_EVERY)
        logs = glob.glob(os.path.join(args.out, "spec", "rx", "*", "run.log"))
        simulated = progress(logs[0]) if logs else 0.0
        print(f"rx: {1e6 * simulated:.3f} of {1e6 * STOP:.3f} us simulated after "
              f"{(time.time() - started) / 60:.1f} minutes", flush=True)
    output = job.stdout.read()
    print(output, end="")
    if job.returncode != 0:
        return job.returncode

    gains = re.findall(r"gain_db=([-0-9.eE+]+)", output)
    records = glob.glob(os.path.join(args.out, "spec", "rx", "*", "rx.dat"))
    if not gains or not records:
        print("make rx: the run left no gain or no rx.dat", file=sys.stderr)
        return 1
    image = os.path.join(args.out, "rx.png")
    plot(records[0], image, f"gain {float(gains[0]):.2f} dB")
    print(f"rx: conversion gain after calibration {float(gains[0]):.2f} dB, I and Q plotted in {image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
