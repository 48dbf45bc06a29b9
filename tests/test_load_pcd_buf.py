import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty  # noqa: E402
import load_pcd_buf  # noqa: E402
import test_chain_levels  # noqa: E402
from test_chain_levels import chain_vectors, write_raw  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "load")
CASE_LIBERTY = os.path.join(CASES, "pcd_buf_slow.lib")
VDD = test_chain_levels.VDD
CYCLES = len(test_chain_levels.BITS)
LOADS = {"Y": (11.0, 2.26), "Y_N": (10.9, 2.2)}

# stage indices of the synthetic chain: driver, loaded cell, receiver
DRIVER, LOADED, RECEIVER = 0, 1, 2


def case_text():
    with open(CASE_LIBERTY) as stream:
        return stream.read()


def rails(stage=None, cycle=None, value=None, clean=VDD, count=3):
    """Peaks per stage and cycle, all clean but one."""
    table = [[clean] * CYCLES for _ in range(count)]
    if stage is not None:
        table[stage][cycle] = value
    return table


def stage(zero=0.1, one=VDD):
    return {"zero": [zero] * CYCLES, "one": [one] * CYCLES}


class LibertyLoads(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "case.lib")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_case_liberty(self):
        loads = load_pcd_buf.liberty_loads(CASE_LIBERTY, 1.08)
        self.assertEqual(sorted(loads), ["Y", "Y_N"])
        for output, (limit, receiver) in LOADS.items():
            self.assertAlmostEqual(loads[output][0], limit, places=9)
            self.assertAlmostEqual(loads[output][1], receiver, places=9)

    def test_missing_file(self):
        with self.assertRaises(liberty.LibertyError):
            load_pcd_buf.liberty_loads(os.path.join(CASES, "absent.lib"), 1.08)

    def test_missing_max_capacitance(self):
        path = self.write(case_text().replace("max_capacitance : 0.0109;", ""))
        with self.assertRaisesRegex(liberty.LibertyError, "max_capacitance"):
            load_pcd_buf.liberty_loads(path, 1.08)

    def test_missing_pin_capacitance(self):
        path = self.write(case_text().replace("capacitance : 0.0022;", ""))
        with self.assertRaises(liberty.LibertyError):
            load_pcd_buf.liberty_loads(path, 1.08)

    def test_zero_max_capacitance(self):
        path = self.write(case_text().replace("max_capacitance : 0.011;", "max_capacitance : 0;"))
        with self.assertRaises(liberty.LibertyError):
            load_pcd_buf.liberty_loads(path, 1.08)

    def test_other_capacitance_unit(self):
        for unit in ("(1,ff)", "(10,pf)"):
            with self.subTest(unit=unit):
                path = self.write(case_text().replace("(1,pf)", unit))
                with self.assertRaisesRegex(liberty.LibertyError, "1 pF is expected"):
                    load_pcd_buf.liberty_loads(path, 1.08)

    def test_nominal_voltage_just_inside_and_past(self):
        self.assertIn("Y", load_pcd_buf.liberty_loads(CASE_LIBERTY, 1.08 * (1 + 5e-7)))
        for vdd in (1.08 * (1 + 2e-6), 1.2):
            with self.subTest(vdd=vdd):
                with self.assertRaisesRegex(load_pcd_buf.LoadError, "written for 1.08 V"):
                    load_pcd_buf.liberty_loads(CASE_LIBERTY, vdd)


class Wires(unittest.TestCase):
    def test_wire_makes_up_the_limit(self):
        wires = load_pcd_buf.wires(LOADS)
        self.assertAlmostEqual(wires["Y"], 8.74, places=9)
        self.assertAlmostEqual(wires["Y_N"], 8.7, places=9)
        over = load_pcd_buf.wires(LOADS, 1.1)
        self.assertAlmostEqual(over["Y"], 12.1 - 2.26, places=9)
        self.assertAlmostEqual(over["Y_N"], 11.99 - 2.2, places=9)

    def test_pin_just_below_and_above_the_limit(self):
        for factor in (1.0, 1.1):
            limit = factor * 11.0
            with self.subTest(factor=factor, side="below"):
                wires = load_pcd_buf.wires({"Y": (11.0, limit - 1e-6)}, factor)
                self.assertAlmostEqual(wires["Y"], 1e-6, delta=1e-9)
            with self.subTest(factor=factor, side="above"):
                with self.assertRaisesRegex(load_pcd_buf.LoadError, "receiver's A pin"):
                    load_pcd_buf.wires({"Y": (11.0, limit + 1e-6)}, factor)


