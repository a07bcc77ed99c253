"""Calibration clocks, the codes found, and the output offsets before and after trim in both states.

Three decks draw the same mismatch from signoff's header. The search runs leemix with cal_sar
through d_cosim and the LO held. The other two run rx_analog alone with the codes as pins, so
that no event-driven instance slows the reception: one held at code 32, which must reproduce the
search's own code-32 output, and one held at the codes found and then released into reception.
"""
import argparse
import os
import shutil
import sys

import numpy as np

from meas import spice
from meas.waves import MeasurementError, average, crossings, env_float, load, report, whole_periods

MID_CODE = 32
# held at the codes until LNA_ON, then the LNA on with the LO still held, and the LO running from RELEASE
LNA_ON = 2e-9
RELEASE = 27e-9
MID_STOP = 3e-9
DRAW_LIMIT = 10e-6
BITS = ["i5", "i4", "i3", "i2", "i1", "i0", "q5", "q4", "q3", "q2", "q1", "q0"]


def search_figures(record, vdd):
    """Clocks from reset release to DONE, the code-32 outputs before the first decision, and the codes at the end."""
    time = record["time"]
    level = vdd / 2
    releases = crossings(time, record["rst"], level, rising=True)
    if releases.size == 0:
        raise MeasurementError("reset is never released")
    release = releases[0]
    edges = crossings(time, record["calclk"], level, rising=True)
    edges = edges[edges > release]
    if edges.size < 4:
        raise MeasurementError("too few calibration clocks after reset")
    finished = crossings(time, record["done"], level, rising=True)
    finished = finished[finished > release]
    if finished.size == 0:
        raise MeasurementError("DONE never rises")
    clocks = int(np.count_nonzero(edges <= finished[0]))

    period = float(np.median(np.diff(edges)))
    first_trial = edges[2]
    window = (first_trial + 0.1 * period, first_trial + 0.45 * period)
    untrimmed_i = average(time, record["outi"], *window)
    untrimmed_q = average(time, record["outq"], *window)

    if time[-1] < finished[0] + 2e-9:
        raise MeasurementError("search record ends before the codes settle after DONE")
    code_i = code_from_bits([record[bit][-1] for bit in BITS[:6]], vdd)
    code_q = code_from_bits([record[bit][-1] for bit in BITS[6:]], vdd)
    return clocks, untrimmed_i, untrimmed_q, code_i, code_q


def code_from_bits(levels, vdd):
    """Code from six bit voltages, MSB first. A level between 20% and 80% of VDD is no bit."""
    code = 0
    for level in levels:
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"DAC bit at {level:.3g} V is neither low nor high")
        code = 2 * code + (1 if level >= 0.8 * vdd else 0)
    return code


def held_output(record, start, stop):
    return average(record["time"], record["outi"], start, stop), average(record["time"], record["outq"], start, stop)


def reception_output(record, flo, span):
    """Mean outputs over the last whole LO periods that fit in span."""
    time = record["time"]
    stop = time[-1]
    start = whole_periods(stop, flo, span)
    if start < RELEASE:
        raise MeasurementError("reception average starts before release")
    return average(time, record["outi"], start, stop), average(time, record["outq"], start, stop)


def same_draw(mid_i, mid_q, untrimmed_i, untrimmed_q):
    """The larger difference of the code-32 outputs of the reception and search decks, which must
    draw the same mismatch."""
    check = larger(mid_i - untrimmed_i, mid_q - untrimmed_q)
    if abs(check) > DRAW_LIMIT:
        raise MeasurementError(f"the reception deck's code-32 output is {1e6 * check:.3g} uV from the search's, "
                               f"more than {1e6 * DRAW_LIMIT:.3g} uV, so the decks drew different mismatch")
    return check


def larger(first, second):
    """The argument of larger magnitude, sign kept."""
    return first if abs(first) >= abs(second) else second


