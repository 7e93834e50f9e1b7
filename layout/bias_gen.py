from draw import HEAD, MET1, MET2, MET3, MET4, NWELL, SOURCE_DRAIN, Channel, Drawing, library, write

# DEGENERATION ROW
UNITS = 24
UNIT_WIDTH = 1.0
UNIT_LENGTH = 50.0
UNIT_PITCH = 2.2
RESISTOR_ROW = ["dummy"] + [f"xr{k}" for k in range(1, UNITS + 1)] + ["dummy"]
ROW_BOTTOM = 0.0           # unit bodies from here up
HEAD_MET1 = 2.03           # head metal reaches this far beyond the body
LINK = 0.35                # half width of the link down each gap

# TRANSISTOR ROWS
SINK_ROW = ["xk1", "xk2", "xn1", "xk3"]
SINK_PORTS = {"xk1": "IBN_REF", "xk2": "IBN_OUT", "xk3": "IBN_KICK"}
SINK = (2, 4)              # W, L of the sinks and of xn1
MIRROR_ROW = ["xp1", "xp2"]
MIRROR = (4, 2)
GAP = 1.6                  # diffusion to diffusion along a row
NMOS_LEFT = 2.555          # xn2's source column sits over xr1's top head
SINK_LEFT = NMOS_LEFT + 2 * SOURCE_DRAIN + SINK[1] + GAP    # after xn2, which is drawn as a sink
NMOS_TOP = 56.7
PMOS_LEFT = 8.0
PMOS_BOTTOM = 66.6
VSS_RAIL = (53.3, 53.9)
VSS_FOOT = (-4.0, -3.4)
VDD_RAIL = (71.3, 71.9)

# CHANNEL
TRACK_BOTTOM = 58.4
TRACK_PITCH = 0.9
TRACKS = ["IBN_REF", "IBN_OUT", "IBN_KICK", "nb", "pdb", "PD", "pg", "sx"]
PORTS = ["IBN_REF", "IBN_OUT", "IBN_KICK", "PD"]
MIM_X, MIM_Y, MIM_SIZE = 50.0, 65.6, 4.0


def unit_x(position):
    """Left edge of the body in a position of the degeneration row."""
    return position * UNIT_PITCH


def row_lefts(start, names, length):
    """Left edge of each single-finger device of a row, in the table's order."""
    pitch = 2 * SOURCE_DRAIN + length + GAP
    return {name: start + index * pitch for index, name in enumerate(names)}


def column_met1(draw, x, y0, y1):
    draw.box(MET1, x - 0.115, y0, x + 0.115, y1)


def middle(device):
    return (device.bottom + device.top) / 2


# DEGENERATION RESISTOR
def resistor_row(draw):
    """Current runs down every unit. Each link climbs the gap on the unit's right to the next top head."""
    top = ROW_BOTTOM + UNIT_LENGTH
    right = unit_x(len(RESISTOR_ROW) - 1) + UNIT_WIDTH
    for position, name in enumerate(RESISTOR_ROW):
        x = unit_x(position)
        draw.resistor(x, ROW_BOTTOM, UNIT_WIDTH, UNIT_LENGTH)
        if name == "dummy":
            draw.box(MET1, x, VSS_FOOT[0] + 0.1, x + UNIT_WIDTH, VSS_RAIL[0] + 0.1)
    draw.resistor_area(0.0, ROW_BOTTOM - HEAD, right, top + HEAD)

    units = [position for position, name in enumerate(RESISTOR_ROW) if name != "dummy"]
    for position, following in zip(units, units[1:]):
        x, gap = unit_x(position), unit_x(position) + UNIT_WIDTH + (UNIT_PITCH - UNIT_WIDTH) / 2
        next_x = unit_x(following)
        draw.box(MET1, x + 0.3, ROW_BOTTOM - HEAD_MET1, gap + LINK, ROW_BOTTOM - 0.05)
        draw.box(MET1, gap - LINK, ROW_BOTTOM - HEAD_MET1, gap + LINK, top + HEAD_MET1)
        draw.box(MET1, gap - LINK, top + 0.05, next_x + 0.7, top + HEAD_MET1)

    # last unit to VSS through the bottom head of the right dummy
    last = unit_x(units[-1])
    draw.box(MET1, last + 0.3, ROW_BOTTOM - HEAD_MET1, unit_x(units[-1] + 1) + 0.5, ROW_BOTTOM - 0.05)

    draw.tap(0.0, VSS_FOOT[0], right, VSS_FOOT[1], "p")
    draw.tap(0.0, VSS_RAIL[0], right, VSS_RAIL[1], "p")
    draw.label(MET1, "VSS", 0.5, sum(VSS_RAIL) / 2)
    first = unit_x(units[0]) + UNIT_WIDTH / 2
    return first, top + HEAD / 2


