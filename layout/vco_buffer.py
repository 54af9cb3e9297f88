#!/usr/bin/env python3
"""Tank buffer and dummy load layout"""

from pathlib import Path

import gdstk

from draw import box, cuts, mim, mos, pcell, pin, place, stack, strap, tap, tie, write

# Device table (um)
CHAIN = [
    ("S1", dict(w=4, l=0.13, ng=2), dict(w=8, l=0.13, ng=2)),
    ("S2", dict(w=2, l=0.13, ng=1), dict(w=4, l=0.13, ng=2)),
    ("S3", dict(w=1, l=0.13, ng=1), dict(w=2, l=0.13, ng=1)),
    ("S4", dict(w=0.5, l=0.13, ng=1), dict(w=1, l=0.13, ng=1)),
    ("S5", dict(w=1, l=0.13, ng=1), dict(w=2, l=0.13, ng=1)),
]
HEADER = dict(w=16, l=0.13, ng=2)
SLEEP_FB = dict(w=0.5, l=0.13, ng=1)
ENABLE_P = dict(w=1, l=0.13, ng=1)
ENABLE_N = dict(w=0.5, l=0.13, ng=1)
LOAD = dict(w=1, l=0.13, ng=1)
COUPLING = 12.9
FEEDBACK_SEGMENT = 10.0
FEEDBACK_SEGMENTS = 4
IN_TAP = (4.0, 6.0)

# Column layout: NMOS tops at -GAP, PMOS bottoms at +GAP, gates met in between
GAP = 0.7
PITCH = 2.0
SEGMENT_PITCH = 1.4
DRAIN_PAD = 0.5

# Heights of the MIM's centre and of the tracks that cross the resistor and the enable columns
MIDDLE = 2.0
FB_Y = -2.0
B_Y = -4.0

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"


def log(message):
    print(f"vco_buffer: {message}", flush=True)


def rails(nmos_height, pmos_height):
    """Metal1 and Metal2 rail heights (y0, y1) of VSS below and VDD above the columns."""
    vss_top = -GAP - nmos_height - 0.4
    vdd_bottom = GAP + pmos_height + 0.6
    return (vss_top - 1.3, vss_top), (vdd_bottom, vdd_bottom + 1.3)


def draw_rails(cell, x0, x1, vss, vdd, well, vss_x0=None):
    """Substrate tie and VSS rail along the bottom, well tie and VDD rail along the top.

    The VSS rail may start further right, at vss_x0.
    """
    vss_x0 = x0 if vss_x0 is None else vss_x0
    tie(cell, vss_x0, vss[0] + 0.2, x1, vss[1] - 0.2, substrate=True)
    tie(cell, well[0] + 0.5, vdd[0] + 0.2, well[1] - 0.5, vdd[1] - 0.2)
    for net, (y0, y1), left in (("VSS", vss, vss_x0), ("VDD", vdd, x0)):
        box(cell, "m1", left, y0, x1, y1)
        cuts(cell, "m1", left, y0, x1, y1)
        pin(cell, net, "m2", left, y0, x1, y1)
    box(cell, "nwell", well[0], 0.0, well[1], vdd[1] + 0.3)


def column(cell, x, nmos, pmos, pad=True):
    """NMOS below and PMOS flipped above at x, gates joined on Metal1, by default to a Metal2 pad on the left.

    Returns the x of the drain stripes.
    """
    place(cell, nmos.cell, x, -GAP - nmos.finger)
    place(cell, pmos.cell, x, GAP + pmos.finger, x_reflection=True)
    right = max(nmos.gate[2], pmos.gate[2])
    box(cell, "m1", x - 0.55, -GAP + 0.19, x + right, GAP - 0.19)
    if pad:
        stack(cell, x - 0.35, 0.0, "m1", "m2")
    return x + nmos.drains()[0]


def drain_via(cell, x, y0, y1):
    """Via1 along a drain stripe from y0 to y1, under a Metal2 strip."""
    box(cell, "m1", x - 0.125, y0 + 0.1, x + 0.125, y1 - 0.1)
    cuts(cell, "m1", x - 0.125, y0 + 0.1, x + 0.125, y1 - 0.1)
    box(cell, "m2", x - 0.15, y0 + 0.1, x + 0.15, y1 - 0.1)


def sources_to_rails(cell, x, device, vss, vdd, pmos, stripes=None):
    """Metal1 stubs from the given stripes, by default the sources, to the rail."""
    for stripe in device.sources() if stripes is None else stripes:
        if pmos:
            box(cell, "m1", x + stripe - 0.08, GAP + device.finger - 0.2, x + stripe + 0.08, vdd[0])
        else:
            box(cell, "m1", x + stripe - 0.08, vss[1], x + stripe + 0.08, -GAP - device.finger + 0.2)


