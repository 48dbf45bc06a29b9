#!/usr/bin/env python3
import argparse
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "block"))

import chain_pcd  # noqa: E402
import energy  # noqa: E402
import liberty  # noqa: E402
import netlist_check  # noqa: E402
import spice  # noqa: E402

DECK_NAME = "block_chain.sp"
RAW_NAME = "block_chain.raw"
LOG_NAME = "block_chain.log"
SOURCE = os.path.join("block", "vireo_block.v")

# each output pair, and whether its true rail carries the stream or its complement;
# pcd_and2 gets the stream on both inputs, so its path carries it too
OUTPUTS = {"y0": ("y0", "y0_n", False), "y1": ("y1", "y1_n", True), "y2": ("y2", "y2_n", False)}
CLOCKS = ("clk", "clkb")
CLOCKED = ("pcd_buf", "pcd_and2")
DATA_PINS = {"A", "A_N", "B", "B_N", "Y", "Y_N"}
PORTS = {"clk", "clkb", "a0", "a0_n", "a1", "a1_n", "a2", "a2_n", "b2", "b2_n", "s0", "s1",
         "t0", "t1", "y0", "y0_n", "y1", "y1_n", "y2", "y2_n", "vdd", "vss"}

# the pin of the receiving pcd_buf on each output rail
RECEIVERS = {rail: pin for true, complement, _ in OUTPUTS.values()
             for rail, pin in ((true, "A"), (complement, "A_N"))}
OUTPUT_PINS = ("Y", "Y_N")
INPUT_PINS = {"A", "A_N", "B", "B_N", "CLK", "CLKB"}

# SPICE scale factors, of which Magic writes f and p
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)

# Magic names a net between two cells after one of its pins, as pcd_buf_9.Y
INNER = re.compile(r"(?<![\w.])(?:pcd_buf_\d+\.(?:Y_N|Y|A_N|A)|pcd_and2_\d+\.(?:Y_N|Y|A_N|A|B_N|B))(?![\w.])")

DECK = """routed vireo_block, two chains of eight pcd_buf and a pcd_and2 path, each output pair loaded by a further pcd_buf
.include {header}
.include {cells}
.include {block}

.param vdd={vdd}
.param freq={freq}

vvdd vdd 0 {vdd}
vvss vss 0 0

vclk clk 0 sin({{vdd/2}} {{vdd/2}} {{freq}} 0 0 -90)
vclkb clkb 0 sin({{vdd/2}} {{vdd/2}} {{freq}} 0 0 90)
vclk_load clk_load 0 sin({{vdd/2}} {{vdd/2}} {{freq}} 0 0 -90)
vclkb_load clkb_load 0 sin({{vdd/2}} {{vdd/2}} {{freq}} 0 0 90)
bcycle cycle 0 v = freq*time-2

vdata d 0 pwl(0 0 {{2.999/freq}} 0 {{3/freq}} 1 {{3.999/freq}} 1 {{4/freq}} 0
+ {{5.999/freq}} 0 {{6/freq}} 1 {{7.999/freq}} 1 {{8/freq}} 0 {{8.999/freq}} 0 {{9/freq}} 1
+ {{9.999/freq}} 1 {{10/freq}} 0) r=0
ba0 a0 0 v = v(d)*v(clk)
ba0_n a0_n 0 v = (1-v(d))*v(clk)
ba1 a1 0 v = (1-v(d))*v(clk)
ba1_n a1_n 0 v = v(d)*v(clk)
ba2 a2 0 v = v(d)*v(clk)
ba2_n a2_n 0 v = (1-v(d))*v(clk)
bb2 b2 0 v = v(d)*v(clk)
bb2_n b2_n 0 v = (1-v(d))*v(clk)
bs0 s0 0 v = {vdd}*v(d)
bs1 s1 0 v = {vdd}*(1-v(d))

xblock {ports} vireo_flat
xload0 y0 y0_n clk_load clkb_load z0 z0_n vdd vss pcd_buf
xload1 y1 y1_n clk_load clkb_load z1 z1_n vdd vss pcd_buf
xload2 y2 y2_n clk_load clkb_load z2 z2_n vdd vss pcd_buf

.control
set num_threads=1
set filetype=binary
let step = 1/(1000*{freq})
let start = 2/{freq}
let stop = 10/{freq}
tran $&step $&stop 0 $&step
let power_clk = -v(clk)*i(vclk)
let power_clkb = -v(clkb)*i(vclkb)
meas tran integ_clk integ power_clk from=$&start to=$&stop
meas tran integ_clkb integ power_clkb from=$&start to=$&stop
write {raw} v(vdd) v(clk) v(clkb) i(vclk) i(vclkb) v(cycle) v(d) v(y0) v(y0_n) v(y1) v(y1_n) v(y2) v(y2_n){inner}
quit
.endc

.end
"""


