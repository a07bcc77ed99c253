import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from meas import model
from meas.waves import MeasurementError, db, load
from tools import model_calibration
from tools.model_response import tone_gains

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FLO = 928e6
VDD = 1.2

# Settled gain with the parameters of tests/cases/model_params_tt.svh. The model_gain run that wrote
# them printed 26.059 dB, read from an average over the last 100 ns of each step before the fit.
RECORDED_GAIN_DB = 26.37

SWEEP = (0.5e-3, 5e-3, 20e-3, 50e-3, 100e-3, 150e-3, 300e-3, 1.0)
SWEEP_OFFSET = 5e6
PIN_SOURCES = ("rtl/cal_sar.sv", "model/leemix_model.sv", "tests/cases/model_pins_tb.sv")
LINT_TOPS = (("leemix_model", ()), ("model_tone_tb", ("model/model_tone_tb.sv",)),
             ("model_calibration_tb", ("model/model_calibration_tb.sv",)),
             ("sar_bench", ("benches/sar_bench.sv",)), ("model_pins_tb", ("tests/cases/model_pins_tb.sv",)))


def parameters_text(**changes):
    text = open(os.path.join(CASES, "model_params_tt.svh")).read()
    for name, value in changes.items():
        text, count = re.subn(rf"\.{name}\([^)]*\)", f".{name}({value})", text)
        assert count == 1
    return text


def tone_image(folder, **changes):
    os.makedirs(folder, exist_ok=True)
    return model.compile_tone(ROOT, folder, parameters_text(**changes))


def stepped_gain(folder, image, amplitude):
    record = model.run_tone(folder, image, amplitude, 0.0, 0.0, 1e9 * model.STEP_ENDS[-1], stepped=True)
    return model.step_figures(record, FLO, model.STEP_ENDS, model.STEP_SPAN, fit=True)[0]


# LARGE SIGNAL
@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("sweep"))
    image = tone_image(folder)
    gains, pins, outputs = [], [], []
    for amplitude in SWEEP:
        record = model.run_tone(folder, image, amplitude, SWEEP_OFFSET, 300.0, 700.0)
        gains.append(db(tone_gains(record, SWEEP_OFFSET, amplitude)[0]))
        every = load(os.path.join(folder, "model_tone.dat"), ["outip", "outin", "outqp", "outqn"])
        pins.append((min(column.min() for column in every.values()), max(column.max() for column in every.values())))
        outputs.append(max(abs(record["outi"]).max(), abs(record["outq"]).max()))
    return np.array(gains), pins, outputs


def test_gain_never_rises_with_amplitude(sweep):
    gains, _, _ = sweep
    assert np.all(np.diff(gains) <= 0.01), gains


def test_gain_compresses_far_beyond_the_turning_point(sweep):
    gains, _, _ = sweep
    assert gains[0] > 20
    assert gains[-1] < gains[0] - 20


def test_outputs_stay_within_the_rails_and_the_swing(sweep):
    _, pins, outputs = sweep
    for low, high in pins:
        assert 0.0 <= low and high <= VDD
    swing = float(re.search(r"\.SWING_RATIO\(([^)]*)\)", parameters_text()).group(1)) * VDD
    assert max(outputs) <= swing
    assert outputs[-1] > 0.9 * swing


# RFIN AS THE PIN VOLTAGE
@pytest.fixture(scope="module")
def pin_gains(tmp_path_factory):
    gains = {}
    for name, changes in (("model", {}), ("linear", {"LNA_A3": 0}), ("unbiased", {"RFIN_DC": 0})):
        folder = str(tmp_path_factory.mktemp(name))
        gains[name] = stepped_gain(folder, tone_image(folder, **changes), model.TONE)
    return gains


def test_pin_voltage_gives_the_small_signal_gain(pin_gains):
    assert db(pin_gains["model"]) == pytest.approx(db(pin_gains["linear"]), abs=0.3)
    assert db(pin_gains["model"]) == pytest.approx(RECORDED_GAIN_DB, abs=0.3)


def test_pin_voltage_about_zero_is_not_the_small_signal_gain(pin_gains):
    assert pin_gains["unbiased"] < pin_gains["linear"] / 10


