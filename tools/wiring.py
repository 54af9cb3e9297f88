#!/usr/bin/env python3
"""Tank wiring loss and the resistive against capacitive comparison."""
import argparse
import math
import pathlib
import re
import sys

from vcomeas import MeasureError, read_points

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
GROUND = "0"
CORNERS = ("tt", "slow", "fast")
ENDS = ("high", "low")
TANK_BUDGET_PCT = 5.0
SWING_BUDGET_PCT = 10.0
# The buffer's output swing at 2.7 GHz keeps the tank swing's budget, and the detector's
# slope on the resistive netlist must still meet its row
BUFFER_BUDGET_PCT = 10.0
DETECTOR_SLOPE_MIN = 0.12


class WiringError(Exception):
    pass


def spice_number(text):
    """A SPICE value with its scale suffix, as a float."""
    match = NUMBER.match(text.lower())
    if not match:
        raise WiringError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WiringError("continuation line before any element")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_cell(text, cell):
    """Ports and wiring resistors (name, node, node, ohm) of one subcircuit."""
    ports, resistors, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        if head.startswith("r"):
            if len(words) < 4:
                raise WiringError(f"resistor line {line!r} has no value")
            ohm = spice_number(words[3])
            if not ohm > 0:
                raise WiringError(f"resistor {words[0]} has {ohm} ohm")
            resistors.append((words[0], words[1], words[2], ohm))
    if ports is None:
        raise WiringError(f"no subcircuit {cell} in the netlist")
    if not resistors:
        raise WiringError(f"{cell} holds no wiring resistor, so it was not extracted with resistance")
    return ports, resistors


def read_instance(text, cell):
    """Instance name and connections of the one instance of cell in a deck."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].lower() == cell.lower():
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]]))
    if len(found) != 1:
        raise WiringError(f"{len(found)} instances of {cell} in the deck, where one is needed")
    return found[0]


def read_raw(text):
    """Node voltages of a one-point complex ASCII rawfile, keyed by lower-case node name."""
    lines = text.splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = index + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise WiringError("rawfile has no Variables section")
    if "complex" not in header.get("Flags", ""):
        raise WiringError("rawfile is not complex, so it is no AC run")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise WiringError("rawfile header lacks its variable or point count") from None
    if points != 1:
        raise WiringError(f"rawfile holds {points} points, where one frequency is needed")
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise WiringError(f"garbled variable line {line!r}")
        names.append(words[1].lower())
    if lines[start + count:start + count + 1] != ["Values:"]:
        raise WiringError("rawfile has no Values section after its variables")
    values = " ".join(lines[start + count + 1:]).split()
    if len(values) != count + 1:
        raise WiringError(f"rawfile holds {len(values) - 1} values for {count} variables")
    voltages = {}
    for name, value in zip(names, values[1:]):
        try:
            real, imag = (float(part) for part in value.split(","))
        except ValueError:
            raise WiringError(f"value {value!r} of {name} is not complex") from None
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match.group(1)] = complex(real, imag)
        elif name == "frequency":
            voltages[name] = complex(real, imag)
    return voltages


def net_of(node):
    """The net a piece of wire belongs to: Magic names the pieces NET__something."""
    return node.split("__")[0].lower()


def losses(ports, resistors, instance, connections, voltages):
    """Power in each resistor at the run's phasors, summed by net, in watts."""
    if len(ports) != len(connections):
        raise WiringError(f"the instance has {len(connections)} connections for {len(ports)} ports")
    outside = dict(zip((port.lower() for port in ports), connections))

    def voltage(node):
        node = node.lower()
        name = outside.get(node, f"{instance}.{node}")
        if name == GROUND:
            return 0j
        if name not in voltages:
            raise WiringError(f"node {name} is not in the rawfile")
        return voltages[name]

    by_net, between = {}, 0
    for name, node_a, node_b, ohm in resistors:
        net = net_of(node_a)
        if net_of(node_b) != net:
            # A resistor between two nets is a shunt, not wiring
            between += 1
            continue
        watts = abs(voltage(node_a) - voltage(node_b)) ** 2 / (2 * ohm)
        total, worst = by_net.get(net, (0.0, (0.0, "")))
        by_net[net] = (total + watts, max(worst, (watts, name)))
    if not by_net:
        raise WiringError("no resistor joins two pieces of one net")
    return by_net, between


def tank_power(voltages, plus, minus, amps=1.0):
    """Power that a test current of amps phasor into plus and out of minus delivers."""
    for node in (plus, minus):
        if node not in voltages:
            raise WiringError(f"node {node} is not in the rawfile")
    power = 0.5 * (voltages[plus] - voltages[minus]).real * amps
    if not power > 0:
        raise WiringError(f"the test current delivers {power:.4g} W, so the drive is missing or reversed")
    return power


