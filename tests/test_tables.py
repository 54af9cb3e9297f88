"""gm/ID table lookup"""

import functools
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import tables  # noqa: E402

# Compare by relative error only; pytest's default 1e-12 absolute margin hides femtofarads
approx = functools.partial(pytest.approx, abs=0)


@pytest.fixture
def table_dir(tmp_path):
    shutil.copy(CASES / "table_nmos.csv", tmp_path / "mos_nmos_tt.csv")
    shutil.copy(CASES / "table_pmos.csv", tmp_path / "mos_pmos_tt.csv")
    return tmp_path


# Known answers

def test_midpoint_of_two_rows(table_dir):
    # gm/ID 14 lies halfway between the rows at 16 (Vgs 0.4) and 12 (Vgs 0.5)
    row = tables.lookup("nmos", "tt", 0.13, 14.0, table_dir)
    assert row["vgs_v"] == approx(0.45)
    assert row["cgs_ff_per_um"] == approx(0.75)
    assert row["cgd_ff_per_um"] == approx(0.375)
    assert row["cdb_ff_per_um"] == approx(0.20)
    assert row["id_per_um_a"] == approx(3.0e-6)
    assert row["gm_id"] == 14.0


def test_quarter_point(table_dir):
    # gm/ID 11 is a quarter of the way from 12 (Vgs 0.5) to 8 (Vgs 0.6)
    row = tables.lookup("nmos", "tt", 0.13, 11.0, table_dir)
    assert row["vgs_v"] == approx(0.525)
    assert row["ft_ghz"] == approx(16.25)


def test_branch_above_weak_inversion_peak(table_dir):
    # gm/ID 19.5 also occurs below the peak (Vgs 0.275); the strong-inversion side is wanted
    row = tables.lookup("nmos", "tt", 0.13, 19.5, table_dir)
    assert row["vgs_v"] == approx(0.3125)


def test_each_length_has_its_own_rows(table_dir):
    row = tables.lookup("nmos", "tt", 0.5, 14.0, table_dir)
    assert row["vgs_v"] == approx(0.45)
    assert row["cgs_ff_per_um"] == approx(1.65)


def test_listed_row_returned_exactly(table_dir):
    row = tables.lookup("pmos", "tt", 0.13, 12.0, table_dir)
    assert row["vgs_v"] == approx(0.5)
    assert row["cgd_ff_per_um"] == approx(0.32)


# Requests outside the table

def test_unlisted_length_fails(table_dir):
    with pytest.raises(tables.TableError, match="L 0.2 um is not in the table"):
        tables.lookup("nmos", "tt", 0.2, 14.0, table_dir)


@pytest.mark.parametrize("gm_id", [21.0, 7.0])
def test_gm_id_outside_sweep_fails(table_dir, gm_id):
    with pytest.raises(tables.TableError, match="outside the swept range"):
        tables.lookup("nmos", "tt", 0.13, gm_id, table_dir)


def test_unknown_device_and_corner_fail(table_dir):
    with pytest.raises(tables.TableError, match="unknown device"):
        tables.lookup("nokit_nmos", "tt", 0.13, 14.0, table_dir)
    with pytest.raises(tables.TableError, match="unknown corner"):
        tables.lookup("nmos", "typical", 0.13, 14.0, table_dir)


# Bad tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="table not found"):
        tables.lookup("nmos", "slow", 0.13, 14.0, tmp_path)


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "table_garbled.csv", tmp_path / "mos_pmos_tt.csv")
    with pytest.raises(tables.TableError, match="'sixteen' is not a number"):
        tables.lookup("pmos", "tt", 0.13, 18.0, tmp_path)


def test_short_line_fails(tmp_path):
    text = (CASES / "table_pmos.csv").read_text().splitlines()
    text[2] = ",".join(text[2].split(",")[:-2])
    (tmp_path / "mos_pmos_tt.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(tables.TableError, match="line 3 has 10 fields"):
        tables.lookup("pmos", "tt", 0.13, 14.0, tmp_path)


def test_missing_column_fails(tmp_path):
    text = (CASES / "table_pmos.csv").read_text().replace("cdb_ff_per_um", "cdb")
    (tmp_path / "mos_pmos_tt.csv").write_text(text)
    with pytest.raises(tables.TableError, match="cdb_ff_per_um"):
        tables.lookup("pmos", "tt", 0.13, 14.0, tmp_path)


def test_two_drain_voltages_fail(tmp_path):
    text = (CASES / "table_pmos.csv").read_text().rstrip("\n")
    text += "\n0.13,0.700,0.300,6.0e-06,6,1.8,11.0,1.30,0.85,0.40,0.25,0.42\n"
    (tmp_path / "mos_pmos_tt.csv").write_text(text)
    with pytest.raises(tables.TableError, match="2 drain voltages"):
        tables.lookup("pmos", "tt", 0.13, 14.0, tmp_path)


# Command line

def test_command_prints_row(table_dir):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "tables.py"), "nmos", "tt", "0.13", "14",
                             "--tables", str(table_dir)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vgs_v = 0.45" in result.stdout


def test_command_fails_on_missing_table(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "tables.py"), "nmos", "tt", "0.13", "14",
                             "--tables", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "mos_nmos_tt.csv" in result.stderr
    assert result.stdout == ""
