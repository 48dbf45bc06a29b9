import io
import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

import numpy

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import and2_study  # noqa: E402
import chain_and2  # noqa: E402
import chain_pcd  # noqa: E402
import chain_study  # noqa: E402
from test_chain_levels import write_raw  # noqa: E402

VDD = 1.2
POINTS = 400
VECTORS = chain_and2.VECTORS
CYCLES = len(VECTORS)

# measured cycles of VECTORS with A = B = 1 and without
PRODUCT = 6
NO_PRODUCT = 7


def only(cycle, value, rest, count=CYCLES):
    values = [rest] * count
    values[cycle] = value
    return values


def bench_vectors(depth_a=1, depth_b=2, after=1, order=VECTORS, zero=None, one=None,
                  stay=None, other=None):
    """Synthetic pcd_and2 bench waveforms at 1 Hz.

    zero and one map a pair to the peaks of its 0 and 1 rails in each measured
    cycle. stay is the base-1 node of the gate that should stay high and other
    the opposite node, each held over every measured cycle.
    """
    zero, one = zero or {}, one or {}
    count = len(order)
    total = chain_and2.SETTLE + count
    time = numpy.linspace(0, total, total * POINTS + 1)
    clk = VDD / 2 * (1 - numpy.cos(2 * numpy.pi * time))
    cycle = time - chain_and2.SETTLE
    number = numpy.clip(numpy.floor(cycle).astype(int), 0, count - 1)

    def wave(values):
        return numpy.where(cycle < 0, 0.0, numpy.asarray(values, dtype=float)[number])

    a = wave([bit for bit, _ in order])
    b = wave([bit for _, bit in order])
    bits = {"a": a > 0.5, "b": b > 0.5, "y": a * b > 0.5}
    vectors = {"time": time, "v(vdd)": numpy.full_like(time, VDD), "v(clk)": clk,
               "v(clkb)": VDD - clk, "i(bclk)": numpy.zeros_like(time),
               "i(bclkb)": numpy.zeros_like(time), "v(cycle)": cycle, "v(da)": a, "v(db)": b,
               "v(a0)": a * clk, "v(a0_n)": (1 - a) * clk, "v(b0)": b * clk, "v(b0_n)": (1 - b) * clk}

    high = wave(stay or [1.1] * count)
    low = wave(other or [0.2] * count)
    vectors["v(xg.p)"] = numpy.where(bits["y"], high, low)
    vectors["v(xg.p_n)"] = numpy.where(bits["y"], low, high)

    names = ([f"a{stage}" for stage in range(1, depth_a + 1)]
             + [f"b{stage}" for stage in range(1, depth_b + 1)]
             + [f"y{stage}" for stage in range(1, after + 2)])
    for name in names:
        high = wave(one.get(name, [VDD] * count)) * clk / VDD
        low = wave(zero.get(name, [0.1] * count)) * clk / VDD
        vectors[f"v({name})"] = numpy.where(bits[name[0]], high, low)
        vectors[f"v({name}_n)"] = numpy.where(bits[name[0]], low, high)
    return vectors


def with_clock(vectors, cycle, scale):
    vectors = dict(vectors)
    inside = numpy.floor(vectors["v(cycle)"]) == cycle
    vectors["v(clk)"] = numpy.where(inside, vectors["v(clk)"] * scale, vectors["v(clk)"])
    return vectors


def run(margin=0.3, high0=0.2, depth=7, misses=0, winner=1.0, return1=0.1,
        transition=((0, 0), (1, 1))):
    """A study result that holds only the figures of its summary."""
    return {"summary": {"margin": margin, "high0": high0, "depth": depth, "misses": misses,
                        "winner": winner, "return1_gate": return1, "return1": return1,
                        "transition": transition}}


def cards(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def devices(text):
    found = cards(text)
    named = {card[0].upper().removeprefix("X"): card for card in found[1:-1]}
    assert len(named) == len(found) - 2, "repeated device names"
    return found[0], named


def connections(named):
    return {name: tuple(card[1:6]) for name, card in named.items()}


def saved(deck):
    line = next(line for line in deck.splitlines() if line.startswith("write "))
    return line.split()[2:]


def source_values(deck, name, repeat):
    """A pwl source of the deck at the middle of every cycle, at 1 Hz, and its points.

    With repeat the source is read as ngspice reads r=0, from its start again
    after the last point, and without it as holding its last value.
    """
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"v{name} "))
    spec = []
    for line in lines[start:]:
        spec.append(line.lstrip("+"))
        if line.endswith(") r=0"):
            break
    text = " ".join(spec)
    inside = text[text.index("pwl(") + 4:text.rindex(")")]
    numbers = [float(token.strip("{}").replace("/freq", "")) for token in inside.split()]
    times, values = numpy.array(numbers[0::2]), numpy.array(numbers[1::2])
    middle = numpy.arange(chain_and2.SETTLE + CYCLES) + 0.5
    if repeat:
        middle = numpy.where(middle > times[-1], (middle - times[-1]) % times[-1], middle)
    return numpy.interp(middle, times, values), times, values


class Reads(dict):
    def __init__(self, *arguments):
        super().__init__(*arguments)
        self.read = set()

    def __getitem__(self, name):
        self.read.add(name)
        return super().__getitem__(name)


