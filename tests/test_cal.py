import numpy as np
import pytest

from meas import cal
from records import write

VDD = 1.2
FLO = 928e6


def sequence(done_edge=15, untrimmed=(0.012, -0.007), trimmed=(0.0008, -0.0004), end=1.9e-6):
    """Reset released at 120 ns, CALCLK rising at 200 ns and every 100 ns after, DONE on the given edge."""
    time = np.arange(0, end + 0.5e-9, 1e-9)
    rst = np.where(time > 120e-9, VDD, 0.0)
    calclk = np.where(np.mod(time - 100e-9, 100e-9) < 50e-9, VDD, 0.0)
    calclk[time < 100e-9] = 0.0
    done_time = 100e-9 + done_edge * 100e-9 + 1e-9
    done = np.where(time > done_time, VDD, 0.0)
    outi = np.where(time < done_time, untrimmed[0], trimmed[0])
    outq = np.where(time < done_time, untrimmed[1], trimmed[1])
    return {"time": time, "rst": rst, "calclk": calclk, "done": done, "outi": outi, "outq": outq}


def test_fifteen_clocks_and_offsets():
    clocks, untrimmed_i, untrimmed_q, offset_i, offset_q = cal.calibration_figures(sequence(), VDD, FLO, 100e-9)
    assert clocks == 15
    assert untrimmed_i == pytest.approx(0.012)
    assert untrimmed_q == pytest.approx(-0.007)
    assert offset_i == pytest.approx(0.0008)
    assert offset_q == pytest.approx(-0.0004)


def test_late_done_counts_more_clocks():
    clocks = cal.calibration_figures(sequence(done_edge=17, end=2.1e-6), VDD, FLO, 100e-9)[0]
    assert clocks == 17


def test_done_that_never_rises_fails():
    record = sequence()
    record["done"] = np.zeros_like(record["done"])
    with pytest.raises(cal.MeasurementError):
        cal.calibration_figures(record, VDD, FLO, 100e-9)


def test_command_fails_on_missing_column(tmp_path, monkeypatch):
    record = sequence()
    del record["outq"]
    write(tmp_path / "cal.dat", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert cal.main(["cal.dat", "--flo", str(FLO)]) == 1


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "cal.dat", sequence())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert cal.main(["cal.dat", "--flo", str(FLO)]) == 0
    out = capsys.readouterr().out
    assert "clocks = 15" in out
    assert "offset_i_mv = 0.8" in out
