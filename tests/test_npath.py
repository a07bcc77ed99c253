import numpy as np
import pytest

from meas import npath
from records import write

FLO = 928e6


def record_of(inband, outside, current=20e-6):
    time = np.arange(0, 600e-9 + 2.5e-12, 5e-12)
    rf = 0.36 + current * (inband * np.cos(2 * np.pi * FLO * time + 0.3)
                           + outside * np.cos(2 * np.pi * (FLO + 20e6) * time - 1.0))
    return {"time": time, "rf": rf}


def test_known_impedances():
    inband, outside = npath.impedances(record_of(155.0, 27.0), FLO, 20e6, 20e-6, 350e-9, 600e-9)
    assert inband == pytest.approx(155.0, rel=0.01)
    assert outside == pytest.approx(27.0, rel=0.01)


def test_swapped_tones_swap_the_figures():
    inband, outside = npath.impedances(record_of(27.0, 155.0), FLO, 20e6, 20e-6, 350e-9, 600e-9)
    assert inband == pytest.approx(27.0, rel=0.01)
    assert outside == pytest.approx(155.0, rel=0.01)


def test_command_fails_on_missing_column(tmp_path, monkeypatch):
    write(tmp_path / "npath.dat", {"time": np.linspace(0, 1e-6, 10), "v": np.zeros(10)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert npath.main(["npath.dat", "--window", "350e-9:600e-9"]) == 1


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "npath.dat", record_of(155.0, 27.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert npath.main(["npath.dat", "--window", "350e-9:600e-9"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["z_offset_ohm"]
    assert float(figures["z_offset_ohm"]) == pytest.approx(27.0, rel=0.01)
    assert (tmp_path / "npath_inband.txt").read_text().startswith("z_lo_ohm 15")
