#!/usr/bin/env python3
"""VCO core layout"""

import math
from pathlib import Path

import gdstk

from draw import Row, box, bus_bands, cuts, inverter, mim, mos, pin, place, resistor, snap, stack, tap, tie, write

# Device table (um)
PAIR_P = dict(w=80, l=0.13, ng=8, units=4)
PAIR_DRAIN_BAND = 2.5
PAIR_BUS = 2.0
PAIR_N = dict(w=40, l=0.3, ng=4, units=2)
PAIR_CC = 21.6
PAIR_RG = 23.0
TAIL_A = dict(w=640, l=0.5, ng=20, units=20)
TAIL_B = dict(w=320, l=0.5, ng=10, units=10)
DIODE = dict(w=32, l=0.5, ng=1)
SWITCH = dict(w=400, l=0.13, ng=10, units=2)
LP_SWITCH = dict(w=160, l=0.13, ng=4)
INV_P = dict(w=4, l=0.13, ng=1)
INV_N = dict(w=2, l=0.13, ng=1)
LP_BUFFER_P = dict(w=2, l=0.13, ng=1)
LP_BUFFER_N = dict(w=1, l=0.13, ng=1)
LP_DRIVER_P = dict(w=4, l=0.13, ng=1)
LP_DRIVER_N = dict(w=2, l=0.13, ng=1)
COPY = dict(w=32, l=0.5, ng=1)
SINK = dict(w=50, l=1.0, ng=4)
SINK_SWITCH = dict(w=10, l=0.13, ng=1)
REPLICA = dict(w=5, l=0.13, ng=2)
REPLICA_SWITCH = dict(w=40, l=0.13, ng=4)
DROP = 5.5
SLOPE = 8.3
CVBP = 18.2
BANK_SW = dict(w=16, l=0.13, ng=2)
BANK_CAP = 7.0
BANK_R = 40.0
DRIVER_P = dict(w=2, l=0.13, ng=1)
DRIVER_N = dict(w=1, l=0.13, ng=1)
CFIX = 20.5
RES_W = 0.5

# Varactor sections and their biases (um)
VAR_CAP = 16.3
VARACTOR = dict(w=25, l=0.5, ng=4)
VAR_FEED = 11.5
FEED_PITCH = 1.35
BIAS_DIODE_A = dict(w=4, l=1.0, ng=1)
BIAS_DIODE_B = dict(w=2.4, l=2.0, ng=1)
BIAS_SWITCH_A = dict(w=10, l=0.13, ng=1)
BIAS_SWITCH_B = dict(w=20, l=0.13, ng=2)
BIAS_COPY_A = dict(w=32, l=0.5, ng=1)
BIAS_COPY_B = dict(w=128, l=1.0, ng=4)
BIAS_CAP_A = 18.2
BIAS_CAP_B = 18.2

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "vco_core.gds"


def log(message):
    print(f"vco_core: {message}", flush=True)


TANK_X = 28.0
TANK_W = 14.0
LINE_EDGE = TANK_X - 0.5 * TANK_W
# Via fields onto the lines keep clear of the CS risers and the IREF line at 33.4
LINE_IN = 26.0
LINE_OUT = 32.0
# TopMetal1 strap under each line, 1.64 um from the PMOS gates' plates beside the pair
STRAP_IN = 26.4
STRAP_OUT = 35.0
TM1_SPACE = 1.65
TM2_SPACE = 2.0


def draw_pair(top, y0):
    """Cross-coupled pair, coupling MIMs and gate resistors, centred on x = 0 with the PMOS sources at y0."""
    prow = Row("pair_p", "pmos", PAIR_P, "ABBAABBA", drain_band=PAIR_DRAIN_BAND)
    prow.tap(well=True)
    pbus = bus_bands(prow.unit.finger + 1.0, GP1=0.8, GP2=0.8, VP=PAIR_BUS, VN=PAIR_BUS)
    prow.hookups(pbus, {"A": ("VP", "GP1"), "B": ("VN", "GP2")}, wide_drains=True)
    nrow = Row("pair_n", "nmos", PAIR_N, "ABBA", drain_band=PAIR_DRAIN_BAND)
    nrow.tap(well=False)
    nbus = bus_bands(nrow.unit.finger + 1.0, VN=PAIR_BUS, VP=PAIR_BUS)
    nrow.hookups(nbus, {"A": ("VP", "VN"), "B": ("VN", "VP")}, wide_drains=True)

    px, nx, ny = snap(-0.5 * prow.width), snap(-0.5 * nrow.width), y0 - 3.6
    place(top, prow.cell, px, y0)
    place(top, nrow.cell, nx, ny, x_reflection=True)

    # Strap the NMOS sources to the VSS spine
    box(top, "m2", -nx - 1.0, ny - nrow.source_band[1], SPINE_X, ny + 1.1)
    tap(top, SPINE_X - 1.0, ny - nrow.source_band[1], SPINE_X + 1.0, ny + 1.1, "m2", "m4")

    # Carry the drains out to the TopMetal2 tank lines
    # on a field of vias that reaches down from each P bus and up from each N bus
    vss_low = ny - nrow.source_band[1]
    for side, net in ((-1, "VP"), (1, "VN")):
        for (b0, b1), base, flip, left in ((pbus[net], y0, 1, px), (nbus[net], ny, -1, nx)):
            y_lo, y_hi = sorted((base + flip * b0, base + flip * b1))
            box(top, "m2", side * LINE_IN, y_lo, side * abs(left), y_hi)
            field = (y0 + 1.8, y_hi) if flip > 0 else (y_lo, vss_low - 0.7)
            tap(top, side * LINE_IN, field[0], side * LINE_OUT, field[1], "m2", "tm1")

    # Bring the gate buses out to the resistors and MIMs
    r_y = y0 + pbus["VN"][1] + 1.1
    for side, net in ((-1, "GP2"), (1, "GP1")):
        b0, b1 = pbus[net]
        x_gate = side * 24.3
        box(top, "m2", side * 24.75, y0 + b0, -side * 0.5 * prow.width, y0 + b1)
        cuts(top, "m2", x_gate - 0.35, y0 + b0, x_gate + 0.35, y0 + b1)
        box(top, "m3", x_gate - 0.35, y0 + b0, x_gate + 0.35, r_y + 2.0)
        resistor(top, "rppd", PAIR_RG, x_gate, r_y, -side, w=RES_W)
        stack(top, x_gate, r_y, "m1", "m3")
        inner, outer = sorted((side * 21.5, side * 24.7), key=abs)
        tap(top, min(inner, outer), r_y + 0.6, max(inner, outer), r_y + 2.7, "m3", "tm1")
        box(top, "tm1", min(inner, outer), r_y + 0.6, max(inner, outer), r_y + 4.0)

        # Place the coupling MIM, top plate on the gate, bottom plate on the far tank line
        left = -24.6 if side < 0 else 3.0
        mim(top, PAIR_CC, left, r_y + 3.9)
        bottom = r_y + 7.4
        box(top, "m5", side * 24.0, bottom - 2.0, side * LINE_OUT, bottom + 2.0)
        tap(top, side * 26.8, bottom - 2.0, side * LINE_OUT, bottom + 2.0, "m5", "tm1")

    # Join the resistor ends on VBP
    box(top, "m1", -0.95, r_y - 0.15, 0.95, r_y + 0.15)
    return {"vbp": r_y, "top": r_y + 3.9 + PAIR_CC + 0.6, "tank": r_y + 9.4, "bottom": ny - nbus["VP"][1] - 0.6}


