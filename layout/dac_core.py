from pathlib import Path

import gdstk

from draw import (DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, POLY_RES,
                  PSDM, RPM, TAP, VIA1, Drawing)

BITS = 8
ROWS = 16                  # string rows, one segment of 16 units each
UNITS = 16
UNIT_PITCH_X = 4.0
ROW_PITCH = 20.0
MUX_PITCH = 2.2            # level-1 muxes, eight to a row
TRACK_PITCH = 2.1          # string jumps on met3
TREE_X = 88.0
COLUMN_WIDTH = 6.6
Y_BOTTOM = -10.5           # tree columns
Y_TOP = (ROWS - 1) * ROW_PITCH + 10.5
GATE_Y = -17.5             # complement inverters
INVERTER_N = 3.0
INVERTER_P = 6.0
SUPPLY_X = -25.0


# STRING
def unit(lib):
    """One res_high_po unit, 2.85 by 14.2, heads as the kit's generator draws them."""
    cell = lib.new_cell("dac_core_unit")
    draw = Drawing(cell)
    draw.box(POLY, -1.425, -9.18, 1.425, 9.18)
    draw.box(POLY_RES, -1.425, -7.1, 1.425, 7.1)
    for sign in (1, -1):
        for x in (-1.16, -0.45, 0.26, 0.97):
            draw.box(LICON, x, sign * 7.1, x + 0.19, sign * 9.1)
        draw.box(LI, -1.425, sign * 7.02, 1.425, sign * 9.18)
        for column in range(8):
            for row in range(6):
                x, y = -1.345 + 0.36 * column, 7.11 + 0.36 * row
                draw.box(MCON, x, sign * y, x + 0.17, sign * (y + 0.17))
        draw.box(MET1, -1.405, sign * 7.075, 1.405, sign * 9.12)
    return cell


def segment_row(segment):
    """Segments 2k and 2k+1 sit in rows 7-k and 8+k, which are symmetric about the centre."""
    return 7 - segment // 2 if segment % 2 == 0 else 8 + segment // 2


