#!/usr/bin/env python3
"""Counter logic benches in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

BENCHES = {
    "counter_tb": Path("benches/logic/counter_tb.sv"),
    "reset_tb": Path("benches/logic/reset_tb.sv"),
}
OUTPUT_BITS = 18
COMPILE_SECONDS = 120
RUN_SECONDS = 600

CHECK_LINE = re.compile(r"^(PASS|FAIL) (\S+): ")
LOGIC_SUMMARY = re.compile(r"^logic: checks (\d+) failures (\d+)$")
RESET_SUMMARY = re.compile(r"^reset: unknown_outputs (\d+) wrong_outputs (\d+) checked (\d+)$")
FAILED_LINE = re.compile(r"^failed check (\S+)$")


class BenchError(RuntimeError):
    pass


@dataclass
class LogicResult:
    checks: int
    failures: int
    failed: list


@dataclass
class ResetResult:
    unknown: int
    wrong: int
    checked: int
    failed: list


def check_lines(text):
    """Return the (verdict, name) of every check line, with each name used once."""
    found = []
    names = set()
    for line in text.splitlines():
        match = CHECK_LINE.match(line)
        if not match:
            continue
        verdict, name = match.groups()
        if name in names:
            raise BenchError(f"check {name} is reported more than once")
        names.add(name)
        found.append((verdict, name))
    return found


def summary_line(text, prefix, pattern):
    """Return the match of the one summary line that starts with prefix."""
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise BenchError(f"no '{prefix}' summary line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{prefix}' summary lines")
    match = pattern.match(lines[0])
    if not match:
        raise BenchError(f"garbled summary line {lines[0]!r}")
    return match


def parse_logic(text):
    """Read the counter bench's summary and hold it to the check lines above it."""
    match = summary_line(text, "logic:", LOGIC_SUMMARY)
    checks, failures = (int(value) for value in match.groups())
    lines = check_lines(text)
    failed = [name for verdict, name in lines if verdict == "FAIL"]
    listed = [FAILED_LINE.match(line).group(1) for line in text.splitlines() if FAILED_LINE.match(line)]
    if checks != len(lines):
        raise BenchError(f"summary gives {checks} checks, the log has {len(lines)} check lines")
    if failures != len(failed):
        raise BenchError(f"summary gives {failures} failures, the log has {len(failed)} FAIL lines")
    if sorted(listed) != sorted(failed):
        raise BenchError(f"failing checks listed as {listed}, FAIL lines name {failed}")
    if checks == 0:
        raise BenchError("the counter bench made no checks")
    return LogicResult(checks, failures, failed)


def parse_reset(text):
    """Read the reset test's summary and hold it to its sample lines."""
    match = summary_line(text, "reset:", RESET_SUMMARY)
    unknown, wrong, checked = (int(value) for value in match.groups())
    lines = check_lines(text)
    failed = [name for verdict, name in lines if verdict == "FAIL"]
    if checked == 0 or checked != OUTPUT_BITS * len(lines):
        raise BenchError(f"summary gives {checked} bits checked, the log has {len(lines)} samples "
                         f"of {OUTPUT_BITS} bits")
    if unknown + wrong > checked:
        raise BenchError(f"{unknown} unknown and {wrong} wrong bits out of {checked}")
    if (unknown + wrong > 0) != bool(failed):
        raise BenchError(f"{unknown} unknown and {wrong} wrong bits, but {len(failed)} FAIL lines")
    return ResetResult(unknown, wrong, checked, failed)


def figures(logic, reset):
    """Figures for sign-off, in the order they are printed."""
    return {
        "failures": logic.failures + reset.unknown + reset.wrong,
        "checks": logic.checks,
        "reset_unknown_outputs": reset.unknown,
    }


def figure_lines(values):
    return [f"{name} = {value}" for name, value in values.items()]


def progress(message):
    print(f"logic_bench: {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def compile_bench(rtl, bench, top, work):
    """Compile a testbench with the RTL and return the vvp file."""
    if not bench.is_file():
        raise BenchError(f"{bench}: not found")
    compiled = work / f"{top}.vvp"
    progress(f"compiling {bench} with {rtl}")
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(compiled), str(rtl), str(bench)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog on {bench} did not finish in {COMPILE_SECONDS} s") from None
    messages = (done.stdout + done.stderr).strip()
    if messages:
        print(messages, file=sys.stderr, flush=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog on {bench} exited with {done.returncode}")
    return compiled


def run_bench(compiled, work, top):
    """Run a compiled testbench in work, echo its case lines, and return its output."""
    progress(f"running {top}")
    process = subprocess.Popen([tool("vvp"), "-n", compiled.name], cwd=work, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    # Kill a run that hangs, so that it fails instead of blocking sign-off
    timer = threading.Timer(RUN_SECONDS, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if line.startswith(("case ", "FAIL ")):
                progress(f"{top}: {line.rstrip()}")
        code = process.wait()
    finally:
        timer.cancel()
    text = "".join(lines)
    (work / f"{top}.log").write_text(text)
    if code != 0:
        raise BenchError(f"vvp {compiled.name} exited with {code}, see {work / (top + '.log')}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the counter logic benches and print their figures.")
    parser.add_argument("--rtl", default="rtl/vco_counter.sv", help="counter RTL, relative to the project root")
    args = parser.parse_args(argv)

    rtl = Path(args.rtl)
    if not rtl.is_file():
        raise BenchError(f"{rtl}: not found")
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    work.mkdir(parents=True, exist_ok=True)

    logs = {}
    for top, bench in BENCHES.items():
        compiled = compile_bench(rtl, bench, top, work)
        logs[top] = run_bench(compiled, work, top)

    logic = parse_logic(logs["counter_tb"])
    reset = parse_reset(logs["reset_tb"])
    progress(f"counter_tb made {logic.checks} checks with {logic.failures} failing")
    for name in logic.failed:
        progress(f"failing check {name}")
    progress(f"reset_tb sampled {reset.checked} output bits, {reset.unknown} unknown and {reset.wrong} wrong")
    for name in reset.failed:
        progress(f"failing sample {name}")
    for line in figure_lines(figures(logic, reset)):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        sys.exit(1)
