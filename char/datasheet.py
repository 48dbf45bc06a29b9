#!/usr/bin/env python3
import argparse
import ast
import csv
import datetime
import hashlib
import json
import math
import os
import re
import shlex
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import liberty  # noqa: E402

TRANSITION_NS = 4.0967
LOAD_PF = 0.005
ENERGY_MHZ = (1, 5, 10, 50, 200)
VERDICTS = ("PASS", "OPEN", "FAIL")
MINUS = "\u2212"

# A chain's depth is the first stage that loses the data, and one past its
# last stage when every stage keeps it.
NOMINAL_ROW = "chain_depth"
MISMATCH_ROW = "chain_mismatch_depth"
NOMINAL_STAGES = 8
MISMATCH_STAGES = 3
HIGH0_ROW = "chain_high0"
DROP1_ROW = "chain_drop1"

# prose of each page, which holds no figure of a run: text opens the page, range
# follows the corners and timing follows the delay table
CELLS = {
    "pcd_buf": {
        "clock": "CLK",
        "text": (
            "pcd_buf is a power-clocked DCVSL buffer with Y = A·CLK and Y_N = A_N·CLK. "
            "Its data is dual-rail and base-0: A and A_N are both low while CLK is low, "
            "and exactly one of them rises with CLK. The p-logic stage on CLKB turns the "
            "inputs into the base-1 nodes P and P_N, and each output is a transmission "
            "gate from CLK, so the output whose input rose follows CLK up and back down "
            "while the other one floats near 0. CLK and CLKB are sinusoidal power clocks "
            "with CLKB = vdd − CLK. VDD and VSS feed only the wells and taps. VDD must be at "
            "its level before clk and clkb swing, because a clock above VDD forward-biases the "
            "pMOS junctions to the n-well."
        ),
        "range": (
            "The cell is shown at the tt and ss corners, and at fs and sf at 1.2 V 25 °C and "
            "1.08 V 125 °C, with power clocks from 1 to 200 MHz (doc/chain_study.rst). Below "
            "1 MHz it is not shown: with a 100 kHz clock at 125 °C, and on ff silicon at 125 °C "
            "with a 1 MHz clock, the floating 0 rail leaks above vdd/2 and the data is lost."
        ),
        "timing": (
            "These delays hold for inputs that follow CLK. In a chain of pcd_buf the 1 of "
            "the second and later cells crosses vdd/2 later, by tens of ns at 1 MHz, because "
            "it waits for the cell's p-logic stage to decide, so a chain is not timed from "
            "the Liberty (doc/characterisation.rst)."
        ),
    },
}


class DatasheetError(Exception):
    pass


# reading

def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise DatasheetError(f"{what} {path} is missing")
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise DatasheetError(f"{what} {path} is not a text file")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is {value!r}, not a finite number")
    return float(value)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where} is {text!r}, not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{where} is {text!r}, not a finite number")
    return value


def sha256(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def read_report(path, cell):
    try:
        report = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} does not hold a report")
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {verdict!r} is not a whole run's "
                             f"({', '.join(VERDICTS)})")
    name = report.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise DatasheetError(f"{path}: the run has no name")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path} has no figures")
    found = {}
    for key in ("area_um2", "wiring_fF"):
        figure = f"{cell}.{key}"
        if figure not in figures:
            raise DatasheetError(f"{path} has no figure {figure}")
        found[key] = finite(figures[figure], f"{path}: figure {figure}")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise DatasheetError(f"{path} lists no inputs")
    stamp = datetime.datetime.fromtimestamp(os.stat(path).st_mtime, tz=datetime.timezone.utc)
    return {"verdict": verdict, "name": name, "figures": found, "inputs": inputs,
            "date": stamp.date().isoformat()}


def check_input(report, report_path, path):
    """A view read beside the run must be the file that the run judged."""
    recorded = report["inputs"].get(path)
    if recorded is None:
        raise DatasheetError(f"{path} is not an input of the run in {report_path}")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    if sha256(path) != recorded:
        raise DatasheetError(f"{path} has changed since the run in {report_path}")


