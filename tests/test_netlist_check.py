import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "block" / "netlist_check.py"
CASES = ROOT / "tests" / "cases" / "block"
SOURCE = CASES / "source.v"
FINAL = (CASES / "final.v").read_text()

STAGE_2 = """ pcd_buf stage_2 (.A(d),
    .A_N(d_n),
    .CLK(clk),
    .CLKB(clkb),
    .Y(y),
    .Y_N(y_n));
"""
BUFFER = """ sg13g2_buf_1 rebuffer_1 (.A(clkb),
    .X(clkb_1));
"""

# variant: text of the final netlist, phrase of the failure
FAILING = {
    "buffer_on_clkb": (FINAL.replace(STAGE_2, BUFFER + STAGE_2.replace(".CLKB(clkb)", ".CLKB(clkb_1)")),
                       "instance rebuffer_1 (sg13g2_buf_1) is not in the source netlist"),
    "clkb_into_buffer_pin": (FINAL.replace(STAGE_2, BUFFER + STAGE_2), "clkb reaches pin A of rebuffer_1"),
    "missing_instance": (FINAL.replace(STAGE_2, ""), "instance stage_2 (pcd_buf) is missing"),
    "extra_kit_cell": (FINAL.replace(" sg13g2_fill_1 FILLER_0_1 ();", " sg13g2_decap_4 FILLER_0_1 ();"),
                       "instance FILLER_0_1 (sg13g2_decap_4) is not in the source netlist"),
    "master_swapped": (FINAL.replace("sg13g2_buf_1 static_1", "sg13g2_buf_2 static_1"),
                       "instance static_1 is sg13g2_buf_2, expected sg13g2_buf_1"),
    "clk_on_clkb_pin": (FINAL.replace(STAGE_2, STAGE_2.replace(".CLKB(clkb)", ".CLKB(clk)")),
                        "clk reaches pin CLKB of stage_2"),
    "clkb_pin_on_data": (FINAL.replace(STAGE_2, STAGE_2.replace(".CLKB(clkb)", ".CLKB(d)")),
                         "pin CLKB of stage_2 (pcd_buf) is on d"),
    "assign_clk": (FINAL.replace(" wire d;\n", " wire d;\n assign t = clk;\n"),
                   "assign t = clk joins a power clock"),
    "port_dropped": (FINAL.replace("    s,\n", "").replace(" input s;\n", ""), "ports differ: ['s']"),
    "module_renamed": (FINAL.replace("module probe", "module other"), "module is other, expected probe"),
}
BROKEN = {
    "garbled": (FINAL.replace(".A(s),", ".A(s) +"), "not by name"),
    "truncated": (FINAL[: len(FINAL) // 2], "expected one module"),
    "two_modules": (FINAL + FINAL, "expected one module, found 2"),
    "duplicate_instance": (FINAL.replace(" sg13g2_fill_2 FILLER_0_0 ();", STAGE_2), "stage_2 appears twice"),
    "unparsed_statement": (FINAL.replace(" wire d;\n", " always @(clk) d = 1;\n"), "cannot parse"),
}


class NetlistCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = Path(cls.scratch.name)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def run_check(self, source, final_text=None, final_path=None):
        if final_path is None:
            final_path = self.folder / "final.v"
            final_path.write_text(final_text)
        return subprocess.run([sys.executable, str(CHECK), str(source), str(final_path)],
                              capture_output=True, text=True)

    def test_clean_final_passes(self):
        result = self.run_check(SOURCE, FINAL)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("3 instances as in", result.stdout)
        self.assertIn("2 fill cells", result.stdout)

    def test_source_against_itself(self):
        result = self.run_check(SOURCE, final_path=SOURCE)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_variants_fail(self):
        for variant, (text, phrase) in FAILING.items():
            with self.subTest(variant=variant):
                self.assertNotEqual(text, FINAL)
                result = self.run_check(SOURCE, text)
                self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
                self.assertIn(phrase, result.stdout)

    def test_broken_inputs_fail(self):
        for variant, (text, phrase) in BROKEN.items():
            with self.subTest(variant=variant):
                self.assertNotEqual(text, FINAL)
                result = self.run_check(SOURCE, text)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
                self.assertIn(phrase, result.stderr)
                self.assertNotIn("pass", result.stdout)

    def test_missing_files(self):
        missing = self.folder / "absent.v"
        for arguments in ((missing, SOURCE), (SOURCE, missing)):
            with self.subTest(arguments=[path.name for path in arguments]):
                result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)],
                                        capture_output=True, text=True)
                self.assertEqual(result.returncode, 2)
                self.assertIn("cannot read", result.stderr)

    def test_wrong_argument_count(self):
        result = subprocess.run([sys.executable, str(CHECK), str(SOURCE)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
