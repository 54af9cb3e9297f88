#!/usr/bin/env python3
"""Drawing helpers shared by every block's layout script: the kit's layers and PCells, boxes,
via arrays and stacks, substrate and well ties, pin labels, transistor rows, MIMs and resistors.

Each block's script imports this module, places its own devices and draws its own wires.
"""

import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# Via above each metal: name, size, space, enclosure below and above
CUTS = {
    "m1": ("via1", 0.19, 0.22, 0.05, 0.05),
    "m2": ("via2", 0.19, 0.22, 0.05, 0.05),
    "m3": ("via3", 0.19, 0.22, 0.05, 0.05),
    "m4": ("via4", 0.19, 0.22, 0.05, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.1, 0.42),
    "tm1": ("topvia2", 0.9, 1.06, 0.5, 0.5),
}
GRID = 0.005
ARRAY_SPACE = 0.29
MIN_PAD = {"m1": 0.3, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.62, "tm1": 1.7, "tm2": 2.0}


# Kit PCells through KLayout

def kit_library():
    """KLayout's pya with the kit's SG13_dev PCell library registered."""
    if "sg13g2_pycell_lib" not in sys.modules:
        python = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]

        # The kit's library writes and deletes fixed names in the temporary folder
        # while it loads, so two builds at once race. Give it a folder of its own.
        tempfile.tempdir = tempfile.mkdtemp(prefix="vco_kit_")
        atexit.register(shutil.rmtree, tempfile.tempdir, True)
        import sg13g2_pycell_lib  # noqa: F401
    return sys.modules["pya"]


_pcells = {}


def pcell(kind, **params):
    """One gdstk cell for each PCell variant, made by KLayout and read back from a scratch GDS."""
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in _pcells:
        return _pcells[name]
    pya = kit_library()
    layout = pya.Layout()
    layout.dbu = 0.001
    text = {key: (f"{value}u" if key in ("w", "l") else value) for key, value in params.items()}
    cell = layout.create_cell(kind, "SG13_dev", text)
    with tempfile.TemporaryDirectory() as scratch:
        path = os.path.join(scratch, "pcell.gds")
        layout.write(path, pya.SaveLayoutOptions())
        library = gdstk.read_gds(path, unit=1e-6)
    found = next(one for one in library.cells if one.name == cell.name)
    flat = gdstk.Cell(name)
    flat.add(*found.copy(name).flatten().polygons)
    _pcells[name] = flat
    return flat


# Drawing helpers

def snap(value):
    return round(value / GRID) * GRID


def place(cell, child, x, y, **transform):
    cell.add(gdstk.Reference(child, (snap(x), snap(y)), **transform))


def box(cell, layer, x0, y0, x1, y1):
    layer, datatype = LAYERS[layer]
    x0, x1, y0, y1 = snap(min(x0, x1)), snap(max(x0, x1)), snap(min(y0, y1)), snap(max(y0, y1))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def cuts(cell, metal, x0, y0, x1, y1):
    """Fill the overlap x0..x1, y0..y1 of metal and the metal above with vias."""
    name, size, space, low, high = CUTS[metal]
    margin = max(low, high)
    x0, x1, y0, y1 = min(x0, x1) + margin, max(x0, x1) - margin, min(y0, y1) + margin, max(y0, y1) - margin
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    pitch = size + space
    # Space the columns wider in an array of more than 3 by 3 (V1.b1, Vn.b1)
    if name.startswith("via") and columns > 3 and rows > 3:
        pitch = size + ARRAY_SPACE
        columns = max(1, int((x1 - x0 + ARRAY_SPACE) // pitch))
    left = 0.5 * (x0 + x1) - 0.5 * (columns * pitch - (pitch - size))
    bottom = 0.5 * (y0 + y1) - 0.5 * (rows * size + (rows - 1) * space)
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * (size + space))
            box(cell, name, x, y, x + size, y + size)


def stack(cell, x, y, low, high, width=None):
    """Pads on every metal from low to high at x, y, with vias between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        side = MIN_PAD[metal]
        if metal != low:
            below = CUTS[METALS[METALS.index(metal) - 1]]
            side = max(side, below[1] + 2 * below[4])
        if metal != high:
            side = max(side, CUTS[metal][1] + 2 * CUTS[metal][3])
        pad_w, pad_h = max(width or 0, side), side
        box(cell, metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)
    for metal in levels[:-1]:
        size = max(width or 0, CUTS[metal][1] + 2 * max(CUTS[metal][3:]))
        tall = CUTS[metal][1] + 2 * max(CUTS[metal][3:])
        cuts(cell, metal, x - size / 2, y - tall / 2, x + size / 2, y + tall / 2)


def tap(cell, x0, y0, x1, y1, low, high):
    """Pads on every metal from low to high over x0..x1, y0..y1, with via arrays between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(cell, metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        cuts(cell, metal, x0, y0, x1, y1)


def pin(cell, name, metal, x0, y0, x1, y1):
    box(cell, metal, x0, y0, x1, y1)
    layer = LAYERS[metal][0]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer, datatype=2))
    cell.add(gdstk.Label(name, (0.5 * (x0 + x1), 0.5 * (y0 + y1)), layer=layer, texttype=2))


