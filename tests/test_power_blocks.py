import os

import pytest

from tools import power_table, split_supplies

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "power_blocks_run.txt")


def test_split_gives_each_instance_its_own_supply():
    text, instances = split_supplies.split_netlist(open(os.path.join(ROOT, "spice", "rx_analog.spice")).read())
    assert instances == ["bias", "lna", "phase", "amp_i", "amp_q", "dac_i", "dac_q", "mux", "comparator"]
    assert ".subckt rx_analog_split " in text
    assert "\nxlna VDD_LNA VSS RFIN rf LNA_EN ib_lna lna" in text
    assert "\n+ VDD_BIAS VDD_LNA VDD_PHASE" in text
    assert not [line for line in text.splitlines() if line.startswith("x") and " VDD " in line]


def test_split_refuses_a_netlist_without_supplies():
    with pytest.raises(ValueError):
        split_supplies.split_netlist(".subckt rx_analog A B\nxone A B cell\n.ends\n")


def test_deck_measures_every_block_and_sums_them():
    _, instances = split_supplies.split_netlist(open(os.path.join(ROOT, "spice", "rx_analog.spice")).read())
    deck = split_supplies.split_deck(open(os.path.join(ROOT, "benches", "reception.inc")).read(),
                                     open(os.path.join(ROOT, "benches", "power.sp")).read(), "split.spice", instances)
    assert deck.count(".include") == 1 and ".include split.spice" in deck
    assert "i(VDD)" not in deck
    for name in instances:
        assert f"Vdd_{name} vdd_{name} 0 {{vdd}}" in deck
        assert f".meas tran {name}_mw param='-1e3 * {name}_current * vdd'" in deck
    assert ".meas tran total_mw param='bias_mw + lna_mw" in deck


def test_power_figures_known_answer():
    power, total = power_table.figures(open(CASE).read())
    assert power["lna"] == 5.4 and power["phase"] == 2.4
    assert total == pytest.approx(10.59)
    assert "| lna | 5.400 | 51.0% |" in power_table.table(power, total)


def test_power_figures_refuse_a_missing_block():
    text = open(CASE).read().replace("mux_mw=0, ", "")
    with pytest.raises(ValueError):
        power_table.figures(text)


def test_power_figures_refuse_a_wrong_total():
    with pytest.raises(ValueError):
        power_table.figures(open(CASE).read().replace("total_mw=10.59", "total_mw=21.18"))


def test_power_figures_refuse_a_negative_block():
    text = open(CASE).read().replace("lna_mw=5.4", "lna_mw=-5.4").replace("total_mw=10.59", "total_mw=-0.21")
    with pytest.raises(ValueError):
        power_table.figures(text)


def test_power_figures_take_leakage_of_either_sign():
    text = open(CASE).read().replace("mux_mw=0,", "mux_mw=-1.4e-07,").replace("total_mw=10.59", "total_mw=10.5899999")
    power, _ = power_table.figures(text)
    assert "| cal_mux | 0.000 | 0.0% |" in power_table.table(power, 10.59)


def test_power_figures_refuse_no_result_line():
    with pytest.raises(ValueError):
        power_table.figures("Not a sign-off.\n")
