import os
import sys

import numpy as np
import pytest

from meas import logic
from meas.waves import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_calibration  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# BENCH OUTPUT
def test_clean_bench_output():
    assert logic.outcome(case("logic_sar_bench_clean.txt"), "sar_bench", "failures") == (0, 4435)


def test_bench_output_with_the_stuck_bit():
    text = case("logic_sar_bench_bit_stuck.txt")
    assert logic.outcome(text, "sar_bench", "failures") == (131, 4435)
    assert len(logic.failure_lines(text)) == 131


def test_clean_reset_output():
    assert logic.outcome(case("logic_sar_reset_clean.txt"), "sar_reset", "unknown_outputs") == (0, 27)


@pytest.mark.parametrize("line", ["failures = none", "failures = -1", "failures = 0.5", "failures: 0", "failures ="])
def test_garbled_figure_line_fails(line):
    text = case("logic_sar_bench_clean.txt").replace("failures = 0", line)
    with pytest.raises(MeasurementError):
        logic.outcome(text, "sar_bench", "failures")


def test_missing_or_repeated_figure_line_fails():
    text = case("logic_sar_bench_clean.txt")
    with pytest.raises(MeasurementError):
        logic.outcome(text.replace("failures = 0\n", ""), "sar_bench", "failures")
    with pytest.raises(MeasurementError):
        logic.outcome(text.replace("failures = 0\n", "failures = 0\nfailures = 0\n"), "sar_bench", "failures")


def test_missing_end_fails():
    text = case("logic_sar_bench_clean.txt").replace("end of sar_bench\n", "")
    with pytest.raises(MeasurementError):
        logic.outcome(text, "sar_bench", "failures")


def test_verilator_bench_output():
    text = case("logic_sar_bench_verilator.txt")
    assert logic.outcome(text, "sar_bench", "failures") == (0, 4435)
    with pytest.raises(MeasurementError):
        logic.outcome(text.replace("end of sar_bench\n", ""), "sar_bench", "failures")
    with pytest.raises(MeasurementError):
        logic.outcome(text.replace("failures = 0", "failures = 0 of 4435"), "sar_bench", "failures")


def test_no_checks_fails():
    text = case("logic_sar_reset_clean.txt").replace("27 samples", "0 samples")
    with pytest.raises(MeasurementError):
        logic.outcome(text, "sar_reset", "unknown_outputs")


# COMMANDS
def test_icarus_commands_warn_on_everything():
    build, run = logic.commands("bench", "/root", "/work")
    assert build[:3] == ["iverilog", "-g2012", "-Wall"]
    assert build[-1] == "/root/benches/sar_bench.sv" and run == ["vvp", "-n", "/work/sar_bench.vvp"]


def test_verilator_commands():
    build, run = logic.commands("bench", "/root", "/work", "verilator", ["-DX"])
    assert build[0] == "verilator" and "--binary" in build and "-Wall" in build and "-DX" in build
    assert not any("march" in word for word in build)
    assert build[build.index("--top-module") + 1] == "sar_bench"
    assert run[0] == "/work/sar_bench_verilator/Vsar_bench"
    assert "+verilator+rand+reset+2" in run and f"+verilator+seed+{logic.VERILATOR_SEED}" in run


def test_reset_bench_refuses_verilator():
    with pytest.raises(MeasurementError):
        logic.commands("reset", "/root", "/work", "verilator")
    with pytest.raises(MeasurementError):
        logic.commands("bench", "/root", "/work", "questa")


def test_warnings_of_both_compilers():
    icarus = "benches/sar_bench.sv:70: warning: implicit definition of wire 'RFIN_DC'.\n"
    verilator = "%Warning-WIDTHEXPAND: model/leemix_model.sv:174:21: Operator ASSIGN expects 32 bits\n"
    assert logic.warnings(icarus + verilator + "sar_bench: 4435 checks\n") == [icarus.strip(), verilator.strip()]
    assert logic.warnings(case("logic_sar_bench_verilator.txt")) == []


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    for simulator in logic.SIMULATORS:
        assert logic.main(["bench", "--simulator", simulator]) == 1


def test_compile_failure_fails(tmp_path):
    with pytest.raises(MeasurementError, match="failed"):
        logic.simulate("bench", ROOT, str(tmp_path), [str(tmp_path / "missing.sv")])


def test_compile_warning_fails(tmp_path):
    extra = tmp_path / "extra.sv"
    extra.write_text("`timescale 1ns / 1ps\nmodule extra;\n    assign implicit = 1'b0;\nendmodule\n")
    with pytest.raises(MeasurementError, match="warned"):
        logic.simulate("bench", ROOT, str(tmp_path), [str(extra)])


