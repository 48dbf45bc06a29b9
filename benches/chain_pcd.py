#!/usr/bin/env python3
"""Levels of the pcd_buf chain bench, from the chain_pcd.raw file of one run.

In each measured cycle the data bit d selects the rail of every stage that
should be 1 (a when d is 1, an when d is 0), and the other rail should be 0.
high0 is taken over the evaluation half-cycles (clk at or above vdd/2) and
peak0 over the whole cycles, because the 0 rail of a deep stage peaks while
clk is still rising. return1 and return0 are the rails' levels where clk falls
through vdd/4 after each evaluation, the greatest over the cycles. The failing
depth is judged on high0 unless told otherwise. The measured stages are those
whose outputs the raw file holds, a2/an2 onwards.
"""

import os
import re
import sys

import numpy

RAW_NAME = "chain_pcd.raw"


class LevelError(Exception):
    pass


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise LevelError(f"cannot read raw file {path}: {error.strerror}")

    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"Values:" in data:
            raise LevelError(f"{path} is an ASCII raw file, the bench writes binary")
        raise LevelError(f"{path} is not an ngspice binary raw file")

    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    for line in header:
        key, colon, value = line.partition(":")
        if colon and not line.startswith("\t"):
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise LevelError(f"{path} has no readable variable or point count")
    if "complex" in fields.get("Flags", ""):
        raise LevelError(f"{path} holds complex data, a transient run is expected")
    if count < 1 or points < 1:
        raise LevelError(f"{path} holds no data")

    try:
        first = header.index("Variables:") + 1
    except ValueError:
        raise LevelError(f"{path} has no variable list")
    names = []
    for line in header[first:first + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise LevelError(f"{path} has a garbled variable list")
        names.append(parts[1].lower())
    if len(names) != count:
        raise LevelError(f"{path} lists {len(names)} of {count} variables")

    body = data[marker + len(b"Binary:\n"):]
    expected = 8 * count * points
    if len(body) != expected:
        raise LevelError(f"{path} holds {len(body)} data bytes, {expected} expected "
                         f"for {count} variables at {points} points")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise LevelError(f"{path} holds values that are not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def vector(vectors, name):
    if name not in vectors:
        raise LevelError(f"vector {name} is missing from the raw file")
    return numpy.asarray(vectors[name], dtype=float)


def supply(vectors):
    vdd = vector(vectors, "v(vdd)")
    level = float(numpy.median(vdd))
    if level <= 0 or numpy.max(numpy.abs(vdd - level)) > 1e-6 * max(level, 1.0):
        raise LevelError("v(vdd) is not a constant positive supply")
    return level


def measured_cycles(vectors, vdd):
    """Sample indices of each complete measured cycle and of its evaluation half."""
    clk = vector(vectors, "v(clk)")
    cycle = vector(vectors, "v(cycle)")
    if len(clk) != len(cycle):
        raise LevelError("v(clk) and v(cycle) differ in length")
    if numpy.any(numpy.diff(cycle) < 0):
        raise LevelError("v(cycle) is not monotonic")

    number = numpy.floor(cycle).astype(int)
    evaluating = clk >= vdd / 2
    cycles = []
    for index in sorted(set(number[number >= 0].tolist())):
        whole = numpy.flatnonzero(number == index)
        half = whole[evaluating[whole]]
        if len(half) == 0:
            continue
        if evaluating[whole[0]] or evaluating[whole[-1]]:
            raise LevelError(f"measured cycle {index} is incomplete")
        if numpy.any(numpy.diff(half) != 1):
            raise LevelError(f"clk crosses vdd/2 more than twice in cycle {index}")
        cycles.append((index, whole, half))

    if not cycles:
        raise LevelError("no complete measured cycle in the raw file")
    if [index for index, _, _ in cycles] != list(range(len(cycles))):
        raise LevelError("measured cycles are not contiguous")
    return cycles


def clock_falls(vectors, cycles, vdd):
    """Where clk falls through vdd/4 after each evaluation half-cycle.

    Each place is a sample index and the fraction of the step to the next
    sample, so that a rail is read by linear interpolation at the crossing.
    """
    clk = vector(vectors, "v(clk)")
    threshold = vdd / 4
    falls = []
    for index, whole, half in cycles:
        steps = numpy.arange(half[-1], whole[-1])
        crossing = steps[(clk[steps] >= threshold) & (clk[steps + 1] < threshold)]
        if len(crossing) == 0:
            raise LevelError(f"clk does not fall through vdd/4 in cycle {index}")
        if len(crossing) > 1:
            raise LevelError(f"clk falls through vdd/4 more than once in cycle {index}")
        step = int(crossing[0])
        falls.append((step, float((clk[step] - threshold) / (clk[step] - clk[step + 1]))))
    return falls


def level_at(values, place):
    step, fraction = place
    return float(values[step] + fraction * (values[step + 1] - values[step]))


def steady_bits(vectors, cycles, name):
    """The bit that a data source holds over each evaluation half-cycle."""
    data = vector(vectors, f"v({name})")
    bits = []
    for index, _, half in cycles:
        values = data[half]
        if numpy.all(numpy.abs(values) < 1e-3):
            bits.append(0)
        elif numpy.all(numpy.abs(values - 1) < 1e-3):
            bits.append(1)
        else:
            raise LevelError(f"v({name}) is not a steady 0 or 1 in cycle {index}")
    return bits


def data_bits(vectors, cycles):
    bits = steady_bits(vectors, cycles, "d")

    pairs = set(zip(bits, bits[1:]))
    missing = {(0, 0), (0, 1), (1, 0), (1, 1)} - pairs
    if missing:
        names = ", ".join(f"{a}{b}" for a, b in sorted(missing))
        raise LevelError(f"the measured data pattern lacks the transitions {names}")
    return bits


def stage_count(vectors):
    """Measured stages in the raw file: stage k drives a(k + 1) and an(k + 1)."""
    numbers = {}
    for name in vectors:
        found = re.fullmatch(r"v\((an?)(\d+)\)", name)
        if found:
            numbers.setdefault(found.group(1), set()).add(int(found.group(2)))
    true, complement = numbers.get("a", set()), numbers.get("an", set())
    if true != complement:
        odd = sorted(true ^ complement)
        raise LevelError(f"the raw file holds one rail only of stage outputs {odd}")
    if 2 not in true:
        raise LevelError("the raw file holds no stage output, v(a2) and v(an2) are missing")
    stages = max(true) - 1
    gaps = sorted(set(range(2, stages + 2)) - true)
    if gaps:
        raise LevelError(f"the raw file lacks the stage outputs {gaps} below a{stages + 1}")
    return stages


def stage_levels(vectors, stages=None):
    """Levels of every stage as a list of dicts, stage 1 first, and vdd.

    Each dict also holds zero, the greatest value of the 0 rail in each
    measured evaluation half-cycle, and back1 and back0, the levels of the
    1 and 0 rails where clk falls through vdd/4, first cycle first.
    """
    if stages is None:
        stages = stage_count(vectors)
    if stages < 1:
        raise LevelError(f"{stages} stages asked for, at least one is needed")
    vdd = supply(vectors)
    cycles = measured_cycles(vectors, vdd)
    bits = data_bits(vectors, cycles)
    falls = clock_falls(vectors, cycles, vdd)

    levels = []
    for stage in range(1, stages + 1):
        levels.append(rail_levels(vector(vectors, f"v(a{stage + 1})"),
                                  vector(vectors, f"v(an{stage + 1})"), cycles, bits, falls))
    return levels, vdd


def rail_levels(true, complement, cycles, bits, falls):
    """Levels of one dual-rail output whose true rail carries bits, one per measured cycle."""
    peak0 = -numpy.inf
    zeros, ones, back1, back0 = [], [], [], []
    for (_, whole, half), bit, place in zip(cycles, bits, falls):
        one, zero = (true, complement) if bit else (complement, true)
        zeros.append(float(numpy.max(zero[half])))
        ones.append(float(numpy.max(one[half])))
        peak0 = max(peak0, float(numpy.max(zero[whole])))
        back1.append(level_at(one, place))
        back0.append(level_at(zero, place))
    low1 = min(ones)
    return {"high0": max(zeros), "peak0": peak0, "low1": low1, "zero": zeros, "one": ones,
            "return1": max(back1), "return0": max(back0),
            "back1": back1, "back0": back0}


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                                 [numpy.interp(stop, time, values)]))
    return float(numpy.sum(numpy.diff(points) * (samples[1:] + samples[:-1]) / 2))


