#!/usr/bin/env python3
"""VCO prescaler layout"""

from pathlib import Path

import gdstk

from draw import box, cuts, mos, pin, place, snap, stack, tie

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "vco_prescaler.gds"

L = 0.13

# Stage devices: kind, width, column and the net on each stripe
STAGE = {
    "mp1": ("pmos", 1.0, 0, ("VDD", "N1")),
    "mp2": ("pmos", 1.0, 1, ("N1", "X")),
    "mp4": ("pmos", 1.0, 2, ("VDD", "Y")),
    "mp7": ("pmos", 2.0, 3, ("VDD", "OUT")),
    "mn3": ("nmos", 0.5, 0, ("X", "VSS")),
    "mn6": ("nmos", 1.0, 1, ("VSS", "N2")),
    "mn5": ("nmos", 1.0, 2, ("N2", "Y")),
    "mn9": ("nmos", 1.0, 3, ("VSS", "N3")),
    "mn8": ("nmos", 1.0, 4, ("N3", "OUT")),
    "mn10": ("nmos", 0.5, 5, ("OUT", "VSS")),
}

# Enable inverter and output NOR after the last stage: kind, width, fingers, column and stripe nets
END = {
    "xenp": ("pmos", 1.0, 1, 0, ("VDD", "ENB")),
    "xenn": ("nmos", 0.5, 1, 0, ("VSS", "ENB")),
    "xpoe": ("pmos", 4.0, 2, 1, ("VDD", "PO", "VDD")),
    "xnoe": ("nmos", 0.5, 1, 1, ("VSS", "DIV")),
    "xpo": ("pmos", 4.0, 2, 2, ("PO", "DIV", "PO")),
    "xno": ("nmos", 1.0, 1, 2, ("DIV", "VSS")),
}

PITCH = 1.4
STAGE_PITCH = 9.0
# Column of the clock jog from one stage's OUT track to the next stage's CLK track
JOG = 8.26
END_COLUMNS = [3 * STAGE_PITCH + 6 * PITCH, 3 * STAGE_PITCH + 7 * PITCH, 3 * STAGE_PITCH + 7 * PITCH + 1.92]
RIGHT = END_COLUMNS[-1] + 1.82
LEFT = JOG - STAGE_PITCH - 0.15

# NMOS tops at 1.0, PMOS bottoms at P_BASE, Metal2 tracks in the channel between their gates.
# ENB runs between CLK and OUT to shield them, because OUT floats while CLK is low.
P_BASE = 4.75
TRACK = {"Y": 1.8, "X": 2.35, "OUT": 2.9, "ENB": 3.45, "CLK": 4.0}
TRACK_HALF = 0.15
N_JUMP = (-0.4, -0.18)
P_JUMP = (P_BASE + 1.18, P_BASE + 1.4)
VSS_RAIL = (-1.75, -0.75)
VDD_RAIL = (P_BASE + 2.35, P_BASE + 3.35)
# Top of the PMOS source and drain implant, 0.3 um clear of the well tie
PSD_TOP = P_BASE + 2.3


def log(message):
    print(f"vco_prescaler: {message}", flush=True)


class Column:
    """One device placed at x, NMOS with its top at 1.0 or PMOS flipped with its bottom at P_BASE."""

    def __init__(self, cell, kind, w, ng, x):
        self.kind, self.x = kind, x
        self.device = mos(kind, w, L, ng)
        finger = self.device.finger
        if kind == "nmos":
            self.bottom, self.top = 1.0 - finger, 1.0
            place(cell, self.device.cell, x, self.bottom)
            gate = self.device.gate
            self.gate = (x + gate[0], self.bottom + gate[1], x + gate[2], self.bottom + gate[3])
        else:
            self.bottom, self.top = P_BASE, P_BASE + finger
            place(cell, self.device.cell, x, self.top, x_reflection=True)
            gate = self.device.gate
            self.gate = (x + gate[0], self.top - gate[3], x + gate[2], self.top - gate[1])

    def stripe(self, index):
        return self.x + self.device.stripes[index]

    def rail_side(self):
        """Stripe end that faces the supply rail, and the rail's far edge."""
        if self.kind == "nmos":
            return self.bottom, VSS_RAIL[0] + 0.2
        return self.top, VDD_RAIL[1] - 0.2

    def pad(self):
        """Height of the via pad on a stripe, at the end facing the channel."""
        return self.top - 0.25 if self.kind == "nmos" else self.bottom + 0.25


def to_rail(cell, column, index):
    end, rail = column.rail_side()
    x = column.stripe(index)
    box(cell, "m1", x - 0.08, end, x + 0.08, rail)


def supplies(cell, column, nets):
    for index, net in enumerate(nets):
        if net in ("VDD", "VSS"):
            to_rail(cell, column, index)


