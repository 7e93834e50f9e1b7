from draw import (CONTACT, LI, LICON, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP, Drawing, grid,
                  library, write)

# SIZES
XCC_SIDE = 55.0            # Miller capacitor, square
XRZ_LENGTH = 150.0         # nulling resistor, drawn as RZ_UNITS units in series
XRZ_WIDTH = 1.0
RZ_UNITS = 6
RZ_PITCH = 2.5
TRIM_LENGTH = 5.9          # trim unit, the half-step unit and the array's dummies
TRIM_WIDTH = 1.0

# MATCHED ARRAYS
# Pair fingers by row, bottom row first: A is xm1 (gate inp, drain x), B is xm2 (gate inn, drain d),
# D an end dummy. Every finger is its own diffusion with its source on the left.
PAIR = ("DABBAABBAABBAABBAD",
        "DBAABBAABBAABBAABD")
# Load drain columns, each shared by two fingers: A is xm3 (drain d), B is xm4 (drain x).
LOAD = "ABBAABBA"
# Trim units by row, bottom row first: the digit is the bit of xtk, c the half-step unit xtc.
TRIM = ("D43424343D",
        "D42401434D",
        "D4341c424D",
        "D34342434D")

TRIM_NAMES = {"4": "xt4", "3": "xt3", "2": "xt2", "1": "xt1", "0": "xt0", "c": "xtc", "D": "dummy"}
PAIR_NAMES = {"A": "xm1", "B": "xm2", "D": "dummy"}
LOAD_NAMES = {"A": "xm3", "B": "xm4"}

PORTS = ["VDD", "VSS", "TAP", "MID", "OUT", "FB", "IBN", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "CAL",
         "PD"]

# GRID
TRACK = 0.5                # channel track pitch, met2
TRUNK = 1.0                # trunk pitch, met3
GAP = 1.0                  # diffusion gap between unlike devices
ARRAY_GAP = 0.42           # diffusion gap inside a matched array, under one implant
ROW_X = 0.0                # left end of every row
CAP_GAP = 2.0


class Row:
    """Devices side by side on one baseline. Source and drain columns drop to a channel of met2 tracks
    below, gate buses rise to a channel above."""

    def __init__(self, draw, kind, y, group=None):
        self.draw = draw
        self.kind = kind
        self.y = y
        self.group = group                 # rows of one array, drawn at one pitch
        self.x = ROW_X
        self.pins = {"sd": [], "g": []}
        self.top = y + 1.0
        self.devices = []

    def tap(self):
        kind = "n" if self.kind == "p" else "p"
        self.draw.tap(self.x, self.y, self.x + 0.5, self.y + 1.0, kind)
        self.pins["sd"].append(("VDD" if kind == "n" else "VSS", self.x + 0.25, self.y + 0.5))
        self.x += 0.5 + GAP

    def device(self, width, length, columns, gate, fingers=1, lvt=False, gap=GAP):
        draw = self.draw
        mos = draw.mosfet(self.x, self.y, self.kind, width, length, fingers, lvt)
        middle = (mos.bottom + mos.top) / 2
        for x, net in zip(mos.columns, columns):
            self.pins["sd"].append((net, x, middle))
            if net == gate:
                # gate joined to this column over the bar
                spot = min(mos.gates, key=lambda g: abs(g - x))
                draw.box(MET1, x - 0.115, middle, x + 0.115, mos.bar + 0.145)
                draw.box(MET1, min(x, spot) - 0.115, mos.bar - 0.145, max(x, spot) + 0.115, mos.bar + 0.145)
        if gate not in columns:
            self.pins["g"].append((gate, (mos.gates[0] + mos.gates[-1]) / 2, mos.bar))
        self.top = max(self.top, mos.bar + 0.145)
        self.x = mos.right + gap
        self.devices.append(mos)
        return mos

    def cover(self, first, last, lvt):
        """One implant (and LVTN) over devices drawn closer than their own implants allow."""
        low, high = self.devices[first], self.devices[last]
        bottom = min(mos.bottom for mos in self.devices[first:last + 1])
        top = max(mos.top for mos in self.devices[first:last + 1])
        implant = PSDM if self.kind == "p" else NSDM
        self.draw.box(implant, low.left - 0.125, bottom - 0.125, high.right + 0.125, top + 0.125)
        if lvt:
            bar = max(mos.bar for mos in self.devices[first:last + 1])
            self.draw.box(LVTN, low.left - 0.18, bottom - 0.31, high.right + 0.18, bar + 0.22)

    def tie(self):
        """A tie strip along the row over its gate buses, on li, so that the gate stubs cross it, with a
        leg down to the tap at the row's left end. No device is then more than 15 um from a tie."""
        draw = self.draw
        low, high = self.top + 0.35, self.top + 0.85
        draw.box(TAP, ROW_X, low, self.right, high)
        draw.box(TAP, ROW_X, self.y + 1.0, ROW_X + 0.5, high)
        implant = NSDM if self.kind == "p" else PSDM
        draw.box(implant, ROW_X - 0.125, low - 0.125, self.right + 0.125, high + 0.125)
        draw.box(implant, ROW_X - 0.125, self.y + 0.875, ROW_X + 0.625, high + 0.125)
        x, y = ROW_X + 0.25, grid((low + high) / 2)
        while x < self.right - 0.2:
            draw.square(LICON, x, y, CONTACT)
            x += 1.0
        draw.box(LI, ROW_X, low, self.right, high)
        draw.box(LI, ROW_X, self.y + 1.0, ROW_X + 0.5, high)

    def tie_low(self, first, last):
        """A second tie strip just over the gate buses of devices first to last, which are shorter than the
        row, between the taps at their ends and joined to both by legs of tap."""
        draw = self.draw
        bar = max(mos.bar for mos in self.devices[first:last + 1])
        low, high = bar + 0.145 + 0.35, bar + 0.145 + 0.85
        left = self.devices[first].left - GAP - 0.5
        right = self.devices[last].right + GAP + 0.5
        implant = NSDM if self.kind == "p" else PSDM
        for x0, y0, x1 in ((left, low, right), (left, self.y + 1.0, left + 0.5), (right - 0.5, self.y + 1.0, right)):
            draw.box(TAP, x0, y0, x1, high)
            draw.box(LI, x0, y0, x1, high)
            draw.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, high + 0.125)
        x, y = left + 0.25, grid((low + high) / 2)
        while x < right - 0.2:
            draw.square(LICON, x, y, CONTACT)
            x += 1.0

    @property
    def right(self):
        return self.x - GAP


