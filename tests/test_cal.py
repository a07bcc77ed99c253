import numpy as np
import pytest

from meas import cal
from meas.waves import MeasurementError

VDD = 1.2
FLO = 928e6


def search(done_edge=15, untrimmed=(0.012, -0.007), code_i=29, code_q=35, end=None):
    """Reset released at 120 ns, CALCLK rising at 200 ns and every 100 ns after, DONE on the given edge."""
    done_time = 100e-9 + done_edge * 100e-9 + 1e-9
    end = done_time + 20e-9 if end is None else end
    time = np.arange(0, end + 0.5e-9, 1e-9)
    record = {"time": time}
    record["rst"] = np.where(time > 120e-9, VDD, 0.0)
    calclk = np.where(np.mod(time - 100e-9, 100e-9) < 50e-9, VDD, 0.0)
    calclk[time < 100e-9] = 0.0
    record["calclk"] = calclk
    record["done"] = np.where(time > done_time, VDD, 0.0)
    record["outi"] = np.where(time < 1e-6, untrimmed[0], 0.0)
    record["outq"] = np.where(time < 1e-6, untrimmed[1], 0.0)
    for channel, code in (("i", code_i), ("q", code_q)):
        for bit in range(6):
            level = VDD if (code >> bit) & 1 else 0.0
            record[f"{channel}{bit}"] = np.where(time > done_time, level, VDD if bit == 5 else 0.0)
    return record


def reception(held=(0.002, -0.001), settled=(0.0012, -0.0006), ripple=0.003, stop=127e-9):
    time = np.arange(0, stop + 1e-12, 5e-12)
    lo = ripple * np.sin(2 * np.pi * FLO * time)
    released = time > cal.RELEASE
    outi = np.where(released, settled[0] + lo, held[0])
    outq = np.where(released, settled[1] - lo, held[1])
    return {"time": time, "outi": outi, "outq": outq}


def test_fifteen_clocks_untrimmed_and_codes():
    clocks, untrimmed_i, untrimmed_q, code_i, code_q = cal.search_figures(search(), VDD)
    assert clocks == 15
    assert untrimmed_i == pytest.approx(0.012)
    assert untrimmed_q == pytest.approx(-0.007)
    assert (code_i, code_q) == (29, 35)


def test_codes_read_msb_first():
    assert cal.code_from_bits([VDD, 0, 0, 0, 0, VDD], VDD) == 33
    assert cal.code_from_bits([0, 0, 0, 0, 0, VDD], VDD) == 1
    assert cal.code_from_bits([VDD, 0, 0, 0, 0, 0], VDD) == 32


def test_late_done_counts_more_clocks():
    assert cal.search_figures(search(done_edge=17), VDD)[0] == 17


def test_done_that_never_rises_fails():
    record = search()
    record["done"] = np.zeros_like(record["done"])
    with pytest.raises(cal.MeasurementError):
        cal.search_figures(record, VDD)


def test_bit_between_levels_fails():
    record = search()
    record["i3"][-1] = 0.5 * VDD
    with pytest.raises(cal.MeasurementError):
        cal.search_figures(record, VDD)


def test_record_ending_at_done_fails():
    with pytest.raises(cal.MeasurementError):
        cal.search_figures(search(end=100e-9 + 15 * 100e-9 + 1.5e-9), VDD)


def test_held_and_reception_outputs():
    record = reception()
    held_i, held_q = cal.held_output(record, 0.5e-9, 1.8e-9)
    assert (held_i, held_q) == (pytest.approx(0.002), pytest.approx(-0.001))
    offset_i, offset_q = cal.reception_output(record, FLO, 50e-9)
    assert offset_i == pytest.approx(0.0012, abs=2e-6)
    assert offset_q == pytest.approx(-0.0006, abs=2e-6)


def test_reception_average_before_release_fails():
    with pytest.raises(cal.MeasurementError):
        cal.reception_output(reception(stop=60e-9), FLO, 50e-9)


def test_draw_check_over_ten_microvolts_fails_in_either_channel():
    assert cal.same_draw(0.0100021, 0.0050000, 0.0100000, 0.0050040) == pytest.approx(-4e-6)
    with pytest.raises(cal.MeasurementError, match="different mismatch"):
        cal.same_draw(0.0100000, 0.0050120, 0.0100000, 0.0050000)
    with pytest.raises(cal.MeasurementError, match="different mismatch"):
        cal.same_draw(0.0099880, 0.0050000, 0.0100000, 0.0050000)


def test_larger_keeps_sign_in_both_orders():
    assert cal.larger(3.0, -5.0) == -5.0
    assert cal.larger(-5.0, 3.0) == -5.0
    assert cal.larger(0.2, -0.1) == 0.2
    assert cal.larger(-0.1, 0.2) == 0.2


def test_reception_deck_fills_codes_and_times():
    deck = cal.reception_deck(29, 35, 1, 1, FLO, 102e-9, "cal_reception.dat")
    assert deck.startswith(".param code_i=29 code_q=35 select_q=1 release=1 flo=928000000\n")
    assert "tran 100p 1.02e-07 0 100p" in deck
    assert "wrdata cal_reception.dat outi outq" in deck
    assert "@" not in deck


def test_command_fails_without_signoff_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cal.main(["--flo", str(FLO)]) == 1


def test_command_fails_without_vdd(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert cal.main(["--flo", str(FLO)]) == 1


def test_search_model_copies_the_image_under_a_lower_case_name(tmp_path, monkeypatch):
    root = tmp_path / "Project_W7qUT"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "cal_sar.vvp").write_bytes(b"#! image\n")
    folder = tmp_path / "run"
    folder.mkdir()
    model = cal.search_model(str(root), str(folder))
    assert (folder / "cal_sar.vvp").read_bytes() == b"#! image\n"
    assert 'sim_args=["./cal_sar.vvp"]' in model
    assert model == model.lower()


def test_search_model_fails_without_the_image(tmp_path):
    with pytest.raises(MeasurementError):
        cal.search_model(str(tmp_path), str(tmp_path))