def join_sources(cell, x, device):
    """Metal1 bar beyond the free end of a flipped PMOS, joining its source stripes."""
    end = GAP + device.finger
    sources = [x + stripe for stripe in device.sources()]
    for stripe in sources:
        box(cell, "m1", stripe - 0.08, end - 0.2, stripe + 0.08, end + 0.46)
    box(cell, "m1", sources[0] - 0.08, end + 0.2, sources[-1] + 0.08, end + 0.46)


def inverter(cell, x, nmos, pmos, vss, vdd, first=False):
    """One inverter column with its drains joined across the gates on Metal2; returns the output x.

    The first stage leaves its PMOS source to the header and its gate pad to the caller.
    """
    out = column(cell, x, nmos, pmos, pad=not first)

    # Contact the drains only at their inner ends, because a Metal2 strip along the
    # fingers loads the output and adds no useful conductance at these currents
    drain_via(cell, out, -GAP - min(nmos.finger, DRAIN_PAD), -GAP)
    drain_via(cell, out, GAP, GAP + min(pmos.finger, DRAIN_PAD))
    box(cell, "m2", out - 0.15, -GAP - 0.4, out + 0.15, GAP + 0.4)
    sources_to_rails(cell, x, nmos, vss, vdd, False)
    if not first:
        sources_to_rails(cell, x, pmos, vss, vdd, True)
    return out


def jog(cell, out, x_next):
    """Metal2 from an output strip to the gate pad of the column at x_next."""
    box(cell, "m2", out - 0.15, -0.2, x_next - 0.15, 0.2)


def draw_input(cell):
    """Coupling MIM with its bottom plate lifted to TopMetal2 at the left, top plate tapped down at the right.

    Returns the left edge of the FB tap.
    """
    mim(cell, COUPLING, 0.0, MIDDLE - 0.5 * COUPLING)

    # Bring IN in on TopMetal2 over via arrays to the bottom plate, in a tap no larger than
    # the current needs, because every um2 of it loads the tank
    width, height = IN_TAP
    y0, y1 = MIDDLE - 0.5 * height, MIDDLE + 0.5 * height
    box(cell, "m5", -width - 1.5, y0, 0.0, y1)
    tap(cell, -width - 1.5, y0, -1.5, y1, "m5", "tm2")
    pin(cell, "IN", "tm2", -width - 1.5, y0, -1.5, y1)

    # Tap the top plate down to Metal4 clear of the bottom plate
    left = COUPLING + 0.6 + 0.6
    right = left + 2.6
    box(cell, "tm1", COUPLING - 0.9, FB_Y - 1.5, right, FB_Y + 1.5)
    tap(cell, left, FB_Y - 1.5, right, FB_Y + 1.5, "m4", "tm1")
    return left


def draw_feedback(cell, x0):
    """Self-bias resistor as series segments side by side, FB end first; returns the B end and the next free x."""
    device = pcell("rhigh", w=0.5, l=FEEDBACK_SEGMENT, b=0)
    y_body = B_Y + 0.28
    top = y_body + FEEDBACK_SEGMENT + 0.28
    xs = [x0 + index * SEGMENT_PITCH for index in range(FEEDBACK_SEGMENTS)]
    for x in xs:
        place(cell, device, x, y_body)

    # Join the ends in turn, top then bottom
    for index, (left, right) in enumerate(zip(xs, xs[1:])):
        y = top if index % 2 == 0 else B_Y
        box(cell, "m1", left + 0.02, y - 0.13, right + 0.48, y + 0.13)

    # Raise the FB end to its track
    fb_x = xs[0] + 0.25
    stack(cell, fb_x, B_Y, "m1", "m4")
    box(cell, "m4", fb_x - 0.2, B_Y - 0.2, fb_x + 0.2, FB_Y + 0.2)
    b_x = xs[-1] + 0.25
    stack(cell, b_x, B_Y, "m1", "m3")
    return b_x, xs[-1] + 0.7