class Deck(unittest.TestCase):
    def test_vectors_hold_every_transition_once(self):
        self.assertEqual(CYCLES, 17)
        steps = list(zip(VECTORS, VECTORS[1:]))
        every = set(itertools.product(itertools.product((0, 1), repeat=2), repeat=2))
        self.assertEqual(set(steps), every)
        self.assertEqual(len(steps), 16)
        self.assertEqual(chain_and2.transitions(VECTORS), every)

    def test_small_bench_netlist(self):
        expected = [
            "xa1 a0 a0_n clk clkb a1 a1_n vdd vss pcd_buf",
            "xb1 b0 b0_n clk clkb b1 b1_n vdd vss pcd_buf",
            "xb2 b1 b1_n clk clkb b2 b2_n vdd vss pcd_buf",
            "xg a1 a1_n b2 b2_n clk clkb y1 y1_n vdd vss pcd_and2",
            "xy2 y1 y1_n clk clkb y2 y2_n vdd vss pcd_buf",
            "xy3 y2 y2_n clk clkb y3 y3_n vdd vss pcd_buf",
        ]
        lines = chain_and2.deck(1, 2, 1).splitlines()
        self.assertEqual([line for line in lines if line.startswith("x")], expected)

    def test_each_element_named_once(self):
        for depth_a, depth_b, after in ((1, 2, 1), (2, 1, 0), (3, 3, 5)):
            deck = chain_and2.deck(depth_a, depth_b, after)
            netlist = deck[:deck.index(".control")]
            elements = [card for card in cards(netlist)[1:] if not card[0].startswith((".", "+"))]
            names = [card[0].lower() for card in elements]
            self.assertEqual(len(names), len(set(names)), names)
            buffers = [card for card in elements if card[-1] == "pcd_buf"]
            self.assertEqual(len(buffers), depth_a + depth_b + after + 1)
            self.assertEqual(len([card for card in elements if card[-1] == "pcd_and2"]), 1)

    def test_gate_closes_both_input_chains(self):
        for depth_a, depth_b in ((1, 2), (2, 1), (3, 1), (2, 2)):
            deck = chain_and2.deck(depth_a, depth_b, 1)
            gate = next(card for card in cards(deck) if card[-1] == "pcd_and2")
            self.assertEqual(gate[1:-1], [f"a{depth_a}", f"a{depth_a}_n", f"b{depth_b}", f"b{depth_b}_n",
                                          "clk", "clkb", "y1", "y1_n", "vdd", "vss"])

            # every pcd_buf is driven by the ideal pair or by an earlier stage
            driven = {"a0", "b0", "y1"}
            for card in cards(deck):
                if card[-1] == "pcd_buf":
                    self.assertIn(card[1], driven)
                    self.assertEqual(card[2], card[1] + "_n")
                    self.assertEqual(card[5:7], [card[0][1:], card[0][1:] + "_n"])
                    driven.add(card[5])
            self.assertEqual({f"a{depth_a}", f"b{depth_b}"} - driven, set())

    def test_one_frequency_line_and_one_control_block(self):
        deck = chain_and2.deck(1, 2, 1, frequency=5e6)
        lines = deck.splitlines()
        self.assertEqual([line for line in lines if line.startswith(".param freq=")], [".param freq=5e+06"])
        self.assertEqual(sum(line.lower().startswith(".control") for line in lines), 1)
        self.assertEqual(sum(line.lower().startswith(".endc") for line in lines), 1)
        self.assertIn(f".param cycles={CYCLES}", lines)
        self.assertIn(f".param settle={chain_and2.SETTLE}", lines)

        study = chain_study.study_deck(deck, and2_study.schematic_cell("tgate", and2_study.DRAWN),
                                       "tt_1p20V_25C", 200e6)
        self.assertIn(".param freq=2e+08", study.splitlines())
        self.assertNotIn(".param freq=5e+06", study.splitlines())

    def test_saves_the_small_case_rails(self):
        names = ["v(vdd)", "v(clk)", "v(clkb)", "i(bclk)", "i(bclkb)", "v(cycle)", "v(da)", "v(db)",
                 "v(a0)", "v(a0_n)", "v(b0)", "v(b0_n)", "v(xg.p)", "v(xg.p_n)", "v(a1)", "v(a1_n)",
                 "v(b1)", "v(b1_n)", "v(b2)", "v(b2_n)", "v(y1)", "v(y1_n)", "v(y2)", "v(y2_n)"]
        deck = chain_and2.deck(1, 2, 1)
        self.assertEqual(sorted(saved(deck)), sorted(names))
        self.assertIn(f"write {chain_and2.RAW_NAME} ", deck)

    def test_saves_every_rail_that_levels_reads(self):
        for depth_a, depth_b, after in ((1, 2, 1), (2, 1, 2)):
            names = set(saved(chain_and2.deck(depth_a, depth_b, after)))
            vectors = Reads({name: values for name, values
                             in bench_vectors(depth_a, depth_b, after).items() if name in names})
            result = chain_and2.levels(vectors)
            self.assertEqual(vectors.read - names, set())
            self.assertEqual(len(result["pairs"]), depth_a + depth_b + after + 1)

    def test_sources_give_the_vectors(self):
        deck = chain_and2.deck(1, 2, 1)
        settle = [0] * chain_and2.SETTLE
        for name, bits in (("da", [a for a, _ in VECTORS]), ("db", [b for _, b in VECTORS])):
            for repeat in (False, True):
                found, _, _ = source_values(deck, name, repeat)
                self.assertEqual(found.tolist(), settle + bits, (name, repeat))

            # every change sits in the last thousandth of a cycle, where clk is low
            _, times, values = source_values(deck, name, False)
            self.assertEqual(times[0], 0)
            for start, stop in zip(times[1::2], times[2::2]):
                self.assertAlmostEqual(stop - start, 0.001, places=9)
                self.assertEqual(stop, round(stop))
            self.assertTrue(all(values[1::2] != values[2::2]))

    def test_short_chains_refused(self):
        for depths in ((0, 1, 1), (1, 0, 1), (1, 1, -1), (0, 0, 0)):
            with self.assertRaises(chain_pcd.LevelError, msg=str(depths)):
                chain_and2.deck(*depths)
        chain_and2.deck(1, 1, 0)


