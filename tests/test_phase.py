import numpy as np
import pytest

from meas import phase
from records import lo_pulses, write

FLO = 928e6
PERIOD = 1 / FLO


def error_of(record, periods=8):
    names = ["lo0", "lo90", "lo180", "lo270"]
    return phase.phase_error(record["time"], [record[name] for name in names], 0.6, PERIOD, periods)


def test_ideal_quadrature_reads_zero():
    assert error_of(lo_pulses(FLO, 1.2, 0.0)) == pytest.approx(0.0, abs=0.01)


def test_late_q_reads_positive():
    # 3 ps at 928 MHz is 1.002 degree
    assert error_of(lo_pulses(FLO, 1.2, 3e-12)) == pytest.approx(1.002, abs=0.01)


def test_early_q_reads_negative():
    assert error_of(lo_pulses(FLO, 1.2, -6e-12)) == pytest.approx(-2.005, abs=0.01)


def test_swapped_q_phases_read_large():
    record = lo_pulses(FLO, 1.2, 0.0)
    record["lo90"], record["lo270"] = record["lo270"], record["lo90"]
    assert abs(error_of(record)) > 80


def square(time, period, delay, vdd=1.2, edge=20e-12):
    phase_value = np.mod(time - delay, period)
    return vdd * (np.clip(phase_value / edge, 0, 1) - np.clip((phase_value - period / 2) / edge, 0, 1))


def complement_of(time, period, delay, fall_skew, rise_skew, vdd=1.2, edge=20e-12):
    """Low from the true rise plus fall_skew to the true fall plus rise_skew."""
    phase_value = np.mod(time - delay, period)
    down = np.clip((phase_value - fall_skew) / edge, 0, 1)
    up = np.clip((phase_value - period / 2 - rise_skew) / edge, 0, 1)
    return vdd * (1 - down + up)


@pytest.mark.parametrize("fall_skew, rise_skew, worse", [
    (2e-12, -5e-12, -5e-12),
    (-5e-12, 2e-12, -5e-12),
    (5e-12, -2e-12, 5e-12),
    (-2e-12, 5e-12, 5e-12),
])
def test_skew_picks_worse_edge_in_both_orders(fall_skew, rise_skew, worse):
    period = PERIOD / 2
    time = np.arange(0, 10 * period, 0.5e-12)
    true_clock = square(time, period, 100e-12)
    complement = complement_of(time, period, 100e-12, fall_skew, rise_skew)
    assert phase.splitter_skew(time, true_clock, complement, 0.6, 0) == pytest.approx(worse, abs=0.2e-12)


def test_command_fails_on_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert phase.main(["phase.dat"]) == 1


def test_command_prints_error(tmp_path, monkeypatch, capsys):
    record = lo_pulses(FLO, 1.2, 3e-12)
    record["clkt"] = square(record["time"], PERIOD / 2, 0.0)
    record["clkc"] = 1.2 - record["clkt"]
    write(tmp_path / "phase.dat", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert phase.main(["phase.dat"]) == 0
    out = capsys.readouterr().out
    assert "error_deg = 1.0" in out


def spacing_of(record, periods=8):
    names = ["lo0", "lo90", "lo180", "lo270"]
    return phase.pair_spacing(record["time"], [record[name] for name in names], 0.6, PERIOD, periods)


def test_pair_spacing_of_ideal_phases_reads_zero():
    assert spacing_of(lo_pulses(FLO, 1.2, 0.0)) == (pytest.approx(0.0, abs=0.01), pytest.approx(0.0, abs=0.01))


def test_late_lo180_widens_the_i_pair_alone():
    pair_i, pair_q = spacing_of(lo_pulses(FLO, 1.2, 0.0, delays={"lo180": 3e-12}))
    assert pair_i == pytest.approx(1.002, abs=0.01)
    assert pair_q == pytest.approx(0.0, abs=0.01)


def test_late_lo90_narrows_the_q_pair_and_moves_iq_by_half():
    record = lo_pulses(FLO, 1.2, 0.0, delays={"lo90": 6e-12})
    pair_i, pair_q = spacing_of(record)
    assert pair_i == pytest.approx(0.0, abs=0.01)
    assert pair_q == pytest.approx(-2.005, abs=0.01)
    assert error_of(record) == pytest.approx(1.002, abs=0.01)


def test_pair_spacing_command_reports_the_worse_pair(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for delays, worse in (({"lo180": 3e-12, "lo270": -6e-12}, -2.005), ({"lo180": -6e-12, "lo270": 3e-12}, -2.005)):
        record = lo_pulses(FLO, 1.2, 0.0, delays=delays)
        record["clkt"] = square(record["time"], PERIOD / 2, 0.0)
        record["clkc"] = 1.2 - record["clkt"]
        write(tmp_path / "phase.dat", record)
        assert phase.main(["phase.dat"]) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["pair_deg"]) == pytest.approx(worse, abs=0.01)
