"""LO phases held high with CLK2X running, and the pulse sequence after HOLD falls."""
import argparse
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from meas.waves import MeasurementError, crossings, env_float, load, pulses, report

# HOLD to the nearest CLK2X edge, positive when HOLD falls first. The two late cases sit where a
# divider whose complement rails lag HOLD can lock with both rails equal.
CASES = {"rise_after": -10e-12, "rise_before": 10e-12, "fall_after": -10e-12, "fall_before": 10e-12,
         "fall_late60": -60e-12, "fall_late90": -90e-12}
PHASES = ["lo0", "lo90", "lo180", "lo270"]

# LIMITS
HELD_MIN = 0.9                  # of VDD, every phase while HOLD is high
WIDTH_RANGE = (0.20, 0.30)      # of the LO period
STEP_RANGE = (0.1875, 0.3125)   # rise to next rise, a quarter period +/- a sixteenth
END_GAP = 0.5625                # of the period, last whole pulse to the end of the record
LOW_MAX = 0.2                   # of VDD, a phase between its own pulses
EDGE_GUARD = 0.125              # of the period, kept clear of each edge for LOW_MAX
OFFSET_TOLERANCE = 15e-12       # on each case's HOLD to CLK2X offset, else the case is not the one named
OVERLAP_MAX = 2e-12             # two phases above mid-supply together, below the record's time step


@dataclass
class Case:
    name: str
    held_min: float = float("nan")
    widths: list = field(default_factory=list)
    low_max: float = 0.0
    overlap: float = 0.0
    offset: float = float("nan")
    pulses: int = 0
    first: str = ""
    failures: list = field(default_factory=list)


def release_time(time, hold, level):
    falls = crossings(time, hold, level, rising=False)
    if falls.size != 1 or np.any(crossings(time, hold, level, rising=True)):
        raise MeasurementError(f"HOLD crosses {level:.3g} V falling {falls.size} times, once expected")
    return float(falls[0])