BANK_PITCH = 8.8
# Bit of each bank row from the top, centred on the middle row; None is a dummy row
BANK_ROWS = [None, 3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3, None]
TRUNK_X = -17.34
GROUND_X = 2.05
SPINE_X = 35.0
DRIVER_PITCH = 8.1
VBA_X = -1.0
VBB_X = 1.0
IREF_X = 33.4
COUPLING_X = 31.5
COUPLING_GAP = 2.4
CFIX_STRAP = 12.0
CFIX_CAP = 5.3
GATE_BUS = 1.6
PLATE_TAP = 3.0
BIAS_GAP = 2.4
SLEEP_X = -24.0


def trunk(bit, inverted):
    return TRUNK_X + 4 * bit + (0 if inverted else 2)


def draw_bank_row(top, switch, y0, bit):
    """One bank unit across the axis, or a dummy with every node on VSS when bit is None."""
    # Place the tank MIMs under the tank lines
    for side in (-1, 1):
        left = -32.5 if side < 0 else 25.5
        mim(top, BANK_CAP, left, y0 + 0.6)
        if bit is None:
            box(top, "tm1", side * 26.0, y0 + 3.25, side * 22.3, y0 + 4.95)
            box(top, "m5", side * 25.0, y0 + 3.5, side * 22.84, y0 + 4.7)
            stack(top, side * 23.15, y0 + 4.1, "m5", "tm1")

    # Lay the switch on its side, fingers along x and the gate strip at the left end
    finger = switch.finger
    xs, ys = snap(0.5 * finger), y0 + 3.0
    place(top, switch.cell, xs, ys, rotation=math.pi / 2)

    # Strap the drain on the left half and the sources on the right half
    middle = xs - 0.5 * finger
    for y in switch.drains():
        box(top, "m1", xs - finger + 0.1, ys + y - 0.125, middle - 0.4, ys + y + 0.125)
        cuts(top, "m1", xs - finger + 0.1, ys + y - 0.125, middle - 0.4, ys + y + 0.125)
    for y in switch.sources():
        box(top, "m1", middle + 0.4, ys + y - 0.125, xs - 0.1, ys + y + 0.125)
        cuts(top, "m1", middle + 0.4, ys + y - 0.125, xs - 0.1, ys + y + 0.125)
    drain = (ys + switch.drains()[0] - 0.15, ys + switch.drains()[-1] + 0.15)
    source = (ys, ys + switch.width)

    # Run A from the left MIM and B from the right MIM, both stacks at one height
    # on Metal4 strips beside them, which join the bottom plates through via fields
    box(top, "m2", -25.4, drain[0], middle - 0.35, drain[1])
    box(top, "m2", middle + 0.15, source[0], 25.4, source[1])
    strip = (y0 + 3.0, y0 + 5.0)
    for x0, x1 in ((-25.4, middle - 0.75), (middle + 0.4, 25.4)):
        box(top, "m4", x0, strip[0], x1, strip[1])
    for x0, x1 in ((-25.4, -21.6), (21.6, 25.4)):
        tap(top, x0, y0 + 2.6, x1, y0 + 6.5, "m4", "m5")
        box(top, "m2", x0, min(drain[0], source[0]), x1, max(drain[1], source[1]))
        tap(top, x0, min(drain[0], source[0]), x1, max(drain[1], source[1]), "m2", "m4")

    # Drop the strips to the switch, left of the bit 3 trunk and right of the ground trunk
    for x0, x1, band in ((trunk(3, False) + 0.4, middle - 0.75, drain), (middle + 0.4, GROUND_X - 0.55, source)):
        box(top, "m3", x0, min(band[0], strip[0]), x1, max(band[1], strip[1]))
        cuts(top, "m2", x0, band[0], x1, band[1])
        cuts(top, "m3", x0, strip[0], x1, strip[1])

    # Add the bias resistors, BITB ends joined on Metal4
    resistor(top, "rhigh", BANK_R, -21.06, y0 + 0.75, 1, w=RES_W)
    resistor(top, "rhigh", BANK_R, 21.06, y0 + 2.1, -1, w=RES_W)
    stack(top, -21.06, y0 + 0.75, "m1", "m2")
    box(top, "m2", -21.21, y0 + 0.55, -20.91, drain[1])
    stack(top, 21.06, y0 + 2.1, "m1", "m2")
    box(top, "m2", 20.91, y0 + 1.9, 21.21, source[1])
    stack(top, 19.5, y0 + 0.75, "m1", "m4")
    stack(top, -19.5, y0 + 2.1, "m1", "m4")
    box(top, "m4", -19.7, y0 + 0.55, 19.7, y0 + 2.3)

    # Tie the substrate above the switch
    tie_y = ys + switch.width + 0.9
    tie(top, xs - finger + 0.4, tie_y, GROUND_X + 0.25, tie_y + 0.5, substrate=True)
    stack(top, GROUND_X, tie_y + 0.25, "m1", "m3")

    # Carry the gate strip up to its via, level with the tie
    gate_x, gate_y = xs - finger - 0.35, tie_y + 0.25
    box(top, "m1", gate_x - 0.16, ys + switch.gate[0], gate_x + 0.16, gate_y + 0.15)
    stack(top, gate_x, gate_y, "m1", "m2")

    # Connect the gate to its trunk, or every node to VSS
    if bit is None:
        box(top, "m2", gate_x - 0.2, gate_y - 0.2, GROUND_X + 0.3, gate_y + 0.2)
        box(top, "m2", middle - 0.5, drain[0], middle + 0.5, drain[1])
        for y_lo, y_hi in ((gate_y - 0.2, gate_y + 0.2), source):
            cuts(top, "m2", GROUND_X - 0.15, y_lo, GROUND_X + 0.15, y_hi)
        cuts(top, "m3", GROUND_X - 0.3, y0 + 0.55, GROUND_X + 0.3, y0 + 2.3)
    else:
        x = trunk(bit, False)
        box(top, "m2", min(x, gate_x) - 0.2, gate_y - 0.2, max(x, gate_x) + 0.2, gate_y + 0.2)
        cuts(top, "m2", x - 0.15, gate_y - 0.2, x + 0.15, gate_y + 0.2)
        x = trunk(bit, True)
        cuts(top, "m3", x - 0.15, y0 + 0.55, x + 0.15, y0 + 2.3)


