"""Oscillator bench figures."""
import math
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
    figures = vcomeas.band_end_figures(points, model, 27)
    expected = []
    for point in points:
        rp = tank.parallel_rlc(model, point["f_hz"])["r"]
        factor = vcomeas.noise_factor(point["density_a2hz"], rp, 27)
        qd = tank.differential_q(model, point["f_hz"])
        expected.append(vcomeas.leeson_dbc(point["f_hz"], 1e6, qd, factor, 1.6, rp, 27))
    assert figures["pn_1mhz_dbc"] == pytest.approx(max(expected), abs=1e-9)
    swapped = vcomeas.read_points(pnoise_log(density=(1.41e-22, 1.33e-22), freq=(2.21e9, 2.68e9)),
                                  "pnoise_point")
    assert vcomeas.band_end_figures(swapped, model, 27)["pn_1mhz_dbc"] == pytest.approx(
        max(expected), abs=1e-9)


def test_fm_known_answer():
    print("fm: 161 MHz/V and 26 nV/rtHz at 1 MHz give -110.6 dBc/Hz")
    assert vcomeas.fm_dbc(161e6, 26e-9 ** 2) == pytest.approx(-110.6, abs=0.05)
    assert vcomeas.fm_dbc(80.5e6, 26e-9 ** 2) == pytest.approx(-110.6 - 6.0206, abs=0.05)
    assert vcomeas.fm_dbc(161e6, 26e-9 ** 2, offset_hz=2e6) == pytest.approx(-110.6 - 6.0206, abs=0.05)
    with pytest.raises(vcomeas.MeasureError, match="positive"):
        vcomeas.fm_dbc(161e6, 0.0)
    with pytest.raises(vcomeas.MeasureError, match="at least 0"):
        vcomeas.fm_dbc(-161e6, 26e-9 ** 2)


def test_sum_of_sidebands():
    assert vcomeas.sum_dbc(-120.0, -120.0) == pytest.approx(-116.9897, abs=1e-4)
    assert vcomeas.sum_dbc(-110.0, -130.0) == pytest.approx(-109.9568, abs=1e-4)


KNOWN_CURVE = [0.0, 2.0, 6.0, 20.0, 30.0, 14.0, 6.0, 2.0, 0.0]


def curve_lines(rises=KNOWN_CURVE, vdd=1.2, start=2.5e9, tag="kvco_point"):
    lines, freq = [], start
    for step in range(len(rises)):
        freq += rises[step] * 1e6 if step else 0.0
        lines.append(f"{tag} step {step} f_hz {freq:.1f} pre_vpp 1.6 win_vpp 1.6 "
                     f"vtune_v {step * vdd / 8:.6g} vdd_v {vdd}")
    return lines


def test_kvco_known_answer():
    print("kvco: 30 MHz in the steepest 0.15 V step, 80 MHz over 1.2 V")
    curve = vcomeas.kvco_curve(vcomeas.read_points("\n".join(curve_lines()), "kvco_point"))
    assert curve["peak"] == pytest.approx(200e6, rel=1e-6)
    assert curve["mean"] == pytest.approx(80e6 / 1.2, rel=1e-6)
    assert curve["ratio"] == pytest.approx(3.0, rel=1e-6)
    assert curve["vtune"] == pytest.approx(0.525, abs=1e-9)


@pytest.mark.parametrize("place", [1, 6])
def test_kvco_steepest_either_place_and_order(place):
    rises = [0.0] + [10.0] * 8
    rises[place] = 25.0
    lines = curve_lines(rises)
    for ordered in (lines, list(reversed(lines))):
        curve = vcomeas.kvco_curve(vcomeas.read_points("\n".join(ordered), "kvco_point"))
        assert curve["peak"] == pytest.approx(25e6 / 0.15, rel=1e-6)
        assert curve["vtune"] == pytest.approx((place - 0.5) * 0.15, abs=1e-9)


