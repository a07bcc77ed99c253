import argparse
import os
import re
import subprocess
import sys

from meas.spice import workdir
from meas.waves import MeasurementError

# bench name, figure, sources from the project's root
BENCHES = {
    "bench": ("sar_bench", "failures", ("rtl/cal_sar.sv", "model/leemix_model.sv", "benches/sar_bench.sv")),
    "reset": ("sar_reset", "unknown_outputs", ("rtl/cal_sar.sv", "benches/sar_reset.sv")),
}
SIMULATORS = ("icarus", "verilator")
SHOWN_FAILURES = 20
VERILATOR_SEED = 1

# Verilator is two-state, so sar_reset, which counts unknown outputs, runs in Icarus only. Flops
# start at random values, and --x-initial-edge gives their first values the edges that Icarus sees
# from x, so that asynchronous resets held from time zero act. -O0 halves the C++ build.
VERILATOR_BUILD = ("--binary", "-Wall", "--timing", "--x-initial-edge", "-j", "1",
                   "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0")
VERILATOR_RUN = ("+verilator+rand+reset+2", f"+verilator+seed+{VERILATOR_SEED}")


# PARSING
def figure(text, name):
    """The count on the bench's one line 'NAME = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise MeasurementError(f"the bench printed no {name}")
    if len(lines) > 1:
        raise MeasurementError(f"the bench printed {name} {len(lines)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise MeasurementError(f"garbled figure line {lines[0]!r}")
    return int(match.group(1))


def reached_end(text, bench):
    return any(line.strip() == f"end of {bench}" for line in text.splitlines())


def checks_run(text, bench):
    """The number of checks or samples on the bench's summary line."""
    match = re.search(rf"^{bench}: (\d+) (?:checks|samples)\b", text, re.M)
    if not match:
        raise MeasurementError(f"{bench} printed no count of its checks")
    return int(match.group(1))


def outcome(text, bench, name):
    """The figure and the number of checks, from a complete run with at least one check."""
    if not reached_end(text, bench):
        raise MeasurementError(f"{bench} did not reach its end")
    count = checks_run(text, bench)
    if count == 0:
        raise MeasurementError(f"{bench} ran no checks")
    return figure(text, name), count


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


# SIMULATION
def commands(bench, root, folder, simulator="icarus", arguments=()):
    """The compile and run commands of a bench. arguments go to the compiler."""
    name, _, sources = BENCHES[bench]
    files = [os.path.join(root, path) for path in sources]
    if simulator == "icarus":
        image = os.path.join(folder, f"{name}.vvp")
        return (["iverilog", "-g2012", "-Wall", *arguments, "-o", image] + files, ["vvp", "-n", image])
    if simulator != "verilator":
        raise MeasurementError(f"no simulator {simulator!r}")
    if bench == "reset":
        raise MeasurementError("sar_reset counts unknown outputs, which two-state Verilator cannot show")
    build = os.path.join(folder, f"{name}_verilator")
    return (["verilator", *VERILATOR_BUILD, *arguments, "--top-module", name, "-Mdir", build] + files,
            [os.path.join(build, f"V{name}"), *VERILATOR_RUN])


def warnings(text):
    """Compiler warnings, which fail a bench like errors."""
    return [line for line in text.splitlines() if re.match(r"\s*(%Warning|\S+:\d+: warning:)", line)]


def simulate(bench, root, folder, arguments=(), simulator="icarus"):
    """Compile and run a bench in folder, and return what it printed."""
    name = BENCHES[bench][0]
    log = os.path.join(folder, f"{name}_{simulator}.log")
    steps = commands(bench, root, folder, simulator, arguments)
    text = ""
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise MeasurementError(f"{command[0]}: {error}")
        text += result.stdout
        with open(log, "w") as handle:
            handle.write(text)
        if result.returncode != 0:
            raise MeasurementError(f"{os.path.basename(command[0])} failed with code {result.returncode}, see {log}")
        if command is steps[0] and warnings(result.stdout):
            raise MeasurementError(f"{command[0]} warned: {warnings(result.stdout)[0].strip()}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench of cal_sar and print its figure.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    args = parser.parse_args(argv)
    name, figure_name, _ = BENCHES[args.bench]
    try:
        text = simulate(args.bench, os.getcwd(), workdir(), simulator=args.simulator)
        value, count = outcome(text, name, figure_name)
    except (MeasurementError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in failure_lines(text)[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    print(f"{name}: {count} checks", file=sys.stderr)
    print(f"{figure_name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
