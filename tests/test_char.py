import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISER = ROOT / "char" / "char.tcl"
CASES = "tests/cases/char/measure"
ENVIRONMENT = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))

# exit status of a script whose own code raised, as against a crash of the harness
RAISED = 3

WRAPPER = """source char/char.tcl
set status [catch {
%s
} result]
puts -nonewline $result
exit [expr {$status ? %d : 0}]
"""


class TclError(Exception):
    pass


def tcl(script):
    """Result of script with the characteriser sourced; an error the script raises becomes TclError."""
    result = subprocess.run(["tclsh"], input=WRAPPER % (script, RAISED), cwd=ROOT,
                            env=ENVIRONMENT, capture_output=True, text=True)
    if result.returncode == RAISED:
        raise TclError(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"tclsh failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def number(script):
    return float(tcl(script))


def tcl_list(values):
    return "{" + " ".join(repr(value) for value in values) + "}"


def crossing(times, values, level, edge, start, stop):
    return number(f"measure::crossing {tcl_list(times)} {tcl_list(values)} {level!r} {edge} "
                  f"{start!r} {stop!r}")


def slew(times, values, edge, start, stop):
    return number(f"measure::slew {tcl_list(times)} {tcl_list(values)} 1.2 0.2 0.8 {edge} "
                  f"{start!r} {stop!r}")


def integral(times, values, start, stop):
    return number(f"measure::integral {tcl_list(times)} {tcl_list(values)} {start!r} {stop!r}")


def energy(times, voltages, currents, start, stop):
    return number(f"measure::energy {tcl_list(times)} {tcl_list(voltages)} {tcl_list(currents)} "
                  f"{start!r} {stop!r}")


def tables(text):
    """Rows of a Tcl list of rows of numbers."""
    return [[float(value) for value in row.split()] for row in text.strip("{}").split("} {")]


def arcs(outputs, inputs):
    script = (f"join [lmap arc [find_arcs {{{outputs}}} {{{inputs}}}] "
              "{list [dict get $arc input] [side_name [dict get $arc side]] [dict get $arc sense]}] \\n")
    return sorted(tuple(line.split()) for line in tcl(script).splitlines())


def characterise(arguments, folder):
    command = ["tclsh", str(CHARACTERISER), *arguments, "-workers", "1"]
    return subprocess.run(command, cwd=folder, env=ENVIRONMENT, capture_output=True, text=True)


# rising edge through 0.5 at 1 + 3/7, falling edge through 0.3 at 1 + 5/7
TIMES = [0.0, 1.0, 2.0, 3.0]
RISING = [0.0, 0.2, 0.9, 1.0]
FALLING = [1.0, 0.8, 0.1, 0.0]
RISE_AT = 1 + 3 / 7
FALL_AT = 1 + 5 / 7
NEAR = 1e-3


class Crossing(unittest.TestCase):
    def test_rising_edge_interpolated(self):
        self.assertAlmostEqual(crossing(TIMES, RISING, 0.5, "rise", 0, 3), RISE_AT, places=9)

    def test_falling_edge_interpolated(self):
        self.assertAlmostEqual(crossing(TIMES, FALLING, 0.3, "fall", 0, 3), FALL_AT, places=9)

    def test_edge_just_inside_window_start(self):
        self.assertAlmostEqual(crossing(TIMES, RISING, 0.5, "rise", RISE_AT - NEAR, 3), RISE_AT, places=9)

    def test_edge_just_inside_window_stop(self):
        self.assertAlmostEqual(crossing(TIMES, RISING, 0.5, "rise", 0, RISE_AT + NEAR), RISE_AT, places=9)

    def test_edge_just_before_window_raises(self):
        with self.assertRaisesRegex(TclError, "no rise crossing"):
            crossing(TIMES, RISING, 0.5, "rise", RISE_AT + NEAR, 3)

    def test_edge_just_after_window_raises(self):
        with self.assertRaisesRegex(TclError, "no rise crossing"):
            crossing(TIMES, RISING, 0.5, "rise", 0, RISE_AT - NEAR)

    def test_crossing_on_window_stop_sample(self):
        self.assertEqual(crossing([0, 1, 2], [0, 0.5, 1], 0.5, "rise", 0, 1), 1.0)

    def test_crossing_on_window_start_sample(self):
        try:
            self.assertEqual(crossing([0, 1, 2], [0, 0.5, 1], 0.5, "rise", 1, 2), 1.0)
        except TclError as error:
            self.fail(f"a crossing on the window's start is missed: {error}")

    def test_no_crossing_raises(self):
        with self.assertRaisesRegex(TclError, "no rise crossing"):
            crossing(TIMES, [0.0, 0.1, 0.2, 0.3], 0.5, "rise", 0, 3)

    def test_falling_edge_not_taken_as_rise(self):
        with self.assertRaisesRegex(TclError, "no rise crossing"):
            crossing(TIMES, FALLING, 0.5, "rise", 0, 3)

    def test_rise_after_fall_taken(self):
        self.assertAlmostEqual(crossing([0, 1, 2, 3, 4], [1, 0, 0, 1, 1], 0.5, "rise", 0, 4), 2.5, places=9)


class Slew(unittest.TestCase):
    # 1.2 V edges: rising over 1 to 3, falling over 1 to 5
    RISE_TIMES = [0.0, 1.0, 3.0, 4.0]
    RISE_VALUES = [0.0, 0.0, 1.2, 1.2]
    FALL_TIMES = [0.0, 1.0, 5.0, 6.0]
    FALL_VALUES = [1.2, 1.2, 0.0, 0.0]

    def test_rise(self):
        self.assertAlmostEqual(slew(self.RISE_TIMES, self.RISE_VALUES, "rise", 0, 4), 1.2, places=9)

    def test_fall(self):
        self.assertAlmostEqual(slew(self.FALL_TIMES, self.FALL_VALUES, "fall", 0, 6), 2.4, places=9)

    def test_window_ending_inside_edge_raises(self):
        with self.assertRaisesRegex(TclError, "no rise crossing of 0.96"):
            slew(self.RISE_TIMES, self.RISE_VALUES, "rise", 0, 2)

    def test_window_starting_inside_edge_raises(self):
        with self.assertRaisesRegex(TclError, "no fall crossing of 0.96"):
            slew(self.FALL_TIMES, self.FALL_VALUES, "fall", 3, 6)


class Integral(unittest.TestCase):
    TIMES = [0.0, 0.5, 2.0, 3.0, 4.0]

    def test_constant(self):
        self.assertAlmostEqual(integral(self.TIMES, [2.0] * 5, 0, 4), 8.0, places=9)

    def test_ramp(self):
        self.assertAlmostEqual(integral(self.TIMES, self.TIMES, 0, 4), 8.0, places=9)

    def test_window_ends_interpolated(self):
        self.assertAlmostEqual(integral(self.TIMES, self.TIMES, 0.25, 2.5), (2.5 ** 2 - 0.25 ** 2) / 2, places=9)

    def test_window_before_waveform_raises(self):
        with self.assertRaisesRegex(TclError, "outside the waveform"):
            integral(self.TIMES, self.TIMES, -0.01, 2)

    def test_window_past_waveform_raises(self):
        with self.assertRaisesRegex(TclError, "outside the waveform"):
            integral(self.TIMES, self.TIMES, 2, 4.01)

    def test_window_after_waveform_raises(self):
        with self.assertRaisesRegex(TclError, "outside the waveform"):
            integral(self.TIMES, self.TIMES, 5, 6)

    def test_stop_rounded_past_end(self):
        self.assertAlmostEqual(integral(self.TIMES, [2.0] * 5, 0, 4 * (1 + 1e-7)), 8.0, places=6)

    def test_sample_before_waveform_raises(self):
        with self.assertRaises(TclError):
            tcl(f"measure::sample {tcl_list(self.TIMES)} {tcl_list(self.TIMES)} -1")


class Energy(unittest.TestCase):
    TIMES = [0.0, 1.0, 2.0]
    SUPPLY = [1.2, 1.2, 1.2]

    def test_delivering_source_positive(self):
        self.assertAlmostEqual(energy(self.TIMES, self.SUPPLY, [-0.5] * 3, 0, 2), 1.2, places=9)

    def test_absorbing_source_negative(self):
        self.assertAlmostEqual(energy(self.TIMES, self.SUPPLY, [0.5] * 3, 0, 2), -1.2, places=9)

    def test_ramp_current(self):
        self.assertAlmostEqual(energy(self.TIMES, self.SUPPLY, [0.0, -1.0, -2.0], 0.5, 1.5), 1.2, places=9)


class Greatest(unittest.TestCase):
    def test_greatest_first(self):
        self.assertEqual(number("measure::greatest {3.5 1 2}"), 3.5)

    def test_greatest_last(self):
        self.assertEqual(number("measure::greatest {1 2 3.5}"), 3.5)

    def test_negative_values(self):
        self.assertEqual(number("measure::greatest {-2 -0.5 -1}"), -0.5)

    def test_empty_list_raises(self):
        with self.assertRaisesRegex(TclError, "no values"):
            tcl("measure::greatest {}")

    def test_not_a_number_raises(self):
        with self.assertRaises(TclError):
            tcl("measure::greatest {0.5 slow}")

    def test_tables_entry_wise(self):
        expected = [[4.0, 5.0], [7.0, 9.0]]
        self.assertEqual(tables(tcl("liberty::greatest {{{1 5} {7 2}} {{4 2} {3 9}}}")), expected)
        self.assertEqual(tables(tcl("liberty::greatest {{{4 2} {3 9}} {{1 5} {7 2}}}")), expected)

    def test_tables_three(self):
        self.assertEqual(tables(tcl("liberty::greatest {{{1 1}} {{0 3}} {{2 0}}}")), [[2.0, 3.0]])

    def test_tables_empty_list_raises(self):
        with self.assertRaises(TclError):
            tcl("liberty::greatest {}")

    def test_tables_of_unequal_shape_raise(self):
        with self.assertRaises(TclError):
            tcl("liberty::greatest {{{1 2} {3 4}} {{5 6}}}")

    def test_mean(self):
        self.assertAlmostEqual(number("liberty::mean {1 2 6}"), 3.0, places=12)

    def test_mean_of_nothing_raises(self):
        with self.assertRaisesRegex(TclError, "no values"):
            tcl("liberty::mean {}")


class ReadTable(unittest.TestCase):
    def read(self, name, vector):
        return [float(value) for value in
                tcl(f"measure::vector [measure::read_table {CASES}/{name}] {vector}").split()]

    def test_good_file(self):
        self.assertEqual(self.read("wrdata.txt", "time"), [0.0, 1e-10, 2e-10])
        self.assertEqual(self.read("wrdata.txt", "V(Y)"), [1.2, 1.1, 0.2])
        self.assertEqual(self.read("wrdata.txt", "i(vvdd)"), [-3.12e-11, -2.5e-05, -4e-06])

    def test_missing_vector_raises(self):
        with self.assertRaisesRegex(TclError, "no vector v\\(b\\)"):
            self.read("wrdata.txt", "v(b)")

    def test_short_row_raises(self):
        with self.assertRaisesRegex(TclError, "wrdata_short_row.txt:3: 3 values for 4 vectors"):
            self.read("wrdata_short_row.txt", "time")

    def test_not_a_number_raises(self):
        with self.assertRaisesRegex(TclError, "wrdata_not_number.txt:3: not a number"):
            self.read("wrdata_not_number.txt", "time")

    def test_nan_raises(self):
        with self.assertRaises(TclError):
            self.read("wrdata_nan.txt", "time")

    def test_missing_file_raises(self):
        with self.assertRaisesRegex(TclError, "no waveform file"):
            self.read("absent.txt", "time")

    def test_file_without_header_raises(self):
        with self.assertRaisesRegex(TclError, "no vector names"):
            self.read("wrdata_headless.txt", "time")


class ReadLeakage(unittest.TestCase):
    def test_good_log(self):
        log = "Circuit: inv\nleakage 0 -3.12344E-11\nleakage 1 -4.5E-11\n"
        values = [float(value) for value in tcl(f"read_leakage {{{log}}} 2 1.2").split()]
        self.assertEqual(len(values), 2)
        self.assertAlmostEqual(values[0], 37.48128, places=6)
        self.assertAlmostEqual(values[1], 54.0, places=6)

    def test_garbled_value_raises(self):
        with self.assertRaisesRegex(TclError, "no leakage current of state 1"):
            tcl("read_leakage {leakage 0 -3.1E-11\nleakage 1 -4.5E-1x\n} 2 1.2")

    def test_missing_line_raises(self):
        with self.assertRaisesRegex(TclError, "no leakage current of state 1"):
            tcl("read_leakage {leakage 0 -3.1E-11\n} 2 1.2")

    def test_nan_raises(self):
        with self.assertRaises(TclError):
            tcl("read_leakage {leakage 0 -3.1E-11\nleakage 1 nan\n} 2 1.2")


class ReadPorts(unittest.TestCase):
    def test_ports(self):
        self.assertEqual(tcl(f"read_ports {CASES}/inv_1.spice sg13g2_inv_1"), "Y A VDD VSS")

    def test_missing_netlist_raises(self):
        with self.assertRaisesRegex(TclError, "no extracted netlist"):
            tcl(f"read_ports {CASES}/absent.spice sg13g2_inv_1")

    def test_netlist_without_cell_raises(self):
        with self.assertRaisesRegex(TclError, "holds no subcircuit sg13g2_nand2_1"):
            tcl(f"read_ports {CASES}/inv_1.spice sg13g2_nand2_1")

    def test_name_prefix_not_taken(self):
        with self.assertRaisesRegex(TclError, "holds no subcircuit sg13g2_inv"):
            tcl(f"read_ports {CASES}/inv_1.spice sg13g2_inv")

    def test_continued_port_list(self):
        self.assertEqual(tcl(f"read_ports {CASES}/pcd_buf_continued.spice pcd_buf").split(),
                         ["Y", "Y_N", "A", "A_N", "CLK", "CLKB", "VDD", "VSS"])


class Arcs(unittest.TestCase):
    def test_xor2(self):
        self.assertEqual(arcs('X "(A^B)"', "A B"), [
            ("A", "B0", "positive_unate"), ("A", "B1", "negative_unate"),
            ("B", "A0", "positive_unate"), ("B", "A1", "negative_unate")])

    def test_nand2(self):
        self.assertEqual(arcs('Y "!(A&B)"', "A B"), [
            ("A", "B1", "negative_unate"), ("B", "A1", "negative_unate")])

    def test_unknown_operator_raises(self):
        with self.assertRaisesRegex(TclError, "unknown operator"):
            arcs('Y "A+B"', "A B")

    def test_postfix_complement(self):
        try:
            value = tcl("evaluate {A'} {A 1}")
        except TclError:
            return
        self.assertEqual(value, "0", "A' read as A")


class Transitions(unittest.TestCase):
    def test_straight_ramp_span(self):
        self.assertAlmostEqual(number("waveform_span {{0 0} {1 1}}"), 0.6, places=12)

    def test_raised_cosine_span(self):
        span = number("waveform_span [read_waveform [read_config signoff/vireo.toml]]")

        # 20 % between steps 4 and 5 of 16, 80 % between steps 11 and 12
        table = (11 + (0.8 - 0.7778) / 0.0758 - 4 - (0.2 - 0.1464) / 0.0758) / 16
        self.assertAlmostEqual(span, table, places=9)

        # linear steps of 1/16 follow the cosine to within about 0.002 of the edge at each end
        self.assertAlmostEqual(span, 0.4097, delta=0.004)

    def test_clock_transition_50mhz(self):
        self.assertEqual(tcl("clock_transition 50e6"), "4.0967")

    def test_clock_transition_1mhz(self):
        slow = number("clock_transition 1e6")
        fast = number("clock_transition 50e6")

        # each figure is rounded to five digits
        self.assertAlmostEqual(slow, 50 * fast, delta=0.005 + 50 * 0.00005)


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.output = Path(self.folder.name) / "lib" / "nolib_typ_1p20V_25C.lib"

    def assertNoLiberty(self):
        self.assertFalse(self.output.exists())
        self.assertFalse(self.output.with_name(self.output.name + ".tmp").exists())

    def test_missing_extracted_netlist(self):
        config = Path(self.folder.name) / "inv.toml"
        config.write_text(f'include = "{ROOT / "signoff" / "kitref.limits.toml"}"\n'
                          '[library]\ncells = ["sg13g2_inv_1"]\n')
        result = characterise([str(config), "typ_1p20V_25C", str(self.output)], self.folder.name)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no extracted netlist build/extracted/sg13g2_inv_1.spice", result.stderr)
        self.assertNoLiberty()

    def test_unknown_corner(self):
        result = characterise(["signoff/kitref.toml", "nocorner", str(self.output)], ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no corner nocorner", result.stderr)
        self.assertNoLiberty()

    def test_missing_configuration(self):
        config = Path(self.folder.name) / "absent.toml"
        result = characterise([str(config), "typ_1p20V_25C", str(self.output)], ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no configuration", result.stderr)
        self.assertNoLiberty()

    def test_cell_not_in_configuration(self):
        result = characterise(["signoff/kitref.toml", "typ_1p20V_25C", str(self.output),
                               "-cells", "sg13g2_inv_1 pcd_buf"], ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("pcd_buf is not among the cells of signoff/kitref.toml", result.stderr)
        self.assertNoLiberty()

    def test_empty_cell_list(self):
        result = characterise(["signoff/kitref.toml", "typ_1p20V_25C", str(self.output),
                               "-cells", ""], ROOT)
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage", result.stderr)
        self.assertNoLiberty()

    def test_cells_without_list(self):
        result = characterise(["signoff/kitref.toml", "typ_1p20V_25C", str(self.output), "-cells"], ROOT)
        self.assertEqual(result.returncode, 2)
        self.assertNoLiberty()


if __name__ == "__main__":
    unittest.main()
