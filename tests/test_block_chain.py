import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_chain  # noqa: E402
import energy  # noqa: E402
import test_chain_levels  # noqa: E402

VDD = test_chain_levels.VDD
CYCLES = len(test_chain_levels.BITS)
BENCH = os.path.join(ROOT, "benches", "block_chain.py")
PORT_ORDER = ["clk", "clkb", "a0", "a0_n", "a1", "a1_n", "a2", "a2_n", "b2", "b2_n", "s0", "s1",
              "t0", "t1", "y0", "y0_n", "y1", "y1_n", "y2", "y2_n", "VDD", "VSS"]


def block_vectors(zero0=0.1, one0=VDD, zero1=0.1, one1=VDD, zero2=0.1, one2=VDD, swap_y1=False):
    """Outputs of the routed block: y0 and y2 carry the stream, y1 its complement.

    Each level is a number for every measured cycle or a list, one per cycle.
    """
    def per_cycle(value):
        return value if isinstance(value, list) else [value] * CYCLES

    vectors = test_chain_levels.chain_vectors(
        zero=[per_cycle(zero0), per_cycle(zero1), per_cycle(zero2)],
        one=[per_cycle(one0), per_cycle(one1), per_cycle(one2)], stages=3)
    vectors["v(y0)"], vectors["v(y0_n)"] = vectors.pop("v(a2)"), vectors.pop("v(an2)")
    # stage 2 of the synthetic chain carries the stream, so y1 takes its rails crossed
    true, complement = vectors.pop("v(a3)"), vectors.pop("v(an3)")
    vectors["v(y1)"], vectors["v(y1_n)"] = (true, complement) if swap_y1 else (complement, true)
    vectors["v(y2)"], vectors["v(y2_n)"] = vectors.pop("v(a4)"), vectors.pop("v(an4)")
    return vectors


def one_cycle(value, clean, cycle=3):
    levels = [clean] * CYCLES
    levels[cycle] = value
    return levels


class Levels(unittest.TestCase):
    def test_clean_outputs_miss_nothing(self):
        outputs, misses, vdd = block_chain.levels(block_vectors())
        self.assertEqual(misses, 0)
        self.assertAlmostEqual(vdd, VDD)
        for name in ("y0", "y1", "y2"):
            self.assertAlmostEqual(outputs[name]["high0"], 0.1, places=6)
            self.assertAlmostEqual(outputs[name]["low1"], VDD, places=6)

    def test_zero_just_inside_and_past_half_vdd(self):
        for output in ("zero0", "zero1", "zero2"):
            with self.subTest(output=output, side="inside"):
                _, misses, _ = block_chain.levels(block_vectors(**{output: one_cycle(VDD / 2 - 1e-3, 0.1)}))
                self.assertEqual(misses, 0)
            with self.subTest(output=output, side="past"):
                _, misses, _ = block_chain.levels(block_vectors(**{output: one_cycle(VDD / 2 + 1e-3, 0.1)}))
                self.assertEqual(misses, 1)

    def test_one_just_inside_and_past_half_vdd(self):
        for output in ("one0", "one1", "one2"):
            with self.subTest(output=output, side="inside"):
                _, misses, _ = block_chain.levels(block_vectors(**{output: one_cycle(VDD / 2 + 1e-3, VDD)}))
                self.assertEqual(misses, 0)
            with self.subTest(output=output, side="past"):
                _, misses, _ = block_chain.levels(block_vectors(**{output: one_cycle(VDD / 2 - 1e-3, VDD)}))
                self.assertEqual(misses, 1)

    def test_second_chain_carries_the_complement(self):
        _, misses, _ = block_chain.levels(block_vectors(swap_y1=True))
        self.assertEqual(misses, CYCLES)

    def test_missing_output(self):
        vectors = block_vectors()
        del vectors["v(y1_n)"]
        with self.assertRaises(block_chain.chain_pcd.LevelError):
            block_chain.levels(vectors)


