"""Sizing table generators"""

import csv
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import delay_table  # noqa: E402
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


# Delay table measurements on synthetic waveforms


def square(time, period, delay, vdd, invert=False):
    phase = ((time - delay) % period) < period / 2
    wave = np.where(phase, vdd, 0.0)
    return vdd - wave if invert else wave


def ramp_edges(time, edges, vdd, rise_time):
    """Piecewise-linear wave toggling at each edge time, starting low."""
    wave = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        target = vdd - level
        fraction = np.clip((time - edge) / rise_time, 0, 1)
        wave = np.where(time >= edge, level + (target - level) * fraction, wave)
        level = target
    return wave


def test_crossings_interpolate():
    time = np.linspace(0, 1e-9, 101)
    wave = time / 1e-9
    assert delay_table.crossings(time, wave, 0.25, True) == pytest.approx([0.25e-9])
    assert delay_table.crossings(time, wave, 0.25, False).size == 0


def test_edge_delays_keep_rise_and_fall_apart():
    # Output falls 30 ps after the input rises and rises 50 ps after it falls
    time = np.linspace(0, 4e-9, 40001)
    vin = ramp_edges(time, [1e-9, 2e-9], 1.2, 20e-12)
    vout = 1.2 - ramp_edges(time, [1.03e-9, 2.05e-9], 1.2, 20e-12)
    tphl, tplh, slew = delay_table.edge_delays(time, vin, vout, 1.2, 0.5e-9)
    assert tphl == pytest.approx(30e-12, abs=0.5e-12)
    assert tplh == pytest.approx(50e-12, abs=0.5e-12)
    assert slew == pytest.approx(12e-12, abs=0.5e-12)

    # The same edges the other way round
    vout = 1.2 - ramp_edges(time, [1.05e-9, 2.03e-9], 1.2, 20e-12)
    tphl, tplh, _ = delay_table.edge_delays(time, vin, vout, 1.2, 0.5e-9)
    assert tphl == pytest.approx(50e-12, abs=0.5e-12)
    assert tplh == pytest.approx(30e-12, abs=0.5e-12)


def test_edge_delays_fail_without_output_edge():
    time = np.linspace(0, 4e-9, 4001)
    vin = ramp_edges(time, [1e-9, 2e-9], 1.2, 20e-12)
    with pytest.raises(mos_table.TableError):
        delay_table.edge_delays(time, vin, np.full_like(time, 1.2), 1.2, 0.5e-9)


def toggle_data(ratio, period=0.5e-9, cycles=24, vdd=1.2):
    time = np.linspace(0, cycles * period, cycles * 200 + 1)
    clk = square(time, period, 0, vdd)
    out = square(time, ratio * period, 0.1 * period, vdd)
    return np.column_stack([time, clk, out, np.zeros_like(time)])


def test_divide_by_two_is_recognised():
    assert delay_table.divides_by_two(toggle_data(2), 1.2, 0.5e-9)


@pytest.mark.parametrize("ratio", [1, 3, 4])
def test_other_ratios_are_rejected(ratio):
    assert not delay_table.divides_by_two(toggle_data(ratio), 1.2, 0.5e-9)


def test_stuck_or_weak_output_is_rejected():
    data = toggle_data(2)
    data[:, 2] = 0.6 + 0.2 * (data[:, 2] / 1.2 - 0.5)
    assert not delay_table.divides_by_two(data, 1.2, 0.5e-9)
    data[:, 2] = 1.2
    assert not delay_table.divides_by_two(data, 1.2, 0.5e-9)


def test_failed_simulation_fails():
    with pytest.raises(mos_table.TableError, match="ngspice failed"):
        delay_table.run_deck(["broken deck", "x1 a b nosuchcell", ".end"], "none.dat", "broken deck")


@needs_ngspice
def test_inverter_delay_at_typical():
    corner = mos_table.read_corners()["tt"]
    rows = delay_table.inverter_rows("tt", corner)
    delays = {(row[2], row[4]): row[7] for row in rows}
    # FO4 delay near the 360 ps per um of drawn length rule, and growing with fan-out
    assert delays[(1.0, 4)] == pytest.approx(360 * 0.13, rel=0.25)
    assert delays[(1.0, 1)] < delays[(1.0, 2)] < delays[(1.0, 4)] < delays[(1.0, 8)]
