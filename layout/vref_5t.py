from draw import MET1, MET2, MET3, NWELL, PSDM, SOURCE_DRAIN, Channel, Drawing, library, write

# UNIT ROWS
# Every unit is one finger with its source on the left, and the gate bar below.
UNIT = (4, 0.35)
UNIT_PITCH = 1.2
UNIT_BOTTOM = 1.6
ZERO_VGS_ROW = ["dummy"] + [f"xm3{letter}" for letter in "abcdefghij"] + ["dummy"]
DIODE_ROW = ["dummy"] + [f"xm5{letter}" for letter in "abcdefghijklmnopqrs"] + ["dummy"]
ZERO_VGS_LEFT = 1.0
DIODE_LEFT = 17.05
FOOT = (0.3, 0.7)          # vs tap under the zero-VGS row, VSS tap under the diode row
HEAD = (5.9, 6.3)          # n1 rail over the zero-VGS row, VREF rail and tap over the diode row
BAR = (0.97, 1.26)         # met1 over the units' gate bars
N1_LINK = (6.6, 6.9)       # n1 from xm1's gate to xm4's source and well

# CORE DEVICES
XM1 = 13.0                 # in the vs well, gate bar down onto the n1 rail
XM4 = 16.5
XM2 = 20.0
CORE_BOTTOM = 7.5          # xm1
UPPER_BOTTOM = 8.0         # xm4 and xhd, whose wells keep 1.32 um from the VREF well
XM2_BOTTOM = 20.0          # top-aligned with xm4 under the n2 line
N2_LINE = (28.34, 28.63)   # xm1's drain, xm4's and xm2's gates

# KICK AND POWER-DOWN
KICK_BOTTOM = 25.0         # kick PMOS, under the channel
KICK_TAP = (24.2, 24.6)
NMOS_BOTTOM = 7.6
NMOS_GAP = 1.2
XHD = 31.2
VSS_LINK = 7.1             # met2 from xm2's drain and the NMOS to the VSS spine
SPINE = (42.7, 43.1)       # VSS p-tap up the right edge, 0.42 um from the VREF well for its implant
VSS_LEFT = 16.0

# N2 PLATES
# The plates add about 9 fF from n2 to n1 and 2.4 fF from n2 to vs, which the schematic does not show.
# Without them xm1 overcharges n2 as a fast supply ramp ends, and the start-up at sf, 0 C grows with VDD.
PLATE_LEFT = 2.87          # the n1 rail's left end
PLATE_RIGHT = 12.4
N2_PLATE = (3.9, 7.6, 12.1, 12.7)
VS_SPLIT = (9.9, 10.4)     # met3 on n1 ends, met3 on vs begins
PLATE_TOP = 13.0
N2_FEED = 9.0              # met2 from xm1's drain
VS_RISER = 11.5            # met3 up to the kick's vs tap

# CHANNEL
TRACK_BOTTOM = 29.3
TRACK_PITCH = 0.9
TRACKS = ["vs", "kd", "kg", "KICK", "IBN_KICK", "PD"]
PORTS = ["KICK", "IBN_KICK", "PD"]


def unit_left(left, position):
    return left + position * UNIT_PITCH


def column(draw, x, y0, y1):
    draw.box(MET1, x - 0.115, y0, x + 0.115, y1)


def middle(device):
    return (device.bottom + device.top) / 2


# ZERO-VGS ROW
def zero_vgs_row(draw):
    """Gate and source of every unit down to the vs bus and tap, drains up to the n1 rail."""
    right = unit_left(ZERO_VGS_LEFT, len(ZERO_VGS_ROW) - 1) + SOURCE_DRAIN * 2 + UNIT[1]
    for position, name in enumerate(ZERO_VGS_ROW):
        unit = draw.mosfet(unit_left(ZERO_VGS_LEFT, position), UNIT_BOTTOM, "p", *UNIT, lvt=True, bar="bottom")
        source, drain = unit.columns
        column(draw, source, BAR[0], unit.bottom + 0.1)
        if name == "dummy":
            column(draw, drain, BAR[0], unit.bottom + 0.1)
        else:
            column(draw, drain, unit.top - 0.1, HEAD[1])

    # One implant over the row, since the units' own stop 0.02 um apart.
    draw.box(PSDM, ZERO_VGS_LEFT - 0.125, UNIT_BOTTOM - 0.125, right + 0.125, UNIT_BOTTOM + UNIT[0] + 0.125)
    draw.box(NWELL, ZERO_VGS_LEFT - 0.3, FOOT[0] - 0.18, right + 0.3, UNIT_BOTTOM + UNIT[0] + 0.18)
    draw.tap(ZERO_VGS_LEFT - 0.1, FOOT[0], right + 0.1, FOOT[1], "n")
    draw.box(MET1, ZERO_VGS_LEFT - 0.1, FOOT[0], right + 0.1, BAR[1])
    first = unit_left(ZERO_VGS_LEFT, 1) + SOURCE_DRAIN * 1.5 + UNIT[1]
    last = unit_left(ZERO_VGS_LEFT, len(ZERO_VGS_ROW) - 2) + SOURCE_DRAIN * 1.5 + UNIT[1]
    draw.box(MET1, first - 0.115, HEAD[0], last + 0.115, HEAD[1])


