#!/usr/bin/env python3
"""Oscillator bench figures."""
import math
import os
import pathlib
import sys

BOLTZMANN = 1.380649e-23
CODES = 16
SETTLED_SHARE = 0.9
STARTED_VPP = 0.1
OFFSET_HZ = 1e6
KVCO_STEPS = 8
KNEES = ("low", "high")
PEAK_MATCH_V = 1e-3
MIN_SHIFT_V = 1e-3
MIN_BIAS_V = 0.1
ASLEEP_VPP = 1e-3
SLEEP_DELAY_NS = 1000
LP_EDGES_NS = (20.0, 50.0)
LP_RECOVERY_NS = 20.0


class MeasureError(Exception):
    pass


def read_points(text, tag):
    """Collect the 'TAG key value key value ...' lines a deck echoed."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) % 2 != 1:
            raise MeasureError(f"line {number}: odd key/value count in {line!r}")
        point = {}
        for key, value in zip(words[1::2], words[2::2]):
            if key == "code":
                if len(value) != 4 or set(value) - {"0", "1"}:
                    raise MeasureError(f"line {number}: code {value!r} is not four bits")
                point[key] = int(value, 2)
                continue
            try:
                point[key] = float(value)
            except ValueError:
                raise MeasureError(f"line {number}: {key} {value!r} is not a number") from None
            if not math.isfinite(point[key]):
                raise MeasureError(f"line {number}: {key} is {value}")
        points.append(point)
    if not points:
        raise MeasureError(f"no '{tag}' lines found")
    return points


def check_settled(point, share=SETTLED_SHARE):
    """Fail a run whose amplitude was still growing or dying into its window."""
    pre, win = point["pre_vpp"], point["win_vpp"]
    if win <= 0 or pre < share * win or win < share * pre:
        raise MeasureError(
            f"not settled before the window: {pre:.4g} Vpp before, {win:.4g} Vpp in it ({point})")


def check_noise(point, low=0.9, high=1.1):
    """Fail a run from EN whose noise drive current was missing or off its sized level."""
    rms = point.get("noise_rms")
    if rms is None or not low <= rms <= high:
        raise MeasureError(f"noise source rms {rms} is outside {low} to {high} of its sized level")


def check_started(point, floor=STARTED_VPP, key="win_vpp"):
    """Fail a run from EN whose core never left its noise floor."""
    if not point[key] >= floor:
        raise MeasureError(f"setting {point.get('setting', 0):g}: no oscillation, "
                           f"{point[key]:.4g} Vpp in the window against {floor} Vpp")


def tuning_table(points, codes=range(CODES)):
    """Map (code, tune) to frequency in GHz, with every run settled and present."""
    table = {}
    for point in points:
        check_settled(point)
        key = (int(point["code"]), int(point["tune"]))
        if key in table:
            raise MeasureError(f"code {key[0]} tune {key[1]} measured twice")
        table[key] = point["f_ghz"]
    for code in codes:
        for tune in (0, 1):
            if (code, tune) not in table:
                raise MeasureError(f"code {code} tune {tune} missing")
    for code in codes:
        if table[(code, 1)] <= table[(code, 0)]:
            raise MeasureError(f"code {code}: frequency does not rise with VTUNE")
    return table


def overlap_steps(table, code):
    """Overlap of code and code+1 as a share of the larger step between them.

    Code 0 is the highest band, so code+1 sits lower and must reach up past
    the bottom of code with VTUNE high.
    """
    upper, lower = code, code + 1
    step = max(table[(upper, 0)] - table[(lower, 0)], table[(upper, 1)] - table[(lower, 1)])
    if step <= 0:
        raise MeasureError(f"codes {upper} and {lower} are not in order")
    overlap = table[(lower, 1)] - table[(upper, 0)]
    return overlap / step


def band_figures(points):
    table = tuning_table(points)
    freqs = table.values()
    return {
        "f_low_ghz": min(freqs),
        "f_high_ghz": max(freqs),
        "overlap_min_steps": min(overlap_steps(table, code) for code in range(CODES - 1)),
    }


def carry_figures(points):
    table = tuning_table(points, codes=(7, 8))
    return {"overlap_steps": overlap_steps(table, 7)}


def check_both_ends(points, bench):
    """A bench at both tuning extremes must print settings 0 and 1, once each."""
    settings = sorted(int(point["setting"]) for point in points)
    if settings != [0, 1]:
        raise MeasureError(f"{bench} needs settings 0 and 1, got {settings}")


def sustained_vpp(point, share=SETTLED_SHARE):
    """Window amplitude, or 0 for an oscillation that dies into its window."""
    if point["win_vpp"] < share * point["pre_vpp"]:
        print(f"vcomeas: setting {point['setting']:g} decays from {point['pre_vpp']:.4g} "
              f"to {point['win_vpp']:.4g} Vpp, taken as 0 Vpp", file=sys.stderr)
        return 0.0
    check_settled(point, share)
    return point["win_vpp"]


def swing_figures(points):
    check_both_ends(points, "swing")
    amplitudes = [sustained_vpp(point) for point in points]
    return {
        "vpp_min": min(amplitudes),
        "tail_vds_min_v": min(point["tail_vds"] for point in points),
    }


def startup_figures(points):
    check_both_ends(points, "startup")
    for point in points:
        check_noise(point)
        check_started(point)
        if not 0 < point["t90_ns"] < point["window_ns"]:
            raise MeasureError(
                f"setting {point['setting']:g}: 90% reached at {point['t90_ns']:.4g} ns, "
                f"not before the window at {point['window_ns']:.4g} ns")
    return {
        "t90_ns": max(point["t90_ns"] for point in points),
        "tail90_ns": max(point["tail90_ns"] for point in points),
    }


def top_figures(points):
    check_both_ends(points, "top")
    for point in points:
        check_noise(point)
        check_started(point)
        check_settled(point)
    worst = max(points, key=lambda point: abs(point["div_ratio"] - 16))
    return {
        "div_ratio": worst["div_ratio"],
        "idd_ma": max(point["idd_ma"] for point in points),
    }


def count_figures(points):
    if len(points) != 1:
        raise MeasureError(f"count needs one run, got {len(points)}")
    point = points[0]
    check_noise(point)
    return {
        "count": point["count"],
        "f_ghz": point["f_ghz"],
        "error_counts": point["error_counts"],
    }


def noise_factor(noise_a2_per_hz, rp_ohm, temp_c):
    """Total differential noise current over the inductor's own thermal noise."""
    if noise_a2_per_hz <= 0 or rp_ohm <= 0:
        raise MeasureError("noise density and tank resistance must be positive")
    tank = 4 * BOLTZMANN * (temp_c + 273.15) / rp_ohm
    return noise_a2_per_hz / tank