class DataSource(unittest.TestCase):
    def test_every_change_and_no_other(self):
        bits = load_pcd_buf.SETTLE + load_pcd_buf.BITS
        self.assertEqual(bits, (0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0))
        expected = ("0 0 {0.999/freq} 0 {1/freq} 1 {1.999/freq} 1 {2/freq} 0 "
                    "{3.999/freq} 0 {4/freq} 1 {6.999/freq} 1 {7/freq} 0 "
                    "{7.999/freq} 0 {8/freq} 1 {8.999/freq} 1 {9/freq} 0")
        self.assertEqual(load_pcd_buf.data_source(bits, 200e6), expected)

    def test_first_bit_high(self):
        self.assertEqual(load_pcd_buf.data_source((1, 1, 0), 1e6), "0 1 {1.999/freq} 1 {2/freq} 0")

    def test_steady_bits(self):
        self.assertEqual(load_pcd_buf.data_source((0, 0, 0, 0), 1e6), "0 0")

    def test_no_repeat(self):
        text = load_pcd_buf.data_source(load_pcd_buf.SETTLE + load_pcd_buf.BITS, 200e6)
        self.assertNotIn("r=", text.replace(" ", ""))


class Misses(unittest.TestCase):
    HALF = VDD / 2

    def count(self, index, **levels):
        stages = [stage(), stage(), stage()]
        stages[index] = stage(**levels)
        return load_pcd_buf.misses(stages, VDD)

    def test_clean_stages(self):
        self.assertEqual(load_pcd_buf.misses([stage(), stage(), stage()], VDD), 0)

    def test_zero_just_below_and_at_half_vdd(self):
        for index in (LOADED, RECEIVER):
            with self.subTest(index=index):
                self.assertEqual(self.count(index, zero=self.HALF - 1e-6), 0)
                self.assertEqual(self.count(index, zero=self.HALF), CYCLES)

    def test_one_just_above_and_at_half_vdd(self):
        for index in (LOADED, RECEIVER):
            with self.subTest(index=index):
                self.assertEqual(self.count(index, one=self.HALF + 1e-6), 0)
                self.assertEqual(self.count(index, one=self.HALF), CYCLES)

    def test_driver_miss_not_counted(self):
        self.assertEqual(self.count(DRIVER, zero=VDD, one=0.1), 0)

    def test_one_count_per_cycle(self):
        stages = [stage(), stage(), stage()]
        stages[LOADED]["zero"][3] = VDD
        stages[LOADED]["one"][3] = 0.1
        stages[RECEIVER]["one"][3] = 0.1
        stages[RECEIVER]["zero"][5] = VDD
        self.assertEqual(load_pcd_buf.misses(stages, VDD), 3)


