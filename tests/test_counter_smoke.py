"""Counter smoke test in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "vco_counter.sv"
BENCH = ROOT / "tests" / "counter_smoke_tb.sv"
RESULT = re.compile(r"^smoke: (\d+) passed, (\d+) failed$", re.M)
CASES = 15


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the counter smoke test cannot run")
    return path


def run_smoke(rtl, folder):
    """Compile the RTL with the smoke bench in folder, run it, and return (passed, failed, log)."""
    compiled = folder / "smoke.vvp"
    print(f"compiling {rtl.name} with {BENCH.name}", flush=True)
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled), str(rtl), str(BENCH)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")

    print("running vvp", flush=True)
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=300, cwd=folder)
    for line in run.stdout.splitlines():
        if line.startswith(("PASS", "FAIL", "case", "smoke:")):
            print(line, flush=True)
    if run.returncode != 0:
        pytest.fail(f"vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    found = RESULT.findall(run.stdout)
    if len(found) != 1:
        pytest.fail(f"vvp printed {len(found)} result lines:\n{run.stdout}{run.stderr}")
    passed, failed = (int(number) for number in found[0])
    return passed, failed, run.stdout


def test_smoke_bench_passes(tmp_path):
    passed, failed, log = run_smoke(RTL, tmp_path)
    assert failed == 0, log
    assert passed == CASES, log


def test_smoke_bench_catches_long_window(tmp_path):
    # Hold the gate one reference cycle too long in a copy
    text = RTL.read_text()
    wrong = text.replace("if (ticks == window_last) begin", "if (ticks == window_last + 15'd1) begin")
    assert wrong != text, "the window comparison was not found in the RTL"
    copy = tmp_path / "vco_counter_long_window.sv"
    copy.write_text(wrong)

    passed, failed, log = run_smoke(copy, tmp_path)
    assert failed >= 4, log
    assert "FAIL normal_a" in log, log


def test_smoke_bench_catches_level_start(tmp_path):
    # Read START as a level in a copy
    text = RTL.read_text()
    wrong = text.replace("assign start_edge = start_sync[1] & ~start_last;", "assign start_edge = start_sync[1];")
    assert wrong != text, "the START edge detector was not found in the RTL"
    copy = tmp_path / "vco_counter_level_start.sv"
    copy.write_text(wrong)

    passed, failed, log = run_smoke(copy, tmp_path)
    assert "FAIL long_start" in log, log