class Depths(unittest.TestCase):
    def depth(self, *depths, **rails):
        return chain_and2.failing_depth(chain_and2.levels(bench_vectors(*depths, **rails)))

    def test_pair_depths(self):
        cases = {(1, 2, 1): [("a1", 1), ("b1", 1), ("b2", 2), ("y1", 3), ("y2", 4)],
                 (2, 1, 1): [("a1", 1), ("a2", 2), ("b1", 1), ("y1", 3), ("y2", 4)],
                 (3, 1, 2): [("a1", 1), ("a2", 2), ("a3", 3), ("b1", 1), ("y1", 4), ("y2", 5), ("y3", 6)],
                 (1, 1, 0): [("a1", 1), ("b1", 1), ("y1", 2)]}
        for depths, pairs in cases.items():
            result = chain_and2.levels(bench_vectors(*depths))
            self.assertEqual([(name, depth) for name, depth, _ in result["pairs"]], pairs)
            self.assertEqual(result["gate"], max(depths[:2]) + 1)
            self.assertEqual(chain_and2.failing_depth(result), pairs[-1][1] + 1)

    def test_gate_zero_just_inside_and_past(self):
        for value, depth in ((VDD / 2 - 0.001, 5), (VDD / 2 + 0.001, 3)):
            self.assertEqual(self.depth(zero={"y1": only(9, value, 0.1)}), depth)

    def test_input_one_just_inside_and_past(self):
        for value, depth in ((VDD / 2 + 0.001, 5), (VDD / 2 - 0.001, 2)):
            self.assertEqual(self.depth(one={"b2": only(4, value, VDD)}), depth)

    def test_shallow_input_and_chain_end(self):
        self.assertEqual(self.depth(zero={"a1": only(3, VDD / 2 + 0.001, 0.1)}), 1)
        self.assertEqual(self.depth(one={"y2": only(16, VDD / 2 - 0.001, VDD)}), 4)
        self.assertEqual(self.depth(one={"y2": only(16, VDD / 2 + 0.001, VDD)}), 5)

    def test_least_failing_depth_wins(self):
        rails = {"zero": {"y2": only(2, 0.7, 0.1)}, "one": {"b2": only(12, 0.5, VDD)}}
        self.assertEqual(self.depth(**rails), 2)
        rails = {"zero": {"y1": only(2, 0.7, 0.1)}, "one": {"y2": only(12, 0.5, VDD)}}
        self.assertEqual(self.depth(**rails), 3)

    def test_gate_along_the_deeper_input(self):
        failing = {"zero": {"y1": only(5, VDD / 2 + 0.001, 0.1)}}
        for depths, depth in (((1, 2, 1), 3), ((2, 1, 1), 3), ((3, 1, 1), 4), ((1, 1, 1), 2)):
            self.assertEqual(self.depth(*depths, **failing), depth, depths)

    def pairs(self, level):
        good = {"high0": 0.1, "peak0": 0.1, "low1": VDD}
        return {"vdd": VDD, "pairs": [("a1", 1, good), ("b1", 1, good), ("y1", 2, level), ("y2", 3, good)]}

    def test_exactly_at_the_limits(self):
        for level in ({"high0": VDD / 2, "peak0": VDD / 2, "low1": VDD},
                      {"high0": 0.1, "peak0": 0.1, "low1": VDD / 2}):
            self.assertEqual(chain_and2.failing_depth(self.pairs(level)), 2)

    def test_peak0_depth(self):
        result = self.pairs({"high0": 0.2, "peak0": 0.7, "low1": VDD})
        self.assertEqual(chain_and2.failing_depth(result), 4)
        self.assertEqual(chain_and2.failing_depth(result, "peak0"), 2)


class Decisions(unittest.TestCase):
    def levels(self, cycle, margin, stay=1.0):
        return chain_and2.levels(bench_vectors(stay=[stay] * CYCLES,
                                               other=only(cycle, stay - margin, 0.2)))

    def test_vectors_read_back(self):
        self.assertEqual(self.levels(0, 0.8)["vectors"], VECTORS)
        self.assertEqual(VECTORS[PRODUCT], (1, 1))
        self.assertNotEqual(VECTORS[NO_PRODUCT], (1, 1))

    def test_margin_just_above_and_below_zero(self):
        for cycle in (PRODUCT, NO_PRODUCT):
            for margin, misses in ((0.001, 0), (-0.001, 1)):
                result = self.levels(cycle, margin)
                self.assertEqual(chain_and2.misses(result), misses, (cycle, margin))
                self.assertAlmostEqual(result["margins"][cycle], margin, places=9)
                figures = chain_and2.summary(result)
                self.assertAlmostEqual(figures["margin"], margin, places=9)
                self.assertEqual(figures["misses"], misses)
                self.assertEqual(figures["transition"], (VECTORS[cycle - 1], VECTORS[cycle]))

    def test_node_read_follows_the_product(self):
        # P and P_N swapped in every cycle, so the node that should stay high is the lower one
        vectors = bench_vectors()
        vectors["v(xg.p)"], vectors["v(xg.p_n)"] = vectors["v(xg.p_n)"], vectors["v(xg.p)"]
        result = chain_and2.levels(vectors)
        self.assertEqual(chain_and2.misses(result), CYCLES)
        self.assertAlmostEqual(chain_and2.summary(result)["winner"], 0.2, places=9)

    def test_decided_at_the_clock_peak(self):
        for dip, misses in ((True, 1), (False, 0)):
            vectors = bench_vectors()
            cycle = vectors["v(cycle)"]
            near = numpy.abs(cycle - (PRODUCT + 0.5)) < 0.05
            inside = (cycle >= PRODUCT) & (cycle < PRODUCT + 1) & (near if dip else ~near)
            vectors["v(xg.p)"] = numpy.where(inside, 0.1, vectors["v(xg.p)"])
            self.assertEqual(chain_and2.misses(chain_and2.levels(vectors)), misses)

    def test_first_cycle_miss_shows_in_the_margin(self):
        # the summary must not report a miss beside a positive least margin
        figures = chain_and2.summary(self.levels(0, -0.05))
        self.assertEqual(figures["misses"], 1)
        self.assertLess(figures["margin"], 0)

    def test_clock_just_reaching_and_short_of_vdd(self):
        chain_and2.levels(with_clock(bench_vectors(), 9, 0.991))
        with self.assertRaisesRegex(chain_pcd.LevelError, "clk does not reach vdd"):
            chain_and2.levels(with_clock(bench_vectors(), 9, 0.989))


