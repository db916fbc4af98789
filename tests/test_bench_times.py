import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_times  # noqa: E402
from bench_times import TimesError  # noqa: E402


def run(folder, start, end, deck="run.sp", log="run.log"):
    folder.mkdir(parents=True)
    for name, moment in ((deck, start), (log, end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (moment, moment))


def test_times_of_a_known_run(tmp_path):
    run(tmp_path / "checkerboard" / "tt", 1000, 1600)
    run(tmp_path / "checkerboard" / "ss", 1100, 2300)
    run(tmp_path / "offset" / "tt_sample_1", 2000, 2090, deck="command.log.cmd", log="command.log")
    times = bench_times.bench_times(tmp_path)
    assert times["checkerboard"] == (2, 1800, 1300)
    assert times["offset"] == (1, 90, 90)


def test_the_table_puts_the_costliest_bench_first_in_either_order(tmp_path):
    first = bench_times.table({"a": (1, 60, 60), "b": (2, 600, 300)}).splitlines()
    second = bench_times.table({"b": (2, 600, 300), "a": (1, 60, 60)}).splitlines()
    assert first == second
    assert first[2].startswith("| b | 2 | 10.0 | 5.0 |")
    assert first[-1] == "| all | 3 | 11.0 | |"


def test_a_missing_folder_or_an_unfinished_run_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path / "absent")
    (tmp_path / "gain" / "tt").mkdir(parents=True)
    (tmp_path / "gain" / "tt" / "run.sp").write_text("x\n")
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path)
