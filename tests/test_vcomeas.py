"""Oscillator bench figures."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import vcomeas  # noqa: E402

CASES = ROOT / "tests" / "cases"


def band_log(freq, codes=range(16), vpp=(1.0, 1.0)):
    lines = []
    for code in codes:
        for tune in (0, 1):
            lines.append(
                f"band_point code {code:04b} tune {tune} f_ghz {freq(code, tune):.6f} "
                f"pre_vpp {vpp[0]} win_vpp {vpp[1]}")
    return "\n".join(lines)


def linear(code, tune):
    return 2.7 - 0.03 * code + 0.05 * tune


def test_band_known_answer():
    print("band: linear bank, 30 MHz steps, 50 MHz tuning")
    figures = vcomeas.band_figures(vcomeas.read_points(band_log(linear), "band_point"))
    assert figures["f_high_ghz"] == pytest.approx(2.75, abs=1e-6)
    assert figures["f_low_ghz"] == pytest.approx(2.25, abs=1e-6)
    assert figures["overlap_min_steps"] == pytest.approx(0.02 / 0.03, rel=1e-4)


@pytest.mark.parametrize("worst", [3, 12])
def test_band_worst_overlap_either_place(worst):
    print(f"band: the widest step after code {worst}, lines in both orders")

    def freq(code, tune):
        low = 2.7 - 0.03 * code - (0.01 if code > worst else 0.0)
        return low + 0.05 * tune

    text = band_log(freq)
    for ordered in (text, "\n".join(reversed(text.splitlines()))):
        figures = vcomeas.band_figures(vcomeas.read_points(ordered, "band_point"))
        assert figures["overlap_min_steps"] == pytest.approx(0.01 / 0.04, rel=1e-4)


def test_band_step_uses_larger_end():
    table = {(0, 0): 2.70, (0, 1): 2.75, (1, 0): 2.67, (1, 1): 2.71}
    assert vcomeas.overlap_steps(table, 0) == pytest.approx(0.01 / 0.04, rel=1e-6)
    swapped = {(0, 0): 2.70, (0, 1): 2.74, (1, 0): 2.66, (1, 1): 2.71}
    assert vcomeas.overlap_steps(swapped, 0) == pytest.approx(0.01 / 0.04, rel=1e-6)


def test_band_tuning_sign():
    print("band: VTUNE lowering the frequency must fail")
    with pytest.raises(vcomeas.MeasureError, match="does not rise"):
        vcomeas.band_figures(vcomeas.read_points(band_log(lambda c, t: linear(c, 1 - t)), "band_point"))


def test_band_codes_out_of_order():
    with pytest.raises(vcomeas.MeasureError, match="not in order"):
        vcomeas.band_figures(vcomeas.read_points(band_log(lambda c, t: linear(15 - c, t)), "band_point"))


def test_band_missing_code():
    with pytest.raises(vcomeas.MeasureError, match="missing"):
        vcomeas.band_figures(vcomeas.read_points(band_log(linear, codes=range(15)), "band_point"))


@pytest.mark.parametrize("vpp", [(0.5, 1.0), (1.0, 0.5), (0.0, 0.0)])
def test_band_unsettled(vpp):
    print(f"band: amplitude {vpp[0]} before and {vpp[1]} in the window must fail")
    with pytest.raises(vcomeas.MeasureError, match="not settled"):
        vcomeas.band_figures(vcomeas.read_points(band_log(linear, vpp=vpp), "band_point"))


def test_band_garbled():
    text = (CASES / "band_garbled.log").read_text()
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.band_figures(vcomeas.read_points(text, "band_point"))


def test_band_empty():
    with pytest.raises(vcomeas.MeasureError, match="no 'band_point' lines"):
        vcomeas.read_points("ngspice said nothing useful\n", "band_point")


def test_carry_known_answer():
    text = band_log(linear, codes=(7, 8)).replace("band_point", "carry_point")
    figures = vcomeas.carry_figures(vcomeas.read_points(text, "carry_point"))
    assert figures["overlap_steps"] == pytest.approx(0.02 / 0.03, rel=1e-4)


def test_leeson_known_answer():
    print("leeson: 2.44 GHz, Q 10, F 2, 1.2 Vpp across 460 ohm, 27 C")
    value = vcomeas.leeson_dbc(2.44e9, 1e6, 10, 2, 1.2, 460, 27)
    assert value == pytest.approx(-122.003, abs=0.01)
    assert vcomeas.leeson_dbc(2.44e9, 1e6, 10, 4, 1.2, 460, 27) == pytest.approx(value + 3.0103, abs=0.001)
    assert vcomeas.leeson_dbc(2.44e9, 1e6, 20, 2, 1.2, 460, 27) == pytest.approx(value - 6.0206, abs=0.001)


def test_leeson_rejects_bad_input():
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.leeson_dbc(2.44e9, 1e6, 10, -2, 1.2, 460, 27)


def test_noise_factor_known_answer():
    tank = 3.6034939e-23
    assert vcomeas.noise_factor(tank, 460, 27) == pytest.approx(1.0, rel=1e-6)
    assert vcomeas.noise_factor(3 * tank, 460, 27) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.noise_factor(0.0, 460, 27)


def test_command_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("header\n" + band_log(linear) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "vcomeas.py"), "band", str(log)],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert "overlap_min_steps = 0.666667" in done.stdout


def test_command_line_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "vcomeas.py"), "band",
                           str(tmp_path / "absent.log")], capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert "not found" in done.stderr
