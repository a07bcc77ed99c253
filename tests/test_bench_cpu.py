import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import bench_cpu  # noqa: E402


def make_run(folder, start, stop):
    os.makedirs(folder)
    for name, stamp in (("run.sp", start), ("run.log", stop)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_sums_runs_of_each_bench(tmp_path):
    make_run(tmp_path / "cg" / "a", 1000, 1600)
    make_run(tmp_path / "cg" / "b", 1000, 1300)
    make_run(tmp_path / "power" / "a", 1000, 1060)
    (tmp_path / "table.md").write_text("| row |\n")
    rows = bench_cpu.bench_table(str(tmp_path))
    assert rows == [("cg", 2, 15.0, 10.0), ("power", 1, 1.0, 1.0)]


def test_longest_run_in_either_order(tmp_path):
    make_run(tmp_path / "cal" / "a", 0, 120)
    make_run(tmp_path / "cal" / "b", 0, 600)
    make_run(tmp_path / "rej" / "a", 0, 600)
    make_run(tmp_path / "rej" / "b", 0, 120)
    rows = dict((row[0], row[3]) for row in bench_cpu.bench_table(str(tmp_path)))
    assert rows == {"cal": 10.0, "rej": 10.0}


def test_run_without_log_fails(tmp_path):
    os.makedirs(tmp_path / "cg" / "a")
    open(tmp_path / "cg" / "a" / "run.sp", "w").close()
    with pytest.raises(ValueError):
        bench_cpu.bench_table(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_cpu.bench_table(str(tmp_path / "absent"))
