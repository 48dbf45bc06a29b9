import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

import numpy

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arcs_pcd_buf  # noqa: E402
import liberty  # noqa: E402
from test_chain_levels import write_raw  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "char", "vireo_case.lib")
VDD = 1.2
EDGE = 10e-9
# 20 to 80 % time of a raised-cosine edge as a share of the full edge
SHARE = (math.acos(-0.6) - math.acos(0.6)) / math.pi
INDEX_1 = [1.0242, 4.0967, 40.967, 204.83]
INDEX_2 = [0.001, 0.005, 0.015, 0.04]
GROUPS = [("Y", "CLK"), ("Y", "A"), ("Y_N", "CLK"), ("Y_N", "A_N")]
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# output: rise delay, rise transition, fall delay and fall transition in ns
WAVES = {"Y": (0.64, 4.11, 0.41, 4.1), "Y_N": (0.02, 4.2, 0.025, 4.0)}

# data-pin capacitance in fF by pin and edge
CAPACITANCES = {("A", "rise"): 2.3, ("A", "fall"): 2.4, ("A_N", "rise"): 2.2, ("A_N", "fall"): 2.25}
PINS = [("A", "rise"), ("A", "fall"), ("A_N", "rise"), ("A_N", "fall")]


def edge(time, start, width):
    phase = numpy.clip((time - start) / width, 0, 1)
    return (1 - numpy.cos(numpy.pi * phase)) / 2


def slope(time, start, width):
    phase = (time - start) / width
    inside = (phase >= 0) & (phase <= 1)
    return numpy.where(inside, numpy.pi / (2 * width) * numpy.sin(numpy.pi * phase), 0.0)


def vectors(waves=WAVES, clock_edge=EDGE, fall_edge=None, vdd=VDD, reach=1.0, depth=1.0,
            capacitances=CAPACITANCES, stray=1.0, residue=0.0):
    """Two clock cycles as the bench drives them: A in the first, A_N in the second.

    Each output rises and falls in its own cycle as raised cosines of the given delays
    and transitions, between (1 - depth) and reach times vdd, and its 0 rail follows a
    quarter of the clock. Each sense current carries the pin's charge over its own
    edges, and stray fF over the other cycle's rising edge, which the bench must leave out.
    A stays at residue times vdd after its fall.
    """
    fall_edge = fall_edge or clock_edge
    time = numpy.linspace(0, 100e-9, 20001)
    clocks = {}
    outputs = {}
    currents = {}
    for cycle in (5e-9, 55e-9):
        clocks[cycle] = edge(time, cycle, clock_edge) - edge(time, cycle + 30e-9, fall_edge)
    for output, pin, cycle, other in (("Y", "A", 5e-9, 55e-9), ("Y_N", "A_N", 55e-9, 5e-9)):
        rise_delay, rise_transition, fall_delay, fall_transition = waves[output]
        rise_width = rise_transition * 1e-9 / SHARE
        fall_width = fall_transition * 1e-9 / SHARE
        rise_start = cycle + clock_edge / 2 + rise_delay * 1e-9 - rise_width / 2
        fall_start = cycle + 30e-9 + fall_edge / 2 + fall_delay * 1e-9 - fall_width / 2
        one = reach * edge(time, rise_start, rise_width) - depth * edge(time, fall_start, fall_width)
        outputs[output] = vdd * (one + 0.25 * clocks[other])
        currents[pin] = 1e-15 * vdd * (capacitances[pin, "rise"] * slope(time, cycle, clock_edge)
                                       - capacitances[pin, "fall"] * slope(time, cycle + 30e-9, fall_edge)
                                       + stray * slope(time, other, clock_edge))
    first, second = clocks[5e-9], clocks[55e-9]
    return {"time": time, "v(vdd)": numpy.full_like(time, vdd), "v(clk)": vdd * (first + second),
            "v(clkb)": vdd * (1 - first - second), "v(a_n)": vdd * second,
            "v(a)": vdd * (first + residue * edge(time, 35e-9, fall_edge)),
            "v(y)": outputs["Y"], "v(y_n)": outputs["Y_N"], "i(vsense_a)": currents["A"],
            "i(vsense_a_n)": currents["A_N"]}