class BenchError(Exception):
    pass


def read_block(block):
    try:
        return netlist_check.read_text(block)
    except netlist_check.InputError as error:
        raise BenchError(str(error))


def inner_nets(block, expected):
    """The nets between clocked cells in the block's netlist, each rail once."""
    names = sorted(set(INNER.findall(read_block(block))))
    if len(names) != expected:
        raise BenchError(f"{block} names {len(names)} nets between cells, {expected} expected")
    return names


def block_ports(block):
    """Ports of vireo_flat in the extraction's order, which must be the bench's nodes."""
    # a long port list goes on in continuation lines
    text = re.sub(r"\n\+\s*", " ", read_block(block))
    found = re.search(r"(?im)^\.subckt\s+vireo_flat\s+(.*)$", text)
    if found is None:
        raise BenchError(f"{block} holds no .subckt vireo_flat")
    ports = [port.lower() for port in found.group(1).split()]
    if len(set(ports)) != len(ports) or set(ports) != PORTS:
        odd = sorted(set(ports) ^ PORTS)
        raise BenchError(f"vireo_flat in {block} has other ports than the bench drives: {' '.join(odd)}")
    return ports


def capacitance(text, where):
    found = VALUE.fullmatch(text)
    if found is None:
        raise BenchError(f"{where}: {text!r} is not a capacitance")
    return float(found.group(1)) * SCALES[found.group(2).lower()]