def draw_bank(top, y_top):
    switch = mos("nmos", BANK_SW["w"], BANK_SW["l"], BANK_SW["ng"])
    for index, bit in enumerate(BANK_ROWS):
        draw_bank_row(top, switch, y_top - BANK_PITCH * (index + 1), bit)
    return y_top - BANK_PITCH * len(BANK_ROWS)


def draw_drivers(top, y0, y_top):
    """Per bit xib and xid under the BITB and BIT trunks, xin a row below; returns the CODE pads."""
    nmos = mos("nmos", DRIVER_N["w"], DRIVER_N["l"], DRIVER_N["ng"])
    pmos = mos("pmos", DRIVER_P["w"], DRIVER_P["l"], DRIVER_P["ng"])
    y_code = y0 - DRIVER_PITCH
    y_jog = y0 - 1.9
    rail = (y0 + 4.6, y0 + 5.0)
    pads = []
    for bit in range(4):
        x_bias, x_drive = trunk(bit, True) - 0.66, trunk(bit, False) - 0.66
        x_code = x_drive - 1.01

        # Draw xib with its source on the VBB rail and xid with its source on VDD
        inverter(top, nmos, pmos, x_bias, y0, stub=0.5)
        stack(top, x_bias + pmos.stripes[0], 0.5 * sum(rail), "m1", "m2")
        inverter(top, nmos, pmos, x_drive, y0, stub=1.4)
        for x in (x_bias, x_drive):
            out = x + 0.66
            box(top, "m3", out - 0.15, y0 + 3.7, out + 0.15, y_top - 0.3)
            cuts(top, "m2", out - 0.15, y0 + 3.7, out + 0.15, y0 + 4.1)

        # Draw xin a row below, CODEB up to the xid input
        inverter(top, nmos, pmos, x_code, y_code)
        codeb = x_code + 0.66
        cuts(top, "m2", codeb - 0.15, y_code + 3.7, codeb + 0.15, y_code + 4.1)
        box(top, "m3", codeb - 0.15, y_code + 3.7, codeb + 0.15, y0 + 1.8)
        cuts(top, "m2", codeb - 0.15, y0 + 1.5, codeb + 0.15, y0 + 1.8)

        # Run CODE from the xin input to the xib input on Metal3
        x_in, x_out = x_code - 0.35, x_bias - 0.35
        stack(top, x_in, y_code + 1.65, "m2", "m3")
        box(top, "m3", x_in - 0.15, y_code + 1.5, x_in + 0.15, y_jog + 0.15)
        box(top, "m3", x_out - 0.15, y_jog - 0.15, x_in + 0.15, y_jog + 0.15)
        box(top, "m3", x_out - 0.15, y_jog - 0.15, x_out + 0.15, y0 + 1.8)
        cuts(top, "m2", x_out - 0.15, y0 + 1.5, x_out + 0.15, y0 + 1.8)
        pads.append((x_in, y_code + 1.65))

    # Run the VBB rail over the xib sources to the riser
    box(top, "m2", trunk(0, True) - 0.86, rail[0], VBB_X + 0.2, rail[1])
    stack(top, VBB_X, 0.5 * sum(rail), "m2", "m4")

    # Run the rails of both rows out to the spines and the VSS trunk down from the bank
    left, right = TRUNK_X - 1.5, trunk(3, False) + 1.0
    for y, tie_y in ((y0, y0 + 5.4), (y_code, y_code + 4.9)):
        tie(top, left, y - 1.2, SPINE_X, y - 0.6, substrate=True)
        tie(top, -SPINE_X, tie_y, right, tie_y + 0.6)
        box(top, "nwell", -SPINE_X - 0.3, y + 1.99, right + 0.3, tie_y + 0.9)
        stack(top, SPINE_X, y - 0.9, "m1", "m4", width=2.0)
        stack(top, -SPINE_X, tie_y + 0.3, "m1", "m4", width=2.0)
    box(top, "m3", GROUND_X - 0.3, y0 - 1.2, GROUND_X + 0.3, y_top)
    stack(top, GROUND_X, y0 - 0.9, "m1", "m3")
    return pads


