import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "template_check.py"
TEMPLATE = ROOT / "spec" / "template.toml"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import template_cells  # noqa: E402

CLOCKED_ITEMS = ["size", "rails VSS", "rails VDD", "nwell", "taps ptap", "taps ntap", "implant",
                 "clock CLKB", "clock CLK", "bands CLKB", "bands CLK", "signal A"]
UNCLOCKED_ITEMS = ["size", "rails VSS", "rails VDD", "nwell", "taps ptap", "taps ntap", "implant",
                   "clock", "bands CLKB", "bands CLK", "signal A", "signal Y"]

# variant: failing items, a phrase of the failure
FAILING = {
    "track_off_y": ({"clock CLK", "bands CLK"}, "y 2845..3045"),
    "track_narrow": ({"clock CLK"}, "y 2840..3035"),
    "track_end_past_inset": ({"clock CLK", "bands CLK"}, "x 115..1800"),
    "lef_track_off": ({"clock CLK"}, "LEF pin CLK Metal2 is x 120..1795"),
    "clk_only": ({"clock CLKB"}, "LEF has no pin CLKB"),
    "clkb_only": ({"clock CLK"}, "LEF has no pin CLK"),
    "clock_pin_strap": ({"clock CLKB"}, "LEF pin CLKB has Metal1 shapes"),
    "stray_in_band_gds": ({"bands CLKB"}, "GDS Metal2 at x 1440..1800 y 1145..1150"),
    "stray_in_band_obs": ({"bands CLKB"}, "LEF OBS Metal2 at x 1440..1800 y 1145..1150"),
    "stray_in_band_pin": ({"bands CLK"}, "LEF pin A Metal2 at x 1440..1800 y 2630..2635"),
    "unclocked_stray_in_band": ({"bands CLKB"}, "y 1145..1150"),
    "unclocked_track": ({"bands CLKB", "bands CLK"}, "x 120..1800 y 740..940"),
    "pin_off_grid": ({"signal A"}, "x 965..1200 y 1180..1340 nm"),
    "pin_at_cell_edge": ({"signal A"}, "x 0..240 y 1180..1340 nm"),
    "pin_at_right_edge": ({"signal A"}, "x 1680..1920 y 1180..1340 nm"),
    "pin_in_lower_band": ({"signal A"}, "covers no grid crossing"),
    "pin_in_upper_band": ({"signal A"}, "covers no grid crossing"),
    "pin_label_elsewhere": ({"signal A"}, "no Metal1 pin shape labelled A over (960, 1260)"),
    "nwell_short": ({"nwell"}, "x -240..2155"),
    "psd_short": ({"implant"}, "x 1985..1990"),
    "ptap_short": ({"taps ptap"}, "x 1915..1920 y -150..150"),
    "ntap_short": ({"taps ntap"}, "x 1915..1920 y 3630..3930"),
    "width_off_site": ({"size"}, "width 1925 nm is not a multiple"),
    "name_mismatch": ({"size"}, "no top cell other_cell"),
    "rail_narrow": ({"rails VDD"}, "y 3995..4000"),
    "access_metal1_past": ({"signal A"}, "(960, 1260): the Via1 Metal1 pad is within spacing of other Metal1"),
    "access_metal2_past": ({"signal A"}, "(960, 1260): no Metal2 piece of the minimum area clears"),
    "access_metal3_past": ({"signal A"}, "(960, 1260): the Via2 Metal3 pad is within spacing of the cell's Metal3"),
}
# a shape exactly its spacing from the via stack leaves the pin usable
INSIDE = ["access_metal1_inside", "access_metal2_inside", "access_metal3_inside"]
BROKEN = {
    "garbled_gds": "cannot read",
    "truncated_gds": "cannot read",
    "garbled_lef": "is not a number",
    "truncated_lef": "ends inside",
}


TECH = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"


def run_check(template, gds, lef, tech=TECH):
    result = subprocess.run([sys.executable, str(CHECK), str(template), str(gds), str(lef), str(tech)],
                            capture_output=True, text=True, cwd=ROOT)
    lines = result.stdout.splitlines()
    passed = {re.match(r"pass (.*?)(:|$)", line).group(1) for line in lines if line.startswith("pass ")}
    failed = {line[5:].split(":")[0] for line in lines if line.startswith("FAIL ")}
    return result, passed, failed


class TemplateCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = Path(cls.scratch.name)
        cls.cells = {variant: template_cells.build(cls.folder, variant)
                     for variant in template_cells.VARIANTS}

        # same template with the two tracks listed in the other order
        text = TEMPLATE.read_text()
        head, *tracks = text.split("[[clock.track]]")
        cls.reversed_template = cls.folder / "reversed.toml"
        cls.reversed_template.write_text(head + "".join(
            "[[clock.track]]" + track.rstrip("\n") + "\n\n" for track in reversed(tracks)))

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def check(self, variant, template=TEMPLATE):
        return run_check(template, *self.cells[variant])

    def broken_template(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return run_check(path, *self.cells["clocked"])

    def assert_input_error(self, result, phrase):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(phrase, result.stderr)
        self.assertNotIn("pass", result.stdout)

    # clean cells

    def test_clean_cells_pass(self):
        cases = [("clocked", CLOCKED_ITEMS), ("clocked_rects_reversed", CLOCKED_ITEMS),
                 ("coarse_dbu", CLOCKED_ITEMS), ("unclocked", UNCLOCKED_ITEMS)]
        cases += [(variant, CLOCKED_ITEMS) for variant in INSIDE]
        for variant, items in cases:
            with self.subTest(variant=variant):
                result, passed, failed = self.check(variant)
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertEqual(failed, set())
                self.assertEqual(passed, set(items))

    def test_reversed_track_order(self):
        result, passed, failed = self.check("clocked", self.reversed_template)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(passed, set(CLOCKED_ITEMS))
        for variant in ("pin_in_lower_band", "pin_in_upper_band", "stray_in_band_gds", "stray_in_band_pin"):
            with self.subTest(variant=variant):
                expected, phrase = FAILING[variant]
                result, passed, failed = self.check(variant, self.reversed_template)
                self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
                self.assertEqual(failed, expected)
                self.assertIn(phrase, result.stdout)

    # one limit each

    def test_variants_fail_for_their_own_item(self):
        for variant, (expected, phrase) in FAILING.items():
            with self.subTest(variant=variant):
                result, passed, failed = self.check(variant)
                self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
                self.assertEqual(failed, expected, result.stdout)
                self.assertIn(phrase, result.stdout)

    def test_every_variant_is_exercised(self):
        covered = set(FAILING) | set(BROKEN) | set(INSIDE)
        covered |= {"clocked", "clocked_rects_reversed", "coarse_dbu", "unclocked"}
        self.assertEqual(covered, set(template_cells.VARIANTS))

    def test_cell_without_signal_pin(self):
        gds, lef = self.cells["clocked"]
        text = lef.read_text()
        start, end = text.index("  PIN A\n"), text.index("  END A\n") + len("  END A\n")
        bare = self.folder / "bare.lef"
        bare.write_text(text[:start] + text[end:])
        result, passed, failed = run_check(TEMPLATE, gds, bare)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(failed, {"signal"})
        self.assertIn("LEF has no signal pin", result.stdout)

    # broken inputs

    def test_broken_cell_files(self):
        for variant, phrase in BROKEN.items():
            with self.subTest(variant=variant):
                result, _, _ = self.check(variant)
                self.assert_input_error(result, phrase)

    def test_missing_files(self):
        gds, lef = self.cells["clocked"]
        missing = self.folder / "absent"
        for arguments in ((missing, gds, lef, TECH), (TEMPLATE, missing, lef, TECH),
                          (TEMPLATE, gds, missing, TECH), (TEMPLATE, gds, lef, missing)):
            with self.subTest(arguments=[path.name for path in arguments]):
                result, _, _ = run_check(*arguments)
                self.assert_input_error(result, "cannot read")

    def test_garbled_technology(self):
        gds, lef = self.cells["clocked"]
        tech = self.folder / "tech.lef"
        tech.write_text(TECH.read_text().replace("AREA      0.144", "AREA      0.1x4", 1))
        result, _, _ = run_check(TEMPLATE, gds, lef, tech)
        self.assert_input_error(result, "is not a number")

    def test_wrong_argument_count(self):
        result = subprocess.run([sys.executable, str(CHECK), str(TEMPLATE), "a.gds", "a.lef"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage", result.stderr)

    def test_lef_is_not_gds(self):
        _, lef = self.cells["clocked"]
        result, _, _ = run_check(TEMPLATE, lef, lef)
        self.assert_input_error(result, "is not a GDS stream")

    def test_unsupported_lef_geometry(self):
        gds, lef = self.cells["clocked"]
        polygon = self.folder / "polygon.lef"
        polygon.write_text(lef.read_text().replace(
            "  OBS\n", "  OBS\n      LAYER Metal2 ;\n        POLYGON 0 0 1 0 1 1 ;\n", 1))
        result, _, _ = run_check(TEMPLATE, gds, polygon)
        self.assert_input_error(result, "cannot parse")

    def test_template_missing_key(self):
        text = TEMPLATE.read_text()
        for key, pattern in (("clock.clearance", r"\nclearance = .*"), ("row.height", r"\nheight = .*"),
                             ("layers.metal2_pin", r"\nmetal2_pin = .*")):
            with self.subTest(key=key):
                result, _, _ = self.broken_template("missing.toml", re.sub(pattern, "", text, count=1))
                self.assert_input_error(result, f"template has no key {key}")

    def test_template_garbled(self):
        result, _, _ = self.broken_template("garbled.toml", TEMPLATE.read_text() + "\n[rails\n")
        self.assert_input_error(result, "not valid TOML")
        text = TEMPLATE.read_text().replace("width = 0.20", 'width = "wide"')
        result, _, _ = self.broken_template("typed.toml", text)
        self.assert_input_error(result, "clock.width is not a number")


if __name__ == "__main__":
    unittest.main()
