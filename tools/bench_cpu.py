#!/usr/bin/env python3
"""CPU minutes of each bench of a signoff run, from the times its run folders were written."""
import argparse
import os
import sys


def run_seconds(folder):
    """Deck written to last log line: the run's own time, one ngspice thread."""
    for deck, log in (("run.sp", "run.log"), ("header.spice", "command.log")):
        start, stop = os.path.join(folder, deck), os.path.join(folder, log)
        if os.path.isfile(start) and os.path.isfile(stop):
            post = os.path.join(folder, "post.log")
            end = max(os.path.getmtime(stop), os.path.getmtime(post) if os.path.isfile(post) else 0)
            return end - os.path.getmtime(start)
    raise ValueError(f"{folder}: no deck and log")


def bench_table(spec_folder):
    if not os.path.isdir(spec_folder):
        raise ValueError(f"{spec_folder}: no such folder")
    rows = []
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path)) if os.path.isdir(os.path.join(path, run))]
        if not runs:
            continue
        seconds = [run_seconds(run) for run in runs]
        rows.append((bench, len(runs), sum(seconds) / 60, max(seconds) / 60))
    if not rows:
        raise ValueError(f"{spec_folder}: no bench runs")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="build/signoff/NAME/spec")
    args = parser.parse_args()
    try:
        rows = bench_table(args.spec_folder)
    except ValueError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU minutes | Longest run, minutes |")
    print("|---|---|---|---|")
    for bench, runs, total, longest in rows:
        print(f"| {bench} | {runs} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
