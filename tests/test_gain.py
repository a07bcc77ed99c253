import cmath
import math

import numpy as np
import pytest

from meas import gain
from records import stepped_tone, write

FLO = 928e6
ENDS = [300e-9, 550e-9, 800e-9]


def test_solver_recovers_parts():
    offset, wanted, image = 0.01 - 0.02j, 0.3 * cmath.exp(0.7j), 0.02 * cmath.exp(-1.1j)
    steps = [offset + wanted * cmath.exp(1j * t) + image * cmath.exp(-1j * t) for t in (0, math.pi / 2, math.pi)]
    found = gain.solve_steps(*steps)
    assert found[0] == pytest.approx(offset)
    assert found[1] == pytest.approx(wanted)
    assert found[2] == pytest.approx(image)


def test_gain_and_sideband_known_answer():
    record = stepped_tone(FLO, 0.5e-3, 0.004, 0.010 * cmath.exp(0.3j), 0.0005 * cmath.exp(2.0j), ENDS)
    value, sideband, rfin, offset = gain.step_figures(record, FLO, ENDS, 100e-9)
    assert value == pytest.approx(20.0, rel=0.01)
    assert 20 * math.log10(sideband) == pytest.approx(26.02, abs=0.05)
    assert rfin == pytest.approx(0.5e-3, rel=0.01)
    assert offset == pytest.approx(0.004, abs=1e-5)


def test_swapped_sign_reads_as_image():
    record = stepped_tone(FLO, 0.5e-3, 0.0, 0.010, 0.0005, ENDS)
    record["outq"] = -record["outq"]
    value, sideband, _, _ = gain.step_figures(record, FLO, ENDS, 100e-9)
    assert value == pytest.approx(1.0, rel=0.02)
    assert sideband < 0.1


TWO_ENDS = [300e-9, 550e-9]


def test_two_steps_known_answer():
    wanted, image = 0.010 * cmath.exp(0.3j), 0.0005 * cmath.exp(2.0j)
    record = stepped_tone(FLO, 0.5e-3, 0.05 - 0.03j, wanted, image, TWO_ENDS)
    value, rfin, offset = gain.two_step_gain(record, FLO, TWO_ENDS, 100e-9)
    assert value == pytest.approx(abs(wanted + image) / 0.5e-3, rel=0.01)
    assert value == pytest.approx(20.0, rel=0.05)
    assert rfin == pytest.approx(0.5e-3, rel=0.01)
    assert offset == pytest.approx(0.05 - 0.03j, abs=1e-5)


def test_two_steps_ends_in_either_order_swap_the_sign_alone():
    record = stepped_tone(FLO, 0.5e-3, 0.004, 0.010, 0.0, TWO_ENDS)
    outputs, _ = gain.step_outputs(record, FLO, TWO_ENDS, 100e-9)
    assert gain.solve_two_steps(*outputs)[1] == pytest.approx(0.010, rel=0.01)
    assert gain.solve_two_steps(*reversed(outputs))[1] == pytest.approx(-0.010, rel=0.01)


