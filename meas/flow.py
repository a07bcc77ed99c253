"""cal_sar through OpenROAD-flow-scripts on IHP SG13G2, judged by route DRC and the worst slacks at slow and fast."""
import json
import os
import re
import shutil
import subprocess
import sys

from meas.spice import NUMBER, workdir
from meas.waves import MeasurementError, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "cal_sar")
CONFIG = os.path.join(DESIGN, "config.mk")
SDC = os.path.join(DESIGN, "constraint.sdc")
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_VARIABLES = ("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

# One corner per session, on the committed SDC, which carries the 5% derate.
STA_SCRIPT = """\
{liberty}
read_db {{{odb}}}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded > {{{paths}}}
set out [open {{{report}}} w]
puts $out "corner {corner}"
close $out
report_worst_slack -max -digits 4 >> {{{report}}}
report_worst_slack -min -digits 4 >> {{{report}}}
check_setup -verbose >> {{{report}}}
report_check_types -max_slew -violators >> {{{paths}}}
set out [open {{{report}}} a]
puts $out "max slew violations [sta::max_slew_violation_count]"
close $out
"""


# PARSING

def flow_variables(text, names):
    """Values printed by the flow's print-NAME targets, as NAME: VALUE lines."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+): ?(.*)$", line)
        if match:
            values[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasurementError(f"the flow prints no {', '.join(missing)}")
    return {name: values[name] for name in names}


def corner_libraries(corners, libraries):
    """Liberty files of each needed corner, from CORNERS and the NAME_LIB_FILES lists."""
    listed = corners.split()
    missing = [corner for corner in CORNERS if corner not in listed]
    if missing:
        raise MeasurementError(f"CORNERS = {corners!r} lacks {', '.join(missing)}")
    found = {}
    for corner in CORNERS:
        files = libraries.get(corner, "").split()
        if not files:
            raise MeasurementError(f"no Liberty files for the {corner} corner")
        found[corner] = files
    return found


def route_violations(metrics_text, drc_text):
    """Violations left by the detailed router: its metric, which must match the entries of its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise MeasurementError(f"route metrics are not JSON: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasurementError(f"route metrics hold no violation count (found {count!r})")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != count:
        raise MeasurementError(f"the router counts {count} violations, its DRC report lists {listed}")
    return count


def corner_slacks(text, corner):
    """Setup and hold slack in ns from one corner's report. Any other line, such as a check_setup
    warning about unconstrained endpoints, makes the report unusable."""
    setup = hold = None
    named = False
    for line in (line.strip() for line in text.splitlines()):
        if not line or re.fullmatch(r"max slew violations \d+", line):
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
        if line == f"corner {corner}" and not named:
            named = True
        elif match and match.group(1) == "max" and setup is None:
            setup = float(match.group(2))
        elif match and match.group(1) == "min" and hold is None:
            hold = float(match.group(2))
        else:
            raise MeasurementError(f"{corner} timing report: unexpected line {line!r}")
    if not named:
        raise MeasurementError(f"timing report is not for the {corner} corner")
    if setup is None or hold is None:
        raise MeasurementError(f"{corner} timing report lacks the worst {'setup' if setup is None else 'hold'} slack")
    return setup, hold


def slew_violations(text, corner):
    """Pins over their max transition, from the one count line of a corner's report."""
    counts = re.findall(r"^max slew violations (\S+)\s*$", text, re.M)
    if len(counts) != 1 or not counts[0].isdigit():
        raise MeasurementError(f"{corner} timing report holds {len(counts)} readable max slew counts, one expected")
    return int(counts[0])


def worst_slacks(slacks):
    """Worst setup and hold slack over the needed corners, from {corner: (setup, hold)}."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise MeasurementError(f"no timing for the {', '.join(missing)} corner")
    return min(slacks[corner][0] for corner in CORNERS), min(slacks[corner][1] for corner in CORNERS)


# RUNNING

def read(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def run(command, log, folder, environment):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-5:])
        raise MeasurementError(f"{command[0]} failed (exit {result.returncode}), see {log}\n{tail}")


def flow_environment():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise MeasurementError(f"not installed: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MeasurementError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    # Yosys's abc can hang on a long TMPDIR, so keep it short. The make flags of a calling make
    # (-n, -j) must not reach the flow.
    inherited = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")
    environment = {name: value for name, value in os.environ.items() if name not in inherited}
    environment["TMPDIR"] = "/tmp"
    return flow_home, environment


def main():
    try:
        folder = os.path.abspath(workdir())
        flow_home, environment = flow_environment()
        make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"FLOW_HOME={flow_home}", f"WORK_HOME={folder}", "NUM_CORES=2"]

        # FLOW SETTINGS
        names = FLOW_VARIABLES + tuple(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)
        printed = os.path.join(folder, "variables.log")
        run(make + ["-s"] + [f"print-{name}" for name in names], printed, folder, environment)
        variables = flow_variables(read(printed), names)
        libraries = corner_libraries(variables["CORNERS"],
                                     {corner: variables[f"{corner.upper()}_LIB_FILES"] for corner in CORNERS})
        results, reports, logs = variables["RESULTS_DIR"], variables["REPORTS_DIR"], variables["LOG_DIR"]

        # FLOW
        run(make + ["finish"], os.path.join(folder, "flow.log"), folder, environment)

        # ROUTE DRC
        violations = route_violations(read(os.path.join(logs, "5_2_route.json")),
                                      read(os.path.join(reports, "5_route_drc.rpt")))

        # TIMING
        slacks = {}
        slews = {}
        for corner, files in libraries.items():
            report_path = os.path.join(reports, f"sta_{corner}.rpt")
            script = os.path.join(folder, f"sta_{corner}.tcl")
            with open(script, "w") as handle:
                handle.write(STA_SCRIPT.format(
                    liberty="\n".join(f"read_liberty {{{path}}}" for path in files),
                    odb=os.path.join(results, "6_final.odb"), spef=os.path.join(results, "6_final.spef"),
                    sdc=SDC, paths=os.path.join(reports, f"sta_{corner}_paths.rpt"),
                    report=report_path, corner=corner))
            if os.path.exists(report_path):
                os.remove(report_path)
            run(["openroad", "-no_init", "-no_splash", "-exit", script],
                os.path.join(logs, f"sta_{corner}.log"), folder, environment)
            text = read(report_path)
            slacks[corner] = corner_slacks(text, corner)
            slews[corner] = slew_violations(text, corner)
        setup, hold = worst_slacks(slacks)

        for corner, (corner_setup, corner_hold) in slacks.items():
            print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns, {slews[corner]} pins over max slew")
        report(route_violations=violations, setup_slack_ns=setup, hold_slack_ns=hold,
               slew_violations=max(slews.values()))
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
