import io
import os
import re
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_pcd  # noqa: E402
import chain_study  # noqa: E402
import test_netlist  # noqa: E402

VDD = 1.2
BITS = [0, 0, 1, 1, 0, 1, 0, 1]
SETTLE = 2
POINTS = 400
STAGES = 8


def chain_vectors(zero=None, one=None, bits=BITS, vdd=VDD, stages=STAGES):
    """Synthetic chain waveforms at 1 Hz.

    zero[stage][cycle] and one[stage][cycle] are the peaks of the 0 and 1 rails
    of each stage (stage 1 first) in each measured cycle.
    """
    zero = zero or [[0.1] * len(bits) for _ in range(stages)]
    one = one or [[vdd] * len(bits) for _ in range(stages)]

    total = SETTLE + len(bits)
    time = numpy.linspace(0, total, total * POINTS + 1)
    clk = vdd / 2 * (1 - numpy.cos(2 * numpy.pi * time))
    cycle = time - SETTLE
    number = numpy.clip(numpy.floor(cycle).astype(int), 0, len(bits) - 1)
    data = numpy.where(cycle < 0, 0.0, numpy.array(bits, dtype=float)[number])

    vectors = {"time": time, "v(vdd)": numpy.full_like(time, vdd), "v(clk)": clk,
               "v(clkb)": vdd - clk, "i(bclk)": numpy.zeros_like(time),
               "i(bclkb)": numpy.zeros_like(time), "v(cycle)": cycle, "v(d)": data,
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
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if ascii_format:
            handle.write(("\n".join(lines) + "\nValues:\n 0\t0.0\n").encode())
        else:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())


def uniform(value, stages=STAGES):
    return [[value] * len(BITS) for _ in range(stages)]


def result(high0, low1=1.2, vdd=1.2):
    """A study result whose stages hold the given high0 values."""
    levels = [{"high0": value, "peak0": value, "low1": low1, "zero": [value]} for value in high0]
    return {"levels": levels, "vdd": vdd, "energy": 1e-15}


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

    def test_three_stages_just_inside_and_past(self):
        for value, depth in ((VDD / 2 - 0.001, 4), (VDD / 2 + 0.001, 3)):
            zero = uniform(0.2, stages=3)
            zero[2] = [value] * len(BITS)
            _, _, found = self.levels(chain_vectors(zero=zero, stages=3))
            self.assertEqual(found, depth)


class StageCount(unittest.TestCase):
    def test_eight_and_three_stages(self):
        for stages in (8, 3):
            vectors = chain_vectors(stages=stages)
            self.assertEqual(chain_pcd.stage_count(vectors), stages)
            levels, _ = chain_pcd.stage_levels(vectors)
            self.assertEqual(len(levels), stages)

    def test_told_fewer_stages(self):
        levels, _ = chain_pcd.stage_levels(chain_vectors(), 3)
        self.assertEqual(len(levels), 3)

    def test_told_more_stages_than_held(self):
        with self.assertRaisesRegex(chain_pcd.LevelError, r"v\(a5\) is missing"):
            chain_pcd.stage_levels(chain_vectors(stages=3), 8)

    def test_told_no_stage(self):
        with self.assertRaisesRegex(chain_pcd.LevelError, "at least one"):
            chain_pcd.stage_levels(chain_vectors(), 0)

    def test_one_rail_only(self):
        vectors = chain_vectors()
        del vectors["v(an9)"]
        with self.assertRaisesRegex(chain_pcd.LevelError, r"one rail only of stage outputs \[9\]"):
            chain_pcd.stage_count(vectors)

    def test_gap_in_stages(self):
        vectors = chain_vectors()
        del vectors["v(a4)"], vectors["v(an4)"]
        with self.assertRaisesRegex(chain_pcd.LevelError, r"lacks the stage outputs \[4\]"):
            chain_pcd.stage_count(vectors)

    def test_no_stage_output(self):
        vectors = {name: values for name, values in chain_vectors().items()
                   if not re.fullmatch(r"v\(an?([2-9])\)", name)}
        with self.assertRaisesRegex(chain_pcd.LevelError, "no stage output"):
            chain_pcd.stage_count(vectors)


class Extremes(unittest.TestCase):
    def test_greatest_zero_in_both_orders(self):
        for first, second in ((0.30, 0.35), (0.35, 0.30)):
            zero = uniform(0.1)
            zero[0][1] = first
            zero[0][6] = second
            levels, _ = chain_pcd.stage_levels(chain_vectors(zero=zero))
            self.assertAlmostEqual(levels[0]["high0"], 0.35, places=6)
            self.assertAlmostEqual(levels[0]["zero"][1], first, places=6)
            self.assertAlmostEqual(levels[0]["zero"][6], second, places=6)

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


