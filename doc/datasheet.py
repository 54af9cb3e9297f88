#!/usr/bin/env python3
"""Datasheet tables and plots."""
import argparse
import csv
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from model_bench import point_at  # noqa: E402
from vcomeas import MeasureError, leeson_dbc, noise_factor, read_points  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
BAND = (2.36, 2.52)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# Netlist behind each bench's figures
SOURCES = {
    "band": "extracted core and periphery",
    "startup": "extracted core and periphery",
    "swing": "extracted core and periphery",
    "carry": "extracted core and periphery",
    "pnoise": "extracted core and periphery (.noise estimate)",
    "top": "extracted core and periphery, schematic top level",
    "count": "extracted core and periphery, counter RTL",
    "detector": "extracted detector",
    "buffer": "extracted buffer, extracted prescaler",
    "prescaler": "extracted buffers and prescaler",
    "model": "model against the extracted core and periphery",
    "settle": "extracted core and periphery",
    "sleep": "extracted core and periphery, schematic top level",
    "lp": "extracted core and periphery",
    "logic": "RTL in Icarus",
    "flow": "routed counter layout",
}
# Each drawn block's own configuration, the cells that it judges, and the netlist of its rows
BLOCKS = {
    "vco_core": (["vco_core"], "extracted core alone, schematic loads"),
    "vco_buffer": (["vco_buffer", "vco_load"], "extracted buffer, schematic prescaler"),
    "vco_detector": (["vco_detector"], "extracted detector"),
    "vco_prescaler": (["vco_prescaler"], "extracted prescaler, schematic buffer"),
}


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of a sign-off values.csv as {row: {where: value}}."""
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, 2):
            if record["value"] in ("", None):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path} line {number}: value {record['value']!r} is not a number") from None
            values.setdefault(record["row"], {})[record["where"]] = value
    return values


def read_figures(path):
    """The 'name = number' lines that a command bench printed."""
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line!r} is not a number") from None
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def worst(spec, values):
    """The value nearest to failing among several, by the row's bound."""
    if not values:
        raise DatasheetError(f"{spec['name']}: no values")
    return min(values, key=lambda value: margin(spec, value))


def margin(spec, value):
    """Distance from a value to the nearer bound, positive inside the limit."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise DatasheetError(f"{spec['name']}: no bound")
    return min(sides)


def corner_value(spec, found, corner):
    """A row's value at one corner, the worst sample where there are several."""
    picked = [value for where, value in found.items() if where.split()[0] == corner]
    return worst(spec, picked) if picked else None


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def number(value):
    return "no value" if value is None else f"{value:.6g}"


def table(headers, rows):
    """A list-table in reStructuredText."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def spec_table(configurations):
    """Every row of each configuration, given as (limits, values, netlist or None)."""
    rows = []
    for limits, values, netlist in configurations:
        for spec in limits["spec"]:
            rows.append(spec_row(spec, values.get(spec["name"], {}), netlist))
    return table(["Row", "Limit", "tt", "slow", "fast", "Margin", "Unit", "Netlist", "Status"], rows)


def spec_row(spec, found, netlist=None):
    """One row of the specification table from its values by corner."""
    bench = spec["figure"].split(".")[0]
    # Mismatch samples run at the typical corner only
    expected = spec.get("corners") or (["tt"] if "samples" in spec else CORNERS)
    by_corner = [corner_value(spec, found, corner) for corner in CORNERS]
    measured = [value for value in by_corner if value is not None]
    missing = [corner for corner, value in zip(CORNERS, by_corner) if corner in expected and value is None]
    if measured:
        low = margin(spec, worst(spec, measured))
        status = ("stretch, " if spec.get("stretch") else "") + ("met" if low >= 0 else "missed")
        margin_text = f"{low:.4g}"
    else:
        status, margin_text = "not measured", ""
    if missing and measured:
        status += f", not measured at {', '.join(missing)}"

    # Say which runs a value stands for
    where = ""
    samples = [w for w in found if "sample" in w]
    if samples:
        where = f" (worst of {len(samples)} mismatch samples)"
    supplies = sorted({w.split("vdd=")[1] for w in found if "vdd=" in w})
    if supplies:
        where = f" (at {', '.join(supplies)} V)"
    cells = [number(v) if corner in expected else "" for corner, v in zip(CORNERS, by_corner)]
    return [spec["name"] + where, limit_text(spec), *cells,
            margin_text, spec.get("unit", ""), netlist or SOURCES.get(bench, bench), status]


def figure_table(names, bench_dir, log="command.log"):
    """A bench's printed figures at each corner, as (key, label, unit) rows."""
    figures = {corner: read_figures(bench_dir / corner / log) for corner in CORNERS}
    rows = [[label, *[number(figures[c].get(key)) for c in CORNERS], unit] for key, label, unit in names]
    return table(["Figure", "tt", "slow", "fast", "Unit"], rows)