def jumper(cell, left, left_index, right, right_index):
    """Join two stripes of neighbouring columns on Metal1 between the devices and their rail."""
    y0, y1 = N_JUMP if left.kind == "nmos" else P_JUMP
    x0, x1 = left.stripe(left_index), right.stripe(right_index)
    for column, x in ((left, x0), (right, x1)):
        end = column.rail_side()[0]
        box(cell, "m1", x - 0.08, end, x + 0.08, y0 if column.kind == "nmos" else y1)
    box(cell, "m1", x0 - 0.08, y0, x1 + 0.08, y1)


def riser(cell, column, index, y_to, tracks):
    """Metal3 from a stripe's via pad to y_to, with Via2 down onto each track named."""
    x, y = column.stripe(index), column.pad()
    stack(cell, x, y, "m1", "m3")
    box(cell, "m3", x - 0.15, min(y, y_to), x + 0.15, max(y, y_to))
    for net in tracks:
        cuts(cell, "m2", x - 0.15, TRACK[net] - TRACK_HALF, x + 0.15, TRACK[net] + TRACK_HALF)
    return x


def gate_to(cell, column, net):
    """Metal1 from a gate strip into the channel, with Via1 onto the track of net."""
    x0, y0, x1, y1 = column.gate
    low, high = TRACK[net] - TRACK_HALF, TRACK[net] + TRACK_HALF
    box(cell, "m1", x0, min(y0, low), x1, max(y1, high))
    cuts(cell, "m1", x0, low, x1, high)
    return 0.5 * (x0 + x1)


def join_gates(cell, lower, upper, net):
    """Metal1 from the NMOS gate strip up to the PMOS gate strip of one column, with Via1 onto net."""
    box(cell, "m1", lower.gate[0], lower.gate[1], lower.gate[2], upper.gate[3])
    return gate_to(cell, lower, net)


def track(cell, net, x0, x1):
    box(cell, "m2", x0 - TRACK_HALF, TRACK[net] - TRACK_HALF, x1 + TRACK_HALF, TRACK[net] + TRACK_HALF)


def implant(cell, columns):
    """pSD over a run of PMOS, so that the gaps between their own implants close."""
    left = min(column.x for column in columns)
    right = max(column.x + column.device.width + 0.15 for column in columns)
    box(cell, "psd", left - 0.18, P_BASE - 0.3, right + 0.03, PSD_TOP)


def draw_stage():
    """One TSPC divide-by-2: CLK enters on its track at the left, OUT leaves on its track at the right."""
    cell = gdstk.Cell("vco_tspc_div2")
    columns = {}
    for name, (kind, w, index, _) in STAGE.items():
        columns[name] = Column(cell, kind, w, 1, index * PITCH)
    implant(cell, [column for column in columns.values() if column.kind == "pmos"])

    # Tie sources to the rails
    for name, (*_, nets) in STAGE.items():
        supplies(cell, columns[name], nets)

    # Join the series nodes and the two OUT drains beside the rails
    jumper(cell, columns["mp1"], 1, columns["mp2"], 0)
    jumper(cell, columns["mn6"], 1, columns["mn5"], 0)
    jumper(cell, columns["mn9"], 1, columns["mn8"], 0)
    jumper(cell, columns["mn8"], 1, columns["mn10"], 0)

    # Bring the gates to their tracks
    taps = {net: [] for net in ("CLK", "OUT", "X", "Y")}
    taps["OUT"].append(join_gates(cell, columns["mn3"], columns["mp1"], "OUT"))
    taps["CLK"].append(join_gates(cell, columns["mn6"], columns["mp2"], "CLK"))
    taps["CLK"].append(gate_to(cell, columns["mp4"], "CLK"))
    taps["X"].append(gate_to(cell, columns["mn5"], "X"))
    taps["Y"].append(join_gates(cell, columns["mn9"], columns["mp7"], "Y"))
    taps["CLK"].append(gate_to(cell, columns["mn8"], "CLK"))
    gate_to(cell, columns["mn10"], "ENB")

    # Bring the drains to their tracks on Metal3
    taps["X"].append(riser(cell, columns["mn3"], 0, TRACK["X"] + TRACK_HALF, ["X"]))
    taps["X"].append(riser(cell, columns["mp2"], 1, TRACK["X"] - TRACK_HALF, ["X"]))
    taps["Y"].append(riser(cell, columns["mn5"], 1, columns["mp4"].pad(), ["Y"]))
    stack(cell, columns["mp4"].stripe(1), columns["mp4"].pad(), "m1", "m3")
    taps["OUT"].append(riser(cell, columns["mp7"], 1, TRACK["OUT"] - TRACK_HALF, ["OUT"]))
    taps["OUT"].append(riser(cell, columns["mn8"], 1, TRACK["OUT"] + TRACK_HALF, ["OUT"]))

    # Run the tracks, CLK in from the left edge and OUT out to the jog
    taps["CLK"].append(LEFT + TRACK_HALF)
    taps["OUT"].append(JOG)
    for net, xs in taps.items():
        track(cell, net, min(xs), max(xs))
    return cell


