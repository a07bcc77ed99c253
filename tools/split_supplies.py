"""The power bench with one supply source per block: rx_analog with a VDD pin for each instance, and the deck around it."""
import argparse
import re
import sys


def split_netlist(text):
    """rx_analog_split: rx_analog whose instances take VDD_<INSTANCE> in place of VDD."""
    lines, instances = [], []
    for line in text.splitlines():
        match = re.match(r"^x(\w+) VDD ", line)
        if match:
            instances.append(match.group(1))
            line = line.replace(" VDD ", f" VDD_{match.group(1).upper()} ", 1)
        lines.append(line.replace(".subckt rx_analog ", ".subckt rx_analog_split ", 1))
    if not instances or not any(line.startswith(".subckt rx_analog_split ") for line in lines):
        raise ValueError("rx_analog has no subcircuit line or no instance on VDD")
    header = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    while header + 1 < len(lines) and lines[header + 1].startswith("+"):
        header += 1
    lines.insert(header + 1, "+ " + " ".join(f"VDD_{name.upper()}" for name in instances))
    return "\n".join(lines) + "\n", instances


def split_deck(reception, power, netlist, instances):
    """The power deck over rx_analog_split, each block on its own source, with its power measured."""
    supplies = " ".join(f"vdd_{name}" for name in instances)
    body = []
    for line in reception.splitlines():
        if line.lower().startswith(".include"):
            line = f".include {netlist}"
        elif line.startswith("+") and line.rstrip().endswith(" rx_analog"):
            line = line.rstrip()[: -len("rx_analog")] + supplies + " rx_analog_split"
        body.append(line)
    if not any(line.endswith("rx_analog_split") for line in body):
        raise ValueError("no rx_analog instance in the reception deck")
    body.append("")
    body.append("* ONE SOURCE A BLOCK")
    body += [f"Vdd_{name} vdd_{name} 0 {{vdd}}" for name in instances]
    measures = []
    for line in power.splitlines()[1:]:
        if line.lower().startswith(".include") or line.strip().lower() == ".end":
            continue
        if line.lower().startswith(".save"):
            line = ".save " + " ".join(f"i(Vdd_{name})" for name in instances)
        if line.startswith(".meas tran supply_current"):
            for name in instances:
                measures.append(line.replace("supply_current", f"{name}_current").replace("i(VDD)", f"i(Vdd_{name})"))
                measures.append(f".meas tran {name}_mw param='-1e3 * {name}_current * vdd'")
            continue
        if line.startswith(".meas tran total_mw"):
            continue
        body.append(line)
    if not measures:
        raise ValueError("no supply_current measure in the power deck")
    measures.append(".meas tran total_mw param='" + " + ".join(f"{name}_mw" for name in instances) + "'")
    title = "* power_blocks: supply power of each block, from the power bench over rx_analog_split (tools/split_supplies.py)"
    return "\n".join([title] + body + measures + [".end"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rx_analog")
    parser.add_argument("reception")
    parser.add_argument("power")
    parser.add_argument("netlist_out")
    parser.add_argument("deck_out")
    args = parser.parse_args()
    try:
        netlist, instances = split_netlist(open(args.rx_analog).read())
        deck = split_deck(open(args.reception).read(), open(args.power).read(), args.netlist_out, instances)
    except (OSError, ValueError) as error:
        print(f"split_supplies: {error}", file=sys.stderr)
        return 1
    with open(args.netlist_out, "w") as handle:
        handle.write(netlist)
    with open(args.deck_out, "w") as handle:
        handle.write(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
