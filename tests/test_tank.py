"""Tank inductor model and sizing"""

import functools
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "tank.py"
sys.path.insert(0, str(ROOT / "tools"))
import tank  # noqa: E402

# Compare by relative error only; pytest's default 1e-12 absolute margin hides femtofarads
approx = functools.partial(pytest.approx, abs=0)

OMEGA = 1e10
F_OMEGA = OMEGA / (2 * math.pi)


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def swapped(model):
    return dict(model, ports=list(reversed(model["ports"])))


@pytest.fixture
def table_dir(tmp_path):
    shutil.copy(CASES / "table_nmos.csv", tmp_path / "mos_nmos_tt.csv")
    shutil.copy(CASES / "table_pmos.csv", tmp_path / "mos_pmos_tt.csv")
    return tmp_path


# Differential impedance
#
# Hand case at 1e10 rad/s: winding 1 + j10 ohm, Cp j1e-4 S, each port 0.5 pF
# (1 pF in series with 1 pF) so the two in series add j2.5e-3 S.
#   Yd = 1/(1 + j10) + j1e-4 + j2.5e-3 = 0.0099010 - j0.096410 S
#   Zd = 1/Yd = 1.0541 + j10.264 ohm, Qd = 9.7374
#   R = 1/Re(Yd) = 101 ohm, C = 10 + 250 = 260 fF, L = 1/(w(wC - Im Yd)) = 1.01 nH

def test_hand_zd():
    model = tank.load_model(CASES / "tank_hand.toml")
    zd = tank.differential_impedance(model, F_OMEGA)
    assert zd.real == approx(1.0541, rel=1e-4)
    assert zd.imag == approx(10.264, rel=1e-4)
    assert tank.differential_q(model, F_OMEGA) == approx(9.7374, rel=1e-4)


def test_hand_z_matrix_is_symmetric_and_reciprocal():
    model = tank.load_model(CASES / "tank_hand.toml")
    z = tank.z_matrix(model, F_OMEGA)
    assert z[0][1] == approx(z[1][0], rel=1e-12)
    assert z[0][0] == approx(z[1][1], rel=1e-12)


def test_zd_equals_y_matrix_form():
    # Zd = (Y11 + Y22 + Y12 + Y21) / (Y11 Y22 - Y12 Y21) for the unequal-port case
    model = tank.load_model(CASES / "tank_unequal.toml")
    omega = 2 * math.pi * 2.44e9
    y_series = tank.branch_admittance(model, 2.44e9)
    y1, y2 = (tank.port_admittance(*port, omega) for port in model["ports"])
    y11, y22, y12 = y_series + y1, y_series + y2, -y_series
    expected = (y11 + y22 + 2 * y12) / (y11 * y22 - y12 * y12)
    assert tank.differential_impedance(model, 2.44e9) == approx(expected, rel=1e-9)


def test_hand_parallel_rlc():
    model = tank.load_model(CASES / "tank_hand.toml")
    rlc = tank.parallel_rlc(model, F_OMEGA)
    assert rlc["r"] == approx(101.0, rel=1e-4)
    assert rlc["c"] == approx(260e-15, rel=1e-4)
    assert rlc["l"] == approx(1.01e-9, rel=1e-4)


def test_swapped_ports_same_zd():
    model = tank.load_model(CASES / "tank_unequal.toml")
    for frequency in (1e9, 2.44e9, 8e9):
        assert tank.differential_impedance(swapped(model), frequency) == approx(
            tank.differential_impedance(model, frequency), rel=1e-12)
    z = tank.z_matrix(model, 2.44e9)
    z_swapped = tank.z_matrix(swapped(model), 2.44e9)
    assert z[0][0] == approx(z_swapped[1][1], rel=1e-12)
    assert z[0][0] != approx(z[1][1], rel=1e-3)


# Effective capacitance

def test_unequal_co_both_orders():
    # 20 fF + 60 x 20 / 80 = 35 fF
    assert tank.effective_capacitance(20e-15, 60e-15, 20e-15) == approx(35e-15, rel=1e-12)
    assert tank.effective_capacitance(20e-15, 20e-15, 60e-15) == approx(35e-15, rel=1e-12)


def test_unequal_ports_both_orders_in_rlc():
    model = tank.load_model(CASES / "tank_unequal.toml")
    forward = tank.parallel_rlc(model, 2.44e9)
    backward = tank.parallel_rlc(swapped(model), 2.44e9)
    assert forward["co1"] != approx(forward["co2"], rel=1e-2)
    for key in ("r", "l", "c"):
        assert forward[key] == approx(backward[key], rel=1e-12)


def test_port_capacitance_hand():
    # 100 fF (-j1000 ohm) in series with 1000 ohm: Y = 5e-4 + j5e-4, Co 50 fF
    assert tank.port_capacitance(100e-15, 1e-21, 1000.0, OMEGA) == approx(50e-15, rel=1e-6)
    # Open substrate: Cox in series with Csub; shorted substrate: Cox
    assert tank.port_capacitance(100e-15, 300e-15, 1e15, OMEGA) == approx(75e-15, rel=1e-6)
    assert tank.port_capacitance(100e-15, 300e-15, 1e-3, OMEGA) == approx(100e-15, rel=1e-6)


