#!/usr/bin/env python3
"""pcd_and2 between pcd_buf chains: the bench deck and the levels of one run.

A and B come from ideal base-0 sources through pcd_buf chains of their own
depth, and Y and Y_N drive a pcd_buf chain whose last stage is loaded by a
further pcd_buf. The vectors visit every (A, B) pair after every pair. A
cell's depth counts cells from the ideal source along the deeper input, so
pcd_and2 sits at depth max(depth_a, depth_b) + 1.

A decision miss is a measured cycle in which, at the clk peak, the base-1
node of pcd_and2 that should stay high (P when A = B = 1, P_N otherwise) is
the lower one. The margin of a cycle is that node less the other one.
"""

import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_pcd  # noqa: E402
from chain_pcd import LevelError  # noqa: E402

RAW_NAME = "chain_and2.raw"
GATE = "xg"
SETTLE = 2
SETTLING = (0, 0)
STEPS_PER_CYCLE = 400


def vector_order():
    """(A, B) per measured cycle: a de Bruijn sequence, so the 16 transitions appear once each."""
    symbols = 4
    found = []
    word = [0] * 3

    def visit(position, period):
        if position > 2:
            if 2 % period == 0:
                found.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        visit(position + 1, period)
        for symbol in range(word[position - period] + 1, symbols):
            word[position] = symbol
            visit(position + 1, position)

    visit(1, 1)
    found.append(found[0])
    return [(value >> 1, value & 1) for value in found]


VECTORS = vector_order()


def transitions(vectors):
    return set(zip(vectors, vectors[1:]))


def pwl(bits, name):
    """A one-bit source whose value changes in the last thousandth of each cycle, where clk is low."""
    points = [f"0 {bits[0]}"]
    for cycle, (bit, following) in enumerate(zip(bits, bits[1:]), start=1):
        if bit != following:
            points.append(f"{{{cycle - 0.001}/freq}} {bit} {{{cycle}/freq}} {following}")
    lines = [f"v{name} {name} 0 pwl({points[0]}"]
    for index in range(1, len(points), 3):
        lines.append("+ " + " ".join(points[index:index + 3]))
    lines[-1] += ") r=0"
    return lines


def chain(prefix, source, first, count):
    """count pcd_buf stages from the pair source, source_n, the first driving prefix + first."""
    lines = []
    previous = source
    for stage in range(first, first + count):
        current = f"{prefix}{stage}"
        lines.append(f"x{current} {previous} {previous}_n clk clkb {current} {current}_n vdd vss pcd_buf")
        previous = current
    return lines, previous


def rails(depth_a, depth_b, after):
    """Measured pairs as (name, depth, signal) with signal one of a, b, y."""
    found = [(f"a{stage}", stage, "a") for stage in range(1, depth_a + 1)]
    found += [(f"b{stage}", stage, "b") for stage in range(1, depth_b + 1)]
    gate = max(depth_a, depth_b) + 1
    found += [(f"y{stage}", gate + stage - 1, "y") for stage in range(1, after + 2)]
    return found


