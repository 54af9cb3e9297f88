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


def top_log(ratios=(16.0, 15.9995), currents=(2.1, 2.0), noise=(1.0, 1.0)):
    return "\n".join(
        f"top_point setting {setting} noise_rms {noise[setting]} f_ghz 2.5 div_ratio {ratios[setting]} "
        f"idd_ma {currents[setting]} pre_vpp 1.5 win_vpp 1.5" for setting in (0, 1))


@pytest.mark.parametrize("order", [(16.0, 15.9995), (15.9995, 16.0)])
def test_top_picks_ratio_farther_from_16(order):
    figures = vcomeas.top_figures(vcomeas.read_points(top_log(ratios=order), "top_point"))
    assert figures["div_ratio"] == pytest.approx(15.9995, abs=1e-9)


@pytest.mark.parametrize("currents", [(2.1, 2.0), (2.0, 2.1)])
def test_top_picks_larger_current(currents):
    figures = vcomeas.top_figures(vcomeas.read_points(top_log(currents=currents), "top_point"))
    assert figures["idd_ma"] == pytest.approx(2.1, abs=1e-9)


def test_top_ratio_above_and_below():
    figures = vcomeas.top_figures(vcomeas.read_points(top_log(ratios=(16.004, 15.998)), "top_point"))
    assert figures["div_ratio"] == pytest.approx(16.004, abs=1e-9)


@pytest.mark.parametrize("noise", [(0.0, 1.0), (1.0, 0.5), (1.0, 2.0)])
def test_top_fails_without_its_noise(noise):
    print(f"top: noise drive rms {noise} must fail")
    with pytest.raises(vcomeas.MeasureError, match="noise source"):
        vcomeas.top_figures(vcomeas.read_points(top_log(noise=noise), "top_point"))


def test_top_without_oscillation_fails():
    text = top_log().replace("pre_vpp 1.5 win_vpp 1.5", "pre_vpp 0.0007 win_vpp 0.0009", 1)
    with pytest.raises(vcomeas.MeasureError, match="no oscillation"):
        vcomeas.top_figures(vcomeas.read_points(text, "top_point"))


def test_top_missing_setting():
    text = top_log().splitlines()[0]
    with pytest.raises(vcomeas.MeasureError, match="settings 0 and 1"):
        vcomeas.top_figures(vcomeas.read_points(text, "top_point"))


def startup_log(t90=(14.0, 30.0), window=110, vpp=(1.6, 1.6)):
    return "\n".join(
        f"startup_point setting {setting} noise_rms 1.0 t90_ns {t90[setting]} tail90_ns 0.5 "
        f"win_vpp {vpp[setting]} window_ns {window}" for setting in (0, 1))


@pytest.mark.parametrize("t90", [(14.0, 30.0), (30.0, 14.0)])
def test_startup_picks_slower_end(t90):
    figures = vcomeas.startup_figures(vcomeas.read_points(startup_log(t90), "startup_point"))
    assert figures["t90_ns"] == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("vpp", [(0.0008, 1.6), (1.6, 0.0008)])
def test_startup_without_oscillation_fails(vpp):
    print(f"startup: window amplitudes {vpp} Vpp must fail")
    with pytest.raises(vcomeas.MeasureError, match="no oscillation"):
        vcomeas.startup_figures(vcomeas.read_points(startup_log(t90=(37.7, 20.0), vpp=vpp), "startup_point"))


def test_startup_small_swing_still_timed():
    figures = vcomeas.startup_figures(vcomeas.read_points(startup_log(vpp=(0.15, 1.6)), "startup_point"))
    assert figures["t90_ns"] == pytest.approx(30.0, abs=1e-9)


def test_startup_late_growth_fails():
    with pytest.raises(vcomeas.MeasureError, match="not before the window"):
        vcomeas.startup_figures(vcomeas.read_points(startup_log((14.0, 115.0)), "startup_point"))


def test_startup_negative_time_fails():
    with pytest.raises(vcomeas.MeasureError, match="not before the window"):
        vcomeas.startup_figures(vcomeas.read_points(startup_log((-3.0, 20.0)), "startup_point"))


def swing_log(vpp=(1.9, 1.6), vds=(0.17, 0.2)):
    return "\n".join(
        f"swing_point setting {setting} f_ghz 2.5 pre_vpp {vpp[setting]} win_vpp {vpp[setting]} "
        f"tail_vds {vds[setting]}" for setting in (0, 1))


@pytest.mark.parametrize("vpp", [(1.9, 1.6), (1.6, 1.9)])
def test_swing_picks_smaller(vpp):
    figures = vcomeas.swing_figures(vcomeas.read_points(swing_log(vpp=vpp), "swing_point"))
    assert figures["vpp_min"] == pytest.approx(1.6, abs=1e-9)