# Skin effect

def test_skin_depth_against_thesis_example():
    # Copper at 5.531e7 S/m: about 2.1 um at 1 GHz
    assert tank.skin_depth(1e9, 5.531e7) == approx(2.1e-6, rel=0.03)


def test_skin_rise_hand():
    # 5.8e7 S/m, 1 GHz: delta 2.0898 um, t/delta 1.4355, t_eff 1.5925 um, 3 um line: x1.8839
    assert tank.skin_depth(1e9, 5.8e7) == approx(2.0898e-6, rel=1e-4)
    assert tank.series_resistance(1.0, 3e-6, 5.8e7, 1e9) == approx(1.8839, rel=1e-4)


def test_skin_rise_limits():
    assert tank.series_resistance(2.0, 3e-6, 3.03e7, 1e3) == approx(2.0, rel=1e-3)
    high = tank.series_resistance(1.0, 3e-6, 3.03e7, 100e9)
    higher = tank.series_resistance(1.0, 3e-6, 3.03e7, 400e9)
    assert higher / high == approx(2.0, rel=1e-3)


# Self-resonance

def test_srf_hand():
    # 1 nH with 50 fF + 100 fF / 2 = 100 fF: 1 / (2 pi sqrt(LC)) = 15.915 GHz
    model = tank.load_model(CASES / "tank_srf.toml")
    assert tank.self_resonance(model) == approx(15.915e9, rel=1e-4)


# Fit

def test_fit_reaches_target():
    model = tank.load_model(CASES / "tank_unequal.toml")
    rs_dc = tank.fit_rs_dc(model, 8.0, 2.44e9)
    assert tank.differential_q(dict(model, rs_dc=rs_dc), 2.44e9) == approx(8.0, abs=1e-6)
    assert tank.fit_rs_dc(model, 12.0, 2.44e9) < rs_dc


def test_fit_unreachable_target_fails():
    model = tank.load_model(CASES / "tank_unequal.toml")
    with pytest.raises(tank.TankError, match="cannot reach"):
        tank.fit_rs_dc(model, 500.0, 2.44e9)


# Pair capacitance

def test_pair_capacitance_hand():
    # Node: (100 + 20 + 200 + 40) / 2 = 180 fF, between: 2 x 30 + 2 x 50 = 160 fF
    nmos = {"cgs": 100e-15, "cgd": 30e-15, "cdb": 20e-15}
    pmos = {"cgs": 200e-15, "cgd": 50e-15, "cdb": 40e-15}
    assert tank.pair_differential_capacitance(nmos, pmos) == approx(340e-15, rel=1e-12)
    assert tank.pair_differential_capacitance(pmos, nmos) == approx(340e-15, rel=1e-12)


def test_pair_capacitance_from_tables(table_dir):
    # NMOS 10 um at gm/ID 14: Cgs 7.5, Cgd 3.75, Cdb 2.0 fF
    # PMOS 20 um at gm/ID 14: Cgs 13, Cgd 6, Cdb 5 fF
    # (7.5 + 2 + 13 + 5) / 2 + 2 x 3.75 + 2 x 6 = 33.25 fF
    model = tank.load_model(CASES / "tank_ideal.toml")
    budget = tank.load_budget(CASES / "tank_budget_pair.toml")
    result = tank.size_tank(model, budget, table_dir)
    assert result["parasitics"]["pair"] == approx(33.25e-15, rel=1e-9)
    assert result["mim"] == approx(5.96675e-12, rel=1e-6)


def test_pair_from_missing_tables_fails(tmp_path):
    model = tank.load_model(CASES / "tank_ideal.toml")
    budget = tank.load_budget(CASES / "tank_budget_pair.toml")
    with pytest.raises(tank.TankError, match="table not found"):
        tank.size_tank(model, budget, tmp_path)


# Sizing
#
# Ideal 1 nH: 10 pF at the top (1e10 rad/s), 15.625 pF at the bottom (0.8e10 rad/s).
# Parasitics 5 pF leave a 5 pF MIM; 5.625 pF over 15 + 2 steps is a 0.33088 pF LSB.
# A 0.6 pF varactor span is 1.8133 steps at tt, 1.6485 at slow (x1.1), 2.0148 at fast (x0.9).

def test_size_hand():
    model = tank.load_model(CASES / "tank_ideal.toml")
    result = tank.size_tank(model, tank.load_budget(CASES / "tank_budget_hand.toml"))
    assert result["c_min"] == approx(10e-12, rel=1e-6)
    assert result["c_max"] == approx(15.625e-12, rel=1e-6)
    assert result["mim"] == approx(5e-12, rel=1e-6)
    assert result["lsb"] == approx(0.33088e-12, rel=1e-4)
    assert result["varactor_span"] == approx(0.66176e-12, rel=1e-4)
    assert result["corner_steps"]["tt"] == approx(1.8133, rel=1e-4)
    assert result["corner_steps"]["slow"] == approx(1.6485, rel=1e-4)
    assert result["corner_steps"]["fast"] == approx(2.0148, rel=1e-4)