def draw_end(top):
    """Enable inverter and the NOR that drives DIV; returns the gate taps of ENB and Q16."""
    columns = {}
    for name, (kind, w, ng, index, _) in END.items():
        columns[name] = Column(top, kind, w, ng, END_COLUMNS[index])
    implant(top, [column for column in columns.values() if column.kind == "pmos"])

    # Tie sources to the rails
    for name, (*_, nets) in END.items():
        supplies(top, columns[name], nets)

    # Join the NMOS drains on DIV beside the rail
    jumper(top, columns["xnoe"], 1, columns["xno"], 0)

    # Strap PO across the PMOS pair on Metal2, clear of the DIV pad below
    strap = P_BASE + 1.5
    xs = [columns["xpoe"].stripe(1), columns["xpo"].stripe(0), columns["xpo"].stripe(2)]
    for x in xs:
        stack(top, x, strap, "m1", "m2")
    box(top, "m2", xs[0] - 0.2, strap - 0.2, xs[-1] + 0.2, strap + 0.2)

    # Bring ENB, DIV and EN to their tracks
    enb = riser(top, columns["xenn"], 1, columns["xenp"].pad(), ["ENB"])
    stack(top, enb, columns["xenp"].pad(), "m1", "m3")
    div = riser(top, columns["xno"], 0, TRACK["CLK"] + TRACK_HALF, ["CLK"])
    riser(top, columns["xpo"], 1, TRACK["CLK"] - TRACK_HALF, ["CLK"])
    en = join_gates(top, columns["xenn"], columns["xenp"], "X")
    taps = {"ENB": join_gates(top, columns["xnoe"], columns["xpoe"], "ENB"),
            "Q16": join_gates(top, columns["xno"], columns["xpo"], "OUT")}

    # Run DIV and EN out to the right edge, where their pins sit
    track(top, "CLK", div, RIGHT - TRACK_HALF)
    track(top, "X", en, RIGHT - TRACK_HALF)
    pin(top, "DIV", "m2", RIGHT - 0.6, TRACK["CLK"] - TRACK_HALF, RIGHT, TRACK["CLK"] + TRACK_HALF)
    pin(top, "EN", "m2", RIGHT - 0.6, TRACK["X"] - TRACK_HALF, RIGHT, TRACK["X"] + TRACK_HALF)
    return taps, enb


def draw_rails(top):
    """VSS rail over a substrate tie and VDD rail over a well tie, on Metal1 and Metal2 across the row."""
    left, right = LEFT - 0.3, RIGHT
    tie(top, left + 0.2, VSS_RAIL[0] + 0.25, right - 0.2, VSS_RAIL[1] - 0.25, substrate=True)
    tie(top, left + 0.3, VDD_RAIL[0] + 0.25, right - 0.3, VDD_RAIL[1] - 0.25)
    box(top, "nwell", left, P_BASE - 0.45, right, VDD_RAIL[1] + 0.3)
    for net, (y0, y1) in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        box(top, "m1", left, y0, right, y1)
        cuts(top, "m1", left, y0, right, y1)
        pin(top, net, "m2", left, y0, right, y1)


def main():
    log("drawing vco_prescaler")
    top = gdstk.Cell("vco_prescaler")
    stage = draw_stage()

    # Place four stages in a row, each OUT jogging up to the next CLK track
    for index in range(4):
        place(top, stage, index * STAGE_PITCH, 0)
    for index in range(3):
        x = index * STAGE_PITCH + JOG
        box(top, "m3", x - 0.15, TRACK["OUT"] - TRACK_HALF, x + 0.15, TRACK["CLK"] + TRACK_HALF)
        for net in ("OUT", "CLK"):
            cuts(top, "m2", x - 0.15, TRACK[net] - TRACK_HALF, x + 0.15, TRACK[net] + TRACK_HALF)
    pin(top, "CLK", "m2", LEFT, TRACK["CLK"] - TRACK_HALF, LEFT + 0.5, TRACK["CLK"] + TRACK_HALF)

    # Add the enable inverter and output driver, Q16 on from the last stage and ENB back along the row
    taps, enb = draw_end(top)
    track(top, "OUT", 3 * STAGE_PITCH + JOG, taps["Q16"])
    track(top, "ENB", snap(5 * PITCH + 0.405), max(taps["ENB"], enb))
    draw_rails(top)

    library = gdstk.Library("vco_prescaler", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    log(f"wrote {OUT.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
