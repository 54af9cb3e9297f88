#!/usr/bin/env python3
"""MOS sizing tables from ngspice sweeps"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vco.limits.toml"
OUT_DIR = ROOT / "build" / "tables"

KIT = "ihp-sg13g2"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.15, 0.2, 0.3, 0.5, 1.0)
VGS_START = 0.2
VGS_STEP = 0.01

# Reference device: W 10 um in four fingers, areas as the kit computes them for even ng
WIDTH_UM = 10.0
FINGERS = 4
Z1_UM = 0.34
Z2_UM = 0.38

COLUMNS = ("l_um", "vgs_v", "vds_v", "id_per_um_a", "gm_id", "gds_id", "ft_ghz",
           "cgg_ff_per_um", "cgs_ff_per_um", "cgd_ff_per_um", "cdb_ff_per_um", "vth_v")

# PSP103 operating-point variables read for each device
OP_VARS = ("ids", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cdb", "cjd", "fug")


class TableError(RuntimeError):
    pass


def read_corners(path=LIMITS):
    """Corner name -> process, vdd, temp from the locked limits file."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if data.get("kit") != KIT:
        raise TableError(f"{path}: kit is {data.get('kit')!r}, tables need {KIT}")
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = {"process": str(entry["process"]),
                                      "vdd": float(entry["vdd"]),
                                      "temp": float(entry["temp"])}
        except KeyError as missing:
            raise TableError(f"{path}: corner without {missing}") from None
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    return corners


def chosen_corners(path, wanted):
    """The corners named in wanted (all when empty), each checked against the limits file."""
    corners = read_corners(path)
    names = wanted or list(corners)
    for name in names:
        if name not in corners:
            raise TableError(f"corner {name!r} is not in {path}")
    return corners, names


def run_main(main, prog):
    """Run a table script's main and turn a TableError into a message and exit status 1."""
    try:
        sys.exit(main())
    except TableError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        sys.exit(1)


def junction_geometry():
    """as, ad, ps, pd in um and um2 for the reference device."""
    finger = WIDTH_UM / FINGERS
    area_s = finger * (2 * Z1_UM + max(0, (FINGERS - 2) / 2) * Z2_UM)
    area_d = finger * Z2_UM / 2 * FINGERS
    perim_s = 2 * (finger * (2 + max(FINGERS - 2, 0) / 2) + 2 * Z1_UM + max(FINGERS - 2, 0) / 2 * Z2_UM)
    perim_d = (finger + Z2_UM) * FINGERS
    return area_s, area_d, perim_s, perim_d


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit_text():
    osdi = pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi"
    return "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi"))


def vgs_points(vdd):
    count = int(round((vdd - VGS_START) / VGS_STEP)) + 1
    return [round(VGS_START + k * VGS_STEP, 4) for k in range(count)]