def model_table(spec_dir):
    names = [("freq_error_pct", "frequency error at codes 5 and 10 and code 0 at VDD/2", "%"),
             ("vpp_error_pct", "swing error at the same points", "%"),
             ("idd_error_pct", "core current error at the same points", "%"),
             ("fit_error_pct", "frequency error at the fit points", "%"),
             ("edge_t90_ns", "model start-up from an EN edge to 90%", "ns"),
             ("c0_pf", "C0", "pF"), ("clsb_ff", "Clsb", "fF"), ("cvar_ff", "Cvar", "fF"),
             ("vmid_v", "varactor knee centre, fitted", "V"), ("vknee_v", "varactor knee width, fitted", "V"),
             ("lp_freq_error_pct", "frequency error with LP high at codes 0 and 15, VTUNE = VDD/2", "%"),
             ("ilimlp0_ma", "limit current with LP high, code 0", "mA"),
             ("ilimlp15_ma", "limit current with LP high, code 15", "mA"),
             ("iddlp_ma", "core current with LP high, less IREF", "mA"),
             ("isleep_ua", "core current with EN low, less IREF", "uA")]
    return figure_table(names, spec_dir / "model")


def tuning_network_table(spec_dir):
    """KVCO, pushing, settling and the noise at both varactor knees of code 0, from the benches' posts."""
    names = [("kvco_peak_mhz_per_v", "KVCO, steepest of eight steps", "MHz/V"),
             ("kvco_mean_mhz_per_v", "KVCO, mean over 0 to VDD", "MHz/V"),
             ("kvco_peak_ratio", "KVCO peak over mean", "ratio"),
             ("kvco_peak_vtune_v", "VTUNE at the KVCO peak", "V"),
             ("pushing_low_mhz_per_v", "supply pushing, VTUNE 0", "MHz/V"),
             ("pushing_peak_mhz_per_v", "supply pushing, KVCO peak", "MHz/V"),
             ("pushing_high_mhz_per_v", "supply pushing, VTUNE = VDD", "MHz/V"),
             ("pn_total_low_knee_dbc", "phase noise at 1 MHz, low knee, total, estimate from .noise", "dBc/Hz"),
             ("low_knee_vtune_v", "VTUNE at the low knee, steepest step below VDD/2", "V"),
             ("pn_total_high_knee_dbc", "phase noise at 1 MHz, high knee, total, estimate from .noise", "dBc/Hz"),
             ("high_knee_vtune_v", "VTUNE at the high knee, steepest step above VDD/2", "V"),
             ("pn_total_1mhz_dbc", "phase noise at 1 MHz, worse knee, total, estimate from .noise", "dBc/Hz"),
             ("pn_peak_leeson_dbc", "Leeson term there, estimate from .noise", "dBc/Hz"),
             ("fm_1mhz_dbc", "FM term of the varactor gates there, from .noise", "dBc/Hz"),
             ("kvco_section1_mhz_per_v", "section A's share of KVCO there", "MHz/V"),
             ("kvco_section2_mhz_per_v", "section B's share of KVCO there", "MHz/V"),
             ("gate_noise_section1_nv", "section A gate common-mode noise", "nV/rtHz"),
             ("gate_noise_section2_nv", "section B gate common-mode noise", "nV/rtHz"),
             ("bias_noise_section1_nv", "VBA noise", "nV/rtHz"),
             ("bias_noise_section2_nv", "VBB noise", "nV/rtHz")]
    settle = [("settle_error_pct", "frequency 120 to 140 ns after EN against 180 to 200 ns", "%")]
    return figure_table(names, spec_dir / "pnoise", "post.log") + "\n" + figure_table(
        settle, spec_dir / "settle", "post.log")


