#!/usr/bin/env python3
"""Inverter delay and TSPC toggle tables from ngspice"""

import argparse
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mos_table import (KIT, LIMITS, OUT_DIR, TableError, Z1_UM, Z2_UM,  # noqa: E402
                       pdk_root, chosen_corners, run_main, spiceinit_text,
                       write_atomic)

LENGTH_UM = 0.13
INVERTER_WN_UM = (0.5, 1.0, 2.0, 4.0)
FANOUTS = (1, 2, 4, 8)
PMOS_RATIO = 2.0

# TSPC divide-by-2 widths at scale 1, same topology and names as vco_tspc_div2
TSPC_BASE_UM = {"mp1": 1.0, "mp2": 1.0, "mn3": 0.5, "mp4": 1.0, "mn5": 1.0,
                "mn6": 1.0, "mp7": 2.0, "mn8": 1.0, "mn9": 1.0}
TSPC_SCALES = (0.5, 1.0, 1.5, 2.0)
TSPC_DRIVER_WN_UM = 1.0
TSPC_CURRENT_GHZ = 2.4
TSPC_START_GHZ = 2.0
TSPC_STEP_GHZ = 0.5
TSPC_LIMIT_GHZ = 10.0
TSPC_RESOLUTION_GHZ = 0.05
TSPC_CYCLES = 24

COLUMNS = ("cell", "scale", "wn_um", "wp_um", "fanout", "tphl_ps", "tplh_ps", "tpd_ps",
           "slew_ps", "fmax_ghz", "idd_ua")


def device(kind, width_um, fingers=1):
    """Kit MOS instance text with junction areas as the kit computes them."""
    finger = width_um / fingers
    if fingers % 2:
        area = finger * (Z1_UM + (fingers - 1) / 2 * Z2_UM)
        perim = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1_UM + (fingers - 1) / 2 * Z2_UM)
        area_s = area_d = area
        perim_s = perim_d = perim
    else:
        area_s = finger * (2 * Z1_UM + max(0, (fingers - 2) / 2) * Z2_UM)
        area_d = finger * Z2_UM / 2 * fingers
        perim_s = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1_UM + max(fingers - 2, 0) / 2 * Z2_UM)
        perim_d = (finger + Z2_UM) * fingers
    return (f"sg13_lv_{kind} w={width_um:.4g}u l={LENGTH_UM:g}u ng={fingers} as={area_s:.5g}p "
            f"ad={area_d:.5g}p ps={perim_s:.5g}u pd={perim_d:.5g}u")


def inverter(name, out, inp, wn, vdd="vdd"):
    return [f"x{name}p {out} {inp} {vdd} {vdd} {device('pmos', wn * PMOS_RATIO)}",
            f"x{name}n {out} {inp} 0 0 {device('nmos', wn)}"]


def tspc(name, clk, out, scale, vdd="vdd"):
    """Nine-transistor TSPC flip-flop with its inverted output fed back to D."""
    w = {key: value * scale for key, value in TSPC_BASE_UM.items()}
    p = f"{name}_"
    return [f"x{name}mp1 {p}n1 {out} {vdd} {vdd} {device('pmos', w['mp1'])}",
            f"x{name}mp2 {p}x {clk} {p}n1 {vdd} {device('pmos', w['mp2'])}",
            f"x{name}mn3 {p}x {out} 0 0 {device('nmos', w['mn3'])}",
            f"x{name}mp4 {p}y {clk} {vdd} {vdd} {device('pmos', w['mp4'])}",
            f"x{name}mn5 {p}y {p}x {p}n2 0 {device('nmos', w['mn5'])}",
            f"x{name}mn6 {p}n2 {clk} 0 0 {device('nmos', w['mn6'])}",
            f"x{name}mp7 {out} {p}y {vdd} {vdd} {device('pmos', w['mp7'])}",
            f"x{name}mn8 {out} {clk} {p}n3 0 {device('nmos', w['mn8'])}",
            f"x{name}mn9 {p}n3 {p}y 0 0 {device('nmos', w['mn9'])}"]


def header(corner, title):
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [title, f".lib {models} mos_{corner['process']}", f".temp {corner['temp']:g}",
            f"vdd vdd 0 {corner['vdd']:.6g}"]


