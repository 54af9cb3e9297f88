"""Datasheet tables."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet as ds  # noqa: E402

CASES = ROOT / "tests" / "cases"
SWING = {"name": "swing", "min": 0.6}
STARTUP = {"name": "startup", "max": 100}
RATIO = {"name": "main_corners", "min": 15.99, "max": 16.01}


def test_margin_known_answers():
    print("margins to a lower, an upper and a two-sided limit", flush=True)
    assert ds.margin(SWING, 1.368) == pytest.approx(0.768)
    assert ds.margin(STARTUP, 25.7) == pytest.approx(74.3)
    assert ds.margin(RATIO, 15.9988) == pytest.approx(0.0088)
    assert ds.margin(SWING, 0.5) == pytest.approx(-0.1)


def test_worst_in_either_order():
    print("worst value by the row's bound, both orders", flush=True)
    for values in ([1.465, 1.368, 1.534], [1.534, 1.368, 1.465]):
        assert ds.worst(SWING, values) == 1.368
    for values in ([15.1, 25.7], [25.7, 15.1]):
        assert ds.worst(STARTUP, values) == 25.7
    for values in ([15.9997, 15.9988, 16.0001], [16.0001, 15.9988, 15.9997]):
        assert ds.worst(RATIO, values) == 15.9988
    with pytest.raises(ds.DatasheetError):
        ds.worst(SWING, [])


def test_values_by_corner_and_sample():
    print("values.csv read by corner, worst mismatch sample kept", flush=True)
    values = ds.read_values(CASES / "datasheet_values.csv")
    assert ds.corner_value(SWING, values["swing"], "slow") == 1.368
    assert ds.corner_value(SWING, values["swing_mismatch"], "tt") == 1.4603
    assert ds.corner_value(SWING, values["swing_mismatch"], "slow") is None
    assert "model_agreement" not in values


def test_garbled_and_missing_values_fail(tmp_path):
    print("a garbled or missing values.csv must fail", flush=True)
    with pytest.raises(ds.DatasheetError, match="not a number"):
        ds.read_values(CASES / "datasheet_garbled.csv")
    with pytest.raises(ds.DatasheetError, match="not found"):
        ds.read_values(tmp_path / "values.csv")


def test_command_figures(tmp_path):
    print("figures of a command bench's log", flush=True)
    log = tmp_path / "command.log"
    log.write_text("model_bench: running model.sp\nfreq_error_pct = 0.069\nc0_pf = 1.1954\n")
    assert ds.read_figures(log) == {"freq_error_pct": 0.069, "c0_pf": 1.1954}
    log.write_text("freq_error_pct = 0.0x9\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_figures(log)
    log.write_text("model_bench: ngspice exited with 1\n")
    with pytest.raises(ds.DatasheetError, match="no figures"):
        ds.read_figures(log)


def test_spec_row_margin_and_status():
    print("a row's worst corner, margin and status", flush=True)
    values = ds.read_values(CASES / "datasheet_values.csv")
    row = ds.spec_row({"name": "swing", "figure": "swing.vpp_min", "min": 0.6, "unit": "Vpp"}, values["swing"])
    assert row[2:5] == ["1.465", "1.368", "1.534"]
    assert row[5] == "0.768"
    assert row[-1] == "met"
    missing = ds.spec_row({"name": "model_agreement", "figure": "model.freq_error_pct", "max": 1}, {})
    assert missing[-1] == "not measured"
    late = ds.spec_row({"name": "startup", "figure": "startup.t90_ns", "max": 20}, values["startup"])
    assert late[-1] == "missed, not measured at fast"
    assert late[5] == "-5.7"


def test_mismatch_rows_are_typical_only():
    print("a row with samples is expected at tt alone", flush=True)
    values = ds.read_values(CASES / "datasheet_values.csv")
    row = ds.spec_row({"name": "swing_mismatch", "figure": "swing.vpp_min", "min": 0.6, "samples": 10},
                      values["swing_mismatch"])
    assert row[0] == "swing_mismatch (worst of 2 mismatch samples)"
    assert row[2:5] == ["1.4603", "", ""]
    assert row[-1] == "met"


def write_post(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(text)


def test_modes_table_reads_each_mode(tmp_path):
    print("modes table from sign-off and make modes folders", flush=True)
    spec, modes = tmp_path / "spec", tmp_path / "modes"
    for index, corner in enumerate(ds.CORNERS):
        write_post(spec / "sleep" / corner, f"sleep_ua = {0.2 + index}\ndiv_max_v = 0.001\n")
        write_post(spec / "top" / corner, f"div_ratio = 16\nidd_ma = {2.4 + index}\n")
        write_post(modes / "low_current" / "spec" / "top" / f"{corner}_lp_1.0", f"idd_ma = {1.9 + index}\n")
    write_post(modes / "test" / "spec" / "top" / "tt_tm_1.0", "idd_ma = 2.5\n")
    text = ds.modes_table(spec, modes)
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = line[7:]
            rows[current] = []
        elif line.startswith("     - "):
            rows[current].append(line[7:])
    rows = {label: cells[:3] for label, cells in rows.items()}
    assert rows["sleep (EN low), uA, less the 50 uA reference"] == [ds.number(0.2), ds.number(1.2), ds.number(2.2)]
    assert rows["normal, mA, with the reference"] == [ds.number(2.4), ds.number(3.4), ds.number(4.4)]
    assert rows["low current (LP high), mA"] == [ds.number(1.9), ds.number(2.9), ds.number(3.9)]
    assert rows["test (TM high), mA"] == [ds.number(2.5), "failed", "failed"]


def test_modes_table_needs_the_sleep_run(tmp_path):
    with pytest.raises(ds.DatasheetError, match="not found"):
        ds.modes_table(tmp_path / "spec", tmp_path / "modes")


def test_mode_figure_garbled_is_failed(tmp_path):
    write_post(tmp_path, "idd_ma = 1.9x\n")
    assert ds.mode_figure(tmp_path, "idd_ma") == "failed"


def write_reports(root, areas):
    for config, (cells, _) in ds.BLOCKS.items():
        folder = root / config
        folder.mkdir(parents=True)
        figures = {f"{cell}.area_um2": areas[cell] for cell in cells if cell in areas}
        (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": figures}))


def test_area_table_lists_every_drawn_cell(tmp_path):
    areas = {"vco_core": 33620.0, "vco_buffer": 709.65, "vco_load": 33.58, "vco_detector": 4200.4, "vco_prescaler": 512.0}
    write_reports(tmp_path, areas)
    text = ds.area_table(tmp_path, "the run")
    for cell, shown in (("vco_core", "33,620"), ("vco_buffer", "710"), ("vco_load", "34"), ("vco_detector", "4,200"),
                        ("vco_prescaler", "512")):
        lines = text.splitlines()
        row = lines.index(f"   * - {cell}")
        assert lines[row + 1] == f"     - {shown}"


def test_area_table_missing_report_or_figure_fails(tmp_path):
    areas = {"vco_core": 33620.0, "vco_buffer": 709.65, "vco_detector": 4200.4, "vco_prescaler": 512.0}
    write_reports(tmp_path, areas)
    with pytest.raises(ds.DatasheetError, match="no vco_load.area_um2"):
        ds.area_table(tmp_path, "the run")
    report = tmp_path / "vco_buffer" / "report.json"
    report.write_text(json.dumps({"figures": {"vco_buffer.area_um2": 709.65, "vco_load.area_um2": 33.58}}))
    (tmp_path / "vco_detector" / "report.json").unlink()
    with pytest.raises(ds.DatasheetError, match="not found"):
        ds.area_table(tmp_path, "the run")