class InnerLevels(unittest.TestCase):
    NAMES = ["pcd_buf_3.Y", "pcd_buf_3.Y_N"]

    def vectors(self, zero=0.1, one=VDD, swap=False):
        vectors = block_vectors(zero0=zero, one0=one)
        true, complement = vectors["v(y0)"], vectors["v(y0_n)"]
        if swap:
            true, complement = complement, true
        vectors["v(xblock.pcd_buf_3.y)"], vectors["v(xblock.pcd_buf_3.y_n)"] = true, complement
        return vectors

    def test_either_sense(self):
        for swap in (False, True):
            with self.subTest(swap=swap):
                high0, low1 = block_chain.inner_levels(self.vectors(zero=one_cycle(0.4, 0.1), swap=swap), self.NAMES)
                self.assertAlmostEqual(high0, 0.4, places=6)
                self.assertAlmostEqual(low1, VDD, places=6)

    def test_least_one(self):
        high0, low1 = block_chain.inner_levels(self.vectors(one=one_cycle(0.9, VDD)), self.NAMES)
        self.assertAlmostEqual(low1, 0.9, places=6)

    def test_lost_cycle_shows_as_a_raised_zero(self):
        # one cycle of eight carries the wrong value on both rails
        zero, one = one_cycle(VDD, 0.1), one_cycle(0.1, VDD)
        high0, low1 = block_chain.inner_levels(self.vectors(zero=zero, one=one), self.NAMES)
        self.assertAlmostEqual(high0, VDD, places=6)
        self.assertAlmostEqual(low1, 0.1, places=6)

    def test_missing_rail(self):
        vectors = self.vectors()
        del vectors["v(xblock.pcd_buf_3.y_n)"]
        with self.assertRaises(block_chain.chain_pcd.LevelError):
            block_chain.inner_levels(vectors, self.NAMES)


class InnerNets(unittest.TestCase):
    def netlist(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "block.spice")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_each_rail_once(self):
        text = ("C0 pcd_buf_1.Y pcd_buf_2.Y_N 1f\nC1 pcd_buf_1.Y VSS 1f\n"
                "C2 pcd_buf_3.A a_1_2# 1f\nC3 pcd_buf_10.Y xpcd_buf_5.Y 1f\n"
                "C4 pcd_buf_6.Yb pcd_buf_1.CLK 1f\n")
        self.assertEqual(block_chain.inner_nets(self.netlist(text), 4),
                         ["pcd_buf_1.Y", "pcd_buf_10.Y", "pcd_buf_2.Y_N", "pcd_buf_3.A"])

    def test_count_just_short_and_past(self):
        four = "C0 pcd_buf_1.Y pcd_buf_2.Y_N 1f\nC1 pcd_buf_3.A pcd_buf_4.A_N 1f\n"
        for text, count in ((four, 4), (four.replace("pcd_buf_4.A_N", "VSS"), 3),
                            (four + "C2 pcd_buf_5.Y VSS 1f\n", 5)):
            with self.subTest(count=count):
                if count == 4:
                    self.assertEqual(len(block_chain.inner_nets(self.netlist(text), 4)), 4)
                else:
                    with self.assertRaises(block_chain.BenchError):
                        block_chain.inner_nets(self.netlist(text), 4)

    def test_missing_netlist(self):
        with self.assertRaises(block_chain.BenchError):
            block_chain.inner_nets("/nonexistent/block.spice", 16)


