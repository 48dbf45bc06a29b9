import os
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import pin_access  # noqa: E402

TECH = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"


def region(*boxes):
    found = db.Region()
    for box in boxes:
        found.insert(box)
    return found


class Technology(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layers, cls.vias = pin_access.read_tech(TECH)
        cls.rules = pin_access.Rules(cls.layers, cls.vias)
        cls.scratch = tempfile.TemporaryDirectory()
        cls.text = TECH.read_text()

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def broken(self, text):
        path = Path(self.scratch.name) / "tech.lef"
        path.write_text(text)
        return pin_access.Rules(*pin_access.read_tech(path))

    def test_kit_rules(self):
        m2 = self.rules.m2
        self.assertEqual((m2.direction, m2.width, m2.area), ("VERTICAL", 200, 144000))
        self.assertEqual(m2.prl, [0, 1000, 10000])
        self.assertEqual(len(self.rules.via1), 9)
        self.assertEqual(len(self.rules.via2), 9)
        via = {v.name: v for v in self.rules.via1}["Via1_YX"]
        self.assertEqual(via.below, db.Box(-105, -145, 105, 145))
        self.assertEqual(via.above, db.Box(-145, -100, 145, 100))

    def test_spacing_table_edges(self):
        m2 = self.rules.m2
        self.assertEqual(pin_access.spacing(m2, 390, 5000), 210)
        self.assertEqual(pin_access.spacing(m2, 395, 1000), 210)
        self.assertEqual(pin_access.spacing(m2, 395, 1005), 240)
        self.assertEqual(pin_access.spacing(self.rules.m1, 200, 0), 180)

    def test_spacing_limits(self):
        m2 = self.rules.m2
        box = db.Box(0, 0, 200, 700)
        for gap, near in ((210, False), (205, True), (0, True), (-50, True)):
            with self.subTest(gap=gap):
                other = region(db.Box(200 + gap, 0, 400 + gap, 700))
                self.assertEqual(pin_access.too_near(box, other, m2), near)
                mirrored = region(db.Box(-200 - gap, 0, -gap, 700))
                self.assertEqual(pin_access.too_near(box, mirrored, m2), near)

    def test_corner_distance_is_euclidean(self):
        box = db.Box(0, 0, 200, 200)
        for step, near in ((150, False), (145, True)):
            with self.subTest(step=step):
                other = region(db.Box(200 + step, 200 + step, 400 + step, 400 + step))
                self.assertEqual(pin_access.too_near(box, other, self.rules.m2), near)

    def test_pieces_hold_both_pads(self):
        first, second = db.Box(-100, -145, 100, 145), db.Box(-105, -145, 105, 145)
        pieces = list(self.rules.pieces(first, second))
        self.assertEqual(pieces[0], db.Box(-105, -345, 105, 345))
        self.assertEqual(len(pieces), (690 - 290) // 5 + 1)
        for piece in pieces:
            self.assertTrue(piece.contains(first.p1) and piece.contains(first.p2))
            self.assertGreaterEqual(piece.area(), 144000)
        wide = list(self.rules.pieces(db.Box(-360, -100, 360, 100), db.Box(-145, -105, 145, 105)))
        self.assertEqual(wide, [db.Box(-360, -105, 360, 105)])

    def test_missing_file(self):
        with self.assertRaisesRegex(pin_access.InputError, "cannot read"):
            pin_access.read_tech(Path(self.scratch.name) / "absent.lef")

    def test_garbled_number(self):
        with self.assertRaisesRegex(pin_access.InputError, "is not a number"):
            self.broken(self.text.replace("AREA      0.144", "AREA      0.1x4", 1))

    def test_truncated(self):
        with self.assertRaisesRegex(pin_access.InputError, "file ends inside|has no ';'"):
            self.broken(self.text[: self.text.index("END Metal2")])

    def test_no_metal2(self):
        text = self.text.replace("LAYER Metal2\n", "LAYER Metal9\n").replace("END Metal2", "END Metal9")
        with self.assertRaisesRegex(pin_access.InputError, "has no layer Metal2"):
            self.broken(text)

    def test_no_single_cut_via(self):
        with self.assertRaisesRegex(pin_access.InputError, "no single-cut via from Metal2 to Metal3"):
            self.broken(self.text.replace("LAYER Via2 ;", "LAYER Via3 ;"))

    def test_spacing_row_count_mismatch(self):
        text = self.text.replace("WIDTH 0.39        0.21    0.24    0.24", "WIDTH 0.39        0.21    0.24", 1)
        with self.assertRaisesRegex(pin_access.InputError, "2 values for 3 lengths"):
            self.broken(text)


if __name__ == "__main__":
    unittest.main()