def deck_text(kind, corner, lengths, data_file):
    """One .dc sweep of Vgs with one device per length on shared gate and drain."""
    sign = 1 if kind == "nmos" else -1
    vdd = corner["vdd"]
    vgs = vgs_points(vdd)
    area_s, area_d, perim_s, perim_d = junction_geometry()
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    lines = [f"{kind} table at {corner['process']}",
             f".lib {models} mos_{corner['process']}",
             f".temp {corner['temp']:g}",
             f"vd d 0 {sign * vdd / 2:.6g}",
             f"vg g 0 {sign * vgs[0]:.6g}"]
    saves = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 {DEVICES[kind]} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}"
                     f" as={area_s:.6g}p ad={area_d:.6g}p ps={perim_s:.6g}u pd={perim_d:.6g}u")
        saves += [f"@n.xm{index}.n{DEVICES[kind]}[{name}]" for name in OP_VARS]
    # Stop half a step past the last point so rounding never drops it
    stop = sign * (vgs[-1] + VGS_STEP / 2)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "save " + " ".join(saves),
              f"dc vg {sign * vgs[0]:.6g} {stop:.6g} {sign * VGS_STEP:.6g}",
              f"wrdata {data_file} " + " ".join(saves),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def parse_wrdata(text, expected_names):
    """Columns of a wrdata file written with one scale and vector names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise TableError("simulation data is empty")
    header = rows[0]
    if header[1:] != list(expected_names):
        raise TableError(f"simulation data has columns {header[1:6]}..., expected {list(expected_names)[:5]}...")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise TableError(f"simulation data line {number} has {len(row)} fields, expected {len(header)}")
        for name, field in zip(header, row):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"simulation data line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"simulation data line {number}: {field} is not finite")
            columns[name].append(value)
    return header[0], columns


def table_rows(kind, corner, lengths, columns, scale):
    """Per-um table rows from the raw operating-point columns."""
    sign = 1 if kind == "nmos" else -1
    vgs = vgs_points(corner["vdd"])
    sweep = columns[scale]
    if len(sweep) != len(vgs):
        raise TableError(f"sweep has {len(sweep)} points, expected {len(vgs)}")
    for got, want in zip(sweep, vgs):
        if abs(sign * got - want) > 1e-6:
            raise TableError(f"sweep point {got} does not match Vgs {want}")
    rows = []
    for index, length in enumerate(lengths):
        def op(name, point):
            return columns[f"@n.xm{index}.n{DEVICES[kind]}[{name}]"][point]
        for point, gate in enumerate(vgs):
            drain = abs(op("ids", point))
            gm = abs(op("gm", point))
            gds = abs(op("gds", point))
            cgs = op("cgs", point) + op("cgsol", point)
            cgd = op("cgd", point) + op("cgdol", point)
            cgg = op("cgg", point) + op("cgsol", point) + op("cgdol", point)
            cdb = op("cdb", point) + op("cjd", point)
            if drain <= 0 or min(cgs, cgd, cgg, cdb) <= 0:
                raise TableError(f"{kind} L {length}: non-positive current or capacitance at Vgs {gate}")
            ft = gm / (2 * math.pi * cgg)
            rows.append((length, gate, corner["vdd"] / 2, drain / WIDTH_UM, gm / drain, gds / drain,
                         ft / 1e9, cgg * 1e15 / WIDTH_UM, cgs * 1e15 / WIDTH_UM, cgd * 1e15 / WIDTH_UM,
                         cdb * 1e15 / WIDTH_UM, abs(op("vth", point))))
            # Cross-check against the model's own unity-gain frequency
            fug = op("fug", point)
            if gate - abs(op("vth", point)) > 0.2 and abs(ft / fug - 1) > 0.05:
                raise TableError(f"{kind} L {length} Vgs {gate}: fT {ft:.4g} disagrees with fug {fug:.4g}")
    return rows


def format_rows(rows):
    formats = ("{:.2f}", "{:.3f}", "{:.3f}", "{:.6e}", "{:.5g}", "{:.5g}", "{:.5g}",
               "{:.5g}", "{:.5g}", "{:.5g}", "{:.5g}", "{:.5f}")
    lines = [",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(fmt.format(value) for fmt, value in zip(formats, row)))
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)


def run_table(kind, corner_name, corner, lengths, out_dir):
    with tempfile.TemporaryDirectory(prefix=f"mos_{kind}_{corner_name}_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(spiceinit_text())
        (work / "sweep.sp").write_text(deck_text(kind, corner, lengths, "sweep.dat"))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True,
                                text=True, timeout=300)
        data = work / "sweep.dat"
        if result.returncode != 0 or not data.exists():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
            raise TableError(f"ngspice failed for {kind} at {corner_name}:\n{tail}")
        names = [f"@n.xm{index}.n{DEVICES[kind]}[{name}]" for index in range(len(lengths)) for name in OP_VARS]
        scale, columns = parse_wrdata(data.read_text(), names)
    rows = table_rows(kind, corner, lengths, columns, scale)
    path = out_dir / f"mos_{kind}_{corner_name}.csv"
    write_atomic(path, format_rows(rows))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=OUT_DIR)
    parser.add_argument("--corners", nargs="*", help="corner names (default: every corner)")
    parser.add_argument("--devices", nargs="*", choices=sorted(DEVICES), default=sorted(DEVICES))
    parser.add_argument("--lengths", nargs="*", type=float, default=list(LENGTHS_UM))
    args = parser.parse_args(argv)

    corners, names = chosen_corners(args.limits, args.corners)

    # Run two sweeps at a time
    jobs = [(kind, name) for name in names for kind in args.devices]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(run_table, job[0], job[1], corners[job[1]], args.lengths, args.out)
                   for job in jobs}
        for job in jobs:
            print(f"mos_table: {job[0]} {job[1]} -> {futures[job].result()}", flush=True)
    return 0


if __name__ == "__main__":
    run_main(main, "mos_table")
