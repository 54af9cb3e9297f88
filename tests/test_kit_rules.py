"""Latch-up and wide-metal spacing checks on small layouts."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"
sys.path.insert(0, str(ROOT / "tools"))

import kit_rules  # noqa: E402

ACTIV = kit_rules.LAYERS["activ"]
PSD = kit_rules.LAYERS["psd"]
NWELL = kit_rules.LAYERS["nwell"]
IND = kit_rules.LAYERS["ind"]


def write_gds(path, boxes, top="case", child_boxes=()):
    """Write boxes given as ((layer, datatype), (x0, y0, x1, y1)) to one top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    if child_boxes:
        child = library.new_cell("child")
        for (layer, datatype), (x0, y0, x1, y1) in child_boxes:
            child.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        cell.add(gdstk.Reference(child))
    library.write_gds(str(path))
    return path


def run_check(path, *options):
    print(f"kit_rules: {path.name} {' '.join(options)}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def figure(output, name, rule=None):
    """Measured figure from a result line, None when the line says none."""
    pattern = rf"^{name} = (\S+)  limit \S+"
    if rule:
        pattern += rf"  {re.escape(rule)} "
    match = re.search(pattern, output, re.M)
    assert match, f"no line for {name} {rule or ''}"
    return None if match.group(1) == "none" else float(match.group(1))


def pair(layer, wide, narrow, gap, run, order, wide_first):
    """A wide and a narrow line side by side with a gap, both run long.

    order is "x" or "y" for the axis across the lines, with the wide line
    low or high on it.
    """
    axis, wide_side = order
    if wide_side == "low":
        wide_span = (0.0, wide)
        narrow_span = (wide + gap, wide + gap + narrow)
    else:
        narrow_span = (0.0, narrow)
        wide_span = (narrow + gap, narrow + gap + wide)
    boxes = []
    for low, high in (wide_span, narrow_span):
        box = (low, 0.0, high, run) if axis == "x" else (0.0, low, run, high)
        boxes.append((layer, box))
    return boxes if wide_first else boxes[::-1]


ORDERS = [("x", "low"), ("x", "high"), ("y", "low"), ("y", "high")]

# rule, layer, wide line width, narrow line width, run, limit, measured in and out
SPACING_CASES = [
    ("M1.e", "metal1", 1.0, 0.2, 5.0, 0.22, 0.22, 0.21),
    ("M2.e", "metal2", 1.0, 0.2, 5.0, 0.24, 0.24, 0.23),
    ("M3.f", "metal3", 12.0, 0.2, 15.0, 0.60, 0.60, 0.59),
    ("TM2.bR", "topmetal2", 8.0, 2.0, 60.0, 5.0, 5.0, 4.9),
]


# Wide-line spacing at its limit

@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "wide_second"])
@pytest.mark.parametrize("order", ORDERS, ids=["-".join(order) for order in ORDERS])
@pytest.mark.parametrize("case", SPACING_CASES, ids=[case[0] for case in SPACING_CASES])
def test_spacing_limit(tmp_path, case, order, wide_first):
    rule, layer, wide, narrow, run, limit, inside, outside = case
    number = kit_rules.LAYERS[layer]

    # Check the gap just inside the limit
    path = write_gds(tmp_path / "inside.gds", pair(number, wide, narrow, inside, run, order, wide_first))
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == 0
    assert figure(result.stdout, f"wide_space_min_um {layer}", rule) == pytest.approx(inside, abs=1e-3)

    # Check the gap just outside the limit
    path = write_gds(tmp_path / "outside.gds", pair(number, wide, narrow, outside, run, order, wide_first))
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == 1
    assert f"{rule} FAIL" in result.stdout
    assert figure(result.stdout, f"wide_space_min_um {layer}", rule) == pytest.approx(outside, abs=1e-3)


