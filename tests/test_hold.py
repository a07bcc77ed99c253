import numpy as np
import pytest

from meas import hold
from meas.waves import MeasurementError
from records import write

FLO = 928e6
PERIOD = 1 / FLO
VDD = 1.2
CLOCK_START = 0.3e-9
STEP = 2e-12
EDGE = 20e-12
RISE_EDGE = CLOCK_START + EDGE / 2 + 6 * PERIOD / 2
FALL_EDGE = RISE_EDGE + PERIOD / 4


def clock(time):
    half = PERIOD / 4
    phase_value = np.mod(time - CLOCK_START, 2 * half)
    wave = VDD * (np.clip(phase_value / EDGE, 0, 1) - np.clip((phase_value - half) / EDGE, 0, 1))
    return np.where(time < CLOCK_START, 0.0, wave)


def pulse_train(time, first_rise, width):
    phase_value = np.mod(time - first_rise, PERIOD)
    wave = VDD * (np.clip(phase_value / EDGE, 0, 1) - np.clip((phase_value - width * PERIOD) / EDGE, 0, 1))
    return np.where(time < first_rise, 0.0, wave)


def add_case(record, name, release, first, width=0.25, delay=100e-12):
    """HOLD falling at release, phases high until release plus delay, then pulses from phase first."""
    time = record["time"]
    record[f"hold_{name}"] = VDD * np.clip((release + 50e-12 - time) / 100e-12, 0, 1)
    start = release + delay + 0.3 * PERIOD
    for index, phase in enumerate(hold.PHASES):
        train = pulse_train(time, start + ((index - first) % 4) * PERIOD / 4, width)
        record[f"{phase}_{name}"] = np.where(time < release + delay, VDD, train)


def good_record(width=0.25):
    time = np.arange(0.0, 10e-9, STEP)
    record = {"time": time, "clk2x": clock(time)}
    add_case(record, "rise_after", RISE_EDGE + 10e-12, 2, width)
    add_case(record, "rise_before", RISE_EDGE - 10e-12, 1, width)
    add_case(record, "fall_after", FALL_EDGE + 10e-12, 1, width)
    add_case(record, "fall_before", FALL_EDGE - 10e-12, 2, width)
    add_case(record, "fall_late60", FALL_EDGE + 60e-12, 1, width)
    add_case(record, "fall_late90", FALL_EDGE + 90e-12, 1, width)
    return record


def dip(record, name, depth, at=2e-9, span=50e-12):
    time = record["time"]
    record[name] = record[name] * (1 - depth * np.exp(-((time - at) / span) ** 2))


def failures(record):
    return {case.name: case.failures for case in hold.check_record(record, VDD, PERIOD)}


