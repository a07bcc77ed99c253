#!/usr/bin/env python3
"""Draw an xschem schematic, connected by net labels, from a cell's device list."""
import argparse
import os
import sys

SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
COLUMNS = 6


def pin_offsets(kind):
    """Pin positions of the kit symbols: D G S B for MOS, two ends otherwise."""
    if kind == "nmos":
        return [(20, -30), (-20, 0), (20, 30), (20, 0)]
    if kind == "pmos":
        return [(20, 30), (-20, 0), (20, -30), (20, 0)]
    return [(0, -30), (0, 30)]


def properties(name, kind, values):
    if kind in ("nmos", "pmos"):
        return (f"name={name} l={values['l']} w={values['w']} ng={values.get('ng', '1')} m={values.get('m', '1')} "
                f"model=sg13_lv_{kind} spiceprefix=X")
    if kind in ("rppd", "rhigh"):
        return (f"name={name} w={values['w']} l={values['l']} model={kind} body={values.get('body', 'VSS')} "
                f"spiceprefix=X b={values.get('b', '0')} m={values.get('m', '1')}")
    if kind == "cmim":
        return f"name={name} model=cap_cmim w={values['w']} l={values['l']} m={values.get('m', '1')} spiceprefix=X"
    return f"name={name} model=cparasitic C={values['C']} spiceprefix=X"


def parse(path):
    ports, notes, devices = [], [], []
    for number, raw in enumerate(open(path), start=1):
        line = raw.rstrip("\n")
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("text "):
            notes.append(line[5:])
            continue
        body, _, comment = line.partition(";")
        fields = body.split()
        if fields[0] == "port":
            if len(fields) != 3 or fields[2] not in PIN_SYMBOLS:
                sys.exit(f"{path}:{number}: bad port line")
            ports.append((fields[1], fields[2]))
            continue
        if len(fields) < 2 or fields[1] not in SYMBOLS:
            sys.exit(f"{path}:{number}: unknown device kind")
        nets = [field for field in fields[2:] if "=" not in field]
        if len(nets) != len(pin_offsets(fields[1])):
            sys.exit(f"{path}:{number}: {fields[0]} needs {len(pin_offsets(fields[1]))} nets")
        values = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
        devices.append((fields[0], fields[1], nets, values, comment.strip()))
    return ports, notes, devices


def draw(source, ports, notes, devices):
    lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (name, direction) in enumerate(ports):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -200 {40 * index} 0 0 {{name=p{index} lab={name}}}")
    notes = notes + [f"Drawn by tools/mksch.py from {source}. Edit the list and redraw."]
    for index, note in enumerate(notes):
        lines.append(f"T {{{note}}} 0 {-120 - 30 * (len(notes) - index)} 0 0 0.3 0.3 {{}}")
    label = 0
    for index, (name, kind, nets, values, comment) in enumerate(devices):
        x, y = 420 * (index % COLUMNS), 200 * (index // COLUMNS)
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{properties(name, kind, values)}}}")
        for (dx, dy), net in zip(pin_offsets(kind), nets):
            label += 1
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
        if comment:
            lines.append(f"T {{{comment}}} {x + 40} {y + 45} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("devices", help="cells/devices/NAME.txt")
    parser.add_argument("schematic", help="output .sch")
    args = parser.parse_args()
    ports, notes, devices = parse(args.devices)
    source = os.path.relpath(args.devices) if not os.path.isabs(args.devices) else args.devices
    with open(args.schematic, "w") as handle:
        handle.write(draw(source, ports, notes, devices))


if __name__ == "__main__":
    main()
