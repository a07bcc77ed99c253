"""The datasheet's table of every row at every corner, from a signoff run's spec/values.csv."""
import argparse
import csv
import re
import sys
import tomllib

BEGIN = "<!-- results table: written by tools/datasheet_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"

# Where each bench's figures come from: the LNA, phase_gen and mixer carry layout keys in the models
# configuration, and "core" names those three
SOURCES = {
    "cg": "extracted core", "rej": "extracted core", "phase": "extracted core", "cal": "extracted core",
    "power": "extracted core", "rx": "extracted core", "iip3": "extracted core", "npath": "extracted core",
    "hold": "extracted core", "model": "model and extracted core", "model_gain": "model",
    "power_reset": "extracted core", "clk_input": "extracted core",
    "nf": "schematic, LNA and mixer extracted", "stab": "schematic", "startup": "schematic, LNA and mixer extracted",
    "startup_codes": "schematic, LNA and mixer extracted", "bias": "schematic",
    "sar_bench": "RTL in Icarus", "sar_bench_verilator": "RTL in Verilator", "sar_reset": "RTL in Icarus",
    "sar_flow": "routed logic",
}


def rows_of(paths):
    """Spec rows of the configuration and its included limits, in order."""
    rows, corners = [], []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        rows += data.get("spec", [])
        corners += [corner["name"] for corner in data.get("corner", [])]
    if not rows or not corners:
        raise ValueError("no rows or no corners in the configuration")
    return rows, corners


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def values_of(path):
    """Values of each row at each corner, in file order."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for record in reader:
            corner = record["where"].split(",")[0].split()[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append((record["where"], float(record["value"])))
    if not table:
        raise ValueError(f"{path}: no values")
    return table


def cell(entries):
    """One corner's figures: a 3-sigma pair as a range, samples as their worst pair, flo points in order."""
    values = [value for _, value in entries]
    wheres = [where for where, _ in entries]
    if any("sigma of" in where for where in wheres) and len(values) == 2:
        low, high = sorted(values)
        return f"{low:.3g} to {high:.3g}"
    if any(" sample " in where for where in wheres):
        return f"{min(values):.3g} to {max(values):.3g} ({len(values)} samples)" if min(values) != max(values) \
            else f"{values[0]:.3g} (all {len(values)})"
    return " / ".join(f"{value:.4g}" for value in values)


def markdown(rows, corners, table, run):
    head = "| Row | Limit | " + " | ".join(corners) + " | From |"
    lines = [run, "", head, "|" + "---|" * (len(corners) + 3)]
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise ValueError(f"row {name}: no source listed for bench {bench}")
        cells = [cell(table[name][corner]) if corner in table.get(name, {}) else "" for corner in corners]
        if not any(cells):
            cells = ["not measured"] + cells[1:]
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {SOURCES[bench]} |")
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("the datasheet must hold the table's markers once each")
    before, rest = text.split(BEGIN)
    _, after = rest.split(END)
    return before + BEGIN + "\n" + block + END + after


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="build/signoff/leemix/spec/values.csv")
    parser.add_argument("--config", nargs="+", default=["signoff/leemix.limits.toml", "signoff/leemix.toml"])
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--run", required=True, help="a sentence naming the run")
    args = parser.parse_args()
    try:
        rows, corners = rows_of(args.config)
        block = markdown(rows, corners, values_of(args.values), args.run)
        text = replace_block(open(args.datasheet).read(), block)
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