def test_spacing_known_figure(tmp_path):
    boxes = pair(kit_rules.LAYERS["metal2"], 2.0, 0.5, 0.37, 4.0, ("x", "high"), True)
    path = write_gds(tmp_path / "figure.gds", boxes)
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == 0
    assert figure(result.stdout, "wide_space_min_um metal2", "M2.e") == pytest.approx(0.37, abs=1e-3)
    assert figure(result.stdout, "wide_space_min_um metal2", "M2.f") is None


def test_spacing_in_child_cell(tmp_path):
    boxes = pair(kit_rules.LAYERS["metal1"], 1.0, 0.2, 0.21, 5.0, ("x", "low"), True)
    path = write_gds(tmp_path / "child.gds", boxes[:1], child_boxes=boxes[1:])
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == 1
    assert "M1.e FAIL" in result.stdout


# Lines the wide rule must leave alone

@pytest.mark.parametrize("width", [0.2, 0.3], ids=["narrow", "at_width"])
def test_narrow_lines_not_wide(tmp_path, width):
    metal1 = kit_rules.LAYERS["metal1"]
    path = write_gds(tmp_path / "narrow.gds", pair(metal1, width, 0.2, 0.21, 5.0, ("x", "low"), True))
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == 0
    assert figure(result.stdout, "wide_space_min_um metal1", "M1.e") is None


@pytest.mark.parametrize("run, code", [(0.8, 0), (1.0, 0), (1.1, 1)])
def test_short_run(tmp_path, run, code):
    metal2 = kit_rules.LAYERS["metal2"]
    boxes = [(metal2, (0.0, 0.0, 1.0, 5.0)), (metal2, (1.23, 2.0, 1.43, 2.0 + run))]
    path = write_gds(tmp_path / "run.gds", boxes)
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == code


def test_wide_metal3_uses_both_rules(tmp_path):
    metal3 = kit_rules.LAYERS["metal3"]
    boxes = [(metal3, (0.0, 0.0, 12.0, 15.0)), (metal3, (12.3, 0.0, 12.5, 15.0)),
             (metal3, (0.0, 16.0, 1.0, 20.0)), (metal3, (1.25, 16.0, 1.45, 20.0))]
    path = write_gds(tmp_path / "metal3.gds", boxes)
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == 1
    assert figure(result.stdout, "wide_space_min_um metal3", "M3.e") == pytest.approx(0.25, abs=1e-3)
    assert figure(result.stdout, "wide_space_min_um metal3", "M3.f") == pytest.approx(0.30, abs=1e-3)
    assert "M3.e ok" in result.stdout and "M3.f FAIL" in result.stdout


def test_notch_inside_ring(tmp_path):
    metal1 = kit_rules.LAYERS["metal1"]
    ring = [(metal1, (0.0, 0.0, 10.0, 2.0)), (metal1, (0.0, 8.0, 10.0, 10.0)),
            (metal1, (0.0, 0.0, 2.0, 10.0)), (metal1, (8.0, 0.0, 10.0, 10.0))]

    # Check a line in the hole, where gdstk joins the hole to the outline
    for gap, code in ((0.22, 0), (0.21, 1)):
        inner = [(metal1, (2.0 + gap, 3.0, 2.2 + gap, 7.0))]
        path = write_gds(tmp_path / "ring.gds", ring + inner)
        result = run_check(path, "--rule", "wide_space")
        assert result.returncode == code
        assert figure(result.stdout, "wide_space_min_um metal1", "M1.e") == pytest.approx(gap, abs=1e-3)


def test_topmetal2_inside_inductor(tmp_path):
    boxes = pair(kit_rules.LAYERS["topmetal2"], 8.0, 2.0, 4.9, 60.0, ("x", "low"), True)
    boxes.append((IND, (-5.0, -5.0, 25.0, 65.0)))
    path = write_gds(tmp_path / "inductor.gds", boxes)
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == 0
    assert figure(result.stdout, "wide_space_min_um topmetal2", "TM2.bR") is None


# LU.b distance to a substrate tie