class Summary(unittest.TestCase):
    def summary(self, **rails):
        return chain_and2.summary(chain_and2.levels(bench_vectors(**rails)))

    def test_greatest_zero_in_both_orders(self):
        for first, second in ((0.30, 0.35), (0.35, 0.30)):
            figures = self.summary(zero={"y1": only(3, first, 0.1), "b1": only(9, second, 0.1)})
            self.assertAlmostEqual(figures["high0"], 0.35, places=9)
            self.assertAlmostEqual(figures["high0_gate"], first, places=9)

    def test_least_one_in_both_orders(self):
        for first, second in ((1.10, 1.15), (1.15, 1.10)):
            figures = self.summary(one={"a1": only(2, first, VDD), "y2": only(14, second, VDD)})
            self.assertAlmostEqual(figures["low1"], 1.10, places=9)

    def test_greatest_return_in_both_orders(self):
        # the 1 rail is read where clk falls through vdd/4, a quarter of its peak here
        for first, second in ((1.10, 1.15), (1.15, 1.10)):
            figures = self.summary(one={name: [value] * CYCLES for name, value in
                                        (("y1", first), ("b2", second), ("a1", 0.9), ("b1", 0.9),
                                         ("y2", 0.9))})
            self.assertAlmostEqual(figures["return1"], 1.15 / 4, places=6)
            self.assertAlmostEqual(figures["return1_gate"], first / 4, places=6)

    def test_least_margin_and_its_transition_in_both_orders(self):
        for first, second in ((0.2, 0.3), (0.3, 0.2)):
            margins = [0.8] * CYCLES
            margins[4], margins[11] = first, second
            figures = self.summary(stay=[1.0] * CYCLES, other=[1.0 - margin for margin in margins])
            self.assertAlmostEqual(figures["margin"], 0.2, places=9)
            cycle = 4 if first < second else 11
            self.assertEqual(figures["transition"], (VECTORS[cycle - 1], VECTORS[cycle]))
            self.assertEqual(figures["misses"], 0)

    def test_least_winner_in_both_orders(self):
        for first, second in ((0.9, 0.95), (0.95, 0.9)):
            stay = [1.1] * CYCLES
            stay[5], stay[13] = first, second
            self.assertAlmostEqual(self.summary(stay=stay)["winner"], 0.9, places=9)


class Garbled(unittest.TestCase):
    def assert_fails(self, vectors, pattern):
        with self.assertRaisesRegex(chain_pcd.LevelError, pattern):
            chain_and2.levels(vectors)

    def without(self, *names, depths=(1, 2, 1)):
        vectors = bench_vectors(*depths)
        for name in names:
            del vectors[name]
        return vectors

    def test_missing_vectors(self):
        for name in ("v(xg.p)", "v(xg.p_n)", "v(da)", "v(db)", "v(clk)", "v(cycle)", "v(vdd)",
                     "v(a1_n)", "v(b1_n)", "v(b2_n)", "v(y1_n)", "v(y2_n)"):
            self.assert_fails(self.without(name), re.escape(f"vector {name} is missing"))

    def test_missing_true_rail_of_the_last_stage(self):
        for name in ("v(b2)", "v(y2)"):
            self.assert_fails(self.without(name), re.escape(name))

    def test_missing_chain(self):
        self.assert_fails(self.without("v(a1)", "v(a1_n)"), "no a stage")
        self.assert_fails(self.without(*[f"v(y{stage}{rail})" for stage in (1, 2) for rail in ("", "_n")]),
                          "no y stage")

    def test_stage_gap(self):
        self.assert_fails(self.without("v(y2)", "v(y2_n)", depths=(1, 2, 2)), "y stages .* not 1 to 3")
        self.assert_fails(self.without("v(b1)", "v(b1_n)"), "b stages .* not 1 to 2")

    def test_input_bits_just_steady_and_not(self):
        for error, fails in ((0.0005, False), (0.002, True)):
            for name in ("v(da)", "v(db)"):
                vectors = bench_vectors()
                cycle = vectors["v(cycle)"]
                inside = (cycle > PRODUCT + 0.4) & (cycle < PRODUCT + 0.6)
                vectors[name] = numpy.where(inside, 1 - error, vectors[name])
                if fails:
                    self.assert_fails(vectors, re.escape(f"{name} is not a steady 0 or 1 in cycle {PRODUCT}"))
                else:
                    chain_and2.levels(vectors)

    def test_input_half_way(self):
        vectors = bench_vectors()
        vectors["v(db)"] = numpy.where(vectors["v(cycle)"] > 10.5, 0.5, vectors["v(db)"])
        self.assert_fails(vectors, r"v\(db\) is not a steady 0 or 1 in cycle 10")

    def test_stream_lacks_a_transition(self):
        self.assert_fails(bench_vectors(order=VECTORS[:-1]), "15 of the 16 transitions")
        self.assert_fails(bench_vectors(order=VECTORS[1:]), "15 of the 16 transitions")
        longer = chain_and2.levels(bench_vectors(order=VECTORS + [(1, 0)]))
        self.assertEqual(len(longer["margins"]), CYCLES + 1)

    def test_clock_short_of_vdd_in_the_first_and_last_cycle(self):
        for cycle in (0, CYCLES - 1):
            self.assert_fails(with_clock(bench_vectors(), cycle, 0.98), "clk does not reach vdd")