# ROUTING
def tracks(pins, trunk_x):
    """Nets of a channel packed onto tracks from the left. A trunk net runs on to its trunk."""
    spans = {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    intervals = []
    for net, (low, high) in spans.items():
        if net in trunk_x:
            low = trunk_x[net] - 0.14
        intervals.append((low - 0.16, high + 0.16, net))
    placed, ends = {}, []
    for low, high, net in sorted(intervals):
        for number, end in enumerate(ends):
            if end < low - 0.5:
                ends[number] = high
                break
        else:
            number = len(ends)
            ends.append(high)
        placed[net] = (number, low, high)
    return placed, len(ends)


def channel(draw, pins, first, direction, trunk_x, trunk_y):
    """Tracks from y = first, one pitch apart downwards (-1) or upwards (+1), with a met1 stub and via
    from each pin and a via up to each trunk."""
    placed, _ = tracks(pins, trunk_x)
    for net, (number, low, high) in placed.items():
        y = first + direction * number * TRACK
        draw.box(MET2, low, y - 0.14, high, y + 0.14)
        if net in trunk_x:
            draw.via2(trunk_x[net], y)
            trunk_y.setdefault(net, []).append(y)
    for net, x, start in pins:
        y = first + direction * placed[net][0] * TRACK
        draw.box(MET1, x - 0.115, min(y, start), x + 0.115, max(y, start))
        draw.via1(x, y)


# FLOORPLAN
def rows(draw, log, ys):
    """Rows bottom to top: the second stage and load, the switches, the small p devices and bias,
    the trim array, the pair, the output source."""
    plan = []
    ys = iter(ys)

    # second stage and load
    row = Row(draw, "n", next(ys))
    row.tap()
    # xm6 as two strips of 12 fingers with a tap between them. One strip of W 18 fingers would leave
    # its middle more than 15 um from a tap (LU.2).
    columns = ["VSS" if index % 2 == 0 else "OUT" for index in range(13)]
    for _ in range(2):
        row.device(216, 1, columns, "x", fingers=12, lvt=True)
        row.tap()
    first = len(row.devices)
    row.device(10, 4, ["VSS", "VSS"], "VSS", lvt=True, gap=ARRAY_GAP)
    columns = ["VSS"]
    for letter in LOAD:
        columns += ["d" if letter == "A" else "x", "VSS"]
    load = row.device(160, 4, columns, "d", fingers=16, lvt=True, gap=ARRAY_GAP)
    row.device(10, 4, ["VSS", "VSS"], "VSS", lvt=True)
    row.cover(first, first + 2, lvt=True)
    row.tap()
    # The row's own strip runs over xm6, more than 15 um above the bottom of the load.
    row.tie_low(first, first + 2)
    middle = (load.bottom + load.top) / 2
    for index, gate in enumerate(load.gates):
        drain = "right" if index % 2 == 0 else "left"
        log.setdefault("load", {}).setdefault(LOAD_NAMES[LOAD[index // 2]], []).append((gate, middle, drain))
    for mos in (row.devices[first], row.devices[first + 2]):
        log["load"].setdefault("dummy", []).append((mos.gates[0], middle, "right"))
    plan.append(row)

    # trim, calibration, clamp and power-down switches
    row = Row(draw, "n", next(ys))
    row.tap()
    for bit in range(4, -1, -1):
        row.device(0.42, 0.15, ["x", f"t{bit}"], f"TRIM{bit}")
        row.device(0.42, 0.15, [f"t{bit}", "d"], f"trimb{bit}")
    row.device(0.42, 0.15, ["d", "tc"], "CAL")                        # xscl
    row.device(0.42, 0.15, ["tc", "VSS"], "calb")                     # xscr
    row.device(1, 0.15, ["x", "rz"], "calb")                          # xsc1
    row.device(0.42, 0.15, ["ccb", "VSS"], "CAL")                     # xsc2
    row.device(3.3, 1, ["vml", "vbl"], "vbl", lvt=True)               # xdl1
    row.device(3.3, 1, ["VSS", "vml"], "vml", lvt=True)               # xdl2
    row.device(0.42, 1, ["OUT", "cl"], "vbl", lvt=True)               # xcl
    row.device(0.42, 0.15, ["cl", "x"], "CAL")                        # xsl
    row.device(0.42, 2, ["VSS", "vbh"], "d", lvt=True)                # xth
    row.device(0.42, 0.15, ["ch", "x"], "CAL")                        # xsh
    row.device(0.42, 1, ["VSS", "x"], "PD")                           # xpx
    row.device(0.42, 1, ["VSS", "OUT"], "PD")                         # xpout
    row.tap()
    plan.append(row)

    # input switches and control inverters, n side
    row = Row(draw, "n", next(ys))
    row.tap()
    row.device(1, 0.15, ["TAP", "inp"], "calb", lvt=True)             # xsp1n
    row.device(1, 0.15, ["MID", "inp"], "CAL", lvt=True)              # xsp2n
    row.device(1, 0.15, ["FB", "inn"], "calb", lvt=True)              # xsn1n
    row.device(1, 0.15, ["MID", "inn"], "CAL", lvt=True)              # xsn2n
    row.device(2, 0.5, ["VSS", "calb"], "CAL")                        # xic_n
    for bit in range(4, -1, -1):
        row.device(1, 0.5, ["VSS", f"trimb{bit}"], f"TRIM{bit}")
    row.device(0.42, 0.5, ["VSS", "pdb"], "PD")                       # xpd_n
    row.tap()
    plan.append(row)

    # input switches, inverters, clamps and bias, p side
    row = Row(draw, "p", next(ys))
    row.tap()
    row.device(2, 0.35, ["TAP", "inp"], "CAL", lvt=True)              # xsp1p
    row.device(2, 0.35, ["MID", "inp"], "calb", lvt=True)             # xsp2p
    row.device(2, 0.35, ["FB", "inn"], "CAL", lvt=True)               # xsn1p
    row.device(2, 0.35, ["MID", "inn"], "calb", lvt=True)             # xsn2p
    row.device(5, 0.5, ["VDD", "calb"], "CAL")                        # xic_p
    for bit in range(4, -1, -1):
        row.device(2, 0.5, ["VDD", f"trimb{bit}"], f"TRIM{bit}")
    row.device(0.84, 0.5, ["VDD", "pdb"], "PD")                       # xpd_p
    row.device(0.42, 1, ["VDD", "IBN"], "pdb")                        # xpi
    row.device(0.42, 1, ["VDD", "vmh"], "vmh", lvt=True)              # xdh1
    row.device(0.42, 1, ["vmh", "vbh"], "vbh", lvt=True)              # xdh2
    row.device(0.42, 1, ["OUT", "ch"], "vbh", lvt=True)               # xch
    row.device(1, 5.9, ["VDD", "vbl"], "IBN")                         # xtl
    columns = ["VDD" if index % 2 == 0 else "IBN" for index in range(9)]
    row.device(16, 1, columns, "IBN", fingers=8)                      # xmb
    columns = ["VDD" if index % 2 == 0 else "tail" for index in range(33)]
    row.device(64, 1, columns, "IBN", fingers=32)                     # xm5
    row.tap()
    plan.append(row)

    # trim array
    for pattern in TRIM:
        row = Row(draw, "p", next(ys), "trim")
        row.tap()
        first = len(row.devices)
        for letter in pattern:
            name = TRIM_NAMES[letter]
            drain = "VDD" if letter == "D" else "t" + letter
            gate = "VDD" if letter == "D" else "IBN"
            mos = row.device(TRIM_WIDTH, TRIM_LENGTH, ["VDD", drain], gate, gap=ARRAY_GAP)
            centre = (mos.gates[0], (mos.bottom + mos.top) / 2, "right")
            log.setdefault("trim", {}).setdefault(name, []).append(centre)
        row.x += GAP - ARRAY_GAP
        row.cover(first, len(row.devices) - 1, lvt=False)
        row.tap()
        plan.append(row)

    # input pair
    for pattern in PAIR:
        row = Row(draw, "p", next(ys), "pair")
        row.tap()
        first = len(row.devices)
        for letter in pattern:
            if letter == "D":
                columns, gate = ["VDD", "VDD"], "VDD"
            else:
                columns = ["tail", "x" if letter == "A" else "d"]
                gate = "inp" if letter == "A" else "inn"
            mos = row.device(64 / 16, 8, columns, gate, lvt=True, gap=ARRAY_GAP)
            centre = (mos.gates[0], (mos.bottom + mos.top) / 2, "right")
            log.setdefault("pair", {}).setdefault(PAIR_NAMES[letter], []).append(centre)
        row.x += GAP - ARRAY_GAP
        row.cover(first, len(row.devices) - 1, lvt=True)
        row.tap()
        plan.append(row)

    # output source
    row = Row(draw, "p", next(ys))
    row.tap()
    columns = ["VDD" if index % 2 == 0 else "OUT" for index in range(97)]
    row.device(192, 1, columns, "IBN", fingers=96)
    row.tap()
    plan.append(row)
    return plan


# BLOCK
ROW_COUNT = 11
SD_DROP = 0.7              # row baseline to its first source and drain track
G_RISE = 1.3               # top of the gate buses to the first gate track, over the tie strip
CHANNEL_GAP = 0.5          # between two channels' outer tracks


def build(log=None):
    log = {} if log is None else log

    # Row heights and pins from a first pass at y = 0
    _, scratch = library("outbuf_scratch")
    first = rows(Drawing(scratch), {}, [0.0] * ROW_COUNT)
    where = {}
    for index, row in enumerate(first):
        for side in ("sd", "g"):
            for net, _, _ in row.pins[side]:
                where.setdefault(net, set()).add((index, side))
    # A net gets a trunk if it leaves its channel: to another channel, a port, the capacitor or the resistor.
    trunks = sorted(net for net, seen in where.items()
                    if len(seen) > 1 or net in PORTS or net in ("ccb", "rz"))
    trunks.remove("OUT")
    trunks.append("OUT")                       # leftmost, beside the capacitor's bottom plate
    trunk_x = {net: ROW_X - 2.0 - index * TRUNK for index, net in enumerate(trunks)}
    trunk_x["OUT"] -= TRUNK

    depths = [(tracks(row.pins["sd"], trunk_x)[1], tracks(row.pins["g"], trunk_x)[1]) for row in first]
    for index, row in enumerate(first):
        if row.group:
            array = [depths[other] for other, peer in enumerate(first) if peer.group == row.group]
            depths[index] = (max(down for down, _ in array), max(up for _, up in array))
    ys, ceiling = [], None
    for row, (down, up) in zip(first, depths):
        depth = SD_DROP + max(down - 1, 0) * TRACK + 0.14
        y = depth if ceiling is None else ceiling + CHANNEL_GAP + depth
        y = grid(y)
        ys.append(y)
        ceiling = y + row.top + (G_RISE + (up - 1) * TRACK + 0.14 if up else 0.0)

    # DEVICES AND CHANNELS
    lib, cell = library("outbuf")
    draw = Drawing(cell)
    plan = rows(draw, log, ys)
    trunk_y = {}
    for row in plan:
        row.tie()
        channel(draw, row.pins["sd"], row.y - SD_DROP, -1, trunk_x, trunk_y)
        channel(draw, row.pins["g"], row.top + G_RISE, 1, trunk_x, trunk_y)

    # n-well over the p rows, each piece as long as its row and reaching the piece below
    floor = None
    for row in plan:
        if row.kind == "p":
            bottom = row.y - 0.6 if floor is None else floor
            floor = row.top + 1.2
            draw.box(NWELL, ROW_X - 0.6, bottom, row.right + 0.6, floor)

    # MILLER CAPACITOR AND NULLING RESISTOR
    cap_x = trunk_x["OUT"] - 0.3 - CAP_GAP - 0.14 - XCC_SIDE
    cap_y = 0.0
    draw.mim(cap_x, cap_y, XCC_SIDE, XCC_SIDE)
    strap = cap_y + XCC_SIDE / 2
    draw.box(MET3, cap_x + XCC_SIDE, strap - 0.5, trunk_x["OUT"], strap + 0.5)
    trunk_y["OUT"].append(strap)
    draw.box(MET4, cap_x + XCC_SIDE - 1.0, strap - 0.5, trunk_x["ccb"] + 0.3, strap + 0.5)
    draw.via3(trunk_x["ccb"], strap)
    trunk_y["ccb"].append(strap)

    # Units side by side from the capacitor's right edge leftwards, joined at alternate heads, so that
    # both ends are bottom heads: ccb over the capacitor, rz up over the units and across to its trunk.
    unit = XRZ_LENGTH / RZ_UNITS
    base = cap_y + XCC_SIDE + 0.14 + 1.5 + 2.08
    left = cap_x + XCC_SIDE - (RZ_UNITS - 1) * RZ_PITCH - XRZ_WIDTH
    heads = [draw.resistor(left + index * RZ_PITCH, base, XRZ_WIDTH, unit) for index in range(RZ_UNITS)]
    for index in range(RZ_UNITS - 1):
        (here, bottom), (_, top) = heads[index]
        y = top if index % 2 == 0 else bottom
        draw.box(MET1, here, y - 0.99, heads[index + 1][0][0], y + 0.99)
    draw.resistor_area(left, base - 2.08, left + (RZ_UNITS - 1) * RZ_PITCH + XRZ_WIDTH, base + unit + 2.08)
    (ccb_x, ccb_y), _ = heads[-1]
    draw.stack(ccb_x, ccb_y)
    draw.box(MET4, ccb_x - 0.3, cap_y + XCC_SIDE - 1.0, ccb_x + 0.3, ccb_y + 0.25)
    (rz_x, rz_y), _ = heads[0]
    draw.stack(rz_x, rz_y)
    over = base + unit + 2.08 + 1.0
    draw.box(MET4, rz_x - 0.3, rz_y - 0.25, rz_x + 0.3, over + 0.25)
    draw.box(MET4, rz_x - 0.3, over - 0.25, trunk_x["rz"] + 0.3, over + 0.25)
    draw.via3(trunk_x["rz"], over)
    trunk_y["rz"].append(over)

    # TRUNKS AND PORTS
    for net in trunks:
        x, spots = trunk_x[net], trunk_y[net]
        draw.box(MET3, x - 0.3, min(spots) - 0.25, x + 0.3, max(spots) + 0.25)
        if net in PORTS:
            draw.label(MET3, net, x, min(spots))
    return lib


def matched():
    """The matched arrays as drawn: for "pair", "load" and "trim", each device's fingers or units (and
    the dummies) as (x, y, side of the drain) at their gate centres, and the trim array's unit pitch."""
    log = {}
    build(log)
    units = sorted(x for x, _, _ in log["trim"]["xt4"] + log["trim"]["dummy"])
    log["trim_pitch"] = min(high - low for low, high in zip(units, units[1:]) if high - low > 1e-6)
    return log


if __name__ == "__main__":
    write(build(), "outbuf")