def latchup_case(reach):
    """A 1 um tie at the origin and an N+ line ending reach um to its right."""
    return [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (PSD, (-0.5, -0.5, 1.5, 1.5)),
            (ACTIV, (3.0, 0.0, 1.0 + reach, 1.0))]


@pytest.mark.parametrize("reach, code", [(19.9, 0), (20.1, 1)])
def test_latchup_limit(tmp_path, reach, code):
    path = write_gds(tmp_path / "latchup.gds", latchup_case(reach))
    result = run_check(path, "--rule", "lu_b")
    assert result.returncode == code
    assert figure(result.stdout, "lu_b_max_distance_um") == pytest.approx(reach, abs=2e-3)


def test_latchup_known_figure(tmp_path):
    # Place the far N+ corner 12 um right and 5 um above the tie corner
    boxes = [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (PSD, (-0.5, -0.5, 1.5, 1.5)),
             (ACTIV, (3.0, 2.0, 13.0, 6.0))]
    path = write_gds(tmp_path / "corner.gds", boxes)
    result = run_check(path, "--rule", "lu_b")
    assert result.returncode == 0
    assert figure(result.stdout, "lu_b_max_distance_um") == pytest.approx(13.0, abs=2e-3)


def test_latchup_ignores_nwell(tmp_path):
    # Check that N+ inside NWell is an NWell tie and needs no substrate tie
    boxes = latchup_case(12.0) + [(ACTIV, (40.0, 0.0, 41.0, 1.0)), (NWELL, (39.0, -1.0, 42.0, 2.0))]
    path = write_gds(tmp_path / "nwell.gds", boxes)
    result = run_check(path, "--rule", "lu_b")
    assert result.returncode == 0
    assert figure(result.stdout, "lu_b_max_distance_um") == pytest.approx(12.0, abs=2e-3)

    # Check that pSD Activ inside NWell is no substrate tie
    boxes = latchup_case(12.0) + [(NWELL, (-1.0, -1.0, 2.0, 2.0))]
    path = write_gds(tmp_path / "no_tie.gds", boxes)
    result = run_check(path, "--rule", "lu_b")
    assert result.returncode == 1


# Layouts that cannot be checked

def test_missing_gds(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "verdict: ERROR" in result.stdout


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    result = run_check(path)
    assert result.returncode == 2


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "whole.gds", latchup_case(10.0))
    cut = tmp_path / "truncated.gds"
    cut.write_bytes(path.read_bytes()[:100])
    result = run_check(cut)
    assert result.returncode == 2


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "top.gds", latchup_case(10.0))
    result = run_check(path, "vco_core")
    assert result.returncode == 2


@pytest.mark.parametrize("rule", ["lu_b", "wide_space", "all"])
def test_missing_layers(tmp_path, rule):
    # Write a layout with nothing but NWell, so neither rule has a layer to measure
    path = write_gds(tmp_path / "empty.gds", [(NWELL, (0.0, 0.0, 5.0, 5.0))])
    result = run_check(path, "--rule", rule)
    assert result.returncode == 2


def test_non_manhattan_metal(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    layer, datatype = kit_rules.LAYERS["metal2"]
    cell.add(gdstk.Polygon([(0, 0), (4, 0), (6, 2), (6, 6), (0, 6)], layer=layer, datatype=datatype))
    path = tmp_path / "angle.gds"
    library.write_gds(str(path))
    result = run_check(path, "--rule", "wide_space")
    assert result.returncode == 2


def test_both_rules_pass(tmp_path):
    metal1 = kit_rules.LAYERS["metal1"]
    boxes = latchup_case(12.0) + pair(metal1, 1.0, 0.2, 0.3, 5.0, ("x", "low"), True)
    path = write_gds(tmp_path / "both.gds", boxes, top="vco_core")
    result = run_check(path, "vco_core")
    assert result.returncode == 0
    assert "verdict: PASS" in result.stdout
