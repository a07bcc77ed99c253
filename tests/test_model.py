import math
import os
import re

import numpy as np
import pytest

from meas import model
from meas.waves import MeasurementError

FLO = 928e6
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_thevenin_known_answer():
    gain, rout = model.thevenin(-9.0 + 1.0j, (-9.0 + 1.0j) * 100 / (100 + 150 - 40j), 100.0)
    assert gain == pytest.approx(-9.0 + 1.0j)
    assert rout == pytest.approx(150 - 40j)


def test_thevenin_loads_swapped_give_negative_resistance():
    open_gain, loaded_gain = -9.0, -9.0 * 100 / 250
    assert model.thevenin(loaded_gain, open_gain, 100.0)[1].real < 0


def test_thevenin_without_output_fails():
    with pytest.raises(MeasurementError):
        model.thevenin(-9.0, 0, 100.0)


def test_output_network_known_answer():
    resistance, capacitance = 158.0, 0.376e-12
    impedance = 1 / (1 / resistance + 2j * math.pi * FLO * capacitance)
    source = 9.8
    open_gain = -source * impedance / resistance
    found = model.output_network(open_gain, impedance, FLO)
    assert found == pytest.approx((source, resistance, capacitance), rel=1e-9)


def test_output_network_refuses_an_inductive_output():
    with pytest.raises(MeasurementError):
        model.output_network(-9.0, 150 + 40j, FLO)


def test_third_order_known_answer():
    a3 = -70.0
    small, large = 5e-3, 50e-3
    gain = lambda amplitude: 9.0 * (1 + 0.75 * a3 * amplitude ** 2)
    assert model.third_order(small, gain(small), large, gain(large)) == pytest.approx(a3, rel=1e-6)


def test_third_order_expansion_is_positive():
    assert model.third_order(5e-3, 9.0, 50e-3, 9.2) > 0


def test_third_order_amplitudes_out_of_order_fail():
    with pytest.raises(MeasurementError):
        model.third_order(50e-3, 9.0, 5e-3, 8.0)
    with pytest.raises(MeasurementError):
        model.third_order(5e-3, 0.0, 50e-3, 8.0)


def test_tone_gain_known_answer():
    time = np.linspace(0, 20 / FLO, 20001)
    record = {"time": time, "rfin": 0.02 * np.cos(2 * math.pi * FLO * time),
              "out": 0.15 * np.cos(2 * math.pi * FLO * time + 2.0) + 0.3}
    pin, gain = model.tone_gain(record, FLO)
    assert pin == pytest.approx(0.02, rel=1e-3)
    assert gain == pytest.approx(7.5, rel=1e-3)


def test_tone_gain_without_tone_fails():
    time = np.linspace(0, 20 / FLO, 2001)
    with pytest.raises(MeasurementError):
        model.tone_gain({"time": time, "rfin": 0 * time, "out": time}, FLO)


def test_capacitors_known_answer():
    assert model.capacitors(80e-12, 101e-12) == pytest.approx((80e-12, 21e-12))


def test_capacitors_swapped_fail():
    with pytest.raises(MeasurementError):
        model.capacitors(101e-12, 80e-12)


def one_pole(frequency, gain, corner):
    return gain / np.sqrt(1 + (frequency / corner) ** 2)


def test_pole_known_answer():
    frequency = np.logspace(3, 9, 241)
    low, corner = model.pole(frequency, one_pole(frequency, 3.1, 14.6e6))
    assert low == pytest.approx(3.1, rel=1e-3)
    assert corner == pytest.approx(14.6e6, rel=0.01)


def test_pole_needs_the_fall_within_the_sweep():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(MeasurementError):
        model.pole(frequency, one_pole(frequency, 3.1, 14.6e6))


def test_pole_refuses_a_falling_frequency_list():
    frequency = np.logspace(9, 3, 241)
    with pytest.raises(MeasurementError):
        model.pole(frequency, one_pole(frequency, 3.1, 14.6e6))


def test_parameters_refer_the_dac_to_the_input():
    values = model.parameters((9.0, 140.0, 0.4e-12, -70.0, 0.64), 27.0, 80e-12, 20e-12, (3.0, 15e6, 500.0), 0.3, 0.5,
                              0.0, 63 * 0.6e-3, -63 * 0.6e-3)
    held = 1 + 3.0 * 500 / 527
    assert values["DAC_LSB"] == pytest.approx(-2 * 0.6e-3 / held)
    assert values["OFFSET_I"] == 0.0
    assert values["LNA_ROUT"] == 140.0 and values["RSW"] == 27.0
    assert values["RFIN_DC"] == 0.64 and values["SWING_RATIO"] == 0.5 and values["VCM_RATIO"] == 0.3