def includes(data, path):
    listed = data.get("include", [])
    if isinstance(listed, str):
        listed = [listed]
    if not isinstance(listed, list) or not all(isinstance(item, str) for item in listed):
        raise DatasheetError(f"{path}: include must be a path or a list of paths")
    return listed


def read_config(path, cell):
    data = read_toml(path)
    files = [path]
    corners = list(data.get("corner", []))
    specs = list(data.get("spec", []))
    pending = includes(data, path)
    while pending:
        include = pending.pop(0)
        if include in files:
            raise DatasheetError(f"{include} is included twice")
        files.append(include)
        extra = read_toml(include)
        corners += extra.get("corner", [])
        specs += extra.get("spec", [])
        pending += includes(extra, include)

    if not corners:
        raise DatasheetError(f"{path} and its includes hold no [[corner]]")
    names = [corner.get("name") for corner in corners]
    for corner in corners:
        for key in ("name", "process", "vdd", "temp", "lib"):
            if key not in corner:
                raise DatasheetError(f"{path}: corner {corner.get('name', '?')} has no {key}")
        finite(corner["vdd"], f"vdd of corner {corner['name']}")
        finite(corner["temp"], f"temp of corner {corner['name']}")
        if names.count(corner["name"]) > 1:
            raise DatasheetError(f"{path}: corner {corner['name']} is given twice")

    library = data.get("library", {})
    if cell not in library.get("cells", []):
        raise DatasheetError(f"{path}: {cell} is not in [library] cells")
    lef = library.get("lef")
    if not isinstance(lef, list) or len(lef) != 1 or "{cell}" not in lef[0]:
        raise DatasheetError(f"{path}: [library] lef must be one pattern with {{cell}}")
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise DatasheetError(f"{path} holds {len(entries)} [[cell]] entries for {cell}")
    if "levels" not in entries[0]:
        raise DatasheetError(f"{path}: {cell} states no levels")
    return {"files": files, "corners": corners, "specs": specs,
            "lef": lef[0].replace("{cell}", cell), "levels": entries[0]["levels"]}


def spec_row(config, name):
    rows = [row for row in config["specs"] if row.get("name") == name]
    if len(rows) != 1:
        raise DatasheetError(f"{config['files'][0]} holds {len(rows)} [[spec]] rows named {name}")
    return rows[0]


def read_lef(path, cell):
    text = re.sub(r"#[^\n]*", "", read_text(path, "LEF"))
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not macro:
        raise DatasheetError(f"{path} has no MACRO {cell}")
    body = macro.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise DatasheetError(f"{path}: MACRO {cell} has no SIZE")
    width = number(size.group(1), f"{path}: SIZE width")
    height = number(size.group(2), f"{path}: SIZE height")
    pins = {}
    for found in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        name, block = found.groups()
        direction = re.search(r"^\s*DIRECTION\s+(\S+)\s*;", block, re.M)
        use = re.search(r"^\s*USE\s+(\S+)\s*;", block, re.M)
        layers = sorted(set(re.findall(r"^\s*LAYER\s+(\S+)\s*;", block, re.M)))
        if not direction or not use or not layers:
            raise DatasheetError(f"{path}: pin {name} needs DIRECTION, USE and a LAYER")
        pins[name] = {"direction": direction.group(1).lower(), "use": use.group(1).upper(),
                      "layers": layers}
    if not pins:
        raise DatasheetError(f"{path}: MACRO {cell} has no PIN")
    return {"width": width, "height": height, "pins": pins}


