#!/usr/bin/env python3
"""VCO model fit and agreement."""
import glob
import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from vcomeas import MeasureError, check_asleep, check_settled, read_points  # noqa: E402

ROOT = pathlib.Path.cwd()
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "vco.osdi"
FIT_CODES = (0, 15)
TUNE_ENDS = (0, 1)
FIT_POINTS = tuple((code, tune) for code in FIT_CODES for tune in TUNE_ENDS)
CHECK_POINTS = ((5, 0), (10, 1), (0, 0.5))
LOW_TUNE = 0.5
LOW_POINTS = tuple((code, LOW_TUNE) for code in FIT_CODES)
AWAKE_RATIO = 10
IREF_A = 50e-6
SIM_TIMEOUT_S = 1800

# Model constants that the runs do not fit
INDUCTANCE_H = 3.02e-9
TANK_R_OHM = 330.0
LOOP_GAIN = 2.5


def capacitance(f_ghz, inductance=INDUCTANCE_H):
    """Tank capacitance that resonates with the winding at f_ghz."""
    if not f_ghz > 0:
        raise MeasureError(f"frequency {f_ghz} GHz is not positive")
    omega = 2 * math.pi * f_ghz * 1e9
    return 1 / (omega * omega * inductance)


def frequency_ghz(capacitance_f, inductance=INDUCTANCE_H):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance_f)) / 1e9


def point_at(points, code, tune, lp=0):
    found = [p for p in points if p.get("bank") == code and p.get("tune") == tune and p.get("lp", 0) == lp]
    if len(found) != 1:
        mode = " in low current" if lp else ""
        raise MeasureError(f"{len(found)} points at code {code}, tune {tune}{mode}, where one was expected")
    return found[0]


def limiter_ratio(x, steps=400):
    """Fundamental of tanh(x sin t) over x, the describing function of the limiter."""
    total = 0.0
    for k in range(steps):
        theta = math.pi * (k + 0.5) / steps
        total += math.tanh(x * math.sin(theta)) * math.sin(theta)
    return 2 / math.pi * total * math.pi / steps / x


def limit_current(amplitude, gain=LOOP_GAIN, resistance=TANK_R_OHM):
    """Limit current of the tanh conductance that holds a peak amplitude across r."""
    if not gain > 1:
        raise MeasureError(f"loop gain {gain} does not start the oscillator")
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude} V is not positive")

    # Solve h(x)/x = 1/gain, where x is the amplitude over the limiter's knee
    low, high = 1e-6, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if limiter_ratio(middle) > 1 / gain:
            low = middle
        else:
            high = middle
    x = math.sqrt(low * high)
    return amplitude * gain / (x * resistance)


def fit_points(points):
    """The runs at the four fit points, in the order of FIT_POINTS."""
    return [point_at(points, code, tune) for code, tune in FIT_POINTS]


def fit(points):
    """Model parameters from the transistor runs at codes 0 and 15, both tuning ends."""
    fitted = fit_points(points)
    cap = {key: capacitance(point["f_ghz"]) for key, point in zip(FIT_POINTS, fitted)}
    low, high = FIT_CODES
    span = high - low

    # Fit C = c0 + code x clsb + cvar x shape, with shape 1 at VTUNE 0 and 0 at VDD
    clsb = sum(cap[high, tune] - cap[low, tune] for tune in TUNE_ENDS) / (2 * span)
    cvar = sum(cap[code, 0] - cap[code, 1] for code in FIT_CODES) / 2
    c0 = sum(cap[code, tune] - code * clsb - (1 - tune) * cvar
             for code in FIT_CODES for tune in TUNE_ENDS) / 4
    if not (c0 > 0 and clsb > 0 and cvar > 0):
        raise MeasureError(f"fit gave c0 {c0:.4g}, clsb {clsb:.4g}, cvar {cvar:.4g} F, "
                           "where every one must be positive")

    # Limit current at each fit code from its mean amplitude
    ilim = {}
    for code in FIT_CODES:
        vpp = sum(point_at(points, code, tune)["win_vpp"] for tune in TUNE_ENDS) / len(TUNE_ENDS)
        ilim[code] = limit_current(vpp / 2)

    idd = sum(p["idd_ma"] for p in fitted) / len(fitted) * 1e-3 - IREF_A
    vcm = sum(p["vcm"] for p in fitted) / len(fitted)
    if not idd > 0:
        raise MeasureError(f"core current {idd:.4g} A is not positive")
    return {"l": INDUCTANCE_H, "r": TANK_R_OHM, "gain": LOOP_GAIN,
            "c0": c0, "clsb": clsb, "cvar": cvar,
            "ilim0": ilim[low], "ilim15": ilim[high], "idd": idd, "vcm": vcm}


