import math

import numpy as np
import pytest

from meas import im3
from records import write

FLO = 928e6


def test_iip3_known_answer():
    # equal tones of 10 mV with a 10 uV input-referred product: IIP3 amplitude 0.316 V, 0 dBm in 50 ohm
    assert im3.iip3_dbm(0.01, 0.01, 1e-5) == pytest.approx(0.0, abs=1e-9)


def test_iip3_weights_the_doubled_tone():
    assert im3.iip3_dbm(0.02, 0.01, 1e-5) == pytest.approx(im3.iip3_dbm(0.01, 0.01, 1e-5) + 10 * math.log10(4))
    assert im3.iip3_dbm(0.01, 0.02, 1e-5) == pytest.approx(im3.iip3_dbm(0.01, 0.01, 1e-5) + 10 * math.log10(2))


def test_missing_product_fails():
    with pytest.raises(im3.MeasurementError):
        im3.iip3_dbm(0.01, 0.01, 0.0)


def synthetic(iip3_volts, gain, tone=0.03, pilot=0.5e-3):
    time = np.arange(0, 1.2e-6 + 2.5e-12, 5e-12)
    rfin = (tone * np.cos(2 * np.pi * (FLO + 20e6) * time) + tone * np.cos(2 * np.pi * (FLO + 39e6) * time)
            + pilot * np.cos(2 * np.pi * (FLO - 1e6) * time))
    product = tone ** 3 / iip3_volts ** 2
    baseband = gain * (pilot * np.exp(-2j * np.pi * 1e6 * time) + product * np.exp(2j * np.pi * 1e6 * time))
    baseband += 0.05 * gain * tone * np.exp(2j * np.pi * 20e6 * time)
    return {"time": time, "rfin": rfin, "outi": baseband.real, "outq": baseband.imag}


def test_measure_from_record():
    value, gain = im3.measure(synthetic(0.1, 20.0), FLO, 20e6, 39e6, -1e6, 0.2e-6, 1.2e-6)
    assert value == pytest.approx(10 * math.log10(0.01 / 100 / 1e-3), abs=0.05)
    assert gain == pytest.approx(26.02, abs=0.05)


def test_command(tmp_path, monkeypatch, capsys):
    write(tmp_path / "iip3.dat", synthetic(0.1, 20.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert im3.main(["iip3.dat", "--window", "0.2e-6:1.2e-6"]) == 0
    assert "iip3_dbm = -10" in capsys.readouterr().out


def test_command_fails_on_short_record(tmp_path, monkeypatch):
    write(tmp_path / "iip3.dat", {"time": np.array([0.0, 1e-9]), "rfin": np.zeros(2), "outi": np.zeros(2), "outq": np.zeros(2)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert im3.main(["iip3.dat", "--window", "0.2e-6:1.2e-6"]) == 1
