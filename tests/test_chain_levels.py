import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import chain_pcd  # noqa: E402

VDD = 1.2
BITS = [0, 0, 1, 1, 0, 1, 0, 1]
SETTLE = 2
POINTS = 400


def chain_vectors(zero=None, one=None, bits=BITS, vdd=VDD):
    """Synthetic chain waveforms at 1 Hz.

    zero[stage][cycle] and one[stage][cycle] are the peaks of the 0 and 1 rails
    of each stage (stage 1 first) in each measured cycle.
    """
    stages = chain_pcd.STAGES
    zero = zero or [[0.1] * len(bits) for _ in range(stages)]
    one = one or [[vdd] * len(bits) for _ in range(stages)]

    total = SETTLE + len(bits)
    time = numpy.linspace(0, total, total * POINTS + 1)
    clk = vdd / 2 * (1 - numpy.cos(2 * numpy.pi * time))
    cycle = time - SETTLE
    number = numpy.clip(numpy.floor(cycle).astype(int), 0, len(bits) - 1)
    data = numpy.where(cycle < 0, 0.0, numpy.array(bits, dtype=float)[number])

    vectors = {"time": time, "v(vdd)": numpy.full_like(time, vdd), "v(clk)": clk,
               "v(cycle)": cycle, "v(d)": data,
               "v(a1)": data * clk, "v(an1)": (1 - data) * clk}
    for stage in range(1, stages + 1):
        high = numpy.array(one[stage - 1])[number] * clk / vdd
        low = numpy.array(zero[stage - 1])[number] * clk / vdd
        low = numpy.where(cycle < 0, 0.0, low)
        high = numpy.where(cycle < 0, 0.0, high)
        vectors[f"v(a{stage + 1})"] = numpy.where(data > 0.5, high, low)
        vectors[f"v(an{stage + 1})"] = numpy.where(data > 0.5, low, high)
    return vectors


def write_raw(path, vectors, points=None, ascii_format=False):
    names = list(vectors)
    table = numpy.column_stack([vectors[name] for name in names])
    lines = ["Title: chain test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    with open(path, "wb") as handle:
        if ascii_format:
            handle.write(("\n".join(lines) + "\nValues:\n 0\t0.0\n").encode())
        else:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())


def uniform(value):
    return [[value] * len(BITS) for _ in range(chain_pcd.STAGES)]


class DepthRule(unittest.TestCase):
    def levels(self, vectors):
        levels, vdd = chain_pcd.stage_levels(vectors)
        return levels, vdd, chain_pcd.failing_depth(levels, vdd)

    def test_high0_just_inside_limit(self):
        zero = uniform(0.2)
        zero[2] = [VDD / 2 - 0.001] * len(BITS)
        _, _, depth = self.levels(chain_vectors(zero=zero))
        self.assertEqual(depth, 9)

    def test_high0_just_past_limit(self):
        zero = uniform(0.2)
        zero[2] = [VDD / 2 + 0.001] * len(BITS)
        levels, _, depth = self.levels(chain_vectors(zero=zero))
        self.assertEqual(depth, 3)
        self.assertAlmostEqual(levels[2]["high0"], VDD / 2 + 0.001, places=6)

    def test_low1_just_inside_limit(self):
        one = uniform(VDD)
        one[4] = [VDD / 2 + 0.001] * len(BITS)
        _, _, depth = self.levels(chain_vectors(one=one))
        self.assertEqual(depth, 9)

    def test_low1_just_past_limit(self):
        one = uniform(VDD)
        one[4] = [VDD / 2 - 0.001] * len(BITS)
        _, _, depth = self.levels(chain_vectors(one=one))
        self.assertEqual(depth, 5)

    def test_first_failing_stage_wins(self):
        zero = uniform(0.2)
        zero[5] = [0.7] * len(BITS)
        one = uniform(VDD)
        one[3] = [0.5] * len(BITS)
        _, _, depth = self.levels(chain_vectors(zero=zero, one=one))
        self.assertEqual(depth, 4)

    def test_levels_exactly_at_limit(self):
        good = {"high0": 0.3, "peak0": 0.3, "low1": 1.0}
        self.assertEqual(chain_pcd.failing_depth([good, {"high0": 0.45, "peak0": 0.45, "low1": 1.0}], 0.9), 2)
        self.assertEqual(chain_pcd.failing_depth([good, {"high0": 0.3, "peak0": 0.3, "low1": 0.45}], 0.9), 2)

    def test_peak0_depth(self):
        levels = [{"high0": 0.3, "peak0": 0.7, "low1": 1.2}]
        self.assertEqual(chain_pcd.failing_depth(levels, VDD), 2)
        self.assertEqual(chain_pcd.failing_depth(levels, VDD, "peak0"), 1)


