import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import settle_compare  # noqa: E402


def write_run(root, bench, name, log, figures):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_differences_and_their_verdicts(tmp_path):
    write_run(tmp_path, "cg", "tt_1v20_27C_flo_928000000.0", "post.log", {"gain_db": 25.95, "sideband_db": 42.0})
    write_run(tmp_path, "cg_long", "tt_1v20_27C_flo_928000000.0", "post.log", {"gain_db": 26.10, "sideband_db": 40.0})
    write_run(tmp_path, "cal", "tt_1v20_27C_sample_1", "command.log", {"offset_i_mv": 0.9, "offset_q_mv": -0.5})
    write_run(tmp_path, "cal_long", "tt_1v20_27C_sample_1", "command.log", {"offset_i_mv": 0.8, "offset_q_mv": -0.1})
    rows = {(bench, figure): row for bench, _, figure, *row in settle_compare.compare(tmp_path)}
    assert rows[("cg", "gain_db")][2] == pytest.approx(-0.15)
    assert rows[("cal", "offset_q_mv")][2] == pytest.approx(-0.4)
    text = settle_compare.table(settle_compare.compare(tmp_path))
    assert "| cg | tt_1v20_27C_flo_928000000.0 | gain_db | 25.950 | 26.100 | -0.150 | outside 0.1 |" in text
    assert "| cal | tt_1v20_27C_sample_1 | offset_i_mv | 0.900 | 0.800 | +0.100 | within 0.3 |" in text
    assert "sideband_db | 42.000 | 40.000 | +2.000 | reported |" in text


def test_missing_long_run_or_figure_fails(tmp_path):
    write_run(tmp_path, "cg", "tt_1v20_27C_flo_928000000.0", "post.log", {"gain_db": 25.95, "sideband_db": 42.0})
    with pytest.raises(ValueError, match="no runs of cg_long"):
        settle_compare.compare(tmp_path)
    write_run(tmp_path, "cg_long", "tt_1v20_27C_flo_928000000.0", "post.log", {"gain_db": 26.1})
    write_run(tmp_path, "cal", "tt_1v20_27C_sample_1", "command.log", {"offset_i_mv": 0.9, "offset_q_mv": -0.5})
    write_run(tmp_path, "cal_long", "tt_1v20_27C_sample_1", "command.log", {"offset_i_mv": 0.8, "offset_q_mv": -0.1})
    with pytest.raises(ValueError, match="printed no sideband_db"):
        settle_compare.compare(tmp_path)
    assert settle_compare.main([str(tmp_path)]) == 1


def test_runs_split_over_two_folders(tmp_path):
    cg, cal = tmp_path / "cg", tmp_path / "cal"
    write_run(cg, "cg", "tt_1v20_27C_flo_928000000.0", "post.log", {"gain_db": 26.0, "sideband_db": 40.0})
    write_run(cg, "cg_long", "tt_1v20_27C_flo_928000000.0", "post.log", {"gain_db": 26.3, "sideband_db": 41.0})
    write_run(cal, "cal", "tt_1v20_27C_sample_2", "command.log", {"offset_i_mv": -0.2, "offset_q_mv": 0.4})
    write_run(cal, "cal_long", "tt_1v20_27C_sample_2", "command.log", {"offset_i_mv": 0.2, "offset_q_mv": 0.5})
    for order in ([cg, cal], [cal, cg]):
        rows = {(bench, figure): row for bench, _, figure, *row in settle_compare.compare(order)}
        assert rows[("cg", "gain_db")][2] == pytest.approx(-0.3)
        assert rows[("cal", "offset_i_mv")][2] == pytest.approx(-0.4)
    assert settle_compare.main([str(cg), str(cal)]) == 0
    write_run(cal, "cg", "tt_1v20_27C_flo_928000000.0", "post.log", {"gain_db": 26.0, "sideband_db": 40.0})
    with pytest.raises(ValueError, match="in two of the folders"):
        settle_compare.compare([cg, cal])
