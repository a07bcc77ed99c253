#!/usr/bin/env python3
"""The hold bench's HOLD release swept over one CLK2X period: decks, configuration and record."""
import argparse
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import hold  # noqa: E402
from meas.waves import MeasurementError, load  # noqa: E402

STEP_PS = 20
POINTS = 27                     # 0 to 520 ps, one CLK2X period at 928 MHz is 538.8 ps
PER_DECK = 9
CORNERS = ["ss_1v08_m40C", "ff_1v32_m40C"]
LEEMIX = "spice/leemix.spice"
CONFIG = "signoff/leemix.toml"


def point_name(index):
    return f"p{index:02d}"


def decks():
    """{bench name: [point indices]}, in runs of PER_DECK points."""
    return {f"hold_sweep_{chr(ord('a') + start // PER_DECK)}": list(range(start, min(start + PER_DECK, POINTS)))
            for start in range(0, POINTS, PER_DECK)}


def hold_driver(text):
    """Buffer cell and route capacitance of LO_HOLD in leemix.spice, so the sweep drives HOLD as the logic does."""
    cell = re.search(r"^xbuf_lo_hold lo_hold \S+ VDD VSS (sg13g2_buf_\d+)\s*$", text, re.M)
    wire = re.search(r"^xwire_lo_hold lo_hold VSS cparasitic c=(\d+)f\s*$", text, re.M)
    if not cell or not wire:
        raise ValueError(f"{LEEMIX} has no LO_HOLD buffer and route")
    return cell.group(1), wire.group(1)


def deck(name, points, cell, route):
    """One deck: a phase_gen and mixer pair per point, with its own HOLD buffer and route."""
    lines = [f"* {name}: HOLD released {points[0] * STEP_PS} to {points[-1] * STEP_PS} ps after a rising CLK2X edge, "
             f"through {cell} and its route",
             ".option method=gear reltol=1e-4",
             "",
             "* The buffer inputs fall with the bridges' 100 ps ramp, mid-way at rise_edge plus the point's delay.",
             ".param tclock = 0.3n",
             ".param period2x = {1/(2*flo)}",
             ".param rise_edge = {tclock + 15p + 6*period2x}",
             "",
             "VDD vdd 0 {vdd}",
             "Vcm vcm 0 {0.3*vdd}",
             "Vclock clock_source 0 pulse(0 {vdd} {tclock} 30p 30p {period2x/2 - 30p} {period2x})",
             ""]
    for index in points:
        point = point_name(index)
        at = f"rise_edge + {index * STEP_PS}p"
        lines += [f"* {point.upper()}",
                  f"Rclock_{point} clock_source clk2x_{point} 50",
                  f"Vlogic_{point} logic_{point} 0 pwl(0 {{vdd}} {{{at} - 50p}} {{vdd}} {{{at} + 50p}} 0)",
                  f"xbuf_{point} hold_{point} logic_{point} vdd 0 {cell}",
                  f"xroute_{point} hold_{point} 0 cparasitic c={route}f",
                  f"xphase_{point} vdd 0 clk2x_{point} hold_{point} lo0_{point} lo90_{point} lo180_{point} lo270_{point} "
                  "phase_gen",
                  f"xmixer_{point} 0 rf_{point} lo0_{point} lo90_{point} lo180_{point} lo270_{point} "
                  f"bb0_{point} bb90_{point} bb180_{point} bb270_{point} mixer",
                  f"Rrf_{point} rf_{point} vcm 150"]
        lines += [f"Rbb{phase}_{point} bb{phase}_{point} vcm 500" for phase in (0, 90, 180, 270)]
        lines.append("")
    signals = [f"{signal}_{point_name(index)}" for index in points for signal in ["hold"] + hold.PHASES]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(clock_source) " + " ".join(f"v({signal})" for signal in signals),
              "tran 1p 10n 0 4p",
              "let clk2x = v(clock_source)"]
    lines += [f"let {signal} = v({signal})" for signal in signals]
    lines += [f"wrdata {name}.dat clk2x " + " ".join(signals), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def configure(folder):
    """Decks and a copy of the configuration with one bench per deck; prints the bench names."""
    cell, route = hold_driver(open(LEEMIX).read())
    config = open(CONFIG).read()
    for name, points in decks().items():
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck(name, points, cell, route))
        listed = ",".join(point_name(index) for index in points)
        config += (f'\n[[bench]]\nname = "{name}"\ndeck = "{path}"\n'
                   f'post = "python3 -m meas.hold {name}.dat --points {listed}"\n')
    with open(os.path.join(folder, "leemix.toml"), "w") as handle:
        handle.write(config)
    print(" ".join(decks()))