class Report(unittest.TestCase):
    def report(self, zero0, zero1, one0=VDD, one1=VDD):
        outputs, misses, vdd = block_chain.levels(
            block_vectors(zero0=zero0, zero1=zero1, one0=one0, one1=one1))
        text = block_chain.report(outputs, misses, vdd, 2e-15, 30e-15, 0.5, 16)
        return dict(line.split(" = ") for line in text.splitlines())

    def test_greatest_zero_in_both_orders(self):
        self.assertEqual(self.report(0.3, 0.2)["high0"], "0.300000")
        self.assertEqual(self.report(0.2, 0.3)["high0"], "0.300000")

    def test_least_one_in_both_orders(self):
        figures = self.report(0.1, 0.1, one0=1.1, one1=1.15)
        self.assertEqual(figures["low1"], "1.100000")
        self.assertEqual(self.report(0.1, 0.1, one0=1.15, one1=1.1)["low1"], "1.100000")
        self.assertEqual(figures["drop1"], "0.100000")

    def test_energy_per_cell(self):
        figures = self.report(0.1, 0.1)
        self.assertEqual(figures["energy_fj"], "2")
        self.assertEqual(figures["energy_per_cell_fj"], "0.125")
        self.assertEqual(figures["zero_recovery_per_cell_fj"], "1.875")

    def test_loads_follow_the_other_figures(self):
        outputs, misses, vdd = block_chain.levels(block_vectors())
        loads = ({"y0": (5.5, 11.0), "y0_n": (2.0, 10.0)}, (4.0, 10.0))
        lines = block_chain.report(outputs, misses, vdd, 2e-15, 30e-15, 0.5, 16, loads=loads).splitlines()
        self.assertEqual(lines[-4:], ["load_y0_ff = 5.5", "load_y0_n_ff = 2", "load_inner_ff = 4",
                                      "load_pct = 50"])


class ClockEnergy(unittest.TestCase):
    def vectors(self):
        vectors = block_vectors()
        time = vectors["time"]
        for source in ("clk", "clkb"):
            # a constant 1 uA drawn from each source, so -v*i integrates to 1e-6 * mean(v) * T
            vectors[f"i(v{source})"] = numpy.full_like(time, -1e-6)
        return vectors

    def test_measures_agree_with_numpy(self):
        vectors = self.vectors()
        start, stop = 2.0, 10.0
        lines = []
        for source in ("clk", "clkb"):
            value = 1e-6 * (VDD / 2) * (stop - start)
            lines.append(f"integ_{source} = {value:.9e} from= {start:.6e} to= {stop:.6e}")
        net, recovered, agree = block_chain.clock_energy(
            vectors, energy.read_measures("\n".join(lines)), VDD)
        self.assertAlmostEqual(net, 2 * 1e-6 * VDD / 2, delta=1e-10)
        self.assertAlmostEqual(recovered, 2 * VDD * 1e-6, delta=1e-10)
        self.assertLess(agree, 0.1)

    def test_missing_measure(self):
        line = "integ_clk = 4.8e-06 from= 2.0e+00 to= 1.0e+01"
        with self.assertRaises(energy.EnergyError):
            block_chain.clock_energy(self.vectors(), energy.read_measures(line), VDD)


LIBERTY = """library (fixture) {
  capacitive_load_unit (1,{unit});
  cell (pcd_buf) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (A_N) { direction : input; capacitance : 0.0022; }
    pin (Y) { direction : output; max_capacitance : {limit_y}; }
    pin (Y_N) { direction : output; {limit_y_n} }
  }
}
"""

# own capacitance of Y 0.3 fF and of Y_N 0.25 fF
CELLS = """* pcd_buf
.subckt pcd_buf A A_N CLK CLKB Y Y_N VDD VSS
X0 CLK A_N Y VDD sg13_lv_pmos w=0.15u l=0.13u
Cw0 CLK Y 2e-16
Cw1 Y VSS 1e-16
Cw2 Y_N VSS 2.5e-16
Cw3 A VSS 1e-15
.ends pcd_buf
"""

RAILS = ("y0", "y0_n", "y1", "y1_n", "y2", "y2_n")