def sweep_table(sweep_dir):
    names = [("f_min_ghz", "lowest frequency", "GHz"), ("f_max_ghz", "highest frequency", "GHz"),
             ("kvco_min_mhz_per_v", "KVCO, least", "MHz/V"), ("kvco_max_mhz_per_v", "KVCO, greatest", "MHz/V"),
             ("step_min_mhz", "bank step, least", "MHz"), ("step_max_mhz", "bank step, greatest", "MHz"),
             ("vmid_v", "varactor knee centre", "V"), ("vknee_v", "varactor knee width", "V"),
             ("failed_points", "points that did not settle", "count")]
    return figure_table(names, sweep_dir)


def current_table(spec_dir):
    """Supply current of each block at the highest-frequency setting."""
    rows = {name: [] for name in ("core", "buffers", "detector", "prescaler", "total")}
    for corner in CORNERS:
        points = read_points((spec_dir / "model" / corner / "transistor.log").read_text(), "transistor_point")
        fit = point_at(points, 0, 1)
        top = [p for p in read_points((spec_dir / "top" / corner / "run.log").read_text(), "top_point")
               if p["setting"] == 0]
        if len(top) != 1:
            raise DatasheetError(f"{corner}: {len(top)} top runs at code 0, VTUNE = VDD, where one was expected")
        top = top[0]
        prescaler = top["idd_ma"] - fit["idd_ma"] - fit["buffers_ma"] - fit["detector_ma"] - fit["loads_ma"] / 2
        rows["core"].append(fit["idd_ma"])
        rows["buffers"].append(fit["buffers_ma"])
        rows["detector"].append(fit["detector_ma"])
        rows["prescaler"].append(prescaler)
        rows["total"].append(top["idd_ma"])
    labels = {"core": "core, with the 50 uA reference", "buffers": "two clock buffers",
              "detector": "detector, TM low", "prescaler": "prescaler and dummy load, by difference",
              "total": "whole circuit (top bench)"}
    return table(["Block", "tt (mA)", "slow (mA)", "fast (mA)"],
                 [[labels[name], *[f"{v:.3f}" for v in values]] for name, values in rows.items()])


def mode_figure(folder, key):
    """One figure of a run outside CI, or 'failed' where the run printed none."""
    try:
        return number(read_figures(folder / "post.log")[key])
    except (DatasheetError, KeyError):
        return "failed"


def modes_table(spec_dir, modes_dir):
    """Whole-circuit supply current in each mode at each corner."""
    def signoff_row(bench, key):
        return [number(read_figures(spec_dir / bench / c / "post.log")[key]) for c in CORNERS]

    def modes_row(step, setting):
        return [mode_figure(modes_dir / step / "spec" / "top" / f"{c}_{setting}", "idd_ma") for c in CORNERS]

    rows = [
        ["sleep (EN low), uA, less the 50 uA reference", *signoff_row("sleep", "sleep_ua"), "sleep bench, signoff"],
        ["normal, mA, with the reference", *signoff_row("top", "idd_ma"), "top bench, signoff"],
        ["low current (LP high), mA", *modes_row("low_current", "lp_1.0"), "top bench, make modes"],
        ["test (TM high), mA", *modes_row("test", "tm_1.0"), "top bench, make modes"],
    ]
    return table(["Mode, supply current", "tt", "slow", "fast", "Run"], rows)


def low_current_table(modes_dir):
    """Every low-current figure at every corner from make modes, failures printed as such."""
    spec = modes_dir / "low_current" / "spec"
    names = [("swing", "vpp_min", "swing, least of both tuning ends", "Vpp"),
             ("startup", "t90_ns", "start-up from EN to 90%", "ns"),
             ("pnoise", "pn_1mhz_dbc", "phase noise at 1 MHz, Leeson estimate from .noise, worse band end",
              "dBc/Hz"),
             ("pnoise", "pn_total_1mhz_dbc", "phase noise at 1 MHz with the FM term, worse knee of code 0, "
              "estimate from .noise", "dBc/Hz"),
             ("top", "idd_ma", "whole-circuit supply current", "mA")]
    rows = [[label, *[mode_figure(spec / bench / f"{c}_lp_1.0", key) for c in CORNERS], unit]
            for bench, key, label, unit in names]
    rows.append(["smallest swing across both LP edges",
                 *[mode_figure(modes_dir / "edges" / "spec" / "lp" / c, "lp_swing_min_vpp") for c in CORNERS],
                 "Vpp"])
    return table(["Figure", "tt", "slow", "fast", "Unit"], rows)


