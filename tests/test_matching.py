import importlib
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

# A centroid may sit off its partner's by rounding to the layout grid only.
GRID = 0.005


def drawn(block):
    return importlib.import_module(block).matched()


def unit_sizes(block):
    """W of one finger and L of every device in ip/BLOCK.sp, by instance name."""
    sizes = {}
    for line in (ROOT / "ip" / f"{block}.sp").read_text().splitlines():
        if not line[:1].lower() == "x":
            continue
        values = {key: float(value) for key, value in re.findall(r"\b(w|l|nf)=([0-9.eE+-]+)", line)}
        if "w" in values and "l" in values:
            sizes[line.split()[0]] = (values["w"] / values.get("nf", 1.0), values["l"])
    return sizes


def centroid(points):
    return (sum(point[0] for point in points) / len(points), sum(point[1] for point in points) / len(points))


class Matched(unittest.TestCase):
    def assert_common_centroid(self, placed, first, second):
        (x1, y1), (x2, y2) = centroid(placed[first]), centroid(placed[second])
        self.assertEqual(len(placed[first]), len(placed[second]), f"{first} and {second} differ in fingers")
        self.assertTrue(abs(x1 - x2) <= GRID and abs(y1 - y2) <= GRID,
                        f"{first} and {second} off their common centroid: ({x1:.3f}, {y1:.3f}) against ({x2:.3f}, {y2:.3f})")

    def assert_identical(self, block, names):
        sizes = unit_sizes(block)
        first = sizes[names[0]]
        for name in names:
            self.assertEqual(sizes[name], first, f"{block} {name} is not the same unit as {names[0]}")

    def assert_one_way(self, placed, names):
        ways = {point[-1] for name in names for point in placed[name]}
        self.assertEqual(len(ways), 1, f"{names[0]} to {names[-1]} are drawn {sorted(ways)}")

    def assert_row_in_order(self, placed, names, ends=True):
        """One row, each unit left of the next in the chain's order, with a dummy beside both ends."""
        xs = [placed[name][0][0] for name in names]
        rows = {round(placed[name][0][1], 3) for name in names}
        self.assertEqual(len(rows), 1, f"{names[0]} to {names[-1]} are not in one row")
        self.assertTrue(xs == sorted(xs) or xs == sorted(xs, reverse=True), f"{names[0]} to {names[-1]} are out of order")
        if ends:
            row = rows.pop()
            line = sorted((point[0], name) for name, points in placed.items() for point in points
                          if round(point[1], 3) == row)
            first, last = line.index((min(xs), names[xs.index(min(xs))])), line.index((max(xs), names[xs.index(max(xs))]))
            beside = [line[index][1] if 0 <= index < len(line) else None for index in (first - 1, last + 1)]
            self.assertEqual(beside, ["dummy", "dummy"], f"the row of {names[0]} to {names[-1]} lacks a dummy at an end")


class Outbuf(Matched):
    def test_pair_in_common_centroid(self):
        self.assert_common_centroid(drawn("outbuf")["pair"], "xm1", "xm2")

    def test_load_in_common_centroid(self):
        self.assert_common_centroid(drawn("outbuf")["load"], "xm3", "xm4")

    def test_trim_groups_about_the_centre(self):
        layout = drawn("outbuf")
        trim, pitch = layout["trim"], layout["trim_pitch"]
        points = [point for units in trim.values() for point in units]
        middle_x = (min(x for x, *_ in points) + max(x for x, *_ in points)) / 2
        middle_y = (min(y for _, y, *_ in points) + max(y for _, y, *_ in points)) / 2
        for name in ("xt4", "xt3", "xt2", "xt1", "xt0", "xtc"):
            x, y = centroid(trim[name])
            self.assertLessEqual(abs(complex(x - middle_x, y - middle_y)), pitch, f"{name} sits off the trim array's centre")

    def test_trim_units_binary_and_identical(self):
        trim = drawn("outbuf")["trim"]
        counts = {name: len(trim[name]) for name in ("xt4", "xt3", "xt2", "xt1", "xt0", "xtc")}
        self.assertEqual(counts, {"xt4": 16, "xt3": 8, "xt2": 4, "xt1": 2, "xt0": 1, "xtc": 1})
        self.assert_identical("outbuf", list(counts))


class BiasGen(Matched):
    units = [f"xr{k}" for k in range(1, 25)]

    def test_degeneration_units(self):
        placed = drawn("bias_gen")
        self.assert_identical("bias_gen", self.units)
        self.assert_one_way(placed, self.units)
        self.assert_row_in_order(placed, self.units)

    def test_sinks_match_their_reference(self):
        placed = drawn("bias_gen")
        sinks = ["xk1", "xk2", "xn1", "xk3"]
        self.assert_identical("bias_gen", sinks)
        self.assert_one_way(placed, sinks)
        self.assert_row_in_order(placed, sinks, ends=False)


class Vref(Matched):
    zero_vgs = [f"xm3{letter}" for letter in "abcdefghij"]
    diodes = [f"xm5{letter}" for letter in "abcdefghijklmnopqrs"]

    def test_reference_units(self):
        placed = drawn("vref_5t")
        for units in (self.zero_vgs, self.diodes):
            self.assert_identical("vref_5t", units)
            self.assert_one_way(placed, units)
            self.assert_row_in_order(placed, units)


class Refbuf(Matched):
    def test_pair_in_common_centroid(self):
        self.assert_common_centroid(drawn("refbuf")["pair"], "xm1", "xm2")

    def test_mirrors(self):
        mirrors = drawn("refbuf")["mirrors"]
        for diode, outputs in (("xm3", ["xm5"]), ("xm4", ["xm6"]), ("xmb", ["xmt1", "xmt2"]), ("xm7", ["xm8"])):
            self.assert_identical("refbuf", [diode, *outputs])
            self.assert_one_way(mirrors, [diode, *outputs])
            self.assert_row_in_order(mirrors, [diode, *outputs], ends=False)

    def test_divider_units(self):
        divider = drawn("refbuf")["divider"]
        chain = [f"xr{unit}_{part}" for unit in range(14, 0, -1) for part in range(4, 0, -1)]
        self.assert_identical("refbuf", chain)
        self.assert_one_way(divider, chain)
        self.assert_row_in_order(divider, chain)


class Checks(unittest.TestCase):
    """The checks above must fail on a layout that breaks them."""

    def test_shifted_finger_breaks_the_centroid(self):
        placed = {"xm1": [(0, 0), (3, 0)], "xm2": [(1, 0), (2.5, 0)]}
        with self.assertRaises(AssertionError):
            Matched().assert_common_centroid(placed, "xm1", "xm2")
        Matched().assert_common_centroid({"xm1": [(0, 0), (3, 0)], "xm2": [(1, 0), (2, 0)]}, "xm1", "xm2")

    def test_missing_end_dummy(self):
        placed = {"xr1": [(1, 0, "down")], "xr2": [(2, 0, "down")], "dummy": [(0, 0, "down")], "xk1": [(3, 0, "down")]}
        with self.assertRaises(AssertionError):
            Matched().assert_row_in_order(placed, ["xr1", "xr2"])
        placed["xk1"] = [(4, 0, "down")]
        placed["dummy"].append((3, 0, "down"))
        Matched().assert_row_in_order(placed, ["xr1", "xr2"])

    def test_mixed_orientation(self):
        with self.assertRaises(AssertionError):
            Matched().assert_one_way({"xr1": [(1, 0, "down")], "xr2": [(2, 0, "up")]}, ["xr1", "xr2"])


if __name__ == "__main__":
    unittest.main()
