import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_char import TclError, number, tcl  # noqa: E402

NETLIST = "tests/cases/char/measure/pcd_buf_continued.spice"
SLOW = "{name slow_1p08V_125C process ss vdd 1.08 temp 125}"
TYPICAL = "{name typ_1p20V_25C process tt vdd 1.2 temp 25}"
ONES = "{Y 1.05 Y_N 1.05}"

# waveforms of the loaded cell at 40 points a cycle: each output's 1 peaks at
# vdd unless ones gives its peak in a measured cycle, and its 0 at 0.1 V
SYNTHETIC = """
proc synthetic {ones {missing {}}} {
    set vdd 1.08
    set bits [concat $load::settle $load::bits]
    set settle [llength $load::settle]
    set samples 40
    set table [dict create time {} v(clk) {} v(y) {} v(y_n) {}]
    for {set index 0} {$index <= [llength $bits] * $samples} {incr index} {
        set number [expr {min($index / $samples, [llength $bits] - 1)}]
        set cycle [expr {$number - $settle}]
        set clk [expr {$vdd / 2 * (1 - cos(2 * acos(-1) * $index / $samples))}]
        dict lappend table time [expr {$index / ($samples * $load::frequency)}]
        dict lappend table v(clk) $clk
        foreach output {y y_n} bit {1 0} {
            set peak 0.1
            if {[lindex $bits $number] == $bit} {
                set peak $vdd
                if {[dict exists $ones $output $cycle]} {
                    set peak [dict get $ones $output $cycle]
                }
            }
            dict lappend table v($output) [expr {$peak * $clk / $vdd}]
        }
    }
    return [dict remove $table {*}$missing]
}
"""

# the pool handed each job in turn to one of the workers and called back
# worker by worker, last first, so that the order of the outcomes depends on
# the number of workers; a wire passes at or below the threshold
FAKE_POOL = """
set asked {}
proc ::sim::run {jobs folder workers done} {
    lappend ::asked [lmap job $jobs {dict get [lindex [dict get $job points] 0] wire}]
    for {set worker [expr {$workers - 1}]} {$worker >= 0} {incr worker -1} {
        for {set index $worker} {$index < [llength $jobs]} {incr index $workers} {
            ::$done [lindex $jobs $index] [file join $folder worker_$worker]
        }
    }
}
proc ::load::collect {job place} {
    variable passed
    foreach point [dict get $job points] {
        set wire [dict get $point wire]
        dict set passed $wire [expr {$wire <= $::threshold}]
    }
}
"""


def lowest(ones="", missing=""):
    text = tcl(SYNTHETIC + f"load::lowest_ones [synthetic {{{ones}}} {{{missing}}}] [dict get $cells pcd_buf]")
    values = text.split()
    return dict(zip(values[::2], map(float, values[1::2])))


def search(threshold, workers=1, top=40.0):
    script = (FAKE_POOL + f"set threshold {threshold}\n"
              f"set pcd [dict get $cells pcd_buf]\n"
              f"set wire [load::search pcd_buf $pcd {SLOW} {NETLIST} $pcd {NETLIST} {ONES} {top} "
              f"build/char/load_test {workers}]\n"
              "list $wire $asked")
    return tcl(script)


def wire(threshold, workers=1, top=40.0):
    return float(search(threshold, workers, top).split()[0])


class Level(unittest.TestCase):
    def test_number(self):
        self.assertEqual(number("load::level 0.48 1.08"), 0.48)
        self.assertEqual(number("load::level { 0.48 } 1.08"), 0.48)

    def test_vdd(self):
        self.assertEqual(number("load::level vdd 1.08"), 1.08)

    def test_vdd_less(self):
        self.assertAlmostEqual(number("load::level {vdd - 0.03} 1.08"), 1.05, places=12)
        self.assertAlmostEqual(number("load::level {vdd-3e-2} 1.2"), 1.17, places=12)

    def test_vdd_plus(self):
        self.assertAlmostEqual(number("load::level vdd+0.1 1.08"), 1.18, places=12)

    def test_garbled(self):
        for text in ("vdd less 0.03", "0.48V", "vdd - ", "vdd - 0.0.3", "vdd * 0.9", "{}", "1.05 - vdd"):
            with self.subTest(text=text):
                with self.assertRaisesRegex(TclError, "neither a number nor vdd"):
                    tcl(f"load::level {{{text}}} 1.08")

    def test_not_a_number(self):
        with self.assertRaises(TclError):
            tcl("load::level nan 1.08")


