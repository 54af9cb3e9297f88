#!/usr/bin/env python3
"""Latch-up and wide-metal spacing checks."""

# Rules, as given in the SG13G2 Layout Rules (Rev. 0.4) and coded in the
# kit's KLayout DRC deck:
#   7.2.2 Additional Rules for Substrate and NWell Ties
#     LU.b   Max. space from any portion of N+Activ inside PWell to an
#            pSD-PWell tie = 20.00
#   5.16 Metal1
#     M1.e   Min. space of Metal1 lines if, at least one line is wider than
#            0.3 um and the parallel run is more than 1.0 um = 0.22
#     M1.f   Same, wider than 10.0 um and run more than 10.0 um = 0.60
#   5.17 Metal(n=2-5)
#     Mn.e   Min. space of Metal(n) lines if, at least one line is wider
#            than 0.39 um and the parallel run is more than 1.0 um = 0.24
#     Mn.f   Same, wider than 10.0 um and run more than 10.0 um = 0.60
#   5.25 TopMetal2
#     TM2.bR Min. space of TopMetal2 lines if, at least one line is wider
#            than 5.0 um and the parallel run is more than 50.0 um = 5.00,
#            not checked within IND regions (Note 1, and 6.12 Inductors)
#
# The kit's deck flags an N+ region only when no part of it comes within
# 20 um of a tie, and grows the ties as octagons. This check follows the
# rule text instead: every point of N+ area must lie within a Euclidean
# 20 um of a tie, which is stricter on both counts. As in the deck, a tie
# is pSD Activ in PWell and needs no contact here.
#
# The spacing checks assume Manhattan geometry. A metal layer with any
# other edge cannot be measured and makes the run fail.

import argparse
import math
import sys
from pathlib import Path

import numpy as np

try:
    import gdstk
except ImportError:
    gdstk = None

# GDS layer/datatype pairs from the SG13G2 KLayout layer properties (sg13g2.lyp)
LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nsd_block": (7, 21),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "ind": (27, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_LIMIT = 20.0

# rule, layer, width above, run above, min space (um)
WIDE_RULES = [
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.60),
] + [
    (f"M{n}.{letter}", f"metal{n}", width, run, space)
    for n in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))
] + [
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]

# Clipper works on a 0.1 nm grid, finer than the 1 nm database unit.
PRECISION = 1e-4
EPSILON = 1e-6
CIRCLE_POINTS = 2000


class CheckError(RuntimeError):
    pass


def log(message):
    print(f"kit_rules: {message}", flush=True)


# Layout reading

def load_top(gds_path, top_name=None):
    if gdstk is None:
        raise CheckError("gdstk is not installed (python3 -m pip install gdstk)")
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise CheckError(f"{gds_path}: not found")

    # Check the HEADER record before gdstk sees the file, to refuse junk early
    with gds_path.open("rb") as stream:
        start = stream.read(4)
    if start != b"\x00\x06\x00\x02":
        raise CheckError(f"{gds_path}: not a GDS file")

    try:
        library = gdstk.read_gds(str(gds_path), unit=1e-6)
    except Exception as error:
        raise CheckError(f"{gds_path}: unreadable GDS ({error})") from error

    # Pick the named cell or the only top cell
    if top_name:
        cells = {cell.name: cell for cell in library.cells}
        if top_name not in cells:
            raise CheckError(f"{gds_path}: no cell {top_name}")
        return cells[top_name]
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CheckError(f"{gds_path}: give the top cell, top cells are {names}")
    return tops[0]


def layer_polygons(cell, name):
    layer, datatype = LAYERS[name]
    polygons = cell.get_polygons(layer=layer, datatype=datatype)
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


# LU.b

def covered(target, ties, distance):
    grown = gdstk.offset(ties, distance, join="round", tolerance=CIRCLE_POINTS,
                         precision=PRECISION, use_union=True)
    rest = gdstk.boolean(target, grown, "not", precision=PRECISION)
    return area(rest) < 1e-8


def lu_b(cell):
    activ = layer_polygons(cell, "activ")
    if not activ:
        raise CheckError("LU.b: no Activ shapes to measure")

    # Derive N+ Activ and ties in PWell as the deck does
    outside = layer_polygons(cell, "nwell") + layer_polygons(cell, "pwell_block")
    psd = layer_polygons(cell, "psd")
    pwell_activ = gdstk.boolean(activ, outside, "not", precision=PRECISION)
    nplus = gdstk.boolean(pwell_activ, psd + layer_polygons(cell, "nsd_block"), "not",
                          precision=PRECISION)
    ties = gdstk.boolean(pwell_activ, psd, "and", precision=PRECISION)
    log(f"LU.b: {len(nplus)} N+ regions, {len(ties)} substrate ties in PWell")

    if not nplus:
        return 0.0, True
    if not ties:
        return math.inf, False

    # Bisect on the tie growth that covers every N+ point
    holds = covered(nplus, ties, LU_B_LIMIT)
    if holds:
        low, high = 0.0, LU_B_LIMIT
    else:
        corners = np.vstack([polygon.points for polygon in nplus + ties])
        span = corners.max(axis=0) - corners.min(axis=0)
        low, high = LU_B_LIMIT, float(np.hypot(*span)) + 1.0
    while high - low > 5e-4:
        middle = 0.5 * (low + high)
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high, holds


# Wide-line spacing

