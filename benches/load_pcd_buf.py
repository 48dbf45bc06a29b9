#!/usr/bin/env python3
import argparse
import os
import sys

import chain_pcd
import liberty
import spice

CELL = "pcd_buf"
DECK_NAME = "load_pcd_buf.sp"
LOG_NAME = "load_pcd_buf.log"
RAW_NAMES = {"limit": "load_pcd_buf.raw", "over": "load_pcd_buf_over.raw"}

# each loaded output and the receiver's pin on it
OUTPUTS = {"Y": "A", "Y_N": "A_N"}

# the second run loads each output this much past its max_capacitance, where
# the 1 must already miss the stated swing at the slow corner and 200 MHz
OVER = 1.1

SETTLE = (0, 1)
BITS = (0, 0, 1, 1, 1, 0, 1, 0, 0)

# stages of the chain as chain_pcd numbers them: 1 drives the loaded cell
LOADED, RECEIVER = 2, 3

DECK = """pcd_buf outputs loaded to the Liberty's max_capacitance, with a receiving pcd_buf
.include {header}
.include {cells}

.param freq={freq}
.param settle={settle}
.param wire_y={wire_y}
.param wire_y_n={wire_y_n}

vvdd vdd 0 {vdd}
vvss vss 0 0
bclk clk 0 v = {vdd}/2*(1-cos(2*pi*freq*time))
bclkb clkb 0 v = {vdd}-v(clk)
bcycle cycle 0 v = freq*time-settle

vdata d 0 pwl({data})
ba a1 0 v = v(d)*v(clk)
ban an1 0 v = (1-v(d))*v(clk)

xdrive a1 an1 clk clkb a2 an2 vdd vss pcd_buf
xloaded a2 an2 clk clkb a3 an3 vdd vss pcd_buf
cwire_y a3 vss {{wire_y}}
cwire_y_n an3 vss {{wire_y_n}}
xreceiver a3 an3 clk clkb a4 an4 vdd vss pcd_buf
xend a4 an4 clk clkb a5 an5 vdd vss pcd_buf

.control
set num_threads=1
set filetype=binary
let step = 1/(400*{freq})
let stop = {cycles}/{freq}
tran $&step $&stop 0 $&step
write {limit} v(vdd) v(clk) v(cycle) v(d) v(a2) v(an2) v(a3) v(an3) v(a4) v(an4)
alterparam wire_y={over_y}
alterparam wire_y_n={over_y_n}
reset
tran $&step $&stop 0 $&step
write {over} v(vdd) v(clk) v(cycle) v(d) v(a2) v(an2) v(a3) v(an3) v(a4) v(an4)
quit
.endc

.end
"""


class LoadError(Exception):
    pass


def liberty_loads(path, vdd):
    """Each output's max_capacitance and the receiver's pin capacitance on it, in fF."""
    library = liberty.read(path)
    nominal = library.number("nom_voltage")
    if abs(nominal - vdd) > 1e-6 * vdd:
        raise LoadError(f"{path} is written for {nominal:g} V, the corner's vdd is {vdd:g} V")
    return liberty.load_limits(library, path, CELL, OUTPUTS)


def wires(loads, factor=1.0):
    """Wire to VSS on each output, in fF, so that with the receiver it makes factor times the limit."""
    result = {}
    for output, (limit, receiver) in loads.items():
        wire = factor * limit - receiver
        if wire < 0:
            raise LoadError(f"the receiver's {OUTPUTS[output]} pin of {receiver:.4g} fF alone "
                            f"exceeds {factor:g} times {output}'s max_capacitance of {limit:.4g} fF")
        result[output] = wire
    return result


def data_source(bits, freq):
    """PWL of the data bit; each bit changes in the last thousandth of its cycle, where clk is near 0."""
    points = [f"0 {bits[0]}"]
    for number, (bit, following) in enumerate(zip(bits, bits[1:]), start=1):
        if following != bit:
            points.append(f"{{{number - 0.001:.3f}/freq}} {bit} {{{number}/freq}} {following}")
    return " ".join(points)