def test_negative_mim_fails():
    model = tank.load_model(CASES / "tank_ideal.toml")
    budget = tank.load_budget(CASES / "tank_budget_negative.toml")
    with pytest.raises(tank.TankError, match=r"fixed MIM is negative \(-1.0000 pF\)"):
        tank.size_tank(model, budget)
    result = run_tool("size", CASES / "tank_ideal.toml", CASES / "tank_budget_negative.toml")
    assert result.returncode != 0
    assert "fixed MIM is negative" in result.stderr
    assert "fixed_mim_pf" not in result.stdout


def test_short_varactor_fails(tmp_path):
    text = (CASES / "tank_budget_hand.toml").read_text().replace("min_steps = 1.5", "min_steps = 1.7")
    (tmp_path / "budget.toml").write_text(text)
    result = run_tool("size", CASES / "tank_ideal.toml", tmp_path / "budget.toml")
    assert result.returncode != 0
    assert "below 1.7 LSB at slow 1.648" in result.stderr


# Model file errors

def test_missing_model_file_fails(tmp_path):
    with pytest.raises(tank.TankError, match="file not found"):
        tank.load_model(tmp_path / "absent.toml")
    result = run_tool("report", tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "absent.toml: file not found" in result.stderr


def test_garbled_model_file_fails():
    with pytest.raises(tank.TankError, match="tank_garbled.toml: not valid TOML"):
        tank.load_model(CASES / "tank_garbled.toml")
    result = run_tool("spice", CASES / "tank_garbled.toml")
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr
    assert result.stdout == ""


def test_missing_key_fails():
    with pytest.raises(tank.TankError, match=r"tank_missing_key.toml: missing key port2.rsub_ohm"):
        tank.load_model(CASES / "tank_missing_key.toml")


@pytest.mark.parametrize("value, message", [
    ('"3n"', "must be a number"),
    ("true", "must be a number"),
    ("0.0", "must be positive"),
    ("-3.0", "must be positive"),
    ("nan", "must be positive"),
])
def test_bad_values_fail(tmp_path, value, message):
    text = (CASES / "tank_unequal.toml").read_text().replace("ls_nh = 3.0", f"ls_nh = {value}")
    (tmp_path / "model.toml").write_text(text)
    with pytest.raises(tank.TankError, match=f"winding.ls_nh {message}"):
        tank.load_model(tmp_path / "model.toml")


def test_unknown_key_fails(tmp_path):
    text = (CASES / "tank_unequal.toml").read_text().replace("rp_ohm", "rpar_ohm")
    (tmp_path / "model.toml").write_text(text)
    with pytest.raises(tank.TankError, match="unknown key coupling.rpar_ohm"):
        tank.load_model(tmp_path / "model.toml")


# Product model

def test_product_qd_at_2g44():
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    assert model["frequency"] == approx(2.44e9)
    assert tank.differential_q(model, 2.44e9) == approx(10.0, abs=0.05)


def test_product_adds_about_60ff():
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    assert tank.parallel_rlc(model, 2.44e9)["c"] == approx(60e-15, abs=5e-15)
    assert tank.self_resonance(model) > 3 * 2.7e9


def test_product_spice_is_current():
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    expected = tank.spice_text(model, "tank/inductor.toml")
    assert (ROOT / "spice" / "tank_inductor.spice").read_text() == expected


def test_spice_output_is_deterministic(tmp_path):
    first = run_tool("spice", ROOT / "tank" / "inductor.toml", "-o", tmp_path / "a.spice")
    second = run_tool("spice", ROOT / "tank" / "inductor.toml", "-o", tmp_path / "b.spice")
    assert first.returncode == 0 and second.returncode == 0
    text = (tmp_path / "a.spice").read_text()
    assert text == (tmp_path / "b.spice").read_text()
    assert ".subckt tank_inductor p1 p2 sub" in text
    rs = tank.series_resistance(1.8726, 3e-6, 3.03e7, 2.44e9)
    assert f"rs p1 wind {rs:.6g}\n" in text


def test_product_budget_sizes(tmp_path):
    # Build the typical tables here, so that the test needs no earlier make all
    print("building the typical gm/ID tables for the product budget", flush=True)
    built = subprocess.run([sys.executable, str(ROOT / "tools" / "mos_table.py"), "--corners", "tt",
                            "--out", str(tmp_path)], capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stderr
    result = run_tool("size", ROOT / "tank" / "inductor.toml", ROOT / "tank" / "budget.toml",
                      "--tables", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "fixed_mim_pf = " in result.stdout
