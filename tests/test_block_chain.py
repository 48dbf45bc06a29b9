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