def loss_report(run_dir, raw_name, cell="vco_core", plus="vp", minus="vn"):
    """Share of the tank's power lost in each net's wiring, largest first."""
    run_dir = pathlib.Path(run_dir)
    paths = {name: run_dir / name for name in ("cells.spice", "run.sp", raw_name)}
    for path in paths.values():
        if not path.is_file():
            raise WiringError(f"{path} not found")
    ports, resistors = read_cell(paths["cells.spice"].read_text(), cell)
    instance, connections = read_instance(paths["run.sp"].read_text(), cell)
    voltages = read_raw(paths[raw_name].read_text())
    power = tank_power(voltages, plus, minus)
    by_net, between = losses(ports, resistors, instance, connections, voltages)
    rows = sorted(((100 * total / power, net, 100 * worst[0] / power, worst[1])
                   for net, (total, worst) in by_net.items()), reverse=True)
    return {"frequency": voltages.get("frequency", 0j).real, "power": power,
            "total_pct": sum(row[0] for row in rows), "rows": rows, "between": between}


def figures(text):
    """'name = number' lines of a log."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise WiringError(f"{match.group(1)} = {match.group(2)!r} is not a number") from None
    return found


def swing_ends(text):
    """Swing and frequency of each band end from the swing bench's points."""
    ends = {}
    try:
        points = read_points(text, "swing_point")
    except MeasureError as error:
        raise WiringError(f"garbled swing point: {error}") from None
    for point in points:
        try:
            ends[ENDS[int(point["setting"])]] = (point["win_vpp"], point["f_ghz"])
        except (KeyError, IndexError):
            raise WiringError(f"garbled swing point {point}") from None
    if sorted(ends) != sorted(ENDS):
        raise WiringError(f"swing points for {sorted(ends)}, where both band ends are needed")
    return ends


def corner_figures(spec_dir, corner):
    """Tank impedance, resonance, swing and frequency at both band ends of one corner."""
    spec_dir = pathlib.Path(spec_dir)
    tank_log = spec_dir / "tank" / corner / "run.log"
    swing_log = spec_dir / "swing" / corner / "run.log"
    for path in (tank_log, swing_log):
        if not path.is_file():
            raise WiringError(f"{path} not found")
    tank = figures(tank_log.read_text(errors="replace"))
    swing = swing_ends(swing_log.read_text(errors="replace"))
    result = {}
    for end in ENDS:
        try:
            result[end] = {"z": tank[f"z_{end}_ohm"], "fres": tank[f"f_{end}_ghz"],
                           "vpp": swing[end][0], "f": swing[end][1]}
        except KeyError as missing:
            raise WiringError(f"{tank_log} lacks {missing}") from None
    return result


def compare(capacitive_dir, resistive_dir, corners=CORNERS):
    """Side-by-side table and the worst shortfall of each budgeted figure."""
    rows, worst = [], {"z": (-math.inf, ""), "vpp": (-math.inf, "")}
    for corner in corners:
        before, after = corner_figures(capacitive_dir, corner), corner_figures(resistive_dir, corner)
        for end in ENDS:
            c, r = before[end], after[end]
            drop = {key: 100 * (c[key] - r[key]) / c[key] for key in ("z", "vpp")}
            for key in drop:
                worst[key] = max(worst[key], (drop[key], f"{corner} {end}"))
            rows.append((corner, end, c, r, drop))
    return rows, worst


def periphery_figures(run_dir, corner):
    """Detector slope from the detector bench and the buffer's output swing from the prescaler bench at 2.7 GHz."""
    run_dir = pathlib.Path(run_dir)
    # The prescaler runs at 2.7 GHz through --at, which names its folder CORNER_fin_VALUE
    runs = sorted((run_dir / "buffer" / "spec" / "prescaler").glob(f"{corner}_fin_*"))
    if len(runs) != 1:
        raise WiringError(f"{run_dir / 'buffer' / 'spec' / 'prescaler'}: {len(runs)} runs at {corner} with fin set, "
                          "where one is needed")
    logs = {"slope": (run_dir / "spec" / "detector" / corner / "run.log", "slope_v_per_vpp"),
            "clk_vpp": (runs[0] / "run.log", "clk_vpp")}
    result = {}
    for key, (path, name) in logs.items():
        if not path.is_file():
            raise WiringError(f"{path} not found")
        found = figures(path.read_text(errors="replace"))
        if name not in found:
            raise WiringError(f"{path} lacks {name}")
        result[key] = found[name]
    return result