def leeson_dbc(f0_hz, offset_hz, qd, factor, vpp_diff, rp_ohm, temp_c):
    """Leeson's phase noise, white region, in dBc/Hz."""
    if min(f0_hz, offset_hz, qd, factor, vpp_diff, rp_ohm) <= 0:
        raise MeasureError("Leeson inputs must be positive")
    power = (vpp_diff / 2) ** 2 / (2 * rp_ohm)
    kt = BOLTZMANN * (temp_c + 273.15)
    return 10 * math.log10(2 * factor * kt / power * (f0_hz / (2 * qd * offset_hz)) ** 2)


def leeson_point(point, model, temp_c, offset_hz):
    """Leeson estimate of one settled run, with the tank's Qd and Rp at its frequency."""
    import tank

    check_settled(point)
    frequency = point["f_hz"]
    qd = tank.differential_q(model, frequency)
    rp = tank.parallel_rlc(model, frequency)["r"]
    factor = noise_factor(point["density_a2hz"], rp, temp_c)
    return {"pn": leeson_dbc(frequency, offset_hz, qd, factor, point["win_vpp"], rp, temp_c),
            "factor": factor, "loop_gain": point["loop_gain"], "vpp": point["win_vpp"], "qd": qd}


def band_end_figures(points, model, temp_c, offset_hz=OFFSET_HZ):
    """Leeson estimate at each band end from the core's .noise, worse end kept."""
    check_both_ends(points, "pnoise")
    ends = [leeson_point(point, model, temp_c, offset_hz) for point in points]
    worst = max(ends, key=lambda end: end["pn"])
    return {
        "pn_1mhz_dbc": worst["pn"],
        "noise_factor": worst["factor"],
        "loop_gain": worst["loop_gain"],
        "swing_vpp": worst["vpp"],
        "tank_qd": worst["qd"],
        "loop_gain_min": min(end["loop_gain"] for end in ends),
    }


