"""The kit's rule lvtn.4b on every drawn block, from the kit's full KLayout deck.

signoff's KLayout DRC reads the kit's sky130A_mr.drc, which has no rule lvtn.4b (LVTN enclosing
each gate by 0.18 um). The kit's sky130A.lydrc has it among its front-end rules, which are off as
the kit ships the deck. This test runs a copy of that deck, made at run time outside the
repository with its front-end rules on, its back-end and grid rules off and one thread, on each
GDS in build/gds (`make layout` draws them), and holds only lvtn.4b. The deck's other rules are
not judged here.
"""
import os
import re
import subprocess
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULE = "lvtn.4b"
BLOCKS = sorted(path.stem for path in (ROOT / "layout").glob("*.py") if path.stem not in ("draw", "plot"))


def deck_copy(folder):
    """The kit's full deck with its front-end rules alone, on one thread; fails if a switch moved."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / "libs.tech/klayout/drc/sky130A.lydrc"
    text = kit.read_text()
    switches = ((r"^FEOL\s*=\s*false", "FEOL = true"), (r"^BEOL\s*=\s*true", "BEOL = false"),
                (r"^OFFGRID\s*=\s*true", "OFFGRID = false"), (r"^threads\(\d+\)", "threads(1)"))
    for switch, setting in switches:
        text, count = re.subn(switch, setting, text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"{kit}: {count} lines match {switch!r}, where one was expected")
    path = Path(folder) / "sky130A_feol.lydrc"
    path.write_text(text)
    return path


def markers(report, rule):
    """Marker locations of one rule in a KLayout report; an error if the rule is not in it."""
    root = ElementTree.parse(report).getroot()
    if rule not in {category.findtext("name") for category in root.iter("category")}:
        raise RuntimeError(f"{report}: the rule {rule} is not in the report")
    return [item.findtext("values/value") for item in root.iter("item")
            if item.findtext("category").strip("'") == rule]


class KitRules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        layouts = {block: ROOT / "build" / "gds" / f"{block}.gds" for block in BLOCKS}
        missing = [str(gds) for gds in layouts.values() if not gds.is_file()]
        if missing:
            raise RuntimeError(f"missing {', '.join(missing)}: run `make layout` first")
        cls.folder = tempfile.TemporaryDirectory()
        deck = deck_copy(cls.folder.name)
        cls.reports, runs = {}, {}
        for block, gds in layouts.items():
            cls.reports[block] = Path(cls.folder.name) / f"{block}.lyrdb"
            runs[block] = subprocess.Popen(
                ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={cls.reports[block]}"],
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        cls.logs = {block: run.communicate()[0] for block, run in runs.items()}
        cls.codes = {block: run.returncode for block, run in runs.items()}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_blocks_listed(self):
        self.assertIn("dac_core", BLOCKS, f"drawn blocks found in layout/: {BLOCKS}")

    def test_lvtn_encloses_gates(self):
        for block in BLOCKS:
            with self.subTest(block=block):
                self.assertEqual(self.codes[block], 0, f"klayout on {block}:\n{self.logs[block][-2000:]}")
                found = markers(self.reports[block], RULE)
                self.assertEqual(len(found), 0, f"{block}: {len(found)} markers of {RULE}, first {found[:3]}")


if __name__ == "__main__":
    unittest.main()