def test_two_step_command_prints_gain_alone(tmp_path, monkeypatch, capsys):
    write(tmp_path / "rx.dat", stepped_tone(FLO, 0.5e-3, 0.002, 0.01, 0.0, TWO_ENDS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert gain.main(["rx.dat", "--ends", "300e-9,550e-9", "--span", "100e-9", "--figures", "gain_db"]) == 0
    out = capsys.readouterr().out
    assert "gain_db = 26.0" in out
    assert "sideband_db" not in out


def test_two_step_command_refuses_sideband_and_rejection(tmp_path, monkeypatch):
    write(tmp_path / "rx.dat", stepped_tone(FLO, 0.5e-3, 0.002, 0.01, 0.0, TWO_ENDS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert gain.main(["rx.dat", "--ends", "300e-9,550e-9", "--span", "100e-9"]) == 1
    assert gain.main(["rx.dat", "--ends", "300e-9,550e-9", "--span", "100e-9", "--figures", "gain_db",
                      "--offset-tone", "20e6", "--offset-window", "400e-9:550e-9"]) == 1


def test_command_refuses_four_ends(tmp_path, monkeypatch):
    write(tmp_path / "cg.dat", stepped_tone(FLO, 0.5e-3, 0.0, 0.01, 0.0001, ENDS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert gain.main(["cg.dat", "--ends", "200e-9,300e-9,550e-9,800e-9", "--span", "100e-9"]) == 1


def test_offset_tone_rejection():
    time = np.arange(0, 400e-9 + 2.5e-12, 5e-12)
    rfin = 1e-3 * np.cos(2 * np.pi * (FLO + 20e6) * time)
    baseband = 2e-3 * np.exp(2j * np.pi * 20e6 * time) + 5e-3 * np.exp(-2j * np.pi * 20e6 * time)
    record = {"time": time, "rfin": rfin, "outi": baseband.real, "outq": baseband.imag}
    assert gain.offset_tone_gain(record, FLO, 20e6, 100e-9, 400e-9) == pytest.approx(2.0, rel=0.01)


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "cg.dat", stepped_tone(FLO, 0.5e-3, 0.0, 0.01, 0.0001, ENDS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert gain.main(["cg.dat", "--ends", "300e-9,550e-9,800e-9", "--span", "100e-9"]) == 0
    out = capsys.readouterr().out
    assert "gain_db = 26.0" in out
    assert "sideband_db = 40" in out


def test_command_fails_on_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "cg.dat").write_text("time rfin outi outq\n0 0 0 0\n1e-9 nan? 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert gain.main(["cg.dat", "--ends", "300e-9,550e-9,800e-9", "--span", "100e-9"]) == 1


def test_command_fails_without_flo(tmp_path, monkeypatch):
    write(tmp_path / "cg.dat", stepped_tone(FLO, 0.5e-3, 0.0, 0.01, 0.0001, ENDS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_FLO", raising=False)
    assert gain.main(["cg.dat", "--ends", "300e-9,550e-9,800e-9", "--span", "100e-9"]) == 1


def test_command_prints_only_the_figures_asked(tmp_path, monkeypatch, capsys):
    write(tmp_path / "rx.dat", stepped_tone(FLO, 0.5e-3, 0.0, 0.01, 0.0001, ENDS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert gain.main(["rx.dat", "--ends", "300e-9,550e-9,800e-9", "--span", "100e-9", "--figures", "gain_db"]) == 0
    assert capsys.readouterr().out.startswith("gain_db = 26.0")


def test_command_refuses_an_unknown_figure(tmp_path, monkeypatch):
    write(tmp_path / "rx.dat", stepped_tone(FLO, 0.5e-3, 0.0, 0.01, 0.0001, ENDS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert gain.main(["rx.dat", "--ends", "300e-9,550e-9,800e-9", "--span", "100e-9", "--figures", "gain"]) == 1


def test_rejection_command_prints_rejection_alone(tmp_path, monkeypatch, capsys):
    record = stepped_tone(FLO, 0.5e-3, 0.0, 0.01, 0.0001, ENDS)
    write(tmp_path / "rej.dat", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert gain.main(["rej.dat", "--ends", "300e-9,550e-9,700e-9", "--span", "100e-9",
                      "--offset-tone", "20e6", "--offset-window", "700e-9:800e-9"]) == 0
    assert capsys.readouterr().out.startswith("rejection_db = ")


def matched_record(pin_impedance, ends, block_farads=100e-12, step=5e-12):
    record = stepped_tone(FLO, 0.5e-3, 0.0, 0.010, 0.0, ends, step)
    time = record["time"]
    theta = np.select([time < ends[0], time < ends[1]], [0.0, math.pi / 2], math.pi)
    load = pin_impedance + 1 / (2j * math.pi * FLO * block_farads)
    current = 1e-3 * np.exp(1j * theta) / (50 + load)
    carrier = np.exp(2j * math.pi * FLO * time)
    record["source"] = (1e-3 * np.exp(1j * theta) * carrier).real
    record["block"] = (current * load * carrier).real
    record["rfin"] = (current * pin_impedance * carrier).real
    return record, load


def test_input_match_known_answer():
    record, load = matched_record(80 - 12j, ENDS)
    impedance, s11 = gain.input_match(record, FLO, ENDS, 100e-9)
    assert impedance == pytest.approx(80 - 12j, abs=0.2)
    assert s11 == pytest.approx(20 * math.log10(abs((load - 50) / (load + 50))), abs=0.02)
    assert s11 == pytest.approx(-11.96, abs=0.05)


def test_input_match_low_and_high_impedance_differ_in_sign_of_reflection():
    _, low = gain.input_match(matched_record(25.0, ENDS)[0], FLO, ENDS, 100e-9)
    _, high = gain.input_match(matched_record(100.0, ENDS)[0], FLO, ENDS, 100e-9)
    assert low == pytest.approx(-9.6, abs=0.2)
    assert high == pytest.approx(-9.5, abs=0.2)
    record, _ = matched_record(80 - 12j, ENDS)
    record["source"], record["block"] = record["block"], record["source"]
    assert gain.input_match(record, FLO, ENDS, 100e-9)[0].real < 0


def test_input_match_command_needs_the_source_columns(tmp_path, monkeypatch, capsys):
    record, _ = matched_record(80 - 12j, ENDS)
    del record["source"]
    write(tmp_path / "cg.dat", record)
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.chdir(tmp_path)
    assert gain.main(["cg.dat", "--ends", ",".join(map(str, ENDS)), "--span", "100e-9",
                      "--figures", "gain_db,s11_db"]) == 1
    assert "missing columns source" in capsys.readouterr().err


def test_fitted_steps_read_the_settled_gain():
    record = stepped_tone(FLO, 0.5e-3, 0.004, 0.010, 0.0005, ENDS)
    time = record["time"]
    settling = np.ones_like(time)
    for start in (0.0, ENDS[0], ENDS[1]):
        inside = time >= start
        settling[inside] = 1 - np.exp(-(time[inside] - start) / 56e-9)
    # each step relaxes from the previous one with tau 56 ns
    baseband = record["outi"] + 1j * record["outq"]
    previous = np.concatenate([[0], baseband[:-1]])
    relaxed = baseband.copy()
    for index, start in enumerate((0.0, ENDS[0], ENDS[1])):
        inside = time >= start
        before = relaxed[np.searchsorted(time, start) - 1] if start > 0 else 0
        relaxed[inside] = baseband[inside] + (before - baseband[inside]) * np.exp(-(time[inside] - start) / 56e-9)
    record["outi"], record["outq"] = relaxed.real, relaxed.imag
    plain, _, _, _ = gain.step_figures(record, FLO, ENDS, 100e-9)
    fitted, sideband, _, _ = gain.step_figures(record, FLO, ENDS, 200e-9, fit=True)
    assert fitted == pytest.approx(20.0, rel=0.002)
    assert plain < 0.99 * fitted
    assert 20 * math.log10(sideband) == pytest.approx(26.02, abs=0.1)