def table_text(kind, value, index_1, index_2, one_line):
    rows = [[value * (1 + 0.2 * (row - 1)) * (1 + 0.1 * (column - 1)) for column in range(len(index_2))]
            for row in range(len(index_1))]
    strings = ['"' + ", ".join(f"{entry:.9g}" for entry in row) + '"' for row in rows]
    first = ", ".join(f"{entry:g}" for entry in index_1)
    second = ", ".join(f"{entry:g}" for entry in index_2)
    if one_line:
        return (f'{kind} (pcd_delay_4x4) {{ index_1 ("{first}"); index_2 ("{second}"); '
                f'values ({", ".join(strings)}); }}\n')
    return (f"{kind} (pcd_delay_4x4) {{\n  index_1 (\"{first}\");\n  index_2 (\"{second}\");\n"
            "  values ( \\\n    " + ", \\\n    ".join(strings) + " \\\n  );\n}\n")


def liberty_text(points, vdd=VDD, grids=None, one_line=(), leave_out=(), capacitances=None):
    """A pcd_buf Liberty whose tables hold points[output, related, kind] at the grid point.

    capacitances holds the data-pin values in fF, and leave_out names timing groups
    (output, related pin) or capacitance attributes (pin, attribute) to omit.
    """
    grids = grids or {}
    capacitances = capacitances or CAPACITANCES
    lines = [f"library (vireo_case) {{\n  time_unit : \"1ns\";\n  nom_voltage : {vdd};\n"
             "  cell (pcd_buf) {\n"]
    for pin in ("A", "A_N"):
        lines.append(f"    pin ({pin}) {{\n      direction : input;\n")
        for direction in ("rise", "fall"):
            attribute = f"{direction}_capacitance"
            if (pin, attribute) not in leave_out:
                lines.append(f"      {attribute} : {capacitances[pin, direction] / 1e3:.9g};\n")
        lines.append("    }\n")
    for output in ("Y", "Y_N"):
        lines.append(f"    pin ({output}) {{\n      direction : output;\n")
        for pin, related in GROUPS:
            if pin != output or (pin, related) in leave_out:
                continue
            index_1, index_2 = grids.get((pin, related), (INDEX_1, INDEX_2))
            lines.append(f"      timing () {{\n        related_pin : \"{related}\";\n")
            for kind in KINDS:
                lines.append(table_text(kind, points[pin, related, kind], index_1, index_2,
                                        (pin, related) in one_line))
            lines.append("      }\n")
        lines.append("    }\n")
    lines.append("  }\n}\n")
    return "".join(lines)


def first_row(text):
    lines = text.splitlines(keepends=True)
    for number, line in enumerate(lines):
        if line.startswith('    "'):
            return lines, number
    raise AssertionError("no table row in the text")


def short_row(text):
    lines, number = first_row(text)
    lines[number] = '    "' + lines[number].split(", ", 1)[1]
    return "".join(lines)


def missing_row(text):
    lines, number = first_row(text)
    del lines[number]
    return "".join(lines)


def matching(scale=None):
    """Grid point values equal to the synthetic waveforms, some scaled."""
    points = {}
    for output, related in GROUPS:
        for kind, value in zip(KINDS, WAVES[output]):
            points[output, related, kind] = value
    for key, factor in (scale or {}).items():
        points[key] *= factor
    return points


def scaled_capacitances(scale):
    values = dict(CAPACITANCES)
    for key, factor in scale.items():
        values[key] *= factor
    return values


class Run:
    def __init__(self, folder):
        self.folder = folder
        self.raw = os.path.join(folder, "arcs_pcd_buf.raw")
        self.lib = os.path.join(folder, "vireo_case.lib")

    def write(self, points=None, text=None, waves=None, **options):
        write_raw(self.raw, vectors(**(waves or {})))
        with open(self.lib, "w") as handle:
            handle.write(text if text is not None else liberty_text(points or matching(), **options))

    def __call__(self, *extra, vdd=VDD):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = arcs_pcd_buf.main(["--liberty", self.lib, "--vdd", str(vdd), self.raw, *extra])
        figures = {}
        for line in output.getvalue().splitlines():
            name, _, value = line.partition(" = ")
            if name in figures:
                raise AssertionError(f"{name} is printed twice")
            figures[name] = float(value)
        if figures and list(figures)[-1] != "misses":
            raise AssertionError("misses is not printed last")
        return status, figures, errors.getvalue()