def require(point, keys, run):
    missing = [key for key in keys if key not in point]
    if missing:
        raise MeasureError(f"{run} has no {', '.join(missing)}: {point}")


def fit_low_current(points):
    """Limit currents and supply current in low current, from the runs at LOW_POINTS."""
    low = [point_at(points, code, tune, lp=1) for code, tune in LOW_POINTS]
    for point in low:
        require(point, ("win_vpp", "idd_ma"), "a low-current run")
    ilimlp0, ilimlp15 = (limit_current(point["win_vpp"] / 2) for point in low)
    iddlp = sum(p["idd_ma"] for p in low) / len(low) * 1e-3 - IREF_A
    if not iddlp > 0:
        raise MeasureError(f"low-current core current {iddlp:.4g} A is not positive")
    return {"ilimlp0": ilimlp0, "ilimlp15": ilimlp15, "iddlp": iddlp}


def sleep_current(points):
    """Core supply current less the reference pin's, from a window at least 1 us after EN fell."""
    if len(points) != 1:
        raise MeasureError(f"sleep needs one run, got {len(points)}")
    point = points[0]
    require(point, ("awake_ua", "awake_iref_ua", "win_vpp", "idd_ua", "iref_ua", "edge_ns", "window_from_ns"),
            "the sleep run")
    check_asleep(point)
    asleep = (point["idd_ua"] - point["iref_ua"]) * 1e-6
    awake = (point["awake_ua"] - point["awake_iref_ua"]) * 1e-6
    if not asleep >= 0:
        raise MeasureError(f"sleep current {asleep:.4g} A is negative")

    # An awake current near the sleep current means that EN never rose or never fell
    if not awake > AWAKE_RATIO * asleep:
        raise MeasureError(f"the core drew {awake:.4g} A before EN fell and {asleep:.4g} A after, "
                           f"where {AWAKE_RATIO} times as much is the least awake")
    return asleep


def varactor_shape(volts, vdd, vmid, vknee):
    """Share of the varactor span left at volts, 1 at 0 V and 0 at VDD."""
    top = math.tanh((vdd - vmid) / vknee)
    return (top - math.tanh((volts - vmid) / vknee)) / (top - math.tanh(-vmid / vknee))


def fit_shape(ends, between, vdd):
    """Knee centre and width of the varactor from code 0 between the tuning ends."""
    low, high = capacitance(point_at(ends, 0, 0)["f_ghz"]), capacitance(point_at(ends, 0, 1)["f_ghz"])
    if not low > high:
        raise MeasureError("the capacitance at VTUNE 0 is not above that at VDD")
    observed = [(p["tune"] * vdd, (capacitance(p["f_ghz"]) - high) / (low - high)) for p in between]
    if len(observed) < 2:
        raise MeasureError(f"{len(observed)} points between the tuning ends, where two or more are needed")
    best = None
    for i in range(-100, 201):
        vmid = i * 0.01
        for j in range(5, 201):
            vknee = j * 0.01
            if math.tanh((vdd - vmid) / vknee) - math.tanh(-vmid / vknee) < 1e-3:
                continue
            error = sum((varactor_shape(v, vdd, vmid, vknee) - s) ** 2 for v, s in observed)
            if best is None or error < best[0]:
                best = (error, vmid, vknee)
    return {"vmid": best[1], "vknee": best[2]}