def clock_energy(vectors):
    """Net energy per measured cycle that bclk and bclkb deliver, in joules.

    An ngspice source's current is positive into its + node, so the energy a
    source delivers is the integral of -v*i.
    """
    time = vector(vectors, "time")
    cycle = vector(vectors, "v(cycle)")
    power = -(vector(vectors, "v(clk)") * vector(vectors, "i(bclk)")
              + vector(vectors, "v(clkb)") * vector(vectors, "i(bclkb)"))
    vdd = supply(vectors)
    count = len(measured_cycles(vectors, vdd))
    if numpy.any(numpy.diff(time) <= 0):
        raise LevelError("time is not strictly increasing")
    start, stop = numpy.interp([0, count], cycle, time)
    return integral(time, power, start, stop) / count


def failing_depth(levels, vdd, zero="high0"):
    for stage, level in enumerate(levels, start=1):
        if (level[zero] >= vdd / 2 or level["low1"] <= vdd / 2
                or level[zero] >= level["low1"]):
            return stage
    return len(levels) + 1


def chain_swing(levels, vdd):
    """Greatest 0 and least 1 over every stage, and the 1 rail's drop below vdd."""
    if not levels:
        raise LevelError("no stage levels to take the swing of")
    if not numpy.all(numpy.isfinite([(level["high0"], level["low1"]) for level in levels])):
        raise LevelError("a stage level is not finite")
    high0 = max(level["high0"] for level in levels)
    low1 = min(level["low1"] for level in levels)
    return {"high0": high0, "low1": low1, "drop1": vdd - low1}