class ReturnToZero(unittest.TestCase):
    def with_clock(self, vectors, start, stop, clock):
        vectors = dict(vectors)
        inside = (vectors["v(cycle)"] >= start) & (vectors["v(cycle)"] < stop)
        vectors["v(clk)"] = numpy.where(inside, clock(vectors["v(clk)"]), vectors["v(clk)"])
        return vectors

    def test_levels_at_the_crossing(self):
        levels, _ = chain_pcd.stage_levels(chain_vectors())
        for level in levels:
            self.assertAlmostEqual(level["return1"], VDD / 4, places=6)
            self.assertAlmostEqual(level["return0"], 0.1 / 4, places=6)

    def test_crossing_is_interpolated(self):
        # a ramp read at the crossing gives its time, 5/6 into the last cycle
        vectors = chain_vectors()
        vectors["v(a3)"] = vectors["time"].copy()
        levels, _ = chain_pcd.stage_levels(vectors)
        self.assertAlmostEqual(levels[1]["back1"][-1], SETTLE + 7 + 5 / 6, delta=1e-5)

    def test_greatest_one_in_both_orders(self):
        # cycle 1 has d = 0 (1 rail is an), cycle 2 has d = 1 (1 rail is a)
        for first, second in ((1.0, 1.1), (1.1, 1.0)):
            one = uniform(0.9)
            one[2][1] = first
            one[2][2] = second
            levels, _ = chain_pcd.stage_levels(chain_vectors(one=one))
            self.assertAlmostEqual(levels[2]["return1"], 1.1 / 4, places=6)
            self.assertAlmostEqual(levels[2]["back1"][1], first / 4, places=6)

    def test_greatest_zero_in_both_orders(self):
        for first, second in ((0.30, 0.35), (0.35, 0.30)):
            zero = uniform(0.1)
            zero[6][4] = first
            zero[6][7] = second
            levels, _ = chain_pcd.stage_levels(chain_vectors(zero=zero))
            self.assertAlmostEqual(levels[6]["return0"], 0.35 / 4, places=6)
            self.assertAlmostEqual(levels[6]["return1"], VDD / 4, places=6)

    def test_clock_just_below_a_quarter(self):
        vectors = self.with_clock(chain_vectors(), 3.5, 4.1,
                                  lambda clk: numpy.maximum(clk, VDD / 4 - 0.001))
        levels, _ = chain_pcd.stage_levels(vectors)
        self.assertEqual(len(levels), STAGES)

    def test_clock_just_above_a_quarter(self):
        vectors = self.with_clock(chain_vectors(), 3.5, 4.1,
                                  lambda clk: numpy.maximum(clk, VDD / 4 + 0.001))
        with self.assertRaisesRegex(chain_pcd.LevelError, "does not fall through vdd/4 in cycle 3"):
            chain_pcd.stage_levels(vectors)

    def test_clock_falls_twice(self):
        vectors = self.with_clock(chain_vectors(), 4.88, 4.9, lambda clk: numpy.full_like(clk, VDD / 3))
        with self.assertRaisesRegex(chain_pcd.LevelError, "more than once in cycle 4"):
            chain_pcd.stage_levels(vectors)

    def test_missing_clock(self):
        vectors = chain_vectors()
        cycles = chain_pcd.measured_cycles(vectors, VDD)
        del vectors["v(clk)"]
        with self.assertRaisesRegex(chain_pcd.LevelError, r"v\(clk\) is missing"):
            chain_pcd.clock_falls(vectors, cycles, VDD)


