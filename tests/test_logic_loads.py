import os
import re

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEEMIX = os.path.join(ROOT, "spice", "leemix.spice")
SDC = os.path.join(ROOT, "flow", "cal_sar", "constraint.sdc")
SLOW_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                        "sg13g2_stdcell_slow_1p08V_125C.lib")
BUFFERS = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16"]
WIRE_FF_PER_UM = 0.173072      # set_wire_rc -signal of the platform, 1.73072e-4 pF/um
EDGE_MAX_NS = 0.1
INPUT_SLEW_NS = 0.06            # 20-80% of the bridges' 100 ps ramp
OUTPUTS = ["dac_i5", "dac_i4", "dac_i3", "dac_i2", "dac_i1", "dac_i0", "dac_q5", "dac_q4", "dac_q3", "dac_q2",
           "dac_q1", "dac_q0", "sel_q", "cmp_clk", "lo_hold", "lna_en"]


def leemix_text():
    with open(LEEMIX) as handle:
        return handle.read()


def load_table():
    """{output: (pin fF, route um, route fF, total fF)} from the table in leemix.spice."""
    rows = {}
    for name, *values in re.findall(r"^\*\s+(\w+?)(?:5\.\.0)?\s+([\d.]+)\s+(\d+)\s+(\d+)\s+(\d+)\s*$",
                                    leemix_text(), re.M):
        pin, length, route, total = (float(value) for value in values)
        names = [f"{name}{bit}" for bit in range(6)] if name in ("dac_i", "dac_q") else [name]
        for output in names:
            rows[output] = (pin, length, route, total)
    return rows


def sdc_loads():
    """{output: load fF} from the set_load lines of the SDC."""
    with open(SDC) as handle:
        text = handle.read()
    loads = {}
    for value, port in re.findall(r"^set_load ([\d.]+) \[get_ports \{?([\w\[\]*]+)\}?\]\s*$", text, re.M):
        if port.endswith("[*]"):
            for bit in range(6):
                loads[f"{port[:-3]}{bit}"] = 1e3 * float(value)
        else:
            loads[port] = 1e3 * float(value)
    return loads


def edge_ns(cell, load_pf):
    """Slower of the rise and fall transitions of a kit cell at a load, from the slow Liberty."""
    with open(SLOW_LIB) as handle:
        text = handle.read()
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("cell (", start + 10)]
    worst = 0.0
    for kind in ("rise_transition", "fall_transition"):
        table = re.search(rf"{kind} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                          r"\s*values \((.*?)\);", body, re.S)
        slews = np.array([float(value) for value in table.group(1).split(",")])
        loads = np.array([float(value) for value in table.group(2).split(",")])
        values = np.array([[float(value) for value in row.split(",")]
                           for row in re.findall(r"\"([^\"]+)\"", table.group(3))])
        at_load = [np.interp(load_pf, loads, row) for row in values]
        worst = max(worst, float(np.interp(INPUT_SLEW_NS, slews, at_load)))
    return worst


def test_every_output_has_a_row_a_load_and_a_set_load():
    rows, loads = load_table(), sdc_loads()
    assert sorted(rows) == sorted(OUTPUTS)
    assert sorted(loads) == sorted(OUTPUTS + ["done"])


@pytest.mark.parametrize("output", OUTPUTS)
def test_route_and_total_follow_from_the_pin_and_length(output):
    pin, length, route, total = load_table()[output]
    assert route == pytest.approx(WIRE_FF_PER_UM * length, abs=0.5)
    assert total == pytest.approx(pin + WIRE_FF_PER_UM * length, abs=0.6)


@pytest.mark.parametrize("output", OUTPUTS)
def test_spice_wire_is_the_route_and_the_flow_load_the_total(output):
    _, _, route, total = load_table()[output]
    wire = re.search(rf"^xwire_\w+ {output} VSS cparasitic c=(\d+)f\s*$", leemix_text(), re.M)
    assert wire and float(wire.group(1)) == route
    assert sdc_loads()[output] == pytest.approx(total)


# The flow sizes the port buffers with the placed wire too, which can take one size more.
@pytest.mark.parametrize("output", OUTPUTS)
def test_buffer_meets_the_edge_at_most_one_size_up(output):
    total = load_table()[output][3]
    chosen = re.search(rf"^xbuf_\w+ {output} cell_\w+ VDD VSS (sg13g2_buf_\d+)\s*$", leemix_text(), re.M)
    assert chosen
    fitting = [cell for cell in BUFFERS if edge_ns(cell, 1e-3 * total) <= EDGE_MAX_NS]
    assert fitting and chosen.group(1) in fitting[:2]


def test_edge_reading_known_answer():
    # the slow Liberty's buf_1 rise transition at 0.0966 ns and 0.0234 pF is 0.160431 ns
    assert edge_ns("sg13g2_buf_1", 0.0234) == pytest.approx(0.1604, abs=0.02)
    assert edge_ns("sg13g2_buf_16", 0.0234) < edge_ns("sg13g2_buf_2", 0.0234) / 2