def volts(value):
    # six places, so that a level a few microvolts past a limit is not rounded onto it;
    # signoff fails a negative figure under a lone max, so a rounded zero loses its sign
    text = f"{value:.6f}"
    return "0.000000" if float(text) == 0 else text


def report(levels, vdd):
    lines = []
    for stage, level in enumerate(levels, start=1):
        lines.append(f"high0_{stage} = {volts(level['high0'])}")
        lines.append(f"peak0_{stage} = {volts(level['peak0'])}")
        lines.append(f"low1_{stage} = {volts(level['low1'])}")
        lines.append(f"drop1_{stage} = {volts(vdd - level['low1'])}")
        lines.append(f"return1_{stage} = {volts(level['return1'])}")
        lines.append(f"return0_{stage} = {volts(level['return0'])}")
    swing = chain_swing(levels, vdd)
    for name in ("high0", "low1", "drop1"):
        lines.append(f"{name} = {volts(swing[name])}")
    lines.append(f"depth = {failing_depth(levels, vdd)}")
    return "\n".join(lines)


USAGE = "usage: chain_pcd.py [--stages N] [RAW_FILE]"


def parse(arguments):
    arguments = list(arguments)
    stages = None
    if arguments and arguments[0] == "--stages":
        if len(arguments) < 2 or not re.fullmatch(r"[1-9]\d*", arguments[1]):
            raise LevelError(USAGE)
        stages = int(arguments[1])
        arguments = arguments[2:]
    if len(arguments) > 1 or any(argument.startswith("-") for argument in arguments):
        raise LevelError(USAGE)
    if arguments:
        return arguments[0], stages
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LevelError("no raw file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, RAW_NAME), stages


def main(arguments):
    try:
        path, stages = parse(arguments)
        levels, vdd = stage_levels(read_raw(path), stages)
        text = report(levels, vdd)
    except LevelError as error:
        print(f"chain_pcd: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