class Report(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = os.path.join(self.folder.name, chain_and2.RAW_NAME)

    def run_main(self, arguments):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = chain_and2.main(arguments)
        return status, output.getvalue(), errors.getvalue()

    def test_good_file(self):
        write_raw(self.path, bench_vectors(zero={"y1": only(4, 0.45, 0.1)}, one={"b2": only(8, 1.17, VDD)},
                                           stay=[1.1] * CYCLES, other=only(11, 0.9, 0.2)))
        status, output, _ = self.run_main([self.path])
        self.assertEqual(status, 0)
        lines = output.splitlines()
        self.assertEqual(len(lines), 4 * 5 + 8)
        for line in ("high0_y1 = 0.450000", "low1_b2 = 1.170000", "high0_a1 = 0.100000",
                     "margin = 0.200000", "misses = 0", "winner = 1.100000", "high0 = 0.450000",
                     "low1 = 1.170000", "drop1 = 0.030000", "depth = 5"):
            self.assertIn(line, lines)
        (a0, b0), (a1, b1) = VECTORS[10], VECTORS[11]
        self.assertIn(f"margin_transition = {a0}{b0}_{a1}{b1}", lines)

    def test_usage_and_unreadable_file(self):
        for arguments in ([], ["-h"], [self.path, self.path]):
            status, output, errors = self.run_main(arguments)
            self.assertEqual(status, 2)
            self.assertEqual(output, "")
            self.assertIn("usage", errors)
        status, _, errors = self.run_main([self.path])
        self.assertEqual(status, 2)
        self.assertIn("cannot read raw file", errors)

    def test_garbled_file(self):
        vectors = bench_vectors()
        del vectors["v(xg.p_n)"]
        write_raw(self.path, vectors)
        status, output, errors = self.run_main([self.path])
        self.assertEqual(status, 2)
        self.assertEqual(output, "")
        self.assertRegex(errors, r"chain_and2: vector v\(xg.p_n\) is missing")


PAPER = {
    "MPY": ("Y", "Y_N", "CLK", "VDD", "sg13_lv_pmos"),
    "MPYN": ("Y_N", "Y", "CLK", "VDD", "sg13_lv_pmos"),
}
TGATE_OUTPUTS = ("MPYA", "MPYB", "MPYNA", "MPYNB")


class Schematic(unittest.TestCase):
    """Compares the study's cell with the netlist that xschem writes from the drawing."""

    @classmethod
    def setUpClass(cls):
        work = pathlib.Path(tempfile.mkdtemp())
        home = work / "home"
        home.mkdir()
        target = work / "build" / "spice" / "pcd_and2.spice"
        command = ["make", "-f", "xschem/netlist.mk", f"BUILD={work / 'build'}", str(target)]
        cls.made = subprocess.run(command, cwd=ROOT, env=dict(os.environ, HOME=str(home), PDK="ihp-sg13g2"),
                                  capture_output=True, text=True, timeout=60)
        cls.netlist = target.read_text() if target.exists() else ""
        shutil.rmtree(work)

    def setUp(self):
        self.assertEqual(self.made.returncode, 0, self.made.stderr)

    def test_tgate_form_is_the_drawing(self):
        head, drawn = devices(self.netlist)
        self.assertEqual(head, [".subckt", "pcd_and2"] + and2_study.PORTS)
        self.assertEqual(len(drawn), 12)
        head, cell = devices(and2_study.schematic_cell("tgate", and2_study.DRAWN))
        self.assertEqual(head, [".subckt", "pcd_and2"] + and2_study.PORTS)
        self.assertEqual(connections(cell), connections(drawn))

    def test_drawn_widths(self):
        def widths(named):
            return {name: [field for field in card if field.startswith(("w=", "l="))]
                    for name, card in named.items()}
        _, drawn = devices(self.netlist)
        _, cell = devices(and2_study.schematic_cell("tgate", and2_study.DRAWN))
        self.assertEqual(widths(cell), widths(drawn))

    def test_paper_form(self):
        _, drawn = devices(self.netlist)
        _, cell = devices(and2_study.schematic_cell("paper", and2_study.DRAWN))
        expected = {name: card for name, card in connections(drawn).items() if name not in TGATE_OUTPUTS}
        expected.update(PAPER)
        self.assertEqual(connections(cell), expected)
        self.assertEqual([card[6] for name, card in cell.items() if name in PAPER],
                         [f"w={and2_study.DRAWN[-1]:g}u"] * 2)


class Sizes(unittest.TestCase):
    def test_limits_just_inside_and_past(self):
        for group, cap in and2_study.LIMITS.items():
            sizes = dict(zip(and2_study.GROUPS, and2_study.DRAWN))
            for width in (cap, and2_study.MINIMUM_WIDTH):
                sizes[group] = width
                and2_study.check_sizes(tuple(sizes.values()))
            for width in (cap + 0.01, and2_study.MINIMUM_WIDTH - 0.01):
                sizes[group] = width
                with self.assertRaisesRegex(chain_study.StudyError, f"{group} = "):
                    and2_study.check_sizes(tuple(sizes.values()))
                with self.assertRaisesRegex(chain_study.StudyError, f"{group} = "):
                    and2_study.schematic_cell("tgate", tuple(sizes.values()))

    def test_wrong_count(self):
        for sizes in (and2_study.DRAWN[:-1], and2_study.DRAWN + (0.15,), ()):
            with self.assertRaisesRegex(chain_study.StudyError, "6 widths expected"):
                and2_study.check_sizes(sizes)
            with self.assertRaises(chain_study.StudyError):
                and2_study.schematic_cell("paper", sizes)

    def test_parse(self):
        self.assertEqual(and2_study.parse_sizes("1.2,1.2,0.15,0.6,0.15,0.15"), and2_study.DRAWN)
        for text in ("0.6,1.2,0.3,0.4,0.3", "0.6,1.2,0.3,0.4,0.3,0.15,0.15", "0.6,1.2,x,0.4,0.3,0.15",
                     "", "0.6,1.3,0.3,0.4,0.3,0.15,", "1.3,1.2,0.3,0.4,0.3,0.15"):
            with self.assertRaises(chain_study.StudyError, msg=text):
                and2_study.parse_sizes(text)

    def test_grids_within_limits(self):
        self.assertEqual(tuple(and2_study.LOGIC_GRID) + tuple(and2_study.OUTPUT_GRID), and2_study.GROUPS)
        and2_study.check_sizes(and2_study.DRAWN)
        for grid in (and2_study.LOGIC_GRID, and2_study.OUTPUT_GRID):
            for values in itertools.product(*grid.values()):
                for group, width in zip(grid, values):
                    self.assertTrue(and2_study.MINIMUM_WIDTH <= width <= and2_study.LIMITS[group])


CELL = """* pcd_and2, extracted
.subckt pcd_and2 A A_N B B_N CLK CLKB Y Y_N VDD VSS
X0 Y P CLK VSS sg13_lv_nmos w=0.4u l=0.13u
Cw0 A A_N 1e-17
.ends
"""


class NetlistFile(unittest.TestCase):
    def read(self, text, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.spice")
            with open(path, "w") as handle:
                handle.write(text)
            return and2_study.read_cell(path, *arguments)

    def test_subcircuit_among_others(self):
        cell = self.read("* other\n.subckt pcd_and2b A Y\n.ends\n.subckt inv A Y\n.ends\n" + CELL)
        self.assertTrue(cell.startswith(".subckt pcd_and2 A A_N B B_N"))
        self.assertTrue(cell.endswith(".ends\n"))
        self.assertIn("Cw0", cell)
        self.assertNotIn("inv", cell)

    def test_schematic_cell_reads_back(self):
        cell = and2_study.schematic_cell("tgate", and2_study.DRAWN)
        self.assertEqual(self.read("* drawn\n" + cell), cell)

    def test_buffer(self):
        buffer = chain_study.schematic_cell("tgate", chain_study.DRAWN)
        found = self.read(buffer + CELL, "pcd_buf", chain_study.PORTS)
        self.assertTrue(found.startswith(".subckt pcd_buf A A_N CLK CLKB"))
        self.assertNotIn("pcd_and2", found)

    def test_ports_on_continuation_lines(self):
        split = CELL.replace(" B B_N CLK", "\n+ B B_N CLK", 1)
        self.assertIn("\n+ B B_N", split)
        self.assertTrue(self.read(split).startswith(".subckt pcd_and2 A A_N B B_N CLK"))
        with self.assertRaisesRegex(chain_study.StudyError, "has ports"):
            self.read(split.replace("\n+ B B_N", "\n+ B_N B", 1))

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(chain_study.StudyError, "no netlist"):
                and2_study.read_cell(os.path.join(folder, "pcd_and2.spice"))

    def test_no_subcircuit(self):
        for text in ("* nothing here\nR1 a b 1k\n", CELL.replace("pcd_and2 ", "pcd_and2_x1 "),
                     CELL.replace(".ends", ""), chain_study.schematic_cell("tgate", chain_study.DRAWN)):
            with self.assertRaisesRegex(chain_study.StudyError, "holds no .subckt pcd_and2"):
                self.read(text)

    def test_other_ports(self):
        for ports in ("A_N A B B_N CLK CLKB Y Y_N VDD VSS", "A A_N B B_N CLK CLKB Y Y_N VDD",
                      "A A_N B B_N CLK CLKB Y Y_N VDD VSS VNW", "A A_N CLK CLKB Y Y_N VDD VSS"):
            with self.assertRaisesRegex(chain_study.StudyError, "has ports"):
                self.read(CELL.replace("A A_N B B_N CLK CLKB Y Y_N VDD VSS", ports))


class Ranking(unittest.TestCase):
    def test_worst_in_both_orders(self):
        first = run(margin=0.20, high0=0.30, depth=8, misses=0, winner=0.95, return1=0.10)
        second = run(margin=0.25, high0=0.35, depth=6, misses=2, winner=0.90, return1=0.12)
        for results in ((first, second), (second, first)):
            self.assertEqual(and2_study.worst(results), {"margin": 0.20, "high0": 0.35, "depth": 6,
                                                         "misses": 2, "winner": 0.90, "return1_gate": 0.12})

    def test_merit_in_both_orders(self):
        wider = [run(margin=0.30, high0=0.40)]
        narrower = [run(margin=0.25, high0=0.10)]
        for sets in ((wider, narrower), (narrower, wider)):
            self.assertIs(min(sets, key=and2_study.merit), wider)
        lower = [run(margin=0.30, high0=0.20)]
        for sets in ((wider, lower), (lower, wider)):
            self.assertIs(min(sets, key=and2_study.merit), lower)

    def test_weakest_in_both_orders(self):
        conditions = [("tt_1p20V_25C", "50MHz", "a1b2"), ("ss_1p08V_125C", "1MHz", "a2b1")]
        weak = run(margin=0.1, transition=((0, 1), (1, 1)))
        strong = run(margin=0.2, transition=((1, 0), (0, 0)))
        self.assertEqual(and2_study.weakest(conditions, [weak, strong]), "tt_1p20V_25C 50MHz a1b2 01 to 11")
        self.assertEqual(and2_study.weakest(conditions, [strong, weak]), "ss_1p08V_125C 1MHz a2b1 01 to 11")

    def test_choose_depth_just_inside_and_past(self):
        first, second = (1,), (2,)
        ranked = [(first, [run(depth=8), run(depth=6)]), (second, [run(depth=7), run(depth=8)])]
        self.assertEqual(and2_study.choose(ranked, 7), second)
        self.assertEqual(and2_study.choose(ranked, 6), first)

    def test_choose_misses_just_inside_and_past(self):
        first, second = (1,), (2,)
        for misses, chosen in ((0, first), (1, second)):
            ranked = [(first, [run(misses=0), run(misses=misses)]), (second, [run(), run()])]
            self.assertEqual(and2_study.choose(ranked, 7), chosen)

    def test_fallback_to_the_deepest_in_both_orders(self):
        shallow = ((1,), [run(depth=4), run(depth=7)])
        deeper = ((2,), [run(depth=5, misses=3), run(depth=6)])
        for ranked in ([shallow, deeper], [deeper, shallow]):
            self.assertEqual(and2_study.choose(ranked, 7), (2,))

    def test_fallback_tie_to_the_earlier(self):
        first = ((1,), [run(depth=5, margin=0.1)])
        second = ((2,), [run(depth=5, margin=0.3)])
        self.assertEqual(and2_study.choose([first, second], 7), (1,))
        self.assertEqual(and2_study.choose([second, first], 7), (2,))

    def test_first_kept_set_in_rank_order(self):
        first = ((1,), [run(depth=7)])
        second = ((2,), [run(depth=8)])
        self.assertEqual(and2_study.choose([first, second], 7), (1,))
        self.assertEqual(and2_study.choose([second, first], 7), (2,))

    def test_nothing_to_choose(self):
        with self.assertRaisesRegex(chain_study.StudyError, "no size set"):
            and2_study.choose([], 7)

    def test_mismatch_summary_in_both_orders(self):
        kept = (3, run(margin=0.20, high0=0.30, depth=4, return1=0.10))
        lost = (8, run(margin=0.15, high0=0.25, depth=3, misses=1, return1=0.12))
        for samples in ([kept, lost], [lost, kept]):
            self.assertEqual(and2_study.mismatch_summary(samples, 4),
                             {"lost": 1, "missed": 1, "margin": 0.15, "seed": 8, "high0": 0.30,
                              "return1": 0.12})
        self.assertEqual(and2_study.mismatch_summary([kept, lost], 3)["lost"], 0)
        self.assertEqual(and2_study.mismatch_summary([kept, lost], 5)["lost"], 2)


class Recorder:
    """Stands in for the runner and returns one result per job from figures(job)."""

    workers = 1

    def __init__(self, figures):
        self.figures = figures
        self.jobs = []

    def run(self, name, jobs):
        self.jobs += jobs
        return [self.figures(job) for job in jobs], 0.0


class Parts(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        patch = mock.patch.object(chain_study, "STUDY", self.folder)
        patch.start()
        self.addCleanup(patch.stop)

    def study(self, figures):
        runner = Recorder(figures)
        return and2_study.Study(runner, "and2_"), runner

    def quietly(self, call, *arguments):
        with redirect_stdout(io.StringIO()):
            return call(*arguments)

    def test_outputs_keep_the_data_to_depth_six(self):
        sets = [and2_study.DRAWN[:3] + values for values in itertools.product(*and2_study.OUTPUT_GRID.values())]
        cells = {and2_study.schematic_cell("tgate", sizes): sizes for sizes in sets}
        shallow, missing, chosen = sets[10], sets[2], sets[5]

        def figures(job):
            sizes = cells[job.cell]
            condition = (job.corner, job.frequency, job.depths) == ("ss_1p08V_125C", "200MHz", (2, 1))
            if sizes == shallow:
                return run(margin=0.5, depth=6 if condition else 8)
            if sizes == missing:
                return run(margin=0.4, misses=1 if condition else 0)
            if sizes == chosen:
                return run(margin=0.2, depth=7 if condition else 8)
            return run(margin=0.1)

        study, runner = self.study(figures)
        self.assertEqual(self.quietly(study.outputs, and2_study.DRAWN), chosen)
        self.assertEqual(len(runner.jobs), len(sets) * len(and2_study.NOMINAL))
        self.assertEqual({(job.after, job.steps, job.seed) for job in runner.jobs},
                         {(and2_study.AFTER["nominal"], and2_study.STEPS["search"], None)})
        self.assertEqual({job.depths for job in runner.jobs}, set(and2_study.ORIENTATIONS.values()))
        with open(os.path.join(self.folder, "and2_outputs.rst")) as handle:
            self.assertIn(f"chosen: {and2_study.size_label(chosen)}", handle.readline())

    def test_search_keeps_the_whole_short_chain(self):
        sets = [values + and2_study.DRAWN[3:] for values in itertools.product(*and2_study.LOGIC_GRID.values())]
        cells = {and2_study.schematic_cell("tgate", sizes): sizes for sizes in sets}
        best, chosen = sets[0], sets[-1]

        # the short chain ends at depth 4, so a set that loses the data there is passed over
        def figures(job):
            sizes = cells[job.cell]
            if sizes == best:
                return run(margin=0.5, depth=4)
            return run(margin=0.2 if sizes == chosen else 0.1, depth=5)

        study, runner = self.study(figures)
        self.assertEqual(self.quietly(study.search, and2_study.DRAWN), chosen)
        self.assertEqual(len(runner.jobs), len(sets) * len(and2_study.NOMINAL))
        self.assertEqual({job.after for job in runner.jobs}, {and2_study.AFTER["search"]})

    def measured(self):
        result = chain_and2.levels(bench_vectors())
        result["summary"] = chain_and2.summary(result)
        return result

    def test_nominal_mismatch_and_forms(self):
        result = self.measured()
        study, runner = self.study(lambda job: result)
        cell = and2_study.schematic_cell("tgate", and2_study.DRAWN)

        self.quietly(study.nominal, cell, "tgate form")
        self.assertEqual(len(runner.jobs), len(and2_study.NOMINAL))
        self.assertEqual({(job.cell, job.seed, job.after, job.steps) for job in runner.jobs},
                         {(cell, None, and2_study.AFTER["nominal"], chain_and2.STEPS_PER_CYCLE)})

        runner.jobs = []
        self.quietly(study.mismatch, cell, "tgate form")
        self.assertEqual(len(runner.jobs), len(and2_study.SAMPLED) * len(and2_study.SEEDS))
        self.assertEqual({(job.depths, job.after) for job in runner.jobs}, {(and2_study.EQUAL, 1)})
        self.assertEqual({job.corner for job in runner.jobs}, set(and2_study.MISMATCH))
        self.assertEqual({job.seed for job in runner.jobs}, set(and2_study.SEEDS))

        runner.jobs = []
        self.quietly(study.forms, and2_study.DRAWN)
        self.assertEqual({job.corner for job in runner.jobs}, {and2_study.PAPER_CORNER})
        self.assertEqual({job.cell for job in runner.jobs},
                         {and2_study.schematic_cell(form, and2_study.DRAWN) for form in and2_study.OUTPUTS})
        for name in ("nominal", "mismatch", "forms"):
            self.assertTrue(os.path.isfile(os.path.join(self.folder, f"and2_{name}.rst")), name)

    def test_tables(self):
        result = self.measured()
        text = and2_study.condition_table([(("tt_1p20V_25C", "50MHz", "a1b2", ""), result)])
        self.assertIn("0.900", text)
        text = and2_study.pairs_table([(("tt_1p20V_25C", "50MHz", "a1b2"), result)])
        self.assertEqual(sum(line.startswith(("a1 ", "b1 ", "b2 ", "y1 ", "y2 ")) for line in text.splitlines()), 5)


class RunOne(unittest.TestCase):
    """Runner.run_one with ngspice replaced by a writer of a synthetic raw file."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name
        self.runner = and2_study.Runner.__new__(and2_study.Runner)
        self.runner.buffer = chain_study.schematic_cell("tgate", chain_study.DRAWN)
        self.runner.environment = {}
        self.decks = []

    def fake(self, vectors):
        def run_ngspice(folder, deck, environment, raw_name=chain_pcd.RAW_NAME):
            self.decks.append(deck)
            if vectors is not None:
                write_raw(os.path.join(folder, raw_name), vectors)
            return ""
        return mock.patch.object(chain_study, "run_ngspice", run_ngspice)

    def job(self):
        return and2_study.Job(and2_study.schematic_cell("tgate", and2_study.DRAWN), "ss_1p08V_125C",
                              "5MHz", 3, (1, 2), 1, 200)

    def test_result_and_deck(self):
        with self.fake(bench_vectors()):
            result = self.runner.run_one(self.folder, self.job())
        self.assertEqual(result["summary"]["depth"], 5)
        self.assertEqual(result["summary"]["misses"], 0)
        lines = self.decks[0].splitlines()
        for line in (".lib cornerMOSlv.lib mos_ss_mismatch", ".option seed=3", ".param freq=5e+06",
                     ".subckt pcd_and2 A A_N B B_N CLK CLKB Y Y_N VDD VSS",
                     ".subckt pcd_buf A A_N CLK CLKB Y Y_N VDD VSS",
                     "xg a1 a1_n b2 b2_n clk clkb y1 y1_n vdd vss pcd_and2",
                     ".tran {1/(200*freq)} {(settle+cycles)/freq} 0 {1/(200*freq)}"):
            self.assertIn(line, lines)

    def test_failure_is_labelled(self):
        with self.fake(None):
            with self.assertRaisesRegex(chain_study.StudyError, r"ss_1p08V_125C 5MHz depths \(1, 2\) seed 3: "
                                                                "cannot read raw file"):
                self.runner.run_one(self.folder, self.job())


class Options(unittest.TestCase):
    def test_refused_before_any_run(self):
        # a run that got past the checks would fail here rather than start ngspice
        guard = AssertionError("the study went past its option checks")
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(chain_study, "hold_folders", side_effect=guard), \
                mock.patch.object(and2_study, "Runner", side_effect=guard):
            missing = os.path.join(folder, "pcd_and2.spice")
            for arguments in (["--parts", "search,nothing"], ["--cell", missing, "--parts", "search"],
                              ["--cell", missing, "--sizes", "0.6,1.2,0.3,0.4,0.3,0.15"],
                              ["--sizes", "1.3,1.2,0.3,0.4,0.3,0.15"], ["--sizes", "0.6,1.2,0.3"],
                              ["--cell", missing]):
                with redirect_stderr(io.StringIO()) as errors:
                    self.assertEqual(and2_study.main(arguments), 2, arguments)
                self.assertIn("and2_study:", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
