from draw import LVTN, MET1, NSDM, NWELL, PSDM, Channel, Drawing, library, write

# ROWS
# name: (left edge, W, L, lvt, drain column, gate stub). A gate's stub lands on its bus left or
# right of the device, or at the gate's centre on the long devices. An inverter's two devices
# share their left edge, so their gate stubs and drain stubs meet.
NMOS = {
    "xpd_n": (0.5, 0.42, 0.5, False, 0, "right"),
    "xien": (3.2, 0.42, 0.5, False, 0, "left"),
    "xipn": (4.58, 0.42, 0.5, False, 0, "right"),
    "xion": (7.3, 0.42, 0.5, False, 0, "left"),
    "xn1": (9.7, 0.42, 8, True, 0, "centre"),
    "xf1": (18.58, 1.0, 0.15, False, 0, "right"),
    "xn2": (20.3, 0.42, 8, True, 0, "centre"),
    "xn3": (29.4, 0.42, 8, True, 0, "centre"),
    "xn4": (38.5, 0.42, 8, True, 0, "centre"),
}
PMOS = {
    "xpd_p": (0.5, 0.84, 0.5, False, 0, "right"),
    "xiep": (3.2, 0.84, 0.5, False, 0, "left"),
    "xipp": (4.58, 0.84, 0.5, False, 0, "right"),
    "xiop": (7.3, 0.84, 0.5, False, 0, "left"),
    "xh1": (8.67, 1.0, 0.15, False, 1, "left"),
    "xp1": (9.7, 1.5, 8, True, 1, "centre"),
    "xk1": (18.58, 0.42, 0.15, False, 0, "right"),
    "xp2": (20.3, 1.5, 8, True, 0, "centre"),
    "xp3": (29.4, 1.5, 8, True, 0, "centre"),
    "xp4": (38.5, 1.5, 8, True, 0, "centre"),
}
NMOS_TOP = 0.0             # NMOS strips hang from here, gate bars above
PMOS_BOTTOM = 10.6         # PMOS strips stand on this, gate bars below
VSS_RAIL = (-2.1, -1.5)
VDD_RAIL = (12.6, 13.2)
RIGHT = 47.6

# CHANNEL
TRACKS = ["PD", "pdb", "EN", "enb", "enable", "IN", "n1", "n2", "n3", "DIG"]
PORTS = ["PD", "EN", "IN", "DIG"]

# NETS
# (device, terminal, net): terminal is "gate", "drain" or "source"
WIRES = [
    ("xpd_n", "gate", "PD"), ("xpd_p", "gate", "PD"), ("xpd_n", "drain", "pdb"), ("xpd_p", "drain", "pdb"),
    ("xien", "gate", "EN"), ("xiep", "gate", "EN"), ("xipn", "gate", "pdb"), ("xipp", "gate", "pdb"),
    ("xien", "drain", "enb"), ("xiep", "drain", "enb"), ("xipp", "drain", "enb"),
    ("xion", "gate", "enb"), ("xiop", "gate", "enb"), ("xh1", "gate", "enb"),
    ("xion", "drain", "enable"), ("xiop", "drain", "enable"), ("xf1", "gate", "enable"), ("xk1", "gate", "enable"),
    ("xn1", "gate", "IN"), ("xp1", "gate", "IN"),
    ("xn1", "drain", "n1"), ("xp1", "drain", "n1"),
    ("xn2", "gate", "n1"), ("xp2", "gate", "n1"), ("xn2", "drain", "n2"), ("xp2", "drain", "n2"),
    ("xn3", "gate", "n2"), ("xp3", "gate", "n2"), ("xn3", "drain", "n3"), ("xp3", "drain", "n3"),
    ("xn4", "gate", "n3"), ("xp4", "gate", "n3"), ("xn4", "drain", "DIG"), ("xp4", "drain", "DIG"),
]
# Series and parallel pairs share a node beside each other: (left device, right device).
JOINS = [("xien", "xipn"), ("xn1", "xf1"), ("xh1", "xp1"), ("xp1", "xk1")]
# Sources that do not go to a rail.
INNER = {"xien", "xn1", "xp1"}