def test_parameter_file_without_the_bias_fails():
    values = {"LNA_GAIN": 9.8, "RSW": 27.1}
    with pytest.raises(MeasurementError):
        model.parameter_file(values, FLO, VDD)
    assert "`define RFIN_DC 0.6375" in model.parameter_file(dict(values, RFIN_DC=0.6375), FLO, VDD)


# SUPPLY AND STILL INPUTS
@pytest.fixture(scope="module")
def pins_images(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("pins"))
    images = {}
    for name, defines in (("analog", []), ("logic", ["-DLOGIC_SUPPLY"])):
        images[name] = os.path.join(folder, f"{name}.vvp")
        command = ["iverilog", "-g2012", "-Wall", *defines, "-o", images[name]] + [os.path.join(ROOT, path)
                                                                                  for path in PIN_SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        assert result.returncode == 0 and not result.stdout + result.stderr, result.stdout + result.stderr
    return folder, images


def run_pins(folder, image, *plusargs):
    result = subprocess.run(["vvp", "-n", image, *plusargs], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_supply_tied_to_logic_one_is_refused(pins_images):
    folder, images = pins_images
    code, text = run_pins(folder, images["logic"], "+calibrate")
    assert code != 0
    assert "VDD 1 V" in text and "DONE" not in text


@pytest.mark.parametrize("plusarg", ["+vdd=1.4", "+vdd=1.05", "+vss=0.1", "+vss=-0.1"])
def test_supply_out_of_range_is_refused(pins_images, plusarg):
    folder, images = pins_images
    code, text = run_pins(folder, images["analog"], "+calibrate", plusarg)
    assert code != 0
    assert "leemix_model: VDD" in text and "DONE" not in text


@pytest.mark.parametrize("plusarg", ["+vdd=1.08", "+vdd=1.32"])
def test_supply_at_its_limits_calibrates(pins_images, plusarg):
    folder, images = pins_images
    code, text = run_pins(folder, images["analog"], "+calibrate", plusarg)
    assert code == 0, text
    assert "model_pins_tb: DONE 1" in text


def test_rfin_far_from_its_bias_warns(pins_images):
    folder, images = pins_images
    code, text = run_pins(folder, images["analog"], "+calibrate", "+rfin=0")
    assert code == 0, text
    assert "RFIN is 0 V as the LNA turns on" in text
    code, text = run_pins(folder, images["analog"], "+calibrate")
    assert code == 0 and "RFIN is" not in text


def test_outputs_settle_with_every_input_still(pins_images):
    folder, images = pins_images
    code, text = run_pins(folder, images["analog"])
    assert code == 0, text
    outputs = [float(value) for value in re.findall(r"out_i (\S+)", text)]
    assert len(outputs) == 20
    assert np.all(np.diff(outputs[:10]) > 0)
    assert outputs[-1] == pytest.approx(1e-3 * (1 + 3.11 * 514.0 / (514.0 + 27.1)), rel=0.01)


# LINT
@pytest.mark.parametrize("top, extra", LINT_TOPS, ids=[top for top, _ in LINT_TOPS])
def test_verilator_lint_is_clean(tmp_path, top, extra):
    shutil.copy(os.path.join(CASES, "model_params_tt.svh"), tmp_path / "model_params.svh")
    flo, supply, values = model_calibration.parse_parameters(parameters_text())
    (tmp_path / "model_draws.svh").write_text(model_calibration.draws_include(flo, supply, values, [1e-4], [0.0], [0.0]))
    sources = [os.path.join(ROOT, path) for path in ("rtl/cal_sar.sv", "model/leemix_model.sv", *extra)]
    command = ["verilator", "--lint-only", "-Wall", "--timing", f"-I{tmp_path}", "--top-module", top, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


def test_supply_tied_to_logic_one_is_refused_in_verilator(tmp_path):
    build = tmp_path / "obj"
    command = ["verilator", "--binary", "-Wall", "--timing", "-DLOGIC_SUPPLY", "--top-module", "model_pins_tb",
               "-Mdir", str(build), "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]
    result = subprocess.run(command + [os.path.join(ROOT, path) for path in PIN_SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    run = subprocess.run([str(build / "Vmodel_pins_tb"), "+calibrate"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "VDD 1 V" in run.stdout + run.stderr
