#!/usr/bin/env python3
"""Tank inductor model and tank sizing"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi
CORNERS = ("tt", "slow", "fast")

# Model keys and the scale from the file's unit to SI
MODEL_KEYS = {
    "design": {"frequency_ghz": 1e9, "qd_target": 1.0},
    "winding": {"ls_nh": 1e-9, "rs_dc_ohm": 1.0, "thickness_um": 1e-6, "conductivity_s_per_m": 1.0},
    "coupling": {"cp_ff": 1e-15, "rp_ohm": 1.0},
    "port1": {"cox_ff": 1e-15, "csub_ff": 1e-15, "rsub_ohm": 1.0},
    "port2": {"cox_ff": 1e-15, "csub_ff": 1e-15, "rsub_ohm": 1.0},
}

BUDGET_KEYS = {
    "band": {"f_low_ghz": 1e9, "f_high_ghz": 1e9, "ratio_min": 1.0},
    "fixed": {"loads_pf": 1e-12, "bank_off_pf": 1e-12, "varactor_min_pf": 1e-12, "wiring_pf": 1e-12},
    "bank": {"bits": 1.0, "varactor_steps": 1.0},
    "mim_factor": {"tt": 1.0, "slow": 1.0, "fast": 1.0},
    "varactor": {"min_steps": 1.0},
}
VARACTOR_CORNER_KEYS = {"cmin_pf": 1e-12, "cmax_pf": 1e-12}
PAIR_DEVICE_KEYS = {"l_um": 1.0, "gm_id": 1.0, "width_um": 1.0}

# Fixed MIM below this leaves little room for layout growth
MIM_LOW_PF = 0.15


class TankError(RuntimeError):
    pass


# Input files

def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TankError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TankError(f"{path}: not valid TOML: {error}") from None
    except OSError as error:
        raise TankError(f"{path}: cannot read: {error}") from None


def positive(path, table, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TankError(f"{path}: {table}.{key} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise TankError(f"{path}: {table}.{key} must be positive and finite, got {value!r}")
    return float(value)


def section(path, data, name, keys, allowed_extra=()):
    """One table of positive numbers, scaled to SI."""
    table = data.get(name)
    if not isinstance(table, dict):
        raise TankError(f"{path}: missing table [{name}]")
    unknown = sorted(set(table) - set(keys) - set(allowed_extra))
    if unknown:
        raise TankError(f"{path}: unknown key {name}.{unknown[0]}")
    values = {}
    for key, scale in keys.items():
        if key not in table:
            raise TankError(f"{path}: missing key {name}.{key}")
        values[key] = positive(path, name, key, table[key]) * scale
    return values


def load_model(path):
    """Element values of the pi model in SI units."""
    data = read_toml(path)
    unknown = sorted(set(data) - set(MODEL_KEYS))
    if unknown:
        raise TankError(f"{path}: unknown table or key {unknown[0]}")
    parts = {name: section(path, data, name, keys) for name, keys in MODEL_KEYS.items()}
    return {
        "frequency": parts["design"]["frequency_ghz"],
        "qd_target": parts["design"]["qd_target"],
        "ls": parts["winding"]["ls_nh"],
        "rs_dc": parts["winding"]["rs_dc_ohm"],
        "thickness": parts["winding"]["thickness_um"],
        "conductivity": parts["winding"]["conductivity_s_per_m"],
        "cp": parts["coupling"]["cp_ff"],
        "rp": parts["coupling"]["rp_ohm"],
        "ports": [(parts[name]["cox_ff"], parts[name]["csub_ff"], parts[name]["rsub_ohm"])
                  for name in ("port1", "port2")],
    }


# Skin effect

def skin_depth(frequency, conductivity):
    """Skin depth, "EM Theory and Simulation for Broadband Inductor Design", equation 3.9."""
    return math.sqrt(2.0 / (2 * math.pi * frequency * MU0 * conductivity))


def series_resistance(rs_dc, thickness, conductivity, frequency):
    """Rs at frequency, same thesis, section 3.4.1.

    t_eff = delta (1 - exp(-t/delta)) is equation 3.11, and Rs = Rdc t / t_eff
    follows equations 3.12 and 3.13. It tends to Rdc at low frequency and to the
    square-root rise of equation 3.14 at high frequency.
    """
    if frequency <= 0:
        return rs_dc
    delta = skin_depth(frequency, conductivity)
    t_eff = delta * (1 - math.exp(-thickness / delta))
    return rs_dc * thickness / t_eff


# Two-port network

def port_admittance(cox, csub, rsub, omega):
    """Cox in series with Csub parallel Rsub."""
    z_sub = 1 / (1 / rsub + 1j * omega * csub)
    return 1 / (1 / (1j * omega * cox) + z_sub)


def branch_admittance(model, frequency):
    """P1-P2 branch: Rs + Ls parallel to Cp + Rp."""
    omega = 2 * math.pi * frequency
    rs = series_resistance(model["rs_dc"], model["thickness"], model["conductivity"], frequency)
    return 1 / (rs + 1j * omega * model["ls"]) + 1 / (model["rp"] + 1 / (1j * omega * model["cp"]))


def z_matrix(model, frequency):
    """Z matrix of the pi model with the substrate node as reference."""
    omega = 2 * math.pi * frequency
    y_series = branch_admittance(model, frequency)
    y_port1, y_port2 = (port_admittance(*port, omega) for port in model["ports"])
    y11, y12, y21, y22 = y_series + y_port1, -y_series, -y_series, y_series + y_port2
    det = y11 * y22 - y12 * y21
    if abs(det) == 0:
        raise TankError(f"Y matrix is singular at {frequency / 1e9:g} GHz")
    return ((y22 / det, -y12 / det), (-y21 / det, y11 / det))


def differential_impedance(model, frequency):
    """Zd = Z11 + Z22 - Z12 - Z21, "Inductor Theory and Inductor Measurement Technique", section 2.6."""
    z = z_matrix(model, frequency)
    return z[0][0] + z[1][1] - z[0][1] - z[1][0]


def differential_q(model, frequency):
    zd = differential_impedance(model, frequency)
    return zd.imag / zd.real


def self_resonance(model, start=1e8, stop=1e12):
    """First frequency where Im(Zd) falls through zero."""
    low = start
    if differential_impedance(model, low).imag <= 0:
        raise TankError(f"Im(Zd) is not inductive at {start / 1e9:g} GHz")
    high = low * 1.02
    while differential_impedance(model, high).imag > 0:
        low, high = high, high * 1.02
        if high > stop:
            raise TankError(f"no self-resonance below {stop / 1e9:g} GHz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if differential_impedance(model, middle).imag > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Differential reduction

def port_capacitance(cox, csub, rsub, omega):
    """Parallel-equivalent shunt capacitance of one port at omega.

    Co is Im(Y)/omega of Cox in series with Csub parallel Rsub. It lies between
    Cox (Rsub shorting the substrate) and Cox in series with Csub (Rsub open), and
    keeps the port's susceptance exact at the frequency of the reduction.
    """
    return port_admittance(cox, csub, rsub, omega).imag / omega


def effective_capacitance(cp, co1, co2):
    return cp + co1 * co2 / (co1 + co2)


def parallel_rlc(model, frequency):
    """Parallel R, L, C with the admittance of Zd at one frequency.

    C follows Figure 2.17 of "Inductor Theory and Inductor Measurement
    Technique", section 2.6. R and L are then fitted so that the
    RLC's admittance equals 1/Zd exactly, so L is the bare winding inductance.
    """
    omega = 2 * math.pi * frequency
    y_diff = 1 / differential_impedance(model, frequency)
    co1, co2 = (port_capacitance(*port, omega) for port in model["ports"])
    capacitance = effective_capacitance(model["cp"], co1, co2)
    inductance = 1 / (omega * (omega * capacitance - y_diff.imag))
    return {"r": 1 / y_diff.real, "l": inductance, "c": capacitance, "co1": co1, "co2": co2}


def fit_rs_dc(model, target=None, frequency=None):
    """Rs at DC that gives the target Qd."""
    target = model["qd_target"] if target is None else target
    frequency = model["frequency"] if frequency is None else frequency

    def q_at(rs_dc):
        return differential_q(dict(model, rs_dc=rs_dc), frequency)

    low, high = 1e-9, 1.0
    if q_at(low) < target:
        raise TankError(f"Qd cannot reach {target:g} at {frequency / 1e9:g} GHz: "
                        f"with Rs near zero it is {q_at(low):.3f}")
    while q_at(high) > target:
        high *= 2
        if high > 1e6:
            raise TankError(f"no Rs below 1 Mohm brings Qd down to {target:g}")
    for _ in range(100):
        middle = (low + high) / 2
        if q_at(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Pair capacitance

def pair_differential_capacitance(nmos, pmos):
    """Differential capacitance of a complementary cross-coupled pair.

    Each device's values are totals for one transistor (keys cgs, cgd, cdb).
    Every tank node sees the other side's Cgs and its own Cdb to ground for
    both types, and the four Cgd bridge VP and VN.
    """
    node = nmos["cgs"] + nmos["cdb"] + pmos["cgs"] + pmos["cdb"]
    between = 2 * nmos["cgd"] + 2 * pmos["cgd"]
    return node / 2 + between


def table_device(device, corner, entry, table_dir=None):
    """Cgs, Cgd and Cdb of one transistor from its gm/ID table row."""
    try:
        row = tables.lookup(device, corner, entry["l_um"], entry["gm_id"], table_dir)
    except tables.TableError as error:
        raise TankError(str(error)) from None
    width = entry["width_um"]
    return {name: row[f"{name}_ff_per_um"] * width * 1e-15 for name in ("cgs", "cgd", "cdb")}


# Budget

def load_budget(path):
    data = read_toml(path)
    known = set(BUDGET_KEYS) | {"pair"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise TankError(f"{path}: unknown table or key {unknown[0]}")
    extras = {"fixed": ("pair_pf",), "varactor": CORNERS}
    budget = {name: section(path, data, name, keys, extras.get(name, ()))
              for name, keys in BUDGET_KEYS.items()}
    bits = budget["bank"]["bits"]
    if bits != int(bits):
        raise TankError(f"{path}: bank.bits must be a whole number, got {bits:g}")

    # Varactor per corner
    varactor = data["varactor"]
    budget["varactor_corners"] = {}
    for corner in CORNERS:
        entry = section(path, varactor, corner, VARACTOR_CORNER_KEYS)
        if entry["cmax_pf"] <= entry["cmin_pf"]:
            raise TankError(f"{path}: varactor.{corner}.cmax_pf must exceed cmin_pf")
        budget["varactor_corners"][corner] = entry

    # Pair capacitance, from the tables or as a given value
    fixed = data["fixed"]
    if "pair" in data and "pair_pf" in fixed:
        raise TankError(f"{path}: give either [pair] or fixed.pair_pf, not both")
    if "pair" in data:
        pair = data["pair"]
        unknown = sorted(set(pair) - {"corner", "nmos", "pmos"})
        if unknown:
            raise TankError(f"{path}: unknown key pair.{unknown[0]}")
        corner = pair.get("corner")
        if corner not in CORNERS:
            raise TankError(f"{path}: pair.corner must be one of {', '.join(CORNERS)}, got {corner!r}")
        budget["pair"] = {"corner": corner}
        for device in ("nmos", "pmos"):
            budget["pair"][device] = section(path, pair, device, PAIR_DEVICE_KEYS)
    elif "pair_pf" in fixed:
        budget["pair_pf"] = positive(path, "fixed", "pair_pf", fixed["pair_pf"]) * 1e-12
    else:
        raise TankError(f"{path}: missing key fixed.pair_pf (or a [pair] table)")
    return budget


def pair_capacitance(budget, table_dir=None):
    if "pair" not in budget:
        return budget["pair_pf"]
    pair = budget["pair"]
    devices = {device: table_device(device, pair["corner"], pair[device], table_dir)
               for device in ("nmos", "pmos")}
    return pair_differential_capacitance(devices["nmos"], devices["pmos"])


def size_tank(model, budget, table_dir=None):
    """Fixed MIM, bank LSB and varactor span for the target band."""
    band = budget["band"]
    fixed = budget["fixed"]
    f_low, f_high = band["f_low_ghz"], band["f_high_ghz"]
    if f_low >= f_high:
        raise TankError("band.f_low_ghz must be below band.f_high_ghz")

    # Total tank capacitance at each band end
    rlc_high = parallel_rlc(model, f_high)
    rlc_low = parallel_rlc(model, f_low)
    c_min = 1 / ((2 * math.pi * f_high) ** 2 * rlc_high["l"])
    c_max = 1 / ((2 * math.pi * f_low) ** 2 * rlc_low["l"])

    # Fixed parasitics at the top of the band
    pair = pair_capacitance(budget, table_dir)
    parasitics = {
        "pair": pair,
        "inductor": rlc_high["c"],
        "loads": fixed["loads_pf"],
        "bank_off": fixed["bank_off_pf"],
        "varactor_min": fixed["varactor_min_pf"],
        "wiring": fixed["wiring_pf"],
    }
    fixed_total = sum(parasitics.values())
    mim = c_min - fixed_total
    if mim < 0:
        raise TankError(f"fixed MIM is negative ({mim * 1e12:.4f} pF): the parasitics "
                        f"({fixed_total * 1e12:.4f} pF) exceed the {c_min * 1e12:.4f} pF "
                        f"that reaches {f_high / 1e9:g} GHz")

    # Tuning range split between bank steps and varactor
    ratio = c_max / c_min
    if ratio < band["ratio_min"]:
        raise TankError(f"capacitance ratio {ratio:.4f} is below the minimum {band['ratio_min']:g}")
    tunable = (c_max - rlc_low["c"]) - (c_min - rlc_high["c"])
    steps = 2 ** int(budget["bank"]["bits"]) - 1
    lsb = tunable / (steps + budget["bank"]["varactor_steps"])
    span = budget["bank"]["varactor_steps"] * lsb

    # Varactor range in steps at each corner
    corner_steps = {}
    for corner in CORNERS:
        entry = budget["varactor_corners"][corner]
        corner_lsb = lsb * budget["mim_factor"][corner]
        corner_steps[corner] = (entry["cmax_pf"] - entry["cmin_pf"]) / corner_lsb

    return {
        "l_high": rlc_high["l"], "l_low": rlc_low["l"],
        "c_min": c_min, "c_max": c_max, "ratio": ratio,
        "parasitics": parasitics, "fixed_total": fixed_total, "mim": mim,
        "steps": steps, "lsb": lsb, "bank_range": steps * lsb,
        "varactor_span": span, "varactor_cmax": fixed["varactor_min_pf"] + span,
        "corner_steps": corner_steps, "min_steps": budget["varactor"]["min_steps"],
    }


# SPICE output

def spice_number(value):
    """Engineering notation that ngspice reads back exactly enough."""
    for suffix, scale in (("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0),
                          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def display_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def spice_text(model, source):
    frequency = model["frequency"]
    rs = series_resistance(model["rs_dc"], model["thickness"], model["conductivity"], frequency)
    (cox1, csub1, rsub1), (cox2, csub2, rsub2) = model["ports"]
    n = spice_number
    lines = [
        "* tank_inductor",
        f"* Generated by tools/tank.py from {source}. Do not edit; change the TOML and rerun.",
        f"* Rs is the skin-effect value at {frequency / 1e9:g} GHz (DC {n(model['rs_dc'])} ohm),",
        f"* giving Qd {differential_q(model, frequency):.3f} there.",
        ".subckt tank_inductor p1 p2 sub",
        "",
        "* winding",
        f"rs p1 wind {n(rs)}",
        f"ls wind p2 {n(model['ls'])}",
        "",
        "* coupling with series loss",
        f"cp p1 cpl {n(model['cp'])}",
        f"rp cpl p2 {n(model['rp'])}",
        "",
        "* port 1 oxide and substrate",
        f"cox1 p1 sub1 {n(cox1)}",
        f"csub1 sub1 sub {n(csub1)}",
        f"rsub1 sub1 sub {n(rsub1)}",
        "",
        "* port 2 oxide and substrate",
        f"cox2 p2 sub2 {n(cox2)}",
        f"csub2 sub2 sub {n(csub2)}",
        f"rsub2 sub2 sub {n(rsub2)}",
        ".ends tank_inductor",
        "",
    ]
    return "\n".join(lines)


# Commands

def report(model):
    print(f"tank: model Ls {model['ls'] * 1e9:g} nH, Rs(DC) {model['rs_dc']:.4g} ohm", flush=True)
    print(f"{'f_ghz':>7} {'rs_ohm':>8} {'qd':>7} {'re_zd':>8} {'im_zd':>8} "
          f"{'r_ohm':>8} {'l_nh':>7} {'c_ff':>7}")
    band = [2.2 + 0.1 * k for k in range(6)]
    for f_ghz in [1.0, 1.5, 2.0] + band + [3.0, 4.0, 5.0, 6.0, 8.0]:
        frequency = f_ghz * 1e9
        rs = series_resistance(model["rs_dc"], model["thickness"], model["conductivity"], frequency)
        zd = differential_impedance(model, frequency)
        rlc = parallel_rlc(model, frequency)
        print(f"{f_ghz:7.2f} {rs:8.3f} {zd.imag / zd.real:7.3f} {zd.real:8.3f} {zd.imag:8.2f} "
              f"{rlc['r']:8.1f} {rlc['l'] * 1e9:7.4f} {rlc['c'] * 1e15:7.2f}")

    frequency = model["frequency"]
    rlc = parallel_rlc(model, frequency)
    print(f"qd = {differential_q(model, frequency):.4f}")
    print(f"srf_ghz = {self_resonance(model) / 1e9:.4f}")
    print(f"r_parallel_ohm = {rlc['r']:.2f}")
    print(f"l_parallel_nh = {rlc['l'] * 1e9:.5f}")
    print(f"c_parallel_ff = {rlc['c'] * 1e15:.3f}")
    print(f"co1_ff = {rlc['co1'] * 1e15:.3f}")
    print(f"co2_ff = {rlc['co2'] * 1e15:.3f}")
    return 0


def fit(model, target, frequency):
    rs_dc = fit_rs_dc(model, target, frequency)
    frequency = model["frequency"] if frequency is None else frequency
    q = differential_q(dict(model, rs_dc=rs_dc), frequency)
    print(f"tank: Qd {q:.4f} at {frequency / 1e9:g} GHz", flush=True)
    print(f"rs_dc_ohm = {rs_dc:.4f}")
    return 0


def size(model, budget, table_dir):
    result = size_tank(model, budget, table_dir)
    print(f"tank: band {budget['band']['f_low_ghz'] / 1e9:g} to "
          f"{budget['band']['f_high_ghz'] / 1e9:g} GHz", flush=True)
    for name, value in result["parasitics"].items():
        print(f"{name}_pf = {value * 1e12:.4f}")
    print(f"fixed_parasitics_pf = {result['fixed_total'] * 1e12:.4f}")
    print(f"c_tank_min_pf = {result['c_min'] * 1e12:.4f}")
    print(f"c_tank_max_pf = {result['c_max'] * 1e12:.4f}")
    print(f"c_ratio = {result['ratio']:.4f}")
    print(f"fixed_mim_pf = {result['mim'] * 1e12:.4f}")
    print(f"lsb_ff = {result['lsb'] * 1e15:.3f}")
    print(f"bank_range_pf = {result['bank_range'] * 1e12:.4f}")
    print(f"varactor_span_pf = {result['varactor_span'] * 1e12:.4f}")
    print(f"varactor_cmax_pf = {result['varactor_cmax'] * 1e12:.4f}")
    if result["mim"] < MIM_LOW_PF * 1e-12:
        print(f"tank: note: fixed MIM is below {MIM_LOW_PF} pF; consider a lower Ls", flush=True)

    short = []
    for corner, steps in result["corner_steps"].items():
        print(f"varactor_steps_{corner} = {steps:.3f}")
        if steps < result["min_steps"]:
            short.append(f"{corner} {steps:.3f}")
    if short:
        raise TankError(f"varactor range below {result['min_steps']:g} LSB at " + ", ".join(short))
    return 0


def write_spice(model, source, output):
    text = spice_text(model, display_path(source))
    if output is None:
        sys.stdout.write(text)
        return 0
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(f".{output.name}.tmp")
    temporary.write_text(text)
    temporary.replace(output)
    print(f"tank: wrote {display_path(output)}", file=sys.stderr, flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tank inductor model and tank sizing.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("report", help="Qd across the band, SRF and the parallel RLC")
    command.add_argument("model", type=Path)

    command = commands.add_parser("fit", help="solve Rs at DC for a target Qd")
    command.add_argument("model", type=Path)
    command.add_argument("--qd", type=float, help="target Qd (default: design.qd_target)")
    command.add_argument("--freq-ghz", type=float, help="frequency (default: design.frequency_ghz)")

    command = commands.add_parser("spice", help="write the tank_inductor subcircuit")
    command.add_argument("model", type=Path)
    command.add_argument("-o", "--output", type=Path)

    command = commands.add_parser("size", help="fixed MIM, bank LSB and varactor range")
    command.add_argument("model", type=Path)
    command.add_argument("budget", type=Path)
    command.add_argument("--tables", type=Path, help="folder of gm/ID tables (default: build/tables)")

    args = parser.parse_args(argv)
    model = load_model(args.model)
    if args.command == "report":
        return report(model)
    if args.command == "fit":
        frequency = None if args.freq_ghz is None else args.freq_ghz * 1e9
        return fit(model, args.qd, frequency)
    if args.command == "spice":
        return write_spice(model, args.model, args.output)
    return size(model, load_budget(args.budget), args.tables)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TankError as error:
        print(f"tank: error: {error}", file=sys.stderr)
        sys.exit(1)