class Swing(unittest.TestCase):
    def levels(self, high0, low1):
        return [{"high0": zero, "low1": one} for zero, one in zip(high0, low1)]

    def test_greatest_zero_in_both_orders(self):
        for high0 in ([0.30, 0.47], [0.47, 0.30]):
            swing = chain_pcd.chain_swing(self.levels(high0, [1.2, 1.2]), VDD)
            self.assertEqual(swing["high0"], 0.47)

    def test_least_one_in_both_orders(self):
        for low1 in ([1.19, 1.17], [1.17, 1.19]):
            swing = chain_pcd.chain_swing(self.levels([0.3, 0.3], low1), VDD)
            self.assertEqual(swing["low1"], 1.17)
            self.assertAlmostEqual(swing["drop1"], 0.03, places=12)

    def test_one_above_the_supply(self):
        swing = chain_pcd.chain_swing(self.levels([0.3], [1.2001]), VDD)
        self.assertLess(swing["drop1"], 0)

    def test_no_stage(self):
        with self.assertRaisesRegex(chain_pcd.LevelError, "no stage levels"):
            chain_pcd.chain_swing([], VDD)

    def test_not_finite(self):
        for high0, low1 in (([0.3, numpy.nan], [1.2, 1.2]), ([numpy.nan, 0.3], [1.2, 1.2]),
                            ([0.3, 0.3], [1.2, numpy.inf])):
            with self.assertRaisesRegex(chain_pcd.LevelError, "not finite"):
                chain_pcd.chain_swing(self.levels(high0, low1), VDD)

    def test_printed_just_inside_and_past_a_limit(self):
        self.assertEqual(chain_pcd.volts(0.48 - 2e-6), "0.479998")
        self.assertEqual(chain_pcd.volts(0.48 + 2e-6), "0.480002")
        self.assertEqual(chain_pcd.volts(0.03 + 2e-6), "0.030002")

    def test_printed_zero_has_no_sign(self):
        self.assertEqual(chain_pcd.volts(-4e-7), "0.000000")
        self.assertEqual(chain_pcd.volts(-2e-6), "-0.000002")