def draw_row(draw, devices, kind):
    drawn = {}
    for name, (left, width, length, lvt, _, _) in devices.items():
        if kind == "n":
            drawn[name] = draw.mosfet(left, NMOS_TOP - width, "n", width, length, 1, lvt, bar="top")
        else:
            drawn[name] = draw.mosfet(left, PMOS_BOTTOM, "p", width, length, 1, lvt, bar="bottom")

    # One implant over the row, and LVTN across the gaps between lvt devices, so that no two
    # pieces of either sit closer than their spacing rule.
    rows = list(drawn.values())
    low, high = min(device.bottom for device in rows), max(device.top for device in rows)
    implant = NSDM if kind == "n" else PSDM
    draw.box(implant, rows[0].left - 0.125, low - 0.125, rows[-1].right + 0.125, high + 0.125)
    names = list(devices)
    for left, right in zip(names, names[1:]):
        if devices[left][3] and devices[right][3]:
            a, b = drawn[left], drawn[right]
            y0, y1 = (a.bottom - 0.18, a.bar + 0.185) if kind == "n" else (a.bar - 0.185, a.top + 0.18)
            draw.box(LVTN, a.right, y0, b.left, y1)
    return drawn


def terminal(draw, device, drain_column, gate_side, which):
    """Where a stub lands on a device: its gate bus, or the channel end of a contact column."""
    if which == "gate":
        if gate_side == "centre":
            return device.gates[0], device.bar
        x = device.right + 0.5 if gate_side == "right" else device.left - 0.5
        draw.box(MET1, min(x, device.gates[0]) - 0.16, device.bar - 0.145, max(x, device.gates[0]) + 0.16, device.bar + 0.145)
        return x, device.bar
    column = device.columns[drain_column if which == "drain" else 1 - drain_column]
    edge = device.top - 0.16 if device.bar > device.top else device.bottom + 0.16
    return column, edge


def build():
    lib, top = library("digitizer")
    draw = Drawing(top)
    nmos = draw_row(draw, NMOS, "n")
    pmos = draw_row(draw, PMOS, "p")
    devices = {**nmos, **pmos}
    tables = {**NMOS, **PMOS}

    # sources to the rails
    for name, device in devices.items():
        if name in INNER:
            continue
        column = device.columns[1 - tables[name][4]]
        if name in nmos:
            draw.box(MET1, column - 0.115, VSS_RAIL[0], column + 0.115, (device.bottom + device.top) / 2)
        else:
            draw.box(MET1, column - 0.115, (device.bottom + device.top) / 2, column + 0.115, VDD_RAIL[1])

    # shared nodes
    for left, right in JOINS:
        a, b = devices[left], devices[right]
        middle = (max(a.bottom, b.bottom) + min(a.top, b.top)) / 2
        draw.box(MET1, a.columns[1], middle - 0.115, b.columns[0], middle + 0.115)

    # channel
    channel = Channel(draw, TRACKS, 1.6, 0.8, PORTS)
    stubs = [(*terminal(draw, devices[name], *tables[name][4:], which), net) for name, which, net in WIRES]
    for x, y, net in stubs:
        clash = [other for other in stubs if other[2] != net and abs(other[0] - x) < 0.6]
        assert not clash, f"stub of {net} at {x:.2f} meets {clash}"
        channel.stub(x, y, net)
    channel.finish(left_edge=-1.0)

    # rails, taps and well
    draw.tap(-0.8, VSS_RAIL[0], RIGHT, VSS_RAIL[1], "p")
    draw.tap(-0.8, VDD_RAIL[0], RIGHT, VDD_RAIL[1], "n")
    draw.box(NWELL, -1.1, PMOS_BOTTOM - 1.0, RIGHT + 0.3, VDD_RAIL[1] + 0.3)
    draw.label(MET1, "VSS", -0.4, sum(VSS_RAIL) / 2)
    draw.label(MET1, "VDD", -0.4, sum(VDD_RAIL) / 2)
    return write(lib, "digitizer")


if __name__ == "__main__":
    build()