def strap_y(row_y, index):
    return row_y + (index // 2 - 3.5) * MUX_PITCH + (0.8 if index % 2 else -0.8)


def string(draw, lib):
    unit_cell = unit(lib)
    left = -UNIT_PITCH_X - 1.425
    right = UNITS * UNIT_PITCH_X + 1.425
    bottom, top = -ROW_PITCH - 9.18, ROWS * ROW_PITCH + 9.18

    # Units and dummies. The dummies ring the array and are covered by one VSS sheet of met1.
    for row in range(-1, ROWS + 1):
        for position in range(-1, UNITS + 1):
            draw.cell.add(gdstk.Reference(unit_cell, (position * UNIT_PITCH_X, row * ROW_PITCH)))
    for x in (-UNIT_PITCH_X, UNITS * UNIT_PITCH_X):
        draw.box(MET1, x - 1.405, bottom + 0.06, x + 1.405, top - 0.06)
    for y in (-ROW_PITCH, ROWS * ROW_PITCH):
        draw.box(MET1, left + 0.02, y - 9.12, right - 0.02, y + 9.12)
    draw.box(RPM, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    draw.box(PSDM, left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    draw.box(NPC, left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)

    # Unit k of a segment runs left to right in even segments and right to left in odd ones, so an
    # x gradient cancels over each pair of rows. The two rows of a pair are symmetric about the
    # centre, so a y gradient cancels over the pair as well. Current flows upwards in every unit.
    starts, finishes, taps = [], [], {}
    for segment in range(ROWS):
        row_y = segment_row(segment) * ROW_PITCH
        forward = segment % 2 == 0
        step = 1 if forward else -1
        positions = [k if forward else UNITS - 1 - k for k in range(UNITS)]
        starts.append((positions[0] * UNIT_PITCH_X, row_y - 8.97))
        finishes.append((positions[-1] * UNIT_PITCH_X, row_y + 8.97))
        taps[16 * segment] = (positions[0] * UNIT_PITCH_X, strap_y(row_y, 0))
        for k in range(1, UNITS):
            below_x = positions[k - 1] * UNIT_PITCH_X
            above_x = positions[k] * UNIT_PITCH_X
            gap = (below_x + above_x) / 2
            draw.box(MET1, below_x + step * 1.3, row_y + 7.075, gap + step * 0.35, row_y + 9.12)
            draw.box(MET1, gap - 0.35, row_y - 9.12, gap + 0.35, row_y + 9.12)
            draw.box(MET1, gap - step * 0.35, row_y - 9.12, above_x - step * 1.3, row_y - 7.075)
            taps[16 * segment + k] = (gap, strap_y(row_y, k))
    return starts, finishes, taps


def head_stack(draw, x, y, to_met4=False):
    draw.square(VIA1, x, y, 0.15)
    draw.via2(x, y)
    if to_met4:
        draw.via3(x, y)


def jumps(draw, starts, finishes):
    # The jumps nest about the centre rows. The innermost runs nearest the array, so no stub
    # crosses another jump.
    for segment in range(ROWS - 1):
        k = segment // 2
        if segment % 2 == 0:
            track = UNITS * UNIT_PITCH_X + 4.5 + TRACK_PITCH * k
        else:
            track = -UNIT_PITCH_X - 3.5 - TRACK_PITCH * k
        (x0, y0), (x1, y1) = finishes[segment], starts[segment + 1]
        for x, y in ((x0, y0), (x1, y1)):
            head_stack(draw, x, y)
            draw.box(MET3, min(x, track) - 0.3, y - 0.5, max(x, track) + 0.3, y + 0.5)
        draw.box(MET3, track - 0.75, min(y0, y1) - 0.5, track + 0.75, max(y0, y1) + 0.5)
        if segment == 7:
            draw.label(MET3, "MID", track, (y0 + y1) / 2)


# TREE
# Column offsets of the n strip (contacts, gates) and the p strip of a mux.
N_CONTACTS = (1.2, 1.84, 2.48)
N_GATES = (1.52, 2.16)
P_CONTACTS = (3.545, 4.185, 4.825)
P_GATES = (3.865, 4.505)


def mux(draw, x, y):
    """Two transmission gates with a shared output, in0 below and in1 above the output track."""
    for contacts, low, high in ((N_CONTACTS, 1.055, 2.625), (P_CONTACTS, 3.4, 4.97)):
        draw.box(DIFF, x + low, y - 0.21, x + high, y + 0.21)
        for contact in contacts:
            draw.square(LICON, x + contact, y, 0.17)
        first, middle, last = (x + contact for contact in contacts)
        draw.box(LI, first - 0.085, y - 0.885, first + 0.085, y + 0.165)
        draw.box(LI, middle - 0.085, y - 0.2, middle + 0.085, y + 0.2)
        draw.box(LI, last - 0.085, y - 0.165, last + 0.085, y + 0.885)
        draw.square(MCON, first, y - 0.8, 0.17)
        draw.square(MCON, middle, y, 0.17)
        draw.square(MCON, last, y + 0.8, 0.17)


def track(draw, x0, x1, y):
    draw.box(MET1, x0, y - 0.145, x1, y + 0.145)


def column(draw, x, level):
    bit = level - 1
    code_y, complement_y = Y_BOTTOM - 1.0, Y_BOTTOM - 2.5

    # wells, implants and taps
    draw.box(NWELL, x + 3.1, GATE_Y - 1.0, x + 6.6, Y_TOP + 0.5)
    draw.box(TAP, x + 0.0, GATE_Y - 0.8, x + 0.5, Y_TOP)
    draw.box(TAP, x + 5.75, GATE_Y - 0.8, x + 6.25, Y_TOP)
    draw.box(PSDM, x - 0.125, GATE_Y - 0.925, x + 0.625, Y_TOP + 0.125)
    draw.box(NSDM, x + 5.625, GATE_Y - 0.925, x + 6.375, Y_TOP + 0.125)
    draw.box(NSDM, x + 0.93, Y_BOTTOM, x + 2.75, Y_TOP)
    draw.box(PSDM, x + 3.275, Y_BOTTOM, x + 5.095, Y_TOP)
    # LVTN over each strip's gates, 0.18 beyond their outer edges (the kit's rule lvtn.4b)
    for gates in (N_GATES, P_GATES):
        draw.box(LVTN, x + gates[0] - 0.175 - 0.18, Y_BOTTOM, x + gates[-1] + 0.175 + 0.18, Y_TOP)
    tap_y = GATE_Y - 0.6
    while tap_y < Y_TOP - 0.3:
        draw.box(LICON, x + 0.165, tap_y, x + 0.335, tap_y + 0.17)
        draw.box(LICON, x + 5.915, tap_y, x + 6.085, tap_y + 0.17)
        tap_y += 1.0
    draw.box(LI, x + 0.165, GATE_Y - 1.565, x + 0.335, Y_TOP)
    draw.box(LI, x + 5.915, GATE_Y - 2.565, x + 6.085, Y_TOP)
    draw.square(MCON, x + 0.25, GATE_Y - 1.4, 0.17)
    draw.square(MCON, x + 6.0, GATE_Y - 2.4, 0.17)

    # Gate lines run the column's length in poly, code_n on the outer pair and CODE on the inner.
    # Each has a met3 strap above it, contacted in the gaps between string rows.
    for gate, end in ((N_GATES[0], complement_y), (N_GATES[1], code_y),
                      (P_GATES[0], code_y), (P_GATES[1], complement_y)):
        draw.box(POLY, x + gate - 0.175, end - 0.165, x + gate + 0.175, Y_TOP)
        draw.poly_contact(x + gate, end)
    track(draw, x + 2.0, x + 4.03, code_y)
    track(draw, x + 1.375, x + 4.65, complement_y)
    for number, gate in enumerate(N_GATES + P_GATES):
        offset = 0.6 if number % 2 else -0.6
        contacts = [(row + 0.5) * ROW_PITCH + offset for row in range(ROWS - 1)]
        for y in contacts:
            draw.strap_contact(x + gate, y)
        draw.box(MET3, x + gate - 0.165, contacts[0] - 0.165, x + gate + 0.165, contacts[-1] + 0.165)

    # complement inverter
    # Two fingers of L 0.5 each side, so an off device leaks little with PD high at the hot corners.
    low = draw.mosfet(x + 0.85, GATE_Y, "n", INVERTER_N, 0.5, 2)
    high = draw.mosfet(x + 3.35, GATE_Y, "p", INVERTER_P, 0.5, 2)
    draw.box(MET1, low.gates[-1], low.bar - 0.145, x + 2.8, low.bar + 0.145)
    draw.box(MET1, x + 2.47, high.bar - 0.145, high.gates[0], high.bar + 0.145)
    vss_y, vdd_y = GATE_Y - 1.4, GATE_Y - 2.4
    for source in (low.columns[0], low.columns[2]):
        draw.box(MET1, source - 0.115, vss_y, source + 0.115, GATE_Y + 0.2)
    for source in (high.columns[0], high.columns[2]):
        draw.box(LI, source - 0.085, vdd_y - 0.165, source + 0.085, GATE_Y + 0.2)
        draw.square(MCON, source, vdd_y, 0.17)
    for device in (low, high):
        drain = device.columns[1]
        draw.via1(drain, GATE_Y + 0.4)
        draw.via1(drain, complement_y)
        draw.box(MET2, drain - 0.16, GATE_Y + 0.26, drain + 0.16, complement_y + 0.14)

    # CODE pin on met2, from the bottom edge to the inverter's gate and the CODE line
    draw.via1(x + 2.635, low.bar)
    draw.via1(x + 2.635, high.bar)
    draw.via1(x + 2.635, code_y)
    draw.box(MET2, x + 2.47, GATE_Y - 3.5, x + 2.8, code_y + 0.2)
    draw.label(MET2, f"CODE{bit}", x + 2.635, GATE_Y - 3.3)


def tree(draw, taps):
    # Level-1 muxes sit eight to a string row. A mux of a higher level sits so that its in0
    # track continues its first input's output track, and its in1 takes a jog on met2.
    outputs = {}
    for index in range(128):
        segment, k = divmod(index, 8)
        outputs[(1, index)] = segment_row(segment) * ROW_PITCH + (k - 3.5) * MUX_PITCH
    left = {1: TREE_X}
    jogs = {}
    for level in range(2, BITS + 1):
        spans = []
        for index in range(2 ** (BITS - level)):
            first, second = outputs[(level - 1, 2 * index)], outputs[(level - 1, 2 * index + 1)]
            outputs[(level, index)] = first + 0.8
            spans.append((index, second, first + 1.6))
        # greedy track assignment for the jogs
        busy = []
        for index, source, target in sorted(spans, key=lambda span: min(span[1:])):
            low, high = sorted((source, target))
            for number, end in enumerate(busy):
                if end < low - 1.0:
                    busy[number] = high
                    break
            else:
                number = len(busy)
                busy.append(high)
            jogs[(level, index)] = (number, source, target)
        left[level] = left[level - 1] + COLUMN_WIDTH + 1.0 + len(busy) + 0.6

    for level in range(1, BITS + 1):
        x = left[level]
        column(draw, x, level)
        for index in range(2 ** (BITS - level)):
            y = outputs[(level, index)]
            mux(draw, x, y)
            # output track, to the next column's in0 or to the jog
            if level == BITS:
                end = x + COLUMN_WIDTH + 1.5
                draw.label(MET1, "TAP", end - 0.3, y)
            elif index % 2 == 0:
                end = left[level + 1] + P_CONTACTS[0] + 0.145
            else:
                number = jogs[(level + 1, index // 2)][0]
                end = x + COLUMN_WIDTH + 1.0 + number + 0.16
            track(draw, x + N_CONTACTS[1] - 0.145, end, y)
            # input tracks
            if level == 1:
                for offset, tap in ((-0.8, 2 * index), (0.8, 2 * index + 1)):
                    tap_x, tap_y = taps[tap]
                    assert abs(tap_y - (y + offset)) < 1e-6
                    draw.via1(tap_x, tap_y)
                    draw.via1(x - 0.3, tap_y)
                    draw.box(MET2, tap_x - 0.2, tap_y - 0.14, x - 0.3, tap_y + 0.14)
                track(draw, x - 0.46, x + P_CONTACTS[0] + 0.145, y - 0.8)
                track(draw, x - 0.46, x + P_CONTACTS[2] + 0.145, y + 0.8)
            else:
                number, source, target = jogs[(level, index)]
                jog_x = left[level - 1] + COLUMN_WIDTH + 1.0 + number
                draw.via1(jog_x, source)
                draw.via1(jog_x, target)
                draw.box(MET2, jog_x - 0.16, min(source, target) - 0.14, jog_x + 0.16,
                         max(source, target) + 0.14)
                track(draw, jog_x - 0.16, x + P_CONTACTS[2] + 0.145, y + 0.8)
    return left


# SUPPLIES AND PORTS
def supplies(draw, left, starts, finishes):
    right = left[BITS] + COLUMN_WIDTH + 0.5
    vss_y, vdd_y = GATE_Y - 1.4, GATE_Y - 2.4
    draw.box(MET1, left[1] - 1.5, vss_y - 0.2, right, vss_y + 0.2)
    draw.box(MET1, left[1] - 0.5, vdd_y - 0.2, right, vdd_y + 0.2)
    draw.label(MET1, "VDD", right - 0.3, vdd_y)

    # VSS from the string's bottom end, over the dummy sheet, to the tree's rail
    x, y = starts[0]
    head_stack(draw, x, y, to_met4=True)
    draw.box(MET4, SUPPLY_X - 0.5, y - 0.5, x + 0.3, y + 0.5)
    draw.box(MET4, SUPPLY_X - 0.5, vss_y - 0.5, SUPPLY_X + 0.5, y + 0.5)
    draw.box(MET4, SUPPLY_X - 0.5, vss_y - 0.5, left[1] - 0.7, vss_y + 0.5)
    for stack_x in (UNITS * UNIT_PITCH_X / 2, left[1] - 1.2):
        draw.stack(stack_x, vss_y)
    draw.label(MET4, "VSS", SUPPLY_X, vss_y)

    # VTOP at the string's top end
    x, y = finishes[-1]
    head_stack(draw, x, y)
    draw.box(MET3, SUPPLY_X + 2.0, y - 0.5, x + 0.3, y + 0.5)
    draw.label(MET3, "VTOP", SUPPLY_X + 2.5, y)


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    top = lib.new_cell("dac_core")
    draw = Drawing(top)
    starts, finishes, taps = string(draw, lib)
    jumps(draw, starts, finishes)
    left = tree(draw, taps)
    supplies(draw, left, starts, finishes)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    build(Path(__file__).resolve().parent.parent / "build" / "gds" / "dac_core.gds")