def draw_varactor(top, y_top):
    """Bias devices, varactor sections and feeds below the drivers, coupling MIMs and CFIX at the bottom.

    Returns the lowest M5 edge and the heights where IREF, VBB and EN enter the block.
    """
    # Lay the VBB and VBA copies on their side, sources and well tie at the left end, gates and drains at the right end
    copy = Row("bias_copy", "pmos", BIAS_COPY_B, ["B", "A"], dummies=False,
               others={"A": mos("pmos", BIAS_COPY_A["w"], BIAS_COPY_A["l"], BIAS_COPY_A["ng"])})
    copy.tap(well=True)
    buses = bus_bands(copy.unit.finger + 1.0, VBA=0.4, VBB=0.4, IREF=0.4)
    copy.hookups(buses, {"A": ("VBA", "IREF"), "B": ("VBB", "IREF")})
    cx, cy = snap(-0.5 * (buses["IREF"][1] - 1.4)), y_top - 1.0
    place(top, copy.cell, cx, cy, rotation=-math.pi / 2)
    supply = (cy - copy.width, cy)
    supply_y = 0.5 * sum(supply)

    # Tie its well along the whole length as well, for LU.a
    tie(top, cx - 1.1, supply[1] + 0.5, cx + copy.unit.finger, supply[1] + 1.0)
    for layer in ("activ", "m1"):
        box(top, layer, cx - 1.1, supply[1] - 0.2, cx - 0.6, supply[1] + 0.7)
    box(top, "nwell", cx - 1.4, supply[1], cx + copy.unit.finger + 0.31, supply[1] + 1.3)

    # Feed its source and well from the VDD spine along its top edge, clear of the bias switches,
    # and its gate from the IREF line
    feed = (supply[1] - 1.5, supply[1])
    box(top, "m2", -SPINE_X, feed[0], cx, feed[1])
    stack(top, -SPINE_X, 0.5 * sum(feed), "m2", "m4", width=2.0)
    box(top, "m2", cx + buses["IREF"][0], supply_y - 0.3, IREF_X + 0.3, supply_y + 0.3)
    cuts(top, "m2", IREF_X - 0.15, supply_y - 0.3, IREF_X + 0.15, supply_y + 0.3)

    # Carry each drain hookup on to its riser
    drain_y = {}
    for slot, x, device in copy.slots:
        y = cy - copy.vias(x, device)[0]
        riser = VBA_X if slot == "A" else VBB_X
        box(top, "m3", riser - 0.15, y - 0.15, cx + copy.unit.finger - 0.9, y + 0.15)
        stack(top, riser, y, "m3", "m4")
        drain_y[slot] = y

    # Place the two bias diodes right of the risers, buses out to them, sources apart for the sleep switches
    diodes = Row("bias_diode", "nmos", BIAS_DIODE_A, ["A", "B"], dummies=False, apart="AB",
                 others={"B": mos("nmos", BIAS_DIODE_B["w"], BIAS_DIODE_B["l"], BIAS_DIODE_B["ng"])})
    tall = max(device.finger for _, _, device in diodes.slots)
    buses = bus_bands(tall + 0.95, VBA=0.4, VBB=0.4)
    dx = VBB_X + 1.5
    diodes.hookups(buses, {"A": ("VBA", "VBA"), "B": ("VBB", "VBB")})
    dy = snap(supply[0] - 1.0 - buses["VBB"][1])
    place(top, diodes.cell, dx, dy)
    stack(top, SPINE_X, dy - 0.85, "m1", "m4", width=2.0)
    for net, x in (("VBA", VBA_X), ("VBB", VBB_X)):
        b0, b1 = buses[net]
        box(top, "m2", x - 0.2, dy + b0, dx, dy + b1)
        stack(top, x, dy + 0.5 * (b0 + b1), "m2", "m4")

    # Put both sleep switches left of the copy, their tie running on under the diodes to the VSS spine
    switches = Row("bias_switch", "nmos", BIAS_SWITCH_A, ["A", "B"], dummies=False,
                   others={"B": mos("nmos", **BIAS_SWITCH_B)})
    switches.tap(well=False)
    buses = bus_bands(switches.unit.finger + 0.95, VBAS=0.4, VBBS=0.4, EN=0.4)
    switches.hookups(buses, {"A": ("VBAS", "EN"), "B": ("VBBS", "EN")})
    place(top, switches.cell, SLEEP_X, dy)
    switch_end = SLEEP_X + switches.width
    diodes.tap(well=False, join=False, left=switch_end - dx, right=SPINE_X - dx)
    box(top, "m2", EN_DOWN_X - 0.3, dy + buses["EN"][0], SLEEP_X, dy + buses["EN"][1])
    cuts(top, "m2", EN_DOWN_X - 0.15, dy + buses["EN"][0], EN_DOWN_X + 0.15, dy + buses["EN"][1])

    # Run each diode's source left along the band to a riser beside the switches,
    # VBAS on Metal2 and VBBS over it on Metal3
    route = (dy + 0.15, dy + 0.65)
    for (slot, x, device), net, riser in zip(diodes.slots, ("VBAS", "VBBS"), (switch_end + 0.6, switch_end + 1.5)):
        source = dx + x + device.stripes[0]
        if net == "VBAS":
            box(top, "m2", riser - 0.15, route[0], source + 0.125, route[1])
            cuts(top, "m2", riser - 0.15, route[0], riser + 0.15, route[1])
        else:
            box(top, "m2", source - 0.15, route[0], source + 0.15, route[1])
            cuts(top, "m2", source - 0.15, route[0], source + 0.15, route[1])
            box(top, "m3", riser - 0.15, route[0], source + 0.15, route[1])
        b0, b1 = buses[net]
        box(top, "m3", riser - 0.15, route[0], riser + 0.15, dy + b1)
        box(top, "m2", switch_end, dy + b0, riser + 0.15, dy + b1)
        cuts(top, "m2", riser - 0.15, dy + b0, riser + 0.15, dy + b1)
    en = (dy + buses["EN"][0], dy + buses["EN"][1])

    # Place the varactor row, sources and drains on VTUNE, gates of section A outermost
    row = Row("varactor", "nmos", VARACTOR, ["PA", "PB", "NB", "NA"], dummies=False)
    buses = bus_bands(row.unit.finger + 1.0, VTUNE=0.4, GPA=GATE_BUS, GNA=GATE_BUS, GPB=GATE_BUS, GNB=GATE_BUS)
    rx = snap(-0.5 * row.width)
    ry = snap(dy - 1.6 - max(buses.values())[1])
    row.tap(well=False, join=False, left=-9.8 - rx, right=SPINE_X - rx)
    row.hookups(buses, {slot: ("VTUNE", "G" + slot) for slot in ("PA", "PB", "NB", "NA")}, wide_gates=True)
    box(row.cell, "m2", -0.9, row.source_band[0], 0, row.source_band[1])
    box(row.cell, "m2", -0.9, buses["VTUNE"][0], 0, buses["VTUNE"][1])
    box(row.cell, "m3", -0.8, row.source_band[0], -0.4, buses["VTUNE"][1])
    cuts(row.cell, "m2", -0.8, row.source_band[0], -0.4, row.source_band[1])
    cuts(row.cell, "m2", -0.8, buses["VTUNE"][0], -0.4, buses["VTUNE"][1])
    place(top, row.cell, rx, ry)
    stack(top, SPINE_X, ry - 0.85, "m1", "m4", width=2.0)
    pin(top, "VTUNE", "m2", rx - 0.9, ry + buses["VTUNE"][0], rx, ry + buses["VTUNE"][1])

    # Lay each feed as three segments in series, folded over three rows under the varactors,
    # gate end on the first row, bias ends joined across the axis on Metal1 on the third
    t_a = ry - 2.2
    rows = {"A": [t_a - FEED_PITCH * k for k in range(3)],
            "B": [t_a - FEED_PITCH * (k + 3) for k in range(3)]}
    outer, inner = COUPLING_X, COUPLING_X - VAR_CAP
    drops = {"A": outer - 10.5, "B": inner - 1.1}
    for section, riser in (("A", VBA_X), ("B", VBB_X)):
        y1, y2, y3 = rows[section]
        for side in (-1, 1):
            gate = side * drops[section]
            fold = resistor(top, "rppd", VAR_FEED, gate, y1, -side, w=RES_W)
            box(top, "m1", fold - 0.15, y2 - 0.15, fold + 0.15, y1 + 0.15)
            resistor(top, "rppd", VAR_FEED, fold, y2, side, w=RES_W)
            box(top, "m1", gate - 0.15, y3 - 0.15, gate + 0.15, y2 + 0.15)
            end = resistor(top, "rppd", VAR_FEED, gate, y3, -side, w=RES_W)
        box(top, "m1", -end, y3 - 0.15, end, y3 + 0.15)
        stack(top, riser, y3, "m1", "m4")

    # Drop the risers from the copies to their bias rows
    box(top, "m4", VBA_X - 0.2, rows["A"][2] - 0.2, VBA_X + 0.2, drain_y["A"] + 0.2)
    box(top, "m4", VBB_X - 0.2, rows["B"][2] - 0.2, VBB_X + 0.2, drain_y["B"] + 0.2)

    # Place the coupling MIMs under the tank lines, section A above B
    a_top = rows["B"][2] - 2.15
    a_bottom = a_top - VAR_CAP
    b_top = a_bottom - COUPLING_GAP
    b_bottom = b_top - VAR_CAP
    for side in (-1, 1):
        left = -outer if side < 0 else inner
        for bottom in (a_bottom, b_bottom):
            mim(top, VAR_CAP, left, bottom)

    # Bring each gate bus out to its drop, through the feed's gate end, down to the bottom plate
    for section, y_feed, y_cap in (("A", rows["A"][0], a_top), ("B", rows["B"][0], b_top)):
        for side, net in ((-1, "GP" + section), (1, "GN" + section)):
            b0, b1 = buses[net]
            x = side * drops[section]
            edge = rx if side < 0 else -rx
            box(top, "m2", x + 0.5 * side, ry + b0, edge, ry + b1)
            cuts(top, "m2", x - 0.5, ry + b0, x + 0.5, ry + b1)
            box(top, "m3", x - 0.5, y_cap - PLATE_TAP, x + 0.5, ry + b1)
            stack(top, x, y_feed, "m1", "m3")

            # Reach under the bottom plate; section B's drop sits beside its MIM, so it jogs in
            plate = x if section == "A" else side * (inner + 0.7 + 1.5)
            low, high = sorted((plate - 1.5, plate + 1.5))
            box(top, "m3", min(low, x - 0.5), y_cap - PLATE_TAP, max(high, x + 0.5), y_cap - 0.5)
            tap(top, low, y_cap - PLATE_TAP, high, y_cap - 0.5, "m3", "m5")

    # Lay the bias MIMs over the bias and varactor rows, bottom plates joined on Metal5 to VSS
    gap = 0.5 * BIAS_GAP
    cap_bottom = t_a + 2.6
    mim(top, BIAS_CAP_A, -gap - BIAS_CAP_A, cap_bottom)
    mim(top, BIAS_CAP_B, gap, cap_bottom)
    height = min(BIAS_CAP_A, BIAS_CAP_B)
    box(top, "m5", -gap - 0.6, cap_bottom - 0.6, gap + 0.6, cap_bottom + height + 0.6)
    vss_y = cap_bottom + 0.5 * height
    right = gap + BIAS_CAP_B
    box(top, "m4", right - 2.0, vss_y - 1.0, SPINE_X, vss_y + 1.0)
    cuts(top, "m4", right + 0.05, vss_y - 1.0, right + 0.55, vss_y + 1.0)

    # Tab each top plate down to an island on its riser at the VBA feed row
    for side, riser in ((-1, VBA_X), (1, VBB_X)):
        x = side * (gap + 1.7)
        box(top, "tm1", x - 0.85, t_a - 0.85, x + 0.85, cap_bottom + 2.0)
        stack(top, x, t_a, "m4", "tm1")
        box(top, "m4", min(x, riser) - 0.2, t_a - 0.2, max(x, riser) + 0.2, t_a + 0.2)

    # Place CFIX between the coupling columns, top plate to the VP MIMs, bottom plate to the VN MIMs
    middle = 0.5 * (a_top + b_bottom)
    fix = middle - 0.5 * CFIX
    mim(top, CFIX, -0.5 * CFIX, fix)
    reach = min(0.5 * (VAR_CAP + COUPLING_GAP), 0.5 * CFIX - 1.2)
    half = 0.5 * CFIX_STRAP
    x_tm1 = 0.5 * CFIX + 1.7
    for y in (middle - reach, middle + reach):
        box(top, "tm1", -inner - 0.5, y - half, -0.5 * CFIX + 1.0, y + half)
        box(top, "m5", 0.5 * CFIX, y - half, inner - 1.2, y + half)
        box(top, "tm1", x_tm1, y - half, inner + 0.5, y + half)
        cuts(top, "m5", x_tm1, y - half, inner - 0.88, y + half)

        # Lift the VN strip onto a TopMetal2 bar that joins its line
        box(top, "tm2", x_tm1, y - half, LINE_EDGE, y + half)
        cuts(top, "tm1", x_tm1, y - half, LINE_EDGE, y + half)

    # Lift CFIX's top plate and the VP strips onto a TopMetal2 sheet that joins the VP line
    # (2 um from the VN bars and caps, and under 30 um across, so that it needs no slit)
    edge = 0.5 * CFIX + 0.05
    right = x_tm1 - TM2_SPACE
    box(top, "tm2", -LINE_EDGE, middle - edge, right, middle + edge)
    cuts(top, "tm1", -0.5 * CFIX + 0.1, middle - 0.5 * CFIX, right, middle + 0.5 * CFIX)
    for y in (middle - reach, middle + reach):
        box(top, "tm2", -LINE_EDGE, y - half, -0.5 * CFIX, y + half)
        cuts(top, "tm1", -LINE_EDGE, y - half, -0.5 * CFIX, y + half)

    # Join the bottom plate to VN above and below the MIM too, on TopVia1 arrays under
    # TopMetal1 and TopMetal2 caps that run over to the VN bars
    cap_left = -0.5 * CFIX + 1.0 + TM1_SPACE
    for sign in (1, -1):
        near1 = middle + sign * (0.5 * CFIX + 0.04 + TM1_SPACE)
        near2 = middle + sign * (edge + TM2_SPACE)
        far = middle + sign * (0.5 * CFIX + CFIX_CAP)
        box(top, "m5", cap_left, middle + sign * 0.5 * CFIX, 0.5 * CFIX, far)
        cuts(top, "m5", cap_left, near1, 0.5 * CFIX, far)
        box(top, "tm1", cap_left, near1, x_tm1 + 1.0, far)
        box(top, "tm2", cap_left, near2, LINE_EDGE, far)
        cuts(top, "tm1", cap_left, near2, x_tm1 - 0.1, far)
    return {"bottom": min(b_bottom, fix) - 0.6, "iref": supply_y, "vbb": drain_y["B"], "en": en}