def buffer():
    log("drawing vco_buffer")
    cell = gdstk.Cell("vco_buffer")
    chain = [(name, mos("nmos", **nmos), mos("pmos", **pmos)) for name, nmos, pmos in CHAIN]
    header = mos("pmos", **HEADER)
    sleep = mos("nmos", **SLEEP_FB)
    enable_n, enable_p = mos("nmos", **ENABLE_N), mos("pmos", **ENABLE_P)
    nmos_height = max([nmos.finger for _, nmos, _ in chain] + [sleep.finger, enable_n.finger])
    pmos_height = max([pmos.finger for _, _, pmos in chain] + [header.finger, enable_p.finger])
    vss, vdd = rails(nmos_height, pmos_height)

    # Place the MIM, and the resistor under the FB tap
    fb_left = draw_input(cell)
    b_x, free = draw_feedback(cell, fb_left)

    # Place the enable inverter, the header and FB switch, then the chain
    x_enable = free + 2.2
    x_switch = x_enable + PITCH
    x_chain = [x_switch + header.width + 0.9 + PITCH * index for index in range(len(chain))]
    right = x_chain[-1] + 2.0
    well = (x_enable - 1.0, x_chain[-1] + 1.4)

    # Start the VSS rail at the enable inverter, because at the height of the two-finger
    # NMOS it would run through the resistor heads on B_Y
    draw_rails(cell, fb_left - 0.5, right, vss, vdd, well, vss_x0=well[0])

    # Draw the enable inverter and hand ENB to the header and FB switch gates
    enb = inverter(cell, x_enable, enable_n, enable_p, vss, vdd)
    jog(cell, enb, x_switch)
    stack(cell, x_enable - 0.35, 0.0, "m2", "m3")
    pin(cell, "EN", "m3", x_enable - 0.55, -0.2, x_enable - 0.15, 0.2)

    # Draw the header and FB switch, which share their gate but not their drains
    drain = column(cell, x_switch, sleep, header)
    sources_to_rails(cell, x_switch, sleep, vss, vdd, False)
    sources_to_rails(cell, x_switch, header, vss, vdd, True)
    drain_via(cell, drain, -GAP - sleep.finger, -GAP)
    box(cell, "m2", drain - 0.15, FB_Y - 0.2, drain + 0.15, -GAP - 0.1)
    stack(cell, drain, FB_Y, "m2", "m4")

    # Run FB on Metal4 from the MIM over the resistor to the switch and on to its pin
    x_gate = x_chain[0] - 0.35
    box(cell, "m4", fb_left, FB_Y - 0.2, x_gate + 0.2, FB_Y + 0.2)
    pin(cell, "FB", "m4", x_gate - 0.2, FB_Y - 0.2, x_gate + 0.2, FB_Y + 0.2)

    # Join the header drain to the first PMOS sources on PS, the far source over the top
    # so that PS stays off the Metal2 of B
    first_p = chain[0][2]
    ps_y = GAP + 0.5 * first_p.finger
    strap(cell, [drain, x_chain[0] + first_p.sources()[0]], ps_y - 0.45, ps_y + 0.45)
    join_sources(cell, x_chain[0], first_p)

    # Draw the chain, each output on to the next gate
    outputs = []
    for (name, nmos, pmos), x in zip(chain, x_chain):
        outputs.append(inverter(cell, x, nmos, pmos, vss, vdd, first=name == "S1"))
    for out, x in zip(outputs, x_chain[1:]):
        jog(cell, out, x)

    # Lift the first gate to its pin beside FB, where each instance joins them, on via arrays
    # because the coupling MIM's current flows this way into the gates
    tap(cell, x_gate - 0.3, -0.45, x_gate + 0.4, 0.45, "m1", "m4")
    pin(cell, "GATE", "m4", x_gate - 0.3, -0.45, x_gate + 0.4, 0.45)

    # Run B from the resistor's end along B_Y and up to the foot of the first NMOS drain on Metal3
    foot = -GAP - chain[0][1].finger
    drain_via(cell, outputs[0], foot, foot + DRAIN_PAD)
    box(cell, "m2", outputs[0] - 0.15, foot, outputs[0] + 0.15, foot + DRAIN_PAD)
    box(cell, "m3", b_x - 0.2, B_Y - 0.2, outputs[0] + 0.15, B_Y + 0.2)
    box(cell, "m3", outputs[0] - 0.15, B_Y - 0.2, outputs[0] + 0.15, foot + DRAIN_PAD - 0.1)
    cuts(cell, "m2", outputs[0] - 0.15, foot + 0.1, outputs[0] + 0.15, foot + DRAIN_PAD - 0.1)

    # Bring OUT to the right edge
    pin(cell, "OUT", "m2", outputs[-1] - 0.15, -0.2, right, 0.2)
    return cell


def load():
    log("drawing vco_load")
    cell = gdstk.Cell("vco_load")
    nmos, pmos = mos("nmos", **LOAD), mos("pmos", **LOAD)
    vss, vdd = rails(nmos.finger, pmos.finger)
    xs = [1.0, 1.0 + PITCH]
    right = xs[-1] + 1.4
    draw_rails(cell, 0.0, right, vss, vdd, (0.0, right))

    # Put both stripes of every device on its rail
    for x in xs:
        column(cell, x, nmos, pmos)
        sources_to_rails(cell, x, nmos, vss, vdd, False, nmos.stripes)
        sources_to_rails(cell, x, pmos, vss, vdd, True, pmos.stripes)
    pin(cell, "IN", "m2", xs[0] - 0.55, -0.2, xs[-1] - 0.15, 0.2)
    return cell


def main():
    for cell in (buffer(), load()):
        path = OUT / f"{cell.name}.gds"
        width, height = write(cell, path)
        log(f"wrote {path.relative_to(ROOT)}, {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