# OUTPUT SWING
def folded_sweep(peak=0.6, gain=3.1, fold=1.2):
    """Inverting amplifier that limits at +/- peak and folds back beyond twice its limiting input."""
    vin = np.linspace(-0.5, 0.5, 201)
    out = -np.clip(2 * gain * vin, -peak, peak)
    beyond = np.abs(vin) > peak / gain
    out[beyond] += np.sign(vin[beyond]) * fold * (np.abs(vin[beyond]) - peak / gain)
    return vin, 0.36 + out / 2, 0.36 - out / 2


def test_swing_known_answer():
    vin, positive, negative = folded_sweep()
    assert model.swing(vin, positive, negative, 1.2) == pytest.approx(0.5, rel=1e-3)


def test_swing_takes_the_smaller_peak_in_both_orders():
    vin, positive, negative = folded_sweep()
    lower = np.where(positive - negative > 0, positive - 0.05 * (positive - negative), positive)
    assert model.swing(vin, lower, negative, 1.2) == pytest.approx(0.475, rel=1e-3)
    upper = np.where(positive - negative < 0, positive - 0.05 * (positive - negative), positive)
    assert model.swing(vin, upper, negative, 1.2) == pytest.approx(0.475, rel=1e-3)


def test_swing_without_saturation_fails():
    vin = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(MeasurementError):
        model.swing(vin, 0.36 - 3.1 * vin, 0.36 + 3.1 * vin, 1.2)


def test_swing_beyond_the_rails_or_garbled_fails():
    vin, positive, negative = folded_sweep()
    with pytest.raises(MeasurementError):
        model.swing(vin, positive + 0.7, negative, 1.2)
    with pytest.raises(MeasurementError):
        model.swing(vin[::-1], positive, negative, 1.2)
    with pytest.raises(MeasurementError):
        model.swing(vin[:-1], positive, negative, 1.2)


def test_pin_bias_inside_the_rails():
    assert model.pin_bias(0.6375, 1.2) == 0.6375
    for level in (0.0, -0.1, 1.3):
        with pytest.raises(MeasurementError):
            model.pin_bias(level, 1.2)


# OPERATING POINTS
def fake_run(log_name):
    def run(name, body, extra_includes=()):
        import os
        import shutil
        folder = os.environ["SIGNOFF_DIR"]
        shutil.copy(os.path.join(CASES, log_name), os.path.join(folder, f"{name}.log"))
        return {"rsw_ohm": 27.1}, folder
    return run


def test_transient_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model.spice, "run", fake_run("model_switch_transient_op.log"))
    with pytest.raises(MeasurementError, match="operating point"):
        model.simulate("model_switch", "")


def test_converged_operating_point_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model.spice, "run", fake_run("model_switch_converged.log"))
    assert model.simulate("model_switch", "")[0] == {"rsw_ohm": 27.1}


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.spice, "run", lambda name, body, extra_includes=(): ({}, str(tmp_path)))
    with pytest.raises(OSError):
        model.simulate("model_switch", "")


def test_switch_deck_gives_every_baseband_node_a_path():
    text = model.deck(model.SWITCH_DECK, vdd=1.2, vcm=0.36)
    for node in ("bb90", "bb180", "bb270"):
        assert re.search(rf"^R\w+ {node} cm 1meg$", text, re.M)
    assert "{" not in text


def test_parameter_file_lists_every_value():
    text = model.parameter_file({"LNA_GAIN": 9.29, "RFIN_DC": 0.6375, "RSW": 27.1}, FLO, 1.2)
    assert "`define FLO 928000000" in text
    assert "`define SUPPLY 1.2" in text
    assert "`define RFIN_DC 0.6375" in text
    assert "`define MODEL_PARAMETERS .LNA_GAIN(9.29), .RFIN_DC(0.6375), .RSW(27.1)" in text


def test_cg_deck_drops_includes_and_end():
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    text = model.cg_deck(root, FLO)
    assert text.startswith(".param flo=928000000")
    assert ".include" not in text.lower()
    assert "\n.end\n" not in text + "\n"
    assert ".endc" in text and "wrdata cg.dat" in text