def line_spans(bottom, top_edge, bank_top):
    """Heights of the TopMetal1 strap under each tank line, broken around the bank's dummy MIMs."""
    spans, start = [], bottom
    for index, bit in reversed(list(enumerate(BANK_ROWS))):
        if bit is None:
            y0 = bank_top - BANK_PITCH * (index + 1)
            spans.append((start, y0 + 0.56 - TM1_SPACE))
            start = y0 + 0.64 + BANK_CAP + TM1_SPACE
    return spans + [(start, top_edge)]


def side_bus(top, origin, flip, band, x_to, half=0.15, far=None):
    """Carry a row bus on Metal2 out to a vertical at x_to, half wide; returns the bus's heights in the top cell.

    The bus runs over the row from its origin to far, by default the mirror of the origin about x = 0.
    """
    x_row, y_row = origin
    far = -x_row if far is None else far
    y_lo, y_hi = sorted((y_row + flip * band[0], y_row + flip * band[1]))
    reach = max(0.3, half + 0.05)
    box(top, "m2", min(x_row, x_to - reach), y_lo, max(far, x_to + reach), y_hi)
    cuts(top, "m2", x_to - half, y_lo, x_to + half, y_hi)
    return y_lo, y_hi


VBP_X = -0.9
# Half widths of the side lines that carry the tail current; the rest are 0.3 um
SIDE_HALF = {"TAIL": 3.1, "TAILB": 2.05}
CS_X = 25.35
CS_HALF = 0.4
SIDES = {"TAIL": -24.1, "VDD": -27.7, "ENB": -28.9, "LPG": -30.1, "LP": -31.3, "IREF": IREF_X, "TAILB": 22.55,
         "NB": 27.7, "EN": 28.9, "REP": 30.1}