def area_table(signoff_dir, run):
    """Each drawn cell's area from the LVS of its own configuration."""
    rows = []
    for config, (cells, _) in BLOCKS.items():
        report = signoff_dir / config / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report} not found")
        found = json.loads(report.read_text()).get("figures", {})
        for cell in cells:
            area = found.get(f"{cell}.area_um2")
            if not isinstance(area, (int, float)):
                raise DatasheetError(f"{report}: no {cell}.area_um2")
            rows.append([cell, f"{area:,.0f}", f"signoff/{config}.toml in {run}"])
    return table(["Cell", "Area, um2", "Run"], rows)


# Plots

def plot_tuning(sweep_dir, plt):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        with open(sweep_dir / corner / "tuning.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise DatasheetError(f"{corner}: empty tuning.csv")
        for code in range(16):
            points = sorted((float(r["vtune"]), float(r["f_ghz"])) for r in rows if int(r["code"]) == code)
            axis.plot([p[0] for p in points], [p[1] for p in points], lw=0.8)
        for edge in BAND:
            axis.axhline(edge, color="k", ls="--", lw=0.6)
        axis.set_title(corner)
        axis.set_xlabel("VTUNE (V)")
    axes[0].set_ylabel("frequency (GHz), model")
    figure.tight_layout()
    return figure


def plot_startup(spec_dir, plt):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        points = read_points((spec_dir / "startup" / corner / "run.log").read_text(), "startup_envelope")
        for setting, style in ((0, "-"), (1, ":")):
            trace = sorted((p["t_ns"], p["vpp"]) for p in points if p["setting"] == setting)
            label = f"{corner}, {'code 0, VTUNE VDD' if setting == 0 else 'code 15, VTUNE 0'}"
            axis.plot([t for t, _ in trace], [v for _, v in trace], style, lw=1, label=label)
    axis.set_xlabel("time from the EN edge (ns)")
    axis.set_ylabel("differential swing (Vpp)")
    axis.legend(fontsize=6)
    figure.tight_layout()
    return figure


def plot_detector(spec_dir, plt):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        points = sorted((p["vpp"], p["det_v"], p["drift_v"]) for p in
                        read_points((spec_dir / "detector" / corner / "run.log").read_text(), "detector_curve"))
        line, = axis.plot([p[0] for p in points], [p[1] * 1e3 for p in points], "-", lw=1, label=corner)

        # Mark the levels still moving by more than 1 mV at the end of the run
        for vpp, det, drift in points:
            face = line.get_color() if drift <= 1e-3 else "white"
            axis.plot(vpp, det * 1e3, "o", ms=4, color=line.get_color(), markerfacecolor=face)
    axis.axvspan(0.45, 0.9, color="0.9")
    axis.set_xlabel("differential swing (Vpp)")
    axis.set_ylabel("DET - DREF (mV)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    return figure


def plot_leeson(spec_dir, temps, plt):
    import tank

    model = tank.load_model(ROOT / "tank" / "inductor.toml")
    offsets = [10 ** (5 + k / 10) for k in range(21)]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        points = read_points((spec_dir / "pnoise" / corner / "run.log").read_text(), "pnoise_point")
        for point in points:
            rp = tank.parallel_rlc(model, point["f_hz"])["r"]
            qd = tank.differential_q(model, point["f_hz"])
            factor = noise_factor(point["density_a2hz"], rp, temps[corner])
            trace = [leeson_dbc(point["f_hz"], f, qd, factor, point["win_vpp"], rp, temps[corner]) for f in offsets]
            axis.semilogx(offsets, trace, lw=1, label=f"{corner}, {point['f_hz'] / 1e9:.2f} GHz")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz), estimate")
    axis.set_title("Leeson estimate from .noise, white region", fontsize=9)
    axis.legend(fontsize=6)
    figure.tight_layout()
    return figure


def write_tables(args, limits):
    spec_dir = args.signoff / "vco" / "spec"
    own = tomllib.loads((ROOT / "signoff" / "vco.toml").read_text())
    values = read_values(spec_dir / "values.csv")
    configurations = [
        (limits, values, None),
        (own, values, None),
    ]
    for config, (_, source) in BLOCKS.items():
        block_limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())
        configurations.append((block_limits, read_values(args.signoff / config / "spec" / "values.csv"), source))
    parts = [
        f".. Generated by doc/datasheet.py from {args.run}. Do not edit; rerun make datasheet.\n",
        ".. _specification-table:\n\nSpecification table\n~~~~~~~~~~~~~~~~~~~\n",
        f"This section is generated by doc/datasheet.py. Figures from {args.run}. A margin is the "
        "distance from the worst corner's figure to the limit. A row that the specification sets at one "
        "corner is not run at the others, and its cells there are empty.\n",
        spec_table(configurations),
        "\n.. _model-table:\n\nModel against the transistors\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n",
        f"Figures from the model bench of {args.run}.\n",
        model_table(spec_dir),
        "\n.. _tuning-network-table:\n\nTuning network\n~~~~~~~~~~~~~~\n",
        f"Figures from the pnoise and settle benches of {args.run}, extracted core at code 0.\n",
        tuning_network_table(spec_dir),
        "\n.. _sweep-table:\n\nTuning curve on the model\n~~~~~~~~~~~~~~~~~~~~~~~~~\n",
        f"Figures from {args.sweep_run}, on the model cards that the model bench of {args.run} fitted "
        "at each corner.\n",
        sweep_table(args.sweep),
        "\n.. _current-table:\n\nSupply current by block\n~~~~~~~~~~~~~~~~~~~~~~~\n",
        f"Transistor figures from the model bench's fit runs and the top bench of {args.run}, "
        "at code 0 with VTUNE at VDD.\n",
        current_table(spec_dir),
        "\n.. _modes-table:\n\nSupply current by mode\n~~~~~~~~~~~~~~~~~~~~~~\n",
        f"Sleep and normal figures from {args.run}; low-current and test-mode figures from "
        f"{args.modes_run}, on the same netlists.\n",
        modes_table(spec_dir, args.modes),
        "\n.. _low-current-table:\n\nLow current at every corner\n~~~~~~~~~~~~~~~~~~~~~~~~~~~\n",
        f"Figures from {args.modes_run} with LP high. A bench that failed is printed as failed.\n",
        low_current_table(args.modes),
        "\n.. _area-table:\n\nDrawn blocks\n~~~~~~~~~~~~\n",
        "Areas are the LVS areas of each block's own configuration.\n",
        area_table(args.signoff, args.run),
    ]
    (DOC / "datasheet_tables.rst").write_text("\n".join(parts))
    print("datasheet: wrote doc/datasheet_tables.rst", flush=True)