class TemporaryRun(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.run_bench = Run(self.folder)

    def assertFails(self, text=None):
        status, figures, errors = self.run_bench()
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})
        if text:
            self.assertIn(text, errors)

    def assertMisses(self, count, points=None, **options):
        self.run_bench.write(points, **options)
        status, figures, errors = self.run_bench()
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures["misses"], count)
        return figures


class Judgement(unittest.TestCase):
    def test_five_percent_with_more_than_two_ps(self):
        self.assertFalse(arcs_pcd_buf.judge(1.049, 1.0)[2])
        self.assertTrue(arcs_pcd_buf.judge(1.051, 1.0)[2])
        self.assertFalse(arcs_pcd_buf.judge(0.951, 1.0)[2])
        self.assertTrue(arcs_pcd_buf.judge(0.949, 1.0)[2])

    def test_over_five_percent_under_two_ps_passes(self):
        self.assertFalse(arcs_pcd_buf.judge(0.0219, 0.02)[2])
        self.assertFalse(arcs_pcd_buf.judge(0.0181, 0.02)[2])
        self.assertTrue(arcs_pcd_buf.judge(0.0221, 0.02)[2])
        self.assertTrue(arcs_pcd_buf.judge(0.0179, 0.02)[2])

    def test_error_is_signed_against_ngspice(self):
        percent, picoseconds, _ = arcs_pcd_buf.judge(0.9, 1.0)
        self.assertAlmostEqual(percent, -10)
        self.assertAlmostEqual(picoseconds, -100)

    def test_non_positive_ngspice_value_fails(self):
        with self.assertRaises(arcs_pcd_buf.ArcError):
            arcs_pcd_buf.judge(0.1, 0.0)

    def test_capacitance_factor_both_ways(self):
        self.assertFalse(arcs_pcd_buf.judge_capacitance(1.349, 1.0)[1])
        self.assertTrue(arcs_pcd_buf.judge_capacitance(1.351, 1.0)[1])
        self.assertFalse(arcs_pcd_buf.judge_capacitance(1.0, 1.349)[1])
        self.assertTrue(arcs_pcd_buf.judge_capacitance(1.0, 1.351)[1])

    def test_capacitance_ratio_is_liberty_over_ngspice(self):
        self.assertAlmostEqual(arcs_pcd_buf.judge_capacitance(3.0, 2.0)[0], 1.5)

    def test_zero_liberty_capacitance_misses(self):
        self.assertTrue(arcs_pcd_buf.judge_capacitance(0.0, 2.0)[1])
        self.assertTrue(arcs_pcd_buf.judge_capacitance(-2.0, 2.0)[1])

    def test_non_positive_ngspice_capacitance_fails(self):
        with self.assertRaises(arcs_pcd_buf.ArcError):
            arcs_pcd_buf.judge_capacitance(2.0, 0.0)
        with self.assertRaises(arcs_pcd_buf.ArcError):
            arcs_pcd_buf.judge_capacitance(2.0, -2.0)


class GridPoint(unittest.TestCase):
    def test_transition_is_the_rounded_raised_cosine(self):
        frequency = 50e6
        exact = SHARE / (2 * frequency) * 1e9
        self.assertAlmostEqual(exact, 4.09666, places=5)
        self.assertEqual(float(f"{exact:.5g}"), arcs_pcd_buf.TRANSITION_NS)
        self.assertEqual(arcs_pcd_buf.TRANSITION_NS, 4.0967)

    def test_bench_edge_gives_the_grid_point(self):
        self.assertAlmostEqual(SHARE * EDGE * 1e9, arcs_pcd_buf.TRANSITION_NS, delta=1e-4)