def boundary_edges(polygons):
    """Axis-parallel boundary pieces as (axis, position, low, high, side).

    axis 0 is a vertical edge at x = position, axis 1 a horizontal edge at
    y = position, and side is +1 or -1 for the direction of the outward
    normal along the other axis.
    """
    pieces = {}
    for polygon in polygons:
        points = polygon.points
        signed = 0.5 * np.sum(points[:, 0] * np.roll(points[:, 1], -1)
                              - np.roll(points[:, 0], -1) * points[:, 1])
        if signed < 0:
            points = points[::-1]
        for start, end in zip(points, np.roll(points, -1, axis=0)):
            dx, dy = end - start
            if abs(dx) < EPSILON and abs(dy) < EPSILON:
                continue
            if abs(dx) < EPSILON:
                axis, position, low, high, side = 0, start[0], start[1], end[1], 1 if dy > 0 else -1
            elif abs(dy) < EPSILON:
                axis, position, low, high, side = 1, start[1], start[0], end[0], -1 if dx > 0 else 1
            else:
                raise CheckError(f"edge {start} to {end} is not Manhattan")
            key = (axis, round(position / PRECISION))
            pieces.setdefault(key, []).append((min(low, high), max(low, high), side))

    # Cancel opposite pieces on one line, which gdstk leaves where it joins a hole to its outline
    edges = []
    for (axis, position), spans in pieces.items():
        stops = sorted({value for low, high, _ in spans for value in (low, high)})
        for low, high in zip(stops, stops[1:]):
            middle = 0.5 * (low + high)
            net = int(np.sign(sum(side for start, end, side in spans if start < middle < end)))
            if net and high - low > EPSILON:
                if edges and edges[-1][:2] == (axis, position * PRECISION) \
                        and edges[-1][4] == net and abs(edges[-1][3] - low) < EPSILON:
                    edges[-1] = (axis, position * PRECISION, edges[-1][2], high, net)
                else:
                    edges.append((axis, position * PRECISION, low, high, net))
    return edges


def overlap(low, high, spans):
    """Longest piece of low..high left after removing spans."""
    best = 0.0
    cursor = low
    for start, end in sorted(spans):
        if start > cursor:
            best = max(best, min(start, high) - cursor)
        cursor = max(cursor, end)
        if cursor >= high:
            break
    if cursor < high:
        best = max(best, high - cursor)
    return best


def wide_space(metal, width, run, exclude=()):
    """Smallest space beside metal wider than width over a run longer than run."""
    wide = gdstk.boolean(metal, list(exclude), "not", precision=PRECISION) if exclude else metal
    wide = gdstk.offset(wide, -0.5 * width, join="miter", precision=PRECISION)
    wide = gdstk.offset(wide, 0.5 * width, join="miter", precision=PRECISION)
    if not wide:
        return None

    metal_edges = boundary_edges(metal)
    table = np.array([edge for edge in metal_edges])
    on_line = {}
    for edge in metal_edges:
        on_line.setdefault((edge[0], round(edge[1] / PRECISION), edge[4]), []).append(edge)

    smallest = None
    for axis, position, low, high, side in boundary_edges(wide):
        # Keep only the part of a wide edge that is also metal outline
        for _, _, metal_low, metal_high, _ in on_line.get((axis, round(position / PRECISION), side), []):
            start, end = max(low, metal_low), min(high, metal_high)
            if end - start <= run + EPSILON:
                continue

            # Walk outward through facing edges, nearest first, so nearer metal shields farther metal
            ahead = (table[:, 1] - position) * side
            facing = ((table[:, 0] == axis) & (table[:, 4] == -side) & (ahead > EPSILON)
                      & (table[:, 2] < end - EPSILON) & (table[:, 3] > start + EPSILON))
            shield = []
            for index in np.flatnonzero(facing)[np.argsort(ahead[facing], kind="stable")]:
                span = (max(start, table[index, 2]), min(end, table[index, 3]))
                if overlap(span[0], span[1], shield) > run + EPSILON:
                    gap = float(ahead[index])
                    if smallest is None or gap < smallest:
                        smallest = gap
                    break
                shield.append(span)
    return smallest


# Report

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    parser.add_argument("--rule", choices=("all", "lu_b", "wide_space"), default="all")
    args = parser.parse_args(argv)

    failures = []
    try:
        log(f"reading {args.gds}")
        cell = load_top(args.gds, args.top)
        log(f"top cell {cell.name}")

        # Measure LU.b
        if args.rule in ("all", "lu_b"):
            distance, holds = lu_b(cell)
            print(f"lu_b_max_distance_um = {distance:.3f}  limit {LU_B_LIMIT:.2f}  "
                  f"{'ok' if holds else 'FAIL'}")
            if not holds:
                failures.append("LU.b")

        # Measure wide-line spacing per layer
        if args.rule in ("all", "wide_space"):
            metals = {}
            for name in dict.fromkeys(layer for _, layer, _, _, _ in WIDE_RULES):
                metals[name] = layer_polygons(cell, name)
                log(f"{name}: {len(metals[name])} merged shapes")
            if not any(metals.values()):
                raise CheckError("wide-line spacing: no metal shapes to measure")

            # Leave wide TopMetal2 inside IND out, as TM2.bR Note 1 asks
            inductor = layer_polygons(cell, "ind")
            for rule, name, width, run, limit in WIDE_RULES:
                space = None
                if metals[name]:
                    exclude = inductor if name == "topmetal2" else ()
                    space = wide_space(metals[name], width, run, exclude)
                if space is None:
                    print(f"wide_space_min_um {name} = none  limit {limit:.2f}  {rule} ok")
                    continue
                holds = space > limit - EPSILON
                print(f"wide_space_min_um {name} = {space:.3f}  limit {limit:.2f}  "
                      f"{rule} {'ok' if holds else 'FAIL'}")
                if not holds:
                    failures.append(rule)
    except CheckError as error:
        print(f"kit_rules: ERROR {error}")
        print("kit_rules verdict: ERROR")
        return 2

    if failures:
        print(f"kit_rules verdict: FAIL ({', '.join(failures)})")
        return 1
    print("kit_rules verdict: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
