#!/usr/bin/env python3
"""VCO peak detector layout"""

from pathlib import Path

import gdstk

from draw import Row, box, bus_bands, cuts, inverter, mim, mos, pcell, pin, place, resistor, snap, stack, strap, tap, tie, write

# Device table (um)
COUPLING = 28.0
HOLD_CAP = 26.0
REPLICA_CAP = 18.5
VB_CAP = 10.0
MIM_GAP = 2.0
FOLLOWER = dict(w=24, l=0.13, ng=2)
FOLLOWER_ORDER = "PNRRNP"
FOLLOWER_GAP = 1.6
SINK = dict(w=6.25, l=1.0, ng=1)
SINK_ORDER = "DDRDRDNDRDRDD"
NB_SWITCH = dict(w=10, l=0.13, ng=1)
HEADER = dict(w=8, l=0.13, ng=2)
LOGIC_N = dict(w=2, l=0.13, ng=1)
PASS_N = dict(w=4, l=0.13, ng=1)
LOGIC_P = dict(w=2, l=0.13, ng=1)
EN_INV_N = dict(w=0.5, l=0.13, ng=1)
EN_INV_P = dict(w=1, l=0.13, ng=1)
TM_INV_N = dict(w=1, l=0.13, ng=1)
TM_INV_P = dict(w=2, l=0.13, ng=1)
RES_W = 0.5
BIAS_R = 10.0
DIVIDER_R = 25.0
REF_R = 31.0
KEEPER_R = 450.0
KEEPER_FOLDS = 9
# SalBlock spacing (Sal.b) sets the pitch of side-by-side rhigh segments
RES_PITCH = 1.35

# Floorplan (um), MIM row from y = 0 up, centred on xccr
TAB_W = 4.0
TAP_Y = (-3.3, -1.2)
STRAP_Y = (29.6, 34.0)
VSS_TOP = (35.0, 37.0)
FOLLOWER_Y = -22.0
SINK_Y = -33.5
BIAS_X = -18.9
BIAS_BOTTOM = -20.08
VB_X = -21.4
VB_CAP_AT = (-21.6, -20.0)
KEEPER_X = -72.6
KEEPER_TOP = -4.3
DIVIDER_X = -20.5
DIVIDER_Y = -36.0
VSS_SPINE = (-72.6, -70.6)
VSS_LINES = (-6.0, 6.0)
VDD_SPINE = (62.5, 64.5)
VDD_RAIL = (-42.0, -40.2)
BOTTOM = -42.0
NMOS_X = 26.2
PMOS_X = 45.8
INVERTER_X = (52.5, 55.5)
INVERTER_Y = -11.0
# Follower buses over the row. GR stands further from GN than GN from GP, to even out the load on the two gates.
FOLLOWER_BUSES = {"REP": (13.4, 13.8), "HOLD": (14.2, 14.6), "GR": (15.0, 15.8), "GN": (16.8, 17.6), "GP": (18.0, 18.8)}
LINES_A = {"NBS": 23.0, "DVS": 23.8}
LINES_B = ["EN", "ENB", "TM", "TMB", "TME", "HOLD", "REP", "DET", "DREF", "VT", "VDDF"]

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "vco_detector.gds"

# MIM row, left to right: instance, top plate, bottom plate, size, side of the top plate's tab
MIMS = [("xch", "HOLD", "VSS", HOLD_CAP, 1), ("xccp", "GP", "VP", COUPLING, 1), ("xccr", "GR", "VSS", COUPLING, 0),
        ("xccn", "GN", "VN", COUPLING, -1), ("xchr", "REP", "VSS", REPLICA_CAP, -1)]


def log(message):
    print(f"vco_detector: {message}", flush=True)


class Lines:
    """Vertical Metal3 lines at fixed x, each drawn over the span of the joints made on it."""

    def __init__(self, xs):
        self.xs = xs
        self.spans = {net: [] for net in xs}

    def join(self, top, net, y0, y1, x_from):
        """Metal2 from x_from at height y0..y1 over to the line, with a via on it."""
        x = self.xs[net]
        box(top, "m2", min(x_from, x - 0.15), y0, max(x_from, x + 0.15), y1)
        cuts(top, "m2", x - 0.15, y0, x + 0.15, y1)
        self.spans[net] += [y0, y1]

    def reach(self, net, y):
        self.spans[net].append(y)

    def draw(self, top):
        for net, ys in self.spans.items():
            if ys:
                box(top, "m3", self.xs[net] - 0.15, min(ys), self.xs[net] + 0.15, max(ys))