class NetLoads(unittest.TestCase):
    SOURCE = os.path.join(ROOT, "block", "vireo_block.v")

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def liberty(self, unit="pf", limit_y="0.011", limit_y_n="max_capacitance : 0.0105;", name="fixture.lib"):
        text = LIBERTY.replace("{unit}", unit).replace("{limit_y}", limit_y).replace("{limit_y_n}", limit_y_n)
        return self.write(name, text)

    def block(self, rails=None, inner=None, extra="", name="block.spice"):
        """Each rail and inner net with one capacitor to VSS of the given value."""
        values = {rail: "5f" for rail in RAILS}
        values.update(rails or {})
        values.update(inner or {})
        lines = [f"C{number} {net} VSS {value}" for number, (net, value) in enumerate(values.items())
                 if value is not None]
        return self.write(name, f".subckt vireo_flat {' '.join(PORT_ORDER)}\n"
                          + "\n".join(lines) + "\n" + extra + ".ends\n")

    def loads(self, block=None, cells=CELLS, source=None, library=None, inner=()):
        return block_chain.net_loads(block or self.block(), self.write("cells.spice", cells),
                                     source or self.SOURCE, library or self.liberty(), inner)

    def figures(self, **options):
        return dict(line.split(" = ") for line in block_chain.load_lines(*self.loads(**options)))

    def test_magic_value_forms(self):
        for text, farads in (("0.00515f", 5.15e-18), ("1.2e-15", 1.2e-15), ("0", 0.0), ("0.1p", 1e-13),
                             ("2E-16", 2e-16), (".5f", 5e-16)):
            with self.subTest(text=text):
                self.assertAlmostEqual(block_chain.capacitance(text, "C0") * 1e15, farads * 1e15, places=12)

    def test_garbled_values(self):
        for text in ("1.2x", "f", "-1f", "1.2.3f", "nan", "1e", "0.1pp"):
            with self.subTest(text=text), self.assertRaises(block_chain.BenchError):
                block_chain.capacitance(text, "C0")

    def test_own_capacitance_taken_off(self):
        # y0: 0.00515 + 1.2 + 0 + 1 + 0.5 fF, less 0.3 of Y, plus 2.0 of A
        # y0_n: 0 + 3 fF, less 0.25 of Y_N, plus 2.2 of A_N
        extra = ("C10 pcd_buf_11.Y y0 0.00515f\nC11 y0 clk 1.2e-15\nC12 y0_n y0 0\n"
                 "C13 y0 a_5216_8746# 0.001p\nC14 y0\n+ VSS 0.5f\nC15 y0_n VSS 3f $ **FLOATING\n")
        outputs, _ = self.loads(block=self.block(rails={"y0": None, "y0_n": None}, extra=extra))
        self.assertAlmostEqual(outputs["y0"][0], 4.40515, places=9)
        self.assertAlmostEqual(outputs["y0_n"][0], 4.95, places=9)
        self.assertAlmostEqual(outputs["y0"][1], 11.0, places=9)
        self.assertAlmostEqual(outputs["y0_n"][1], 10.5, places=9)
        self.assertAlmostEqual(outputs["y1"][0], 6.7, places=9)

    def test_greatest_output_in_both_orders(self):
        # 9 fF on y0 or y1: 9 - 0.3 + 2.0 = 10.7 fF of 11
        for first, second in (("9f", "8f"), ("8f", "9f")):
            with self.subTest(y0=first, y1=second):
                figures = self.figures(block=self.block(rails={"y0": first, "y1": second}))
                self.assertEqual(float(figures["load_pct"]), float(f"{10.7 / 11 * 100:.9g}"))
                self.assertNotIn("load_inner_ff", figures)

    def test_greatest_inner_bound_in_both_orders(self):
        # 3 fF and pcd_buf's larger input pin of 2.2 fF
        for first, second in (("1f", "3f"), ("3f", "1f")):
            with self.subTest(first=first, second=second):
                inner = {"pcd_buf_3.Y": first, "pcd_and2_0.B_N": second}
                figures = self.figures(block=self.block(inner=inner), inner=list(inner))
                self.assertEqual(figures["load_inner_ff"], "5.2")

    def test_inner_bound_or_output_wins(self):
        inner = {"pcd_buf_3.Y": "8f"}
        figures = self.figures(block=self.block(inner=inner), inner=list(inner))
        self.assertEqual(figures["load_pct"], f"{10.2 / 10.5 * 100:.9g}")
        inner = {"pcd_buf_3.Y": "1f"}
        figures = self.figures(block=self.block(rails={"y1": "9f"}, inner=inner), inner=list(inner))
        self.assertEqual(figures["load_pct"], f"{10.7 / 11 * 100:.9g}")

    def test_load_just_below_and_past_its_limit(self):
        # y2 against 11 fF, within and past it by one part in a million
        for factor, under in ((1 - 1e-6, True), (1 + 1e-6, False)):
            with self.subTest(factor=factor):
                wire = 11 * factor + 0.3 - 2.0
                figures = self.figures(block=self.block(rails={"y2": f"{wire:.12g}f"}))
                percent = float(figures["load_pct"])
                self.assertEqual(percent < 100, under)
                self.assertAlmostEqual(percent, 100, delta=1e-3)

    def test_missing_liberty(self):
        with self.assertRaises(block_chain.liberty.LibertyError):
            self.loads(library=os.path.join(self.folder, "none.lib"))

    def test_missing_max_capacitance(self):
        with self.assertRaises(block_chain.liberty.LibertyError):
            self.loads(library=self.liberty(limit_y_n=""))

    def test_garbled_liberty_figures(self):
        for options in ({"unit": "ff"}, {"limit_y": "0"}, {"limit_y": "0.011f"}):
            with self.subTest(**options), self.assertRaises((block_chain.BenchError,
                                                             block_chain.liberty.LibertyError)):
                self.loads(library=self.liberty(**options))

    def test_garbled_capacitor(self):
        cases = {"value": self.block(rails={"y1": "1.2x"}, name="value.spice"),
                 "fields": self.block(rails={"y1": "1f m=2"}, name="fields.spice"),
                 "no subcircuit": self.write("other.spice", "C0 y0 VSS 1f\n")}
        for case, block in cases.items():
            with self.subTest(case=case), self.assertRaises(block_chain.BenchError):
                self.loads(block=block)

    def test_output_without_capacitor(self):
        for rail in ("y0", "y2_n"):
            with self.subTest(rail=rail), self.assertRaises(block_chain.BenchError):
                self.loads(block=self.block(rails={rail: None}))

    def test_inner_net_without_capacitor(self):
        with self.assertRaises(block_chain.BenchError):
            self.loads(inner=["pcd_buf_3.Y"])

    def test_pcd_buf_missing_or_garbled(self):
        cases = {"missing": CELLS.replace("pcd_buf", "pcd_buf_x"),
                 "twice": CELLS + CELLS,
                 "no Y_N": CELLS.replace(" Y_N VDD", " VDD"),
                 "no capacitor on Y": CELLS.replace("Cw0 CLK Y", "Cw0 CLK p").replace("Cw1 Y", "Cw1 p"),
                 "garbled value": CELLS.replace("2.5e-16", "2.5e-16q")}
        for case, cells in cases.items():
            with self.subTest(case=case), self.assertRaises(block_chain.BenchError):
                self.loads(cells=cells)

    def source(self, y2_driver):
        return self.write("source.v", (
            "module top (a, a_n, y0, y0_n, y1, y1_n, y2, y2_n, clk, clkb);\n"
            " input a, a_n, clk, clkb;\n output y0, y0_n, y1, y1_n, y2, y2_n;\n"
            " pcd_buf one (.A(a), .A_N(a_n), .CLK(clk), .CLKB(clkb), .Y(y0), .Y_N(y0_n));\n"
            " pcd_buf two (.A(a), .A_N(a_n), .CLK(clk), .CLKB(clkb), .Y(y1), .Y_N(y1_n));\n"
            f" {y2_driver}\nendmodule\n"))

    def test_drivers_of_the_block(self):
        self.assertEqual(block_chain.output_drivers(self.SOURCE),
                         {"y0": "Y", "y0_n": "Y_N", "y1": "Y", "y1_n": "Y_N", "y2": "Y", "y2_n": "Y_N"})

    def test_crossed_driver(self):
        path = self.source("pcd_buf three (.A(a), .A_N(a_n), .CLK(clk), .CLKB(clkb), .Y(y2_n), .Y_N(y2));")
        self.assertEqual(block_chain.output_drivers(path)["y2"], "Y_N")

    def test_driver_not_pcd_buf(self):
        cases = {"pcd_and2": "pcd_and2 three (.A(a), .A_N(a_n), .B(a), .B_N(a_n), .CLK(clk), .CLKB(clkb), "
                             ".Y(y2), .Y_N(y2_n));",
                 "sg13g2_buf_1": "sg13g2_buf_1 three (.A(a), .X(y2));\n sg13g2_buf_1 four (.A(a), .X(y2_n));",
                 "none": "pcd_buf three (.A(y2), .A_N(y2_n), .CLK(clk), .CLKB(clkb), .Y(z), .Y_N(z_n));",
                 "two": "pcd_buf three (.A(a), .A_N(a_n), .CLK(clk), .CLKB(clkb), .Y(y2), .Y_N(y2_n));\n"
                        " pcd_buf four (.A(a), .A_N(a_n), .CLK(clk), .CLKB(clkb), .Y(y2), .Y_N(y2_n));"}
        for case, driver in cases.items():
            with self.subTest(case=case), self.assertRaises(block_chain.BenchError):
                self.loads(source=self.source(driver))

    def test_missing_source(self):
        with self.assertRaises(block_chain.netlist_check.InputError):
            self.loads(source=os.path.join(self.folder, "none.v"))

    def test_bench_fails_on_missing_input(self):
        # the real source, so the block needs all 36 rails between cells
        shutil.copy(self.SOURCE, self.write("block/vireo_block.v", ""))
        self.liberty(name="lib/vireo_fixture.lib")
        inner = {f"pcd_buf_{number}.Y": "1f" for number in range(36)}
        block = self.block(inner=inner)
        cases = {"no Liberty": ("none", CELLS, "cannot read Liberty file"),
                 "no pcd_buf": ("fixture", "* empty\n", "0 subcircuits pcd_buf"),
                 "no capacitor": ("fixture", CELLS.replace("Cw2 Y_N", "Cw2 p"), "no capacitor on y_n")}
        for case, (corner, cells, message) in cases.items():
            environment = dict(os.environ, SIGNOFF_DIR=self.folder, SIGNOFF_CORNER=corner,
                               SIGNOFF_VDD="1.08", SIGNOFF_FREQ="2e8",
                               SIGNOFF_HEADER=self.write("header.spice", ""),
                               SIGNOFF_NETLIST=self.write("cells.spice", cells))
            with self.subTest(case=case):
                result = subprocess.run([sys.executable, BENCH, block], capture_output=True, text=True,
                                        env=environment, cwd=self.folder)
                self.assertEqual(result.returncode, 2)
                self.assertIn(message, result.stderr)
                self.assertFalse(os.path.exists(os.path.join(self.folder, block_chain.DECK_NAME)))