def read_liberty(path, cell, corner, clock):
    try:
        library = liberty.read(path)
        units = {"time_unit": "1ns", "leakage_power_unit": "1pW"}
        for key, unit in units.items():
            if library.attribute(key) != unit:
                raise DatasheetError(f"{path}: {key} is {library.attribute(key)}, not {unit}")
        if [value.lower() for value in library.complex_values("capacitive_load_unit")] != ["1", "pf"]:
            raise DatasheetError(f"{path}: capacitive_load_unit is not 1 pf")
        for key, expected in (("nom_voltage", corner["vdd"]), ("nom_temperature", corner["temp"])):
            if abs(library.number(key) - expected) > 1e-9:
                raise DatasheetError(f"{path}: {key} {library.number(key):g} is not corner "
                                     f"{corner['name']}'s {expected:g}")
        group = library.cell(cell)

        pins = {}
        for pin in group.children("pin"):
            direction = pin.attribute("direction")
            entry = {"direction": direction}
            if direction == "input":
                entry["capacitance"] = pin.number("capacitance") * 1e3
            elif direction == "output":
                entry["max_capacitance"] = pin.number("max_capacitance") * 1e3
                entry["function"] = pin.attribute("function")
                timing = pin.timing(clock)
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    try:
                        entry[kind] = timing.table(kind).at(TRANSITION_NS, LOAD_PF)
                    except liberty.LibertyError as error:
                        raise liberty.LibertyError(f"pin ({pin.name}) timing to {clock}: {error}")
            else:
                raise DatasheetError(f"{path}: pin {pin.name} is {direction}")
            pins[pin.name] = entry

        leakage = []
        for state in group.children("leakage_power"):
            leakage.append((state.attribute("when"), state.number("value")))
        if not leakage:
            raise DatasheetError(f"{path}: {cell} has no leakage_power")
    except liberty.LibertyError as error:
        text = str(error)
        raise DatasheetError(text if text.startswith(path) else f"{path}: {text}")
    return {"pins": pins, "leakage": leakage}


WHERE_PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


def parse_where(text, source):
    """Corner, parameters and sample number (None when nominal) of a values.csv condition."""
    words = text.split()
    if not words:
        raise DatasheetError(f"{source}: empty condition")
    corner, parameters, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        found = WHERE_PARAMETER.match(word)
        if found and sample is None:
            key = found.group(1)
            if key in parameters:
                raise DatasheetError(f"{source}: {key} given twice in {text!r}")
            parameters[key] = number(found.group(2), f"{source}: {key} in {text!r}")
        elif word == "sample" and sample is None and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        else:
            raise DatasheetError(f"{source}: cannot read condition {text!r}")
    return corner, parameters, sample


def read_values(path, rows):
    """Values of the named rows, keyed by (row, corner, parameters, sample).

    rows maps each row to the unit that its lines must give, or None to take any unit.
    """
    text = read_text(path, "spec values")
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header {header!r} is not row,where,value,unit,netlist")
    values = {}
    for line, record in enumerate(reader, start=2):
        source = f"{path}:{line}"
        if len(record) != 5:
            raise DatasheetError(f"{source}: {len(record)} fields, 5 expected")
        row, where, value, unit, netlist = record
        if row not in rows:
            continue
        corner, parameters, sample = parse_where(where, source)
        if value.strip() == "":
            raise DatasheetError(f"{source}: {row} has no value at {where}")
        if netlist != "layout":
            raise DatasheetError(f"{source}: {row} at {where} is from the {netlist or '?'} "
                                 f"netlist, not the layout")
        if rows[row] is not None and unit != rows[row]:
            raise DatasheetError(f"{source}: {row} at {where} is in {unit or 'no unit'!r}, "
                                 f"not {rows[row]}")
        key = (row, corner, tuple(sorted(parameters.items())), sample)
        if key in values:
            raise DatasheetError(f"{source}: {row} at {where} is given twice")
        values[key] = number(value, f"{source}: {row} at {where}")
    return values


