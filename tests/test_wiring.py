"""Tank wiring loss and the resistive comparison"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "wiring.py"
sys.path.insert(0, str(ROOT / "tools"))
import wiring  # noqa: E402


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


# Loss by net

def test_known_network():
    report = wiring.loss_report(CASES / "wiring_known", "tank_high.raw", cell="dut", plus="a", minus="b")
    assert report["power"] == pytest.approx(0.5, rel=1e-9)
    assert report["frequency"] == pytest.approx(1e9)
    rows = {net: (share, segment) for share, net, segment, _ in report["rows"]}
    assert rows["a"] == (pytest.approx(2.0), pytest.approx(2.0))
    assert rows["b"] == (pytest.approx(1.0), pytest.approx(1.0))
    assert report["total_pct"] == pytest.approx(3.0)
    assert report["between"] == 2
    assert report["rows"][0][1] == "a"


def test_worst_net_first_in_either_order():
    known = wiring.loss_report(CASES / "wiring_known", "tank_high.raw", cell="dut", plus="a", minus="b")
    swapped = wiring.loss_report(CASES / "wiring_swapped", "tank_high.raw", cell="dut", plus="a", minus="b")
    assert [row[1] for row in known["rows"]] == ["a", "b"]
    assert [row[1] for row in swapped["rows"]] == ["b", "a"]
    assert swapped["rows"][0][0] == pytest.approx(9.0)
    assert swapped["total_pct"] == pytest.approx(11.0)


def test_segment_names_the_largest_resistor():
    report = wiring.loss_report(CASES / "wiring_swapped", "tank_high.raw", cell="dut", plus="a", minus="b")
    assert {net: name for _, net, _, name in report["rows"]} == {"a": "Rw1", "b": "Rw0"}


def test_missing_netlist_fails():
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.loss_report(CASES / "wiring_missing", "tank_high.raw", cell="dut", plus="a", minus="b")
    result = run_tool("loss", CASES / "wiring_missing", "tank_high.raw", "--cell", "dut", "--drive", "a", "b")
    assert result.returncode == 1 and "not found" in result.stderr


def test_garbled_netlist_fails():
    with pytest.raises(wiring.WiringError, match="not a SPICE number"):
        wiring.loss_report(CASES / "wiring_garbled", "tank_high.raw", cell="dut", plus="a", minus="b")


def test_cell_without_resistors_fails():
    text = ".subckt dut A B\nC0 A B 1f\n.ends dut\n"
    with pytest.raises(wiring.WiringError, match="no wiring resistor"):
        wiring.read_cell(text, "dut")


def test_wrong_cell_fails():
    with pytest.raises(wiring.WiringError, match="no subcircuit nokit_cell"):
        wiring.read_cell((CASES / "wiring_known" / "cells.spice").read_text(), "nokit_cell")


def test_reversed_drive_fails():
    voltages = {"vp": -1 + 0j, "vn": 0j}
    with pytest.raises(wiring.WiringError, match="missing or reversed"):
        wiring.tank_power(voltages, "vp", "vn")


def test_raw_with_two_points_fails():
    text = (CASES / "wiring_known" / "tank_high.raw").read_text().replace("No. Points: 1", "No. Points: 2")
    with pytest.raises(wiring.WiringError, match="2 points"):
        wiring.read_raw(text)


def test_truncated_raw_fails():
    text = "\n".join((CASES / "wiring_known" / "tank_high.raw").read_text().splitlines()[:-1])
    with pytest.raises(wiring.WiringError, match="4 values for 5 variables"):
        wiring.read_raw(text)


def test_spice_suffixes():
    assert wiring.spice_number("2.5k") == pytest.approx(2500)
    assert wiring.spice_number("3meg") == pytest.approx(3e6)
    assert wiring.spice_number("4m") == pytest.approx(4e-3)
    assert wiring.spice_number("1e15") == pytest.approx(1e15)


# Resistive against capacitive

def test_compare_known_drops():
    rows, worst = wiring.compare(CASES / "wiring_compare_c", CASES / "wiring_compare_rc", ["tt"])
    drops = {end: drop for _, end, _, _, drop in rows}
    assert drops["high"]["z"] == pytest.approx(4.0)
    assert drops["low"]["z"] == pytest.approx(10.0)
    assert drops["high"]["vpp"] == pytest.approx(5.0)
    assert drops["low"]["vpp"] == pytest.approx(3.0)
    assert worst["z"] == (pytest.approx(10.0), "tt low")
    assert worst["vpp"] == (pytest.approx(5.0), "tt high")


def test_compare_picks_the_worst_end_in_either_order():
    _, worst = wiring.compare(CASES / "wiring_compare_c", CASES / "wiring_compare_rc_swapped", ["tt"])
    assert worst["z"] == (pytest.approx(10.0), "tt high")
    assert worst["vpp"] == (pytest.approx(7.0), "tt low")


def test_compare_verdict():
    result = run_tool("compare", CASES / "wiring_compare_c", CASES / "wiring_compare_rc", "--corner", "tt")
    assert result.returncode == 1
    assert "10.00% at tt low (budget 5%): missed" in result.stdout
    assert "5.00% at tt high (budget 10%): met" in result.stdout


def test_compare_missing_corner_fails():
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.compare(CASES / "wiring_compare_c", CASES / "wiring_compare_rc", ["slow"])


def test_compare_garbled_swing_fails():
    with pytest.raises(wiring.WiringError, match="both band ends"):
        wiring.swing_ends("swing_point setting 0 f_ghz 2.6 pre_vpp 1 win_vpp 1\n")
    with pytest.raises(wiring.WiringError, match="garbled swing point"):
        wiring.swing_ends("swing_point setting 0 f_ghz 2.6 pre_vpp 1 win_vpp one\n")


def test_loss_command_lists_the_rest():
    result = run_tool("loss", CASES / "wiring_swapped", "tank_high.raw", "--cell", "dut", "--drive", "a", "b", "--top", "1")
    assert result.returncode == 0
    assert "wiring takes 11.00% of the tank's power (1 resistors between two nets left out)" in result.stdout
    assert "1 more nets take 2.000% together" in result.stdout


def test_periphery_known_figures():
    rows, lowest, worst = wiring.compare_periphery(CASES / "wiring_periphery_c", CASES / "wiring_periphery_rc", ["tt", "slow"])
    drops = {corner: drop for corner, _, _, drop in rows}
    assert drops["tt"] == pytest.approx(10.0)
    assert drops["slow"] == pytest.approx(3.0)
    assert lowest == (pytest.approx(0.10), "slow")
    assert worst == (pytest.approx(10.0), "tt")


@pytest.mark.parametrize("corners", [["tt", "slow"], ["slow", "tt"]])
def test_periphery_picks_the_worst_in_either_order(corners):
    _, lowest, worst = wiring.compare_periphery(CASES / "wiring_periphery_c", CASES / "wiring_periphery_rc", corners)
    assert lowest[1] == "slow"
    assert worst[1] == "tt"


def test_periphery_verdict():
    result = run_tool("periphery", CASES / "wiring_periphery_c", CASES / "wiring_periphery_rc", "--corner", "tt,slow")
    assert result.returncode == 1
    assert "lowest 0.1000 V/Vpp at slow (at least 0.12): missed" in result.stdout
    assert "worst 10.00% at tt (budget 10%): met" in result.stdout
    result = run_tool("periphery", CASES / "wiring_periphery_c", CASES / "wiring_periphery_rc", "--corner", "tt")
    assert result.returncode == 0


def test_periphery_missing_or_garbled_fails(tmp_path):
    shutil.copytree(CASES / "wiring_periphery_rc", tmp_path / "rc")
    log = tmp_path / "rc" / "buffer" / "spec" / "prescaler" / "tt_fin_2700000000.0" / "run.log"
    log.write_text("div_ratio = 16\nclk_vpp = none\n")
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.compare_periphery(CASES / "wiring_periphery_c", tmp_path / "rc", ["tt"])
    log.write_text("div_ratio = 16\n")
    with pytest.raises(wiring.WiringError, match="lacks clk_vpp"):
        wiring.compare_periphery(CASES / "wiring_periphery_c", tmp_path / "rc", ["tt"])
    log.unlink()
    with pytest.raises(wiring.WiringError, match="not found"):
        wiring.compare_periphery(CASES / "wiring_periphery_c", tmp_path / "rc", ["tt"])
    log.parent.rmdir()
    with pytest.raises(wiring.WiringError, match="0 runs at tt"):
        wiring.compare_periphery(CASES / "wiring_periphery_c", tmp_path / "rc", ["tt"])
