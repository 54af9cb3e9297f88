#!/usr/bin/env python3
"""VCO prescaler layout"""

from pathlib import Path

import gdstk

from draw import box, cuts, mos, pin, place, stack, tie, write

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "vco_prescaler.gds"

L = 0.13

# Stage devices: kind, width, column and the net on each stripe
STAGE = {
    "mp1": ("pmos", 1.0, 0, ("VDD", "N1")),
    "mp2": ("pmos", 1.0, 1, ("N1", "X")),
    "mp4": ("pmos", 1.0, 2, ("VDD", "Y")),
    "mp7": ("pmos", 2.0, 3, ("VDD", "OUT")),
    "mn3": ("nmos", 0.5, 0, ("VSS", "X")),
    "mn6": ("nmos", 1.0, 1, ("VSS", "N2")),
    "mn5": ("nmos", 1.0, 2, ("N2", "Y")),
    "mn9": ("nmos", 1.0, 3, ("VSS", "N3")),
    "mn8": ("nmos", 1.0, 4, ("N3", "OUT")),
    "mn10": ("nmos", 0.5, 5, ("OUT", "VSS")),
}

# Output NOR and enable inverter after the last stage: kind, width, fingers, column and stripe nets
END = {
    "xpo": ("pmos", 4.0, 2, 0, ("PO", "DIV", "PO")),
    "xno": ("nmos", 1.0, 1, 0, ("VSS", "DIV")),
    "xpoe": ("pmos", 4.0, 2, 1, ("VDD", "PO", "VDD")),
    "xnoe": ("nmos", 0.5, 1, 1, ("DIV", "VSS")),
    "xenp": ("pmos", 1.0, 1, 2, ("VDD", "ENB")),
    "xenn": ("nmos", 0.5, 1, 2, ("VSS", "ENB")),
}

PITCH = 1.1
STAGE_PITCH = 7.2
# Clock jog from one stage's OUT row down to the next stage's CLK row
JOG = 6.5
LEFT = JOG - STAGE_PITCH - 0.15
END_X = 4 * STAGE_PITCH
END_PITCH = 1.75
RIGHT = END_X + 2 * END_PITCH + 1.41

# Keep the NMOS and PMOS gate rows 0.28 um apart, with CLK on Metal2 over the PMOS gates, OUT on
# Metal3 and ENB on Metal4. The wiring on X, Y and OUT sets how fast the first stage toggles, and
# with a longer channel the extracted stage divided by 3 at slow.
P_BASE = 2.3
ROWS = {"n": (1.2, 1.5), "p": (P_BASE - 0.5, P_BASE - 0.2), "out": (P_BASE + 0.7, P_BASE + 1.0)}
N_PAD = 0.75
P_PAD = P_BASE + 0.25
N_JUMP = (-0.4, -0.18)
P_JUMP = (P_BASE + 1.18, P_BASE + 1.4)
VSS_RAIL = (-1.75, -0.75)
VDD_RAIL = (P_BASE + 2.35, P_BASE + 3.35)
# Top of the PMOS implant, 0.3 um clear of the well tie
PSD_TOP = P_BASE + 2.3


def log(message):
    print(f"vco_prescaler: {message}", flush=True)


def middle(row):
    return 0.5 * sum(ROWS[row])


class Column:
    """One device placed at x, NMOS with its top at 1.0 or PMOS flipped with its bottom at P_BASE."""

    def __init__(self, cell, kind, w, ng, x):
        self.kind, self.x = kind, x
        self.device = mos(kind, w, L, ng)
        finger = self.device.finger
        left, bottom, right, top = self.device.gate
        if kind == "nmos":
            self.bottom, self.top = 1.0 - finger, 1.0
            place(cell, self.device.cell, x, self.bottom)
            self.gate = (x + left, self.bottom + bottom, x + right, self.bottom + top)
        else:
            self.bottom, self.top = P_BASE, P_BASE + finger
            place(cell, self.device.cell, x, self.top, x_reflection=True)
            self.gate = (x + left, self.top - top, x + right, self.top - bottom)

    def stripe(self, index):
        return self.x + self.device.stripes[index]

    def rail_end(self):
        """Stripe end that faces the supply rail, and a height inside the rail."""
        if self.kind == "nmos":
            return self.bottom, VSS_RAIL[0] + 0.2
        return self.top, VDD_RAIL[1] - 0.2

    def pad(self):
        return N_PAD if self.kind == "nmos" else P_PAD


def place_columns(cell, table, origins):
    columns = {}
    for name, (kind, w, *rest) in table.items():
        ng, index = (1, rest[0]) if len(rest) == 2 else rest[:2]
        columns[name] = Column(cell, kind, w, ng, origins[index])
    return columns


def supplies(cell, columns, table):
    """Run every source stripe on VDD or VSS into its rail."""
    for name, (*_, nets) in table.items():
        column = columns[name]
        for index, net in enumerate(nets):
            if net in ("VDD", "VSS"):
                end, rail = column.rail_end()
                x = column.stripe(index)
                box(cell, "m1", x - 0.08, end, x + 0.08, rail)