def reception_deck(code_i, code_q, select_q, release, flo, stop, record):
    body = open(os.path.join("benches", "cal_reception.cir")).read()
    body = body.replace("@stop@", f"{stop:.6g}").replace("@record@", record)
    head = f".param code_i={code_i} code_q={code_q} select_q={select_q} release={release} flo={flo:.9g}\n"
    return head + body


def search_model(root, folder):
    """The d_cosim model of cal_sar, with the compiled image copied into the run folder.

    ngspice lowers the case of the model's strings, so the image is named by a relative path of
    lower-case letters, as signoff does for decks, whatever the case of the project's path.
    """
    image = os.path.join(root, "build", "rtl", "cal_sar.vvp")
    if not os.path.isfile(image):
        raise MeasurementError(f"{image}: no such file, run make rtl")
    shutil.copyfile(image, os.path.join(folder, "cal_sar.vvp"))
    return '.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["./cal_sar.vvp"]\n'


def run_search(root):
    body = search_model(root, spice.workdir()) + open(os.path.join("benches", "cal_search.cir")).read()
    includes = [os.path.join(root, "spice", "rx_analog.spice"), os.path.join(root, "spice", "leemix.spice")]
    _, folder = spice.run("cal_search", body, includes)
    return load(os.path.join(folder, "cal_search.dat"), ["time", "rst", "calclk", "done", "outi", "outq"] + BITS)


def run_reception(root, name, code_i, code_q, select_q, release, flo, stop):
    body = reception_deck(code_i, code_q, select_q, release, flo, stop, f"{name}.dat")
    _, folder = spice.run(name, body, [os.path.join(root, "spice", "rx_analog.spice")])
    return load(os.path.join(folder, f"{name}.dat"), ["time", "outi", "outq"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reception", type=float, default=100e-9, help="reception time after release, s")
    parser.add_argument("--span", type=float, default=50e-9, help="reception averaging span, s")
    parser.add_argument("--flo", type=float, help="LO frequency, Hz (default: SIGNOFF_FLO)")
    parser.add_argument("--mid-reception", action="store_true",
                        help="also run reception at code 32, for the before-and-after comparison")
    args = parser.parse_args(argv)
    try:
        vdd = env_float("SIGNOFF_VDD")
        flo = args.flo if args.flo else env_float("SIGNOFF_FLO")
        root = os.getcwd()

        # SEARCH
        clocks, untrimmed_i, untrimmed_q, code_i, code_q = search_figures(run_search(root), vdd)

        # SAME DRAW
        mid = run_reception(root, "cal_mid_held", MID_CODE, MID_CODE, 0, 0, flo, MID_STOP)
        mid_i, mid_q = held_output(mid, LNA_ON, MID_STOP)
        draw_check = same_draw(mid_i, mid_q, untrimmed_i, untrimmed_q)

        # RECEPTION AT THE CODES FOUND
        trimmed = run_reception(root, "cal_reception", code_i, code_q, 1, 1, flo, RELEASE + args.reception)
        held_i, held_q = held_output(trimmed, 0.5e-9, 0.9 * LNA_ON)
        offset_i, offset_q = reception_output(trimmed, flo, args.span)

        figures = dict(clocks=clocks, code_i=code_i, code_q=code_q,
                       untrimmed_i_mv=1e3 * untrimmed_i, untrimmed_q_mv=1e3 * untrimmed_q,
                       draw_check_uv=1e6 * draw_check,
                       held_i_mv=1e3 * held_i, held_q_mv=1e3 * held_q,
                       offset_i_mv=1e3 * offset_i, offset_q_mv=1e3 * offset_q)
        if args.mid_reception:
            untrimmed = run_reception(root, "cal_mid_reception", MID_CODE, MID_CODE, 1, 1, flo, RELEASE + args.reception)
            mid_rx_i, mid_rx_q = reception_output(untrimmed, flo, args.span)
            figures.update(untrimmed_rx_i_mv=1e3 * mid_rx_i, untrimmed_rx_q_mv=1e3 * mid_rx_q)
        report(**figures)
    except MeasurementError as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
