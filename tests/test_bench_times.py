"""Bench run times read from a sign-off run folder."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402


def make_run(spec_dir, bench, run, seconds, start=1_000_000.0, name="run.log"):
    run_dir = spec_dir / bench / run
    run_dir.mkdir(parents=True)
    command = run_dir / f"{name}.cmd"
    log = run_dir / name
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))
    return run_dir


@pytest.mark.parametrize("order", [(10.0, 30.0), (30.0, 10.0)])
def test_total_and_longest(tmp_path, order):
    print(f"bench_times: runs of {order} s")
    make_run(tmp_path, "band", "tt", order[0])
    make_run(tmp_path, "band", "slow", order[1])
    make_run(tmp_path, "top", "tt", 200.0)
    times = bench_times.bench_times(tmp_path)
    assert times["band"] == (2, pytest.approx(40.0, abs=0.01), pytest.approx(30.0, abs=0.01))
    assert times["top"] == (1, pytest.approx(200.0, abs=0.01), pytest.approx(200.0, abs=0.01))


def test_command_bench_is_timed(tmp_path):
    print("bench_times: a command bench with command.log")
    make_run(tmp_path, "model", "tt", 80.0, name="command.log")
    make_run(tmp_path, "model", "slow", 95.0, name="command.log")
    assert bench_times.bench_times(tmp_path)["model"] == (2, pytest.approx(175.0, abs=0.01),
                                                          pytest.approx(95.0, abs=0.01))


def test_command_bench_without_log_fails(tmp_path):
    run_dir = make_run(tmp_path, "flow", "tt", 5.0, name="command.log")
    (run_dir / "command.log").unlink()
    with pytest.raises(bench_times.TimeError, match="no command.log"):
        bench_times.bench_times(tmp_path)


def test_missing_log_fails(tmp_path):
    run_dir = make_run(tmp_path, "band", "tt", 5.0)
    (run_dir / "run.log").unlink()
    with pytest.raises(bench_times.TimeError, match="no run.log"):
        bench_times.bench_times(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "band", "tt", -5.0)
    with pytest.raises(bench_times.TimeError, match="older"):
        bench_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_times.py"), str(tmp_path / "absent")],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert "not found" in done.stderr


def test_empty_bench_fails(tmp_path):
    (tmp_path / "band").mkdir()
    with pytest.raises(bench_times.TimeError, match="no runs"):
        bench_times.bench_times(tmp_path)