def fm_dbc(kvco_hz_per_v, noise_v2_per_hz, offset_hz=OFFSET_HZ):
    """Sideband of a tuning-voltage noise density through KVCO, in dBc/Hz."""
    return fm_sections_dbc([(kvco_hz_per_v, noise_v2_per_hz)], offset_hz)


def fm_sections_dbc(sections, offset_hz=OFFSET_HZ):
    """Sideband of independent noise densities, each through its own share of KVCO, in dBc/Hz."""
    total = 0.0
    for kvco_hz_per_v, noise_v2_per_hz in sections:
        if not (kvco_hz_per_v >= 0 and noise_v2_per_hz > 0 and offset_hz > 0):
            raise MeasureError(f"FM term needs a KVCO share of at least 0 ({kvco_hz_per_v}), a positive "
                               f"noise ({noise_v2_per_hz}) and a positive offset ({offset_hz})")
        total += kvco_hz_per_v ** 2 * noise_v2_per_hz
    if not total > 0:
        raise MeasureError("FM term needs a positive KVCO in at least one section")
    return 10 * math.log10(total / (2 * offset_hz ** 2))


def one_per_section(points, what):
    """Points keyed by their varactor section, each section once."""
    keyed = {}
    for point in points:
        key = int(point["section"])
        if key in keyed:
            raise MeasureError(f"section {key} has two {what}")
        keyed[key] = dict(point)
    return keyed


def section_shares(peak, sections, shifts):
    """Each varactor section's gate noise and its share of KVCO, from a run with its bias lifted."""
    by_section = one_per_section(sections, "noise points")
    for point in shifts:
        check_settled(point)
        if abs(point["vtune_v"] - peak["vtune_v"]) > PEAK_MATCH_V:
            raise MeasureError(f"section {point['section']:g}: shifted run at {point['vtune_v']:.4g} V, "
                               f"away from its noise run at {peak['vtune_v']:.4g} V")
    shifted = one_per_section(shifts, "shifted runs")
    if not by_section or sorted(by_section) != sorted(shifted):
        raise MeasureError(f"noise points for sections {sorted(by_section)}, shifted runs for {sorted(shifted)}")
    for key, section in by_section.items():
        if not (section["bias_v"] >= MIN_BIAS_V and section["bias_v2hz"] > 0):
            raise MeasureError(f"section {key}: bias {section['bias_v']:.4g} V with noise "
                               f"{section['bias_v2hz']:.4g} V2/Hz, so the deck read an unbiased node")
        lift = shifted[key]["bias_v"] - section["bias_v"]
        if not lift >= MIN_SHIFT_V:
            raise MeasureError(f"section {key}: the bias moved {lift * 1e3:.3g} mV, "
                               f"where at least {MIN_SHIFT_V * 1e3:g} mV up is needed")
        section["kvco"] = abs(peak["f_hz"] - shifted[key]["f_hz"]) / lift
    return [by_section[key] for key in sorted(by_section)]


def by_knee(points, what):
    """Points grouped by their knee, 0 below VDD/2 and 1 above."""
    grouped = {knee: [] for knee in range(len(KNEES))}
    for point in points:
        knee = point.get("knee")
        if knee not in grouped:
            raise MeasureError(f"{what} at knee {knee}, where 0 (low) or 1 (high) is needed")
        grouped[int(knee)].append(point)
    return grouped