def run_deck(lines, data_name, label):
    """Run one deck in a scratch folder and return the wrdata columns as an array."""
    with tempfile.TemporaryDirectory(prefix="delay_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(spiceinit_text())
        (work / "deck.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                                text=True, timeout=600)
        data = work / data_name
        if result.returncode != 0 or not data.exists():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
            raise TableError(f"ngspice failed for {label}:\n{tail}")
        try:
            values = np.loadtxt(data, ndmin=2)
        except ValueError as error:
            raise TableError(f"{label}: unreadable simulation data ({error})") from None
    if values.shape[0] < 10 or not np.all(np.isfinite(values)):
        raise TableError(f"{label}: simulation data is short or not finite")
    return values


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    if rising:
        index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        index = np.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start):
    later = times[times > start]
    if later.size == 0:
        raise TableError(f"no edge after {start * 1e9:.3f} ns")
    return later[0]


def edge_delays(time, vin, vout, vdd, start):
    """tpHL, tpLH and the mean 20-80% output transition after start, in seconds."""
    half = vdd / 2
    in_rise = first_after(crossings(time, vin, half, True), start)
    out_fall = first_after(crossings(time, vout, half, False), in_rise)
    in_fall = first_after(crossings(time, vin, half, False), in_rise)
    out_rise = first_after(crossings(time, vout, half, True), in_fall)
    fall_slew = (first_after(crossings(time, vout, 0.2 * vdd, False), in_rise)
                 - first_after(crossings(time, vout, 0.8 * vdd, False), in_rise))
    rise_slew = (first_after(crossings(time, vout, 0.8 * vdd, True), in_fall)
                 - first_after(crossings(time, vout, 0.2 * vdd, True), in_fall))
    return out_fall - in_rise, out_rise - in_fall, (fall_slew + rise_slew) / 2


def inverter_rows(corner_name, corner):
    """Delay of every inverter size at every fan-out, one transient for the corner."""
    vdd = corner["vdd"]
    period = 2e-9
    lines = header(corner, f"inverter delay at {corner_name}")
    lines.append(f"vsrc src 0 pulse(0 {vdd:.6g} 0.2n 40p 40p {period / 2 - 40e-12:.4g} {period:.4g})")
    cases, saves = [], []
    for wn in INVERTER_WN_UM:
        for fanout in FANOUTS:
            tag = f"w{int(wn * 10)}f{fanout}"
            lines += inverter(f"{tag}s", f"{tag}i", "src", wn)
            lines += inverter(f"{tag}d", f"{tag}o", f"{tag}i", wn)
            for load in range(fanout):
                lines += inverter(f"{tag}l{load}", f"{tag}x{load}", f"{tag}o", wn)
            cases.append((wn, fanout))
            saves += [f"v({tag}i)", f"v({tag}o)"]
    lines += [".control", "set num_threads=1", "option method=gear reltol=1e-4",
              "save " + " ".join(saves), f"tran 2p {3.2 * period:.4g}",
              "set wr_singlescale", "wrdata inverter.dat " + " ".join(saves), ".endc", ".end"]
    data = run_deck(lines, "inverter.dat", f"inverter delay at {corner_name}")
    if data.shape[1] != 1 + len(saves):
        raise TableError(f"inverter data at {corner_name} has {data.shape[1]} columns, expected {1 + len(saves)}")
    rows = []
    for index, (wn, fanout) in enumerate(cases):
        tphl, tplh, slew = edge_delays(data[:, 0], data[:, 1 + 2 * index], data[:, 2 + 2 * index],
                                       vdd, period)
        if min(tphl, tplh, slew) <= 0:
            raise TableError(f"inverter Wn {wn} FO {fanout} at {corner_name}: non-positive delay")
        rows.append(("inverter", 1.0, wn, wn * PMOS_RATIO, fanout, tphl * 1e12, tplh * 1e12,
                     (tphl + tplh) / 2 * 1e12, slew * 1e12, None, None))
    return rows


def toggle_run(corner, scale, frequency, label):
    """One TSPC stage clocked through a driver inverter, loaded by a stage of the same size."""
    vdd = corner["vdd"]
    period = 1 / frequency
    edge = 0.2 * period
    lines = header(corner, f"tspc toggle {label}")
    lines += [f"vtspc vtspc 0 {vdd:.6g}",
              f"vsrc src 0 pulse(0 {vdd:.6g} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.4g})"]
    lines += inverter("pre", "mid", "src", 2 * TSPC_DRIVER_WN_UM)
    lines += inverter("drv", "clk", "mid", TSPC_DRIVER_WN_UM)
    lines += tspc("dut", "clk", "out", scale, vdd="vtspc")
    lines += tspc("next", "out", "out2", scale)
    lines += [".control", "set num_threads=1", "option method=gear reltol=1e-4",
              "save v(clk) v(out) i(vtspc)",
              f"tran {period / 40:.4g} {TSPC_CYCLES * period:.4g} 0 {period / 40:.4g} uic",
              "set wr_singlescale", "wrdata toggle.dat v(clk) v(out) i(vtspc)", ".endc", ".end"]
    data = run_deck(lines, "toggle.dat", f"tspc toggle {label}")
    if data.shape[1] != 4:
        raise TableError(f"tspc toggle {label}: expected 4 columns, got {data.shape[1]}")
    return data


def divides_by_two(data, vdd, period):
    """True when the output toggles once every two clock cycles over the second half of the run."""
    time, clk, out = data[:, 0], data[:, 1], data[:, 2]
    start = time[-1] / 2
    window = time > start
    clock_edges = crossings(time, clk, vdd / 2, True)
    out_edges = crossings(time, out, vdd / 2, True)
    clock_edges, out_edges = clock_edges[clock_edges > start], out_edges[out_edges > start]
    if out_edges.size < 3 or abs(clock_edges.size - 2 * out_edges.size) > 1:
        return False
    if out[window].min() > 0.1 * vdd or out[window].max() < 0.9 * vdd:
        return False
    spacing = np.diff(out_edges)
    return bool(np.all(np.abs(spacing - 2 * period) < 0.1 * period))


def tspc_row(corner_name, corner, scale):
    """Highest toggle frequency, stepping up until the first failure and then bisecting."""
    vdd = corner["vdd"]

    def passes(ghz):
        data = toggle_run(corner, scale, ghz * 1e9, f"{corner_name} scale {scale} {ghz:.3f} GHz")
        return divides_by_two(data, vdd, 1 / (ghz * 1e9)), data

    good, current = None, None
    ghz = TSPC_START_GHZ
    while ghz <= TSPC_LIMIT_GHZ:
        ok, _ = passes(ghz)
        if not ok:
            break
        good = ghz
        ghz = round(ghz + TSPC_STEP_GHZ, 6)
    if good is None:
        raise TableError(f"tspc scale {scale} at {corner_name} fails at {TSPC_START_GHZ} GHz")
    bad = ghz
    while bad - good > TSPC_RESOLUTION_GHZ + 1e-9:
        middle = round((good + bad) / 2, 6)
        if passes(middle)[0]:
            good = middle
        else:
            bad = middle

    # Measure supply current of the stage at the nominal clock
    ok, data = passes(TSPC_CURRENT_GHZ)
    if ok:
        window = data[:, 0] > data[-1, 0] / 2
        current = -float(np.mean(data[window, 3])) * 1e6
    w = TSPC_BASE_UM
    return ("tspc_div2", scale, w["mn6"] * scale, w["mp4"] * scale, 1, None, None, None, None,
            good, current)


def format_rows(rows):
    def cell(value, fmt):
        return "" if value is None else fmt.format(value)
    formats = ("{}", "{:.2f}", "{:.3g}", "{:.3g}", "{:d}", "{:.2f}", "{:.2f}", "{:.2f}", "{:.2f}",
               "{:.3f}", "{:.1f}")
    lines = [",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(cell(value, fmt) for value, fmt in zip(row, formats)))
    return "\n".join(lines) + "\n"


def corner_table(corner_name, corner, scales, out_dir):
    rows = inverter_rows(corner_name, corner)
    print(f"delay_table: {corner_name} inverters done", flush=True)
    for scale in scales:
        row = tspc_row(corner_name, corner, scale)
        print(f"delay_table: {corner_name} tspc scale {scale} toggles to {row[9]:.2f} GHz", flush=True)
        rows.append(row)
    path = out_dir / f"delay_{corner_name}.csv"
    write_atomic(path, format_rows(rows))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=OUT_DIR)
    parser.add_argument("--corners", nargs="*", help="corner names (default: every corner)")
    parser.add_argument("--scales", nargs="*", type=float, default=list(TSPC_SCALES))
    args = parser.parse_args(argv)

    corners, names = chosen_corners(args.limits, args.corners)

    # Run every corner at once
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        futures = {name: pool.submit(corner_table, name, corners[name], args.scales, args.out)
                   for name in names}
        for name in names:
            print(f"delay_table: {name} -> {futures[name].result()}", flush=True)
    return 0


if __name__ == "__main__":
    run_main(main, "delay_table")
