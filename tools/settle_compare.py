#!/usr/bin/env python3
"""CI figures of cg and cal against the same benches run long enough to settle, per corner and sample."""
import argparse
import glob
import os
import sys

from cal_compare import read_sample

# bench in CI, its long version, the log that holds the figures, the figures and the agreement asked of each
PAIRS = [
    ("cg", "cg_long", "post.log", {"gain_db": 0.1, "sideband_db": None}),
    ("cal", "cal_long", "command.log", {"offset_i_mv": 0.3, "offset_q_mv": 0.3}),
]


def folders_of(run):
    """One --out folder, or a list of them."""
    return [run] if isinstance(run, (str, os.PathLike)) else list(run)


def runs(run, bench, log):
    """Figures of every run of a bench in the --out folders, by the run's folder name."""
    found = {}
    for folder in folders_of(run):
        for path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", log))):
            name = os.path.basename(os.path.dirname(path))
            if name in found:
                raise ValueError(f"{folder}: {bench} at {name} is in two of the folders")
            found[name] = read_sample(path)
    if not found:
        raise ValueError(f"{', '.join(map(str, folders_of(run)))}: no runs of {bench}")
    return found


def compare(run):
    """Rows of (bench, run name, figure, CI value, long value, difference, allowed), from one --out
    folder or a list of them."""
    rows = []
    for short, long, log, names in PAIRS:
        short_runs, long_runs = runs(run, short, log), runs(run, long, log)
        common = sorted(set(short_runs) & set(long_runs))
        if not common:
            raise ValueError(f"{run}: no run of {short} has a run of {long} at the same corner and sample")
        for name in common:
            for figure, allowed in names.items():
                if figure not in short_runs[name] or figure not in long_runs[name]:
                    raise ValueError(f"{run}: {short} or {long} at {name} printed no {figure}")
                value, settled = short_runs[name][figure], long_runs[name][figure]
                rows.append((short, name, figure, value, settled, value - settled, allowed))
    return rows


def table(rows):
    lines = ["| Bench | Run | Figure | CI | Long | CI - long | Asked |", "|---|---|---|---|---|---|---|"]
    for bench, name, figure, value, settled, difference, allowed in rows:
        asked = "reported" if allowed is None else ("within" if abs(difference) <= allowed else "outside") + f" {allowed:g}"
        lines.append(f"| {bench} | {name} | {figure} | {value:.3f} | {settled:.3f} | {difference:+.3f} | {asked} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="+", help="the --out folders of the signoff sim runs")
    args = parser.parse_args(argv)
    try:
        print(table(compare(args.run)), end="")
    except (ValueError, OSError) as error:
        print(f"settle_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