class Energy(unittest.TestCase):
    def test_resistor_hand_check(self):
        # the mean of (vdd/2 (1 - cos))^2 is 3 vdd^2 / 8, and clkb has the same
        resistance = 1e6
        vectors = chain_vectors()
        vectors["i(bclk)"] = -vectors["v(clk)"] / resistance
        vectors["i(bclkb)"] = -vectors["v(clkb)"] / resistance
        expected = 2 * 3 * VDD ** 2 / 8 / resistance
        self.assertAlmostEqual(chain_pcd.clock_energy(vectors) / expected, 1, places=4)

    def test_capacitor_returns_its_energy(self):
        capacitance = 1e-12
        vectors = chain_vectors()
        slope = VDD / 2 * 2 * numpy.pi * numpy.sin(2 * numpy.pi * vectors["time"])
        vectors["i(bclk)"] = -capacitance * slope
        vectors["i(bclkb)"] = capacitance * slope
        self.assertLess(abs(chain_pcd.clock_energy(vectors)), 1e-4 * capacitance * VDD ** 2)

    def test_missing_current(self):
        vectors = chain_vectors()
        del vectors["i(bclkb)"]
        with self.assertRaisesRegex(chain_pcd.LevelError, r"i\(bclkb\) is missing"):
            chain_pcd.clock_energy(vectors)

    def test_time_not_increasing(self):
        vectors = chain_vectors()
        vectors["time"] = vectors["time"].copy()
        vectors["time"][100] = vectors["time"][99]
        with self.assertRaisesRegex(chain_pcd.LevelError, "not strictly increasing"):
            chain_pcd.clock_energy(vectors)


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

    def assert_fails(self, pattern, arguments=None):
        status, output, errors = self.run_main(arguments or [self.path])
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")
        self.assertRegex(errors, pattern)

    def test_good_file(self):
        write_raw(self.path, chain_vectors())
        status, output, _ = self.run_main([self.path])
        self.assertEqual(status, 0)
        lines = output.splitlines()
        self.assertEqual(len(lines), 6 * STAGES + 4)
        self.assertIn("high0_1 = 0.100000", lines)
        self.assertIn("low1_8 = 1.200000", lines)
        self.assertIn("drop1_8 = 0.000000", lines)
        self.assertIn("return1_8 = 0.300000", lines)
        self.assertIn("return0_8 = 0.025000", lines)
        self.assertEqual(lines[-1], "depth = 9")

    def test_swing_lines(self):
        zero = uniform(0.2)
        zero[4] = [0.2] * 7 + [0.45]
        one = uniform(VDD)
        one[6] = [VDD] * 3 + [1.17] + [VDD] * 4
        write_raw(self.path, chain_vectors(zero=zero, one=one))
        status, output, _ = self.run_main([self.path])
        self.assertEqual(status, 0)
        lines = output.splitlines()
        self.assertEqual(lines[-4:], ["high0 = 0.450000", "low1 = 1.170000", "drop1 = 0.030000",
                                      "depth = 9"])
        self.assertIn("drop1_7 = 0.030000", lines)
        self.assertIn("drop1_6 = 0.000000", lines)

    def test_three_stage_file(self):
        write_raw(self.path, chain_vectors(stages=3))
        status, output, _ = self.run_main([self.path])
        self.assertEqual(status, 0)
        lines = output.splitlines()
        self.assertEqual(len(lines), 6 * 3 + 4)
        self.assertEqual(lines[-1], "depth = 4")

    def test_told_stages(self):
        write_raw(self.path, chain_vectors())
        status, output, _ = self.run_main(["--stages", "3", self.path])
        self.assertEqual(status, 0)
        self.assertEqual(len(output.splitlines()), 6 * 3 + 4)

    def test_garbled_stage_option(self):
        write_raw(self.path, chain_vectors())
        for arguments in (["--stages", "0", self.path], ["--stages", "x", self.path],
                          ["--stages"], ["--depth", self.path], [self.path, self.path]):
            self.assert_fails("usage", arguments)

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
            handle.write(data.replace(b"\t3\tv(clkb)", b"\tx\tv(clkb)", 1))
        self.assert_fails("garbled variable list")

    def test_missing_vector(self):
        vectors = chain_vectors()
        del vectors["v(d)"]
        write_raw(self.path, vectors)
        self.assert_fails(r"v\(d\) is missing")

    def test_missing_rail(self):
        vectors = chain_vectors()
        del vectors["v(an5)"]
        write_raw(self.path, vectors)
        self.assert_fails(r"one rail only of stage outputs \[5\]")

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

    def test_clock_stays_up(self):
        vectors = chain_vectors()
        clk = vectors["v(clk)"]
        vectors["v(clk)"] = numpy.where((vectors["v(cycle)"] >= 5.5) & (vectors["v(cycle)"] < 6.1),
                                        numpy.maximum(clk, VDD / 4 + 0.001), clk)
        write_raw(self.path, vectors)
        self.assert_fails("does not fall through vdd/4 in cycle 5")

    def test_no_measured_cycle(self):
        vectors = chain_vectors()
        keep = vectors["v(cycle)"] < 0
        write_raw(self.path, {name: values[keep] for name, values in vectors.items()})
        self.assert_fails("no complete measured cycle")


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

    def devices(self, form):
        cell = chain_study.schematic_cell(form, chain_study.DRAWN)
        cards = [line.split() for line in cell.splitlines()[1:-1]]
        return {card[0].upper(): tuple(card[1:6]) for card in cards}

    def test_tgate_form_is_the_schematic(self):
        self.assertEqual(self.devices("tgate"), test_netlist.DEVICES)

    def test_fig6a_form(self):
        devices = self.devices("fig6a")
        self.assertEqual(devices["XMPY"][:2], ("Y", "Y_N"))
        self.assertEqual(devices["XMPYN"][:2], ("Y_N", "Y"))
        self.assertEqual({name: card for name, card in devices.items() if name not in ("XMPY", "XMPYN")},
                         {name: card for name, card in test_netlist.DEVICES.items()
                          if name not in ("XMPY", "XMPYN")})

    def test_width_limits(self):
        for group, cap in chain_study.LIMITS.items():
            sizes = dict(zip(chain_study.GROUPS, chain_study.DRAWN))
            sizes[group] = cap
            chain_study.check_sizes(tuple(sizes.values()))
            for width in (cap + 0.01, chain_study.MINIMUM_WIDTH - 0.01):
                sizes[group] = width
                with self.assertRaisesRegex(chain_study.StudyError, f"{group} = "):
                    chain_study.check_sizes(tuple(sizes.values()))

    def test_grid_within_limits(self):
        for sizes in chain_study.CANDIDATES:
            chain_study.check_sizes(sizes)
        self.assertEqual(len(chain_study.CANDIDATES), 108)

    def test_garbled_sizes(self):
        for text in ("1.2,0.5,0.95", "1.2,0.5,0.95,0.5,0.5", "1.2,0.5,x,0.5", ""):
            with self.assertRaises(chain_study.StudyError):
                chain_study.parse_sizes(text)

    def test_nominal_deck(self):
        bench = "title\n.param freq=50e6\n.control\nrun\n.endc\n.end\n"
        deck = chain_study.study_deck(bench, EXTRACTED, "fs_1p08V_125C", 5e6)
        lines = deck.splitlines()
        self.assertEqual(lines[0], "title")
        self.assertIn(".lib cornerMOSlv.lib mos_fs", lines)
        self.assertIn(".temp 125", lines)
        self.assertIn(".param vdd=1.08", lines)
        self.assertIn(".param freq=5e+06", lines)
        self.assertFalse(any("seed" in line for line in lines))
        self.assertEqual(lines[-3:], ["quit", ".endc", ".end"])

    def test_mismatch_deck(self):
        bench = "title\n.param freq=50e6\n.control\nrun\n.endc\n.end\n"
        deck = chain_study.study_deck(bench, EXTRACTED, "ss_1p08V_125C", 1e6, seed=7)
        lines = deck.splitlines()
        self.assertIn(".lib cornerMOSlv.lib mos_ss_mismatch", lines)
        self.assertIn(".option seed=7", lines)
        self.assertLess(lines.index(".option seed=7"), lines.index(".subckt pcd_buf A A_N CLK CLKB Y Y_N VDD VSS"))

    def test_bad_decks(self):
        bench = "title\n.param freq=50e6\n.control\nrun\n.endc\n.end\n"
        cases = [(bench.replace(".param freq=50e6\n", ""), "tt_1p20V_25C", None, "exactly one"),
                 (bench + ".param freq=5e6\n", "tt_1p20V_25C", None, "exactly one"),
                 (bench.replace(".endc\n", ""), "tt_1p20V_25C", None, "one .control block"),
                 (bench, "fs_1p20V_25C", 1, "not at fs_1p20V_25C"),
                 (bench, "tt_1p20V_25C", 0, "not a positive integer"),
                 (bench, "nocorner", None, "no corner")]
        for text, corner, seed, pattern in cases:
            with self.assertRaisesRegex(chain_study.StudyError, pattern):
                chain_study.study_deck(text, EXTRACTED, corner, 50e6, seed)

    def test_missing_kit(self):
        with self.assertRaisesRegex(chain_study.StudyError, "spiceinit is missing"):
            chain_study.kit_spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk"), "nokit")
        with self.assertRaisesRegex(chain_study.StudyError, "PDK_ROOT is not set"):
            chain_study.kit_spiceinit("")

    def test_wrong_parts(self):
        for arguments in (["--parts", "forms,nothing"], ["--cell", "x.spice", "--parts", "search"],
                          ["--cell", "x.spice", "--sizes", "1.2,0.5,0.95,0.5"],
                          ["--sizes", "1.3,0.5,0.95,0.5"]):
            with redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(chain_study.main(arguments), 2, arguments)
            self.assertIn("chain_study:", errors.getvalue())