def draw_mims(top):
    """Coupling and hold MIMs side by side with the tank straps above. Returns each top-plate tab's x span."""
    x = -0.5 * COUPLING - MIM_GAP - COUPLING - MIM_GAP - HOLD_CAP
    tabs = {}
    for name, plate, bottom, size, side in MIMS:
        mim(top, size, x, 0.0)
        left, right = x, x + size

        # Tab the top plate down
        if side > 0:
            x0 = right - 0.5 - TAB_W
        elif side < 0:
            x0 = left + 0.5
        else:
            x0 = 0.5 * (left + right) - 0.5 * TAB_W
        tap(top, x0, TAP_Y[0], x0 + TAB_W, TAP_Y[1], "m3", "tm1")
        box(top, "tm1", x0, TAP_Y[0], x0 + TAB_W, 1.0)
        tabs[plate] = (x0, x0 + TAB_W)

        # Strap the bottom plate
        if bottom == "VSS":
            box(top, "m5", left - 0.6, size, right + 0.6, VSS_TOP[1])
            tap(top, left - 0.6, VSS_TOP[0], right + 0.6, VSS_TOP[1], "m4", "m5")
        else:
            box(top, "m5", left - 0.6, size, right + 0.6, STRAP_Y[1])
            tap(top, left - 0.6, STRAP_Y[0], right + 0.6, STRAP_Y[1], "m5", "tm2")
            pin(top, bottom, "tm2", left - 0.6, STRAP_Y[0], right + 0.6, STRAP_Y[1])
        x = right + MIM_GAP
    return tabs


def draw_followers(top, y0, buses):
    """Followers and replica interdigitated between two dummies, drains joined on VDDF at the bottom.

    The shared VDDF takes each unit's outer stripes, so that HOLD and REP see one inner stripe each.
    Returns the row's x span, the x where VDDF leaves the row and each gate net's riser spans.
    """
    unit = mos("nmos", **FOLLOWER)
    dummy = mos("nmos", unit.finger, FOLLOWER["l"], 1)
    finger = unit.finger
    slots = ["dummy"] + list(FOLLOWER_ORDER) + ["dummy"]
    devices = [dummy if slot == "dummy" else unit for slot in slots]
    width = sum(device.width for device in devices) + FOLLOWER_GAP * (len(slots) - 1)
    x = snap(-0.5 * width)
    left = x
    band = (y0 + 0.15, y0 + 1.05)
    drain = (y0 + finger - 1.05, y0 + finger - 0.15)
    tie_y = (y0 - 1.1, y0 - 0.6)
    nets = {"P": ("HOLD", "GP"), "N": ("HOLD", "GN"), "R": ("REP", "GR")}
    risers = {net: [] for _, net in nets.values()}
    sources = []
    for slot, device in zip(slots, devices):
        place(top, device.cell, x, y0)
        stripes = [x + stripe for stripe in device.stripes]
        if slot == "dummy":
            # Tie the dummy to VSS
            strap(top, stripes, *band)
            box(top, "m2", stripes[0] - 0.125, tie_y[0], stripes[-1] + 0.125, band[1])
            cuts(top, "m1", stripes[0] - 0.125, tie_y[0], stripes[-1] + 0.125, tie_y[1])
            box(top, "m1", stripes[0] - 0.08, y0 + finger - 0.2, x + device.gate[0] + 0.1, y0 + device.gate[3])
            x += device.width + FOLLOWER_GAP
            continue
        drain_net, gate_net = nets[slot]
        strap(top, [x + stripe for stripe in unit.sources()], *band)
        sources.append(x)

        # Raise the source to its bus
        middle = x + unit.drains()[0]
        strap(top, [middle], *drain)
        box(top, "m2", x + 0.1, drain[0], x + unit.width - 0.1, drain[1])
        cuts(top, "m2", middle - 0.15, drain[0], middle + 0.15, drain[1])
        b0, b1 = buses[drain_net]
        box(top, "m3", middle - 0.15, drain[0], middle + 0.15, b1)
        cuts(top, "m2", middle - 0.15, b0, middle + 0.15, b1)

        # The gate carries the coupling MIM's current, so it rises on via arrays in the gap to its left.
        gate = (y0 + unit.gate[1], y0 + unit.gate[3])
        riser = (x - 1.3, x - 0.6)
        risers[gate_net].append(riser)
        box(top, "m1", riser[0], gate[0], x + unit.gate[2], gate[1])
        box(top, "m2", riser[0], gate[0], x + unit.gate[2], gate[1])
        cuts(top, "m1", riser[0], gate[0], x + unit.gate[2], gate[1])
        box(top, "m2", riser[0], gate[0], riser[1], gate[0] + 0.7)
        b0, b1 = buses[gate_net]
        box(top, "m3", riser[0], gate[0], riser[1], b1)
        cuts(top, "m2", riser[0], gate[0], riser[1], gate[0] + 0.7)
        cuts(top, "m2", riser[0], b0, riser[1], b1)
        x += device.width + FOLLOWER_GAP

    # Join VDDF and tie the row
    last = sources[-1] + unit.width
    box(top, "m2", sources[0], band[0], last + FOLLOWER_GAP - 0.5, band[1])
    right = x - FOLLOWER_GAP
    tie(top, left, tie_y[0], right, tie_y[1], substrate=True)
    return (left, right), last + 0.5 * FOLLOWER_GAP, risers


