import os

import pytest

from gleansize import run_times


def run(folder, bench, name, start, end, log=True):
    place = folder / bench / name
    place.mkdir(parents=True)
    (place / "run.sp").write_text("* deck\n")
    os.utime(place / "run.sp", (start, start))
    if log:
        (place / "run.log").write_text("done\n")
        os.utime(place / "run.log", (end, end))


def test_each_bench_sums_its_runs(tmp_path):
    run(tmp_path, "ac", "tt", 1000, 1012)
    run(tmp_path, "ac", "ff_cold", 1000, 1009.5)
    run(tmp_path, "wake", "tt", 1000, 1041)
    assert run_times.bench_times(tmp_path) == {"ac": (2, 21.5), "wake": (1, 41.0)}
    table = run_times.render(run_times.bench_times(tmp_path))
    # the longest bench first, whichever way the folders sort
    assert table.splitlines()[2] == "| wake | 1 | 41 | 41.0 |"
    assert table.splitlines()[-1] == "| all | 3 | 62 | |"


def test_a_run_without_its_log_fails(tmp_path):
    run(tmp_path, "ac", "tt", 1000, 1012)
    run(tmp_path, "ac", "ff_cold", 1000, 0, log=False)
    with pytest.raises(run_times.RunTimesError, match="no log"):
        run_times.bench_times(tmp_path)


def test_a_log_older_than_its_deck_fails(tmp_path):
    run(tmp_path, "ac", "tt", 1000, 999)
    with pytest.raises(run_times.RunTimesError, match="older than its deck"):
        run_times.bench_times(tmp_path)


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimesError, match="no run of a bench"):
        run_times.bench_times(tmp_path)
    with pytest.raises(run_times.RunTimesError, match="not a folder"):
        run_times.bench_times(tmp_path / "missing")
