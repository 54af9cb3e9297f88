"""MOS table generator"""

import csv
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import mos_table  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def load(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def row_at(rows, length, vgs):
    for row in rows:
        if abs(float(row["l_um"]) - length) < 1e-9 and abs(float(row["vgs_v"]) - vgs) < 1e-9:
            return row
    raise AssertionError(f"no row at L {length} Vgs {vgs}")


# Corners

def test_corners_come_from_the_limits_file():
    corners = mos_table.read_corners()
    assert corners["tt"] == {"process": "tt", "vdd": 1.2, "temp": 27.0}
    assert corners["slow"] == {"process": "ss", "vdd": 1.08, "temp": -40.0}
    assert corners["fast"] == {"process": "ff", "vdd": 1.32, "temp": 85.0}


def test_wrong_kit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(mos_table.TableError, match="kit"):
        mos_table.read_corners(limits)


def test_corner_without_supply_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(mos_table.TableError, match="vdd"):
        mos_table.read_corners(limits)


def test_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("kit = \n")
    with pytest.raises(Exception):
        mos_table.read_corners(limits)


# Geometry and sweep points

def test_junction_geometry_matches_the_kit_formula():
    area_s, area_d, perim_s, perim_d = mos_table.junction_geometry()
    assert area_s == pytest.approx(2.65)
    assert area_d == pytest.approx(1.90)
    assert perim_s == pytest.approx(17.12)
    assert perim_d == pytest.approx(11.52)


def test_sweep_ends_at_the_supply():
    points = mos_table.vgs_points(1.08)
    assert points[0] == 0.2 and points[-1] == 1.08 and len(points) == 89


# Simulation data parsing

NAMES = ["@n.xm0.nsg13_lv_nmos[ids]", "@n.xm0.nsg13_lv_nmos[gm]"]


def test_parse_reads_columns():
    text = "v-sweep " + " ".join(NAMES) + "\n 2e-01 1e-06 2e-05\n 3e-01 4e-06 7e-05\n"
    scale, columns = mos_table.parse_wrdata(text, NAMES)
    assert scale == "v-sweep"
    assert columns[NAMES[1]] == [2e-05, 7e-05]


@pytest.mark.parametrize("text", [
    "",
    "v-sweep " + " ".join(NAMES) + "\n",
    "v-sweep " + NAMES[0] + "\n 0.2 1e-6\n",
    "v-sweep " + " ".join(NAMES) + "\n 0.2 1e-6\n",
    "v-sweep " + " ".join(NAMES) + "\n 0.2 1e-6 abc\n",
    "v-sweep " + " ".join(NAMES) + "\n 0.2 1e-6 nan\n",
])
def test_parse_rejects_garbled_data(text):
    with pytest.raises(mos_table.TableError):
        mos_table.parse_wrdata(text, NAMES)


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "missing"))
    corner = {"process": "tt", "vdd": 1.2, "temp": 27.0}
    with pytest.raises(mos_table.TableError, match="ngspice failed"):
        mos_table.run_table("nmos", "tt", corner, [0.13], tmp_path)
    assert not (tmp_path / "mos_nmos_tt.csv").exists()


# Known answers at typical

@needs_ngspice
def test_known_points_at_typical(tmp_path):
    # Reference values from an operating point of the W 10 um, ng 4 device at Vgs 0.8 V, Vds 0.6 V
    assert mos_table.main(["--out", str(tmp_path), "--corners", "tt", "--lengths", "0.13", "1.0"]) == 0

    nmos = row_at(load(tmp_path / "mos_nmos_tt.csv"), 0.13, 0.8)
    assert float(nmos["vds_v"]) == pytest.approx(0.6)
    assert float(nmos["id_per_um_a"]) == pytest.approx(97.87e-6, rel=0.01)
    assert float(nmos["gm_id"]) == pytest.approx(5.458, rel=0.01)
    assert float(nmos["ft_ghz"]) == pytest.approx(59.08, rel=0.02)
    assert float(nmos["vth_v"]) == pytest.approx(0.447, abs=0.005)

    pmos_rows = load(tmp_path / "mos_pmos_tt.csv")
    pmos = row_at(pmos_rows, 0.13, 0.8)
    assert float(pmos["id_per_um_a"]) == pytest.approx(49.39e-6, rel=0.01)
    assert float(pmos["vth_v"]) == pytest.approx(0.415, abs=0.005)

    # PMOS rows are magnitudes and current rises with |Vgs|
    currents = [float(row["id_per_um_a"]) for row in pmos_rows if float(row["l_um"]) == 0.13]
    assert all(value > 0 for value in currents)
    assert currents == sorted(currents)

    # Longer channel: lower fT, higher gm/ID at the same Vgs
    long_nmos = row_at(load(tmp_path / "mos_nmos_tt.csv"), 1.0, 0.8)
    assert float(long_nmos["ft_ghz"]) < float(nmos["ft_ghz"]) / 5