def calibrate(params, transistor, model):
    """Scale C and the limit currents so that the model meets the fit points."""
    ratios = [(point_at(model, code, tune)["f_ghz"] / point_at(transistor, code, tune)["f_ghz"]) ** 2
              for code, tune in FIT_POINTS]
    scale = sum(ratios) / len(ratios)
    new = dict(params)
    for key in ("c0", "clsb", "cvar"):
        new[key] = params[key] * scale
    for code, key in zip(FIT_CODES, ("ilim0", "ilim15")):
        ratio = sum(point_at(transistor, code, tune)["win_vpp"] / point_at(model, code, tune)["win_vpp"]
                    for tune in TUNE_ENDS) / len(TUNE_ENDS)
        new[key] = params[key] * ratio

    # Scale the low-current limits alike, from their own points
    for code, key in zip(FIT_CODES, ("ilimlp0", "ilimlp15")):
        ratio = (point_at(transistor, code, LOW_TUNE, lp=1)["win_vpp"] /
                 point_at(model, code, LOW_TUNE, lp=1)["win_vpp"])
        new[key] = params[key] * ratio
    return new


def percent(model, transistor):
    return 100 * abs(model - transistor) / abs(transistor)


def agreement(transistor, model, points=CHECK_POINTS, lp=0):
    """Worst error of each figure over the given (code, tune) points."""
    keys = {"freq_error_pct": "f_ghz", "vpp_error_pct": "win_vpp", "idd_error_pct": "idd_ma"}
    worst = dict.fromkeys(keys, 0.0)
    for code, tune in points:
        ours, theirs = point_at(model, code, tune, lp), point_at(transistor, code, tune, lp)
        for name, key in keys.items():
            worst[name] = max(worst[name], percent(ours[key], theirs[key]))
    return worst


def block_currents(points):
    """Mean supply current of each block over the fit points, in mA."""
    fitted = fit_points(points)
    names = {"core_ma": "idd_ma", "buffers_ma": "buffers_ma", "loads_ma": "loads_ma", "detector_ma": "detector_ma"}
    return {name: sum(p[key] for p in fitted) / len(fitted) for name, key in names.items()}


def check_model_started(points):
    """Fail when a model run from time zero did not reach its amplitude before the window."""
    for point in points:
        try:
            check_settled(point)
        except MeasureError as error:
            raise MeasureError(f"the model did not start with EN high from time zero: {error}") from None


def edge_t90(points):
    edge = [p for p in points if p.get("edge") == 1]
    if len(edge) != 1:
        raise MeasureError(f"{len(edge)} EN-edge runs of the model, where one was expected")
    try:
        check_settled(edge[0])
    except MeasureError as error:
        raise MeasureError(f"the model did not start from an EN edge: {error}") from None
    return edge[0]["t90_ns"]


def model_card(params):
    names = ("l", "r", "gain", "c0", "clsb", "cvar", "vmid", "vknee", "ilim0", "ilim15", "idd",
             "ilimlp0", "ilimlp15", "iddlp", "isleep", "vcm")
    values = " ".join(f"{name}={params[name]:.8g}" for name in names if name in params)
    return f"* model parameters fitted by tools/model_bench.py\n.model vcomodel vco {values}\n"


def spiceinit(folder):
    kit = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                        "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not kit:
        raise MeasureError("no compiled device models under $PDK_ROOT/ihp-sg13g2")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} not found; make all compiles the model")
    lines = [f"osdi {path}" for path in kit] + [f"osdi {OSDI}", "set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, deck, log_name):
    print(f"model_bench: running {deck}", file=sys.stderr, flush=True)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=SIM_TIMEOUT_S)
    text = (folder / log_name).read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck}")
    for line in text.splitlines():
        if line.lower().startswith(("error", "fatal")):
            raise MeasureError(f"{deck}: {line}")
    return text