class Evaluate(unittest.TestCase):
    def figures(self, zero=None, one=None, over_one=None, vdd=VDD):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        write_raw(os.path.join(folder, load_pcd_buf.RAW_NAMES["limit"]),
                  chain_vectors(zero=zero or rails(clean=0.1), one=one or rails(), stages=3))
        write_raw(os.path.join(folder, load_pcd_buf.RAW_NAMES["over"]),
                  chain_vectors(one=over_one or rails(), stages=3))
        text = load_pcd_buf.evaluate(folder, vdd, load_pcd_buf.wires(LOADS),
                                     load_pcd_buf.wires(LOADS, load_pcd_buf.OVER), LOADS)
        return dict(line.split(" = ") for line in text.splitlines())

    def test_clean_chain(self):
        figures = self.figures()
        self.assertEqual(figures["drop1"], "0.000000")
        self.assertEqual(figures["high0"], "0.100000")
        self.assertEqual(figures["misses"], "0")
        self.assertEqual(figures["max_capacitance_y_n_ff"], "10.9")
        self.assertEqual(figures["wire_y_ff"], "8.74")
        self.assertEqual(figures["wire_over_y_ff"], "9.84")

    def test_lower_one_in_both_orders(self):
        # cycle 1 has d = 0, so Y_N carries the 1, and cycle 2 has d = 1, so Y does
        for y_n, y in ((1.15, 1.10), (1.10, 1.15)):
            with self.subTest(y=y, y_n=y_n):
                one = rails()
                one[LOADED][1], one[LOADED][2] = y_n, y
                figures = self.figures(one=one)
                self.assertEqual(figures["low1"], "1.100000")
                self.assertEqual(figures["drop1"], "0.100000")
                self.assertEqual(figures["receiver_low1"], "1.200000")

    def test_higher_zero_in_both_orders(self):
        # cycle 1 holds Y at 0 and cycle 2 holds Y_N at 0
        for y, y_n in ((0.30, 0.35), (0.35, 0.30)):
            with self.subTest(y=y, y_n=y_n):
                zero = rails(clean=0.1)
                zero[LOADED][1], zero[LOADED][2] = y, y_n
                self.assertEqual(self.figures(zero=zero)["high0"], "0.350000")

    def test_stages_kept_apart(self):
        one = rails(DRIVER, 4, 0.9)
        one[RECEIVER][5] = 1.0
        figures = self.figures(zero=rails(RECEIVER, 6, 0.4, clean=0.1), one=one)
        self.assertEqual(figures["low1"], "1.200000")
        self.assertEqual(figures["receiver_low1"], "1.000000")
        self.assertEqual(figures["high0"], "0.100000")
        self.assertEqual(figures["receiver_high0"], "0.400000")

    def test_receiver_miss_counted(self):
        figures = self.figures(one=rails(RECEIVER, 3, VDD / 2 - 0.001))
        self.assertEqual(figures["misses"], "1")
        self.assertEqual(figures["drop1"], "0.000000")

    def test_over_run(self):
        figures = self.figures(one=rails(LOADED, 5, 1.18), over_one=rails(LOADED, 2, 1.15))
        self.assertEqual(figures["drop1"], "0.020000")
        self.assertEqual(figures["drop1_over"], "0.050000")

    def test_supply_other_than_vdd(self):
        with self.assertRaisesRegex(load_pcd_buf.LoadError, "runs at 1.2 V"):
            self.figures(vdd=1.08)

    def test_missing_raw(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        write_raw(os.path.join(folder, load_pcd_buf.RAW_NAMES["limit"]), chain_vectors(stages=3))
        with self.assertRaisesRegex(load_pcd_buf.chain_pcd.LevelError, "cannot read"):
            load_pcd_buf.evaluate(folder, VDD, {}, {}, LOADS)

    def test_garbled_raw(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        for name in load_pcd_buf.RAW_NAMES.values():
            with open(os.path.join(folder, name), "wb") as stream:
                stream.write(b"Title: load\nNo. Variables: x\nBinary:\n\x00\x01")
        with self.assertRaises(load_pcd_buf.chain_pcd.LevelError):
            load_pcd_buf.evaluate(folder, VDD, {}, {}, LOADS)

    def test_raw_without_receiver(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        for name in load_pcd_buf.RAW_NAMES.values():
            write_raw(os.path.join(folder, name), chain_vectors(stages=2))
        with self.assertRaisesRegex(load_pcd_buf.chain_pcd.LevelError, r"v\(a4\) is missing"):
            load_pcd_buf.evaluate(folder, VDD, {}, {}, LOADS)


class Deck(unittest.TestCase):
    def test_wires_in_farads(self):
        with tempfile.TemporaryDirectory() as folder:
            header, cells = os.path.join(CASES, "header.spice"), os.path.join(CASES, "pcd_buf_resistive.spice")
            path = load_pcd_buf.write_deck(folder, header, cells, 1.08, 200e6,
                                           load_pcd_buf.wires(LOADS), load_pcd_buf.wires(LOADS, 1.1))
            with open(path) as stream:
                deck = stream.read()
        self.assertTrue(deck.startswith("pcd_buf outputs loaded"))
        self.assertIn(f".include {os.path.abspath(cells)}\n", deck)
        self.assertIn(".param wire_y=8.74e-15\n", deck)
        self.assertIn(".param wire_y_n=8.7e-15\n", deck)
        self.assertIn("alterparam wire_y=9.84e-15\n", deck)
        self.assertIn("alterparam wire_y_n=9.79e-15\n", deck)
        self.assertIn("cwire_y a3 vss {wire_y}\n", deck)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(load_pcd_buf.spice.SpiceError, "absent.spice is missing"):
                load_pcd_buf.write_deck(folder, os.path.join(CASES, "header.spice"),
                                        os.path.join(folder, "absent.spice"), 1.08, 200e6,
                                        {"Y": 1.0, "Y_N": 1.0}, {"Y": 1.1, "Y_N": 1.1})


class Main(unittest.TestCase):
    def setUp(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        self.settings = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.08", "SIGNOFF_FREQ": "200e6",
                         "SIGNOFF_HEADER": os.path.join(CASES, "header.spice"),
                         "SIGNOFF_NETLIST": os.path.join(CASES, "pcd_buf_resistive.spice")}

    def main(self, settings, argv=("--liberty", CASE_LIBERTY), simulate=False):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(settings)
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment, clear=True), \
                mock.patch.object(load_pcd_buf.spice, "run", wraps=load_pcd_buf.spice.run) as run, \
                redirect_stdout(output), redirect_stderr(errors):
            if not simulate:
                run.side_effect = AssertionError("ngspice started")
            status = load_pcd_buf.main(list(argv))
        return status, output.getvalue(), errors.getvalue()

    def test_unset_variable(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_FREQ", "SIGNOFF_HEADER"):
            with self.subTest(name=name):
                settings = {key: value for key, value in self.settings.items() if key != name}
                status, _, errors = self.main(settings)
                self.assertEqual(status, 2)
                self.assertIn(f"{name} is not set", errors)

    def test_garbled_frequency(self):
        for text in ("200MHz", "0", "-2e8", "nan"):
            with self.subTest(text=text):
                status, output, _ = self.main(dict(self.settings, SIGNOFF_FREQ=text))
                self.assertEqual(status, 2)
                self.assertEqual(output, "")

    def test_garbled_supply(self):
        status, _, _ = self.main(dict(self.settings, SIGNOFF_VDD="1.08V"))
        self.assertEqual(status, 2)

    def test_no_corner_for_the_default_liberty(self):
        status, _, errors = self.main(self.settings, argv=())
        self.assertEqual(status, 2)
        self.assertIn("SIGNOFF_CORNER is not set", errors)

    def test_liberty_for_another_supply(self):
        status, _, errors = self.main(dict(self.settings, SIGNOFF_VDD="1.2"))
        self.assertEqual(status, 2)
        self.assertIn("written for 1.08 V", errors)

    @unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
    def test_resistive_cell_run(self):
        # a follower through 100 kohm loses more of its 1 on the larger wire
        status, output, errors = self.main(self.settings, simulate=True)
        self.assertEqual(status, 0, errors)
        for name in load_pcd_buf.RAW_NAMES.values():
            self.assertTrue(os.path.isfile(os.path.join(self.settings["SIGNOFF_DIR"], name)))
        figures = dict(line.split(" = ") for line in output.splitlines())
        self.assertEqual(figures["misses"], "0")
        self.assertGreater(float(figures["drop1"]), 0.01)
        self.assertGreater(float(figures["drop1_over"]), float(figures["drop1"]))
        self.assertLess(float(figures["high0"]), 0.54)


if __name__ == "__main__":
    unittest.main()