class SlowCorner(unittest.TestCase):
    def test_one_slow_corner(self):
        self.assertEqual(tcl(f"dict get [load::slow_corner {{corner {{{TYPICAL} {SLOW}}}}}] name"),
                         "slow_1p08V_125C")

    def test_configuration(self):
        self.assertEqual(tcl("dict get [load::slow_corner [read_config signoff/vireo.toml]] vdd"), "1.08")

    def test_no_slow_corner(self):
        with self.assertRaisesRegex(TclError, "0 corners of process ss"):
            tcl(f"load::slow_corner {{corner {{{TYPICAL}}}}}")

    def test_two_slow_corners(self):
        other = SLOW.replace("slow_1p08V_125C", "slow_1p62V_125C").replace("1.08", "1.62")
        with self.assertRaisesRegex(TclError, "2 corners of process ss"):
            tcl(f"load::slow_corner {{corner {{{SLOW} {TYPICAL} {other}}}}}")


class StatedOnes(unittest.TestCase):
    CONFIG = ("{cell {{name pcd_and2 levels {Y {0.48 vdd}}} "
              "{name pcd_buf levels {Y {0.48 {vdd - 0.03}} Y_N {0.48 1.04}}}}}")

    def ones(self, config, cell="pcd_buf", outputs="Y Y_N"):
        values = tcl(f"load::stated_ones {config} {cell} {{{outputs}}} 1.08").split()
        return dict(zip(values[::2], map(float, values[1::2])))

    def test_levels_present(self):
        ones = self.ones(self.CONFIG)
        self.assertAlmostEqual(ones["Y"], 1.05, places=12)
        self.assertEqual(ones["Y_N"], 1.04)

    def test_configuration(self):
        ones = self.ones("[read_config signoff/vireo.toml]")
        self.assertAlmostEqual(ones["Y"], 1.05, places=12)
        self.assertAlmostEqual(ones["Y_N"], 1.05, places=12)

    def test_no_cell_entry(self):
        for config in (self.CONFIG, "{library {cells pcd_buf}}"):
            with self.subTest(config=config):
                with self.assertRaisesRegex(TclError, "0 \\[\\[cell\\]\\] entries name pcd_inv"):
                    self.ones(config, cell="pcd_inv")

    def test_output_without_levels(self):
        with self.assertRaisesRegex(TclError, "pcd_buf states no levels of Z"):
            self.ones(self.CONFIG, outputs="Y Z")

    def test_one_level_only(self):
        with self.assertRaisesRegex(TclError, "a highest 0 and a lowest 1 are needed"):
            self.ones("{cell {{name pcd_buf levels {Y 0.48 Y_N {0.48 vdd}}}}}")


class LowestOnes(unittest.TestCase):
    # measured bits 0 0 1 1 1 0 1 0 0: Y carries the 1 in cycles 2, 3, 4 and 6, Y_N in the others

    def test_clean(self):
        ones = lowest()
        self.assertAlmostEqual(ones["Y"], 1.08, places=9)
        self.assertAlmostEqual(ones["Y_N"], 1.08, places=9)

    def test_lowest_on_either_output(self):
        for y, y_n in ((0.90, 0.95), (0.95, 0.90)):
            with self.subTest(y=y, y_n=y_n):
                ones = lowest(f"y {{3 {y}}} y_n {{5 {y_n}}}")
                self.assertAlmostEqual(ones["Y"], y, places=9)
                self.assertAlmostEqual(ones["Y_N"], y_n, places=9)

    def test_lowest_cycle_in_both_orders(self):
        for first, second in ((0.90, 0.95), (0.95, 0.90)):
            with self.subTest(first=first, second=second):
                ones = lowest(f"y {{2 {first} 6 {second}}} y_n {{0 {first} 8 {second}}}")
                self.assertAlmostEqual(ones["Y"], 0.90, places=9)
                self.assertAlmostEqual(ones["Y_N"], 0.90, places=9)

    def test_settle_and_zero_cycles_ignored(self):
        # Y is 1 in settle cycle -1, and a lowered Y in cycle 0 is no 1 of Y
        ones = lowest("y {-1 0.5 0 0.5} y_n {-2 0.5 2 0.5}")
        self.assertAlmostEqual(ones["Y"], 1.08, places=9)
        self.assertAlmostEqual(ones["Y_N"], 1.08, places=9)

    def test_missing_vector(self):
        for name in ("v(y_n)", "v(y)", "time"):
            with self.subTest(name=name):
                with self.assertRaisesRegex(TclError, "no vector"):
                    lowest(missing=name)

    def test_short_table(self):
        with self.assertRaisesRegex(TclError, "no sample of"):
            tcl(SYNTHETIC + "set table [synthetic {}]\n"
                "dict for {name values} $table {dict set table $name [lrange $values 0 200]}\n"
                "load::lowest_ones $table [dict get $cells pcd_buf]")


