import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "energy")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import energy  # noqa: E402
import energy_pcd_buf  # noqa: E402
from test_chain_levels import write_raw  # noqa: E402

LIBERTY = os.path.join(CASES, "pcd_buf_clock.lib")
FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY
START, STOP = 2e-6, 10e-6
CYCLES = 8


def run_sources(folder):
    """Runs the hand-check deck once and returns its raw vectors and measures."""
    shutil.copy(os.path.join(CASES, "sources.sp"), folder)
    log = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if log.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{log.stdout[-2000:]}{log.stderr[-2000:]}")
    return energy.read_raw(os.path.join(folder, "sources.raw")), energy.read_measures(log.stdout)


class HandCalculation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.vectors, cls.measures = run_sources(cls.folder)
        cls.time = energy.vector(cls.vectors, "time")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def per_cycle(self, node, source):
        voltage = energy.vector(self.vectors, f"v({node})")
        current = energy.vector(self.vectors, f"i({source})")
        return energy.delivered(self.time, voltage, current, START, STOP) / CYCLES

    def test_series_rc(self):
        amplitude, resistance, capacitance = 1.0, 1e3, 100e-12
        reactance = 1 / (2 * math.pi * FREQUENCY * capacitance)
        hand = amplitude ** 2 * resistance / (2 * (resistance ** 2 + reactance ** 2)) / FREQUENCY
        found = self.per_cycle("rc_top", "vrc")
        self.assertLess(abs(found - hand) / hand, 0.005)
        self.assertGreater(abs(found - hand / 2) / hand, 0.4)
        self.assertGreater(abs(found - 2 * hand) / hand, 0.4)

    def test_measure_agrees_with_numpy(self):
        value, start, stop = energy.measure(self.measures, "integ_rc")
        cycles = energy.window_cycles(start, stop, PERIOD, self.time)
        self.assertEqual(cycles, CYCLES)
        percent = energy.agree_pct(value / cycles, self.per_cycle("rc_top", "vrc"))
        self.assertTrue(energy.agrees(percent))

    def test_returned_energy_keeps_its_sign(self):
        # 1 V drives 0.5 V through 1 k: the strong source delivers twice what
        # the resistor burns and the weak one takes half of it back
        burnt = 0.5 ** 2 / (2 * 1e3) / FREQUENCY
        strong = self.per_cycle("strong", "vstrong")
        weak = self.per_cycle("weak", "vweak")
        self.assertAlmostEqual(strong / burnt, 2.0, delta=0.01)
        self.assertAlmostEqual(weak / burnt, -1.0, delta=0.01)
        value, _, _ = energy.measure(self.measures, "integ_weak")
        self.assertLess(value, 0)
        self.assertTrue(energy.agrees(energy.agree_pct(value / CYCLES, weak)))

    def test_capacitor_zero_recovery(self):
        capacitance, vdd = 1e-12, 1.2
        current = energy.vector(self.vectors, "i(vcap)")
        found = energy.zero_recovery(self.time, current, vdd, START, STOP) / CYCLES
        full = capacitance * vdd ** 2
        self.assertLess(abs(found - full) / full, 0.005)
        self.assertGreater(abs(found - full / 2) / full, 0.4)

        # the net figure of an ideal capacitor is nothing
        self.assertLess(abs(self.per_cycle("cap", "vcap")), 1e-4 * full)

        # the source's own integral over its delivering intervals is half of it
        voltage = energy.vector(self.vectors, "v(cap)")
        delivering = numpy.maximum(-voltage * current, 0.0)
        own = energy.chain_pcd.integral(self.time, delivering, START, STOP) / CYCLES
        self.assertLess(abs(own - full / 2) / full, 0.005)


def clock_record(cycles=10, points=100, frequency=FREQUENCY, vdd=1.2):
    time = numpy.linspace(0, cycles / frequency, cycles * points + 1)
    return time, vdd / 2 * (1 - numpy.cos(2 * numpy.pi * frequency * time))