class Bench(TemporaryRun):
    def test_matching_tables_have_no_miss(self):
        figures = self.assertMisses(0)
        self.assertAlmostEqual(figures["y_clk_cell_rise_ngspice_ns"], 0.64, places=4)
        self.assertAlmostEqual(figures["y_n_a_n_rise_transition_ngspice_ns"], 4.2, places=4)
        self.assertAlmostEqual(figures["y_a_cell_fall_ngspice_ns"], 0.41, places=4)
        self.assertAlmostEqual(figures["y_n_clk_fall_transition_ngspice_ns"], 4.0, places=4)
        self.assertAlmostEqual(figures["y_n_clk_input_rise_transition_ns"], 4.0967, places=3)
        self.assertAlmostEqual(figures["y_a_input_fall_transition_ns"], 4.0967, places=3)
        self.assertEqual(sum(name.endswith("_input_rise_transition_ns") for name in figures), 4)
        self.assertEqual(sum(name.endswith("_input_fall_transition_ns") for name in figures), 4)
        for ending in ("_liberty_ns", "_ngspice_ns", "_error_pct", "_error_ps"):
            self.assertEqual(sum(name.endswith(ending) for name in figures), 16, ending)
        for ending in ("_liberty_ff", "_ngspice_ff", "_ratio"):
            self.assertEqual(sum(name.endswith(ending) for name in figures), 4, ending)
        self.assertEqual(len(figures), 8 + 16 * 4 + 4 * 3 + 1)

    def test_capacitance_from_the_sense_currents(self):
        figures = self.assertMisses(0)
        for pin, direction in PINS:
            name = f"{pin.lower()}_{direction}_capacitance"
            self.assertAlmostEqual(figures[f"{name}_ngspice_ff"], CAPACITANCES[pin, direction], places=4)
            self.assertAlmostEqual(figures[f"{name}_liberty_ff"], CAPACITANCES[pin, direction], places=6)
            self.assertAlmostEqual(figures[f"{name}_ratio"], 1.0, places=4)

    def test_charge_of_the_other_cycle_is_left_out(self):
        names = [f"{pin.lower()}_{direction}_capacitance_ngspice_ff" for pin, direction in PINS]
        clean = self.assertMisses(0, waves={"stray": 0.0})
        stray = self.assertMisses(0, waves={"stray": 5.0})
        for name in names:
            self.assertAlmostEqual(clean[name], stray[name], places=6)

    def test_inside_the_bar_in_both_directions(self):
        figures = self.assertMisses(0, matching({("Y", "CLK", "cell_rise"): 1.049,
                                                 ("Y", "A", "cell_rise"): 0.951,
                                                 ("Y_N", "CLK", "rise_transition"): 1.049,
                                                 ("Y_N", "A_N", "rise_transition"): 0.951}))
        self.assertAlmostEqual(figures["y_clk_cell_rise_error_pct"], 4.9, places=2)
        self.assertAlmostEqual(figures["y_a_cell_rise_error_pct"], -4.9, places=2)

    def test_past_five_percent_larger(self):
        self.assertMisses(1, matching({("Y", "CLK", "cell_rise"): 1.051}))

    def test_past_five_percent_smaller(self):
        self.assertMisses(1, matching({("Y_N", "A_N", "rise_transition"): 0.949}))

    def test_falling_inside_the_bar_in_both_directions(self):
        figures = self.assertMisses(0, matching({("Y", "CLK", "cell_fall"): 1.049,
                                                 ("Y", "A", "cell_fall"): 0.951,
                                                 ("Y", "CLK", "fall_transition"): 1.049,
                                                 ("Y_N", "A_N", "fall_transition"): 0.951}))
        self.assertAlmostEqual(figures["y_clk_cell_fall_error_pct"], 4.9, places=2)
        self.assertAlmostEqual(figures["y_a_cell_fall_error_pct"], -4.9, places=2)
        self.assertAlmostEqual(figures["y_clk_fall_transition_error_pct"], 4.9, places=2)
        self.assertAlmostEqual(figures["y_n_a_n_fall_transition_error_pct"], -4.9, places=2)

    def test_falling_past_five_percent(self):
        for output, related in GROUPS:
            for kind in ("cell_fall", "fall_transition"):
                for factor in (1.051, 0.949):
                    if output == "Y_N" and kind == "cell_fall":
                        continue
                    with self.subTest(output=output, related=related, kind=kind, factor=factor):
                        figures = self.assertMisses(1, matching({(output, related, kind): factor}))
                        percent = figures[f"{output.lower()}_{related.lower()}_{kind}_error_pct"]
                        self.assertAlmostEqual(abs(percent), 5.1, places=2)

    def test_over_five_percent_under_two_ps_passes(self):
        figures = self.assertMisses(0, matching({("Y_N", "CLK", "cell_rise"): 1.095,
                                                 ("Y_N", "A_N", "cell_rise"): 0.905}))
        self.assertGreater(abs(figures["y_n_clk_cell_rise_error_pct"]), 5)
        self.assertGreater(abs(figures["y_n_a_n_cell_rise_error_pct"]), 5)

    def test_over_two_ps_and_five_percent_misses(self):
        self.assertMisses(2, matching({("Y_N", "CLK", "cell_rise"): 1.105,
                                       ("Y_N", "A_N", "cell_rise"): 0.895}))

    def test_falling_over_five_percent_under_two_ps_passes(self):
        # 0.025 ns of fall delay, so 1.9 ps is 7.6 %
        figures = self.assertMisses(0, matching({("Y_N", "CLK", "cell_fall"): 1.076,
                                                 ("Y_N", "A_N", "cell_fall"): 0.924}))
        self.assertAlmostEqual(figures["y_n_clk_cell_fall_error_ps"], 1.9, places=2)
        self.assertAlmostEqual(figures["y_n_a_n_cell_fall_error_ps"], -1.9, places=2)

    def test_falling_over_two_ps_and_five_percent_misses(self):
        figures = self.assertMisses(2, matching({("Y_N", "CLK", "cell_fall"): 1.084,
                                                 ("Y_N", "A_N", "cell_fall"): 0.916}))
        self.assertAlmostEqual(figures["y_n_clk_cell_fall_error_ps"], 2.1, places=2)
        self.assertAlmostEqual(figures["y_n_a_n_cell_fall_error_ps"], -2.1, places=2)

    def test_capacitance_inside_the_bar_in_both_directions(self):
        scale = {("A", "rise"): 1.349, ("A", "fall"): 1 / 1.349,
                 ("A_N", "rise"): 1 / 1.349, ("A_N", "fall"): 1.349}
        figures = self.assertMisses(0, capacitances=scaled_capacitances(scale))
        self.assertAlmostEqual(figures["a_rise_capacitance_ratio"], 1.349, places=3)
        self.assertAlmostEqual(figures["a_fall_capacitance_ratio"], 1 / 1.349, places=3)

    def test_capacitance_past_the_bar(self):
        for pin, direction in PINS:
            for factor in (1.351, 1 / 1.351):
                with self.subTest(pin=pin, direction=direction, factor=factor):
                    scale = {(pin, direction): factor}
                    figures = self.assertMisses(1, capacitances=scaled_capacitances(scale))
                    ratio = figures[f"{pin.lower()}_{direction}_capacitance_ratio"]
                    self.assertAlmostEqual(ratio, factor, places=3)

    def test_every_compared_value_counts(self):
        points = {key: value * 2 for key, value in matching().items()}
        capacitances = {key: value * 2 for key, value in CAPACITANCES.items()}
        self.assertMisses(20, points, capacitances=capacitances)

    def test_tables_on_one_line(self):
        self.run_bench.write(one_line=GROUPS)
        status, figures, _ = self.run_bench()
        self.assertEqual(status, 0)
        self.assertEqual(figures["misses"], 0)

    def test_committed_case_library(self):
        write_raw(self.run_bench.raw, vectors())
        self.run_bench.lib = CASE
        status, figures, _ = self.run_bench()
        self.assertEqual(status, 0)
        self.assertEqual(figures["y_n_a_n_cell_rise_liberty_ns"], 0.6528)
        self.assertEqual(figures["y_a_rise_transition_liberty_ns"], 4.151)
        self.assertEqual(figures["y_n_clk_cell_fall_liberty_ns"], 0.3732)
        self.assertEqual(figures["y_a_fall_transition_liberty_ns"], 3.919)
        self.assertAlmostEqual(figures["a_n_fall_capacitance_liberty_ff"], 1.23, places=9)

    def test_settings_from_the_environment(self):
        self.run_bench.write()
        os.makedirs(os.path.join(self.folder, "lib"))
        os.replace(self.run_bench.lib, os.path.join(self.folder, "lib", "vireo_typ_1p20V_25C.lib"))
        environment = {"SIGNOFF_DIR": self.folder, "SIGNOFF_CORNER": "typ_1p20V_25C",
                       "SIGNOFF_VDD": "1.2"}
        output = io.StringIO()
        here = os.getcwd()
        os.chdir(self.folder)
        self.addCleanup(os.chdir, here)
        with mock.patch.dict(os.environ, environment), redirect_stdout(output):
            status = arcs_pcd_buf.main([])
        self.assertEqual(status, 0)
        self.assertIn("misses = 0", output.getvalue())

    def test_unset_corner_fails(self):
        self.run_bench.write()
        output, errors = io.StringIO(), io.StringIO()
        environment = {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": "1.2"}
        with mock.patch.dict(os.environ, environment), redirect_stdout(output), redirect_stderr(errors):
            os.environ.pop("SIGNOFF_CORNER", None)
            status = arcs_pcd_buf.main([])
        self.assertNotEqual(status, 0)
        self.assertEqual(output.getvalue(), "")


class BrokenLiberty(TemporaryRun):
    def test_transition_missing_from_index_1(self):
        index_1 = [1.0242, 4.0, 40.967, 204.83]
        self.run_bench.write(grids={("Y_N", "A_N"): (index_1, INDEX_2)})
        self.assertFails("index_1")

    def test_rounded_neighbour_is_not_the_grid_point(self):
        index_1 = [1.0242, 4.0966, 40.966, 204.83]
        self.run_bench.write(grids={(output, related): (index_1, INDEX_2) for output, related in GROUPS})
        self.assertFails("4.0967 is not an entry of index_1")

    def test_load_missing_from_index_2(self):
        index_2 = [0.001, 0.004, 0.015, 0.04]
        self.run_bench.write(grids={("Y", "A"): (INDEX_1, index_2)})
        self.assertFails("index_2")

    def test_missing_file(self):
        self.run_bench.write()
        os.remove(self.run_bench.lib)
        self.assertFails("cannot read Liberty file")

    def test_missing_group(self):
        self.run_bench.write(leave_out=[("Y_N", "CLK")])
        self.assertFails("timing to CLK")

    def test_missing_falling_table(self):
        text = liberty_text(matching())
        start = text.index("fall_transition (pcd_delay_4x4)")
        end = text.index("}\n", start) + 2
        self.run_bench.write(text=text[:start] + text[end:])
        self.assertFails("has no fall_transition")

    def test_missing_capacitance_attribute(self):
        for pin, direction in PINS:
            attribute = f"{direction}_capacitance"
            with self.subTest(pin=pin, attribute=attribute):
                self.run_bench.write(leave_out=[(pin, attribute)])
                status, figures, errors = self.run_bench()
                self.assertNotEqual(status, 0)
                self.assertEqual(figures, {})
                self.assertRegex(errors, rf"pin \({pin}\) at line \d+ has no attribute {attribute}")

    def test_capacitance_not_a_number(self):
        text = liberty_text(matching()).replace("fall_capacitance : 0.0024;", "fall_capacitance : 0.0o24;")
        self.assertIn("0.0o24", text)
        self.run_bench.write(text=text)
        self.assertFails("not a number")

    def test_unbalanced_braces(self):
        text = liberty_text(matching())
        self.run_bench.write(text=text.rstrip()[:-1])
        self.assertFails("not closed")

    def test_short_table(self):
        self.run_bench.write(text=short_row(liberty_text(matching())))
        self.assertFails("rows of")

    def test_other_voltage(self):
        self.run_bench.write(vdd=1.08)
        self.assertFails("1.08 V")


class BrokenRaw(TemporaryRun):
    def test_missing_raw(self):
        self.run_bench.write()
        os.remove(self.run_bench.raw)
        self.assertFails("cannot read raw file")

    def test_truncated_raw(self):
        self.run_bench.write()
        with open(self.run_bench.raw, "rb") as handle:
            data = handle.read()
        with open(self.run_bench.raw, "wb") as handle:
            handle.write(data[:-8])
        self.assertFails("data bytes")

    def test_missing_vector(self):
        for name in ("v(y_n)", "i(vsense_a)", "i(vsense_a_n)"):
            with self.subTest(name):
                self.run_bench.write()
                waves = vectors()
                del waves[name]
                write_raw(self.run_bench.raw, waves)
                self.assertFails(f"vector {name} is missing")

    def test_output_short_of_eighty_percent(self):
        self.run_bench.write(waves={"reach": 0.7})
        self.assertFails("never reaches")

    def test_output_short_of_twenty_percent(self):
        self.run_bench.write(waves={"depth": 0.7})
        self.assertFails("never falls to")

    def test_other_input_transition(self):
        self.run_bench.write(waves={"clock_edge": 9e-9})
        self.assertFails("20 to 80 %")

    def test_input_fall_transition_just_inside(self):
        for width in (EDGE * 1.0009, EDGE * 0.9991):
            with self.subTest(width=width):
                self.assertMisses(0, waves={"fall_edge": width})

    def test_input_fall_transition_just_past(self):
        for width in (EDGE * 1.0011, EDGE * 0.9989):
            with self.subTest(width=width):
                self.run_bench.write(waves={"fall_edge": width})
                self.assertFails("CLK (fall)")

    def test_input_rise_transition_just_past(self):
        for width in (EDGE * 1.0011, EDGE * 0.9989):
            with self.subTest(width=width):
                self.run_bench.write(waves={"clock_edge": width, "fall_edge": EDGE})
                self.assertFails("CLK (rise)")

    def test_output_falling_before_mid_hold_fails(self):
        waves = dict(WAVES)
        waves["Y"] = (0.64, 4.11, -16.0, 4.1)
        self.run_bench.write(waves={"waves": waves})
        self.assertFails("v(y) fall")

    def test_data_pin_not_settled_between_cycles_fails(self):
        self.run_bench.write(waves={"residue": 0.05})
        self.assertFails("v(a) is not settled at 0 V")

    def test_non_positive_charge_fails(self):
        capacitances = dict(CAPACITANCES)
        capacitances["A_N", "fall"] = -2.25
        self.run_bench.write(waves={"capacitances": capacitances})
        self.assertFails("not positive")

    def test_other_supply(self):
        self.run_bench.write()
        status, figures, errors = self.run_bench(vdd=1.08)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


class Reader(unittest.TestCase):
    def test_several_lines_and_one_line_agree(self):
        points = matching()
        several = liberty.parse(liberty_text(points))
        single = liberty.parse(liberty_text(points, one_line=GROUPS))
        for output, related in GROUPS:
            for kind in KINDS:
                first = several.cell("pcd_buf").pin(output).timing(related).table(kind)
                second = single.cell("pcd_buf").pin(output).timing(related).table(kind)
                self.assertEqual(first.index_1, INDEX_1)
                self.assertEqual(first.index_2, INDEX_2)
                numpy.testing.assert_array_equal(first.values, second.values)
                self.assertEqual(first.values.shape, (4, 4))

    def test_case_library(self):
        library = liberty.read(CASE)
        self.assertEqual(library.number("nom_voltage"), 1.2)
        cell = library.cell("pcd_buf")
        self.assertEqual(cell.pin("Y").attribute("function"), "(A&CLK)")
        self.assertEqual(cell.pin("Y_N").timing("CLK").attribute("timing_sense"), "positive_unate")
        several = cell.pin("Y").timing("CLK").table("cell_rise")
        single = cell.pin("Y_N").timing("A_N").table("cell_rise")
        self.assertEqual(several.at(4.0967, 0.005), 0.64)
        self.assertEqual(single.at(4.0967, 0.005), 0.6528)
        self.assertEqual(single.at(204.83, 0.04), 30.5)
        self.assertEqual(cell.pin("CLKB").number("capacitance"), 0.00268)
        self.assertEqual(cell.pin("CLKB").children("timing"), [])

    def test_whole_table_in_one_string(self):
        points = matching()
        rows = liberty.parse(liberty_text(points))
        flat = liberty.parse(liberty_text(points, one_line=GROUPS).replace('", "', ", "))
        for output, related in GROUPS:
            first = rows.cell("pcd_buf").pin(output).timing(related).table("cell_rise")
            second = flat.cell("pcd_buf").pin(output).timing(related).table("cell_rise")
            numpy.testing.assert_array_equal(first.values, second.values)

    def test_point_between_entries_is_refused(self):
        table = liberty.parse(liberty_text(matching())).cell("pcd_buf").pin("Y").timing("A").table(
            "cell_rise")
        with self.assertRaises(liberty.LibertyError):
            table.at(4.0, 0.005)

    def test_side_states(self):
        text = """library (x) {
          cell (c) { pin (X) {
            timing () { related_pin : "A"; when : "!B"; sdf_cond : "(B == 1'b0)";
              cell_rise (t) { index_1 ("1, 2"); index_2 ("1"); values ("0.1", "0.2"); } }
            timing () { related_pin : "A"; timing_sense : non_unate;
              cell_rise (t) { index_1 ("1, 2"); index_2 ("1"); values ("0.3", "0.4"); } }
            timing () { related_pin : "A"; when : "B";
              cell_rise (t) { index_1 ("1, 2"); index_2 ("1"); values ("0.5", "0.6"); } }
          } }
        }"""
        pin = liberty.parse(text).cell("c").pin("X")
        self.assertEqual(pin.timing("A", "!B").table("cell_rise").at(2, 1), 0.2)
        self.assertEqual(pin.timing("A").table("cell_rise").at(2, 1), 0.4)
        self.assertEqual(pin.timing("A", "B").attribute("when"), "B")
        self.assertEqual(pin.timing("A", "!B").attribute("sdf_cond"), "(B == 1'b0)")
        with self.assertRaises(liberty.LibertyError):
            pin.timing("B")

    def test_indices_from_template(self):
        text = """library (x) {
          lu_table_template (t) { variable_1 : input_net_transition;
            index_1 ("1, 2"); index_2 ("3, 4, 5"); }
          cell (c) { pin (X) { timing () { related_pin : "A";
            cell_rise (t) { values ("1, 2, 3", "4, 5, 6"); } } } }
        }"""
        table = liberty.parse(text).cell("c").pin("X").timing("A").table("cell_rise")
        self.assertEqual(table.at(2, 5), 6)

    def test_power_table_of_one_index(self):
        text = """library (x) {
          power_lut_template (clock_power_4) { variable_1 : input_transition_time;
            index_1 ("1.0242, 4.0967, 40.967, 204.83"); }
          cell (c) { pin (CLK) { internal_power () {
            rise_power (clock_power_4) { index_1 ("1.0242, 4.0967, 40.967, 204.83");
              values ("0.0033, 0.0032, 0.0031, 0.003"); }
            fall_power (clock_power_4) { values ("-0.0030, -0.0031, -0.0032, -0.0033"); } } } }
        }"""
        power = liberty.parse(text).cell("c").pin("CLK").child("internal_power")
        self.assertEqual(power.table("rise_power").at(4.0967), 0.0032)
        self.assertEqual(power.table("fall_power").at(204.83), -0.0033)
        with self.assertRaises(liberty.LibertyError):
            power.table("rise_power").at(4.0967, 0.005)
        short = text.replace('"-0.0030, ', '"')
        with self.assertRaises(liberty.LibertyError):
            liberty.parse(short).cell("c").pin("CLK").child("internal_power").table("fall_power")

    def test_garbled_input_fails(self):
        good = liberty_text(matching())
        garbled = {
            "missing close": good.rstrip()[:-1],
            "extra close": good + "}\n",
            "inner close": good.replace("      }\n", "      }}\n", 1),
            "short row": short_row(good),
            "missing row": missing_row(good),
            "one string short": short_row(good.replace('", \\\n    "', ", ")),
            "number": good.replace("0.64,", "0.6x4,", 1),
            "open string": good.replace('"CLK";', '"CLK;', 1),
            "open comment": good.replace("library (vireo_case) {", "library (vireo_case) { /* note", 1),
            "no semicolon": good.replace('related_pin : "A";', 'related_pin : "A"', 1),
            "no index": good.replace('  index_1 ("1.0242, 4.0967, 40.967, 204.83");\n', "", 1),
            "decreasing index": good.replace("4.0967, 40.967", "40.967, 4.0967", 1),
            "two libraries": good + good,
            "empty": "",
        }
        for name, text in garbled.items():
            self.assertNotEqual(text, good, name)
            with self.subTest(name):
                with self.assertRaises(liberty.LibertyError):
                    library = liberty.parse(text)
                    for output, related in GROUPS:
                        for kind in KINDS:
                            library.cell("pcd_buf").pin(output).timing(related).table(kind)

    def test_missing_file_fails(self):
        with self.assertRaises(liberty.LibertyError):
            liberty.read(os.path.join(tempfile.gettempdir(), "nokit_missing.lib"))

    def test_duplicate_groups_fail(self):
        text = liberty_text(matching())
        twice = text.replace("    pin (Y_N) {", "    pin (Y) {\n    }\n    pin (Y_N) {", 1)
        with self.assertRaises(liberty.LibertyError):
            liberty.parse(twice).cell("pcd_buf").pin("Y")


if __name__ == "__main__":
    unittest.main()