def draw_sinks(top, y0):
    """Sinks and their bias diode in one row between dummies, xnb's source apart on NBS."""
    row = Row("sinks", "nmos", SINK, SINK_ORDER, apart="N")
    row.tap(well=False)
    buses = bus_bands(row.unit.finger + 0.95, HOLD=0.4, REP=0.4, NB=0.4, NBS=0.4)
    row.hookups(buses, {"D": ("HOLD", "NB"), "R": ("REP", "NB"), "N": ("NB", "NB", "NBS")})
    x0 = snap(-0.5 * row.width)
    place(top, row.cell, x0, y0)
    units = [x0 + x for slot, x, _ in row.slots if slot != "dummy"]
    return row, x0, {net: (y0 + a, y0 + b) for net, (a, b) in buses.items()}, units


def draw_bias(top, buses, tabs):
    """Gate bias resistors standing beside the followers, VB ends joined at the bottom.

    A riser that lands inside its own net's tab takes the tab's vias.
    """
    device = pcell("rhigh", w=RES_W, l=BIAS_R, b=0)
    top_y = BIAS_BOTTOM + BIAS_R + 0.28
    for index, net in enumerate(("GP", "GR", "GN")):
        x = BIAS_X + index * RES_PITCH
        place(top, device, x - 0.5 * RES_W, BIAS_BOTTOM)
        stack(top, x, top_y, "m1", "m3")
        b0, b1 = buses[net]
        box(top, "m3", x - 0.2, top_y, x + 0.2, b1)
        if not tabs[net][0] <= x <= tabs[net][1]:
            cuts(top, "m2", x - 0.2, b0, x + 0.2, b1)
    low = BIAS_BOTTOM - 0.28
    box(top, "m1", VB_X - 0.15, low - 0.15, BIAS_X + 2 * RES_PITCH + 0.15, low + 0.15)
    stack(top, VB_X, low, "m1", "m3")
    return low


def draw_keeper(top):
    """Keeper folded over 27 rows, xrkb2 first. Returns its VSS, VB and VDD contacts."""
    length = KEEPER_R / KEEPER_FOLDS
    right = KEEPER_X + length + 0.56
    rows = 3 * KEEPER_FOLDS
    for index in range(rows):
        y = KEEPER_TOP - index * RES_PITCH
        if index % 2 == 0:
            resistor(top, "rhigh", length, KEEPER_X, y, 1, w=RES_W)
        else:
            resistor(top, "rhigh", length, right, y, -1, w=RES_W)
        if index + 1 < rows:
            x = right if index % 2 == 0 else KEEPER_X
            box(top, "m1", x - 0.15, y - RES_PITCH - 0.15, x + 0.15, y + 0.15)
    return {"VSS": (KEEPER_X, KEEPER_TOP), "VB": (KEEPER_X, KEEPER_TOP - (2 * KEEPER_FOLDS - 0.5) * RES_PITCH),
            "VDD": (right, KEEPER_TOP - (rows - 1) * RES_PITCH)}