class Window(unittest.TestCase):
    def setUp(self):
        self.time, _ = clock_record(cycles=20)

    def cycles(self, start_cycles, count):
        return energy.window_cycles(start_cycles * PERIOD, (start_cycles + count) * PERIOD,
                                    PERIOD, self.time)

    def test_whole_periods(self):
        self.assertEqual(self.cycles(2, 8), 8)
        self.assertEqual(self.cycles(4, 16), 16)

    def test_seven_cycles_refused(self):
        with self.assertRaisesRegex(energy.EnergyError, "7 cycles, not whole periods of 8"):
            self.cycles(2, 7)

    def test_nine_cycles_refused(self):
        with self.assertRaisesRegex(energy.EnergyError, "9 cycles, not whole periods of 8"):
            self.cycles(2, 9)

    def test_settling_just_inside_and_past(self):
        self.assertEqual(self.cycles(2, 8), 8)
        with self.assertRaisesRegex(energy.EnergyError, "at least 2 settling cycles"):
            self.cycles(1, 8)

    def test_part_cycle_just_inside_and_past(self):
        inside = energy.CYCLE_TOLERANCE * 0.5
        past = energy.CYCLE_TOLERANCE * 2
        self.assertEqual(self.cycles(2, 8 + inside), 8)
        with self.assertRaisesRegex(energy.EnergyError, "not a whole number"):
            self.cycles(2, 8 + past)
        with self.assertRaisesRegex(energy.EnergyError, "not on a cycle boundary"):
            self.cycles(2 + past, 8)

    def test_outside_the_record(self):
        with self.assertRaisesRegex(energy.EnergyError, "not inside the record"):
            self.cycles(16, 8)


class Period(unittest.TestCase):
    def test_sinusoid(self):
        time, clock = clock_record()
        self.assertAlmostEqual(energy.clock_period(time, clock, 1.2) / PERIOD, 1.0, places=6)

    def test_uneven_crossings(self):
        time, clock = clock_record()
        warped = time + 0.05 * PERIOD * numpy.sin(numpy.pi * time / time[-1])
        with self.assertRaisesRegex(energy.EnergyError, "not evenly spaced"):
            energy.clock_period(warped, clock, 1.2)

    def test_one_crossing(self):
        time, clock = clock_record(cycles=1)
        with self.assertRaisesRegex(energy.EnergyError, "fewer than twice"):
            energy.clock_period(time, clock, 1.2)


class Agreement(unittest.TestCase):
    def test_just_inside_and_past_two_percent(self):
        self.assertTrue(energy.agrees(energy.agree_pct(101.99, 100.0)))
        self.assertFalse(energy.agrees(energy.agree_pct(102.01, 100.0)))
        self.assertTrue(energy.agrees(energy.agree_pct(98.01, 100.0)))
        self.assertFalse(energy.agrees(energy.agree_pct(97.99, 100.0)))

    def test_reference_sets_the_scale(self):
        self.assertAlmostEqual(energy.agree_pct(1.0, 2.0), 50.0)
        self.assertAlmostEqual(energy.agree_pct(2.0, 1.0), 100.0)

    def test_negative_energies(self):
        self.assertAlmostEqual(energy.agree_pct(-1.01, -1.0), 1.0)
        self.assertAlmostEqual(energy.agree_pct(1.0, -1.0), 200.0)

    def test_zero_reference(self):
        with self.assertRaisesRegex(energy.EnergyError, "exactly 0"):
            energy.agree_pct(1.0, 0.0)


class Measures(unittest.TestCase):
    def test_lines(self):
        text = ("integ_clk_1e6       =  2.71224e-15 from=  2.00000e-06 to=  1.00000e-05\n"
                "integ_clkb_table_1e6=  -2.07382e-16 from=  2.00000e-06 to=  1.00000e-05\n"
                "No. of Data Rows : 10065\n")
        found = energy.read_measures(text)
        self.assertEqual(found["integ_clk_1e6"], (2.71224e-15, 2e-6, 1e-5))
        self.assertEqual(found["integ_clkb_table_1e6"][0], -2.07382e-16)

    def test_garbled_value(self):
        with self.assertRaisesRegex(energy.EnergyError, "not a number"):
            energy.read_measures("integ_clk = 2.7e-1x5 from= 0 to= 1e-6\n")

    def test_garbled_line(self):
        with self.assertRaisesRegex(energy.EnergyError, "cannot read the measure line"):
            energy.read_measures("integ_clk = 2.7e-15 from= 0\n")

    def test_failed_measure(self):
        with self.assertRaisesRegex(energy.EnergyError, "cannot read the measure line"):
            energy.read_measures("integ_clk = failed from= 0 to=\n")

    def test_printed_twice(self):
        line = "integ_clk = 1e-15 from= 0 to= 1e-6\n"
        with self.assertRaisesRegex(energy.EnergyError, "printed twice"):
            energy.read_measures(line + line)

    def test_missing(self):
        with self.assertRaisesRegex(energy.EnergyError, "integ_clkb is missing"):
            energy.measure({}, "integ_clkb")


class RawFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        time, clock = clock_record()
        self.vectors = {"time": time, "v(clk)": clock, "i(vclk)": -1e-6 * numpy.sin(time)}
        self.path = os.path.join(self.folder, "case.raw")
        write_raw(self.path, self.vectors)

    def test_missing_file(self):
        with self.assertRaisesRegex(energy.EnergyError, "cannot read raw file"):
            energy.read_raw(os.path.join(self.folder, "none.raw"))

    def test_truncated_file(self):
        with open(self.path, "rb") as handle:
            data = handle.read()
        with open(self.path, "wb") as handle:
            handle.write(data[:-12])
        with self.assertRaisesRegex(energy.EnergyError, "data bytes"):
            energy.read_raw(self.path)

    def test_text_instead_of_raw(self):
        with open(self.path, "w") as handle:
            handle.write("integ_clk = 1e-15\n")
        with self.assertRaisesRegex(energy.EnergyError, "not an ngspice binary raw file"):
            energy.read_raw(self.path)

    def test_missing_vector(self):
        vectors = energy.read_raw(self.path)
        self.assertEqual(len(energy.vector(vectors, "v(clk)")), len(self.vectors["time"]))
        with self.assertRaisesRegex(energy.EnergyError, r"vector i\(vclkb\) is missing"):
            energy.vector(vectors, "i(vclkb)")

    def test_time_not_increasing(self):
        time = numpy.array([0.0, 1.0, 1.0, 2.0])
        with self.assertRaisesRegex(energy.EnergyError, "not strictly increasing"):
            energy.delivered(time, numpy.ones(4), numpy.ones(4), 0.0, 2.0)


