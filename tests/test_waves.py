import numpy as np
import pytest

from meas.waves import MeasurementError, average, load, phasor, rotation
from records import write


def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "w.dat"
    write(path, {"time": np.array([0.0, 1.0, 2.0]), "v": np.array([1.0, 2.0, 3.0])})
    record = load(str(path), ["time", "v"])
    assert list(record["v"]) == [1.0, 2.0, 3.0]


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        load(str(tmp_path / "absent.dat"), ["time"])


def test_load_garbled_line_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v\n0 1\n1 x2\n")
    with pytest.raises(MeasurementError):
        load(str(path), ["time", "v"])


def test_load_short_row_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v\n0 1\n1\n")
    with pytest.raises(MeasurementError):
        load(str(path), ["time", "v"])


def test_load_missing_column_fails(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text("time v\n0 1\n1 2\n")
    with pytest.raises(MeasurementError):
        load(str(path), ["time", "w"])


def test_average_of_ramp():
    time = np.linspace(0, 1, 11)
    assert average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0, rel=1e-6)


def test_phasor_amplitude_and_phase():
    time = np.linspace(0, 1e-6, 200001)
    values = 0.3 * np.cos(2 * np.pi * 10e6 * time + 0.5)
    value = phasor(time, values, 10e6, 0.0, 1e-6)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-3)


def test_phasor_trims_to_whole_periods():
    time = np.linspace(0, 1e-6, 200001)
    values = 0.3 * np.cos(2 * np.pi * 10e6 * time) + 0.1
    assert abs(phasor(time, values, 10e6, 0.0, 0.95e-6)) == pytest.approx(0.3, rel=1e-4)


def test_phasor_needs_one_period():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        phasor(time, np.zeros_like(time), 10e6, 0.0, 0.05e-6)


def test_rotation_tells_direction():
    time = np.linspace(0, 1e-6, 100001)
    values = 0.2 * np.exp(2j * np.pi * 5e6 * time)
    assert abs(rotation(time, values, 5e6, 0, 1e-6)) == pytest.approx(0.2, rel=1e-4)
    assert abs(rotation(time, values, -5e6, 0, 1e-6)) < 1e-4