# EN also runs down the left edge to the varactor bias, under the VP line as IREF runs under VN
EN_DOWN_X = -33.4
# Mirror rows, A units on TAIL and B units on TAILB, with the reference diode near the middle
TAIL_ROWS = ["AABAABADABAABAABWR", "ABAABAABAABAABACI"]
# LP buffer left of the bias row; both stages take the pitch that the 4 um PMOS over the 2 um NMOS needs
LP_BUFFER_X = -16.0
LP_BUFFER_PITCH = 7.0


def draw_tail(top, y0, cs_y):
    """Enable and low-current switches, tail mirror and VBP bias above the pair.

    Returns the top edge, the height of VBP and the heights where EN leaves for the varactor bias.
    """
    spans = {net: [] for net in SIDES}

    # Place the enable switch with the low-current switch between its halves, flipped so that CS faces the pair
    switch = Row("switch", "pmos", SWITCH, ["S", "L", "S"], dummies=False, others={"L": mos("pmos", **LP_SWITCH)})
    buses = bus_bands(switch.unit.finger + 1.0, TAILB=2.0, CS=1.0, ENB=0.4, LPG=0.4)
    sx, sy = snap(-0.5 * switch.width), y0 + max(high for _, high in buses.values()) + 0.2
    switch.hookups(buses, {"S": ("CS", "ENB"), "L": ("TAILB", "LPG")})
    place(top, switch.cell, sx, sy, x_reflection=True)
    box(top, "nwell", sx - 1.5, sy - switch.unit.finger - 0.31, -sx + 1.5, sy + 0.6)

    # Bridge the low-current switch's drain strap to its bus on Metal2 too, beside its gate via,
    # since its single riser and vias alone cost about 5 mV at 0.5 mA
    x, device = next((x, device) for slot, x, device in switch.slots if slot == "L")
    box(switch.cell, "m2", x + 0.1, switch.bands(device)[1][0], x + 0.5 * device.width, buses["TAILB"][0])

    # Tie the well beside the switch, up into the mirror's tie
    for edge in (sx - 1.1, -sx + 0.6):
        tie(top, edge, sy - switch.unit.finger, edge + 0.5, sy + 0.4)
    for side in (-1, 1):
        _, y = side_bus(top, (sx, sy), -1, buses["CS"], side * CS_X, CS_HALF)
        box(top, "m3", side * CS_X - CS_HALF, cs_y, side * CS_X + CS_HALF, y)
    for net in ("ENB", "TAILB", "LPG"):
        spans[net].append(side_bus(top, (sx, sy), -1, buses[net], SIDES[net], SIDE_HALF.get(net, 0.15)))
    spans["TAIL"].append(side_bus(top, (sx, sy), -1, switch.source_band, SIDES["TAIL"], SIDE_HALF["TAIL"]))

    # Double the source band on Metal3 from the TAIL line across the switch, where no riser runs
    inner = SIDES["TAIL"] + SIDE_HALF["TAIL"]
    box(top, "m3", inner - 0.1, sy - 3.0, -sx, sy - switch.source_band[0])
    cuts(top, "m2", inner, sy - switch.source_band[1], -sx, sy - switch.source_band[0])

    # Build the mirror array, the replica and its sleep switch at the end of one row, copy and inverter PMOS at the other's
    others = {"B": mos("pmos", TAIL_B["w"] / TAIL_B["units"], TAIL_B["l"], TAIL_B["ng"] // TAIL_B["units"]),
              "D": mos("pmos", **DIODE), "C": mos("pmos", **COPY), "R": mos("pmos", **REPLICA),
              "W": mos("pmos", **REPLICA_SWITCH), "I": mos("pmos", **INV_P)}
    extras = [{"REP": 0.4, "RS": 0.4, "ENB": 0.4}, {"NB": 0.4, "ENB": 0.4, "EN": 0.4}]
    nets = {"A": ("TAIL", "IREF"), "B": ("TAILB", "IREF"), "D": ("IREF", "IREF"), "C": ("NB", "IREF"),
            "R": ("REP", "REP", "RS"), "W": ("RS", "ENB"), "I": ("ENB", "EN")}
    y = sy + 1.5
    for letter, spec in (("A", TAIL_A), ("B", TAIL_B)):
        if sum(order.count(letter) for order in TAIL_ROWS) != spec["units"]:
            raise SystemExit(f"vco_core: the mirror rows do not hold every {letter} unit of the tail")
    reach = 0.0
    for index, (order, extra) in enumerate(zip(TAIL_ROWS, extras)):
        row = Row(f"tail_{index}", "pmos", TAIL_A, list(order), dummies=False, others=others, apart="R")
        row.tap(well=True)
        buses = bus_bands(row.unit.finger + 0.95, TAIL=1.0, TAILB=0.8, IREF=0.4, **extra)
        row.hookups(buses, nets)
        origin = (snap(-0.5 * row.width), y)
        place(top, row.cell, *origin)
        for net, band in buses.items():
            if net in SIDES:
                spans[net].append(side_bus(top, origin, 1, band, SIDES[net], SIDE_HALF.get(net, 0.15)))
        # Keep the supply band off the replica's source, which is apart on RS
        far = origin[0] + row.joined()[-1][1]
        spans["VDD"].append(side_bus(top, origin, 1, (-1.1, row.source_band[1]), SIDES["VDD"], far=far))
        if "EN" in buses:
            en_down = side_bus(top, origin, 1, buses["EN"], EN_DOWN_X)
        reach = max(reach, 0.5 * row.width)
        y += max(buses.values())[1] + 2.0
    array_top = y - 2.0

    # Tie the top row's well above its buses too and merge the rows' wells, since a 32 um finger
    # reaches past the 20 um of LU.a from the tie under its own row
    band = (array_top + 0.6 - origin[1], array_top + 1.1 - origin[1])
    tie(top, origin[0], origin[1] + band[0], -origin[0], origin[1] + band[1])
    cuts(top, "m1", origin[0], origin[1] + band[0], -origin[0], origin[1] + band[1])
    top_tie = side_bus(top, origin, 1, band, SIDES["VDD"])
    spans["VDD"].append(top_tie)
    box(top, "nwell", -reach - 0.6, sy + 0.1, reach + 0.6, array_top + 1.4)

    # Add the VBP bias NMOS with their sleep switches at either side, then the inverter NMOS
    bias = Row("bias", "nmos", SINK, ["S", "N", "K", "T", "I"], dummies=False, apart="NK",
               others={"S": mos("nmos", **SINK_SWITCH), "T": mos("nmos", **SINK_SWITCH), "I": mos("nmos", **INV_N)})
    buses = bus_bands(bias.unit.finger + 0.95, NB=0.4, VBP=0.4, NBS=0.4, SKS=0.4, ENB=0.4, EN=0.4)
    bias.hookups(buses, {"S": ("NBS", "EN"), "N": ("NB", "NB", "NBS"), "K": ("VBP", "NB", "SKS"), "T": ("SKS", "EN"),
                         "I": ("ENB", "EN")})

    # Centre the gap between xnb and xsink on the VBP riser, and run the row's tie on left under the LP buffer
    sink_x = next(x for slot, x, _ in bias.slots if slot == "K")
    origin = (snap(VBP_X + 0.5 - sink_x), array_top + 3.5)
    right = origin[0] + bias.width
    bias.tap(well=False, left=LP_BUFFER_X - 0.8 - origin[0], right=SPINE_X - origin[0])
    place(top, bias.cell, *origin)
    box(top, "m2", right, origin[1] - 1.1, SPINE_X, origin[1] + bias.source_band[1])
    stack(top, SPINE_X, origin[1] - 0.85, "m1", "m4", width=2.0)
    for net in ("NB", "ENB", "EN"):
        spans[net].append(side_bus(top, origin, 1, buses[net], SIDES[net], far=right))
    draw_lp_buffer(top, origin[1], spans)
    vbp_y = origin[1] + 0.5 * sum(buses["VBP"])
    box(top, "m2", VBP_X - 0.3, vbp_y - 0.2, 5.0, vbp_y + 0.2)
    stack(top, VBP_X, vbp_y, "m2", "m4")

    # Drop from REP to VBP through the replica resistor
    drop_y = origin[1] + max(buses.values())[1] + 1.0
    far = resistor(top, "rppd", DROP, SIDES["REP"], drop_y, -1, w=RES_W)
    stack(top, SIDES["REP"], drop_y, "m1", "m3")
    spans["REP"].append((drop_y - 0.2, drop_y + 0.2))
    stack(top, far, drop_y, "m1", "m3")
    box(top, "m3", far - 0.15, vbp_y - 0.2, far + 0.15, drop_y)
    cuts(top, "m2", far - 0.15, vbp_y - 0.2, far + 0.15, vbp_y + 0.2)
    box(top, "m2", min(5.0, far - 0.35), vbp_y - 0.2, max(5.0, far + 0.35), vbp_y + 0.2)
    edge = drop_y + 2.0

    # Run the slope resistor from VBP under the buses, its VSS end down to the bias row's tie
    slope_y = origin[1] + buses["NB"][0] - 1.0
    end = resistor(top, "rppd", SLOPE, far, slope_y, -1, w=RES_W)
    stack(top, far, slope_y, "m1", "m3")
    box(top, "m3", far - 0.15, slope_y, far + 0.15, vbp_y)
    box(top, "m1", end - 0.15, origin[1] - 1.1, end + 0.15, slope_y)

    # Join the row buses on side verticals, pins at the top edge
    pins = ("IREF", "EN", "LP")
    for net, ys in spans.items():
        x, half = SIDES[net], SIDE_HALF.get(net, 0.15)
        low, high = min(y for y, _ in ys) - 0.05, max(y for _, y in ys) + 0.05
        box(top, "m3", x - half, low, x + half, edge if net in pins else high)
    for net in pins:
        pin(top, net, "m3", SIDES[net] - 0.15, edge - 1.0, SIDES[net] + 0.15, edge)
    # Feed each mirror row's sources and the LP buffer's well straight from the VDD spine, since
    # the tail's 1.5 mA through the side line would cost the tail its headroom at slow
    for y_lo, y_hi in spans["VDD"]:
        box(top, "m2", -SPINE_X - 1.0, y_lo, SIDES["VDD"], y_hi)
        tap(top, -SPINE_X - 1.0, y_lo, -SPINE_X + 1.0, y_hi, "m2", "m4")
    vdd_y = 0.5 * sum(top_tie)
    stack(top, SIDES["VDD"], vdd_y, "m3", "m4")
    box(top, "m4", -SPINE_X, vdd_y - 0.2, SIDES["VDD"], vdd_y + 0.2)

    # Lay the VBP hold MIM over the mirror, bottom plate to the VSS line
    cap_y = sy + 4.0
    mim(top, CVBP, -0.5 * CVBP, cap_y)
    island = cap_y + CVBP + 2.6
    box(top, "tm1", VBP_X - 0.85, cap_y + CVBP - 2.0, VBP_X + 0.85, island + 0.85)
    stack(top, VBP_X, island, "m4", "tm1")
    box(top, "m4", 0.5 * CVBP - 2.0, cap_y + 2.0, SPINE_X, cap_y + 4.0)
    cuts(top, "m4", 0.5 * CVBP - 0.6, cap_y + 2.0, 0.5 * CVBP - 0.2, cap_y + 4.0)
    return edge, vbp_y, en_down


def draw_lp_buffer(top, y0, spans):
    """LP pin buffer left of the bias row, LP to LPB to LPG in two inverters on the bias row's tie."""
    x0, x1 = LP_BUFFER_X, LP_BUFFER_X + 2.0
    pitch = LP_BUFFER_PITCH
    pad_lp, _ = inverter(top, mos("nmos", **LP_BUFFER_N), mos("pmos", **LP_BUFFER_P), x0, y0, pitch_up=pitch)
    pad_lpb, _ = inverter(top, mos("nmos", **LP_DRIVER_N), mos("pmos", **LP_DRIVER_P), x1, y0, pitch_up=pitch)

    # Tie the well above the PMOS and feed it from the VDD line
    tie_y = (y0 + pitch + 0.6, y0 + pitch + 1.2)
    tie(top, x0 - 0.8, tie_y[0], x1 + 1.6, tie_y[1])
    cuts(top, "m1", x0 - 0.8, tie_y[0], x1 + 1.6, tie_y[1])
    box(top, "nwell", x0 - 1.1, y0 + 2.5, x1 + 1.9, tie_y[1] + 0.3)
    spans["VDD"].append(side_bus(top, (x0 - 0.8, 0), 1, tie_y, SIDES["VDD"], far=x1 + 1.6))

    # Join LPB to the second input, LP in from its line and LPG out under the buffer to its line
    box(top, "m2", x0 + 0.51, pad_lpb[1] - 0.2, pad_lpb[0], pad_lpb[1] + 0.2)
    spans["LP"].append(side_bus(top, (pad_lp[0], 0), 1, (pad_lp[1] - 0.2, pad_lp[1] + 0.2), SIDES["LP"],
                                far=pad_lp[0]))
    out = x1 + 0.66
    low = (y0 - 2.0, y0 - 1.6)
    box(top, "m2", out - 0.15, low[0], out + 0.15, y0 + 0.1)
    spans["LPG"].append(side_bus(top, (out + 0.15, 0), 1, low, SIDES["LPG"], far=out + 0.15))


def main():
    log("drawing vco_core")
    top = gdstk.Cell("vco_core")

    # Draw the pair in the middle, tail and bias above it
    pair = draw_pair(top, 0.0)
    for side in (-1, 1):
        box(top, "m2", side * (CS_X + CS_HALF), -1.1, -side * 0.5, 1.05)
        cuts(top, "m2", side * CS_X - CS_HALF, -1.1, side * CS_X + CS_HALF, 1.05)
    edge, vbp_y, en_down = draw_tail(top, pair["top"] + 1.0, -1.1)
    stack(top, VBP_X, pair["vbp"], "m1", "m4")
    box(top, "m4", VBP_X - 0.2, pair["vbp"], VBP_X + 0.2, vbp_y)

    # Draw the bank, its drivers and the varactor below
    bank_top = pair["bottom"] - 1.4
    bank_bottom = draw_bank(top, bank_top)
    driver_y = bank_bottom - 8.1
    inputs = draw_drivers(top, driver_y, bank_top)
    for bit, (x, y) in enumerate(inputs):
        pin(top, f"CODE{bit}", "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    block = draw_varactor(top, driver_y - DRIVER_PITCH - 2.3)
    bottom = block["bottom"] - 1.0

    # Join VBB from the block up to the drivers' rail, IREF from the tail down to the copy,
    # and EN from the mirror down to the bias switches
    box(top, "m4", VBB_X - 0.2, block["vbb"], VBB_X + 0.2, driver_y + 4.8)
    box(top, "m3", IREF_X - 0.15, block["iref"] - 0.3, IREF_X + 0.15, edge)
    box(top, "m3", EN_DOWN_X - 0.15, block["en"][0] - 0.05, EN_DOWN_X + 0.15, en_down[1] + 0.05)

    # Draw the tank lines, supply spines and their pins
    for side, net in ((-1, "VP"), (1, "VN")):
        box(top, "tm2", side * TANK_X - 0.5 * TANK_W, bottom, side * TANK_X + 0.5 * TANK_W, pair["tank"])
        spans = line_spans(bottom, pair["tank"], bank_top)
        for y0, y1 in spans:
            # Keep the strap beside the pair clear of the PMOS gates' plates
            inner = STRAP_IN if (y0, y1) == spans[-1] else LINE_EDGE
            box(top, "tm1", side * inner, y0, side * STRAP_OUT, y1)
            cuts(top, "tm1", side * (inner + 0.1), y0, side * STRAP_OUT, y1)
        pin(top, net, "tm2", side * TANK_X - 0.5 * TANK_W, bottom, side * TANK_X + 0.5 * TANK_W, bottom + 4.0)
    for side, net in ((-1, "VDD"), (1, "VSS")):
        box(top, "m4", side * SPINE_X - 1.0, bottom, side * SPINE_X + 1.0, edge)
        pin(top, net, "m4", side * SPINE_X - 1.0, edge - 2.0, side * SPINE_X + 1.0, edge)

    width, height = write(top, OUT)
    log(f"wrote {OUT.relative_to(ROOT)}, {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