# NMOS ROW
def nmos(draw, x, width, length, lvt=False):
    return draw.mosfet(x, NMOS_TOP - width, "n", width, length, lvt=lvt, bar="top")


def to_vss(draw, device, column):
    column_met1(draw, device.columns[column], VSS_RAIL[1] - 0.1, middle(device))


def nmos_row(draw, channel, rs_head):
    # beta multiplier device and its degeneration tap
    xn2 = nmos(draw, NMOS_LEFT, *SINK, lvt=True)
    draw.via1(xn2.columns[0], middle(xn2))
    draw.via1(*rs_head)
    draw.box(MET2, rs_head[0] - 0.15, rs_head[1], rs_head[0] + 0.15, middle(xn2))
    channel.stub(xn2.columns[1], middle(xn2), "pg")

    # sinks beside the diode, one orientation
    for name, left in row_lefts(SINK_LEFT, SINK_ROW, SINK[1]).items():
        device = nmos(draw, left, *SINK)
        to_vss(draw, device, 0)
        if name == "xn1":
            column_met1(draw, device.columns[1], middle(device), device.bar)
            channel.stub(device.columns[1], device.bar, "nb")
        else:
            channel.stub(device.columns[1], middle(device), SINK_PORTS[name])
        x = device.right + GAP

    # start-up sense
    xs2 = nmos(draw, x, 0.42, 4)
    to_vss(draw, xs2, 0)
    channel.stub(xs2.columns[1], middle(xs2), "sx")
    draw.box(MET1, xn2.gates[0] - 0.2, xn2.bar - 0.145, xs2.gates[0] + 0.2, xn2.bar + 0.145)
    x = xs2.right + GAP

    # Injector over its PD switch. xs3's source is its right column, so it meets xs4's drain.
    xs3 = nmos(draw, x, 0.42, 1)
    xs4 = nmos(draw, xs3.right + 1.0, 1, 0.15)
    channel.stub(xs3.columns[0], middle(xs3), "pg")
    channel.stub(xs3.gates[0], xs3.bar, "sx")
    draw.box(MET1, xs3.columns[1], middle(xs3) - 0.14, xs4.columns[0], middle(xs3) + 0.14)
    to_vss(draw, xs4, 1)
    channel.stub(xs4.gates[0], xs4.bar, "pdb")
    x = xs4.right + GAP

    # power-down pair, gates joined on PD
    xnb = nmos(draw, x, 0.42, 1)
    xpd_n = nmos(draw, xnb.right + GAP, 0.42, 0.5)
    channel.stub(xnb.columns[0], middle(xnb), "nb")
    to_vss(draw, xnb, 1)
    to_vss(draw, xpd_n, 0)
    channel.stub(xpd_n.columns[1], middle(xpd_n), "pdb")
    draw.box(MET1, xnb.gates[0] - 0.2, xnb.bar - 0.145, xpd_n.gates[0] + 0.2, xnb.bar + 0.145)
    channel.stub((xnb.columns[1] + xpd_n.columns[0]) / 2, xnb.bar, "PD")


# PMOS ROW
def pmos(draw, x, width, length, lvt=False, bar="bottom"):
    return draw.mosfet(x, PMOS_BOTTOM, "p", width, length, lvt=lvt, bar=bar)


def to_vdd(draw, device, column):
    column_met1(draw, device.columns[column], middle(device), VDD_RAIL[0] + 0.1)