@pytest.mark.parametrize("vds", [(0.17, 0.2), (0.2, 0.17)])
def test_swing_tail_vds_smaller(vds):
    figures = vcomeas.swing_figures(vcomeas.read_points(swing_log(vds=vds), "swing_point"))
    assert figures["tail_vds_min_v"] == pytest.approx(0.17, abs=1e-9)


@pytest.mark.parametrize("dying", [0, 1])
def test_swing_decaying_end_reads_zero(dying):
    # the tail fault's run at tt: 0.2186 Vpp before the window, 0.1851 Vpp in it
    text = swing_log().splitlines()
    text[dying] = text[dying].replace(f"pre_vpp {(1.9, 1.6)[dying]} win_vpp {(1.9, 1.6)[dying]}",
                                      "pre_vpp 0.2186 win_vpp 0.1851")
    print(f"swing: setting {dying} decays, vpp_min must be 0")
    figures = vcomeas.swing_figures(vcomeas.read_points("\n".join(text), "swing_point"))
    assert figures["vpp_min"] == 0.0


def test_swing_slight_decay_kept():
    text = swing_log().replace("pre_vpp 1.6 win_vpp 1.6", "pre_vpp 1.7 win_vpp 1.6")
    figures = vcomeas.swing_figures(vcomeas.read_points(text, "swing_point"))
    assert figures["vpp_min"] == pytest.approx(1.6, abs=1e-9)


def test_swing_still_growing_fails():
    text = swing_log().replace("pre_vpp 1.6 win_vpp 1.6", "pre_vpp 0.8 win_vpp 1.6")
    with pytest.raises(vcomeas.MeasureError, match="not settled"):
        vcomeas.swing_figures(vcomeas.read_points(text, "swing_point"))


def pnoise_log(density=(1.33e-22, 1.41e-22), freq=(2.68e9, 2.21e9)):
    return "\n".join(
        f"pnoise_point setting {setting} f_hz {freq[setting]} pre_vpp 1.6 win_vpp 1.6 vcm 0.47 "
        f"density_a2hz {density[setting]} loop_gain 3.0" for setting in (0, 1))


def test_pnoise_known_answer_and_worse_end():
    import tank

    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    points = vcomeas.read_points(pnoise_log(), "pnoise_point")
    figures = vcomeas.pnoise_figures(points, model, 27)
    expected = []
    for point in points:
        rp = tank.parallel_rlc(model, point["f_hz"])["r"]
        factor = vcomeas.noise_factor(point["density_a2hz"], rp, 27)
        qd = tank.differential_q(model, point["f_hz"])
        expected.append(vcomeas.leeson_dbc(point["f_hz"], 1e6, qd, factor, 1.6, rp, 27))
    assert figures["pn_1mhz_dbc"] == pytest.approx(max(expected), abs=1e-9)
    swapped = vcomeas.read_points(pnoise_log(density=(1.41e-22, 1.33e-22), freq=(2.21e9, 2.68e9)),
                                  "pnoise_point")
    assert vcomeas.pnoise_figures(swapped, model, 27)["pn_1mhz_dbc"] == pytest.approx(
        max(expected), abs=1e-9)


def count_log(noise=1.0, count=33, f_ghz=2.7, error=0.75):
    return f"count_point noise_rms {noise} count {count} f_ghz {f_ghz} error_counts {error}"


def test_count_known_answer():
    figures = vcomeas.count_figures(vcomeas.read_points(count_log(), "count_point"))
    assert figures == {"count": 33, "f_ghz": 2.7, "error_counts": 0.75}


@pytest.mark.parametrize("noise", [0.0, 0.5, 2.0, 0.89, 1.11])
def test_count_fails_without_its_noise(noise):
    print(f"count: noise drive rms {noise} must fail")
    with pytest.raises(vcomeas.MeasureError, match="noise source"):
        vcomeas.count_figures(vcomeas.read_points(count_log(noise=noise), "count_point"))


def test_count_without_noise_key_fails():
    text = "count_point count 33 f_ghz 2.7 error_counts 0.75"
    with pytest.raises(vcomeas.MeasureError, match="noise source"):
        vcomeas.count_figures(vcomeas.read_points(text, "count_point"))


def test_count_needs_one_run():
    with pytest.raises(vcomeas.MeasureError, match="one run"):
        vcomeas.count_figures(vcomeas.read_points(count_log() + "\n" + count_log(), "count_point"))


def test_count_garbled():
    with pytest.raises(vcomeas.MeasureError, match="not a number"):
        vcomeas.read_points("count_point noise_rms 1.0 count 3x3 f_ghz 2.7 error_counts 0.75", "count_point")


def test_count_failed_run_has_no_line():
    with pytest.raises(vcomeas.MeasureError, match="no 'count_point' lines"):
        vcomeas.read_points("count bench: failed, no figure printed", "count_point")