def write_deck(folder, header, cells, vdd, freq, limit_wires, over_wires):
    bits = SETTLE + BITS
    text = DECK.format(header=os.path.abspath(header), cells=os.path.abspath(cells), vdd=vdd,
                       freq=freq, settle=len(SETTLE), cycles=len(bits),
                       data=data_source(bits, freq),
                       wire_y=f"{limit_wires['Y'] * 1e-15:.6g}", wire_y_n=f"{limit_wires['Y_N'] * 1e-15:.6g}",
                       over_y=f"{over_wires['Y'] * 1e-15:.6g}", over_y_n=f"{over_wires['Y_N'] * 1e-15:.6g}",
                       limit=RAW_NAMES["limit"], over=RAW_NAMES["over"])
    return spice.write_deck(folder, DECK_NAME, text, (header, cells))


def misses(levels, vdd):
    """Cycles of the loaded cell and its receiver with a 0 at or above vdd/2, a 1 at or below it, or a 0 at or above the 1."""
    count = 0
    for level in (levels[LOADED - 1], levels[RECEIVER - 1]):
        for zero, one in zip(level["zero"], level["one"]):
            if zero >= vdd / 2 or one <= vdd / 2 or zero >= one:
                count += 1
    return count


def report(limit_levels, over_levels, vdd, limit_wires, over_wires, loads):
    volts = chain_pcd.volts
    loaded, receiver = limit_levels[LOADED - 1], limit_levels[RECEIVER - 1]
    lines = []
    for output, (limit, _) in loads.items():
        name = output.lower()
        lines.append(f"max_capacitance_{name}_ff = {limit:.6g}")
        lines.append(f"wire_{name}_ff = {limit_wires[output]:.6g}")
        lines.append(f"wire_over_{name}_ff = {over_wires[output]:.6g}")
    lines.append(f"high0 = {volts(loaded['high0'])}")
    lines.append(f"low1 = {volts(loaded['low1'])}")
    lines.append(f"drop1 = {volts(vdd - loaded['low1'])}")
    lines.append(f"receiver_high0 = {volts(receiver['high0'])}")
    lines.append(f"receiver_low1 = {volts(receiver['low1'])}")
    lines.append(f"misses = {misses(limit_levels, vdd)}")
    lines.append(f"drop1_over = {volts(vdd - over_levels[LOADED - 1]['low1'])}")
    return "\n".join(lines)


def evaluate(folder, vdd, limit_wires, over_wires, loads):
    levels = {}
    for run_name, raw in RAW_NAMES.items():
        found, supply = chain_pcd.stage_levels(chain_pcd.read_raw(os.path.join(folder, raw)),
                                               RECEIVER)
        if abs(supply - vdd) > 1e-6 * vdd:
            raise LoadError(f"{raw} runs at {supply:g} V, the corner's vdd is {vdd:g} V")
        levels[run_name] = found
    return report(levels["limit"], levels["over"], vdd, limit_wires, over_wires, loads)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="load_pcd_buf.py")
    parser.add_argument("--liberty", help="default: lib/vireo_$SIGNOFF_CORNER.lib")
    options = parser.parse_args(argv)
    if options.liberty is None:
        options.liberty = os.path.join("lib", f"vireo_{spice.environment('SIGNOFF_CORNER')}.lib")
    return options


def main(argv):
    try:
        options = arguments(argv)
        folder = spice.environment("SIGNOFF_DIR")
        vdd = float(spice.environment("SIGNOFF_VDD"))
        freq = float(spice.environment("SIGNOFF_FREQ"))
        if not vdd > 0 or not freq > 0:
            raise LoadError(f"vdd {vdd:g} V and freq {freq:g} Hz must be positive")
        loads = liberty_loads(options.liberty, vdd)
        limit_wires, over_wires = wires(loads), wires(loads, OVER)
        deck = write_deck(folder, spice.environment("SIGNOFF_HEADER"),
                          spice.environment("SIGNOFF_NETLIST"), vdd, freq, limit_wires, over_wires)
        spice.run(folder, deck, LOG_NAME)
        text = evaluate(folder, vdd, limit_wires, over_wires, loads)
    except (LoadError, spice.SpiceError, chain_pcd.LevelError, liberty.LibertyError,
            ValueError) as error:
        print(f"load_pcd_buf: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
