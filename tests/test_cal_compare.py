import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import cal_compare  # noqa: E402


def sample(folder, corner, index, held, rx):
    path = folder / "spec" / "cal" / f"{corner}_sample_{index}"
    path.mkdir(parents=True)
    lines = [f"untrimmed_i_mv = {held[0]}", f"held_i_mv = {held[1]}", f"untrimmed_q_mv = {held[2]}",
             f"held_q_mv = {held[3]}", f"untrimmed_rx_i_mv = {rx[0]}", f"offset_i_mv = {rx[1]}",
             f"untrimmed_rx_q_mv = {rx[2]}", f"offset_q_mv = {rx[3]}", "clocks = 15"]
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_three_sigma_picks_the_farther_end_in_both_signs():
    assert cal_compare.three_sigma([1.0, 3.0]) == pytest.approx(2.0 + 3 * 2 ** 0.5)
    assert cal_compare.three_sigma([-1.0, -3.0]) == pytest.approx(-2.0 - 3 * 2 ** 0.5)


def test_table_pairs_code_32_with_codes_found(tmp_path):
    sample(tmp_path, "tt_1v20_27C", 1, (4.0, 0.5, -2.0, 0.1), (3.0, 1.0, -1.0, 0.2))
    sample(tmp_path, "tt_1v20_27C", 2, (-4.0, -0.5, 2.0, -0.1), (-3.0, -1.0, 1.0, -0.2))
    lines = cal_compare.table(cal_compare.collect(str(tmp_path))).splitlines()
    held_i = 3 * (32 ** 0.5)
    assert lines[2] == f"| tt_1v20_27C | held | I | 2 | {held_i:.2f} | {3 * 0.5 ** 0.5:.2f} |"
    assert lines[5].startswith("| tt_1v20_27C | reception | Q | 2 |")


def test_missing_figure_fails(tmp_path):
    sample(tmp_path, "tt_1v20_27C", 1, (4.0, 0.5, -2.0, 0.1), (3.0, 1.0, -1.0, 0.2))
    log = tmp_path / "spec" / "cal" / "tt_1v20_27C_sample_1" / "command.log"
    log.write_text(log.read_text().replace("offset_q_mv", "offset_x_mv"))
    assert cal_compare.main([str(tmp_path)]) == 1


def test_empty_run_fails(tmp_path):
    assert cal_compare.main([str(tmp_path)]) == 1