def check_case(name, time, clock, hold, phases, vdd, period, expected_offset):
    case = Case(name)
    level = vdd / 2
    release = release_time(time, hold, level)

    # held window, clock running
    clock_edges = np.concatenate([crossings(time, clock, level, True), crossings(time, clock, level, False)])
    if clock_edges.size == 0:
        raise MeasurementError("CLK2X never crosses mid-supply")
    held_from = clock_edges.min()
    held_to = release_time(time, hold, HELD_MIN * vdd)
    window = (time >= held_from) & (time <= held_to)
    if held_to - held_from < period or np.count_nonzero(window) < 2:
        raise MeasurementError(f"{name}: HOLD is high for less than one LO period with CLK2X running")
    case.held_min = min(float(values[window].min()) for values in phases) / vdd
    if case.held_min < HELD_MIN:
        case.failures.append(f"a phase dips to {case.held_min:.3f} VDD under HOLD")

    # release against CLK2X
    # A sweep point has no expected offset, and its offset is a result.
    case.offset = float(clock_edges[np.argmin(np.abs(clock_edges - release))] - release)
    if expected_offset is not None and abs(case.offset - expected_offset) > OFFSET_TOLERANCE:
        case.failures.append(f"HOLD falls {case.offset * 1e12:.1f} ps from the nearest CLK2X edge, "
                             f"{expected_offset * 1e12:.0f} ps expected")

    # pulse sequence from the second LO period
    released = sorted((rise, fall, index) for index, values in enumerate(phases)
                      for rise, fall in pulses(time, values, level) if rise >= release)
    if released:
        case.first = PHASES[released[0][2]].upper()
    start = release + period
    train = [pulse for pulse in released if pulse[0] >= start]
    case.pulses = len(train)
    if not train:
        case.failures.append("no pulses after release")
        return case
    rises = np.array([pulse[0] for pulse in train])
    case.widths = [(fall - rise) / period for rise, fall, _ in train]
    if rises[0] - start > STEP_RANGE[1] * period or time[-1] - rises[-1] > END_GAP * period:
        case.failures.append(f"{len(train)} pulses do not fill {start * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    order = [index for _, _, index in train]
    broken = [k for k in range(1, len(order)) if order[k] != (order[k - 1] + 1) % 4]
    if broken:
        k = broken[0]
        case.failures.append(f"{PHASES[order[k]].upper()} follows {PHASES[order[k - 1]].upper()} at {rises[k] * 1e9:.3f} ns")
    steps = np.diff(rises) / period
    if steps.size and (steps.min() < STEP_RANGE[0] or steps.max() > STEP_RANGE[1]):
        case.failures.append(f"pulse spacing {steps.min() * 100:.1f} to {steps.max() * 100:.1f} % of the period")
    if min(case.widths) < WIDTH_RANGE[0] or max(case.widths) > WIDTH_RANGE[1]:
        case.failures.append(f"pulse widths {min(case.widths) * 100:.1f} to {max(case.widths) * 100:.1f} % of the period")

    # no two phases high together
    first_overlap = None
    for k, (rise, fall, index) in enumerate(train):
        for later_rise, later_fall, later_index in train[k + 1:]:
            if later_rise >= fall:
                break
            overlap = min(fall, later_fall) - later_rise
            if later_index != index and overlap > case.overlap:
                case.overlap = overlap
                if overlap > OVERLAP_MAX and first_overlap is None:
                    first_overlap = (PHASES[index].upper(), PHASES[later_index].upper(), later_rise)
    if case.overlap > OVERLAP_MAX:
        case.failures.append(f"{first_overlap[0]} and {first_overlap[1]} are high together from "
                             f"{first_overlap[2] * 1e9:.3f} ns, {case.overlap * 1e12:.1f} ps at most")

    # low between own pulses
    guard = EDGE_GUARD * period
    for index, values in enumerate(phases):
        own = [(rise, fall) for rise, fall, phase in train if phase == index]
        for (_, fall), (rise, _) in zip(own, own[1:]):
            gap = (time > fall + guard) & (time < rise - guard)
            if np.any(gap):
                case.low_max = max(case.low_max, float(values[gap].max()) / vdd)
    if case.low_max > LOW_MAX:
        case.failures.append(f"a phase rises to {case.low_max:.3f} VDD between its pulses")
    return case


def check_record(record, vdd, period, cases=None):
    """Every case of the record, from {name: expected offset or None}; the bench's six by default."""
    cases = CASES if cases is None else cases
    time = record["time"]
    return [check_case(name, time, record["clk2x"], record[f"hold_{name}"],
                       [record[f"{phase}_{name}"] for phase in PHASES], vdd, period, offset)
            for name, offset in cases.items()]


def columns(cases=None):
    cases = CASES if cases is None else cases
    return ["time", "clk2x"] + [f"{signal}_{name}" for name in cases for signal in ["hold"] + PHASES]


def sweep_cases(text):
    """Sweep points named in a comma-separated list, none with an expected offset."""
    names = [name.strip() for name in text.split(",")]
    if not names or not all(re.fullmatch(r"\w+", name) for name in names) or len(set(names)) != len(names):
        raise MeasurementError(f"sweep points {text!r} are not distinct names")
    return {name: None for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--points", help="comma-separated sweep points in place of the six cases")
    args = parser.parse_args(argv)
    try:
        flo = env_float("SIGNOFF_FLO")
        vdd = env_float("SIGNOFF_VDD")
        named = sweep_cases(args.points) if args.points is not None else CASES
        record = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record), columns(named))
        cases = check_record(record, vdd, 1.0 / flo, named)
        for case in cases:
            print(f"{case.name}: released {case.offset * 1e12:.1f} ps from CLK2X, first pulse {case.first or 'none'}, "
                  f"{case.pulses} pulses checked")
            for failure in case.failures:
                print(f"{case.name}: {failure}")
        widths = [width for case in cases for width in case.widths]
        figures = {
            "hold_errors": sum(len(case.failures) for case in cases),
            "held_min_vdd": min(case.held_min for case in cases),
            "low_max_vdd": max(case.low_max for case in cases),
            "overlap_max_ps": max(case.overlap for case in cases) * 1e12,
            "release_offset_ps": max((case.offset for case in cases), key=abs) * 1e12,
            "pulses_min": min(case.pulses for case in cases),
        }
        if widths:
            figures["width_min_pct"] = min(widths) * 100
            figures["width_max_pct"] = max(widths) * 100
        report(**figures)
    except MeasurementError as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
