#!/usr/bin/env python3
import argparse
import os
import sys

import numpy

import chain_pcd
import liberty

RAW_NAME = "arcs_pcd_buf.raw"
CELL = "pcd_buf"
TRANSITION_NS = 4.0967
LOAD_PF = 0.005
LIMIT_PCT = 5.0
LIMIT_NS = 0.002
CAPACITANCE_FACTOR = 1.35

# output, related pin, data input that rises in the output's cycle
ARCS = [("Y", "CLK", "A"), ("Y", "A", "A"), ("Y_N", "CLK", "A_N"), ("Y_N", "A_N", "A_N")]
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DIRECTIONS = ("rise", "fall")

# data pins and the sense source in series with each driver
DATA_PINS = [("A", "vsense_a"), ("A_N", "vsense_a_n")]


class ArcError(Exception):
    pass


def crossing(time, values, level, start, stop, direction):
    """Time of the first crossing of level in [start, stop] in the given direction, interpolated."""
    inside = numpy.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 2:
        raise ArcError(f"no samples between {start:g} and {stop:g} s")
    sign = 1 if direction == "rise" else -1
    samples = sign * values[inside]
    if samples[0] >= sign * level:
        side = "above" if direction == "rise" else "below"
        raise ArcError(f"already at or {side} {level:.4g} V at {start:g} s")
    past = numpy.flatnonzero(samples >= sign * level)
    if len(past) == 0:
        verb = "reaches" if direction == "rise" else "falls to"
        raise ArcError(f"never {verb} {level:.4g} V between {start:g} and {stop:g} s")
    after = inside[past[0]]
    before = after - 1
    share = (level - values[before]) / (values[after] - values[before])
    return float(time[before] + share * (time[after] - time[before]))


def edges(time, clk, vdd):
    """Start and end of each evaluation half-cycle, where clk is at or above vdd/2."""
    high = clk >= vdd / 2
    if high[0] or high[-1]:
        raise ArcError("v(clk) must start and end low")
    changes = numpy.flatnonzero(numpy.diff(high.astype(int)))
    return [(time[changes[index]], time[changes[index + 1] + 1])
            for index in range(0, len(changes), 2)]


def windows(time, halves):
    """Per clock cycle, the middles of the low phase before it, its high phase and the low phase after it.

    The first and last cycles reach to the ends of the record instead.
    """
    found = []
    for index, (start, stop) in enumerate(halves):
        before = time[0] if index == 0 else (halves[index - 1][1] + start) / 2
        after = time[-1] if index == len(halves) - 1 else (stop + halves[index + 1][0]) / 2
        found.append((before, (start + stop) / 2, after))
    return found


def level_at(time, values, moment):
    return float(numpy.interp(moment, time, values))


def measure(vectors, vdd):
    """ngspice timing in ns keyed by (output, related pin, kind), input transitions, and data-pin capacitances in fF."""
    time = chain_pcd.vector(vectors, "time")
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise ArcError("time is not strictly increasing")
    supply = chain_pcd.vector(vectors, "v(vdd)")
    if numpy.max(numpy.abs(supply - vdd)) > 1e-6 * vdd:
        raise ArcError(f"v(vdd) is not the corner's vdd of {vdd:g} V")

    signals = {pin: chain_pcd.vector(vectors, f"v({pin.lower()})") for pin in ("CLK", "A", "A_N", "Y", "Y_N")}
    currents = {pin: chain_pcd.vector(vectors, f"i({source})") for pin, source in DATA_PINS}
    halves = edges(time, signals["CLK"], vdd)
    bounds = windows(time, halves)

    # the cycle of each data input: the one evaluation half in which it rises
    cycles = {}
    for data, other in (("A", "A_N"), ("A_N", "A")):
        found = []
        for (start, stop), window in zip(halves, bounds):
            inside = (time >= start) & (time <= stop)
            if numpy.max(signals[data][inside]) >= vdd / 2:
                if numpy.max(signals[other][inside]) >= 0.1 * vdd:
                    raise ArcError(f"{data} and {other} are both high in one cycle")
                found.append(window)
        if len(found) != 1:
            raise ArcError(f"{data} rises in {len(found)} clock cycles, one is expected")
        cycles[data] = found[0]

    # each edge must lie whole inside its window
    for data, (before, middle, after) in cycles.items():
        for pin in ("CLK", data):
            for moment, wanted in ((before, 0), (middle, 1), (after, 0)):
                if abs(level_at(time, signals[pin], moment) - wanted * vdd) > 0.01 * vdd:
                    raise ArcError(f"v({pin.lower()}) is not settled at {wanted * vdd:g} V at "
                                   f"{moment:g} s in the cycle of {data}")

    values = {}
    transitions = []
    for output, related, data in ARCS:
        before, middle, after = cycles[data]
        for direction, start, stop in (("rise", before, middle), ("fall", middle, after)):
            shares = (0.2, 0.5, 0.8) if direction == "rise" else (0.8, 0.5, 0.2)
            try:
                first, centre, last = (crossing(time, signals[related], share * vdd, start, stop, direction)
                                       for share in shares)
            except ArcError as error:
                raise ArcError(f"v({related.lower()}) {direction}: {error}")
            transitions.append((output, related, direction, (last - first) * 1e9))
            try:
                crossings = [crossing(time, signals[output], share * vdd, start, stop, direction)
                             for share in shares]
            except ArcError as error:
                raise ArcError(f"v({output.lower()}) {direction} in the cycle of {data}: {error}")
            values[output, related, f"cell_{direction}"] = (crossings[1] - centre) * 1e9
            values[output, related, f"{direction}_transition"] = (crossings[2] - crossings[0]) * 1e9

    # charge from each data pin's source over its own edges
    capacitances = {}
    for pin, _ in DATA_PINS:
        before, middle, after = cycles[pin]
        capacitances[pin, "rise"] = chain_pcd.integral(time, currents[pin], before, middle) / vdd * 1e15
        capacitances[pin, "fall"] = -chain_pcd.integral(time, currents[pin], middle, after) / vdd * 1e15
    return values, transitions, capacitances