def deck(depth_a, depth_b, after, frequency=50e6, steps=STEPS_PER_CYCLE):
    """The bench without models, temperature, vdd or cells: depth_a and depth_b
    pcd_buf before A and B, after measured pcd_buf behind pcd_and2 and one load."""
    if depth_a < 1 or depth_b < 1 or after < 0:
        raise LevelError("each input needs at least one pcd_buf, and the chain after it none or more")
    bits = [SETTLING] * SETTLE + VECTORS
    lines = [
        f"pcd_and2 after pcd_buf chains of {depth_a} and {depth_b}, {after} pcd_buf behind it and a load",
        "* models, temperature, vdd and the cells are supplied by the caller.",
        "",
        f".param freq={frequency:g}",
        f".param settle={SETTLE}",
        f".param cycles={len(VECTORS)}",
        "",
        "* supplies and power clocks",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "bclk clk 0 v = {vdd}/2*(1-cos(2*pi*freq*time))",
        "bclkb clkb 0 v = {vdd}-v(clk)",
        "bcycle cycle 0 v = freq*time-settle",
        "",
        "* data, one vector per cycle, settling cycles first",
    ]
    lines += pwl([a for a, _ in bits], "da") + pwl([b for _, b in bits], "db")
    lines += [
        "ba a0 0 v = v(da)*v(clk)",
        "ban a0_n 0 v = (1-v(da))*v(clk)",
        "bb b0 0 v = v(db)*v(clk)",
        "bbn b0_n 0 v = (1-v(db))*v(clk)",
        "",
        "* input chains",
    ]
    chain_a, last_a = chain("a", "a0", 1, depth_a)
    chain_b, last_b = chain("b", "b0", 1, depth_b)
    lines += chain_a + chain_b
    lines += [
        "",
        "* the gate and the chain behind it, whose last stage is the load",
        f"{GATE} {last_a} {last_a}_n {last_b} {last_b}_n clk clkb y1 y1_n vdd vss pcd_and2",
    ]
    lines += chain("y", "y1", 2, after + 1)[0]
    saved = ["v(vdd)", "v(clk)", "v(clkb)", "i(bclk)", "i(bclkb)", "v(cycle)", "v(da)", "v(db)",
             "v(a0)", "v(a0_n)", "v(b0)", "v(b0_n)", f"v({GATE}.p)", f"v({GATE}.p_n)"]
    for name, _, _ in rails(depth_a, depth_b, after):
        saved += [f"v({name})", f"v({name}_n)"]
    step = f"{{1/({steps}*freq)}}"
    lines += [
        "",
        f".tran {step} {{(settle+cycles)/freq}} 0 {step}",
        "",
        "* the control block quits, because ngspice -b would otherwise run the .tran",
        "* line a second time after it",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "run",
        f"write {RAW_NAME} " + " ".join(saved),
        "quit",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stage_numbers(vectors, prefix):
    rails = {"": set(), "_n": set()}
    for name in vectors:
        match = re.fullmatch(rf"v\({prefix}(\d+)(_n)?\)", name)
        if match and int(match.group(1)) > 0:
            rails[match.group(2) or ""].add(int(match.group(1)))
    found = rails[""]
    for rail, other in (("", "_n"), ("_n", "")):
        missing = sorted(rails[other] - rails[rail])
        if missing:
            raise LevelError(f"vector v({prefix}{missing[0]}{rail}) is missing from the raw file")
    if not found:
        raise LevelError(f"the raw file holds no {prefix} stage")
    if sorted(found) != list(range(1, max(found) + 1)):
        raise LevelError(f"the {prefix} stages in the raw file are not 1 to {max(found)}")
    return max(found)


def decisions(vectors, cycles, products, vdd):
    """Margin of each measured cycle at the clk peak, and the least base-1 winner."""
    clk = chain_pcd.vector(vectors, "v(clk)")
    true = chain_pcd.vector(vectors, f"v({GATE}.p)")
    complement = chain_pcd.vector(vectors, f"v({GATE}.p_n)")
    margins, winners = [], []
    for (_, whole, _), product in zip(cycles, products):
        peak = whole[int(numpy.argmax(clk[whole]))]
        if clk[peak] < 0.99 * vdd:
            raise LevelError("clk does not reach vdd in a measured cycle")
        high, low = (true[peak], complement[peak]) if product else (complement[peak], true[peak])
        margins.append(float(high - low))
        winners.append(float(high))
    return margins, winners


def levels(vectors):
    """Levels of every measured pair with its depth, the decisions, and vdd."""
    vdd = chain_pcd.supply(vectors)
    cycles = chain_pcd.measured_cycles(vectors, vdd)
    a_bits = chain_pcd.steady_bits(vectors, cycles, "da")
    b_bits = chain_pcd.steady_bits(vectors, cycles, "db")
    seen = transitions(list(zip(a_bits, b_bits)))
    if len(seen) != 16:
        raise LevelError(f"the measured vectors hold {len(seen)} of the 16 transitions")
    products = [a & b for a, b in zip(a_bits, b_bits)]
    falls = chain_pcd.clock_falls(vectors, cycles, vdd)

    depth_a = stage_numbers(vectors, "a")
    depth_b = stage_numbers(vectors, "b")
    after = stage_numbers(vectors, "y") - 1
    bits = {"a": a_bits, "b": b_bits, "y": products}
    pairs = []
    for name, depth, signal in rails(depth_a, depth_b, after):
        level = chain_pcd.rail_levels(chain_pcd.vector(vectors, f"v({name})"),
                                      chain_pcd.vector(vectors, f"v({name}_n)"),
                                      cycles, bits[signal], falls)
        pairs.append((name, depth, level))
    margins, winners = decisions(vectors, cycles, products, vdd)
    return {"pairs": pairs, "margins": margins, "winners": winners, "vectors": list(zip(a_bits, b_bits)),
            "vdd": vdd, "gate": max(depth_a, depth_b) + 1}


def failing_depth(result, zero="high0"):
    """Least depth of a pair that loses the data, one past the deepest pair when none does."""
    vdd = result["vdd"]
    failing = [depth for _, depth, level in result["pairs"]
               if chain_pcd.failing_depth([level], vdd, zero) == 1]
    return min(failing) if failing else max(depth for _, depth, _ in result["pairs"]) + 1


def misses(result):
    return sum(margin < 0 for margin in result["margins"])


def worst_margin(result):
    """Least margin over the measured cycles, and the (from, to) vectors of that cycle;
    the first cycle follows the settling vector."""
    index = min(range(len(result["margins"])), key=lambda cycle: result["margins"][cycle])
    vectors = [SETTLING] + result["vectors"]
    return result["margins"][index], (vectors[index], vectors[index + 1])


def summary(result):
    """Figures of one run: depth, misses, margin, and the worst levels after the gate."""
    after = [level for name, _, level in result["pairs"] if name.startswith("y")]
    margin, transition = worst_margin(result)
    return {
        "depth": failing_depth(result),
        "misses": misses(result),
        "margin": margin,
        "transition": transition,
        "winner": min(result["winners"]),
        "high0": max(level["high0"] for _, _, level in result["pairs"]),
        "high0_gate": after[0]["high0"],
        "low1": min(level["low1"] for _, _, level in result["pairs"]),
        "return1_gate": after[0]["return1"],
        "return1": max(level["return1"] for _, _, level in result["pairs"]),
    }


def report(result):
    volts = chain_pcd.volts
    lines = []
    for name, depth, level in result["pairs"]:
        for key in ("high0", "low1", "return1", "return0"):
            lines.append(f"{key}_{name} = {volts(level[key])}")
    figures = summary(result)
    (a0, b0), (a1, b1) = figures["transition"]
    lines += [
        f"margin = {volts(figures['margin'])}",
        f"margin_transition = {a0}{b0}_{a1}{b1}",
        f"winner = {volts(figures['winner'])}",
        f"misses = {figures['misses']}",
        f"high0 = {volts(figures['high0'])}",
        f"low1 = {volts(figures['low1'])}",
        f"drop1 = {volts(result['vdd'] - figures['low1'])}",
        f"depth = {figures['depth']}",
    ]
    return "\n".join(lines)


USAGE = "usage: chain_and2.py RAW_FILE"


def main(arguments):
    try:
        if len(arguments) != 1 or arguments[0].startswith("-"):
            raise LevelError(USAGE)
        text = report(levels(chain_pcd.read_raw(arguments[0])))
    except LevelError as error:
        print(f"chain_and2: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