def check_deck_order(decks):
    """Fail where a deck could define a listed cell ahead of the sign-off's netlist.

    ngspice keeps the first definition of a subcircuit and ignores a later one, so every deck
    that simulates transistors must include cells.spice before any file of its own, and no
    file of the bench may define a subcircuit. decks maps a file name to its text.
    """
    for name, text in decks.items():
        includes = [line.split()[1].strip('"') for line in text.splitlines()
                    if line.lower().startswith(".include") and len(line.split()) > 1]
        if any(line.lower().lstrip().startswith(".subckt") for line in text.splitlines()):
            raise MeasureError(f"{name} defines a subcircuit, which could shadow a listed cell")
        if "cells.spice" in includes:
            early = [path for path in includes[:includes.index("cells.spice")] if path != "header.spice"]
            if early:
                raise MeasureError(f"{name} includes {early[0]} before the sign-off's netlist")


def setup(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and vdd):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise MeasureError(f"{path} not found")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(pathlib.Path(header).read_text())
    (folder / "cells.spice").write_text(pathlib.Path(netlist).read_text())
    (folder / "model_header.spice").write_text(f".param vdd={float(vdd):g}\n")
    decks = {source.name: source.read_text() for source in DECKS.iterdir()}
    check_deck_order(decks)
    for name, text in decks.items():
        (folder / name).write_text(text)
    spiceinit(folder)
    return float(vdd)


def fit_model(folder, vdd):
    """Transistor runs, fit of the tank, the varactor knee, low current and sleep, and one calibration pass."""
    transistor = read_points(run_deck(folder, "transistor.sp", "transistor.log"), "transistor_point")
    for point in transistor:
        check_settled(point)
    params = fit(transistor)
    params.update(fit_low_current(transistor))
    between = read_points(run_deck(folder, "shape.sp", "shape.log"), "shape_point")
    for point in between:
        check_settled(point)
    params.update(fit_shape(transistor, between, vdd))
    params["isleep"] = sleep_current(read_points(run_deck(folder, "sleep.sp", "sleep.log"), "sleep_point"))

    # Calibrate once on the model
    (folder / "model_params.spice").write_text(model_card(params))
    first = read_points(run_deck(folder, "model.sp", "model_first.log"), "model_point")
    return calibrate(params, transistor, [p for p in first if p.get("edge") == 0]), transistor


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "run")
    try:
        vdd = setup(folder)
        params, transistor = fit_model(folder, vdd)

        # Run the calibrated model for the record
        (folder / "model_params.spice").write_text(model_card(params))
        model = read_points(run_deck(folder, "model.sp", "model.log"), "model_point")
        zero = [p for p in model if p.get("edge") == 0]
        check_model_started(zero)
        t90 = edge_t90(model)
        figures = agreement(transistor, zero)
        figures["fit_error_pct"] = agreement(transistor, zero, FIT_POINTS)["freq_error_pct"]
        low = agreement(transistor, zero, LOW_POINTS, lp=1)
        figures.update({f"lp_{name}": value for name, value in low.items()})
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"model_bench: {name} {value:.6g}", file=sys.stderr)
    figures["edge_t90_ns"] = t90
    figures.update(block_currents(transistor))
    figures["c0_pf"] = params["c0"] * 1e12
    figures["clsb_ff"] = params["clsb"] * 1e15
    figures["cvar_ff"] = params["cvar"] * 1e15
    figures["vmid_v"] = params["vmid"]
    figures["vknee_v"] = params["vknee"]
    figures["ilimlp0_ma"] = params["ilimlp0"] * 1e3
    figures["ilimlp15_ma"] = params["ilimlp15"] * 1e3
    figures["iddlp_ma"] = params["iddlp"] * 1e3
    figures["isleep_ua"] = params["isleep"] * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
