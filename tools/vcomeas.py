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


def check_started(point, floor=STARTED_VPP):
    """Fail a run from EN whose core never left its noise floor."""
    if not point["win_vpp"] >= floor:
        raise MeasureError(f"setting {point['setting']:g}: no oscillation, "
                           f"{point['win_vpp']:.4g} Vpp in the window against {floor} Vpp")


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


def pnoise_figures(points, model, temp_c, offset_hz=1e6):
    """Leeson estimate at each band end from the core's .noise, worse end kept."""
    import tank

    check_both_ends(points, "pnoise")
    ends = []
    for point in points:
        check_settled(point)
        frequency = point["f_hz"]
        qd = tank.differential_q(model, frequency)
        rp = tank.parallel_rlc(model, frequency)["r"]
        factor = noise_factor(point["density_a2hz"], rp, temp_c)
        ends.append({
            "pn": leeson_dbc(frequency, offset_hz, qd, factor, point["win_vpp"], rp, temp_c),
            "factor": factor, "loop_gain": point["loop_gain"], "vpp": point["win_vpp"], "qd": qd})
    worst = max(ends, key=lambda end: end["pn"])
    return {
        "pn_1mhz_dbc": worst["pn"],
        "noise_factor": worst["factor"],
        "loop_gain": worst["loop_gain"],
        "swing_vpp": worst["vpp"],
        "tank_qd": worst["qd"],
        "loop_gain_min": min(end["loop_gain"] for end in ends),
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


def pnoise_with_tank(points):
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
    return pnoise_figures(points, model, float(temp))


def main():
    benches = {
        "band": ("band_point", band_figures),
        "carry": ("carry_point", carry_figures),
        "swing": ("swing_point", swing_figures),
        "startup": ("startup_point", startup_figures),
        "pnoise": ("pnoise_point", pnoise_with_tank),
        "top": ("top_point", top_figures),
        "count": ("count_point", count_figures),
    }
    if len(sys.argv) < 2 or sys.argv[1] not in benches:
        print(f"usage: vcomeas.py {{{'|'.join(benches)}}} [run.log]", file=sys.stderr)
        return 2
    tag, figures = benches[sys.argv[1]]
    try:
        results = figures(read_points(run_log(), tag))
    except MeasureError as error:
        print(f"vcomeas: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