def deck_parameter(path, name):
    match = re.search(rf"^\.param {name}=(\S+)\s*$", open(path).read(), re.M)
    if not match:
        raise MeasurementError(f"{path} sets no {name}")
    return float(match.group(1))


def corner_cases(run, corner):
    """Checked cases of every point at one corner, from each deck's record."""
    found = []
    for name, points in decks().items():
        folders = glob.glob(os.path.join(run, "spec", name, f"{corner}_*"))
        if len(folders) != 1:
            raise MeasurementError(f"{len(folders)} run folders of {name} at {corner}, one expected")
        folder = folders[0]
        deck_path = os.path.join(folder, "run.sp")
        vdd, flo = deck_parameter(deck_path, "vdd"), deck_parameter(deck_path, "flo")
        cases = {point_name(index): None for index in points}
        record = load(os.path.join(folder, f"{name}.dat"), hold.columns(cases))
        found += hold.check_record(record, vdd, 1.0 / flo, cases)
    return found


def table(cases):
    rows = ["| Buffer input falls, ps after CLK2X rises | Nearest CLK2X edge less HOLD fall at the pin, ps "
            "| First pulse | Pulses checked "
            "| Lowest phase under HOLD, VDD | Highest phase between pulses, VDD | Longest overlap, ps "
            "| Pulse width, % of period | Result |",
            "|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        index = int(case.name[1:])
        widths = f"{100 * min(case.widths):.1f} to {100 * max(case.widths):.1f}" if case.widths else "none"
        result = "pass" if not case.failures else "; ".join(case.failures)
        rows.append(f"| {index * STEP_PS} | {case.offset * 1e12:.1f} | {case.first or 'none'} | {case.pulses} "
                    f"| {case.held_min:.4f} | {case.low_max:.4f} | {case.overlap * 1e12:.1f} | {widths} | {result} |")
    return "\n".join(rows) + "\n"


def report(run, output, note):
    cell, route = hold_driver(open(LEEMIX).read())
    parts = ["# HOLD release over one CLK2X period\n",
             "This record is written by `make hold-sweep` (tools/hold_sweep.py); edit those, not the record.\n",
             f"{note} Each point is one extracted phase_gen with its extracted mixer and next-stage loads, as in the "
             f"hold bench, with CLK2X at 1.856 GHz from 50 ohm. HOLD comes from {cell} with its {route} fF route "
             "(spice/leemix.spice), whose input falls in a 100 ps ramp 20 ps later at each point. Each point is "
             "judged by meas/hold.py as the hold bench is: every phase high under HOLD, the pulses in order with "
             "widths of 20 to 30% from the second LO period, each phase low between its own pulses, and no two "
             "phases above mid-supply together.\n"]
    failed = 0
    for corner in CORNERS:
        cases = corner_cases(run, corner)
        failed += sum(1 for case in cases if case.failures)
        parts.append(f"## {corner}\n")
        parts.append(table(cases))
    parts.append(f"Points failing: {failed} of {POINTS * len(CORNERS)}.\n")
    with open(output, "w") as handle:
        handle.write("\n".join(parts))
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the decks and the configuration into a folder")
    config.add_argument("folder")
    record = commands.add_parser("report", help="write the record from a signoff run")
    record.add_argument("run", help="the --out folder of signoff sim")
    record.add_argument("output")
    record.add_argument("--run-note", required=True, help="the sentence naming the commit and date")
    args = parser.parse_args()
    try:
        if args.command == "config":
            configure(args.folder)
            return 0
        failed = report(args.run, args.output, args.run_note)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"hold_sweep: {error}", file=sys.stderr)
        return 1
    print(f"hold_sweep: {failed} points failing, record in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