def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def figures(tmp_path, monkeypatch, capsys, record):
    write(tmp_path / "hold.dat", record)
    signoff_env(tmp_path, monkeypatch)
    assert hold.main(["hold.dat"]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_good_record_passes_every_case():
    cases = hold.check_record(good_record(), VDD, PERIOD)
    assert [case.failures for case in cases] == [[]] * 6
    assert all(case.pulses >= 16 for case in cases)
    assert [case.first for case in cases] == ["LO180", "LO90", "LO90", "LO180", "LO90", "LO90"]
    assert all(case.widths == pytest.approx([0.25] * case.pulses, abs=0.005) for case in cases)
    assert cases[0].offset == pytest.approx(-10e-12, abs=1e-12)
    assert cases[1].offset == pytest.approx(10e-12, abs=1e-12)
    assert cases[5].offset == pytest.approx(-90e-12, abs=1e-12)


def test_swapped_q_phases_fail():
    record = good_record()
    record["lo90_fall_after"], record["lo270_fall_after"] = record["lo270_fall_after"], record["lo90_fall_after"]
    found = failures(record)
    assert any("follows" in failure for failure in found["fall_after"])
    assert found["rise_after"] == []


def test_dip_under_hold_fails():
    record = good_record()
    dip(record, "lo180_rise_before", 0.15)
    cases = hold.check_record(record, VDD, PERIOD)
    assert cases[1].held_min == pytest.approx(0.85, abs=0.005)
    assert len(cases[1].failures) == 1
    assert cases[0].failures == []


@pytest.mark.parametrize("width", [0.125, 0.35])
def test_wrong_width_fails(width):
    record = good_record()
    add_case(record, "rise_after", RISE_EDGE + 10e-12, 2, width=width)
    assert any("widths" in failure for failure in failures(record)["rise_after"])


def test_missing_pulse_fails():
    record = good_record()
    time = record["time"]
    lo0 = record["lo0_fall_before"]
    record["lo0_fall_before"] = np.where((time > 8e-9) & (time < 8e-9 + PERIOD), 0.0, lo0)
    found = failures(record)
    assert any("follows" in failure for failure in found["fall_before"])


def test_pulses_stopping_early_fail():
    record = good_record()
    time = record["time"]
    for phase in hold.PHASES:
        name = f"{phase}_rise_before"
        record[name] = np.where(time > 9e-9, 0.0, record[name])
    assert any("do not fill" in failure for failure in failures(record)["rise_before"])


def test_runt_between_pulses_fails():
    record = good_record()
    train = record["lo270_fall_after"]
    runt = 0.3 * VDD * pulse_train(record["time"], 6e-9 + 0.5 * PERIOD, 0.1) / VDD
    record["lo270_fall_after"] = np.maximum(train, runt)
    cases = hold.check_record(record, VDD, PERIOD)
    assert cases[2].low_max == pytest.approx(0.3, abs=0.01)
    assert cases[2].failures and cases[3].failures == []


def test_late_case_released_at_the_edge_fails():
    record = good_record()
    add_case(record, "fall_late90", FALL_EDGE + 10e-12, 1)
    assert any("90 ps expected" in failure for failure in failures(record)["fall_late90"])


def test_lock_with_q_phases_together_fails():
    record = good_record()
    time = record["time"]
    release = FALL_EDGE + 60e-12
    for phase in ("lo0", "lo180"):
        record[f"{phase}_fall_late60"] = np.where(time < release + 100e-12, VDD, 0.0)
    together = pulse_train(time, release + 100e-12 + 0.3 * PERIOD, 0.25)
    record["lo90_fall_late60"] = np.where(time < release + 100e-12, VDD, together)
    record["lo270_fall_late60"] = record["lo90_fall_late60"].copy()
    found = failures(record)
    assert found["fall_late60"]
    assert found["fall_late90"] == []


def test_release_far_from_clock_edge_fails():
    record = good_record()
    add_case(record, "rise_after", RISE_EDGE + PERIOD / 8, 2)
    assert any("from the nearest CLK2X edge" in failure for failure in failures(record)["rise_after"])


@pytest.mark.parametrize("first, second", [(0.05, 0.07), (0.07, 0.05)])
def test_worst_held_minimum_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    record = good_record()
    dip(record, "lo0_rise_after", first)
    dip(record, "lo270_fall_before", second, at=3e-9)
    assert figures(tmp_path, monkeypatch, capsys, record)["held_min_vdd"] == pytest.approx(0.93, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.22, 0.24), (0.24, 0.22)])
def test_width_extremes_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    record = good_record(width=0.23)
    add_case(record, "rise_before", RISE_EDGE - 10e-12, 1, width=first)
    add_case(record, "fall_after", FALL_EDGE + 10e-12, 1, width=second)
    found = figures(tmp_path, monkeypatch, capsys, record)
    assert found["hold_errors"] == 0
    assert found["overlap_max_ps"] < 2
    assert found["width_min_pct"] == pytest.approx(22, abs=0.2)
    assert found["width_max_pct"] == pytest.approx(24, abs=0.2)