def shapes(cell, layer):
    layer, datatype = LAYERS[layer]
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]


def tie(cell, x0, y0, x1, y1, substrate=False):
    """Tie strip of Activ, contacts and Metal1; a substrate tie gets pSD."""
    box(cell, "activ", x0, y0, x1, y1)
    box(cell, "m1", x0, y0, x1, y1)
    if substrate:
        box(cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    along = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along else (y1 - y0)
    count = max(1, int((length - 0.3) // 0.36))
    start = snap(0.5 * (length - (count * 0.36 - 0.2)))
    for index in range(count):
        offset = start + index * 0.36
        if along:
            middle = snap(0.5 * (y0 + y1))
            box(cell, "cont", x0 + offset, middle - 0.08, x0 + offset + 0.16, middle + 0.08)
        else:
            middle = snap(0.5 * (x0 + x1))
            box(cell, "cont", middle - 0.08, y0 + offset, middle + 0.08, y0 + offset + 0.16)


_units = {}


def mos(kind, w, l, ng):
    """One Mos for each size, so that each unit cell is made once."""
    key = (kind, round(w, 4), l, ng)
    if key not in _units:
        _units[key] = Mos(kind, w, l, ng)
    return _units[key]


class Mos:
    """A transistor PCell with its gates joined by a poly bar and a Metal1 strip above the fingers."""

    def __init__(self, kind, w, l, ng):
        self.finger = round(w / ng, 4)
        device = pcell(kind, w=w, l=l, ng=ng)
        self.cell = gdstk.Cell(device.name + "_unit")
        self.cell.add(gdstk.Reference(device))
        finger = self.finger
        self.stripes = sorted({round(0.5 * (a[0] + b[0]), 4) for a, b in shapes(device, "m1") if b[1] - a[1] > finger - 0.01})
        gates = sorted({(round(a[0], 4), round(b[0], 4)) for a, b in shapes(device, "poly")})
        self.width = self.stripes[-1] + 0.15

        # Join the gates above the fingers
        bar = (finger + 0.14, finger + 0.54)
        centres = [0.5 * (left + right) for left, right in gates]
        box(self.cell, "poly", min(gates[0][0], centres[0] - 0.15), bar[0], max(gates[-1][1], centres[-1] + 0.15), bar[1])
        contacts = list(centres)
        # Add a contact between gates that stand far enough apart, for less gate resistance
        contacts += [0.5 * (a + b) for a, b in zip(centres, centres[1:]) if b - a >= 0.7]
        for middle in contacts:
            box(self.cell, "cont", middle - 0.08, bar[0] + 0.1, middle + 0.08, bar[0] + 0.26)
        self.gate = (min(centres[0] - 0.13, self.stripes[0] + 0.13), finger + 0.19,
                     max(centres[-1] + 0.13, self.stripes[-1] - 0.13), finger + 0.51)
        box(self.cell, "m1", *self.gate)

    def sources(self):
        return self.stripes[0::2]

    def drains(self):
        return self.stripes[1::2]


def strap(cell, xs, y0, y1):
    """Metal2 band y0..y1 over the stripes at xs, with Via1 on each stripe."""
    for x in xs:
        box(cell, "m1", x - 0.125, y0, x + 0.125, y1)
        cuts(cell, "m1", x - 0.125, y0, x + 0.125, y1)
    box(cell, "m2", min(xs) - 0.125, y0, max(xs) + 0.125, y1)


def bus_bands(bottom, **widths):
    """Metal2 bus bands stacked upward from bottom, 0.4 apart; returns name: (y0, y1)."""
    bands = {}
    for net, width in widths.items():
        bands[net] = (round(bottom, 4), round(bottom + width, 4))
        bottom += width + 0.4
    return bands


class Row:
    """Units side by side with dummies at both ends, sources on one band, drains and gates on buses above."""

    def __init__(self, name, kind, spec, order, gap=1.0, dummies=True, others=None, drain_band=0.9, apart=()):
        self.drain_band = drain_band
        self.apart = set(apart)
        units = spec.get("units", 1)
        self.unit = mos(kind, spec["w"] / units, spec["l"], spec["ng"] // units)
        others = others or {}
        self.dummy = mos(kind, self.unit.finger * 2, spec["l"], 2) if dummies else None
        self.cell = gdstk.Cell(name)
        self.slots = []
        x = 0.0
        for slot in (["dummy"] if dummies else []) + list(order) + (["dummy"] if dummies else []):
            device = self.dummy if slot == "dummy" else others.get(slot, self.unit)
            place(self.cell, device.cell, x, 0)
            self.slots.append((slot, x, device))
            x += device.width + gap
        self.width = x - gap
        self.source_band = min(self.bands(device)[0] for _, _, device in self.slots)

        # Strap the sources and the dummies on one band, leaving out the units kept apart
        for slot, x, device in self.slots:
            source, drain, gate_y = self.bands(device)
            xs = [x + stripe for stripe in (device.stripes if slot == "dummy" else device.sources())]
            strap(self.cell, xs, *source)
            if slot == "dummy":
                box(self.cell, "m2", x, source[0], x + device.width, gate_y + 0.15)
                left, bottom, right, top = device.gate
                cuts(self.cell, "m1", x + left, bottom, x + right, top)
        for x0, x1 in self.joined():
            box(self.cell, "m2", x0, self.source_band[0], x1, self.source_band[1])

        # Strap each drain, wide enough for the hookup via
        for slot, x, device in self.slots:
            if slot != "dummy":
                source, drain, gate_y = self.bands(device)
                strap(self.cell, [x + stripe for stripe in device.drains()], *drain)
                box(self.cell, "m2", x + min(0.1, device.drains()[0] - 0.3), drain[0],
                    x + max(device.width - 0.1, device.drains()[-1] + 0.3), drain[1])

    def bands(self, device):
        """Source band, drain band and gate height of one device."""
        finger = device.finger
        band = min(0.9, (finger - 0.65) / 2)
        drain = min(self.drain_band, finger - 1.5)
        return (0.15, 0.15 + band), (finger - 0.15 - drain, finger - 0.15), finger + 0.35

    def joined(self):
        """Spans of x whose sources share the band: the whole row, or the runs between units kept apart."""
        if not self.apart:
            return [(0, self.width)]
        spans, start, end = [], None, None
        for slot, x, device in self.slots:
            if slot in self.apart:
                if start is not None:
                    spans.append((start, end))
                start = None
                continue
            start = x if start is None else start
            end = x + device.width
        return spans + ([(start, end)] if start is not None else [])

    def tap(self, well, join=True, left=0.0, right=None):
        """Tie strip under the row, on the source band unless join is False."""
        y0, y1 = -1.1, -0.6
        right = self.width if right is None else right
        tie(self.cell, left, y0, right, y1)
        if join:
            for x0, x1 in self.joined():
                box(self.cell, "m2", x0, y0, x1, self.source_band[1])
                cuts(self.cell, "m1", x0, y0, x1, y1)
        if well:
            box(self.cell, "nwell", -0.6, y0 - 0.3, self.width + 0.6, self.unit.finger + 0.31)
        else:
            box(self.cell, "psd", left - 0.1, y0 - 0.1, right + 0.1, y1 + 0.1)

    @staticmethod
    def vias(x, device):
        """Row x of the drain and gate hookups of the unit at x; a narrow unit's gate via sits in the gap to its left."""
        if device.width < 2:
            return x + device.drains()[0], x - 0.45
        middle = x + 0.5 * device.width
        return middle - 0.45, middle + 0.45

    def hookups(self, buses, nets, wide_gates=False, wide_drains=False):
        """M3 from each unit's drain and gate to its bus; buses are name: (y0, y1), nets map a slot to (drain, gate).

        A unit kept apart may name its source third, which then rises to its own bus from the left
        end of the unit's source band.

        With wide_gates, a unit at least 2 um wide reaches its gate bus through via arrays along its
        gate strip and a 0.8 um riser, for gates that carry a tank current. With wide_drains, each
        drain riser is 0.7 um wide with two columns of vias, for drains on the tank.
        """
        # Reach a narrow first unit's gate via, which sits left of the row
        left = min([0.0] + [x - 0.6 for slot, x, device in self.slots if slot != "dummy" and device.width < 2])
        for name, (y0, y1) in buses.items():
            box(self.cell, "m2", left, y0, self.width, y1)
        for slot, x, device in self.slots:
            if slot == "dummy":
                continue
            drain, gate, *source = nets[slot]
            x_drain, x_gate = self.vias(x, device)
            if source:
                self.source_riser(x, device, buses[source[0]])
            if device.width < 2:
                # Carry a narrow unit's gate strip out into the gap, where its via fits
                box(self.cell, "m1", x - 0.6, device.gate[1], x + device.gate[0] + 0.1, device.gate[3])
            _, drain_band, gate_y = self.bands(device)
            if wide_gates and device.width >= 2:
                self.wide_gate(x, device, buses[gate])
                gate = None
            for net, xv, y in ((drain, x_drain, drain_band), (gate, x_gate, None)):
                if net is None:
                    continue
                y0, y1 = buses[net]
                if y is None:
                    stack(self.cell, xv, gate_y, "m1", "m3")
                    low = gate_y - 0.15
                    half = 0.15
                else:
                    half = 0.35 if wide_drains else 0.15
                    cuts(self.cell, "m2", xv - half, y[0], xv + half, y[1])
                    low = y[0]
                box(self.cell, "m3", xv - half, low, xv + half, y1)
                cuts(self.cell, "m2", xv - half, y0, xv + half, y1)


    def source_riser(self, x, device, bus):
        """M3 from the first source stripe of a unit kept apart up to its bus, clear of a gate via in the gap."""
        band = self.bands(device)[0]
        xs = x + device.stripes[0] - 0.02
        box(self.cell, "m2", xs - 0.15, band[0], xs + 0.15, band[1])
        cuts(self.cell, "m2", xs - 0.15, band[0], xs + 0.15, band[1])
        box(self.cell, "m3", xs - 0.15, band[0], xs + 0.15, bus[1])
        cuts(self.cell, "m2", xs - 0.15, bus[0], xs + 0.15, bus[1])

    def wide_gate(self, x, device, bus):
        """Gate strip to its bus through Via1 along the strip, a Metal2 pad and a wide riser."""
        left, bottom, right, top = device.gate
        riser = (self.vias(x, device)[0] + 0.4, x + right)
        cuts(self.cell, "m1", x + left, bottom, x + right, top)
        box(self.cell, "m2", x + left, bottom, x + right, top + 0.25)
        cuts(self.cell, "m2", riser[0], bottom, riser[1], top + 0.25)
        box(self.cell, "m3", riser[0], bottom, riser[1], bus[1])
        cuts(self.cell, "m2", riser[0], bus[0], riser[1], bus[1])


def mim(cell, size, x, y):
    """cap_cmim with its MIM corner at x, y."""
    place(cell, pcell("cmim", w=size, l=size), x, y)


def resistor(cell, kind, length, x, y, outward, w=0.5):
    """A straight resistor of width w along x with its first contact at x, y; outward is -1 to run left.

    The first contact's place in the PCell, used below, holds for the 0.5 um width.
    """
    device = pcell(kind, w=w, l=length, b=0)
    rotation = math.pi / 2 if outward < 0 else -math.pi / 2
    # Put the first contact, at (0.25, -0.28) in the PCell, on x, y
    if outward > 0:
        place(cell, device, x + 0.28, y + 0.25, rotation=rotation)
    else:
        place(cell, device, x - 0.28, y - 0.25, rotation=rotation)
    return x + outward * (length + 0.56)


def inverter(top, nmos, pmos, x, y0, pitch_up=4.3, stub=0.9):
    """NMOS below, PMOS flipped above, gates joined on Metal1 to the left, output on Metal2 at x + 0.66.

    Returns the input pad on Metal2 and the x of the output.
    """
    place(top, nmos.cell, x, y0)
    place(top, pmos.cell, x, y0 + pitch_up, x_reflection=True)
    n_gate, p_gate = nmos.gate, pmos.gate
    box(top, "m1", x - 0.55, y0 + n_gate[1], x + n_gate[2], y0 + pitch_up - p_gate[1])
    pad = (x - 0.35, y0 + n_gate[1] + 0.46)
    stack(top, *pad, "m1", "m2")
    source_n, drain_n = nmos.stripes
    source_p, drain_p = pmos.stripes
    box(top, "m1", x + source_n - 0.08, y0 - 0.9, x + source_n + 0.08, y0 + 0.2)
    box(top, "m1", x + source_p - 0.08, y0 + pitch_up - 0.2, x + source_p + 0.08, y0 + pitch_up + stub)
    out = x + drain_n
    for y_lo, y_hi in ((y0 + 0.1, y0 + nmos.finger - 0.1), (y0 + pitch_up - pmos.finger + 0.1, y0 + pitch_up - 0.1)):
        box(top, "m1", out - 0.125, y_lo, out + 0.125, y_hi)
        cuts(top, "m1", out - 0.125, y_lo, out + 0.125, y_hi)
    box(top, "m2", out - 0.15, y0 + 0.1, out + 0.15, y0 + pitch_up - 0.1)
    return pad, out


def write(cell, path):
    """Write cell and every cell below it to a GDS file; returns the cell's width and height."""
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0
