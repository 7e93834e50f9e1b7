from draw import (CONTACT, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                  POLY_RES, PSDM, RPM, SOURCE_DRAIN, VIA1, Drawing, library, write)

# DIVIDER AND NULLING RESISTOR
# Each divider unit is four segments in series (ip/refbuf.sp), and every segment carries its
# current the same way: a met1 wire down the gap joins the top of one segment to the bottom of the next.
HEAD = 2.08                # contact head, as the kit's generator draws a res_high_po
DIV_W = 0.35
DIV_L = 42.53              # four segments give the 173 kohm unit
DIV_PITCH = 1.0
SEGMENTS = 4
UNITS = 14
TAP_UNIT = 9               # fbtap sits nine units up from VSS
RZ_W = 1.0
RZ_L = 41.845              # seven segments give the 97.8 kohm of one W 1 L 300 body
RZ_SEGMENTS = 7
RZ_PITCH = RZ_W + DIV_PITCH - DIV_W
WIRE = 0.3                 # gap wire, 0.175 from the heads on either side
AX, AY = 0.5, 25.3         # left edge of the left dummy, bottom of the bodies

# TRANSISTORS
Y_VSS = 0.0                # VSS rail over a p-tap strip
Y_N = 1.2                  # bottom of the NMOS row
Y_P = 8.9                  # bottom of the PMOS row
Y_VDD = 21.4               # VDD rail over an n-tap strip
PAD = 0.4                  # gate contact from the diffusion's edge
BAR = 0.485                # gate bar's centre from the diffusion's edge
C1 = {"PD": 4.4, "pdb": 5.0, "d1": 5.6, "d2": 6.2, "pm": 6.8, "o1": 7.4}
C2 = {"tail": 18.0, "fbtap": 18.6, "VREF": 19.2, "IBN": 19.8, "VTOP": 20.4}
Y_C3 = 22.5                # o1 on met2 from the band to the nulling resistor
PORT_X = 1.0               # left ends of the input ports' tracks

PMOS_UNITS = {"xmb": 8.1, "xmt1": 10.97, "xmt2": 13.84, "xm7": 22.7, "xm8": 25.6}
PAIR = ("xm1", "xm2", "xm2", "xm1")
PAIR_GATES = {"xm1": "fbtap", "xm2": "VREF"}
PAIR_LEFT = 16.8
PLACED = {}                # centres of the matched devices as drawn, for matched()

# MILLER CAPACITOR
CAP = 22.0
CX, CY = 47.5, 0.0
X_O1 = CX - 2.5            # o1 on met3 from its track up to Y_C3
X_VTOP = CX - 1.0          # VTOP's track onto the bottom plate


def segment_x(index):
    """Left edge of divider position index: 0 is the left dummy, 1 to 56 the chain, 57 the right dummy."""
    return AX + index * DIV_PITCH


def rz_x(index):
    """Left edge of nulling resistor position index: 0 to 6 the chain, 7 its dummy."""
    return segment_x(SEGMENTS * UNITS + 1) + DIV_PITCH + index * RZ_PITCH


