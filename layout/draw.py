import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# DEVICE RULES
CONTACT = 0.17
CONTACT_PITCH = 0.36       # licon and mcon share one grid in a contact column
SOURCE_DRAIN = 0.29        # diffusion between gates: 0.055 to the gate on each side of a contact
GATE_BAR = 0.35            # diffusion edge to the poly bar that joins the fingers
HEAD = 2.08                # contact head of a res_high_po unit, as the kit's generator draws it


def grid(value):
    return round(value / 0.005) * 0.005


class Mosfet:
    """Where a drawn device's contact columns, gates and gate bar lie, for the script that wires it."""

    def __init__(self, columns, gates, bottom, top, bar):
        self.columns = columns     # x of each source or drain column, left to right
        self.gates = gates         # x of each finger's centre
        self.bottom = bottom       # diffusion strip's bottom and top
        self.top = top
        self.bar = bar             # y of the met1 gate bus's centre

    @property
    def left(self):
        return self.columns[0] - SOURCE_DRAIN / 2

    @property
    def right(self):
        return self.columns[-1] + SOURCE_DRAIN / 2


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=kind[0], texttype=kind[1]))

    # VIAS
    def via1(self, x, y):
        x, y = grid(x), grid(y)
        self.square(VIA1, x, y, 0.15)
        self.box(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        self.box(MET2, x - 0.16, y - 0.14, x + 0.16, y + 0.14)

    def via2(self, x, y):
        x, y = grid(x), grid(y)
        self.square(VIA2, x, y, 0.2)
        self.box(MET2, x - 0.3, y - 0.14, x + 0.3, y + 0.14)
        self.box(MET3, x - 0.3, y - 0.25, x + 0.3, y + 0.25)

    def via3(self, x, y):
        x, y = grid(x), grid(y)
        self.square(VIA3, x, y, 0.2)
        self.box(MET3, x - 0.3, y - 0.25, x + 0.3, y + 0.25)
        self.box(MET4, x - 0.3, y - 0.25, x + 0.3, y + 0.25)

    def stack(self, x, y):
        """met1 up to met4 at one point."""
        self.via1(x, y)
        self.via2(x, y)
        self.via3(x, y)

    def strap_contact(self, x, y):
        """A poly line up to its met3 strap, no wider than the line's own met3."""
        self.poly_contact(x, y)
        self.box(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.square(VIA1, x, y, 0.15)
        self.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.square(VIA2, x, y, 0.2)

    def poly_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.square(NPC, x, y, 0.37)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square(MCON, x, y, 0.17)

    # DEVICES
    def contact_column(self, x, y0, y1):
        """licon, li, mcon and met1 stacked over a strip from y0 to y1, centred on x."""
        count = max(1, int((y1 - y0 - 0.08 - CONTACT) / CONTACT_PITCH) + 1)
        first = (y0 + y1) / 2 - (count - 1) * CONTACT_PITCH / 2
        for index in range(count):
            self.square(LICON, x, first + index * CONTACT_PITCH, CONTACT)
            self.square(MCON, x, first + index * CONTACT_PITCH, CONTACT)
        low, high = first - CONTACT / 2, first + (count - 1) * CONTACT_PITCH + CONTACT / 2
        reach = max(0.0, (0.4 - (high - low)) / 2)
        self.box(LI, x - 0.085, low - max(0.08, reach), x + 0.085, high + max(0.08, reach))
        self.box(MET1, x - 0.115, low - max(0.06, reach), x + 0.115, high + max(0.06, reach))

    def mosfet(self, x, y, kind, width, length, fingers=1, lvt=False, bar="top"):
        """Fingers of one device side by side over one diffusion strip whose lower left corner is (x, y).

        Contact columns alternate source and drain from the left. The gates are joined by a poly bar
        above the strip (or below it) with a met1 bus over it.
        """
        finger = width / fingers
        pitch = SOURCE_DRAIN + length
        columns = [x + SOURCE_DRAIN / 2 + index * pitch for index in range(fingers + 1)]
        gates = [x + SOURCE_DRAIN + length / 2 + index * pitch for index in range(fingers)]
        right = x + (fingers + 1) * SOURCE_DRAIN + fingers * length
        self.box(DIFF, x, y, right, y + finger)
        self.box(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, right + 0.125, y + finger + 0.125)
        for column in columns:
            self.contact_column(column, y, y + finger)

        # gates and their bar
        if bar == "top":
            bar_low = y + finger + GATE_BAR
            far = y - 0.13
        else:
            bar_low = y - GATE_BAR - 0.27
            far = y + finger + 0.13
        bar_centre = bar_low + 0.135
        for gate in gates:
            self.box(POLY, gate - length / 2, far, gate + length / 2, bar_centre)
        spots = gates if length >= 0.33 else [(gates[0] + gates[-1]) / 2]
        bar_left = min(gates[0] - length / 2, spots[0] - 0.165)
        bar_right = max(gates[-1] + length / 2, spots[-1] + 0.165)
        self.box(POLY, bar_left, bar_low, bar_right, bar_low + 0.27)
        for spot in spots:
            self.square(LICON, spot, bar_centre, CONTACT)
            self.square(MCON, spot, bar_centre, CONTACT)
        ends = (spots[0] - 0.085, spots[-1] + 0.085)
        self.box(NPC, ends[0] - 0.1, bar_centre - 0.185, ends[1] + 0.1, bar_centre + 0.185)
        self.box(LI, ends[0] - 0.1, bar_centre - 0.085, ends[1] + 0.1, bar_centre + 0.085)
        self.box(MET1, min(ends[0] - 0.06, gates[0] - 0.2), bar_centre - 0.145,
                 max(ends[1] + 0.06, gates[-1] + 0.2), bar_centre + 0.145)
        if lvt:
            self.box(LVTN, x - 0.18, min(far, bar_low) - 0.18 + 0.13, right + 0.18,
                     max(far, bar_low + 0.27) + 0.05)
        return Mosfet(columns, gates, y, y + finger, bar_centre)

    def tap(self, x0, y0, x1, y1, kind):
        """A substrate (p) or n-well (n) tie strip with its contacts, covered by met1."""
        self.box(TAP, x0, y0, x1, y1)
        self.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if x1 - x0 >= y1 - y0:
            count = max(1, int((x1 - x0 - 0.24 - CONTACT) / CONTACT_PITCH) + 1)
            first = (x0 + x1) / 2 - (count - 1) * CONTACT_PITCH / 2
            spots = [(first + index * CONTACT_PITCH, (y0 + y1) / 2) for index in range(count)]
        else:
            count = max(1, int((y1 - y0 - 0.24 - CONTACT) / CONTACT_PITCH) + 1)
            first = (y0 + y1) / 2 - (count - 1) * CONTACT_PITCH / 2
            spots = [((x0 + x1) / 2, first + index * CONTACT_PITCH) for index in range(count)]
        for spot_x, spot_y in spots:
            self.square(LICON, spot_x, spot_y, CONTACT)
            self.square(MCON, spot_x, spot_y, CONTACT)
        self.box(LI, x0, y0, x1, y1)
        self.box(MET1, x0, y0, x1, y1)

    def resistor(self, x, y, width, length):
        """One res_high_po body from (x, y) upwards, heads covered by met1; RPM is the caller's."""
        top = y + length
        self.box(POLY, x, y - HEAD, x + width, top + HEAD)
        self.box(POLY_RES, x, y, x + width, top)
        slots = max(1, int((width - 0.16 - 0.19) / 0.53) + 1)
        first = x + width / 2 - (slots - 1) * 0.53 / 2
        for head in (y - HEAD, top):
            for index in range(slots):
                left = first + index * 0.53 - 0.095
                self.box(LICON, left, head + 0.04, left + 0.19, head + 2.04)
            self.box(LI, x, head, x + width, head + HEAD)
            columns = max(1, int((width - CONTACT) / CONTACT_PITCH) + 1)
            start = x + width / 2 - (columns - 1) * CONTACT_PITCH / 2
            for column in range(columns):
                for row in range(5):
                    self.square(MCON, start + column * CONTACT_PITCH, head + 0.32 + row * CONTACT_PITCH, CONTACT)
            self.box(MET1, x, head + 0.05, x + width, head + HEAD - 0.05)
        return (x + width / 2, y - HEAD / 2), (x + width / 2, top + HEAD / 2)

    def resistor_area(self, x0, y0, x1, y1):
        """RPM, PSDM and NPC over a group of resistors whose poly spans the box."""
        self.box(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        self.box(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)

    def mim(self, x, y, width, length):
        """A cap_mim_m3_1 of width by length from (x, y): bottom plate on met3, top plate up to met4."""
        self.box(MET3, x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
        self.box(CAPM, x, y, x + width, y + length)
        count_x = max(1, int((width - 0.48) / 0.8) + 1)
        count_y = max(1, int((length - 0.48) / 0.8) + 1)
        for column in range(count_x):
            for row in range(count_y):
                spot_x = x + width / 2 + (column - (count_x - 1) / 2) * 0.8
                spot_y = y + length / 2 + (row - (count_y - 1) / 2) * 0.8
                self.square(VIA3, spot_x, spot_y, 0.2)
        self.box(MET4, x, y, x + width, y + length)


class Channel:
    """Horizontal met3 tracks between two rows of devices, each net reached by met2 stubs."""

    def __init__(self, draw, tracks, bottom, pitch, ports=()):
        self.draw = draw
        self.tracks = tracks
        self.bottom = bottom
        self.pitch = pitch
        self.ports = ports
        self.spans = {net: [] for net in tracks}

    def y(self, net):
        return self.bottom + self.tracks.index(net) * self.pitch

    def stub(self, x, y, net):
        x = round(x / 0.01) * 0.01    # a via off the 5 nm grid by half a step loses width
        self.draw.via1(x, y)
        target = self.y(net)
        self.draw.box(MET2, x - 0.15, min(y, target), x + 0.15, max(y, target))
        self.draw.via2(x, target)
        self.spans[net].append(x)

    def finish(self, right_ends=None, left_edge=0.0):
        """Each track from its first stub to its last; a port's track runs to the left edge and is labelled there."""
        right_ends = right_ends or {}
        for net, xs in self.spans.items():
            y = self.y(net)
            left = left_edge if net in self.ports else min(xs) - 0.3
            right = right_ends.get(net, max(xs) + 0.3)
            self.draw.box(MET3, left, y - 0.25, right, y + 0.25)
            if net in self.ports:
                self.draw.label(MET3, net, left_edge + 0.4, y)


def library(name):
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    return lib, lib.new_cell(name)


def write(lib, name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return path