def implant(cell, columns):
    """pSD over a run of PMOS, so that the gaps between their own implants close."""
    pmos = [column for column in columns.values() if column.kind == "pmos"]
    left = min(column.x for column in pmos)
    right = max(column.x + column.device.width + 0.15 for column in pmos)
    box(cell, "psd", left - 0.18, P_BASE - 0.3, right + 0.03, PSD_TOP)


def jumper(cell, left, left_index, right, right_index):
    """Join two stripes of neighbouring columns on Metal1 between the devices and their rail."""
    y0, y1 = N_JUMP if left.kind == "nmos" else P_JUMP
    x0, x1 = left.stripe(left_index), right.stripe(right_index)
    for column, x in ((left, x0), (right, x1)):
        end = column.rail_end()[0]
        box(cell, "m1", x - 0.08, end, x + 0.08, y0 if column.kind == "nmos" else y1)
    box(cell, "m1", x0 - 0.08, y0, x1 + 0.08, y1)


def gate_tap(cell, column, x, y):
    """Metal1 from a gate strip to a Via1 at x, y, along the strip's row or straight up or down."""
    left, bottom, right, top = column.gate
    if bottom <= y <= top:
        box(cell, "m1", min(left, x - 0.15), bottom, max(right, x + 0.15), top)
    else:
        box(cell, "m1", left, min(bottom, y - 0.15), right, max(top, y + 0.15))
    cuts(cell, "m1", x - 0.13, y - 0.15, x + 0.13, y + 0.15)
    return x


def join_gates(cell, lower, upper):
    box(cell, "m1", lower.gate[0], lower.gate[1], lower.gate[2], upper.gate[3])


def riser(cell, x, y0, y1, rows=()):
    """Metal3 from y0 to y1 at x, with Via2 down onto each Metal2 row named."""
    ys = [y0, y1] + [y for row in rows for y in ROWS[row]]
    box(cell, "m3", x - 0.15, min(ys), x + 0.15, max(ys))
    for row in rows:
        cuts(cell, "m2", x - 0.15, ROWS[row][0], x + 0.15, ROWS[row][1])


def out_tap(cell, column, x):
    """Gate strip up to the OUT row: Via1 and Via2 on the gate row left of the device, then Metal3."""
    y = middle("n")
    gate_tap(cell, column, x, y)
    stack(cell, x, y, "m1", "m3")
    riser(cell, x, y, ROWS["out"][1])


def segment(cell, row, x0, x1, layer="m2"):
    y0, y1 = ROWS[row]
    box(cell, layer, min(x0, x1) - 0.15, y0, max(x0, x1) + 0.15, y1)


def draw_stage():
    """One TSPC divide-by-2: CLK enters on the PMOS gate row at the left, OUT leaves on Metal3 at the right."""
    cell = gdstk.Cell("vco_tspc_div2")
    columns = place_columns(cell, STAGE, [index * PITCH for index in range(6)])
    mp1, mp2, mp4, mp7 = (columns[name] for name in ("mp1", "mp2", "mp4", "mp7"))
    mn3, mn6, mn5, mn9, mn8, mn10 = (columns[name] for name in ("mn3", "mn6", "mn5", "mn9", "mn8", "mn10"))
    implant(cell, columns)
    supplies(cell, columns, STAGE)

    # Join the series nodes and the two OUT drains beside the rails
    jumper(cell, mp1, 1, mp2, 0)
    jumper(cell, mn6, 1, mn5, 0)
    jumper(cell, mn9, 1, mn8, 0)
    jumper(cell, mn8, 1, mn10, 0)

    # Join the gates of the latch input, the first clocked pair and the output pair
    join_gates(cell, mn3, mp1)
    join_gates(cell, mn6, mp2)
    join_gates(cell, mn9, mp7)

    # Run X and Y over the NMOS on Metal2, clear of the CLK row, and up to the mn5 and output pair gates
    y0, y1 = N_PAD - 0.15, N_PAD + 0.15
    x = mn3.stripe(1)
    stack(cell, x, N_PAD, "m1", "m2")
    x_gate = gate_tap(cell, mn5, mn5.x + 0.05, middle("n"))
    box(cell, "m2", x - 0.15, y0, x_gate + 0.15, y1)
    box(cell, "m2", x_gate - 0.15, y0, x_gate + 0.15, ROWS["n"][1])
    stack(cell, mp2.stripe(1), P_PAD, "m1", "m3")
    riser(cell, mp2.stripe(1), P_PAD, y0)
    cuts(cell, "m2", mp2.stripe(1) - 0.15, y0, mp2.stripe(1) + 0.15, y1)
    x = mn5.stripe(1)
    for y in (N_PAD, P_PAD):
        stack(cell, x, y, "m1", "m3")
    riser(cell, x, N_PAD, P_PAD)
    x_gate = gate_tap(cell, mn9, mn9.x + 0.405, middle("n"))
    box(cell, "m2", x - 0.15, y0, x_gate + 0.15, y1)
    box(cell, "m2", x_gate - 0.15, y0, x_gate + 0.15, ROWS["n"][1])

    # Bring CLK in on the PMOS gate row to mp2 and mn6, mp4 and mn8
    y = middle("p")
    taps = [gate_tap(cell, column, column.x + 0.405, y) for column in (mp2, mp4, mn8)]
    segment(cell, "p", LEFT + 0.15, max(taps))

    # Carry OUT on Metal3 from the mp7 and mn8 drains and the latch gates out to the jog
    stack(cell, mp7.stripe(1), middle("out"), "m1", "m3")
    stack(cell, mn8.stripe(1), N_PAD, "m1", "m3")
    riser(cell, mn8.stripe(1), N_PAD, ROWS["out"][1])
    out_tap(cell, mn3, mn3.x - 0.1)
    segment(cell, "out", mn3.x - 0.1, JOG, "m3")

    # Lift ENB from the mn10 gate to its Metal4 line
    stack(cell, mn10.x + 0.405, middle("n"), "m1", "m4")
    return cell


