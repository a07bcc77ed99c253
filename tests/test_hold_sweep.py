import os
import sys

import pytest

from meas import hold

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import hold_sweep  # noqa: E402


def test_points_cover_one_clk2x_period_in_20_ps_steps():
    points = [index for indices in hold_sweep.decks().values() for index in indices]
    assert points == list(range(27))
    assert hold_sweep.STEP_PS * points[-1] < 1e12 / (2 * 928e6) <= hold_sweep.STEP_PS * (points[-1] + 1)


def test_hold_driver_is_the_one_of_leemix():
    with open(os.path.join(ROOT, hold_sweep.LEEMIX)) as handle:
        cell, route = hold_sweep.hold_driver(handle.read())
    assert cell.startswith("sg13g2_buf_") and float(route) > 0


def test_missing_hold_driver_fails():
    with pytest.raises(ValueError):
        hold_sweep.hold_driver("xbuf_lna_en lna_en cell_lna_en VDD VSS sg13g2_buf_16\n")


def test_deck_names_every_column_that_the_measurement_reads():
    text = hold_sweep.deck("hold_sweep_a", [0, 1], "sg13g2_buf_16", "36")
    cases = {hold_sweep.point_name(index): None for index in (0, 1)}
    written = text.split("wrdata hold_sweep_a.dat ")[1].split("\n")[0].split()
    assert written == hold.columns(cases)[1:]
    assert "{rise_edge + 20p - 50p}" in text
    assert "xroute_p01 hold_p01 0 cparasitic c=36f" in text