def write_plots(args, limits):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec_dir = args.signoff / "vco" / "spec"
    plots = {
        "tuning.png": lambda: plot_tuning(args.sweep, plt),
        "startup.png": lambda: plot_startup(spec_dir, plt),
        "detector.png": lambda: plot_detector(spec_dir, plt),
        "leeson.png": lambda: plot_leeson(spec_dir, temps, plt),
    }
    temps = {corner["name"]: float(corner["temp"]) for corner in limits["corner"]}
    for name, make in plots.items():
        figure = make()
        figure.text(0.99, 0.005, f"doc/datasheet.py, {args.plot_label}", ha="right", va="bottom", fontsize=5,
                    color="0.4")
        figure.savefig(DOC / name, dpi=100)
        plt.close(figure)
        print(f"datasheet: wrote doc/{name}", flush=True)

    # Draw every block's layout with the kit's layer colours
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "plot_layout.py")])
    if result.returncode != 0:
        raise DatasheetError("layout/plot_layout.py failed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=pathlib.Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--sweep", type=pathlib.Path, default=ROOT / "build" / "sweep" / "spec" / "sweep")
    parser.add_argument("--modes", type=pathlib.Path, default=ROOT / "build" / "modes")
    parser.add_argument("--modes-run", required=True, help="the make modes run, as the tables name it")
    parser.add_argument("--run", required=True, help="the sign-off run, as the tables name it")
    parser.add_argument("--sweep-run", required=True, help="the sweep run, as the tables name it")
    parser.add_argument("--plot-label", required=True, help="the runs, in a few words for the plots' footers")
    args = parser.parse_args(argv)
    limits = tomllib.loads((ROOT / "signoff" / "vco.limits.toml").read_text())
    try:
        write_tables(args, limits)
        write_plots(args, limits)
    except (DatasheetError, MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
