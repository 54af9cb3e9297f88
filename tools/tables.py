#!/usr/bin/env python3
"""gm/ID table lookup"""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "tables"

DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "slow", "fast")
COLUMNS = ("l_um", "vgs_v", "vds_v", "id_per_um_a", "gm_id", "gds_id", "ft_ghz",
           "cgg_ff_per_um", "cgs_ff_per_um", "cgd_ff_per_um", "cdb_ff_per_um", "vth_v")

# Lengths are written with two decimals, so match them to half a nanometre
LENGTH_TOLERANCE_UM = 5e-4


class TableError(RuntimeError):
    pass


def table_path(device, corner, table_dir=None):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return Path(table_dir or TABLE_DIR) / f"mos_{device}_{corner}.csv"


def read_table(path):
    """Rows of one table as dicts of floats."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: table not found (run tools/mos_table.py first)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read table: {error}") from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None:
        raise TableError(f"{path}: table is empty")
    header = [name.strip() for name in header]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: header lacks column(s) {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(reader, start=2):
        if not fields or all(not field.strip() for field in fields):
            continue
        if len(fields) != len(header):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        row = {}
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path}: line {number}, column {name}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number}, column {name}: {field} is not finite")
            row[name] = value
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: table has a header but no rows")
    return rows


def rows_at_length(rows, l_um, path):
    """Rows of one listed length, in order of rising Vgs."""
    lengths = sorted({row["l_um"] for row in rows})
    chosen = [row for row in rows if abs(row["l_um"] - l_um) <= LENGTH_TOLERANCE_UM]
    if not chosen:
        listed = ", ".join(f"{value:g}" for value in lengths)
        raise TableError(f"{path}: L {l_um:g} um is not in the table (listed: {listed})")
    drains = sorted({row["vds_v"] for row in chosen})
    if len(drains) != 1:
        raise TableError(f"{path}: L {l_um:g} um has {len(drains)} drain voltages, expected one")
    chosen.sort(key=lambda row: row["vgs_v"])
    return chosen


def lookup(device, corner, l_um, gm_id, table_dir=None):
    """One row interpolated on gm/ID at a listed length."""
    path = table_path(device, corner, table_dir)
    rows = rows_at_length(read_table(path), float(l_um), path)

    # Keep the branch above the gm/ID peak, where gm/ID falls as Vgs rises
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    branch = rows[peak:]
    highest = branch[0]["gm_id"]
    lowest = branch[-1]["gm_id"]
    if not lowest <= gm_id <= highest:
        raise TableError(f"{path}: gm/ID {gm_id:g} at L {l_um:g} um is outside the swept range "
                         f"{lowest:.4g} to {highest:.4g}")

    # Interpolate every column on the first bracketing pair
    if len(branch) == 1:
        return dict(branch[0])
    upper, lower = next((pair for pair in zip(branch, branch[1:])
                         if pair[1]["gm_id"] <= gm_id <= pair[0]["gm_id"]))
    span = upper["gm_id"] - lower["gm_id"]
    weight = 0.0 if span == 0 else (upper["gm_id"] - gm_id) / span
    row = {name: upper[name] + weight * (lower[name] - upper[name]) for name in COLUMNS}
    row["gm_id"] = float(gm_id)
    row["l_um"] = float(l_um)
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print one interpolated gm/ID table row.")
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("l_um", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--tables", type=Path, default=TABLE_DIR)
    args = parser.parse_args(argv)
    row = lookup(args.device, args.corner, args.l_um, args.gm_id, args.tables)
    for name in COLUMNS:
        print(f"{name} = {row[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        sys.exit(1)