# DIODE ROW
def diode_row(draw):
    """Sources up to the VREF rail, drain and gate of every unit down to the VSS tap."""
    right = unit_left(DIODE_LEFT, len(DIODE_ROW) - 1) + SOURCE_DRAIN * 2 + UNIT[1]
    for position, name in enumerate(DIODE_ROW):
        unit = draw.mosfet(unit_left(DIODE_LEFT, position), UNIT_BOTTOM, "p", *UNIT, bar="bottom")
        source, drain = unit.columns
        column(draw, source, unit.top - 0.1, HEAD[1])
        if name == "dummy":
            column(draw, drain, unit.top - 0.1, HEAD[1])
            column(draw, source, BAR[0], unit.bottom + 0.1)
            draw.box(MET1, source - 0.115, BAR[0], unit.gates[0] + 0.2, BAR[1])
        else:
            column(draw, drain, FOOT[0], unit.bottom + 0.1)
            draw.box(MET1, unit.gates[0] - 0.2, BAR[0], drain + 0.115, BAR[1])

    draw.box(PSDM, DIODE_LEFT - 0.125, UNIT_BOTTOM - 0.125, right + 0.125, UNIT_BOTTOM + UNIT[0] + 0.125)
    well = (DIODE_LEFT - 0.3, UNIT_BOTTOM - 0.2, right + 0.3, HEAD[1] + 0.18)
    draw.box(NWELL, *well)
    draw.tap(well[0] + 0.18, HEAD[0], well[2] - 0.18, HEAD[1], "n")
    draw.label(MET1, "VREF", well[0] + 1.0, sum(HEAD) / 2)

    draw.tap(VSS_LEFT, FOOT[0], SPINE[1], FOOT[1], "p")
    draw.tap(SPINE[0], FOOT[1], SPINE[1], VSS_LINK + 0.4, "p")
    draw.label(MET1, "VSS", VSS_LEFT + 0.5, sum(FOOT) / 2)
    draw.via1(sum(SPINE) / 2, VSS_LINK)


# REGULATION LOOP
def core(draw, channel):
    # xm1: source left on vs, drain right on n2, gate bar down to the n1 rail
    xm1 = draw.mosfet(XM1, CORE_BOTTOM, "p", 20, 0.35, bar="bottom")
    source, drain = xm1.columns
    draw.box(MET1, xm1.gates[0] - 0.2, HEAD[0] + 0.1, xm1.gates[0] + 0.2, xm1.bar)
    draw.box(MET1, xm1.gates[0] - 0.2, N1_LINK[0], XM4 + SOURCE_DRAIN / 2 + 0.115, N1_LINK[1])
    column(draw, drain, xm1.top - 0.2, N2_LINE[1])
    draw.via1(source, xm1.bottom + 0.4)
    draw.box(MET2, source - 0.15, FOOT[0] + 0.5, source + 0.15, xm1.bottom + 0.4)
    draw.via1(source, FOOT[0] + 0.65)
    channel.stub(source, xm1.top - 0.3, "vs")

    # xm4 in its n1 well: source left with the tap beside it, drain down to the VREF rail
    xm4 = draw.mosfet(XM4, UPPER_BOTTOM, "p", 20, 0.35, lvt=True, bar="top")
    source, drain = xm4.columns
    column(draw, source, N1_LINK[0], xm4.bottom + 0.2)
    column(draw, drain, HEAD[0] + 0.05, xm4.bottom + 0.2)
    draw.tap(XM4 - 0.8, xm4.bottom, XM4 - 0.4, xm4.top - 0.1, "n")
    draw.box(MET1, XM4 - 0.8, N1_LINK[0], XM4 - 0.4, xm4.bottom + 0.2)
    draw.box(NWELL, XM4 - 1.0, xm4.bottom - 0.2, xm4.right + 0.27, xm4.top + 0.2)

    # xm2 in its n2 well: source left with the tap beside it, drain to VSS
    xm2 = draw.mosfet(XM2, XM2_BOTTOM, "p", 8, 0.4, lvt=True, bar="top")
    source, drain = xm2.columns
    column(draw, source, xm2.top - 0.2, N2_LINE[1])
    draw.tap(XM2 - 0.8, xm2.bottom, XM2 - 0.4, xm2.top - 0.1, "n")
    draw.box(MET1, XM2 - 0.8, xm2.top - 0.2, XM2 - 0.4, N2_LINE[1])
    draw.box(NWELL, XM2 - 1.0, xm2.bottom - 0.3, xm2.right + 0.22, xm2.top + 0.2)
    draw.box(MET1, xm1.columns[1] - 0.115, N2_LINE[0], xm2.gates[0] + 0.2, N2_LINE[1])
    draw.via1(drain, xm2.bottom + 0.3)
    draw.box(MET2, drain - 0.15, VSS_LINK - 0.15, drain + 0.15, xm2.bottom + 0.3)
    draw.box(MET2, drain - 0.15, VSS_LINK - 0.15, sum(SPINE) / 2 + 0.16, VSS_LINK + 0.15)

    # vs well around xm1, joined to the zero-VGS row's
    draw.box(NWELL, XM1 - 0.3, HEAD[0] - 1.0, xm1.right + 0.25, xm1.top + 0.18)
    return xm1