def bench_folder(folder, agreements, vdd=1.2, frequencies=energy_pcd_buf.FREQUENCIES):
    """A run folder of the energy bench with synthetic clocks.

    Every source delivers a net energy of 1 fJ per cycle, and agreements[source]
    sets how far the printed measure of that source lies from it, in percent.
    """
    lines = []
    for text in frequencies.values():
        frequency = float(text)
        time, clock = clock_record(cycles=10, points=400, frequency=frequency, vdd=vdd)
        vectors = {"time": time, "v(vdd)": numpy.full_like(time, vdd)}
        for sources in energy_pcd_buf.GROUPS.values():
            for source in sources:
                # a sinusoidal current in phase with the clock's swing delivers
                # exactly 1 fJ per cycle
                swing = clock - vdd / 2
                amplitude = 1e-15 * frequency / (vdd / 2) ** 2 * 2
                vectors[f"v({source})"] = clock
                vectors[f"i(v{source})"] = -amplitude * swing
                value = 8e-15 * (1 + agreements.get(source, 0.0) / 100)
                lines.append(f"integ_{source}_{text} = {value:.9e} from= {2 / frequency:.6e} "
                             f"to= {10 / frequency:.6e}")
        write_raw(os.path.join(folder, energy_pcd_buf.raw_name(text)), vectors)
    with open(os.path.join(folder, energy_pcd_buf.LOG_NAME), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_post(folder, liberty=LIBERTY, vdd="1.2"):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = energy_pcd_buf.main([folder, "--liberty", liberty, "--vdd", vdd])
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_net_energy_of_synthetic_sources(self):
        bench_folder(self.folder, {})
        status, figures, error = run_post(self.folder)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["energy_50mhz_fj"], 2.0, delta=0.002)
        self.assertAlmostEqual(figures["energy_fj"], figures["energy_50mhz_fj"])
        self.assertLess(figures["agree_pct"], 0.1)

    def test_worst_agreement_in_both_orders(self):
        bench_folder(self.folder, {"clk": 1.5, "clkb_driven": 0.5})
        _, first, _ = run_post(self.folder)
        bench_folder(self.folder, {"clk": 0.5, "clkb_driven": 1.5})
        _, second, _ = run_post(self.folder)
        self.assertAlmostEqual(first["agree_pct"], 1.5, delta=0.01)
        self.assertAlmostEqual(second["agree_pct"], 1.5, delta=0.01)

    def test_liberty_point(self):
        bench_folder(self.folder, {})
        status, figures, error = run_post(self.folder)
        self.assertEqual(status, 0, error)
        table = energy_pcd_buf.liberty_energy(LIBERTY, 4.0967, 1.2)
        self.assertAlmostEqual(figures["liberty_50mhz_fj"], table, places=4)
        self.assertAlmostEqual(figures["liberty_pct"], energy.agree_pct(2.0, table), delta=0.1)

    def test_worst_table_point_in_both_orders(self):
        bench_folder(self.folder, {})
        with open(LIBERTY) as handle:
            text = handle.read()
        for values in ("0.001, 0.002, 0.002, 0.002", "0.002, 0.002, 0.002, 0.001"):
            # the bench's 2 fJ everywhere, against a table that is 2 fJ at three
            # points and 1 fJ at the first or the last
            case = text.replace('values ("0.0033, 0.004, 0.0032, 0.0031")', f'values ("{values}")')
            for old in ('"-0.003, -0.003, -0.0032, -0.0031"', '"0.0061, 0.006, 0.0062, 0.0062"',
                        '"-0.0058, -0.0055, -0.0061, -0.0061"'):
                case = case.replace(old, '"0, 0, 0, 0"')
            path = os.path.join(self.folder, "case.lib")
            with open(path, "w") as handle:
                handle.write(case)
            status, figures, error = run_post(self.folder, liberty=path)
            self.assertEqual(status, 0, error)
            self.assertAlmostEqual(figures["liberty_worst_pct"], 100.0, delta=0.2)
            self.assertAlmostEqual(figures["liberty_pct"], 0.0, delta=0.2)

    def test_missing_raw_file(self):
        bench_folder(self.folder, {})
        os.remove(os.path.join(self.folder, energy_pcd_buf.raw_name("10e6")))
        status, _, error = run_post(self.folder)
        self.assertEqual(status, 2)
        self.assertIn("cannot read raw file", error)

    def test_missing_measure(self):
        bench_folder(self.folder, {})
        log = os.path.join(self.folder, energy_pcd_buf.LOG_NAME)
        with open(log) as handle:
            lines = [line for line in handle if not line.startswith("integ_clkb_table_5e6")]
        with open(log, "w") as handle:
            handle.writelines(lines)
        status, _, error = run_post(self.folder)
        self.assertEqual(status, 2)
        self.assertIn("integ_clkb_table_5e6 is missing", error)

    def test_missing_log(self):
        bench_folder(self.folder, {})
        os.remove(os.path.join(self.folder, energy_pcd_buf.LOG_NAME))
        status, _, error = run_post(self.folder)
        self.assertEqual(status, 2)
        self.assertIn("cannot read", error)

    def test_wrong_corner_vdd(self):
        bench_folder(self.folder, {}, vdd=1.08)
        status, _, error = run_post(self.folder, vdd="1.08")
        self.assertEqual(status, 2)
        self.assertIn("written for 1.2 V", error)


class LibertyEnergy(unittest.TestCase):
    def test_sum_of_clock_pins(self):
        # 4 - 3 + 6 - 5.5 fJ at the second index entry
        self.assertAlmostEqual(energy_pcd_buf.liberty_energy(LIBERTY, 4.0967, 1.2), 1.5)
        self.assertAlmostEqual(energy_pcd_buf.liberty_energy(LIBERTY, 4.0966, 1.2), 1.5)

    def test_transition_off_the_index(self):
        with self.assertRaisesRegex(energy.EnergyError, "no index_1 entry at 4.2"):
            energy_pcd_buf.liberty_energy(LIBERTY, 4.2, 1.2)

    def test_energy_unit(self):
        with open(LIBERTY) as handle:
            text = handle.read()
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "ff.lib")
        with open(path, "w") as handle:
            handle.write(text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"))
        with self.assertRaisesRegex(energy.EnergyError, "1 pF and 1 V are expected"):
            energy_pcd_buf.liberty_energy(path, 4.0967, 1.2)

    def test_missing_file(self):
        import liberty
        with self.assertRaises((liberty.LibertyError, OSError, energy.EnergyError)):
            energy_pcd_buf.liberty_energy(os.path.join(CASES, "none.lib"), 4.0967, 1.2)


if __name__ == "__main__":
    unittest.main()
