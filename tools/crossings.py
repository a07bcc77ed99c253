#!/usr/bin/env python3
"""Crossing-corner runs outside CI: the configuration they use, and the note that records them."""
import argparse
import csv
import os
import re
import sys
import tomllib

ROWS = ["conversion_gain", "quadrature", "noise_figure", "iq_phase_error", "calibration_clocks",
        "offset_i", "offset_q", "bb_loop_phase_margin", "bb_cmfb_phase_margin", "lna_loop_phase_margin",
        "bias_start_up", "lna_start_up", "bb_cm_start_up"]
DROPPED = ("corners", "samples", "statistic", "reason")
BAND_EDGE = {"conversion_gain": {"flo": 928e6}, "quadrature": {"flo": 928e6}}  # the upper edge alone, to halve the run
HOT = ["ff_1v08_85C_rwcs", "ff_1v32_85C_rwcs", "ff_1v08_85C_rbcs", "ss_1v08_85C_rwcs"]
WHOLE_CHAIN = {"conversion_gain": HOT, "quadrature": HOT}  # cg only where the common mode was lost


def value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{ " + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + " }"
    return repr(item)


def table(name, entries, array=True):
    head = f"[[{name}]]" if array else f"[{name}]"
    return "\n".join([head] + [f"{key} = {value(entry)}" for key, entry in entries.items()]) + "\n"


def load(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    if "include" in config:
        with open(config.pop("include"), "rb") as handle:
            included = tomllib.load(handle)
        for key, entry in included.items():
            if isinstance(entry, list) and isinstance(config.get(key), list):
                config[key] = entry + config[key]
            else:
                config.setdefault(key, entry)
    return config


def merged(crossings_path, models_path, rows):
    """The crossing corners and library with the models configuration's benches and rows, at nominal."""
    crossings = load(crossings_path)
    models = load(models_path)
    specs = {spec["name"]: spec for spec in models.get("spec", [])}
    missing = [row for row in rows if row not in specs]
    if missing:
        raise ValueError(f"{models_path} has no row {', '.join(missing)}")
    chosen = [{key: entry for key, entry in specs[row].items() if key not in DROPPED} for row in rows]
    for spec in chosen:
        if spec["name"] in BAND_EDGE:
            spec["at"] = BAND_EDGE[spec["name"]]
        if spec["name"] in WHOLE_CHAIN:
            spec["corners"] = WHOLE_CHAIN[spec["name"]]
            spec["reason"] = "the whole-chain transient runs at the hot crossings, where the common mode was lost"
    benches = {spec["figure"].split(".")[0] for spec in chosen}
    known = {bench["name"] for bench in models.get("bench", [])}
    if benches - known:
        raise ValueError(f"{models_path} has no bench {', '.join(sorted(benches - known))}")
    parts = [f'kind = "{crossings["kind"]}"\nkit = "{crossings["kit"]}"\n',
             table("models", crossings["models"], array=False), table("library", crossings["library"], array=False)]
    if "spice" in models:
        parts.append(table("spice", models["spice"], array=False))
    parts += [table("cell", cell) for cell in crossings.get("cell", [])]
    parts += [table("corner", corner) for corner in crossings["corner"]]
    parts += [table("bench", bench) for bench in models["bench"] if bench["name"] in benches]
    parts += [table("spec", spec) for spec in chosen]
    return "\n".join(parts), sorted(benches)


def report(values_path, run, order):
    """A markdown note from signoff's values table: one line a row, one column a corner."""
    if not os.path.isfile(values_path):
        raise ValueError(f"{values_path}: no such file")
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{values_path}: not a values table")
        records = list(reader)
    if not records:
        raise ValueError(f"{values_path}: no values")
    cells = {}
    units = {}
    corners = []
    for record in records:
        corner = re.split(r"[ ,]", record["where"].strip())[0]
        if corner not in corners:
            corners.append(corner)
        try:
            figure = float(record["value"])
        except ValueError:
            raise ValueError(f"{values_path}: {record['row']} at {corner} is not a number: {record['value']!r}")
        key = (record["row"], corner)
        cells[key] = cells.get(key, []) + [figure]
        units[record["row"]] = record["unit"]
    rows = [row for row in order if row in units] + sorted(row for row in units if row not in order)
    lines = [f"| Row | Unit | {' | '.join(corners)} |", "|---|---|" + "---|" * len(corners)]
    for row in rows:
        shown = []
        for corner in corners:
            found = cells.get((row, corner), [])
            shown.append(" to ".join(f"{figure:.4g}" for figure in (min(found), max(found))) if len(found) > 1
                         else (f"{found[0]:.4g}" if found else "not run"))
        lines.append(f"| {row} | {units[row]} | {' | '.join(shown)} |")
    return "\n".join(lines) + "\n", corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the configuration of the crossing run")
    config.add_argument("output")
    config.add_argument("--crossings", default="signoff/crossings.toml")
    config.add_argument("--models", default="signoff/leemix.toml")
    note = commands.add_parser("report", help="write the table of a crossing run")
    note.add_argument("values")
    note.add_argument("output")
    note.add_argument("--run", required=True, help="what made the values, for the note")
    args = parser.parse_args(argv)
    try:
        if args.command == "config":
            text, benches = merged(args.crossings, args.models, ROWS)
            os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
            with open(args.output, "w") as handle:
                handle.write(text)
            print(" ".join(benches))
        else:
            body, corners = report(args.values, args.run, ROWS)
            with open(args.output, "w") as handle:
                handle.write("# Crossing corners\n\nThis note is written by tools/crossings.py from the run named below; "
                             "edit the tool, not the note.\n\n"
                             f"{args.run}\n\nEach figure is one run at the corner with no mismatch, from the "
                             "schematics or, for cells with a layout, from the extracted layout. A range is the "
                             "spread over the values that the row printed there. The whole-chain cg bench runs at the four hot "
                             "crossings only, where the first cut lost its common mode.\n\n" + body)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
