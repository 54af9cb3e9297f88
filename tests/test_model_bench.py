"""Model fit, calibration and agreement figures."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as mb  # noqa: E402
from vcomeas import MeasureError, read_points  # noqa: E402

CASES = ROOT / "tests" / "cases"
C0, CLSB, CVAR = 1.2e-12, 30e-15, 70e-15


LOW_VPP = {0: 1.1, 15: 0.9}
LOW_IDD_MA = {0: 1.10, 15: 1.14}


def synthetic(c0=C0, clsb=CLSB, cvar=CVAR, codes=(0, 15, 5, 10), vpp=1.6, idd_ma=1.65, vcm=0.44,
              low_vpp=LOW_VPP, low_idd_ma=LOW_IDD_MA):
    """Transistor points that follow the model's capacitance law exactly, low-current runs last."""
    points = []
    runs = [(code, tune, 0) for code in codes for tune in (0, 1)] + [(0, 0.5, 0)]
    runs += [(code, tune, 1) for code, tune in mb.LOW_POINTS]
    for code, tune, lp in runs:
        c = c0 + code * clsb + (1 - tune) * cvar
        amplitude = low_vpp[code] if lp else vpp
        points.append({"bank": code, "tune": tune, "lp": lp, "f_ghz": mb.frequency_ghz(c), "pre_vpp": amplitude,
                       "win_vpp": amplitude, "vcm": vcm, "idd_ma": low_idd_ma[code] if lp else idd_ma})
    return points