def compare_periphery(capacitive_dir, resistive_dir, corners=CORNERS):
    """Detector slope and buffer swing on both netlists, the lowest resistive slope and the worst swing drop."""
    rows, lowest, worst = [], (math.inf, ""), (-math.inf, "")
    for corner in corners:
        c, r = periphery_figures(capacitive_dir, corner), periphery_figures(resistive_dir, corner)
        drop = 100 * (c["clk_vpp"] - r["clk_vpp"]) / c["clk_vpp"]
        lowest = min(lowest, (r["slope"], corner))
        worst = max(worst, (drop, corner))
        rows.append((corner, c, r, drop))
    return rows, lowest, worst


def print_periphery(rows, lowest, worst):
    print("corner  slope_c V/Vpp  slope_rc V/Vpp  change%   clk_c Vpp  clk_rc Vpp  drop%")
    for corner, c, r, drop in rows:
        change = 100 * (r["slope"] - c["slope"]) / c["slope"]
        print(f"{corner:6} {c['slope']:14.4f} {r['slope']:15.4f} {change:8.2f}   {c['clk_vpp']:9.3f} "
              f"{r['clk_vpp']:11.3f} {drop:6.2f}")
    print(f"detector slope on the resistive netlist, lowest {lowest[0]:.4f} V/Vpp at {lowest[1]} "
          f"(at least {DETECTOR_SLOPE_MIN:g}): {'met' if lowest[0] >= DETECTOR_SLOPE_MIN else 'missed'}")
    print(f"buffer output swing drop at 2.7 GHz, worst {worst[0]:.2f}% at {worst[1]} "
          f"(budget {BUFFER_BUDGET_PCT:g}%): {'met' if worst[0] <= BUFFER_BUDGET_PCT else 'missed'}")
    return lowest[0] >= DETECTOR_SLOPE_MIN and worst[0] <= BUFFER_BUDGET_PCT


def print_compare(rows, worst):
    print("corner end   Z_c ohm  Z_rc ohm  drop%   fres_c GHz fres_rc GHz  Vpp_c  Vpp_rc  drop%   f_c GHz  f_rc GHz")
    for corner, end, c, r, drop in rows:
        print(f"{corner:6} {end:4} {c['z']:8.1f} {r['z']:9.1f} {drop['z']:6.1f}   {c['fres']:10.4f} {r['fres']:11.4f}"
              f"  {c['vpp']:5.3f}  {r['vpp']:6.3f} {drop['vpp']:6.1f}   {c['f']:7.4f}  {r['f']:8.4f}")
    z, vpp = worst["z"], worst["vpp"]
    print(f"tank impedance drop, worst {z[0]:.2f}% at {z[1]} (budget {TANK_BUDGET_PCT:g}%): "
          f"{'met' if z[0] <= TANK_BUDGET_PCT else 'missed'}")
    print(f"swing drop, worst {vpp[0]:.2f}% at {vpp[1]} (budget {SWING_BUDGET_PCT:g}%): "
          f"{'met' if vpp[0] <= SWING_BUDGET_PCT else 'missed'}")
    return z[0] <= TANK_BUDGET_PCT and vpp[0] <= SWING_BUDGET_PCT


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    loss = commands.add_parser("loss", help="loss by net from one AC run at resonance")
    loss.add_argument("run_dir")
    loss.add_argument("raw")
    loss.add_argument("--cell", default="vco_core")
    loss.add_argument("--top", type=int, default=12, help="nets to list")
    loss.add_argument("--drive", nargs=2, default=["vp", "vn"], help="nodes the test current enters and leaves")
    both = commands.add_parser("compare", help="capacitive against resistive figures")
    both.add_argument("capacitive")
    both.add_argument("resistive")
    both.add_argument("--corner", default=",".join(CORNERS))
    blocks = commands.add_parser("periphery", help="detector slope and buffer swing, capacitive against resistive")
    blocks.add_argument("capacitive", help="run folder with spec/detector and buffer/spec/prescaler")
    blocks.add_argument("resistive")
    blocks.add_argument("--corner", default=",".join(CORNERS))
    args = parser.parse_args()
    try:
        if args.command == "loss":
            report = loss_report(args.run_dir, args.raw, args.cell, *args.drive)
            print(f"loss by net at {report['frequency'] / 1e9:.4f} GHz, {args.run_dir}/{args.raw}: "
                  f"wiring takes {report['total_pct']:.2f}% of the tank's power "
                  f"({report['between']} resistors between two nets left out)")
            print("net                                   share%  largest segment%  segment")
            for share, net, segment, name in report["rows"][:args.top]:
                print(f"{net:36} {share:7.3f} {segment:17.3f}  {name}")
            rest = report["rows"][args.top:]
            if rest:
                print(f"{len(rest)} more nets take {sum(row[0] for row in rest):.3f}% together")
            return 0
        if args.command == "periphery":
            return 0 if print_periphery(*compare_periphery(args.capacitive, args.resistive, args.corner.split(","))) else 1
        rows, worst = compare(args.capacitive, args.resistive, args.corner.split(","))
        return 0 if print_compare(rows, worst) else 1
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
