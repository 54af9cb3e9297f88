"""Counting bench measurement against a behavioural oscillator with a known frequency."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "count.sp"
RTL = ROOT / "rtl" / "vco_counter.sv"
TANK = ROOT / "spice" / "tank_inductor.spice"
MEASURE = ROOT / "tools" / "vcomeas.py"
FIGURE = re.compile(r"^(count|f_ghz|error_counts) = (\S+)$", re.M)
F_OSC = 2.7e9

# The stand-in replaces the transistors with ideal sources, so that the deck's
# measurement can be held to a frequency and a divided clock that are known exactly.
# A small tone runs from the start and the full swing is added after the delay.
STAND_IN = """\
.subckt vco_top VP VN EN LP IREF CODE0 CODE1 CODE2 CODE3 VTUNE DIV TM DET DREF VDD VSS
vpsmall VP PLARGE sin(0.6 0.01 {f_osc} 0 0 0)
vplarge PLARGE 0 sin(0 0.44 {f_osc} {delay} 0 0)
vnsmall VN NLARGE sin(0.6 -0.01 {f_osc} 0 0 0)
vnlarge NLARGE 0 sin(0 -0.44 {f_osc} {delay} 0 0)
{div}
rdet DET 0 1k
rdref DREF 0 1k
.ends vco_top
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the counting bench cannot be tested")
    return path


def divided_clock(ratio):
    period = ratio / F_OSC
    return f"vdiv DIV 0 pulse(0 1.2 2n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"


def run_bench(folder, div, delay=0.0):
    """Run the counting deck on the stand-in and return its printed figures and log."""
    compiled = folder / "vco_counter.vvp"
    print(f"compiling {RTL.name}", flush=True)
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "vco_counter", "-o", str(compiled), str(RTL)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")

    # Put the stand-in in place of the macro and point the model at this build
    body = DECK.read_text().split("\n", 1)[1]
    include = ".include ../spice/vco_top.spice"
    model = "$ROOT/build/rtl/vco_counter.vvp"
    assert include in body and model in body, "the deck no longer includes the macro or the compiled RTL as expected"
    body = body.replace(include, STAND_IN.format(f_osc=F_OSC, delay=delay, div=div))
    body = body.replace(model, str(compiled))
    deck = folder / "count_stand_in.sp"
    deck.write_text(f"counting bench on a stand-in\n.option seed=1\n.param vdd=1.2\n.include {TANK}\n{body}")

    print(f"running ngspice on {deck.name}", flush=True)
    run = subprocess.run([tool("ngspice"), "-b", deck.name], capture_output=True, text=True, timeout=600, cwd=folder)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)

    # Judge the log as the sign-off run does, through the bench's post
    post = subprocess.run([sys.executable, str(MEASURE), "count", str(folder / "run.log")],
                          capture_output=True, text=True, timeout=60)
    log += post.stdout + post.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(post.stdout)}
    for line in (post.stdout + post.stderr).splitlines():
        print(line, flush=True)
    return figures, log


def test_known_frequency(tmp_path):
    figures, log = run_bench(tmp_path, divided_clock(16))
    assert set(figures) == {"count", "f_ghz", "error_counts"}, log
    assert figures["f_ghz"] == pytest.approx(2.7, rel=1e-3), log
    assert figures["count"] in (33, 34), log
    assert figures["error_counts"] == pytest.approx(abs(figures["count"] - 33.75), abs=0.01), log


def test_divide_by_eight_is_caught(tmp_path):
    figures, log = run_bench(tmp_path, divided_clock(8))
    assert figures["count"] in (67, 68), log
    assert figures["error_counts"] > 30, log


def test_dead_divider_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "vdiv DIV 0 0")
    assert "error_counts" not in figures, log
    assert "DONE never rose" in log, log


def test_late_oscillation_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, divided_clock(16), delay=170e-9)
    assert "error_counts" not in figures, log
    assert "90% of its settled value" in log, log
    assert "no oscillation" not in log, log