def read_printout(path, names):
    text = read_text(path, "bench printout")
    figures = {}
    for line, content in enumerate(text.splitlines(), start=1):
        if not content.strip():
            continue
        found = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", content)
        if not found:
            raise DatasheetError(f"{path}:{line}: cannot read {content.strip()!r}")
        name, value = found.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{line}: {name} is printed twice")
        figures[name] = number(value, f"{path}:{line}: {name}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    return figures


# figures

def evaluate(expression, vdd, where):
    """A stated level: a number, or an expression in vdd."""
    if isinstance(expression, (int, float)) and not isinstance(expression, bool):
        return finite(expression, where)
    if not isinstance(expression, str):
        raise DatasheetError(f"{where} is {expression!r}, neither a number nor an expression")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return float(vdd)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise DatasheetError(f"{where}: {expression!r} divides by zero")
            return left / right
        raise DatasheetError(f"{where}: cannot read {expression!r}")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise DatasheetError(f"{where}: cannot read {expression!r}")
    return finite(walk(tree), where)


def least_and_lost(depths, stages):
    """Least depth over the samples and how many of them lost the data within the chain."""
    return min(depths), sum(1 for depth in depths if depth <= stages)


def depth_value(value, stages, where):
    if value != int(value) or not 1 <= value <= stages + 1:
        raise DatasheetError(f"{where} is {value:g}, not a depth from 1 to {stages + 1}")
    return int(value)


def common_sweep(config, first, second):
    """The at.freq list that two [[spec]] rows must share."""
    sweeps = {}
    for name in (first, second):
        sweep = spec_row(config, name).get("at", {}).get("freq")
        if not isinstance(sweep, list) or not sweep:
            raise DatasheetError(f"{config['files'][0]}: [[spec]] {name} has no at.freq")
        sweeps[name] = [finite(freq, f"{name} at.freq") for freq in sweep]
    if sweeps[first] != sweeps[second]:
        raise DatasheetError(f"{first} and {second} sweep different frequencies")
    return sweeps[first]


def chain_depths(values, config, cell, corners, source):
    """Nominal depth and (least depth, lost, samples) under mismatch per corner and frequency."""
    nominal_row = f"{cell}_{NOMINAL_ROW}"
    mismatch_row = f"{cell}_{MISMATCH_ROW}"
    frequencies = common_sweep(config, nominal_row, mismatch_row)
    samples = spec_row(config, mismatch_row).get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise DatasheetError(f"{config['files'][0]}: [[spec]] {mismatch_row} has no samples")

    def matches(key, row, corner, freq):
        parameters = dict(key[2])
        return (key[0] == row and key[1] == corner and set(parameters) == {"freq"}
                and abs(parameters["freq"] - freq) <= 1e-9 * freq)

    used = set()
    nominal, mismatch = {}, {}
    for corner in corners:
        for freq in frequencies:
            label = f"{corner} {stated(freq / 1e6)} MHz"
            found = {key: value for key, value in values.items()
                     if matches(key, nominal_row, corner, freq)}
            if [key[3] for key in found] != [None]:
                raise DatasheetError(f"{source}: {nominal_row} has {len(found)} values at {label}, "
                                     f"one nominal value expected")
            used.update(found)
            nominal[corner, freq] = depth_value(next(iter(found.values())), NOMINAL_STAGES,
                                                f"{source}: {nominal_row} at {label}")

            found = {key: value for key, value in values.items()
                     if matches(key, mismatch_row, corner, freq)}
            numbers = {key[3] for key in found if key[3] is not None}
            if not numbers:
                raise DatasheetError(f"{source}: {mismatch_row} has no samples at {label}")
            if len(numbers) != len(found):
                raise DatasheetError(f"{source}: {mismatch_row} has a nominal value at {label}")
            wanted = set(range(1, samples + 1))
            for problem, listed in (("has no sample", wanted - numbers),
                                    (f"holds, beyond samples 1 to {samples}, sample", numbers - wanted)):
                if listed:
                    raise DatasheetError(f"{source}: {mismatch_row} {problem}"
                                         f"{'s' if len(listed) > 1 else ''} "
                                         f"{', '.join(map(str, sorted(listed)))} at {label}")
            used.update(found)
            depths = [depth_value(value, MISMATCH_STAGES, f"{source}: {mismatch_row} at {label}")
                      for value in found.values()]
            mismatch[corner, freq] = least_and_lost(depths, MISMATCH_STAGES) + (samples,)

    refuse_extra(values, used, source)
    return frequencies, nominal, mismatch


def refuse_extra(values, used, source):
    extra = sorted(set(values) - used, key=str)
    if extra:
        row, corner, parameters, sample = extra[0]
        shown_parameters = " ".join(f"{key}={value:g}" for key, value in parameters)
        raise DatasheetError(f"{source}: {row} at {corner} {shown_parameters}"
                             f"{f' sample {sample}' if sample else ''} is outside the datasheet's "
                             f"corners and frequencies")


def greatest(pairs):
    """The greatest value of (frequency, value) pairs and its frequency, the first on a tie."""
    best = None
    for freq, value in pairs:
        if best is None or value > best[1]:
            best = (freq, value)
    return best


def measured_swing(values, config, cell, corners, source):
    """Worst highest 0 and drop of the 1 over the frequencies, as (frequency, V) per corner."""
    high0_row = f"{cell}_{HIGH0_ROW}"
    drop1_row = f"{cell}_{DROP1_ROW}"
    frequencies = common_sweep(config, high0_row, drop1_row)

    used = set()
    worst = {}
    for row in (high0_row, drop1_row):
        for corner in corners:
            pairs = []
            for freq in frequencies:
                label = f"{corner} {stated(freq / 1e6)} MHz"
                found = [key for key in values if key[0] == row and key[1] == corner
                         and set(dict(key[2])) == {"freq"}
                         and abs(dict(key[2])["freq"] - freq) <= 1e-9 * freq]
                if not found:
                    raise DatasheetError(f"{source}: {row} has no value at {label}")
                if len(found) > 1 or found[0][3] is not None:
                    raise DatasheetError(f"{source}: {row} has {len(found)} values at {label}, "
                                         f"one nominal value expected")
                used.add(found[0])
                pairs.append((freq, values[found[0]]))
            worst[row, corner] = greatest(pairs)

    refuse_extra(values, used, source)
    return {"frequencies": frequencies,
            "high0": {corner: worst[high0_row, corner] for corner in corners},
            "drop1": {corner: worst[drop1_row, corner] for corner in corners}}


def energy_names():
    names = []
    for mhz in ENERGY_MHZ:
        names += [f"energy_{mhz}mhz_fj", f"zero_recovery_{mhz}mhz_fj"]
    return names + ["liberty_pct", "agree_pct"]


# writing

def shown(value, digits=3):
    """value to the given significant digits, with a typographic minus."""
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    decimals = max(digits - 1 - exponent, 0)
    text = f"{abs(value):.{decimals}f}"
    return (MINUS if value < 0 and float(text) != 0 else "") + text


def fixed(value):
    """value to three decimals: a time in ns to the ps, a level in V to the mV."""
    text = f"{abs(value):.3f}"
    return (MINUS if value < 0 and float(text) != 0 else "") + text


def stated(value):
    text = f"{round(value, 6):g}"
    return text.replace("-", MINUS)


def table(columns, rows, groups=None):
    """A simple RST table; groups is a list of (label, span) over the columns."""
    widths = [max(len(str(cell)) for cell in [column] + [row[index] for row in rows])
              for index, column in enumerate(columns)]
    if groups:
        start = 0
        for label, span in groups:
            room = sum(widths[start:start + span]) + 2 * (span - 1)
            if len(label) > room:
                widths[start + span - 1] += len(label) - room
            start += span

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    border = "  ".join("=" * width for width in widths)
    lines = [border]
    if groups:
        labels, rules, start = [], [], 0
        for label, span in groups:
            room = sum(widths[start:start + span]) + 2 * (span - 1)
            labels.append(label.ljust(room))
            rules.append("-" * room)
            start += span
        lines += ["  ".join(labels).rstrip(), "  ".join(rules)]
    lines += [line(columns), border]
    lines += [line(row) for row in rows]
    lines.append(border)
    return lines


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def corner_label(corner):
    return (f"{corner['name']} ({corner['process']}, {stated(corner['vdd'])} V, "
            f"{stated(corner['temp'])} °C)")


def page(cell, command, sources, report, corners, lef, libraries, levels, measured, depths,
         energy, prose):
    names = [corner["name"] for corner in corners]
    lines = [f".. generated by {command}",
             "   from the figures of one signoff run. Do not edit it, run the command again.",
             "", cell, "=" * len(cell), ""]
    lines += [prose["text"] + " The corners are "
              + " and ".join(corner_label(corner) for corner in corners) + ". " + prose["range"], ""]
    lines += [f"The cell is {stated(lef['width'])} × {stated(lef['height'])} um ({sources['lef']}), "
              f"with an area of {shown(report['figures']['area_um2'], 4)} um² ({cell}.area_um2) and "
              f"a wiring capacitance of {shown(report['figures']['wiring_fF'], 4)} fF "
              f"({cell}.wiring_fF) in {sources['report']}.", ""]

    # pins
    first = libraries[names[0]]["pins"]
    rows = []
    for pin, entry in first.items():
        if entry["direction"] == "input":
            loads = [shown(libraries[name]["pins"][pin]["capacitance"]) for name in names]
        else:
            loads = ["max " + shown(libraries[name]["pins"][pin]["max_capacitance"])
                     for name in names]
        rows.append([pin, entry["direction"], ", ".join(lef["pins"][pin]["layers"]),
                     entry.get("function", "")] + loads)
    lines += table(["pin", "direction", "layer", "function"] + names, rows)
    lines += ["", f"Capacitance in fF (max: the output's max_capacitance), directions and functions "
              f"from {listing(sources['lib'])}, layers from {sources['lef']}.", ""]

    # timing
    outputs = [pin for pin, entry in first.items() if entry["direction"] == "output"]
    clock = prose["clock"]
    quantities = [("cell_rise", f"{clock} to output, rising"),
                  ("cell_fall", f"{clock} to output, falling"),
                  ("rise_transition", "output rise transition"),
                  ("fall_transition", "output fall transition")]
    rows = [[label] + [fixed(libraries[name]["pins"][pin][kind]) for pin in outputs
                       for name in names]
            for kind, label in quantities]
    lines += table(["ns"] + names * len(outputs), rows,
                   [("\\", 1)] + [(pin, len(names)) for pin in outputs])
    lines += ["", f"The {clock} arcs' cell_rise, cell_fall, rise_transition and fall_transition "
              f"at {stated(TRANSITION_NS)} ns input transition and {stated(LOAD_PF * 1e3)} fF load, "
              f"from {listing(sources['lib'])}. " + prose["timing"], ""]

    # energy
    rows = [[f"{mhz} MHz"] + [shown(energy[name][f"{kind}_{mhz}mhz_fj"]) for kind in
                              ("energy", "zero_recovery") for name in names]
            for mhz in ENERGY_MHZ]
    lines += table(["fJ per cycle"] + names * 2, rows,
                   [("\\", 1), ("net", len(names)), ("zero recovery", len(names))])
    agree = listing([f"{shown(energy[name]['agree_pct'], 2)} % ({name})" for name in names])
    against = listing([f"{shown(energy[name]['liberty_pct'], 2)} % ({name})" for name in names])
    lines += ["", "Net is the energy that clk and clkb deliver in one cycle less what they take "
              "back (negative where they take back more). Zero recovery is vdd times the charge "
              "that each clock source delivers per cycle, what a driver that recovers nothing "
              f"spends. From {sources['energy']}, which also gives agree_pct (its .meas integral "
              f"against numpy) {agree}, and liberty_pct (one table point against the Liberty's "
              f"internal_power of CLK and CLKB) {against}.", ""]

    # leakage
    states = [when for when, _ in libraries[names[0]]["leakage"]]
    rows = [[f"``{when}``"] + [shown(dict(libraries[name]["leakage"])[when]) for name in names]
            for when in states]
    lines += table(["leakage from VDD, pW"] + names, rows)
    lines += ["", f"leakage_power states from {listing(sources['lib'])}.", ""]

    # swing
    rows = []
    for output, (high0, low1) in levels["values"].items():
        rows.append([output] + [stated(high0[name]) for name in names]
                    + [stated(low1[name]) for name in names])
    vdd = {corner["name"]: corner["vdd"] for corner in corners}

    def at(freq, value):
        return f"{fixed(value)} ({stated(freq / 1e6)} MHz)"

    rows.append([f"measured, {NOMINAL_STAGES} stages"]
                + [at(*measured["high0"][name]) for name in names]
                + [at(measured["drop1"][name][0], vdd[name] - measured["drop1"][name][1])
                   for name in names])
    lines += table(["V"] + names * 2, rows,
                   [("\\", 1), ("highest 0", len(names)), ("lowest 1", len(names))])
    written = ", ".join(f"{output} = [{', '.join(levels['text'][output])}]"
                        for output in levels["values"])
    sweep = listing([stated(freq / 1e6) for freq in measured["frequencies"]])
    rails = listing(levels["values"])
    lines += ["", f"Rows {rails} are {cell}'s stated levels in {sources['config']} ({written}), "
              f"evaluated with each corner's vdd. The measured row applies to {rails} together, "
              f"as the worst of them over the {NOMINAL_STAGES} stages of the extracted chain "
              f"at {sweep} MHz, with the frequency where it occurs. Its highest 0 is the greatest "
              f"of row {cell}_{HIGH0_ROW} and its lowest 1 is vdd less the greatest of row "
              f"{cell}_{DROP1_ROW}, from {sources['values']}.", ""]

    # cascade depth
    frequencies, nominal, mismatch = depths
    rows = []
    for freq in frequencies:
        least = [f"{mismatch[name, freq][0]}, {mismatch[name, freq][1]} lost" for name in names]
        rows.append([f"{stated(freq / 1e6)} MHz"] + [str(nominal[name, freq]) for name in names]
                    + least)
    samples = mismatch[names[0], frequencies[0]][2]
    lines += table(["depth"] + names * 2, rows,
                   [("\\", 1), (f"{NOMINAL_STAGES} stages", len(names)),
                    (f"{MISMATCH_STAGES} stages, {samples} samples", len(names))])
    lines += ["", f"Depth is the first stage whose levels cross vdd/2, and {NOMINAL_STAGES + 1} "
              f"({MISMATCH_STAGES + 1}) when every stage keeps the data. Under mismatch, the least "
              f"depth of the samples and how many of them lost the data, from rows "
              f"{cell}_{NOMINAL_ROW} and {cell}_{MISMATCH_ROW} of {sources['values']}.", ""]

    files = ([sources["report"], sources["values"]] + sources["energy_files"] + sources["lib"]
             + [sources["lef"]] + sources["configs"])
    lines += [f"Generated from the signoff run ``signoff run {sources['config']}`` of "
              f"{report['date']} (UTC), verdict {report['verdict']}, reading {listing(files)}."]
    return "\n".join(lines) + "\n"


def read_view_lef(report, report_path, path, cell):
    check_input(report, report_path, path)
    return read_lef(path, cell)


def read_libraries(report, report_path, corners, cell):
    libraries, paths = {}, []
    for corner in corners:
        listed = corner["lib"] if isinstance(corner["lib"], list) else [corner["lib"]]
        holding = []
        for path in listed:
            check_input(report, report_path, path)
            if re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)",
                         read_text(path, "Liberty")):
                holding.append(path)
        if len(holding) != 1:
            raise DatasheetError(f"{len(holding)} Liberty files of corner {corner['name']} "
                                 f"hold {cell}, one expected")
        libraries[corner["name"]] = read_liberty(holding[0], cell, corner, CELLS[cell]["clock"])
        paths.append(holding[0])
    return libraries, paths