def knee_total(knee, peaks, steepest, sections, shifts, model, temp_c, offset_hz):
    """Leeson estimate and FM term at one knee, from its noise run and its shifted runs."""
    name = KNEES[knee]
    if len(peaks) != 1:
        raise MeasureError(f"{len(peaks)} runs at the {name} knee, where one was expected")
    peak = peaks[0]
    if abs(peak["vtune_v"] - steepest["vtune"]) > PEAK_MATCH_V:
        raise MeasureError(f"the deck's {name} knee at {peak['vtune_v']:.4g} V is not the steepest step "
                           f"of its half, centred at {steepest['vtune']:.4g} V")
    leeson = leeson_point(peak, model, temp_c, offset_hz)
    shares = section_shares(peak, sections, shifts)
    fm = fm_sections_dbc([(section["kvco"], section["gate_v2hz"]) for section in shares], offset_hz)
    return {"name": name, "vtune": peak["vtune_v"], "kvco": steepest["peak"], "leeson": leeson["pn"],
            "fm": fm, "total": sum_dbc(leeson["pn"], fm), "sections": shares}


def sum_dbc(*terms):
    """Sum of uncorrelated sidebands given in dBc/Hz."""
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def kvco_curve(points, steps=KVCO_STEPS):
    """Steepest step, mean slope and their ratio from the VTUNE steps of one code."""
    by_step = {}
    for point in points:
        check_settled(point)
        step = point["step"]
        if step != int(step) or step in by_step:
            raise MeasureError(f"step {step:g} is not a whole step or was measured twice")
        by_step[int(step)] = point
    if sorted(by_step) != list(range(steps + 1)):
        raise MeasureError(f"steps {sorted(by_step)} measured, where 0 to {steps} are needed")
    curve = [by_step[step] for step in range(steps + 1)]
    slopes = []
    for low, high in zip(curve, curve[1:]):
        span = high["vtune_v"] - low["vtune_v"]
        if not span > 0:
            raise MeasureError(f"VTUNE does not rise from step {low['step']:g} to {high['step']:g}")
        slopes.append(((high["f_hz"] - low["f_hz"]) / span, 0.5 * (low["vtune_v"] + high["vtune_v"])))
    mean = (curve[-1]["f_hz"] - curve[0]["f_hz"]) / (curve[-1]["vtune_v"] - curve[0]["vtune_v"])
    if not mean > 0:
        raise MeasureError(f"frequency does not rise with VTUNE (mean KVCO {mean / 1e6:.4g} MHz/V)")

    # split the steps at the middle of the sweep
    middle = 0.5 * (curve[0]["vtune_v"] + curve[-1]["vtune_v"])
    halves = ([slope for slope in slopes if slope[1] < middle], [slope for slope in slopes if slope[1] > middle])
    if not all(halves) or sum(map(len, halves)) != len(slopes):
        raise MeasureError(f"the steps do not fall on either side of {middle:.4g} V, one knee each side")

    # take the first of equal slopes, as the deck does
    knees = [max(half, key=lambda slope: slope[0]) for half in halves]
    peak, where = max(knees, key=lambda slope: slope[0])
    return {"peak": peak, "mean": mean, "ratio": peak / mean, "vtune": where,
            "knees": [{"peak": slope, "vtune": centre} for slope, centre in knees]}


def pushing(points, count=3):
    """Supply pushing at each held VTUNE from runs either side of VDD, in Hz/V; the largest magnitude."""
    groups = {}
    for point in points:
        check_settled(point)
        groups.setdefault(round(point["vtune_v"], 6), []).append(point)
    if len(groups) != count:
        raise MeasureError(f"pushing measured at {len(groups)} VTUNE values, where {count} are needed")
    slopes = {}
    for vtune, pair in groups.items():
        if len(pair) != 2 or pair[0]["vdd_v"] == pair[1]["vdd_v"]:
            raise MeasureError(f"VTUNE {vtune} V needs two runs at different supplies, got {len(pair)}")
        low, high = sorted(pair, key=lambda point: point["vdd_v"])
        slopes[vtune] = (high["f_hz"] - low["f_hz"]) / (high["vdd_v"] - low["vdd_v"])
    worst = max(slopes, key=lambda vtune: abs(slopes[vtune]))
    return {"worst": abs(slopes[worst]), "vtune": worst, "slopes": slopes}


