import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings  # noqa: E402

VALUES = """row,where,value,unit,netlist
bb_cm_start_up,ff_1v08_85C_rbcs,36.9,mV,schematic
bb_cm_start_up,ss_1v32_m40C_rwcs,7.3,mV,schematic
conversion_gain,ss_1v32_m40C_rwcs flo=928000000.0,24.1,dB,schematic
conversion_gain,ff_1v08_85C_rbcs flo=928000000.0,19.5,dB,schematic
quadrature,ff_1v08_85C_rbcs flo=928000000.0,31,dB,schematic
quadrature,ff_1v08_85C_rbcs flo=928000000.0,29,dB,schematic
"""


def test_report_places_each_value_under_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    body, corners = crossings.report(str(path), "run", crossings.ROWS)
    assert corners == ["ff_1v08_85C_rbcs", "ss_1v32_m40C_rwcs"]
    lines = body.splitlines()
    assert lines[2] == "| conversion_gain | dB | 19.5 | 24.1 |"
    assert "| quadrature | dB | 29 to 31 | not run |" in lines
    assert "| bb_cm_start_up | mV | 36.9 | 7.3 |" in lines


def test_report_fails_on_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("36.9", "n/a"))
    with pytest.raises(ValueError):
        crossings.report(str(path), "run", crossings.ROWS)


def test_report_fails_on_missing_file(tmp_path):
    with pytest.raises(ValueError):
        crossings.report(str(tmp_path / "values.csv"), "run", crossings.ROWS)


def test_config_holds_crossing_corners_and_nominal_rows(tmp_path):
    out = tmp_path / "all.toml"
    result = subprocess.run([sys.executable, "tools/crossings.py", "config", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert 'name = "ff_1v08_85C_rbcs"' in text
    assert 'name = "tt_1v20_27C"' not in text
    assert "samples" not in text
    assert "cg" in result.stdout.split()
    assert "sg13g2_stdcell.spice" in text


def test_config_fails_on_unknown_row(tmp_path):
    with pytest.raises(ValueError):
        crossings.merged(os.path.join(ROOT, "signoff/crossings.toml"), os.path.join(ROOT, "signoff/leemix.toml"),
                         ["no_such_row"])