def check_pins(cell, lef, lef_path, libraries, paths):
    """The Liberty of every corner holds exactly the LEF's signal pins, in its directions."""
    names = list(libraries)
    signals = {name: pin for name, pin in lef["pins"].items() if pin["use"] not in ("POWER", "GROUND")}
    for corner, path in zip(names, paths):
        pins = libraries[corner]["pins"]
        for name in signals:
            if name not in pins:
                raise DatasheetError(f"{path}: {cell} has no pin {name}, which {lef_path} holds")
            if pins[name]["direction"] != signals[name]["direction"]:
                raise DatasheetError(f"{path}: pin {name} is {pins[name]['direction']}, "
                                     f"{lef_path} has it {signals[name]['direction']}")
        for name in pins:
            if name not in signals:
                raise DatasheetError(f"{path}: pin {name} is not a signal pin of {lef_path}")
        states = [when for when, _ in libraries[corner]["leakage"]]
        if states != [when for when, _ in libraries[names[0]]["leakage"]]:
            raise DatasheetError(f"{path}: leakage_power states differ from {paths[0]}'s")


def swing(cell, config, config_path, outputs):
    levels = {"values": {}, "text": {}}
    stated_levels = config["levels"]
    if not isinstance(stated_levels, dict):
        raise DatasheetError(f"{config_path}: {cell}'s levels are not a table")
    for output in outputs:
        pair = stated_levels.get(output)
        if not isinstance(pair, list) or len(pair) != 2:
            raise DatasheetError(f"{config_path}: {cell}'s levels give no [highest 0, lowest 1] "
                                 f"for {output}")
        levels["values"][output] = tuple(
            {corner["name"]: evaluate(level, corner["vdd"], f"{config_path}: {cell} level "
                                      f"{output}[{index}]") for corner in config["corners"]}
            for index, level in enumerate(pair))
        levels["text"][output] = [json.dumps(level) for level in pair]
    for output in stated_levels:
        if output not in outputs:
            raise DatasheetError(f"{config_path}: {cell}'s levels name {output}, not an output")
    return levels