class Extremes(unittest.TestCase):
    def test_greatest_zero_in_both_orders(self):
        for first, second in ((0.30, 0.35), (0.35, 0.30)):
            zero = uniform(0.1)
            zero[0][1] = first
            zero[0][6] = second
            levels, _ = chain_pcd.stage_levels(chain_vectors(zero=zero))
            self.assertAlmostEqual(levels[0]["high0"], 0.35, places=6)

    def test_greatest_zero_on_either_rail(self):
        # cycle 1 has d = 0 (0 rail is a), cycle 2 has d = 1 (0 rail is an)
        for first, second in ((0.30, 0.35), (0.35, 0.30)):
            zero = uniform(0.1)
            zero[3][1] = first
            zero[3][2] = second
            levels, _ = chain_pcd.stage_levels(chain_vectors(zero=zero))
            self.assertAlmostEqual(levels[3]["high0"], 0.35, places=6)

    def test_least_one_in_both_orders(self):
        for first, second in ((1.10, 1.15), (1.15, 1.10)):
            one = uniform(VDD)
            one[7][2] = first
            one[7][4] = second
            levels, _ = chain_pcd.stage_levels(chain_vectors(one=one))
            self.assertAlmostEqual(levels[7]["low1"], 1.10, places=6)

    def test_peak0_sees_base_phase(self):
        vectors = chain_vectors()
        base = (vectors["v(cycle)"] > 3.05) & (vectors["v(cycle)"] < 3.1)
        vectors["v(an3)"] = numpy.where(base, 0.5, vectors["v(an3)"])
        levels, _ = chain_pcd.stage_levels(vectors)
        self.assertAlmostEqual(levels[1]["peak0"], 0.5, places=6)
        self.assertAlmostEqual(levels[1]["high0"], 0.1, places=6)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, chain_pcd.RAW_NAME)

    def tearDown(self):
        self.folder.cleanup()

    def run_main(self, arguments):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = chain_pcd.main(arguments)
        return status, output.getvalue(), errors.getvalue()

    def assert_fails(self, pattern):
        status, output, errors = self.run_main([self.path])
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")
        self.assertRegex(errors, pattern)

    def test_good_file(self):
        write_raw(self.path, chain_vectors())
        status, output, _ = self.run_main([self.path])
        self.assertEqual(status, 0)
        lines = output.splitlines()
        self.assertEqual(len(lines), 3 * chain_pcd.STAGES + 1)
        self.assertIn("high0_1 = 0.1000", lines)
        self.assertIn("low1_8 = 1.2000", lines)
        self.assertEqual(lines[-1], "depth = 9")

    def test_signoff_folder(self):
        write_raw(self.path, chain_vectors())
        previous = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.folder.name
        try:
            status, _, _ = self.run_main([])
        finally:
            if previous is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = previous
        self.assertEqual(status, 0)

    def test_missing_file(self):
        self.assert_fails("cannot read raw file")

    def test_no_file_and_no_folder(self):
        previous = os.environ.pop("SIGNOFF_DIR", None)
        try:
            status, _, errors = self.run_main([])
        finally:
            if previous is not None:
                os.environ["SIGNOFF_DIR"] = previous
        self.assertNotEqual(status, 0)
        self.assertIn("SIGNOFF_DIR is not set", errors)

    def test_truncated_data(self):
        vectors = chain_vectors()
        write_raw(self.path, vectors)
        size = os.path.getsize(self.path)
        with open(self.path, "r+b") as handle:
            handle.truncate(size - 8)
        self.assert_fails("data bytes")

    def test_point_count_mismatch(self):
        vectors = chain_vectors()
        write_raw(self.path, vectors, points=len(vectors["time"]) + 1)
        self.assert_fails("data bytes")

    def test_text_garbage(self):
        with open(self.path, "w") as handle:
            handle.write("Error: no such vector\n")
        self.assert_fails("not an ngspice binary raw file")

    def test_ascii_raw(self):
        write_raw(self.path, chain_vectors(), ascii_format=True)
        self.assert_fails("ASCII")

    def test_garbled_variable_list(self):
        write_raw(self.path, chain_vectors())
        with open(self.path, "rb") as handle:
            data = handle.read()
        with open(self.path, "wb") as handle:
            handle.write(data.replace(b"\t3\tv(cycle)", b"\tx\tv(cycle)", 1))
        self.assert_fails("garbled variable list")

    def test_missing_vector(self):
        vectors = chain_vectors()
        del vectors["v(an5)"]
        write_raw(self.path, vectors)
        self.assert_fails(r"v\(an5\) is missing")

    def test_not_finite(self):
        vectors = chain_vectors()
        vectors["v(a4)"] = vectors["v(a4)"].copy()
        vectors["v(a4)"][500] = numpy.nan
        write_raw(self.path, vectors)
        self.assert_fails("not finite")

    def test_supply_not_constant(self):
        vectors = chain_vectors()
        vectors["v(vdd)"] = vectors["v(vdd)"] + numpy.linspace(0, 0.01, len(vectors["time"]))
        write_raw(self.path, vectors)
        self.assert_fails("constant positive supply")

    def test_data_not_steady(self):
        vectors = chain_vectors()
        vectors["v(d)"] = numpy.where(vectors["v(cycle)"] > 4.5, 0.5, vectors["v(d)"])
        write_raw(self.path, vectors)
        self.assert_fails("steady 0 or 1")

    def test_pattern_lacks_transition(self):
        write_raw(self.path, chain_vectors(bits=[0, 1, 0, 1, 0, 1, 0, 1]))
        self.assert_fails("lacks the transitions 00, 11")

    def test_incomplete_last_cycle(self):
        vectors = chain_vectors()
        keep = vectors["v(cycle)"] < 7.6
        write_raw(self.path, {name: values[keep] for name, values in vectors.items()})
        self.assert_fails("cycle 7 is incomplete")

    def test_no_measured_cycle(self):
        vectors = chain_vectors()
        keep = vectors["v(cycle)"] < 0
        write_raw(self.path, {name: values[keep] for name, values in vectors.items()})
        self.assert_fails("no complete measured cycle")