def liberty_values(path, vdd):
    """Timing in ns at the grid point and data-pin capacitances in fF."""
    library = liberty.read(path)
    nominal = library.number("nom_voltage")
    if abs(nominal - vdd) > 1e-6 * vdd:
        raise ArcError(f"{path} is written for {nominal:g} V, the corner's vdd is {vdd:g} V")
    cell = library.cell(CELL)
    values = {}
    for output, related, _ in ARCS:
        group = cell.pin(output).timing(related)
        for kind in KINDS:
            values[output, related, kind] = group.table(kind).at(TRANSITION_NS, LOAD_PF)
    capacitances = {}
    for pin, _ in DATA_PINS:
        for direction in DIRECTIONS:
            capacitances[pin, direction] = cell.pin(pin).number(f"{direction}_capacitance") * 1e3
    return values, capacitances


def judge(table_ns, ngspice_ns):
    """Error in percent of the ngspice value, error in ps, and whether it misses."""
    if ngspice_ns <= 0:
        raise ArcError(f"ngspice value {ngspice_ns:g} ns is not positive")
    difference = table_ns - ngspice_ns
    percent = 100 * difference / ngspice_ns
    miss = abs(percent) > LIMIT_PCT and abs(difference) > LIMIT_NS
    return percent, difference * 1e3, miss


def judge_capacitance(table_ff, ngspice_ff):
    """Ratio of the Liberty value to the ngspice value, and whether it misses."""
    if ngspice_ff <= 0:
        raise ArcError(f"ngspice capacitance {ngspice_ff:g} fF is not positive")
    ratio = table_ff / ngspice_ff
    return ratio, not 1 / CAPACITANCE_FACTOR <= ratio <= CAPACITANCE_FACTOR


def report(table, ngspice, transitions, table_capacitances, ngspice_capacitances):
    lines = []
    for output, related, direction, transition in transitions:
        lines.append(f"{output.lower()}_{related.lower()}_input_{direction}_transition_ns = {transition:.5g}")

    misses = 0
    for output, related, _ in ARCS:
        for kind in KINDS:
            key = (output, related, kind)
            percent, picoseconds, miss = judge(table[key], ngspice[key])
            misses += miss
            name = f"{output.lower()}_{related.lower()}_{kind}"
            lines.append(f"{name}_liberty_ns = {table[key]:.6g}")
            lines.append(f"{name}_ngspice_ns = {ngspice[key]:.6g}")
            lines.append(f"{name}_error_pct = {percent:.3f}")
            lines.append(f"{name}_error_ps = {picoseconds:.3f}")

    for pin, _ in DATA_PINS:
        for direction in DIRECTIONS:
            key = (pin, direction)
            ratio, miss = judge_capacitance(table_capacitances[key], ngspice_capacitances[key])
            misses += miss
            name = f"{pin.lower()}_{direction}_capacitance"
            lines.append(f"{name}_liberty_ff = {table_capacitances[key]:.6g}")
            lines.append(f"{name}_ngspice_ff = {ngspice_capacitances[key]:.6g}")
            lines.append(f"{name}_ratio = {ratio:.4f}")
    lines.append(f"misses = {misses}")
    return "\n".join(lines)


def check_transitions(transitions):
    for output, related, direction, transition in transitions:
        if abs(transition - TRANSITION_NS) > 0.001 * TRANSITION_NS:
            raise ArcError(f"the 20 to 80 % time of {related} ({direction}) for {output} is "
                           f"{transition:.5g} ns, the grid point is {TRANSITION_NS} ns")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="arcs_pcd_buf.py")
    parser.add_argument("raw", nargs="?", help=f"default: $SIGNOFF_DIR/{RAW_NAME}")
    parser.add_argument("--liberty", help="default: lib/vireo_$SIGNOFF_CORNER.lib")
    parser.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    options = parser.parse_args(argv)

    if options.raw is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ArcError("no raw file given and SIGNOFF_DIR is not set")
        options.raw = os.path.join(folder, RAW_NAME)
    if options.liberty is None:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise ArcError("no Liberty file given and SIGNOFF_CORNER is not set")
        options.liberty = os.path.join("lib", f"vireo_{corner}.lib")
    if options.vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise ArcError("no vdd given and SIGNOFF_VDD is not set")
        try:
            options.vdd = float(text)
        except ValueError:
            raise ArcError(f"SIGNOFF_VDD is {text!r}, not a number")
    if not options.vdd > 0:
        raise ArcError(f"vdd is {options.vdd:g} V")
    return options


def main(argv):
    try:
        options = arguments(argv)
        table, table_capacitances = liberty_values(options.liberty, options.vdd)
        ngspice, transitions, capacitances = measure(chain_pcd.read_raw(options.raw), options.vdd)
        check_transitions(transitions)
        text = report(table, ngspice, transitions, table_capacitances, capacitances)
    except (ArcError, liberty.LibertyError, chain_pcd.LevelError) as error:
        print(f"arcs_pcd_buf: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
