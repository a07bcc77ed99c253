import os

import pytest

from tools import datasheet_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VALUES = os.path.join(ROOT, "tests", "cases", "datasheet_values.csv")
CONFIG = [os.path.join(ROOT, "signoff", "leemix.limits.toml"), os.path.join(ROOT, "signoff", "leemix.toml")]


def table():
    rows, corners = datasheet_table.rows_of(CONFIG)
    return datasheet_table.markdown(rows, corners, datasheet_table.values_of(VALUES), "Run X.")


def test_band_edges_in_order():
    line = next(line for line in table().splitlines() if line.startswith("| conversion_gain "))
    assert "| at least 18 dB | 25.88 / 25.8 | 23.06 / 23.06 |" in line
    assert line.endswith("| extracted core |")


def test_three_sigma_pair_as_a_range_in_either_order():
    line = next(line for line in table().splitlines() if line.startswith("| offset_q "))
    assert "| -6.45 to 3.61 |" in line
    entries = [("ff, 3sigma of 16 samples", 3.6), ("ff, 3sigma of 16 samples", -6.4)]
    assert datasheet_table.cell(entries) == datasheet_table.cell(entries[::-1]) == "-6.4 to 3.6"


def test_samples_show_their_spread():
    line = next(line for line in table().splitlines() if line.startswith("| calibration_clocks "))
    assert "| 15 to 16 (2 samples) |" in line
    assert datasheet_table.cell([("tt sample 1", 15.0), ("tt sample 2", 15.0)]) == "15 (all 2)"


def test_rows_without_values_say_so():
    line = next(line for line in table().splitlines() if line.startswith("| model_agreement "))
    assert "| not measured |" in line


def test_limits_read_as_words():
    assert datasheet_table.limit({"min": -1, "max": 1, "unit": "dB"}) == "-1 to 1 dB"
    assert datasheet_table.limit({"max": 8, "unit": "dB", "stretch": True}) == "at most 8 dB (stretch)"


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nx,1\n")
    with pytest.raises(ValueError):
        datasheet_table.values_of(str(path))


def test_markers_must_be_there_once():
    with pytest.raises(ValueError):
        datasheet_table.replace_block("no markers", "table")
    text = f"a\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nb"
    assert datasheet_table.replace_block(text, "new\n") == f"a\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\nb"
