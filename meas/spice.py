"""Running ngspice from a command bench, on signoff's header and netlist."""
import os
import re
import subprocess

from meas.waves import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def workdir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not os.path.isdir(path):
        raise MeasurementError("SIGNOFF_DIR is not a folder")
    return path


def spiceinit(folder):
    """One thread, the kit's compiled device models."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(kit, model)
        if not os.path.isfile(path):
            raise MeasurementError(f"{path}: no such file")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def failed(code, text):
    """Whether an ngspice run failed, from its exit code and log. A d_cosim image that Icarus cannot
    open is only a warning to ngspice, which then runs on with no logic, so that warning fails too."""
    return code != 0 or bool(re.search(r"^(Error|ERROR)|fatal error|no convergence|Timestep too small"
                                       r"|mismatched XSPICE/co-simulator", text, re.M))


def run(name, body, extra_includes=()):
    """Write NAME.sp from signoff's header, netlist and body, run it, and return its printed figures."""
    folder = workdir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for label, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise MeasurementError(f"{label} is not a file")
    spiceinit(folder)
    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra_includes]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if failed(result.returncode, text):
        raise MeasurementError(f"ngspice failed on {name}, see {log}")
    figures = {}
    for match in re.finditer(rf"^(\w+)\s*=\s*({NUMBER})\s*$", text, re.M):
        figures[match.group(1).lower()] = float(match.group(2))
    return figures, folder


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    return [figures[name] for name in names]