def tuning_figures(text, model, temp_c, offset_hz=OFFSET_HZ):
    """Band-end Leeson figures, then KVCO, pushing and the total at the worse varactor knee of code 0."""
    figures = band_end_figures(read_points(text, "pnoise_point"), model, temp_c, offset_hz)
    curve = kvco_curve(read_points(text, "kvco_point"))

    # take the total at each knee and keep the worse
    peaks = by_knee(read_points(text, "peak_point"), "a noise run")
    sections = by_knee(read_points(text, "section_point"), "a section noise point")
    shifts = by_knee(read_points(text, "shift_point"), "a shifted run")
    knees = [knee_total(knee, peaks[knee], curve["knees"][knee], sections[knee], shifts[knee],
                        model, temp_c, offset_hz) for knee in range(len(KNEES))]
    worst = max(knees, key=lambda knee: knee["total"])
    every_section = [section for knee in knees for section in knee["sections"]]

    # check pushing's middle point against the steepest step
    pushed = pushing(read_points(text, "push_point"))
    held = sorted(pushed["slopes"])
    if abs(held[1] - curve["vtune"]) > PEAK_MATCH_V:
        raise MeasureError(f"pushing was not measured at the KVCO peak, {curve['vtune']:.4g} V")

    figures.update({
        "pn_total_1mhz_dbc": worst["total"],
        "pn_total_vtune_v": worst["vtune"],
        "pn_peak_leeson_dbc": worst["leeson"],
        "fm_1mhz_dbc": worst["fm"],
        "gate_noise_nv": max(math.sqrt(section["gate_v2hz"]) for section in every_section) * 1e9,
        "bias_noise_nv": max(math.sqrt(section["bias_v2hz"]) for section in every_section) * 1e9,
        "kvco_peak_mhz_per_v": curve["peak"] / 1e6,
        "kvco_mean_mhz_per_v": curve["mean"] / 1e6,
        "kvco_peak_ratio": curve["ratio"],
        "kvco_peak_vtune_v": curve["vtune"],
        "pushing_mhz_per_v": pushed["worst"] / 1e6,
        "pushing_low_mhz_per_v": pushed["slopes"][held[0]] / 1e6,
        "pushing_peak_mhz_per_v": pushed["slopes"][held[1]] / 1e6,
        "pushing_high_mhz_per_v": pushed["slopes"][held[2]] / 1e6,
    })
    for knee in knees:
        name = knee["name"]
        figures[f"pn_total_{name}_knee_dbc"] = knee["total"]
        figures[f"pn_leeson_{name}_knee_dbc"] = knee["leeson"]
        figures[f"fm_{name}_knee_dbc"] = knee["fm"]
        figures[f"kvco_{name}_knee_mhz_per_v"] = knee["kvco"] / 1e6
        figures[f"{name}_knee_vtune_v"] = knee["vtune"]
    for number, section in enumerate(worst["sections"], 1):
        figures[f"kvco_section{number}_mhz_per_v"] = section["kvco"] / 1e6
        figures[f"gate_noise_section{number}_nv"] = math.sqrt(section["gate_v2hz"]) * 1e9
        figures[f"bias_noise_section{number}_nv"] = math.sqrt(section["bias_v2hz"]) * 1e9
    return figures


def settle_figures(points):
    """Frequency 120 to 140 ns after EN against 180 to 200 ns, in percent of the later one."""
    if len(points) != 1:
        raise MeasureError(f"settle needs one run, got {len(points)}")
    point = points[0]
    check_noise(point)
    check_started(point, key="late_vpp")
    check_settled({"pre_vpp": point["early_vpp"], "win_vpp": point["late_vpp"]})
    for window in ("early", "late"):
        if not point[f"{window}_from_ns"] < point[f"{window}_to_ns"] <= point[f"{window}_end_ns"]:
            raise MeasureError(f"the {window} cycles run from {point[window + '_from_ns']:.4g} to "
                               f"{point[window + '_to_ns']:.4g} ns, outside their window")
    shift = 100 * (point["early_hz"] - point["late_hz"]) / point["late_hz"]
    return {"settle_error_pct": abs(shift), "settle_shift_pct": shift, "f_late_ghz": point["late_hz"] / 1e9}