def pmos_row(draw, channel):
    mirror = {}

    # mirror, side by side in one orientation
    for name, left in row_lefts(PMOS_LEFT, MIRROR_ROW, MIRROR[1]).items():
        device = mirror[name] = pmos(draw, left, *MIRROR)
        to_vdd(draw, device, 0)
        x = device.right + GAP
    xp1, xp2 = mirror["xp1"], mirror["xp2"]
    channel.stub(xp1.columns[1], middle(xp1), "nb")
    column_met1(draw, xp2.columns[1], xp2.bar, middle(xp2))
    draw.box(MET1, xp1.gates[0] - 0.2, xp1.bar - 0.145, xp2.columns[1] + 0.115, xp1.bar + 0.145)
    channel.stub((xp1.columns[1] + xp2.gates[0]) / 2 - 0.2, xp1.bar, "pg")

    # start-up pull-up, gate on VDD
    xs1 = pmos(draw, x, 0.42, 4, lvt=True, bar="top")
    to_vdd(draw, xs1, 0)
    draw.box(MET1, xs1.gates[0] - 0.2, xs1.bar, xs1.gates[0] + 0.2, VDD_RAIL[0] + 0.1)
    channel.stub(xs1.columns[1], middle(xs1), "sx")
    x = xs1.right + GAP

    # PD pull-ups on SX and PG, gates joined on PDB; drains outside, sources inside
    xsx = pmos(draw, x, 0.42, 1)
    xpg = pmos(draw, xsx.right + GAP, 0.42, 1)
    channel.stub(xsx.columns[0], middle(xsx), "sx")
    to_vdd(draw, xsx, 1)
    to_vdd(draw, xpg, 0)
    channel.stub(xpg.columns[1], middle(xpg), "pg")
    draw.box(MET1, xsx.gates[0] - 0.2, xsx.bar - 0.145, xpg.gates[0] + 0.2, xsx.bar + 0.145)
    channel.stub((xsx.columns[1] + xpg.columns[0]) / 2, xsx.bar, "pdb")
    x = xpg.right + GAP

    # PDB inverter's pull-up; its gate bus runs out to the right for the PD via
    xpd_p = pmos(draw, x, 0.84, 0.5)
    channel.stub(xpd_p.columns[0], middle(xpd_p), "pdb")
    to_vdd(draw, xpd_p, 1)
    draw.box(MET1, xpd_p.gates[0], xpd_p.bar - 0.145, xpd_p.right + 1.0, xpd_p.bar + 0.145)
    channel.stub(xpd_p.right + 0.85, xpd_p.bar, "PD")

    # well, tie and rail
    left, right = PMOS_LEFT - 0.7, xpd_p.right + 1.3
    draw.box(NWELL, left, PMOS_BOTTOM - 1.0, right, VDD_RAIL[1] + 0.3)
    draw.tap(left + 0.3, VDD_RAIL[0], right - 0.3, VDD_RAIL[1], "n")
    return left


# START-UP CAPACITOR
def capacitor(draw, channel, rail_left):
    """Bottom plate on SX's track, top plate up to the VDD rail on met4."""
    draw.mim(MIM_X, MIM_Y, MIM_SIZE, MIM_SIZE)
    draw.box(MET3, MIM_X - 0.14, channel.y("sx") - 0.25, MIM_X + MIM_SIZE + 0.14, MIM_Y)
    stack = MIM_X + MIM_SIZE / 2, sum(VDD_RAIL) / 2
    draw.box(MET1, rail_left, VDD_RAIL[0], MIM_X + MIM_SIZE + 0.5, VDD_RAIL[1])
    draw.stack(*stack)
    draw.box(MET4, stack[0] - 0.3, MIM_Y + MIM_SIZE - 0.6, stack[0] + 0.3, stack[1] + 0.25)
    draw.label(MET1, "VDD", rail_left + 0.5, stack[1])
    return MIM_X + MIM_SIZE + 0.14


def build():
    lib, top = library("bias_gen")
    draw = Drawing(top)
    channel = Channel(draw, TRACKS, TRACK_BOTTOM, TRACK_PITCH, PORTS)
    rs_head = resistor_row(draw)
    nmos_row(draw, channel, rs_head)
    rail_left = pmos_row(draw, channel)
    plate = capacitor(draw, channel, rail_left)
    channel.finish({"sx": plate})
    return write(lib, "bias_gen")


# MATCHING
def matched():
    """Centre and orientation of every matched unit, from the tables that place them.

    The orientation is the direction from the device's first terminal to its second (resistor
    ends, or drain to source), so every degeneration unit reads "down" and every device of the
    sink row and the mirror reads "left".
    """
    units = {}
    centre_y = ROW_BOTTOM + UNIT_LENGTH / 2
    for position, name in enumerate(RESISTOR_ROW):
        units.setdefault(name, []).append((unit_x(position) + UNIT_WIDTH / 2, centre_y, "down"))
    for names, start, (_, length), centre_y in (
            (SINK_ROW, SINK_LEFT, SINK, NMOS_TOP - SINK[0] / 2),
            (MIRROR_ROW, PMOS_LEFT, MIRROR, PMOS_BOTTOM + MIRROR[0] / 2)):
        for name, left in row_lefts(start, names, length).items():
            units[name] = [(left + SOURCE_DRAIN + length / 2, centre_y, "left")]
    return units


if __name__ == "__main__":
    build()