class StudyWorst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        good = result([0.30, 0.35, 0.40, 0.45, 0.48, 0.50, 0.52, 0.53])
        bad = result([0.31, 0.34, 0.41, 0.44, 0.50, 0.55, 0.60, 0.62], low1=1.1)
        for pair in ((good, bad), (bad, good)):
            self.assertEqual(chain_study.worst(pair), (7, 0.45, 0.62, 1.1))

    def test_merit_in_both_orders(self):
        deep = [result([0.3] * 8)]
        lower = [result([0.2] * 3 + [0.7] + [0.2] * 4)]
        for candidates in ((deep, lower), (lower, deep)):
            self.assertIs(min(candidates, key=chain_study.merit), deep)

    def test_lost_just_inside_and_past(self):
        self.assertFalse(chain_study.lost(result([0.3, 0.4, 0.599])))
        self.assertTrue(chain_study.lost(result([0.3, 0.4, 0.601])))

    def test_samples_in_both_orders(self):
        kept = (1, result([0.30, 0.40, 0.50]))
        failed = (2, result([0.35, 0.38, 0.65], low1=1.0))
        for samples in ([kept, failed], [failed, kept]):
            summary = chain_study.sample_summary(samples)
            self.assertEqual(summary["lost"], 1)
            self.assertEqual(summary["high0"], [0.35, 0.40, 0.65])
            self.assertEqual(summary["low1"], [1.0, 1.0, 1.0])
            self.assertEqual(summary["seed"], 2)

    def conditions(self, high0, weak=None, weak_high0=None):
        group = [result([high0] * 8) for _ in chain_study.NOMINAL]
        if weak is not None:
            group[weak] = result(weak_high0)
        return group

    def test_screen_prefers_the_deeper_set_in_both_orders(self):
        shallow = self.conditions(0.3, weak=5, weak_high0=[0.3] * 5 + [0.7] * 3)
        deep = self.conditions(0.4)
        for order in (((1.2, 0.5, 0.65, 0.15), shallow, (1.0, 0.4, 0.5, 0.2), deep),
                      ((1.0, 0.4, 0.5, 0.2), deep, (1.2, 0.5, 0.65, 0.15), shallow)):
            chosen, rows = chain_study.choose([order[0], order[2]], [order[1], order[3]])
            self.assertEqual(chosen, (1.0, 0.4, 0.5, 0.2))
        shallow_rows = [row for row in rows if row[1] == (1.2, 0.5, 0.65, 0.15)]
        self.assertEqual(shallow_rows[0][2], 6)
        self.assertEqual(shallow_rows[0][4], " ".join(chain_study.NOMINAL[5]))

    def test_screen_tie_goes_to_the_better_rank(self):
        for first, second in (((1.2, 0.5, 0.65, 0.15), (1.0, 0.4, 0.5, 0.2)),
                              ((1.0, 0.4, 0.5, 0.2), (1.2, 0.5, 0.65, 0.15))):
            chosen, _ = chain_study.choose([first, second], [self.conditions(0.45), self.conditions(0.3)])
            self.assertEqual(chosen, first)

    def test_screen_of_nothing_fails(self):
        with self.assertRaisesRegex(chain_study.StudyError, "no size set"):
            chain_study.choose([], [])