def check_asleep(point, asleep_vpp=ASLEEP_VPP):
    """Fail a sleep window that starts too soon after EN fell, or a tank that still swings in it."""
    if not point["window_from_ns"] - point["edge_ns"] >= SLEEP_DELAY_NS:
        raise MeasureError(f"the window starts {point['window_from_ns'] - point['edge_ns']:.4g} ns "
                           f"after EN fell, where {SLEEP_DELAY_NS} ns is the least")
    if not point["win_vpp"] < asleep_vpp:
        raise MeasureError(f"the tank still swings {point['win_vpp']:.4g} Vpp asleep, "
                           f"against {asleep_vpp} Vpp")


def sleep_figures(points, asleep_vpp=ASLEEP_VPP):
    """VDD current less the reference pin's current, from a window at least 1 us after EN fell."""
    if len(points) != 1:
        raise MeasureError(f"sleep needs one run, got {len(points)}")
    point = points[0]
    check_started(point, key="pre_vpp")
    if not 0 < point["div_rise_ns"] < point["edge_ns"]:
        raise MeasureError(f"DIV first rose at {point['div_rise_ns']:.4g} ns, not before EN fell "
                           f"at {point['edge_ns']:.4g} ns, so the prescaler never ran")
    check_asleep(point, asleep_vpp)
    return {
        "sleep_ua": point["idd_ua"] - point["iref_ua"],
        "div_max_v": point["div_max_v"],
    }


def lp_figures(text, edges=LP_EDGES_NS):
    """Smallest swing over each nanosecond across the LP edges, with each mode settled."""
    points = read_points(text, "lp_point")
    if len(points) != 1:
        raise MeasureError(f"lp needs one run, got {len(points)}")
    point = points[0]
    check_settled({"pre_vpp": point["pre_vpp"], "win_vpp": point["normal_vpp"]})
    check_settled({"pre_vpp": point["low_pre_vpp"], "win_vpp": point["low_vpp"]})
    check_settled({"pre_vpp": point["after_pre_vpp"], "win_vpp": point["after_vpp"]})
    for key, expected in zip(("rise_ns", "fall_ns"), edges):
        if not abs(point[key] - expected) < 1:
            raise MeasureError(f"LP {key[:4]} at {point[key]:.4g} ns, where {expected} ns was set")
    envelope = read_points(text, "lp_envelope")
    times = sorted(p["t_ns"] for p in envelope)
    if not (times and times[0] < edges[0] and times[-1] + 1 > edges[1] + LP_RECOVERY_NS):
        raise MeasureError(f"the swing envelope from {times[0] if times else None} to "
                           f"{times[-1] if times else None} ns does not span both LP edges")
    return {
        "lp_swing_min_vpp": min(p["vpp"] for p in envelope),
        "lp_swing_vpp": point["low_vpp"],
        "normal_swing_vpp": point["normal_vpp"],
    }


def run_log():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 2:
        path = pathlib.Path(sys.argv[2])
    elif folder:
        path = pathlib.Path(folder) / "run.log"
    else:
        raise MeasureError("no run log: give a path or set SIGNOFF_DIR")
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    return path.read_text(errors="replace")


def pnoise_with_tank(text):
    """pnoise figures with the product inductor at the run's temperature."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    import tank

    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the noise temperature is unknown")
    try:
        model = tank.load_model(pathlib.Path(__file__).resolve().parents[1] / "tank" / "inductor.toml")
    except tank.TankError as error:
        raise MeasureError(str(error)) from None
    return tuning_figures(text, model, float(temp))


def from_points(tag, figures):
    return lambda text: figures(read_points(text, tag))


def main():
    benches = {
        "band": from_points("band_point", band_figures),
        "carry": from_points("carry_point", carry_figures),
        "swing": from_points("swing_point", swing_figures),
        "startup": from_points("startup_point", startup_figures),
        "pnoise": pnoise_with_tank,
        "top": from_points("top_point", top_figures),
        "count": from_points("count_point", count_figures),
        "settle": from_points("settle_point", settle_figures),
        "sleep": from_points("sleep_point", sleep_figures),
        "lp": lp_figures,
    }
    if len(sys.argv) < 2 or sys.argv[1] not in benches:
        print(f"usage: vcomeas.py {{{'|'.join(benches)}}} [run.log]", file=sys.stderr)
        return 2
    try:
        results = benches[sys.argv[1]](run_log())
    except MeasureError as error:
        print(f"vcomeas: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