def test_kvco_falling_curve_fails():
    falling = [-rise for rise in KNOWN_CURVE]
    with pytest.raises(vcomeas.MeasureError, match="does not rise"):
        vcomeas.kvco_curve(vcomeas.read_points("\n".join(curve_lines(falling)), "kvco_point"))


def test_kvco_missing_step_fails():
    lines = curve_lines()
    del lines[4]
    with pytest.raises(vcomeas.MeasureError, match="where 0 to 8 are needed"):
        vcomeas.kvco_curve(vcomeas.read_points("\n".join(lines), "kvco_point"))


def test_kvco_repeated_step_fails():
    lines = curve_lines()
    lines[5] = lines[4]
    with pytest.raises(vcomeas.MeasureError, match="measured twice"):
        vcomeas.kvco_curve(vcomeas.read_points("\n".join(lines), "kvco_point"))


def push_lines(slopes=(5.0, -12.0, 3.0), vtunes=(0.0, 0.525, 1.2), vdd=1.2):
    lines = []
    for vtune, slope in zip(vtunes, slopes):
        for side in (-1, 1):
            supply = vdd + 0.05 * side
            freq = 2.6e9 + slope * 1e6 * 0.05 * side
            lines.append(f"push_point f_hz {freq:.1f} pre_vpp 1.6 win_vpp 1.6 vtune_v {vtune} vdd_v {supply:.4f}")
    return lines


@pytest.mark.parametrize("slopes", [(5.0, -12.0, 3.0), (12.0, 3.0, -5.0), (-3.0, 5.0, 11.5)])
def test_pushing_largest_magnitude_both_orders(slopes):
    print(f"pushing: {slopes} MHz/V at the three VTUNE points")
    lines = push_lines(slopes)
    for ordered in (lines, list(reversed(lines))):
        pushed = vcomeas.pushing(vcomeas.read_points("\n".join(ordered), "push_point"))
        assert pushed["worst"] == pytest.approx(max(abs(s) for s in slopes) * 1e6, rel=1e-6)
        assert [pushed["slopes"][v] / 1e6 for v in sorted(pushed["slopes"])] == pytest.approx(list(slopes))


def test_pushing_needs_two_supplies_each():
    lines = push_lines()
    del lines[3]
    with pytest.raises(vcomeas.MeasureError, match="two runs"):
        vcomeas.pushing(vcomeas.read_points("\n".join(lines), "push_point"))
    with pytest.raises(vcomeas.MeasureError, match="3 are needed"):
        vcomeas.pushing(vcomeas.read_points("\n".join(push_lines()[:4]), "push_point"))


def knee_lines(knee, vtune, gates, lifts, freq=2.525e9, density=1.4e-22, bias=20e-9):
    lines = [f"peak_point knee {knee} f_hz {freq} pre_vpp 1.6 win_vpp 1.6 vtune_v {vtune} vdd_v 1.2 vcm 0.47 "
             f"density_a2hz {density} loop_gain 3.0"]
    for section, (gate, (shifted, lift)) in enumerate(zip(gates, lifts), 1):
        lines.append(f"section_point knee {knee} section {section} gate_v2hz {gate} "
                     f"bias_v2hz {(bias / section) ** 2} bias_v {0.4 * section}")
        lines.append(f"shift_point knee {knee} section {section} f_hz {shifted} pre_vpp 1.6 win_vpp 1.6 "
                     f"vtune_v {vtune} vdd_v 1.2 bias_v {0.4 * section + lift}")
    return lines


QUIET_HIGH_KNEE = {"vtune": 0.675, "gates": (5e-9 ** 2, 5e-9 ** 2), "lifts": ((2.535e9, 0.02), (2.53e9, 0.01)),
                   "freq": 2.54e9, "bias": 15e-9}