def test_wide_pulses_high_together_fail():
    record = good_record()
    add_case(record, "fall_before", FALL_EDGE - 10e-12, 2, width=0.27)
    cases = hold.check_record(record, VDD, PERIOD)
    assert cases[3].overlap == pytest.approx(0.02 * PERIOD, abs=2e-12)
    assert any("high together" in failure for failure in cases[3].failures)
    assert cases[2].failures == [] and cases[2].overlap < 2e-12


@pytest.mark.parametrize("first, second", [(0.26, 0.28), (0.28, 0.26)])
def test_worst_overlap_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    record = good_record()
    add_case(record, "rise_after", RISE_EDGE + 10e-12, 2, width=first)
    add_case(record, "fall_late60", FALL_EDGE + 60e-12, 1, width=second)
    found = figures(tmp_path, monkeypatch, capsys, record)
    assert found["overlap_max_ps"] == pytest.approx(0.03 * PERIOD * 1e12, abs=2)
    assert found["hold_errors"] >= 2


# SWEEP POINTS

def sweep_record(releases):
    time = np.arange(0.0, 10e-9, STEP)
    record = {"time": time, "clk2x": clock(time)}
    for name, (release, first) in releases.items():
        add_case(record, name, release, first)
    return record


def test_sweep_points_take_any_offset(tmp_path, monkeypatch, capsys):
    record = sweep_record({"p00": (RISE_EDGE + 40e-12, 2), "p01": (RISE_EDGE + PERIOD / 10, 2)})
    write(tmp_path / "sweep.dat", record)
    signoff_env(tmp_path, monkeypatch)
    assert hold.main(["sweep.dat", "--points", "p00,p01"]) == 0
    out = capsys.readouterr().out
    assert "p01: released -107.8 ps from CLK2X" in out
    assert "hold_errors = 0" in out


def test_sweep_point_out_of_order_fails(tmp_path, monkeypatch, capsys):
    record = sweep_record({"p00": (RISE_EDGE + 40e-12, 2), "p01": (RISE_EDGE + 60e-12, 2)})
    record["lo0_p01"], record["lo180_p01"] = record["lo180_p01"], record["lo0_p01"]
    cases = hold.check_record(record, VDD, PERIOD, hold.sweep_cases("p00,p01"))
    assert cases[0].failures == []
    assert any("follows" in failure for failure in cases[1].failures)


@pytest.mark.parametrize("text", ["p00,p00", "p00,", "p 00"])
def test_garbled_sweep_points_fail(text):
    with pytest.raises(MeasurementError):
        hold.sweep_cases(text)


def test_sweep_point_missing_from_record_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sweep.dat", sweep_record({"p00": (RISE_EDGE + 40e-12, 2)}))
    signoff_env(tmp_path, monkeypatch)
    assert hold.main(["sweep.dat", "--points", "p00,p01"]) == 1
    assert "missing columns" in capsys.readouterr().err


def test_command_prints_errors(tmp_path, monkeypatch, capsys):
    record = good_record()
    record["lo90_rise_after"], record["lo270_rise_after"] = record["lo270_rise_after"], record["lo90_rise_after"]
    found = figures(tmp_path, monkeypatch, capsys, record)
    assert found["hold_errors"] >= 1
    assert found["held_min_vdd"] == pytest.approx(1.0, abs=0.001)


def test_command_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    signoff_env(tmp_path, monkeypatch)
    assert hold.main(["hold.dat"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_fails_on_garbled_record(tmp_path, monkeypatch, capsys):
    write(tmp_path / "hold.dat", good_record())
    lines = (tmp_path / "hold.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    (tmp_path / "hold.dat").write_text("\n".join(lines) + "\n")
    signoff_env(tmp_path, monkeypatch)
    assert hold.main(["hold.dat"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_fails_on_missing_column(tmp_path, monkeypatch, capsys):
    record = good_record()
    del record["hold_fall_before"]
    write(tmp_path / "hold.dat", record)
    signoff_env(tmp_path, monkeypatch)
    assert hold.main(["hold.dat"]) == 1
    assert "missing columns" in capsys.readouterr().err