# SIMULATIONS
def test_benches_run_clean(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    for bench, line in (("bench", "failures = 0"), ("reset", "unknown_outputs = 0")):
        folder = tmp_path / bench
        folder.mkdir()
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        assert logic.main([bench]) == 0
        assert capsys.readouterr().out.splitlines() == [line]


def test_bench_runs_clean_in_verilator(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["bench", "--simulator", "verilator"]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0"]


def test_unknown_comparator_fails_the_bench(tmp_path):
    text = logic.simulate("bench", ROOT, str(tmp_path), ["-DSAR_BENCH_CMP_UNKNOWN"])
    failures, checks = logic.outcome(text, "sar_bench", "failures")
    assert checks > 0
    assert failures > 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["reset"]) == 1


# MODEL CALIBRATION RECORD
PARAMETERS = ("`define FLO 928000000\n`define SUPPLY 1.2\n`define MODEL_PARAMETERS .LNA_GAIN(9.29), .LNA_ROUT(141.2), "
              ".RFIN_DC(0.6375), .RSW(27.13), .R1(514.0), .AMP_GAIN(3.108), .OFFSET_I(9.5e-06), .OFFSET_Q(-2e-6), "
              ".DAC_LSB(-0.1423e-3)\n")


def test_parameters_are_read_in_order():
    flo, supply, parameters = model_calibration.parse_parameters(PARAMETERS)
    assert (flo, supply) == (928e6, 1.2)
    assert list(parameters) == ["LNA_GAIN", "LNA_ROUT", "RFIN_DC", "RSW", "R1", "AMP_GAIN", "OFFSET_I", "OFFSET_Q",
                                "DAC_LSB"]
    assert parameters["DAC_LSB"] == -0.1423e-3


def test_unreadable_parameters_fail():
    with pytest.raises(ValueError):
        model_calibration.parse_parameters(PARAMETERS.replace("`define SUPPLY 1.2\n", ""))
    with pytest.raises(ValueError):
        model_calibration.parse_parameters(PARAMETERS.replace(".RSW(27.13)", ".RSW(27.13 ohm)"))


def test_reception_gain_and_residual():
    _, _, parameters = model_calibration.parse_parameters(PARAMETERS)
    assert model_calibration.reception_gain(parameters) == pytest.approx(1 + 3.108 * 514 / (514 + 4 * 168.33))
    assert model_calibration.residual(1e-3, 39, -0.1423e-3) == pytest.approx(0.0039e-3)


def test_include_replaces_the_offsets():
    _, _, parameters = model_calibration.parse_parameters(PARAMETERS)
    text = model_calibration.draws_include(928e6, 1.2, parameters, [1e-4, 2e-4], [-1e-4, 0.0], [5e-4, -5e-4])
    assert "OFFSET_I(" not in text and "OFFSET_Q(" not in text
    assert "`define RUNS 2" in text
    assert "`define RFIN_DC 0.6375" in text
    del parameters["RFIN_DC"]
    with pytest.raises(ValueError):
        model_calibration.draws_include(928e6, 1.2, parameters, [1e-4], [0.0], [0.0])
    assert "        1: return 2.000000000000e-04;" in text


def test_record_is_sorted_and_complete():
    header = " ".join(model_calibration.RECORD_COLUMNS)
    text = f"{header}\n1 17 40 15 1 400 1e-4 -2e-4\n0 39 17 15 1 400 3e-5 4e-5\n"
    runs = model_calibration.read_record(text, 2)
    assert list(runs["run"]) == [0, 1]
    assert list(runs["code_i"]) == [39, 17]
    with pytest.raises(ValueError):
        model_calibration.read_record(text, 3)


def test_spread_and_coupling():
    mean, sigma, low, high, largest = model_calibration.spread([1.0, -1.0, 3.0])
    assert (mean, sigma, low, high, largest) == pytest.approx((1.0, 2.0, -5.0, 7.0, 3.0))
    residual_i = np.array([1.0, 0.0, 2.0])
    residual_q = np.array([0.0, 1.0, 1.0])
    own, cross, misfit = model_calibration.coupling(residual_i, residual_q, 2.5 * residual_i - 0.1 * residual_q)
    assert (own, cross) == pytest.approx((2.5, -0.1))
    assert misfit < 1e-12


def test_corner_from_the_run_folder():
    path = "build/model_records/params/spec/model_gain/ss_1v08_m40C_flo_928000000.0/model_params.svh"
    assert model_calibration.corner_of(path) == "ss_1v08_m40C"
    assert model_calibration.corner_of("model_params.svh") is None


def test_combine_adds_residuals_and_refuses_unfinished_runs():
    _, _, parameters = model_calibration.parse_parameters(PARAMETERS)
    header = " ".join(model_calibration.RECORD_COLUMNS)
    text = f"{header}\n0 39 17 15 1 400 1e-5 -1e-5\n1 32 32 15 1 400 0.0 0.0\n"
    runs = model_calibration.combine(model_calibration.read_record(text, 2), parameters, [1e-3, 0.0], [-2e-3, 0.0],
                                     [0.0, 0.0])
    assert runs["residual_i"] == pytest.approx([0.0039e-3, 0.0])
    assert runs["formula_q"][0] == pytest.approx(model_calibration.reception_gain(parameters) * (-2e-3 + 15 * 0.1423e-3))
    with pytest.raises(ValueError):
        model_calibration.combine(model_calibration.read_record(text.replace(" 1 400 0.0", " 0 400 0.0"), 2),
                                  parameters, [0.0, 0.0], [0.0, 0.0], [0.0, 0.0])