# N2 PLATES
def n2_plates(draw, xm1):
    """met1 on n1 from the n1 rail, met2 on n2 from xm1's drain, met3 on n1 below the split and on vs above it."""
    draw.box(MET1, PLATE_LEFT, HEAD[0], PLATE_RIGHT, PLATE_TOP)
    draw.box(MET2, *N2_PLATE)
    draw.via1(xm1.columns[1], N2_FEED)
    draw.box(MET2, N2_PLATE[2] - 0.1, N2_FEED - 0.14, xm1.columns[1] + 0.16, N2_FEED + 0.14)

    # met3 on n1, joined to the met1 plate beside the met2 one
    draw.box(MET3, PLATE_LEFT, HEAD[1], PLATE_RIGHT, VS_SPLIT[0])
    for y in (7.0, 8.0, 9.0):
        draw.via1(PLATE_LEFT + 0.43, y)
        draw.via2(PLATE_LEFT + 0.43, y)

    # met3 on vs, up to the kick's tap
    draw.box(MET3, PLATE_LEFT, VS_SPLIT[1], PLATE_RIGHT, PLATE_TOP)
    draw.box(MET3, VS_RISER - 0.3, PLATE_TOP - 0.1, VS_RISER + 0.3, sum(KICK_TAP) / 2)
    draw.via1(VS_RISER, sum(KICK_TAP) / 2)
    draw.via2(VS_RISER, sum(KICK_TAP) / 2)


# KICK
def kick(draw, channel, xm1):
    """xkp, xkd, xko in the vs well under the channel, sources on a vs tap below them."""
    xkp = draw.mosfet(6.3, KICK_BOTTOM, "p", 0.42, 0.5)
    xkd = draw.mosfet(8.2, KICK_BOTTOM, "p", 2, 1)
    xko = draw.mosfet(10.6, KICK_BOTTOM, "p", 2, 1)
    for device in (xkp, xkd, xko):
        column(draw, device.columns[0], KICK_TAP[0], middle(device))
    draw.tap(6.1, KICK_TAP[0], 12.5, KICK_TAP[1], "n")
    draw.box(MET1, 12.5, KICK_TAP[0], xm1.columns[0] + 0.115, KICK_TAP[1])
    draw.box(NWELL, 5.9, KICK_TAP[0] - 0.2, XM1, xkd.top + 0.2)

    # kg: xkd's gate and drain, xko's gate, xkp's drain by a jog to the right
    kg = xkd.bar
    column(draw, xkd.columns[1], middle(xkd), kg)
    draw.box(MET1, xkp.columns[1] - 0.115, xkp.bottom + 0.01, 7.9, xkp.top - 0.01)
    draw.box(MET1, 7.6, xkp.bottom + 0.01, 7.9, kg + 0.145)
    draw.box(MET1, 7.6, kg - 0.145, xko.gates[0] + 0.2, kg + 0.145)
    channel.stub(10.2, kg, "kg")

    # KICK onto xkp's gate, from the left of its bar
    draw.box(MET1, 5.7, xkp.bar - 0.145, xkp.gates[0], xkp.bar + 0.145)
    channel.stub(5.85, xkp.bar, "KICK")

    channel.stub(xko.columns[1], xko.top - 0.3, "kd")