class Passes(unittest.TestCase):
    def passes(self, y, y_n):
        return tcl(f"load::passes {{Y {y} Y_N {y_n}}} {ONES}")

    def test_just_below_the_stated_one(self):
        self.assertEqual(self.passes(1.049999, 1.08), "0")
        self.assertEqual(self.passes(1.08, 1.049999), "0")

    def test_exactly_at_the_stated_one(self):
        self.assertEqual(self.passes(1.05, 1.05), "1")
        self.assertEqual(self.passes(1.08, 1.050001), "1")


class Probes(unittest.TestCase):
    def steps(self, low, high):
        return [int(step) for step in tcl(f"load::probe_steps {low} {high}").split()]

    def test_even_probes(self):
        self.assertEqual(self.steps(0, 9), [1, 2, 3, 4, 5, 6, 7, 8])
        self.assertEqual(self.steps(0, 4000), [444, 889, 1333, 1778, 2222, 2667, 3111, 3556])
        self.assertEqual(self.steps(100, 118), [102, 104, 106, 108, 110, 112, 114, 116])

    def test_narrow_bracket(self):
        self.assertEqual(self.steps(7, 10), [8, 9])
        self.assertEqual(self.steps(7, 9), [8])
        self.assertEqual(self.steps(7, 8), [])

    def narrow(self, steps, outcomes, low=0, high=9):
        return [int(value) for value in tcl(f"load::narrow {low} {high} {{{steps}}} {{{outcomes}}}").split()]

    def test_first_fail(self):
        self.assertEqual(self.narrow("1 2 3 4 5 6 7 8", "1 1 1 0 0 0 0 0"), [3, 4])

    def test_all_pass_or_fail(self):
        self.assertEqual(self.narrow("1 2 3 4 5 6 7 8", "1 1 1 1 1 1 1 1"), [8, 9])
        self.assertEqual(self.narrow("1 2 3 4 5 6 7 8", "0 0 0 0 0 0 0 0"), [0, 1])

    def test_non_monotonic(self):
        self.assertEqual(self.narrow("1 2 3 4 5 6 7 8", "1 0 1 1 0 1 1 0"), [1, 2])
        self.assertEqual(self.narrow("1 2 3 4 5 6 7 8", "0 1 1 1 1 1 1 1"), [0, 1])


class Search(unittest.TestCase):
    def test_largest_step_at_or_below_threshold(self):
        for threshold, expected in ((8.756, 8.75), (8.7500001, 8.75), (8.7499999, 8.74),
                                    (0.005, 0.0), (39.995, 39.99), (17.3, 17.3)):
            with self.subTest(threshold=threshold):
                self.assertAlmostEqual(wire(threshold), expected, places=9)

    def test_workers(self):
        for threshold in (8.756, 23.4567):
            with self.subTest(threshold=threshold):
                self.assertEqual(search(threshold, 1), search(threshold, 8))

    def test_top_passes(self):
        self.assertEqual(wire(40.0), 40.0)
        self.assertEqual(wire(100.0, top=12.345), 12.34)

    def test_no_wire_fails(self):
        with self.assertRaisesRegex(TclError, "misses its stated 1 .* with no wire"):
            search(-0.001)

    def test_deck_of_one_point(self):
        script = (f"set pcd [dict get $cells pcd_buf]\n"
                  f"set job [load::job pcd_buf $pcd {SLOW} {NETLIST} $pcd {NETLIST} "
                  "[list [load::point 8.75]]]\n"
                  "list [dict get [lindex [dict get $job points] 0] params wire] [join [dict get $job deck] \\n]")
        text = tcl(script)
        self.assertTrue(text.startswith("8.75e-15 "))
        for line in ("xdriver in in_n source source_n clk clkb vdd vss pcd_buf",
                     "xcell y y_n in in_n clk clkb vdd vss pcd_buf",
                     "cwire_y y vss {wire}", "cwire_y_n y_n vss {wire}",
                     "xreceiver received received_n y y_n clk clkb vdd vss pcd_buf",
                     "xend end end_n received received_n clk clkb vdd vss pcd_buf",
                     "alterparam wire=8.75e-15", "tran 1.25e-11 5.5e-08 0 1.25e-11",
                     "wrdata point_0.txt v(clk) v(y) v(y_n)"):
            with self.subTest(line=line):
                self.assertIn(f"\n{line}\n", text)


if __name__ == "__main__":
    unittest.main()