def draw_divider(top, nb_x):
    """Divider and reference resistor on three rows under the sinks. Returns the contact of each far node."""
    upper, middle, lower = (DIVIDER_Y - index * RES_PITCH for index in range(3))
    tap_x = resistor(top, "rhigh", DIVIDER_R, DIVIDER_X, upper, 1, w=RES_W)
    dvs = resistor(top, "rhigh", DIVIDER_R, tap_x + 1.0, upper, 1, w=RES_W)
    box(top, "m1", tap_x - 0.15, upper - 0.15, tap_x + 1.15, upper + 0.15)
    vdd = resistor(top, "rhigh", REF_R, nb_x, middle, -1, w=RES_W)
    vt = resistor(top, "rhigh", DIVIDER_R, DIVIDER_X, lower, 1, w=RES_W)

    # Join the VB ends
    for y in (upper, lower):
        stack(top, VB_X, y, "m1", "m3")
        box(top, "m1", VB_X, y - 0.15, DIVIDER_X, y + 0.15)
    return {"DVS": (dvs, upper), "NB": (nb_x, middle), "VDD": (vdd, middle), "VT": (vt, lower)}


def draw_logic(top, lines):
    """Switches, NAND and test-mode gates in an NMOS and a PMOS row, buses out to the lines between them."""
    n_others = {"B": mos("nmos", **LOGIC_N), "T": mos("nmos", **LOGIC_N), "I": mos("nmos", **LOGIC_N),
                "D": mos("nmos", **PASS_N), "R": mos("nmos", **PASS_N)}
    nrow = Row("logic_n", "nmos", NB_SWITCH, "SBTIDR", dummies=False, apart="IDR", others=n_others)
    nrow.tap(well=False)
    nbuses = bus_bands(13.0, NBS=0.4, DVS=0.4, TN=0.4, TMB=0.4, TM=0.4, EN=0.4, TME=0.4, HOLD=0.4, REP=0.4,
                       DET=0.4, DREF=0.4)
    nrow.hookups(nbuses, {"S": ("NBS", "EN"), "B": ("DVS", "EN"), "T": ("TN", "EN"), "I": ("TMB", "TM", "TN"),
                          "D": ("HOLD", "TME", "DET"), "R": ("REP", "TME", "DREF")})
    place(top, nrow.cell, NMOS_X, SINK_Y)
    for net, (y0, y1) in nbuses.items():
        if net in LINES_A:
            lines.join(top, net, SINK_Y + y0, SINK_Y + y1, NMOS_X - 0.6)
        elif net != "TN":
            lines.join(top, net, SINK_Y + y0, SINK_Y + y1, NMOS_X + nrow.width)

    # Keep the PMOS buses below the NMOS ones, because both reach into the lines between the rows.
    p_others = {"V": mos("pmos", **LOGIC_P), "I": mos("pmos", **LOGIC_P), "E": mos("pmos", **LOGIC_P)}
    prow = Row("logic_p", "pmos", HEADER, "FVIEDR", dummies=False, apart="DR", others=p_others)
    prow.tap(well=True)
    pbuses = bus_bands(5.0, VDDF=0.4, VT=0.4, TMB=0.4, TM=0.4, EN=0.4, ENB=0.4, HOLD=0.4, REP=0.4, DET=0.4,
                       DREF=0.4)
    prow.hookups(pbuses, {"F": ("VDDF", "ENB"), "V": ("VT", "ENB"), "I": ("TMB", "TM"), "E": ("TMB", "EN"),
                          "D": ("HOLD", "TMB", "DET"), "R": ("REP", "TMB", "DREF")})
    place(top, prow.cell, PMOS_X, SINK_Y)
    for net, (y0, y1) in pbuses.items():
        lines.join(top, net, SINK_Y + y0, SINK_Y + y1, PMOS_X - 0.6)

    # Feed the PMOS tie
    tie_y = (SINK_Y - 1.1, SINK_Y - 0.6)
    right = PMOS_X + prow.width
    box(top, "m2", right - 2.0, tie_y[0], VDD_SPINE[1], tie_y[1])
    cuts(top, "m1", right - 2.0, tie_y[0], right, tie_y[1])
    tap(top, VDD_SPINE[0], tie_y[0] - 0.5, VDD_SPINE[1], tie_y[1], "m2", "m4")

    # Bridge the two NMOS ties without contacts, whose pitches would clash where the ties meet.
    for layer in ("activ", "m1"):
        box(top, layer, NMOS_X - 6.0, tie_y[0], NMOS_X + 0.5, tie_y[1])
    box(top, "psd", NMOS_X - 6.1, tie_y[0] - 0.1, NMOS_X + 0.6, tie_y[1] + 0.1)

    # Place both inverters
    y0 = INVERTER_Y
    pads = []
    for x, (n_spec, p_spec) in zip(INVERTER_X, ((EN_INV_N, EN_INV_P), (TM_INV_N, TM_INV_P))):
        pads.append(inverter(top, mos("nmos", **n_spec), mos("pmos", **p_spec), x, y0))
    left, right = INVERTER_X[0] - 1.0, INVERTER_X[-1] + 2.5
    tie(top, left, y0 - 1.2, right, y0 - 0.6, substrate=True)
    tie(top, left, y0 + 4.9, right, y0 + 5.5)
    box(top, "nwell", left - 0.3, y0 + 1.99, right + 0.3, y0 + 5.8)
    box(top, "m1", right, y0 + 4.9, VDD_SPINE[1], y0 + 5.5)
    stack(top, 0.5 * sum(VDD_SPINE), y0 + 5.2, "m1", "m4")
    vss_x = right - 0.5
    stack(top, vss_x, y0 - 0.9, "m1", "m4")
    box(top, "m4", vss_x - 0.4, y0 - 1.1, vss_x + 0.4, VSS_TOP[1])

    # Run inverter pins to lines
    (en_pad, enb_x), (tmb_pad, tme_x) = pads
    lines.join(top, "EN", en_pad[1] - 0.2, en_pad[1] + 0.2, en_pad[0])
    lines.join(top, "ENB", y0 + 0.2, y0 + 0.6, enb_x)
    rise = y0 + 5.6
    stack(top, tmb_pad[0], tmb_pad[1], "m2", "m3")
    box(top, "m3", tmb_pad[0] - 0.2, tmb_pad[1], tmb_pad[0] + 0.2, rise + 0.2)
    cuts(top, "m2", tmb_pad[0] - 0.2, rise - 0.2, tmb_pad[0] + 0.2, rise + 0.2)
    lines.join(top, "TMB", rise - 0.2, rise + 0.2, tmb_pad[0] + 0.2)
    box(top, "m2", tme_x - 0.15, y0 + 4.2, tme_x + 0.15, y0 + 5.1)
    lines.join(top, "TME", y0 + 4.7, y0 + 5.1, tme_x + 0.15)