def compile_model(folder):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = folder / "vco.osdi"
    build = subprocess.run(["openvaf", str(ROOT / "model" / "vco.va"), "-o", str(osdi)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    return osdi


def sleep_run(**changes):
    """The sleep run's line as the deck echoes it at tt."""
    point = {"awake_ua": 1832.27, "awake_iref_ua": 50.5624, "win_vpp": 1.68e-6, "idd_ua": 50.7459,
             "iref_ua": 50.5624, "edge_ns": 20, "window_from_ns": 1020, "window_to_ns": 1520}
    point.update(changes)
    return point


def test_capacitance_known_answer():
    print("tank capacitance at 2.44 GHz with 3.02 nH", flush=True)
    assert mb.capacitance(2.44) == pytest.approx(1.40883e-12, rel=1e-4)
    assert mb.frequency_ghz(mb.capacitance(2.3)) == pytest.approx(2.3, rel=1e-12)
    with pytest.raises(MeasureError):
        mb.capacitance(-2.4)


def test_fit_recovers_known_tank():
    print("fit on points made from a known tank", flush=True)
    params = mb.fit(synthetic())
    assert params["c0"] == pytest.approx(C0, rel=1e-9)
    assert params["clsb"] == pytest.approx(CLSB, rel=1e-9)
    assert params["cvar"] == pytest.approx(CVAR, rel=1e-9)
    assert params["idd"] == pytest.approx(1.65e-3 - 50e-6, rel=1e-9)
    assert params["vcm"] == pytest.approx(0.44)


def test_fit_rejects_a_falling_bank():
    print("a bank whose capacitance falls with code must fail", flush=True)
    with pytest.raises(MeasureError, match="positive"):
        mb.fit(synthetic(clsb=-5e-15))


def test_limit_current_large_gain_is_square_wave():
    print("limit current at a loop gain of 1e4 against 4/pi x ilim x r", flush=True)
    amplitude = 0.8
    ilim = mb.limit_current(amplitude, gain=1e4, resistance=330)
    assert ilim == pytest.approx(math.pi * amplitude / (4 * 330), rel=0.01)


def test_limit_current_balances_the_tank():
    print("fundamental of the limiter current equals amplitude over r at gain 2.5", flush=True)
    amplitude, gain, resistance = 0.8, 2.5, 330.0
    ilim = mb.limit_current(amplitude, gain, resistance)
    knee = ilim * resistance / gain
    fundamental = ilim * mb.limiter_ratio(amplitude / knee) * amplitude / knee
    assert fundamental == pytest.approx(amplitude / resistance, rel=1e-4)
    with pytest.raises(MeasureError):
        mb.limit_current(amplitude, gain=0.9)


@pytest.mark.parametrize("errors", [(1.005, 0.992, 0.996), (0.992, 1.005, 0.996), (0.996, 1.005, 0.992)])
def test_agreement_takes_the_worst_in_either_order(errors):
    print(f"worst frequency error over the three check points, ratios {errors}", flush=True)
    transistor = synthetic()
    model = [dict(p) for p in transistor]
    for point in model:
        for (code, tune), ratio in zip(mb.CHECK_POINTS, errors):
            if point["bank"] == code and point["tune"] == tune:
                point["f_ghz"] *= ratio
    figures = mb.agreement(transistor, model)
    assert figures["freq_error_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures["vpp_error_pct"] == 0


def test_check_points_cover_the_knee():
    assert (0, 0.5) in mb.CHECK_POINTS
    assert not set(mb.CHECK_POINTS) & set(mb.FIT_POINTS)


def test_calibrate_scales_capacitance_by_frequency_squared():
    print("a model 1% low at every fit point scales its capacitance by 0.99^2", flush=True)
    transistor = synthetic()
    params = mb.fit(transistor)
    params.update(mb.fit_low_current(transistor))
    model = [dict(p, f_ghz=p["f_ghz"] * 0.99, win_vpp=p["win_vpp"] * 1.1) for p in transistor]
    new = mb.calibrate(params, transistor, model)
    assert new["c0"] == pytest.approx(params["c0"] * 0.99 ** 2, rel=1e-9)
    assert new["ilim0"] == pytest.approx(params["ilim0"] / 1.1, rel=1e-9)
    assert new["ilimlp0"] == pytest.approx(params["ilimlp0"] / 1.1, rel=1e-9)


@pytest.mark.parametrize("code", [0, 15])
def test_calibrate_scales_each_low_current_limit_from_its_own_point(code):
    print(f"a model 25% high in low current at code {code} scales that limit alone", flush=True)
    transistor = synthetic()
    params = mb.fit(transistor)
    params.update(mb.fit_low_current(transistor))
    model = [dict(p, win_vpp=p["win_vpp"] * 1.25) if p["lp"] and p["bank"] == code else dict(p)
             for p in transistor]
    new = mb.calibrate(params, transistor, model)
    scaled, kept = ("ilimlp0", "ilimlp15") if code == 0 else ("ilimlp15", "ilimlp0")
    assert new[scaled] == pytest.approx(params[scaled] / 1.25, rel=1e-9)
    assert new[kept] == pytest.approx(params[kept], rel=1e-9)
    assert new["ilim0"] == pytest.approx(params["ilim0"], rel=1e-9)
    assert new["ilim15"] == pytest.approx(params["ilim15"], rel=1e-9)


@pytest.mark.parametrize("currents", [(1.10, 1.14), (1.14, 1.10)])
def test_low_current_fit_known_answer(currents):
    print(f"low-current fit, amplitudes {LOW_VPP} Vpp, core currents {currents} mA", flush=True)
    transistor = synthetic(low_idd_ma=dict(zip((0, 15), currents)))
    normal = mb.fit(transistor)
    low = mb.fit_low_current(transistor)

    # The limit current is proportional to the amplitude at a fixed gain and r
    assert low["ilimlp0"] == pytest.approx(normal["ilim0"] * 1.1 / 1.6, rel=1e-6)
    assert low["ilimlp15"] == pytest.approx(normal["ilim15"] * 0.9 / 1.6, rel=1e-6)
    assert low["ilimlp0"] == pytest.approx(mb.limit_current(0.55), rel=1e-12)
    assert low["iddlp"] == pytest.approx(1.12e-3 - 50e-6, rel=1e-9)


def test_low_current_fit_missing_or_garbled_fails():
    print("a missing, repeated or garbled low-current run must fail", flush=True)
    points = synthetic()
    with pytest.raises(MeasureError, match="0 points at code 15, tune 0.5 in low current"):
        mb.fit_low_current(points[:-1])
    with pytest.raises(MeasureError, match="2 points"):
        mb.fit_low_current(points + points[-1:])
    with pytest.raises(MeasureError, match="no idd_ma"):
        mb.fit_low_current(points[:-1] + [{k: v for k, v in points[-1].items() if k != "idd_ma"}])
    with pytest.raises(MeasureError, match="not positive"):
        mb.fit_low_current(synthetic(low_idd_ma={0: 0.04, 15: 0.05}))
    with pytest.raises(MeasureError, match="not positive"):
        mb.fit_low_current(synthetic(low_vpp={0: 1.1, 15: 0}))
    line = "transistor_point bank 15 tune 0.5 lp 1 f_ghz 2.3 pre_vpp 0.9 win_vpp 0.9 vcm 0.43 idd_ma 1.1e-3x"
    with pytest.raises(MeasureError, match="not a number"):
        read_points(line, "transistor_point")


@pytest.mark.parametrize("errors", [(1.03, 0.99), (0.99, 1.03), (0.97, 1.01), (1.01, 0.97)])
def test_low_current_amplitude_error_takes_the_worst_in_either_order(errors):
    print(f"worst low-current amplitude error, model over transistor {errors}", flush=True)
    transistor = synthetic()
    model = [dict(p) for p in transistor]
    for point in model:
        for (code, tune), ratio in zip(mb.LOW_POINTS, errors):
            if point["lp"] and point["bank"] == code:
                point["win_vpp"] *= ratio
    assert mb.agreement(transistor, model, mb.LOW_POINTS, lp=1)["vpp_error_pct"] == pytest.approx(3.0, rel=1e-6)
    assert mb.agreement(transistor, model)["vpp_error_pct"] == 0


def test_sleep_current_known_answer():
    print("sleep current: 50.7459 uA of supply less 50.5624 uA of reference", flush=True)
    assert mb.sleep_current([sleep_run()]) == pytest.approx(0.1835e-6, rel=1e-6)


def test_sleep_current_bad_runs_fail():
    print("a swapped, early, swinging, never-slept, missing or garbled sleep run must fail", flush=True)
    with pytest.raises(MeasureError, match="negative"):
        mb.sleep_current([sleep_run(idd_ua=50.5624, iref_ua=50.7459)])
    with pytest.raises(MeasureError, match="least"):
        mb.sleep_current([sleep_run(window_from_ns=1000)])
    with pytest.raises(MeasureError, match="swings"):
        mb.sleep_current([sleep_run(win_vpp=0.5)])
    with pytest.raises(MeasureError, match="before EN fell"):
        mb.sleep_current([sleep_run(awake_ua=50.7459)])
    with pytest.raises(MeasureError, match="one run"):
        mb.sleep_current([])
    with pytest.raises(MeasureError, match="one run"):
        mb.sleep_current([sleep_run(), sleep_run()])
    run = sleep_run()
    del run["iref_ua"]
    with pytest.raises(MeasureError, match="no iref_ua"):
        mb.sleep_current([run])
    with pytest.raises(MeasureError, match="odd key/value count"):
        read_points((CASES / "model_sleep_garbled.log").read_text(), "sleep_point")


def test_missing_and_repeated_points_fail():
    print("a missing or repeated point must fail", flush=True)
    points = synthetic()
    with pytest.raises(MeasureError, match="0 points"):
        mb.point_at(points, 7, 0)
    with pytest.raises(MeasureError, match="2 points"):
        mb.point_at(points + points[:1], 0, 0)


def test_garbled_log_fails():
    print("a garbled transistor log must fail", flush=True)
    text = (CASES / "model_garbled.log").read_text()
    with pytest.raises(MeasureError):
        read_points(text, "transistor_point")


def test_model_that_never_starts_fails():
    print("a model run that grows into its window must fail", flush=True)
    points = synthetic()
    points[2] = dict(points[2], pre_vpp=0.1)
    with pytest.raises(MeasureError, match="time zero"):
        mb.check_model_started(points)
    with pytest.raises(MeasureError, match="EN-edge"):
        mb.edge_t90(points)


def test_varactor_shape_fit_recovers_knee():
    print("knee of a made-up varactor from four points", flush=True)
    vdd, vmid, vknee = 1.2, 0.45, 0.32
    assert mb.varactor_shape(0, vdd, vmid, vknee) == pytest.approx(1)
    assert mb.varactor_shape(vdd, vdd, vmid, vknee) == pytest.approx(0)
    ends = synthetic(codes=(0,))
    low, high = C0 + CVAR, C0
    between = []
    for tune in (0.2, 0.4, 0.6, 0.8):
        c = high + (low - high) * mb.varactor_shape(tune * vdd, vdd, vmid, vknee)
        between.append({"bank": 0, "tune": tune, "f_ghz": mb.frequency_ghz(c)})
    shape = mb.fit_shape(ends, between, vdd)
    assert shape["vmid"] == pytest.approx(vmid, abs=0.011)
    assert shape["vknee"] == pytest.approx(vknee, abs=0.011)


def test_model_runs_at_its_resonance(tmp_path):
    print("compiling model/vco.va and running the model deck", flush=True)
    osdi = compile_model(tmp_path)

    params = mb.fit(synthetic())
    params.update(mb.fit_low_current(synthetic()))
    for source in (ROOT / "benches" / "model").iterdir():
        (tmp_path / source.name).write_text(source.read_text())
    (tmp_path / "model_header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "model_params.spice").write_text(mb.model_card(params))
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    assert run.returncode == 0, run.stdout + run.stderr
    points = read_points(run.stdout, "model_point")
    zero = [p for p in points if p["edge"] == 0]
    mb.check_model_started(zero)
    t90 = mb.edge_t90(points)
    print(f"start-up from the EN edge: {t90:.3f} ns", flush=True)

    # Check the EN-edge kick, which takes about 5 ns here and twice that without it
    assert 0 < t90 < 7

    # Resonance within 0.3%, amplitude within 10%, current exact
    for point in zero:
        c = C0 + point["bank"] * CLSB + (1 - point["tune"]) * CVAR
        lp = point["lp"]
        print(f"code {point['bank']:g} tune {point['tune']:g} lp {lp:g}: {point['f_ghz']:.5f} GHz, "
              f"{point['win_vpp']:.4f} Vpp, {point['idd_ma']:.4f} mA", flush=True)
        assert point["f_ghz"] == pytest.approx(mb.frequency_ghz(c), rel=3e-3)
        assert point["win_vpp"] == pytest.approx(LOW_VPP[point["bank"]] if lp else 1.6, rel=0.1)
        assert point["idd_ma"] == pytest.approx(sum(LOW_IDD_MA.values()) / 2 if lp else 1.65, rel=1e-3)
    assert sorted((p["bank"], p["tune"]) for p in zero if p["lp"]) == sorted(mb.LOW_POINTS)


@pytest.mark.parametrize("lp", [0, 1])
def test_model_asleep_draws_isleep(tmp_path, lp):
    print(f"model with EN low and LP {'high' if lp else 'low'}: supply less reference is isleep", flush=True)
    osdi = compile_model(tmp_path)

    params = dict(mb.fit(synthetic()), **mb.fit_low_current(synthetic()), isleep=0.18e-6)
    (tmp_path / "pins.inc").write_text((ROOT / "benches" / "model" / "pins.inc").read_text())
    (tmp_path / "model_params.spice").write_text(mb.model_card(params))
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    (tmp_path / "asleep.sp").write_text(f"""VCO model asleep
.param vdd=1.2 code=0
.include model_params.spice
vdd vdd 0 {{vdd}}
.include pins.inc
vtune vtune 0 0
ven en 0 0
vlp lp 0 {lp * 1.2}
nvco vp vn en lp iref code0 code1 code2 code3 vtune vdd 0 vcomodel
.control
op
let asleep = (-vdd#branch - viref#branch)*1e6
echo "asleep_ua $&asleep"
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "asleep.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    assert run.returncode == 0, run.stdout + run.stderr
    words = [line.split() for line in run.stdout.splitlines() if line.startswith("asleep_ua ")]
    assert len(words) == 1, run.stdout
    assert float(words[0][1]) == pytest.approx(0.18, rel=1e-3)


def test_block_currents_are_means_of_the_fit_points():
    print("block currents average the four fit points", flush=True)
    points = synthetic()
    for index, point in enumerate(points):
        point.update(buffers_ma=0.2 + 0.1 * index, loads_ma=0.05, detector_ma=0.01)
    currents = mb.block_currents(points)
    assert currents["core_ma"] == pytest.approx(1.65)
    assert currents["buffers_ma"] == pytest.approx(0.2 + 0.1 * 1.5)
    assert currents["detector_ma"] == pytest.approx(0.01)


def test_sweep_reads_the_sign_off_card(tmp_path):
    import model_sweep

    print("sweep: the model card that the model bench wrote, read back", flush=True)
    params = dict(l=3.02e-9, r=330.0, gain=2.5, c0=C0, clsb=CLSB, cvar=CVAR, vmid=0.45, vknee=0.27,
                  ilim0=2e-3, ilim15=1.8e-3, idd=1.6e-3, ilimlp0=1.3e-3, ilimlp15=1.1e-3, iddlp=1.05e-3,
                  isleep=0.18e-6, vcm=0.44)
    card = tmp_path / "model_params.spice"
    card.write_text(mb.model_card(params))
    read = model_sweep.read_card(card)
    assert read == pytest.approx(params, rel=1e-7)


def test_sweep_card_missing_or_garbled(tmp_path):
    import model_sweep

    with pytest.raises(MeasureError, match="not found"):
        model_sweep.read_card(tmp_path / "absent.spice")
    card = tmp_path / "model_params.spice"
    card.write_text(".model vcomodel vco c0=1.2p vmid=0.4 vknee=oops\n")
    with pytest.raises(MeasureError, match="not a parameter"):
        model_sweep.read_card(card)
    card.write_text(".model vcomodel vco c0=1.2e-12\n")
    with pytest.raises(MeasureError, match="no knee"):
        model_sweep.read_card(card)


def test_deck_order_accepts_the_bench_decks():
    decks = {path.name: path.read_text() for path in mb.DECKS.iterdir()}
    assert any("cells.spice" in text for text in decks.values())
    mb.check_deck_order(decks)


@pytest.mark.parametrize("deck", [
    ".include header.spice\n.include fixture.inc\n.include cells.spice\n",
    ".include ../spice/vco_buffer.spice\n.include cells.spice\n",
])
def test_deck_order_rejects_an_include_ahead_of_the_netlist(deck):
    with pytest.raises(MeasureError, match="before the sign-off's netlist"):
        mb.check_deck_order({"transistor.sp": deck})


def test_deck_order_names_the_file_ahead_of_the_netlist():
    deck = ".include fixture.inc\n.include header.spice\n.include cells.spice\n"
    with pytest.raises(MeasureError, match="includes fixture.inc before"):
        mb.check_deck_order({"transistor.sp": deck})


def test_deck_order_rejects_a_subcircuit_of_its_own():
    fixture = "* fixture\n.subckt vco_buffer IN FB GATE OUT EN VDD VSS\n.ends\n"
    with pytest.raises(MeasureError, match="defines a subcircuit"):
        mb.check_deck_order({"transistor.sp": ".include header.spice\n.include cells.spice\n", "fixture.inc": fixture})