def tuning_log(gates=(26e-9 ** 2, 10e-9 ** 2), lifts=((2.49e9, 0.02), (2.52e9, 0.01)), peak_vtune=0.525,
               pushes=(0.0, 0.525, 1.2), high=QUIET_HIGH_KNEE):
    lines = pnoise_log().splitlines() + curve_lines()
    lines += knee_lines(0, peak_vtune, gates, lifts)
    lines += knee_lines(1, **high)
    return "\n".join(lines + push_lines(vtunes=pushes))


def test_tuning_total_known_answer():
    import tank

    print("tuning: sections of 1750 and 500 MHz/V with 26 and 10 nV, Leeson plus FM at the peak")
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    figures = vcomeas.tuning_figures(tuning_log(), model, 27)
    leeson = figures["pn_peak_leeson_dbc"]
    fm = 10 * math.log10(((1750e6 * 26e-9) ** 2 + (500e6 * 10e-9) ** 2) / 2e12)
    assert figures["kvco_section1_mhz_per_v"] == pytest.approx(1750.0, rel=1e-6)
    assert figures["kvco_section2_mhz_per_v"] == pytest.approx(500.0, rel=1e-6)
    assert figures["fm_1mhz_dbc"] == pytest.approx(fm, abs=1e-9)
    assert figures["pn_total_1mhz_dbc"] == pytest.approx(10 * math.log10(10 ** (leeson / 10) + 10 ** (fm / 10)),
                                                         abs=1e-9)
    assert figures["pn_total_1mhz_dbc"] > max(leeson, fm)
    assert figures["gate_noise_nv"] == pytest.approx(26.0, rel=1e-6)
    assert figures["bias_noise_nv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["bias_noise_section2_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["kvco_peak_ratio"] == pytest.approx(3.0, rel=1e-6)
    assert figures["pushing_mhz_per_v"] == pytest.approx(12.0, rel=1e-6)
    assert figures["pushing_peak_mhz_per_v"] == pytest.approx(-12.0, rel=1e-6)


def test_fm_sections_add_in_power():
    single = vcomeas.fm_dbc(100e6, 10e-9 ** 2)
    assert vcomeas.fm_sections_dbc([(100e6, 10e-9 ** 2), (100e6, 10e-9 ** 2)]) == pytest.approx(
        single + 3.0103, abs=1e-3)
    assert vcomeas.fm_sections_dbc([(100e6, 10e-9 ** 2), (0.0, 50e-9 ** 2)]) == pytest.approx(single, abs=1e-9)


@pytest.mark.parametrize("gates", [(26e-9 ** 2, 10e-9 ** 2), (10e-9 ** 2, 26e-9 ** 2)])
def test_tuning_sections_either_order(gates):
    import tank

    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    text = tuning_log(gates=gates)
    for ordered in (text, "\n".join(reversed(text.splitlines()))):
        figures = vcomeas.tuning_figures(ordered, model, 27)
        assert figures["gate_noise_nv"] == pytest.approx(26.0, rel=1e-6)


def test_tuning_peak_elsewhere_fails():
    import tank

    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    with pytest.raises(vcomeas.MeasureError, match="not the steepest step"):
        vcomeas.tuning_figures(tuning_log(peak_vtune=0.675), model, 27)
    with pytest.raises(vcomeas.MeasureError, match="not measured at the KVCO peak"):
        vcomeas.tuning_figures(tuning_log(pushes=(0.0, 0.675, 1.2)), model, 27)


def test_tuning_without_gate_noise_fails():
    import tank

    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    with pytest.raises(vcomeas.MeasureError, match="positive"):
        vcomeas.tuning_figures(tuning_log(gates=(0.0, 0.0)), model, 27)
    text = "\n".join(line for line in tuning_log().splitlines() if not line.startswith("peak_point"))
    with pytest.raises(vcomeas.MeasureError, match="no 'peak_point' lines"):
        vcomeas.tuning_figures(text, model, 27)


def test_tuning_bias_that_did_not_move_fails():
    import tank

    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    with pytest.raises(vcomeas.MeasureError, match="bias moved"):
        vcomeas.tuning_figures(tuning_log(lifts=((2.49e9, 0.02), (2.52e9, -0.01))), model, 27)
    unbiased = tuning_log().replace("bias_v2hz 1.0000000000000001e-16 bias_v 0.8", "bias_v2hz 0 bias_v 0")
    with pytest.raises(vcomeas.MeasureError, match="unbiased node"):
        vcomeas.tuning_figures(unbiased, model, 27)
    text = "\n".join(line for line in tuning_log().splitlines()
                     if not line.startswith("shift_point knee 0 section 2"))
    with pytest.raises(vcomeas.MeasureError, match="shifted runs"):
        vcomeas.tuning_figures(text, model, 27)


def test_tuning_garbled():
    import tank

    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    text = (CASES / "pnoise_garbled.log").read_text()
    with pytest.raises(vcomeas.MeasureError, match="not a number"):
        vcomeas.tuning_figures(text, model, 27)


def two_knee_log(low_gate=10e-9, high_gate=10e-9, low_bias=20e-9, high_bias=15e-9):
    low = {"vtune": 0.525, "gates": (low_gate ** 2, low_gate ** 2), "lifts": ((2.521e9, 0.02), (2.524e9, 0.01)),
           "bias": low_bias}
    high = {"vtune": 0.675, "gates": (high_gate ** 2, high_gate ** 2), "lifts": ((2.532e9, 0.02), (2.537e9, 0.01)),
            "freq": 2.54e9, "bias": high_bias}
    lines = pnoise_log().splitlines() + curve_lines() + knee_lines(0, **low) + knee_lines(1, **high)
    return "\n".join(lines + push_lines())


def knee_leeson(model, freq, density=1.4e-22):
    import tank

    rp = tank.parallel_rlc(model, freq)["r"]
    factor = vcomeas.noise_factor(density, rp, 27)
    return vcomeas.leeson_dbc(freq, 1e6, tank.differential_q(model, freq), factor, 1.6, rp, 27)


def test_two_knees_known_answer():
    import tank

    print("knees: 200 and 100 MHz/V at the low knee, 400 and 300 MHz/V at the high one, 10 nV on every gate")
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    figures = vcomeas.tuning_figures(two_knee_log(), model, 27)
    assert figures["fm_low_knee_dbc"] == pytest.approx(-116.021, abs=1e-3)
    assert figures["fm_high_knee_dbc"] == pytest.approx(-109.031, abs=1e-3)
    low = vcomeas.sum_dbc(knee_leeson(model, 2.525e9), -116.021)
    high = vcomeas.sum_dbc(knee_leeson(model, 2.54e9), -109.031)
    assert figures["pn_total_low_knee_dbc"] == pytest.approx(low, abs=1e-3)
    assert figures["pn_total_high_knee_dbc"] == pytest.approx(high, abs=1e-3)
    assert figures["pn_total_1mhz_dbc"] == pytest.approx(high, abs=1e-3)
    assert figures["pn_total_vtune_v"] == pytest.approx(0.675, abs=1e-9)
    assert figures["fm_1mhz_dbc"] == pytest.approx(-109.031, abs=1e-3)
    assert figures["kvco_section1_mhz_per_v"] == pytest.approx(400.0, rel=1e-6)
    assert figures["kvco_section2_mhz_per_v"] == pytest.approx(300.0, rel=1e-6)
    assert figures["kvco_low_knee_mhz_per_v"] == pytest.approx(200.0, rel=1e-6)
    assert figures["kvco_high_knee_mhz_per_v"] == pytest.approx(14e6 / 0.15 / 1e6, rel=1e-6)

    # check the peak row and pushing at the steepest step of all
    assert figures["kvco_peak_vtune_v"] == pytest.approx(0.525, abs=1e-9)
    assert figures["kvco_peak_ratio"] == pytest.approx(3.0, rel=1e-6)
    assert figures["pushing_peak_mhz_per_v"] == pytest.approx(-12.0, rel=1e-6)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_two_knees_worse_either_side_and_order(worse):
    import tank

    print(f"knees: the {worse} knee has the noisier gates, lines in both orders")
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    gates = {"low": 8e-9, "high": 8e-9, worse: 40e-9}
    text = two_knee_log(low_gate=gates["low"], high_gate=gates["high"], low_bias=12e-9, high_bias=18e-9)
    other = "high" if worse == "low" else "low"
    for ordered in (text, "\n".join(reversed(text.splitlines()))):
        figures = vcomeas.tuning_figures(ordered, model, 27)
        assert figures["pn_total_1mhz_dbc"] == pytest.approx(figures[f"pn_total_{worse}_knee_dbc"], abs=1e-12)
        assert figures[f"pn_total_{worse}_knee_dbc"] > figures[f"pn_total_{other}_knee_dbc"] + 3
        assert figures["pn_peak_leeson_dbc"] == pytest.approx(figures[f"pn_leeson_{worse}_knee_dbc"], abs=1e-12)
        assert figures["gate_noise_section2_nv"] == pytest.approx(40.0, rel=1e-6)
        assert figures["gate_noise_nv"] == pytest.approx(40.0, rel=1e-6)
        assert figures["bias_noise_nv"] == pytest.approx(18.0, rel=1e-6)


@pytest.mark.parametrize("case, match", [("pnoise_knee_missing.log", "0 runs at the high knee"),
                                         ("pnoise_knee_garbled.log", "not a number")])
def test_two_knees_bad_log_fails(case, match):
    import tank

    print(f"knees: {case} must fail")
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    with pytest.raises(vcomeas.MeasureError, match=match):
        vcomeas.tuning_figures((CASES / case).read_text(), model, 27)


def test_two_knees_doubled_or_unshifted_fails():
    import tank

    print("knees: a doubled knee, a knee without shifted runs and unlabelled lines must fail")
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    lines = two_knee_log().splitlines()
    doubled = lines + [line for line in lines if line.startswith("peak_point knee 0")]
    with pytest.raises(vcomeas.MeasureError, match="2 runs at the low knee"):
        vcomeas.tuning_figures("\n".join(doubled), model, 27)
    unshifted = [line for line in lines if not line.startswith("shift_point knee 1")]
    with pytest.raises(vcomeas.MeasureError, match=r"shifted runs for \[\]"):
        vcomeas.tuning_figures("\n".join(unshifted), model, 27)
    unlabelled = [line.replace("section_point knee 1 ", "section_point ") for line in lines]
    with pytest.raises(vcomeas.MeasureError, match="knee None"):
        vcomeas.tuning_figures("\n".join(unlabelled), model, 27)
    swapped = [line.replace("knee 0", "knee 2") for line in lines]
    with pytest.raises(vcomeas.MeasureError, match="knee 2.0"):
        vcomeas.tuning_figures("\n".join(swapped), model, 27)


def test_two_knees_run_in_wrong_half_fails():
    import tank

    print("knees: a high knee run off its half's steepest step must fail")
    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    text = two_knee_log().replace("vtune_v 0.675", "vtune_v 0.825")
    with pytest.raises(vcomeas.MeasureError, match="high knee at 0.825 V is not the steepest step"):
        vcomeas.tuning_figures(text, model, 27)
    moved = two_knee_log().replace("shift_point knee 1 section 1 f_hz 2532000000.0 pre_vpp 1.6 win_vpp 1.6 "
                                   "vtune_v 0.675", "shift_point knee 1 section 1 f_hz 2532000000.0 pre_vpp 1.6 "
                                   "win_vpp 1.6 vtune_v 0.825")
    with pytest.raises(vcomeas.MeasureError, match="away from its noise run"):
        vcomeas.tuning_figures(moved, model, 27)


def settle_log(early=2.6026e9, late=2.6e9, noise=1.0, early_vpp=1.6, late_vpp=1.6, early_to=138.0):
    return (f"settle_point noise_rms {noise} early_hz {early} late_hz {late} early_vpp {early_vpp} "
            f"late_vpp {late_vpp} early_from_ns 120.2 early_to_ns {early_to} early_end_ns 140 "
            f"late_from_ns 180.1 late_to_ns 197.5 late_end_ns 200")


@pytest.mark.parametrize("early", [2.6026e9, 2.5974e9])
def test_settle_known_answer_either_sign(early):
    print(f"settle: {early / 1e9} GHz early against 2.6 GHz late")
    figures = vcomeas.settle_figures(vcomeas.read_points(settle_log(early=early), "settle_point"))
    assert figures["settle_error_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["settle_shift_pct"] == pytest.approx(100 * (early - 2.6e9) / 2.6e9, rel=1e-6)


@pytest.mark.parametrize("noise", [0.0, 0.5, 2.0])
def test_settle_fails_without_its_noise(noise):
    with pytest.raises(vcomeas.MeasureError, match="noise source"):
        vcomeas.settle_figures(vcomeas.read_points(settle_log(noise=noise), "settle_point"))


def test_settle_without_oscillation_fails():
    with pytest.raises(vcomeas.MeasureError, match="no oscillation"):
        vcomeas.settle_figures(vcomeas.read_points(settle_log(early_vpp=0.01, late_vpp=0.01), "settle_point"))


def test_settle_growing_into_window_fails():
    with pytest.raises(vcomeas.MeasureError, match="not settled"):
        vcomeas.settle_figures(vcomeas.read_points(settle_log(early_vpp=0.8), "settle_point"))


def test_settle_cycles_past_window_fail():
    with pytest.raises(vcomeas.MeasureError, match="outside their window"):
        vcomeas.settle_figures(vcomeas.read_points(settle_log(early_to=141.0), "settle_point"))


def test_settle_needs_one_run():
    with pytest.raises(vcomeas.MeasureError, match="one run"):
        vcomeas.settle_figures(vcomeas.read_points(settle_log() + "\n" + settle_log(), "settle_point"))


def test_settle_failed_run_has_no_line():
    with pytest.raises(vcomeas.MeasureError, match="no 'settle_point' lines"):
        vcomeas.read_points("settle bench: meas failed", "settle_point")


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


def sleep_log(pre=1.5, rise=6.0, win=1e-4, idd=50.9, iref=50.5, div=0.01, start=1020, edge=20):
    return (f"sleep_point pre_vpp {pre} div_rise_ns {rise} win_vpp {win} idd_ua {idd} iref_ua {iref} "
            f"div_max_v {div} window_from_ns {start} window_to_ns 1520 edge_ns {edge}")


def test_sleep_known_answer():
    print("sleep: 50.9 uA from VDD against 50.5 uA out of IREF")
    figures = vcomeas.sleep_figures(vcomeas.read_points(sleep_log(), "sleep_point"))
    assert figures["sleep_ua"] == pytest.approx(0.4, rel=1e-6)
    assert figures["div_max_v"] == pytest.approx(0.01)


def test_sleep_subtracts_the_reference_not_adds():
    figures = vcomeas.sleep_figures(vcomeas.read_points(sleep_log(idd=60.0, iref=50.0), "sleep_point"))
    assert figures["sleep_ua"] == pytest.approx(10.0, rel=1e-6)


def test_sleep_without_running_first_fails():
    with pytest.raises(vcomeas.MeasureError, match="no oscillation"):
        vcomeas.sleep_figures(vcomeas.read_points(sleep_log(pre=0.01), "sleep_point"))


def test_sleep_prescaler_idle_before_edge_fails():
    with pytest.raises(vcomeas.MeasureError, match="never ran"):
        vcomeas.sleep_figures(vcomeas.read_points(sleep_log(rise=25.0), "sleep_point"))


def test_sleep_still_oscillating_fails():
    with pytest.raises(vcomeas.MeasureError, match="still swings"):
        vcomeas.sleep_figures(vcomeas.read_points(sleep_log(win=0.2), "sleep_point"))


def test_sleep_window_too_early_fails():
    with pytest.raises(vcomeas.MeasureError, match="after EN fell"):
        vcomeas.sleep_figures(vcomeas.read_points(sleep_log(start=500), "sleep_point"))


def test_sleep_needs_one_run():
    with pytest.raises(vcomeas.MeasureError, match="one run"):
        vcomeas.sleep_figures(vcomeas.read_points(sleep_log() + "\n" + sleep_log(), "sleep_point"))


def test_sleep_missing_key_fails():
    text = "sleep_point pre_vpp 1.5 div_rise_ns 6 win_vpp 0.0001 iref_ua 50.5 div_max_v 0.01 window_from_ns 1020 edge_ns 20"
    with pytest.raises(KeyError):
        vcomeas.sleep_figures(vcomeas.read_points(text, "sleep_point"))


def test_sleep_garbled_number_fails():
    with pytest.raises(vcomeas.MeasureError, match="not a number"):
        vcomeas.read_points(sleep_log(idd="5O.9"), "sleep_point")


def lp_log(normal=1.3, low=0.9, after=1.3, dip=0.85, rise=20.2, fall=50.2, first=15, last=79):
    lines = [f"lp_point pre_vpp {normal} normal_vpp {normal} low_pre_vpp {low} low_vpp {low} "
             f"after_pre_vpp {after} after_vpp {after} rise_ns {rise} fall_ns {fall}"]
    for t in range(first, last + 1):
        vpp = normal if t < 21 else low if t < 50 else after
        if t == 51:
            vpp = dip
        lines.append(f"lp_envelope t_ns {t} vpp {vpp}")
    return "\n".join(lines)


def test_lp_known_answer_takes_the_dip():
    print("lp: a dip to 0.85 Vpp after LP falls, 0.9 Vpp in low current")
    figures = vcomeas.lp_figures(lp_log())
    assert figures["lp_swing_min_vpp"] == pytest.approx(0.85)
    assert figures["lp_swing_vpp"] == pytest.approx(0.9)
    assert figures["normal_swing_vpp"] == pytest.approx(1.3)


@pytest.mark.parametrize("low,dip,smallest", [(0.9, 0.85, 0.85), (0.6, 0.85, 0.6)])
def test_lp_smallest_either_way(low, dip, smallest):
    assert vcomeas.lp_figures(lp_log(low=low, dip=dip))["lp_swing_min_vpp"] == pytest.approx(smallest)


def test_lp_unsettled_low_current_fails():
    text = lp_log().replace("low_pre_vpp 0.9", "low_pre_vpp 1.2")
    with pytest.raises(vcomeas.MeasureError, match="not settled"):
        vcomeas.lp_figures(text)


def test_lp_edge_missing_fails():
    with pytest.raises(vcomeas.MeasureError, match="LP fall"):
        vcomeas.lp_figures(lp_log(fall=2e9))


def test_lp_envelope_short_of_the_fall_fails():
    with pytest.raises(vcomeas.MeasureError, match="does not span"):
        vcomeas.lp_figures(lp_log(last=60))


def test_lp_without_envelope_fails():
    text = lp_log().splitlines()[0]
    with pytest.raises(vcomeas.MeasureError, match="no 'lp_envelope' lines"):
        vcomeas.lp_figures(text)


def test_lp_garbled_fails():
    with pytest.raises(vcomeas.MeasureError, match="not a number"):
        vcomeas.lp_figures(lp_log().replace("low_vpp 0.9", "low_vpp nan0"))