def main():
    log("drawing vco_detector")
    top = gdstk.Cell("vco_detector")
    lines = Lines({**LINES_A, **{net: 37.2 + 0.7 * index for index, net in enumerate(LINES_B)}})

    # Draw the MIM row
    tabs = draw_mims(top)
    box(top, "m4", VSS_SPINE[0], VSS_TOP[0], tabs["REP"][0] + REPLICA_CAP + 0.1, VSS_TOP[1])

    # Place the followers
    buses = {net: (FOLLOWER_Y + y0, FOLLOWER_Y + y1) for net, (y0, y1) in FOLLOWER_BUSES.items()}
    span, vddf_x, risers = draw_followers(top, FOLLOWER_Y, buses)
    reach = {"GP": (tabs["GP"][0], span[1]), "GR": (BIAS_X - 0.2, span[1]), "GN": (BIAS_X - 0.2, tabs["GN"][1]),
             "HOLD": (tabs["HOLD"][0], span[1]), "REP": (span[0], tabs["REP"][1])}
    for net, (x0, x1) in reach.items():
        box(top, "m2", x0, buses[net][0], x1, buses[net][1])

    # A tab over a gate riser of its own net uses the riser's vias, because two arrays would overlap.
    for net, (x0, x1) in tabs.items():
        b0, b1 = buses[net]
        box(top, "m3", x0, b0, x1, TAP_Y[0])
        if not any(x0 <= left and right <= x1 for left, right in risers.get(net, [])):
            cuts(top, "m2", x0, b0, x1, b1)
    lines.join(top, "HOLD", *buses["HOLD"], span[1])
    lines.join(top, "REP", *buses["REP"], lines.xs["REP"])

    # Carry VDDF out on Metal4
    band_y = FOLLOWER_Y + 0.6
    stack(top, vddf_x, band_y, "m2", "m4")
    box(top, "m4", vddf_x - 0.2, band_y - 0.3, lines.xs["VDDF"] + 0.2, band_y + 0.3)
    stack(top, lines.xs["VDDF"], band_y, "m3", "m4")
    lines.reach("VDDF", band_y)

    # Place the sinks
    sinks, sink_x, sink_buses, units = draw_sinks(top, SINK_Y)
    for net, x in (("HOLD", units[1] + 0.7), ("REP", units[-2] + 0.7)):
        low, high = sink_buses[net], buses[net]
        box(top, "m3", x - 0.15, low[0], x + 0.15, high[1])
        cuts(top, "m2", x - 0.15, low[0], x + 0.15, low[1])
        cuts(top, "m2", x - 0.15, high[0], x + 0.15, high[1])
    lines.join(top, "NBS", *sink_buses["NBS"], sink_x + sinks.width)

    # Tie both rows to VSS
    for x in VSS_LINES:
        tap(top, x - 0.4, FOLLOWER_Y - 1.1, x + 0.4, FOLLOWER_Y - 0.6, "m1", "m4")
        tap(top, x - 0.4, SINK_Y - 1.1, x + 0.4, SINK_Y - 0.6, "m2", "m4")
        box(top, "m4", x - 0.4, SINK_Y - 1.1, x + 0.4, VSS_TOP[1])

    # Draw the bias resistors and keeper
    vb_low = draw_bias(top, buses, tabs)
    keeper = draw_keeper(top)
    stack(top, *keeper["VSS"], "m1", "m4")
    vb_y = keeper["VB"][1]
    stack(top, *keeper["VB"], "m1", "m2")
    box(top, "m2", KEEPER_X - 0.2, vb_y - 0.2, VB_X + 0.2, vb_y + 0.2)
    stack(top, VB_X, vb_y, "m2", "m3")

    # Lay the VB MIM over them
    cap_x, cap_y = VB_CAP_AT
    mim(top, VB_CAP, cap_x, cap_y)
    tab = (cap_x + 0.05, cap_x + 2.6)
    box(top, "tm1", tab[0], cap_y - 3.0, tab[1], cap_y + 1.0)
    tap(top, tab[0], cap_y - 3.0, tab[1], cap_y - 1.2, "m3", "tm1")
    ground = (cap_y + 4.0, cap_y + 6.0)
    box(top, "m4", cap_x + VB_CAP - 1.6, ground[0], VSS_LINES[0] + 0.4, ground[1])
    cuts(top, "m4", cap_x + VB_CAP - 1.6, ground[0], cap_x + VB_CAP - 0.2, ground[1])

    # Lay the divider under the sinks
    nb_x = units[-1] + 0.7
    nodes = draw_divider(top, nb_x)
    low, high = sink_buses["NB"]
    stack(top, *nodes["NB"], "m1", "m3")
    box(top, "m3", nb_x - 0.15, nodes["NB"][1], nb_x + 0.15, high)
    cuts(top, "m2", nb_x - 0.15, low, nb_x + 0.15, high)
    box(top, "m3", VB_X - 0.15, nodes["VT"][1], VB_X + 0.15, vb_low)

    # Draw the logic and lines
    draw_logic(top, lines)
    for net in ("DVS", "VT"):
        x, y = nodes[net]
        stack(top, x, y, "m1", "m2")
        lines.join(top, net, y - 0.2, y + 0.2, x)
    lines.draw(top)

    # Draw the supply rails
    for x, y in (nodes["VDD"], keeper["VDD"]):
        stack(top, x, y, "m1", "m4")
        box(top, "m4", x - 0.2, VDD_RAIL[0], x + 0.2, y)
    box(top, "m4", keeper["VDD"][0] - 0.2, VDD_RAIL[0], VDD_SPINE[1], VDD_RAIL[1])
    box(top, "m4", VDD_SPINE[0], VDD_RAIL[0], VDD_SPINE[1], TAP_Y[1])
    box(top, "m4", VSS_SPINE[0], BOTTOM, VSS_SPINE[1], VSS_TOP[1])

    # Label the pins
    pin(top, "VDD", "m4", VDD_SPINE[0], VDD_RAIL[0], VDD_SPINE[1], VDD_RAIL[0] + 4.0)
    pin(top, "VSS", "m4", VSS_SPINE[0], BOTTOM, VSS_SPINE[1], BOTTOM + 4.0)
    for net in ("EN", "TM", "DET", "DREF"):
        x = lines.xs[net]
        box(top, "m3", x - 0.15, BOTTOM, x + 0.15, min(lines.spans[net]))
        pin(top, net, "m3", x - 0.15, BOTTOM, x + 0.15, BOTTOM + 1.0)

    width, height = write(top, OUT)
    log(f"wrote {OUT.relative_to(ROOT)}, {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