def draw_end(top):
    """Output NOR and enable inverter; returns the x of ENB on Metal4 at each end."""
    origins = [END_X + index * END_PITCH for index in range(3)]
    columns = place_columns(top, END, origins)
    xpo, xno, xpoe, xnoe, xenp, xenn = (columns[name] for name in END)
    implant(top, columns)
    supplies(top, columns, END)
    for lower, upper in ((xno, xpo), (xnoe, xpoe), (xenn, xenp)):
        join_gates(top, lower, upper)

    # Join the NMOS drains on DIV beside the rail
    jumper(top, xno, 1, xnoe, 0)

    # Strap PO across the PMOS pair on Metal2, clear of the DIV pad below
    strap = P_BASE + 1.5
    xs = [xpo.stripe(0), xpo.stripe(2), xpoe.stripe(1)]
    for x in xs:
        stack(top, x, strap, "m1", "m2")
    box(top, "m2", min(xs) - 0.2, strap - 0.2, max(xs) + 0.2, strap + 0.2)

    # Take Q16 down from the last stage's OUT row to the NOR gates
    out_tap(top, xno, xno.x - 0.1)
    segment(top, "out", 3 * STAGE_PITCH + JOG, xno.x - 0.1, "m3")

    # Run DIV from the NOR drains out on the NMOS gate row, EN in on the PMOS gate row
    x = xno.stripe(1)
    for y in (N_PAD, P_PAD):
        stack(top, x, y, "m1", "m3")
    riser(top, x, N_PAD, P_PAD, ["n"])
    segment(top, "n", x, RIGHT - 0.15)
    segment(top, "p", gate_tap(top, xenn, xenn.x + 0.405, middle("p")), RIGHT - 0.15)
    for net, row in (("DIV", "n"), ("EN", "p")):
        pin(top, net, "m2", RIGHT - 0.6, ROWS[row][0], RIGHT, ROWS[row][1])

    # Lift ENB from the inverter drains and the NOR gate to Metal4
    x = xenn.stripe(1)
    for y in (N_PAD, P_PAD):
        stack(top, x, y, "m1", "m3")
    riser(top, x, N_PAD, P_PAD)
    cuts(top, "m3", x - 0.15, ROWS["n"][0], x + 0.15, ROWS["n"][1])
    x_gate = gate_tap(top, xnoe, xnoe.x + 0.405, middle("p"))
    stack(top, x_gate, middle("p"), "m1", "m4")
    box(top, "m4", x_gate - 0.2, ROWS["n"][0], x_gate + 0.2, middle("p") + 0.2)
    return x


def draw_rails(top):
    """VSS rail over a substrate tie and VDD rail over a well tie, on Metal1 and Metal2 across the row."""
    left, right = LEFT - 0.3, RIGHT
    tie(top, left + 0.3, VSS_RAIL[0] + 0.25, right - 0.3, VSS_RAIL[1] - 0.25, substrate=True)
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

    # Place four stages in a row, each OUT jogging down to the next CLK row
    for index in range(4):
        place(top, stage, index * STAGE_PITCH, 0)
    for index in range(3):
        riser(top, index * STAGE_PITCH + JOG, ROWS["p"][0], ROWS["out"][1], ["p"])
    pin(top, "CLK", "m2", LEFT, ROWS["p"][0], LEFT + 0.5, ROWS["p"][1])

    # Add the output NOR and enable inverter, and ENB back along the row on Metal4
    enb = draw_end(top)
    segment(top, "n", 5 * PITCH + 0.405, enb, "m4")
    draw_rails(top)

    width, height = write(top, OUT)
    log(f"wrote {OUT.relative_to(ROOT)}, {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