# LOW-LEVEL HELPERS
def via1(draw, x, y):
    """via1 with met1 and met2 longer along y and x, for a vertical met1 stub onto a met2 track."""
    draw.square(VIA1, x, y, 0.15)
    draw.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    draw.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def stack(draw, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(draw, x, y)
    if top >= 3:
        draw.via2(x, y)
    if top >= 4:
        draw.via3(x, y)


def gate_contact(draw, x, y):
    draw.square(LICON, x, y, CONTACT)
    draw.square(NPC, x, y, 0.37)
    draw.box(LI, x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    draw.square(MCON, x, y, CONTACT)
    draw.box(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)


# RESISTORS
def segment(draw, x, width, length, dummy=False):
    """One res_high_po body from (x, AY) upwards with its two heads; a dummy is covered by met1.

    Each head is drawn as the core's unit draws it: slot contacts from the body's edge to 0.08 short
    of the poly's end, li over the head, and met1 over the mcon rows.
    """
    top = AY + length
    draw.box(POLY, x, AY - HEAD, x + width, top + HEAD)
    draw.box(POLY_RES, x, AY, x + width, top)
    slots = [x + width / 2] if width < 0.7 else [x + width / 2 - 0.28, x + width / 2 + 0.28]
    columns = max(1, int((width - CONTACT - 0.12) / 0.36) + 1)
    first = x + width / 2 - (columns - 1) * 0.36 / 2
    # (body edge, direction away from the body) for the bottom head and the top head
    for edge, out in ((AY, -1), (top, 1)):
        end = edge + out * HEAD
        for slot in slots:
            draw.box(LICON, slot - 0.095, edge, slot + 0.095, end - out * 0.08)
        draw.box(LI, x, edge - out * 0.08, x + width, end)
        draw.box(MET1, x, edge - out * 0.025, x + width, end - out * 0.06)
        for column in range(columns):
            for row in range(6):
                draw.square(MCON, first + column * 0.36, edge + out * (0.095 + 0.36 * row), CONTACT)
    if dummy:
        draw.box(MET1, x, AY - HEAD + 0.06, x + width, top + HEAD - 0.06)


def head_y(length, end):
    """met1 extent of a segment's bottom or top head."""
    if end == "bottom":
        return AY - HEAD + 0.06, AY + 0.025
    return AY + length - 0.025, AY + length + HEAD - 0.06


def chain(draw, lefts, width, length):
    """Segments at lefts joined in series, top of each to the bottom of the next down the gap."""
    for x in lefts:
        segment(draw, x, width, length)
    for left, right in zip(lefts, lefts[1:]):
        gap = (left + width + right) / 2
        top0, top1 = head_y(length, "top")
        bottom0, bottom1 = head_y(length, "bottom")
        draw.box(MET1, left, top0, gap + WIRE / 2, top1)
        draw.box(MET1, gap - WIRE / 2, bottom0, gap + WIRE / 2, top1)
        draw.box(MET1, gap - WIRE / 2, bottom0, right + width, bottom1)


def resistors(draw):
    # divider: VSS at the bottom of the first segment, FB at the top of the last
    lefts = [segment_x(index) for index in range(1, SEGMENTS * UNITS + 1)]
    chain(draw, lefts, DIV_W, DIV_L)
    dummies = [(segment_x(0), DIV_W, DIV_L), (segment_x(SEGMENTS * UNITS + 1), DIV_W, DIV_L)]
    # nulling resistor: o1 at the bottom of its first segment, ccb at the top of its last
    rz = [rz_x(index) for index in range(RZ_SEGMENTS)]
    chain(draw, rz, RZ_W, RZ_L)
    dummies.append((rz_x(RZ_SEGMENTS), RZ_W, RZ_L))
    for x, width, length in dummies:
        segment(draw, x, width, length, dummy=True)

    # implants over the whole row
    right = rz_x(RZ_SEGMENTS) + RZ_W
    top = AY + DIV_L + HEAD
    draw.box(RPM, AX - 0.2, AY - HEAD - 0.2, right + 0.2, top + 0.2)
    draw.box(PSDM, AX - 0.11, AY - HEAD - 0.11, right + 0.11, top + 0.11)
    draw.box(NPC, AX - 0.095, AY - HEAD - 0.095, right + 0.095, top + 0.095)

    # The dummies are tied to VSS by a met2 line above the row. The left one also meets the
    # divider's VSS end and goes down to the VSS rail on met3.
    line_y = top + 0.8
    for x, width, length in dummies:
        centre = x + width / 2
        draw.box(MET1, x, AY + length, x + width, line_y + 0.16)
        via1(draw, centre, line_y)
    draw.box(MET2, segment_x(0), line_y - 0.15, right, line_y + 0.15)
    left_centre = segment_x(0) + DIV_W / 2
    draw.box(MET1, segment_x(0), AY - HEAD + 0.06, segment_x(1) + DIV_W, AY - 1.3)
    stack(draw, left_centre, AY - 1.0, 3)
    draw.box(MET3, left_centre - 0.2, Y_VSS, left_centre + 0.2, AY - 1.0)
    stack(draw, left_centre, Y_VSS, 3)

    # FB at the top of the last divider segment
    last = segment_x(SEGMENTS * UNITS)
    draw.label(MET1, "FB", last + DIV_W / 2, AY + DIV_L + 1.0)
    return line_y


# TRANSISTORS
class Strip:
    """Fingers over one diffusion strip whose lower left corner is (x, y); contact columns between."""

    def __init__(self, draw, x, y, kind, finger, length, fingers):
        pitch = SOURCE_DRAIN + length
        self.draw = draw
        self.length = length
        self.columns = [x + SOURCE_DRAIN / 2 + index * pitch for index in range(fingers + 1)]
        self.gates = [x + SOURCE_DRAIN + length / 2 + index * pitch for index in range(fingers)]
        self.left, self.right = x, x + (fingers + 1) * SOURCE_DRAIN + fingers * length
        self.bottom, self.top = y, y + finger
        draw.box(DIFF, x, y, self.right, self.top)
        draw.box(NSDM if kind == "n" else PSDM, x - 0.125, y - 0.125, self.right + 0.125, self.top + 0.125)
        for column in self.columns:
            draw.contact_column(column, y, self.top)

    @property
    def middle(self):
        return (self.bottom + self.top) / 2

    def pad(self, index, side):
        """One gate up to a contact of its own beyond the diffusion; returns the contact's y."""
        gate = self.gates[index]
        if side == "top":
            spot = self.top + PAD
            self.draw.box(POLY, gate - self.length / 2, self.bottom - 0.15, gate + self.length / 2, spot + 0.165)
        else:
            spot = self.bottom - PAD
            self.draw.box(POLY, gate - self.length / 2, spot - 0.165, gate + self.length / 2, self.top + 0.15)
        gate_contact(self.draw, gate, spot)
        return spot

    def bar(self, side):
        """Every gate joined by a poly bar beyond the diffusion under a met1 bus; returns the bus's y."""
        draw = self.draw
        if side == "top":
            centre = self.top + BAR
            far = self.bottom - 0.15
        else:
            centre = self.bottom - BAR
            far = self.top + 0.15
        for gate in self.gates:
            draw.box(POLY, gate - self.length / 2, far, gate + self.length / 2, centre)
        first, last = self.gates[0], self.gates[-1]
        draw.box(POLY, min(first - self.length / 2, first - 0.165), centre - 0.135,
                 max(last + self.length / 2, last + 0.165), centre + 0.135)
        for gate in self.gates:
            draw.square(LICON, gate, centre, CONTACT)
            draw.square(MCON, gate, centre, CONTACT)
        draw.box(NPC, first - 0.185, centre - 0.185, last + 0.185, centre + 0.185)
        draw.box(LI, first - 0.165, centre - 0.085, last + 0.165, centre + 0.085)
        draw.box(MET1, first - 0.145, centre - 0.145, last + 0.145, centre + 0.145)
        return centre

    def join(self, index, y):
        """Edge column index onto the gate bus at y, for a diode."""
        column = self.columns[index]
        end = self.gates[0] if index == 0 else self.gates[-1]
        self.draw.box(MET1, column - 0.115, min(y - 0.145, self.bottom), column + 0.115, max(y + 0.145, self.top))
        self.draw.box(MET1, min(column, end) - 0.115, y - 0.145, max(column, end) + 0.115, y + 0.145)


class Tracks:
    """met2 tracks, one a net, reached by vertical met1 stubs that end on a via1."""

    def __init__(self, draw, tracks):
        self.draw = draw
        self.tracks = tracks
        self.spans = {}
        self.stubs = []

    def stub(self, net, x, y):
        track = self.tracks[net]
        low, high = sorted((y, track))
        self.draw.box(MET1, x - 0.115, low, x + 0.115, high)
        via1(self.draw, x, track)
        self.reach(net, x)
        self.stubs.append((net, x, low - 0.16, high + 0.16))

    def reach(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def finish(self):
        for net, xs in self.spans.items():
            track = self.tracks[net]
            self.draw.box(MET2, min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15)
        # Stubs must keep met1 spacing wherever their y ranges overlap, unless they are one net at one x.
        for index, (net, x, low, high) in enumerate(self.stubs):
            for other, other_x, other_low, other_high in self.stubs[index + 1:]:
                near = abs(x - other_x) < 0.385 and low < other_high + 0.14 and other_low < high + 0.14
                if near and (net != other or abs(x - other_x) > 1e-6):
                    raise ValueError(f"stubs of {net} at {x:.3f} and {other} at {other_x:.3f} collide")


def to_rail(draw, x, strip, rail):
    """A source column straight to its rail."""
    draw.box(MET1, x - 0.115, min(strip.middle, rail), x + 0.115, max(strip.middle, rail))


def transistors(draw):
    low, high = Tracks(draw, C1), Tracks(draw, C2)
    PLACED.update(pair={}, mirrors={})

    # NMOS ROW: sources on VSS below, gates and drains up into C1
    # power-down inverter's NMOS, under its PMOS
    inv_n = Strip(draw, 2.0, Y_N, "n", 0.42, 0.5, 1)
    low.stub("pdb", inv_n.columns[0], inv_n.middle)
    low.stub("PD", inv_n.gates[0], inv_n.pad(0, "top"))
    to_rail(draw, inv_n.columns[1], inv_n, Y_VSS)
    # Mirrors xm3 xm4 | xm5 xm6: each output shares the orientation of its diode, and the two
    # mirrors' ratios see the same offset under a gradient along the row.
    loads = Strip(draw, 9.0, Y_N, "n", 2.0, 4.0, 2)
    outputs = Strip(draw, 19.815, Y_N, "n", 2.0, 4.0, 2)
    for strip, (left, right) in ((loads, ("d1", "d2")), (outputs, ("o1", "pm"))):
        low.stub(left, strip.columns[0], strip.middle)
        low.stub(right, strip.columns[2], strip.middle)
        low.stub("d1", strip.gates[0], strip.pad(0, "top"))
        low.stub("d2", strip.gates[1], strip.pad(1, "top"))
        to_rail(draw, strip.columns[1], strip, Y_VSS)
    for strip, names in ((loads, ("xm3", "xm4")), (outputs, ("xm5", "xm6"))):
        for index, name in enumerate(names):
            PLACED["mirrors"][name] = [(strip.gates[index], strip.middle, "left" if index == 0 else "right")]

    # PMOS ROW, one n-well on VDD: sources up to the VDD rail
    # power-down inverter's PMOS
    inv_p = Strip(draw, 2.0, Y_P, "p", 0.84, 0.5, 1)
    low.stub("pdb", inv_p.columns[0], inv_p.middle)
    low.stub("PD", inv_p.gates[0], inv_p.pad(0, "bottom"))
    to_rail(draw, inv_p.columns[1], inv_p, Y_VDD)
    # xpi, xpo: IBN | VDD | o1, gates on pdb
    off = Strip(draw, 4.2, Y_P, "p", 0.42, 1.0, 2)
    bus = off.bar("bottom")
    low.stub("pdb", off.columns[1], bus)
    high.stub("IBN", off.columns[0], off.middle)
    to_rail(draw, off.columns[1], off, Y_VDD)
    low.stub("o1", off.columns[2], off.middle)
    # W 2 L 2 units, one finger each with its drain on the right, so that every output of a mirror
    # lies as its diode does: xmb (IBN), xmt1 and xmt2 (tail), and after the pair xm7 (pm) and xm8 (o1).
    # Each family's gate buses run on as one.
    units = {name: Strip(draw, left, Y_P, "p", 2.0, 2.0, 1) for name, left in PMOS_UNITS.items()}
    for diode, outputs in (("xmb", ("xmt1", "xmt2")), ("xm7", ("xm8",))):
        bus = units[diode].bar("bottom")
        for name in outputs:
            units[name].bar("bottom")
        units[diode].join(1, bus)
        draw.box(MET1, units[diode].gates[0], bus - 0.145, units[outputs[-1]].gates[0], bus + 0.145)
        for name in (diode, *outputs):
            to_rail(draw, units[name].columns[0], units[name], Y_VDD)
    high.stub("IBN", units["xmb"].columns[1], units["xmb"].middle)
    for name in ("xmt1", "xmt2"):
        high.stub("tail", units[name].columns[1], units[name].middle)
    low.stub("pm", (units["xm7"].right + units["xm8"].left) / 2, bus)
    low.stub("o1", units["xm8"].columns[1], units["xm8"].middle)
    PLACED["mirrors"].update({name: [(strip.gates[0], strip.middle, "right")] for name, strip in units.items()})
    # one PSDM from the first unit to the last, over the pair too, so that no two pieces sit closer than their rule
    draw.box(PSDM, units["xmb"].left - 0.125, Y_P - 0.125, units["xm8"].right + 0.125, Y_P + 8.0 + 0.125)

    # pair xm1 (A, fbtap) and xm2 (B, VREF) in common centroid: d1 | tail | d2 | tail | d1
    pair = Strip(draw, PAIR_LEFT, Y_P, "p", 8.0, 1.0, len(PAIR))
    draw.box(LVTN, pair.left - 0.18, pair.bottom - 0.18, pair.right + 0.18, pair.top + 0.18)
    for index, name in enumerate(PAIR):
        high.stub(PAIR_GATES[name], pair.gates[index], pair.pad(index, "top"))
        side = "left" if index % 2 == 0 else "right"
        PLACED["pair"].setdefault(name, []).append((pair.gates[index], pair.middle, side))
    for index, net in enumerate(("d1", "tail", "d2", "tail", "d1")):
        (high if net == "tail" else low).stub(net, pair.columns[index], pair.middle)

    # xm9: VDD | VTOP | VDD | VTOP | VDD, gates on o1
    second = Strip(draw, 29.8, Y_P, "p", 6.0, 0.5, 4)
    bus = second.bar("bottom")
    low.stub("o1", second.columns[2], bus)
    for index, column in enumerate(second.columns):
        if index % 2:
            high.stub("VTOP", column, second.middle)
        else:
            to_rail(draw, column, second, Y_VDD)
    band_right = second.right + 1.2

    # ports on the left, and the nets that leave the band
    for channel, net in ((low, "PD"), (high, "VREF"), (high, "IBN")):
        channel.reach(net, PORT_X)
        draw.label(MET2, net, PORT_X, channel.tracks[net])
    tap = segment_x(SEGMENTS * TAP_UNIT + 1) + DIV_W / 2
    high.reach("fbtap", tap)
    low.reach("o1", X_O1)
    high.reach("VTOP", X_VTOP)
    low.finish()
    high.finish()

    # rails and wells
    draw.tap(AX - 0.3, Y_VSS - 0.3, band_right, Y_VSS + 0.3, "p")
    draw.label(MET1, "VSS", 1.5, Y_VSS)
    draw.tap(1.9, Y_VDD - 0.3, band_right - 0.4, Y_VDD + 0.3, "n")
    draw.label(MET1, "VDD", 2.5, Y_VDD)
    draw.box(NWELL, 1.5, Y_P - 0.7, band_right, Y_VDD + 0.6)
    return tap


def wiring(draw, tap, line_y):
    # fbtap: met3 from its track up to the bottom head of the tenth unit's first segment
    draw.via2(tap, C2["fbtap"])
    draw.box(MET3, tap - 0.2, C2["fbtap"], tap + 0.2, AY - 1.0)
    stack(draw, tap, AY - 1.0, 3)

    # o1: met3 from its track past the capacitor's edge, met2 under the row to the nulling resistor
    draw.via2(X_O1, C1["o1"])
    draw.box(MET3, X_O1 - 0.2, C1["o1"], X_O1 + 0.2, Y_C3)
    draw.via2(X_O1, Y_C3)
    rz_centre = rz_x(0) + RZ_W / 2
    draw.box(MET2, X_O1, Y_C3 - 0.15, rz_centre + 0.16, Y_C3 + 0.15)
    draw.box(MET2, rz_centre - 0.16, Y_C3, rz_centre + 0.16, AY - 1.0)
    via1(draw, rz_centre, AY - 1.0)

    # Miller capacitor: bottom plate on VTOP (met3), top plate on ccb (met4)
    draw.mim(CX, CY, CAP, CAP)
    draw.via2(X_VTOP, C2["VTOP"])
    draw.box(MET3, X_VTOP - 0.3, C2["VTOP"] - 0.25, CX, C2["VTOP"] + 0.25)
    draw.label(MET3, "VTOP", X_VTOP, C2["VTOP"])

    # ccb: met4 from the top of the nulling resistor's last segment down onto the top plate
    ccb_x = rz_x(RZ_SEGMENTS - 1) + RZ_W / 2
    ccb_y = AY + RZ_L + 1.0
    stack(draw, ccb_x, ccb_y, 4)
    draw.box(MET4, ccb_x - 0.5, CY + CAP - 1.0, ccb_x + 0.5, ccb_y + 0.25)
    assert CX + 0.5 < ccb_x < CX + CAP - 0.5 and line_y > ccb_y + 1.0


def build():
    lib, cell = library("refbuf")
    draw = Drawing(cell)
    line_y = resistors(draw)
    tap = transistors(draw)
    wiring(draw, tap, line_y)
    return write(lib, "refbuf")


# MATCHING
def matched():
    """The pair, the mirrors and the divider's segments as drawn: centres with the side of the drain
    (transistors) or the head that takes the current in (resistors)."""
    lib, cell = library("refbuf")
    draw = Drawing(cell)
    resistors(draw)
    transistors(draw)
    divider = {"dummy": [(segment_x(0) + DIV_W / 2, AY + DIV_L / 2, "top"),
                         (segment_x(SEGMENTS * UNITS + 1) + DIV_W / 2, AY + DIV_L / 2, "top")]}
    for index in range(1, SEGMENTS * UNITS + 1):
        unit, part = UNITS - (index - 1) // SEGMENTS, SEGMENTS - (index - 1) % SEGMENTS
        divider[f"xr{unit}_{part}"] = [(segment_x(index) + DIV_W / 2, AY + DIV_L / 2, "top")]
    return {"pair": PLACED["pair"], "mirrors": PLACED["mirrors"], "divider": divider}


if __name__ == "__main__":
    build()