class Folders(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.addCleanup(self.scratch.cleanup)
        self.previous = chain_study.STUDY
        chain_study.STUDY = self.scratch.name
        self.addCleanup(setattr, chain_study, "STUDY", self.previous)

    def test_second_study_of_a_kind_refused(self):
        first = chain_study.hold_folders("cell_")
        self.addCleanup(first.close)
        with self.assertRaisesRegex(chain_study.StudyError, "another study"):
            chain_study.hold_folders("cell_")
        other = chain_study.hold_folders("")
        other.close()

    def test_folders_free_again_after_close(self):
        chain_study.hold_folders("").close()
        chain_study.hold_folders("").close()


class Bench(unittest.TestCase):
    """Runs the real benches with ngspice and the kit; a missing tool or kit fails."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.spiceinit = chain_study.kit_spiceinit(root)
        self.environment = dict(os.environ, PDK_ROOT=root, PDK=chain_study.KIT, OMP_NUM_THREADS="1")
        with open(os.path.join(self.folder.name, ".spiceinit"), "w") as target, \
                open(self.spiceinit) as source:
            target.write(source.read())

    def run_bench(self, bench, corner, frequency, seed=None):
        with open(os.path.join(ROOT, chain_study.BENCHES[bench])) as handle:
            text = handle.read()
        cell = chain_study.schematic_cell("tgate", chain_study.DRAWN)
        deck = chain_study.study_deck(text, cell, corner, frequency, seed)
        log = chain_study.run_ngspice(self.folder.name, deck, self.environment)
        vectors = chain_pcd.read_raw(os.path.join(self.folder.name, chain_pcd.RAW_NAME))
        return log, vectors

    def test_measure_agrees(self):
        log, vectors = self.run_bench("nominal", "tt_1p20V_25C", 50e6)
        found = re.findall(r"(?m)^high0_1_cycle2\s*=\s*(\S+)", log)
        self.assertEqual(len(found), 1, "not one high0_1_cycle2 measure in the ngspice log")
        levels, _ = chain_pcd.stage_levels(vectors)
        self.assertEqual(len(levels), 8)
        self.assertGreater(float(found[0]), 0.05)
        self.assertAlmostEqual(levels[0]["zero"][2], float(found[0]), delta=0.002)
        found = re.findall(r"(?m)^return1_1_cycle2\s*=\s*(\S+)", log)
        self.assertEqual(len(found), 1, "not one return1_1_cycle2 measure in the ngspice log")
        self.assertAlmostEqual(levels[0]["back1"][2], float(found[0]), delta=1e-4)

    def test_seed_repeats(self):
        runs = []
        for seed in (1, 1, 2):
            _, vectors = self.run_bench("mismatch", "tt_1p20V_25C", 50e6, seed)
            levels, _ = chain_pcd.stage_levels(vectors)
            self.assertEqual(len(levels), 3)
            runs.append(numpy.array([level["zero"] for level in levels]))
        self.assertTrue(numpy.array_equal(runs[0], runs[1]), "seed 1 did not repeat")
        self.assertGreater(numpy.max(numpy.abs(runs[0] - runs[2])), 1e-4, "seeds 1 and 2 gave the same chain")


if __name__ == "__main__":
    unittest.main()