def generate(cell, run, out, command):
    if cell not in CELLS:
        raise DatasheetError(f"there is no description of {cell} in char/datasheet.py")
    report_path = os.path.join(run, "report.json")
    report = read_report(report_path, cell)
    config_path = os.path.join("signoff", f"{report['name']}.toml")
    config = read_config(config_path, cell)
    names = [corner["name"] for corner in config["corners"]]

    # every input is read before giving up, so that one run names all that is missing
    problems = []

    def attempt(step, *arguments):
        try:
            return step(*arguments)
        except DatasheetError as error:
            problems.append(str(error))
            return None

    lef_path = config["lef"]
    lef = attempt(read_view_lef, report, report_path, lef_path, cell)
    found = attempt(read_libraries, report, report_path, config["corners"], cell)
    libraries, lib_paths = found if found else (None, None)
    levels = None
    if lef and libraries:
        attempt(check_pins, cell, lef, lef_path, libraries, lib_paths)
    if libraries:
        outputs = [name for name, pin in libraries[names[0]]["pins"].items()
                   if pin["direction"] == "output"]
        levels = attempt(swing, cell, config, config_path, outputs)

    values_path = os.path.join(run, "spec", "values.csv")
    depth_rows = {f"{cell}_{NOMINAL_ROW}": None, f"{cell}_{MISMATCH_ROW}": None}
    swing_rows = {f"{cell}_{HIGH0_ROW}": "V", f"{cell}_{DROP1_ROW}": "V"}
    values = attempt(read_values, values_path, depth_rows | swing_rows)
    depths = measured = None
    if values is not None:
        depths = attempt(chain_depths, {key: value for key, value in values.items()
                                        if key[0] in depth_rows}, config, cell, names, values_path)
        measured = attempt(measured_swing, {key: value for key, value in values.items()
                                            if key[0] in swing_rows}, config, cell, names,
                           values_path)

    energy, energy_paths = {}, []
    for name in names:
        path = os.path.join(run, "spec", f"energy_{cell}", name, "post.log")
        energy[name] = attempt(read_printout, path, energy_names())
        energy_paths.append(path)

    if problems:
        raise DatasheetError(*problems)

    sources = {"report": report_path, "values": values_path, "config": config_path,
               "configs": config["files"], "lef": lef_path, "lib": lib_paths,
               "energy": os.path.join(run, "spec", f"energy_{cell}", "CORNER", "post.log"),
               "energy_files": energy_paths}
    text = page(cell, command, sources, report, config["corners"], lef, libraries, levels, measured,
                depths, energy, CELLS[cell])
    os.makedirs(out, exist_ok=True)
    target = os.path.join(out, f"{cell}.rst")
    # written whole or not at all, so a failed run never leaves half a page
    partial = target + ".partial"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(partial, target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's datasheet from a signoff run.")
    parser.add_argument("cell")
    parser.add_argument("--run", default=os.path.join("build", "signoff", "vireo"))
    parser.add_argument("--out", default=os.path.join("build", "datasheets"))
    args = parser.parse_args(argv)
    command = " ".join(["python3", "char/datasheet.py", shlex.quote(args.cell),
                        "--run", shlex.quote(args.run), "--out", shlex.quote(args.out)])
    try:
        target = generate(args.cell, args.run, args.out, command)
    except DatasheetError as error:
        for problem in error.args:
            print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