def subcircuit(path, name):
    """Ports of one subcircuit and its capacitors as (node, node, farads), names in lower case."""
    text = re.sub(r"\n\+\s*", " ", read_block(path))
    count, ports, capacitors, inside = 0, [], [], False
    for line in text.splitlines():
        # Magic ends the substrate capacitors with $ **FLOATING
        words = re.sub(r"\s\$.*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            count += 1
            ports = [port.lower() for port in words[2:]]
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise BenchError(f"{path}: {words[0]} is not a capacitor between two nodes with a value")
            value = capacitance(words[3], f"{path}: {words[0]}")
            capacitors.append((words[1].lower(), words[2].lower(), value))
    if count != 1:
        raise BenchError(f"{path} holds {count} subcircuits {name}, one expected")
    return ports, capacitors


def net_capacitance(capacitors, net, where):
    """Sum of every capacitor on the net in fF."""
    values = [farads for first, second, farads in capacitors if net in (first, second) and first != second]
    if not values:
        raise BenchError(f"{where} holds no capacitor on {net}")
    return sum(values) * 1e15


def output_drivers(source):
    """The pcd_buf output, Y or Y_N, that drives each output rail of the source."""
    _, _, instances, _ = netlist_check.read_netlist(source)
    drivers = {}
    for rail in RECEIVERS:
        found = [(name, master, pin) for name, (master, pins) in sorted(instances.items())
                 for pin, net in pins.items() if net == rail and pin not in INPUT_PINS]
        if len(found) != 1:
            raise BenchError(f"{source}: {rail} is driven by {len(found)} pins, one expected")
        name, master, pin = found[0]
        if master != "pcd_buf" or pin not in OUTPUT_PINS:
            raise BenchError(f"{source}: {rail} is driven by {pin} of {name} ({master}), "
                             f"not by Y or Y_N of a pcd_buf")
        drivers[rail] = pin
    return drivers


def pin_figures(path):
    """pcd_buf's max_capacitance of Y and Y_N and capacitance of A and A_N, in fF."""
    pins = {"Y": "A", "Y_N": "A_N"}
    loads = liberty.load_limits(liberty.read(path), path, "pcd_buf", pins)
    return ({output: limit for output, (limit, _) in loads.items()},
            {pins[output]: receiver for output, (_, receiver) in loads.items()})


def net_loads(block, cells, source, library, inner):
    """Load and limit in fF of each output rail, and the greatest bound on the nets between cells."""
    limits, receivers = pin_figures(library)
    _, wiring = subcircuit(block, "vireo_flat")
    ports, own_wiring = subcircuit(cells, "pcd_buf")
    missing = [pin for pin in OUTPUT_PINS if pin.lower() not in ports]
    if missing:
        raise BenchError(f"pcd_buf in {cells} has no pin {' '.join(missing)}")
    own = {pin: net_capacitance(own_wiring, pin.lower(), f"pcd_buf in {cells}") for pin in OUTPUT_PINS}

    # the flat extraction holds the driving cell's own wiring, which its max_capacitance already covers
    outputs = {}
    for rail, pin in output_drivers(source).items():
        load = net_capacitance(wiring, rail, block) - own[pin] + receivers[RECEIVERS[rail]]
        outputs[rail] = (load, limits[pin])

    # Magic's names do not tell the driver of an inner net from its receiver, so the
    # whole net and pcd_buf's larger input pin are held against its smaller max_capacitance.
    # pcd_and2 is not in the Liberty and is taken as a pcd_buf.
    bounds = [net_capacitance(wiring, name.lower(), block) + max(receivers.values()) for name in inner]
    bound = (max(bounds), min(limits.values())) if bounds else None
    return outputs, bound


def load_lines(outputs, inner=None):
    lines = [f"load_{rail}_ff = {load:.6g}" for rail, (load, _) in outputs.items()]
    shares = [load / limit * 100 for load, limit in outputs.values()]
    if inner is not None:
        lines.append(f"load_inner_ff = {inner[0]:.6g}")
        shares.append(inner[0] / inner[1] * 100)
    # nine digits, so that a load just past its limit does not print as 100
    lines.append(f"load_pct = {max(shares):.9g}")
    return lines


def write_deck(folder, header, cells, block, vdd, freq, inner=()):
    probes = "".join(f" v(xblock.{name})" for name in inner)
    text = DECK.format(header=os.path.abspath(header), cells=os.path.abspath(cells),
                       block=os.path.abspath(block), vdd=vdd, freq=freq, raw=RAW_NAME,
                       inner=probes, ports=" ".join(block_ports(block)))
    return spice.write_deck(folder, DECK_NAME, text, (header, cells, block))


def pcd_count(source):
    _, _, instances, _ = netlist_check.read_netlist(source)
    count = sum(1 for master, _ in instances.values() if master in CLOCKED)
    if count == 0:
        raise BenchError(f"{source} holds no clocked cell")
    return count


def joint_rails(source):
    """Nets of the source that join data pins of clocked cells and are no block port."""
    _, ports, instances, _ = netlist_check.read_netlist(source)
    nets = {net for master, pins in instances.values() if master in CLOCKED
            for pin, net in pins.items() if pin in DATA_PINS}
    return len(nets - ports)


def levels(vectors):
    """Levels of each output pair after the routed chains, and the cycles that miss."""
    vdd = chain_pcd.supply(vectors)
    cycles = chain_pcd.measured_cycles(vectors, vdd)
    bits = chain_pcd.data_bits(vectors, cycles)
    falls = chain_pcd.clock_falls(vectors, cycles, vdd)

    result, misses = {}, 0
    for name, (true, complement, inverted) in OUTPUTS.items():
        carried = [1 - bit for bit in bits] if inverted else bits
        level = chain_pcd.rail_levels(chain_pcd.vector(vectors, f"v({true})"),
                                      chain_pcd.vector(vectors, f"v({complement})"),
                                      cycles, carried, falls)
        for zero, one in zip(level["zero"], level["one"]):
            if zero >= vdd / 2 or one <= vdd / 2 or zero >= one:
                misses += 1
        result[name] = level
    return result, misses, vdd


def inner_levels(vectors, names):
    """Highest 0 and lowest 1 over the rails between cells.

    Which value a rail carries in each cycle is not known from its name, so
    its sense is taken from the stream: a rail that is higher in the cycles
    where d is 1 carries d. A rail that has lost the data still shows its
    wrong cycles as a raised 0.
    """
    vdd = chain_pcd.supply(vectors)
    cycles = chain_pcd.measured_cycles(vectors, vdd)
    bits = numpy.array(chain_pcd.data_bits(vectors, cycles))
    high0, low1 = -numpy.inf, numpy.inf
    for name in names:
        rail = chain_pcd.vector(vectors, f"v(xblock.{name.lower()})")
        peaks = numpy.array([numpy.max(rail[half]) for _, _, half in cycles])
        carried = bits if peaks[bits == 1].mean() > peaks[bits == 0].mean() else 1 - bits
        high0 = max(high0, float(numpy.max(peaks[carried == 0])))
        low1 = min(low1, float(numpy.min(peaks[carried == 1])))
    return high0, low1


def clock_energy(vectors, measures, vdd):
    """Net and zero-recovery energy per cycle of clk and clkb in joules, and the worst agreement."""
    time = energy.vector(vectors, "time")
    energy.check_time(time)
    period = energy.clock_period(time, energy.vector(vectors, "v(clk)"), vdd)
    names = {source: f"integ_{source}" for source in CLOCKS}
    return energy.group_energy(vectors, measures, names, vdd, time, period)


def report(outputs, misses, vdd, net, recovered, agree, cells, inner=None, loads=None):
    volts = chain_pcd.volts
    lines = []
    if inner is not None:
        lines.append(f"high0_inner = {volts(inner[0])}")
        lines.append(f"low1_inner = {volts(inner[1])}")
    for name, level in outputs.items():
        lines.append(f"high0_{name} = {volts(level['high0'])}")
        lines.append(f"low1_{name} = {volts(level['low1'])}")
        lines.append(f"return1_{name} = {volts(level['return1'])}")
        lines.append(f"return0_{name} = {volts(level['return0'])}")
    high0 = max(level["high0"] for level in outputs.values())
    low1 = min(level["low1"] for level in outputs.values())
    lines.append(f"high0 = {volts(high0)}")
    lines.append(f"low1 = {volts(low1)}")
    lines.append(f"drop1 = {volts(vdd - low1)}")
    lines.append(f"misses = {misses}")
    lines.append(f"cells = {cells}")
    lines.append(f"energy_fj = {net * 1e15:.5g}")
    lines.append(f"energy_per_cell_fj = {net * 1e15 / cells:.5g}")
    lines.append(f"zero_recovery_fj = {recovered * 1e15:.5g}")
    lines.append(f"zero_recovery_per_cell_fj = {recovered * 1e15 / cells:.5g}")
    lines.append(f"agree_pct = {agree:.4g}")
    if loads is not None:
        lines.extend(load_lines(*loads))
    return "\n".join(lines)


def evaluate(folder, log_text, cells, inner, loads=None):
    vectors = chain_pcd.read_raw(os.path.join(folder, RAW_NAME))
    outputs, misses, vdd = levels(vectors)
    net, recovered, agree = clock_energy(vectors, energy.read_measures(log_text), vdd)
    return report(outputs, misses, vdd, net, recovered, agree, cells, inner_levels(vectors, inner), loads)


def main(argv):
    parser = argparse.ArgumentParser(prog="block_chain.py")
    parser.add_argument("netlist", help="the routed block's extraction, build/block/GRID/vireo_block.spice")
    options = parser.parse_args(argv)
    try:
        folder = spice.environment("SIGNOFF_DIR")
        cells = pcd_count(SOURCE)
        inner = inner_nets(options.netlist, joint_rails(SOURCE))
        library = os.path.join("lib", f"vireo_{spice.environment('SIGNOFF_CORNER')}.lib")
        loads = net_loads(options.netlist, spice.environment("SIGNOFF_NETLIST"), SOURCE, library, inner)
        deck = write_deck(folder, spice.environment("SIGNOFF_HEADER"),
                          spice.environment("SIGNOFF_NETLIST"), options.netlist,
                          float(spice.environment("SIGNOFF_VDD")),
                          float(spice.environment("SIGNOFF_FREQ")), inner)
        text = evaluate(folder, spice.run(folder, deck, LOG_NAME), cells, inner, loads)
    except (BenchError, spice.SpiceError, chain_pcd.LevelError, energy.EnergyError, liberty.LibertyError,
            netlist_check.InputError, ValueError) as error:
        print(f"block_chain: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
