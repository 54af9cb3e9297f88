#!/usr/bin/env python3
"""VCO tuning curve on the model."""
import csv
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench as mb  # noqa: E402
from vcomeas import MeasureError, check_settled, read_points  # noqa: E402

STEP_V = 0.05
CODES = 16


def tuning_points(points, vdd):
    """Sweep points with their VTUNE in volts, dropping the repeats held at VDD."""
    table, seen = [], set()
    for point in sorted(points, key=lambda p: (p["bank"], p["step"])):
        volts = round(min(STEP_V * point["step"], vdd), 6)
        key = (int(point["bank"]), volts)
        if key in seen:
            continue
        seen.add(key)
        try:
            check_settled(point)
            status = "ok"
        except MeasureError as error:
            status = f"not settled: {error}"
        table.append({"code": key[0], "vtune": volts, "f_ghz": point["f_ghz"], "win_vpp": point["win_vpp"],
                      "status": status})
    for code in range(CODES):
        if not any(row["code"] == code and row["vtune"] == round(vdd, 6) for row in table):
            raise MeasureError(f"code {code} has no point at VTUNE = VDD")
    return table


def sweep_figures(table):
    """KVCO and bank steps over every code and tuning step that settled."""
    good = {(row["code"], row["vtune"]): row["f_ghz"] for row in table if row["status"] == "ok"}
    slopes, steps = [], []
    for code in range(CODES):
        volts = sorted(v for c, v in good if c == code)
        for low, high in zip(volts, volts[1:]):
            slopes.append((good[code, high] - good[code, low]) * 1e3 / (high - low))
        if code + 1 < CODES:
            for v in volts:
                if (code + 1, v) in good:
                    steps.append((good[code, v] - good[code + 1, v]) * 1e3)
    if not slopes or not steps:
        raise MeasureError("too few settled points for KVCO and bank steps")
    return {
        "kvco_min_mhz_per_v": min(slopes),
        "kvco_max_mhz_per_v": max(slopes),
        "step_min_mhz": min(steps),
        "step_max_mhz": max(steps),
        "f_min_ghz": min(good.values()),
        "f_max_ghz": max(good.values()),
        "failed_points": float(sum(row["status"] != "ok" for row in table)),
    }


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["code", "vtune", "f_ghz", "win_vpp", "status"])
        writer.writeheader()
        writer.writerows(table)


def read_card(path):
    """Parameters of a model card that tools/model_bench.py wrote."""
    if not path.is_file():
        raise MeasureError(f"{path} not found; run the sign-off first or unset SWEEP_CARDS")
    for line in path.read_text().splitlines():
        if line.startswith(".model vcomodel vco "):
            params = {}
            for word in line.split()[3:]:
                name, _, value = word.partition("=")
                try:
                    params[name] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: {word!r} is not a parameter") from None
            if not {"vmid", "vknee", "c0"} <= set(params):
                raise MeasureError(f"{path}: the card has no knee or C0")
            return params
    raise MeasureError(f"{path}: no vcomodel card")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or mb.ROOT / "build" / "sweep" / "run")
    cards = os.environ.get("SWEEP_CARDS")
    try:
        vdd = mb.setup(folder)

        # Take the card that the sign-off's model bench fitted at this corner, or fit one here
        if cards:
            params = read_card(pathlib.Path(cards) / "model" / os.environ.get("SIGNOFF_CORNER", "") /
                               "model_params.spice")
        else:
            params, _ = mb.fit_model(folder, vdd)
        (folder / "model_params.spice").write_text(mb.model_card(params))
        table = tuning_points(read_points(mb.run_deck(folder, "sweep.sp", "sweep.log"), "sweep_point"), vdd)
        write_table(table, folder / "tuning.csv")
        figures = sweep_figures(table)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"model_sweep: {name} {value:.6g}", file=sys.stderr)
    figures["vmid_v"] = params["vmid"]
    figures["vknee_v"] = params["vknee"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["failed_points"]:
        print(f"model_sweep: {figures['failed_points']:g} points did not settle; see tuning.csv", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