class Command(unittest.TestCase):
    def test_cells_of_the_block(self):
        self.assertEqual(block_chain.pcd_count(os.path.join(ROOT, "block", "vireo_block.v")), 21)

    def test_rails_between_cells_of_the_block(self):
        # seven joints of two rails in each chain, and four on pcd_and2's path
        self.assertEqual(block_chain.joint_rails(os.path.join(ROOT, "block", "vireo_block.v")), 36)

    def test_rails_between_cells_leave_out_ports(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pair.v")
            with open(path, "w") as stream:
                stream.write("module top (a, a_n, y, y_n, clk, clkb);\n input a, a_n, clk, clkb;\n"
                             " output y, y_n;\n wire m, m_n;\n"
                             " pcd_buf one (.A(a), .A_N(a_n), .CLK(clk), .CLKB(clkb), .Y(m), .Y_N(m_n));\n"
                             " pcd_buf two (.A(m), .A_N(m_n), .CLK(clk), .CLKB(clkb), .Y(y), .Y_N(y_n));\n"
                             "endmodule\n")
            self.assertEqual(block_chain.joint_rails(path), 2)

    def test_source_without_pcd_buf(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "static.v")
            with open(path, "w") as stream:
                stream.write("module top (a, y);\n input a;\n output y;\n"
                             " sg13g2_buf_1 one (.A(a), .X(y));\nendmodule\n")
            with self.assertRaises(block_chain.BenchError):
                block_chain.pcd_count(path)

    def test_deck_names_every_input(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name in ("header.spice", "cells.spice", "block.spice"):
                paths.append(os.path.join(folder, name))
                open(paths[-1], "w").close()
            with open(paths[-1], "w") as stream:
                stream.write(f".subckt vireo_flat {' '.join(PORT_ORDER)}\n.ends\n")
            with open(block_chain.write_deck(folder, *paths, 1.08, 5e6)) as stream:
                deck = stream.read()
        for path in paths:
            self.assertIn(f".include {os.path.abspath(path)}", deck)
        self.assertIn(".param vdd=1.08", deck)
        self.assertIn("let stop = 10/5000000.0", deck)
        self.assertIn(f"xblock {' '.join(PORT_ORDER).lower()} vireo_flat", deck)

    def block(self, folder, text):
        path = os.path.join(folder, "block.spice")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_ports_in_the_extraction_order(self):
        with tempfile.TemporaryDirectory() as folder:
            order = list(reversed(PORT_ORDER))
            path = self.block(folder, f"* block\n.subckt vireo_flat {' '.join(order)}\n.ends\n")
            self.assertEqual(block_chain.block_ports(path), [port.lower() for port in order])

    def test_ports_on_continuation_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            first, rest = " ".join(PORT_ORDER[:10]), " ".join(PORT_ORDER[10:])
            path = self.block(folder, f".subckt vireo_flat {first}\n+ {rest}\nX0 a b c d m\n.ends\n")
            self.assertEqual(block_chain.block_ports(path), [port.lower() for port in PORT_ORDER])

    def test_port_missing_or_extra(self):
        with tempfile.TemporaryDirectory() as folder:
            for ports in (PORT_ORDER[:-1], PORT_ORDER + ["z9"], PORT_ORDER[:-1] + ["y2"]):
                with self.subTest(ports=ports[-2:]):
                    path = self.block(folder, f".subckt vireo_flat {' '.join(ports)}\n.ends\n")
                    with self.assertRaises(block_chain.BenchError):
                        block_chain.block_ports(path)

    def test_no_block_subcircuit(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.block(folder, f".subckt vireo_block {' '.join(PORT_ORDER)}\n.ends\n")
            with self.assertRaises(block_chain.BenchError):
                block_chain.block_ports(path)

    def test_missing_block_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            header, cells = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
            open(header, "w").close()
            open(cells, "w").close()
            with self.assertRaises(block_chain.BenchError):
                block_chain.write_deck(folder, header, cells, os.path.join(folder, "none.spice"), 1.2, 1e6)

    def test_no_environment(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, BENCH, "none.spice"], capture_output=True, text=True,
                                env=environment, cwd=ROOT)
        self.assertEqual(result.returncode, 2)
        self.assertIn("SIGNOFF_DIR is not set", result.stderr)


if __name__ == "__main__":
    unittest.main()