def nmos(draw, x, width, length):
    return draw.mosfet(x, NMOS_BOTTOM, "n", width, length)


def switches(draw, channel):
    # kick switches: xkn (IBN_KICK to kg), xkv (kd to VREF), gates joined on KICK
    xkn = nmos(draw, 21.6, 1, 0.5)
    xkv = nmos(draw, xkn.right + NMOS_GAP, 1, 0.5)
    channel.stub(xkn.columns[0], middle(xkn), "IBN_KICK")
    channel.stub(xkn.columns[1], middle(xkn), "kg")
    channel.stub(xkv.columns[0], middle(xkv), "kd")
    column(draw, xkv.columns[1], HEAD[0] + 0.05, middle(xkv))
    draw.box(MET1, xkn.gates[0] - 0.2, xkn.bar - 0.145, xkv.gates[0] + 0.2, xkn.bar + 0.145)
    channel.stub((xkn.right + xkv.left) / 2 + 0.1, xkn.bar, "KICK")

    # power-down clamps on VREF and vs, gates joined on PD, sources on a p-tap between them
    xpv = nmos(draw, xkv.right + NMOS_GAP, 0.42, 1)
    tap = xpv.right + 0.36
    xps = nmos(draw, tap + 0.7, 0.42, 1)
    column(draw, xpv.columns[0], HEAD[0] + 0.05, middle(xpv))
    draw.tap(tap, NMOS_BOTTOM - 0.2, tap + 0.4, NMOS_BOTTOM + 0.5, "p")
    draw.box(MET1, xpv.columns[1] - 0.115, xpv.bottom + 0.01, xps.columns[0] + 0.115, xpv.top - 0.01)
    draw.via1(tap + 0.2, NMOS_BOTTOM)
    draw.box(MET2, tap + 0.05, VSS_LINK - 0.15, tap + 0.35, NMOS_BOTTOM)
    draw.box(MET1, xpv.gates[0] - 0.2, xpv.bar - 0.145, xps.gates[0] + 0.2, xpv.bar + 0.145)
    channel.stub(tap + 0.2, xpv.bar, "PD")
    channel.stub(xps.columns[1], middle(xps), "vs")
    return xps


def header(draw, channel, left):
    """xhd in its VDD well: drain left on vs, source right to the VDD tap."""
    xhd = draw.mosfet(XHD, UPPER_BOTTOM, "p", 8, 0.35)
    drain, source = xhd.columns
    tap = xhd.right + 0.4
    draw.tap(tap, xhd.bottom, tap + 0.4, xhd.top, "n")
    draw.box(MET1, source - 0.115, xhd.top - 1.0, tap + 0.4, xhd.top - 0.2)
    draw.box(NWELL, left, xhd.bottom - 0.2, tap + 0.6, xhd.top + 0.2)
    draw.label(MET1, "VDD", tap + 0.2, middle(xhd))
    channel.stub(drain, xhd.top - 0.4, "vs")
    draw.box(MET1, xhd.gates[0], xhd.bar - 0.145, xhd.right + 0.3, xhd.bar + 0.145)
    channel.stub(xhd.right + 0.15, xhd.bar, "PD")


def build():
    lib, top = library("vref_5t")
    draw = Drawing(top)
    channel = Channel(draw, TRACKS, TRACK_BOTTOM, TRACK_PITCH, PORTS)
    zero_vgs_row(draw)
    diode_row(draw)
    xm1 = core(draw, channel)
    n2_plates(draw, xm1)
    kick(draw, channel, xm1)
    xps = switches(draw, channel)
    header(draw, channel, xps.right + 0.42)
    channel.finish()
    return write(lib, "vref_5t")


# MATCHING
def matched():
    """Centre, W, L and orientation of every unit of the two rows, from the tables that place them.

    The orientation is the direction from source to drain, so every unit and dummy reads "right".
    """
    units = {}
    width, length = UNIT
    centre_y = UNIT_BOTTOM + width / 2
    for names, left in ((ZERO_VGS_ROW, ZERO_VGS_LEFT), (DIODE_ROW, DIODE_LEFT)):
        for position, name in enumerate(names):
            centre_x = unit_left(left, position) + SOURCE_DRAIN + length / 2
            units.setdefault(name, []).append((centre_x, centre_y, width, length, "right"))
    return units


if __name__ == "__main__":
    build()
