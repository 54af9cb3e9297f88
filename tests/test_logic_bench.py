"""Counter logic benches and their figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "logic_bench.py"
FAULT = ROOT / "tests" / "faults" / "window_one_cycle.patch"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FIGURES = ("failures", "checks", "reset_unknown_outputs")


def case(name):
    return (CASES / name).read_text()


def run_tool(project, folder, *extra, env=None):
    """Run the command bench from a project root and return its run and figures."""
    print(f"running logic_bench in {project}", flush=True)
    environment = dict(env) if env is not None else dict(os.environ)
    environment["SIGNOFF_DIR"] = str(folder)
    run = subprocess.run([sys.executable, str(project / "tools" / "logic_bench.py"), *extra], cwd=project,
                         capture_output=True, text=True, timeout=900, env=environment)
    for line in run.stdout.splitlines():
        print(line, flush=True)
    found = FIGURE.findall(run.stdout)
    names = [name for name, _ in found]
    values = {name: int(value) for name, value in found}
    return run, names, values


# Known answers
def test_logic_known_answer():
    result = logic_bench.parse_logic(case("logic_known.log"))
    assert (result.checks, result.failures) == (7, 3)
    assert result.failed == ["random_00_quiet", "full_above_count", "full_above_quiet"]


def test_reset_known_answer():
    result = logic_bench.parse_reset(case("logic_reset_known.log"))
    assert (result.unknown, result.wrong, result.checked) == (5, 2, 90)
    assert result.failed == ["idle_asserted", "running_released"]


def test_figures_known_answer():
    logic = logic_bench.parse_logic(case("logic_known.log"))
    reset = logic_bench.parse_reset(case("logic_reset_known.log"))
    lines = logic_bench.figure_lines(logic_bench.figures(logic, reset))
    assert lines == ["failures = 10", "checks = 7", "reset_unknown_outputs = 5"]


# Summaries that must not be read
@pytest.mark.parametrize("name", ["logic_garbled.log", "logic_truncated.log", "logic_missing.log",
                                  "logic_repeated.log", "logic_doubled.log", "logic_unlisted.log"])
def test_logic_summary_rejected(name):
    print(f"parsing {name}", flush=True)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_logic(case(name))


@pytest.mark.parametrize("name", ["logic_reset_garbled.log", "logic_reset_repeated.log",
                                  "logic_reset_doubled.log", "logic_known.log"])
def test_reset_summary_rejected(name):
    print(f"parsing {name}", flush=True)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(case(name))


def test_check_named_twice():
    text = case("logic_known.log").replace("random_01_count", "random_00_count")
    with pytest.raises(logic_bench.BenchError, match="more than once"):
        logic_bench.parse_logic(text)


def test_empty_log():
    with pytest.raises(logic_bench.BenchError, match="no 'logic:'"):
        logic_bench.parse_logic("")


# Command bench on the RTL
def tool_path(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the logic benches cannot run")
    return path


def test_benches_pass_on_rtl(tmp_path):
    tool_path("iverilog")
    tool_path("vvp")
    run, names, values = run_tool(ROOT, tmp_path)
    assert run.returncode == 0, run.stderr
    assert names == list(FIGURES), run.stdout
    assert values["failures"] == 0, (tmp_path / "counter_tb.log").read_text()
    assert values["checks"] >= 100
    assert values["reset_unknown_outputs"] == 0


def test_benches_catch_planted_fault(tmp_path):
    tool_path("iverilog")
    tool_path("vvp")
    patch = tool_path("patch")

    # Copy what the benches need and plant the fault as sign-off does
    project = tmp_path / "project"
    for part in ("rtl", "benches/logic", "tools", "tests/faults"):
        shutil.copytree(ROOT / part, project / part)
    print(f"applying {FAULT.name}", flush=True)
    planted = subprocess.run([patch, "-p1", "-i", str(FAULT)], cwd=project, capture_output=True, text=True,
                             timeout=60)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    assert (project / "rtl" / "vco_counter.sv").read_text() != (ROOT / "rtl" / "vco_counter.sv").read_text()

    run, names, values = run_tool(project, tmp_path / "work")
    assert run.returncode == 0, run.stderr
    assert names == list(FIGURES), run.stdout
    assert values["failures"] > 0
    assert values["checks"] >= 100


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    run, names, _ = run_tool(ROOT, tmp_path / "work", env={"PATH": str(empty)})
    assert run.returncode != 0
    assert "iverilog is not on PATH" in run.stderr
    assert names == []


def test_broken_rtl_fails(tmp_path):
    tool_path("iverilog")
    broken = tmp_path / "vco_counter.sv"
    broken.write_text((ROOT / "rtl" / "vco_counter.sv").read_text().replace("endmodule", ""))
    run, names, _ = run_tool(ROOT, tmp_path / "work", "--rtl", str(broken))
    assert run.returncode != 0
    assert "iverilog" in run.stderr
    assert names == []


def test_missing_rtl_fails(tmp_path):
    run, names, _ = run_tool(ROOT, tmp_path / "work", "--rtl", str(tmp_path / "absent.sv"))
    assert run.returncode != 0
    assert "not found" in run.stderr
    assert names == []