if __name__ == "__main__":
    unittest.main()


sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import chain_study  # noqa: E402

EXTRACTED = """* pcd_buf, extracted
.subckt pcd_buf A A_N CLK CLKB Y Y_N VDD VSS
X0 Y Y_N CLK VDD sg13_lv_pmos w=0.5u l=0.13u
Cw0 A A_N 1e-17
.ends
"""


class StudyCell(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.spice")
            with open(path, "w") as handle:
                handle.write(text)
            return chain_study.read_cell(path)

    def test_extracted_subcircuit(self):
        cell = self.read("* other\n.subckt inv A Y\n.ends\n" + EXTRACTED)
        self.assertTrue(cell.startswith(".subckt pcd_buf A A_N"))
        self.assertTrue(cell.endswith(".ends"))
        self.assertIn("Cw0", cell)

    def test_missing_file(self):
        with self.assertRaisesRegex(chain_study.StudyError, "no netlist"):
            chain_study.read_cell("tests/cases/no_such_netlist.spice")

    def test_no_subcircuit(self):
        with self.assertRaisesRegex(chain_study.StudyError, "holds no"):
            self.read("* nothing here\nR1 a b 1k\n")

    def test_unterminated_subcircuit(self):
        with self.assertRaisesRegex(chain_study.StudyError, "holds no"):
            self.read(EXTRACTED.replace(".ends", ""))

    def test_ports_out_of_order(self):
        with self.assertRaisesRegex(chain_study.StudyError, "has ports"):
            self.read(EXTRACTED.replace("A A_N CLK", "A_N A CLK"))
