#!/usr/bin/env python3
"""Offsets at code 32 and at the codes found, in the held state and in reception, as mean +/- 3 sigma per corner."""
import argparse
import glob
import math
import os
import re
import sys

PAIRS = [("held", "untrimmed_{c}_mv", "held_{c}_mv"), ("reception", "untrimmed_rx_{c}_mv", "offset_{c}_mv")]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_sample(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"^(\w+) = ({NUMBER})$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def three_sigma(values):
    """The end of mean +/- 3 sigma that lies farther from zero, sign kept."""
    if len(values) < 2:
        raise ValueError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    low, high = mean - 3 * sigma, mean + 3 * sigma
    return high if abs(high) >= abs(low) else low


def collect(run):
    """Per corner, each figure's list over samples, from the run's per-sample command logs."""
    corners = {}
    logs = sorted(glob.glob(os.path.join(run, "spec", "cal", "*_sample_*", "command.log")))
    if not logs:
        raise ValueError(f"{run}: no sample logs")
    for log in logs:
        corner = re.sub(r"_sample_\d+$", "", os.path.basename(os.path.dirname(log)))
        figures = read_sample(log)
        needed = [name.format(c=channel) for _, before, after in PAIRS for name in (before, after) for channel in "iq"]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        for name in needed:
            corners.setdefault(corner, {}).setdefault(name, []).append(figures[name])
    return corners


def table(corners):
    lines = ["| Corner | State | Channel | Samples | Code 32, mV | Codes found, mV |", "|---|---|---|---|---|---|"]
    for corner, figures in corners.items():
        for state, before, after in PAIRS:
            for channel in "iq":
                untrimmed = figures[before.format(c=channel)]
                trimmed = figures[after.format(c=channel)]
                lines.append(f"| {corner} | {state} | {channel.upper()} | {len(untrimmed)} | "
                             f"{three_sigma(untrimmed):.2f} | {three_sigma(trimmed):.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="signoff's output folder of the cal bench run with --mid-reception")
    args = parser.parse_args(argv)
    try:
        print(table(collect(args.run)), end="")
    except (OSError, ValueError) as error:
        print(f"cal_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
