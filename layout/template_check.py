#!/usr/bin/env python3
import sys
import tomllib
from types import SimpleNamespace

import klayout.db as db

from pin_access import InputError, Rules, crossing, read_lines, read_tech

FAR = 10**9
SIGNAL_LAYER = "Metal1"
RAIL_USE = {"VSS": "GROUND", "VDD": "POWER"}
GDS_HEADER = b"\x00\x06\x00\x02"


def nm(value):
    return round(value * 1000)


def where(box):
    return f"x {box.left}..{box.right} y {box.bottom}..{box.top} nm"


def boxes(rects):
    region = db.Region()
    for rect in rects:
        region.insert(rect)
    return region


def centred(y, width):
    return y - width // 2, y - width // 2 + width


# template

def lookup(table, path, prefix=""):
    node = table
    for part in path.split("."):
        if not isinstance(node, dict) or part not in node:
            raise InputError(f"template has no key {prefix}{path}")
        node = node[part]
    return node


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def length(table, path, prefix=""):
    value = lookup(table, path, prefix)
    if not is_number(value):
        raise InputError(f"template key {prefix}{path} is not a number")
    return nm(value)


def interval(value, path):
    if not (isinstance(value, list) and len(value) == 2 and all(map(is_number, value))
            and value[0] < value[1]):
        raise InputError(f"template key {path} is not a rising pair of numbers")
    return nm(value[0]), nm(value[1])


def text(table, path, prefix=""):
    value = lookup(table, path, prefix)
    if not isinstance(value, str):
        raise InputError(f"template key {prefix}{path} is not a string")
    return value


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML: {error}")


def read_template(path):
    table = load_toml(path)
    t = SimpleNamespace()
    t.rail_layer = text(table, "rails.layer")
    t.clock_layer = text(table, "clock.layer")
    signal = SIGNAL_LAYER.lower()
    names = ["activ", "psd", "nwell", "boundary", t.rail_layer.lower(), signal + "_pin",
             signal + "_label", t.clock_layer.lower(), t.clock_layer.lower() + "_pin",
             t.clock_layer.lower() + "_label", "metal3"]
    t.layers = {}
    for name in names:
        pair = lookup(table, f"layers.{name}")
        if not (isinstance(pair, list) and len(pair) == 2
                and all(isinstance(v, int) and not isinstance(v, bool) for v in pair)):
            raise InputError(f"template key layers.{name} is not a layer/datatype pair")
        t.layers[name] = tuple(pair)

    t.height = length(table, "row.height")
    t.site_width = length(table, "row.site_width")
    t.x_pitch = length(table, "grid.x_pitch")
    t.y_pitch = length(table, "grid.y_pitch")
    t.rail_width = length(table, "rails.width")
    t.rails = {net: length(table, f"rails.{net}") for net in RAIL_USE}
    t.nwell = tuple(length(table, f"nwell.{k}") for k in ("bottom", "top", "overhang"))
    t.taps = {name: interval(lookup(table, f"taps.{name}"), f"taps.{name}")
              for name in ("ptap", "ntap")}
    t.psd_overhang = length(table, "implant.psd_overhang")
    bands = lookup(table, "implant.psd_bands")
    if not isinstance(bands, list) or not bands:
        raise InputError("template key implant.psd_bands is not a list of pairs")
    t.psd_bands = [interval(band, "implant.psd_bands") for band in bands]
    t.clock_width = length(table, "clock.width")
    t.end_inset = length(table, "clock.end_inset")
    t.clearance = length(table, "clock.clearance")

    tracks = lookup(table, "clock.track")
    if not isinstance(tracks, list) or len(tracks) != 2:
        raise InputError("template key clock.track must hold exactly two tracks")
    t.tracks = []
    for index, track in enumerate(tracks):
        prefix = f"clock.track[{index}]."
        t.tracks.append((text(track, "pin", prefix), length(track, "y", prefix)))
    t.tracks.sort(key=lambda track: track[1])
    for value, path in ((t.site_width, "row.site_width"), (t.x_pitch, "grid.x_pitch"),
                        (t.y_pitch, "grid.y_pitch")):
        if value <= 0:
            raise InputError(f"template key {path} must be positive")
    return t


# lef

def lef_number(word, place):
    try:
        return nm(float(word))
    except ValueError:
        raise InputError(f"{place}: {word!r} is not a number")


def read_lef(path):
    lines = read_lines(path)
    macros = []
    state, closing = "top", None
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        place = f"{path}:{number}"
        first, statement = words[0], words[-1] == ";"
        garbled = InputError(f"{place}: cannot parse {line.strip()!r}")

        if state == "skip":
            if words == ["END", closing]:
                state = "top"
        elif state == "top":
            if first == "MACRO" and len(words) == 2:
                macro = SimpleNamespace(name=words[1], size=None, site=None, cls=None,
                                        symmetry=None, origin=(0, 0), pins={}, obs={})
                macros.append(macro)
                state = "macro"
            elif words == ["END", "LIBRARY"]:
                state = "end"
            elif first in ("UNITS", "PROPERTYDEFINITIONS", "SITE", "VIA") and not statement:
                state, closing = "skip", words[1] if len(words) > 1 else first
            elif not statement:
                raise garbled
        elif state == "macro":
            if statement:
                arguments = words[1:-1]
                if first == "SIZE":
                    if len(arguments) != 3 or arguments[1] != "BY":
                        raise garbled
                    macro.size = (lef_number(arguments[0], place), lef_number(arguments[2], place))
                elif first == "ORIGIN":
                    if len(arguments) != 2:
                        raise garbled
                    macro.origin = tuple(lef_number(word, place) for word in arguments)
                elif first == "SITE":
                    if len(arguments) != 1:
                        raise garbled
                    macro.site = arguments[0]
                elif first == "CLASS":
                    macro.cls = arguments
                elif first == "SYMMETRY":
                    macro.symmetry = arguments
            elif first == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    raise InputError(f"{place}: pin {words[1]} is declared twice")
                pin = SimpleNamespace(name=words[1], use=None, shapes={})
                macro.pins[pin.name] = pin
                state = "pin"
            elif words == ["OBS"]:
                shapes, layer, state = macro.obs, None, "obs"
            elif words == ["END", macro.name]:
                state = "top"
            else:
                raise garbled
        elif state == "pin":
            if statement:
                if first == "USE" and len(words) == 3:
                    pin.use = words[1]
            elif words == ["PORT"]:
                shapes, layer, state = pin.shapes, None, "port"
            elif words == ["END", pin.name]:
                state = "macro"
            else:
                raise garbled
        elif state in ("port", "obs"):
            if words == ["END"]:
                state = "pin" if state == "port" else "macro"
            elif first == "LAYER" and statement and len(words) >= 3:
                layer = words[1]
            elif first == "RECT" and statement:
                coordinates = words[1:-1]
                if coordinates[:1] == ["MASK"]:
                    coordinates = coordinates[2:]
                if len(coordinates) != 4 or layer is None:
                    raise garbled
                x1, y1, x2, y2 = (lef_number(word, place) for word in coordinates)
                shapes.setdefault(layer, []).append(db.Box(x1, y1, x2, y2))
            elif first == "CLASS" and statement and state == "port":
                pass
            else:
                raise garbled
        else:
            raise garbled

    if state not in ("top", "end"):
        block = closing if state == "skip" else state
        raise InputError(f"{path}: file ends inside a {block} block")
    if len(macros) != 1:
        raise InputError(f"{path}: expected exactly one MACRO, found {len(macros)}")
    return macros[0]


# gds

def read_gds(path):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")

    # klayout guesses the format from the content, so a LEF or DXF file would
    # otherwise be read without complaint
    if header != GDS_HEADER:
        raise InputError(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    return layout


class Gds:
    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers
        scale = layout.dbu * 1000
        self.trans = db.ICplxTrans(float(scale), 0.0, False, 0, 0)

    def index(self, name):
        return self.layout.find_layer(*self.layers[name])

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans).merged()

    def labels(self, name, string):
        index = self.index(name)
        if index is None:
            return []
        texts = db.Texts(self.cell.begin_shapes_rec(index)).transformed(self.trans)
        return [label.position() for label in texts.each() if label.string == string]


# checks

class Report:
    def __init__(self):
        self.failed = False

    def item(self, name, problems, note=""):
        for problem in problems:
            print(f"FAIL {name}: {problem}")
        if problems:
            self.failed = True
        else:
            print(f"pass {name}" + (f": {note}" if note else ""))


def check_size(report, t, gds, macro):
    problems = []
    boundary = gds.region("boundary")
    if boundary.is_empty():
        report.item("size", ["GDS has no boundary shape"])
        return None
    box = boundary.bbox()
    width, height = box.width(), box.height()

    if boundary.count() != 1 or not boundary.is_box():
        problems.append(f"boundary is not one rectangle ({boundary.count()} polygons within {where(box)})")
    if (box.left, box.bottom) != (0, 0):
        problems.append(f"boundary starts at ({box.left}, {box.bottom}) nm, not at the origin")
    if height != t.height:
        problems.append(f"boundary height {height} nm, row height {t.height} nm")
    if width <= 0 or width % t.site_width:
        problems.append(f"boundary width {width} nm is not a multiple of the site width {t.site_width} nm")
    if macro.cls != ["CORE"]:
        problems.append(f"LEF CLASS {' '.join(macro.cls or ['missing'])}, expected CORE")
    if sorted(macro.symmetry or []) != ["X", "Y"]:
        problems.append(f"LEF SYMMETRY {' '.join(macro.symmetry or ['missing'])}, expected X Y")
    report.item("size", problems, f"{width} x {height} nm")
    return width


def check_rails(report, t, gds, width):
    metal = gds.region(t.rail_layer.lower())
    for net, y in t.rails.items():
        problems = []
        bottom, top = centred(y, t.rail_width)
        rail = db.Box(0, bottom, width, top)
        missing = db.Region(rail) - metal
        if not missing.is_empty():
            problems.append(f"GDS {t.rail_layer} leaves {where(missing.bbox())} of the rail uncovered")
        report.item(f"rails {net}", problems, where(rail))


def check_nwell(report, t, gds, width):
    bottom, top, overhang = t.nwell
    expected = db.Box(-overhang, bottom, width + overhang, top)
    nwell = gds.region("nwell")
    problems = []
    difference = nwell ^ db.Region(expected)
    if not difference.is_empty():
        drawn = where(nwell.bbox()) if not nwell.is_empty() else "nothing"
        problems.append(f"NWell is {drawn} ({nwell.count()} polygons), expected {where(expected)}, "
                        f"differing within {where(difference.bbox())}")
    report.item("nwell", problems, where(expected))


def check_taps(report, t, gds, width):
    activ = gds.region("activ")
    for name, (low, high) in t.taps.items():
        strip = db.Box(0, low, width, high)
        missing = db.Region(strip) - activ
        problems = [f"Activ leaves {where(missing.bbox())} of the {name} strip uncovered"] if not missing.is_empty() else []
        report.item(f"taps {name}", problems, where(strip))


def check_implant(report, t, gds, width):
    expected = db.Region()
    for low, high in t.psd_bands:
        expected.insert(db.Box(-t.psd_overhang, low, width + t.psd_overhang, high))
    psd = gds.region("psd")
    difference = psd ^ expected
    problems = []
    if not difference.is_empty():
        problems.append(f"pSD differs from the template bands within {where(difference.bbox())}")
    report.item("implant", problems, f"{len(t.psd_bands)} bands")


def track_box(t, y, width):
    low, high = centred(y, t.clock_width)
    return db.Box(t.end_inset, low, width - t.end_inset, high)


def band_box(t, y):
    low, high = centred(y, t.clock_width)
    return db.Box(-FAR, low - t.clearance, FAR, high + t.clearance)


def check_clock(report, t, gds, macro, width, clocked):
    if not clocked:
        names = " or ".join(pin for pin, _ in t.tracks)
        report.item("clock", [], f"unclocked, the LEF has no {names} pin")
        return
    layer = t.clock_layer.lower()
    metal, pins = gds.region(layer), gds.region(layer + "_pin")
    for name, y in t.tracks:
        problems = []
        track = track_box(t, y, width)
        band = db.Region(band_box(t, y))

        missing = db.Region(track) - metal
        if not missing.is_empty():
            problems.append(f"GDS {t.clock_layer} leaves {where(missing.bbox())} of the track uncovered")
        shapes = pins.overlapping(band)
        if shapes.count() != 1 or not (shapes ^ db.Region(track)).is_empty():
            drawn = ", ".join(where(p.bbox()) for p in shapes.each()) or "nothing"
            problems.append(f"GDS {t.clock_layer} pin shape is {drawn}, expected {where(track)}")
        if not any(track.contains(point) for point in gds.labels(layer + "_label", name)):
            problems.append(f"GDS has no {t.clock_layer} label {name} on the track")

        pin = macro.pins.get(name)
        if pin is None:
            problems.append(f"LEF has no pin {name}")
        else:
            lef = boxes(pin.shapes.get(t.clock_layer, [])).merged()
            if not (lef ^ db.Region(track)).is_empty():
                drawn = ", ".join(where(p.bbox()) for p in lef.each()) or "nothing"
                problems.append(f"LEF pin {name} {t.clock_layer} is {drawn}, expected {where(track)}")
            others = sorted(layer for layer in pin.shapes if layer != t.clock_layer)
            if others:
                problems.append(f"LEF pin {name} has {', '.join(others)} shapes, "
                                f"but a clock pin is its {t.clock_layer} track alone")
        report.item(f"clock {name}", problems, where(track))


def check_bands(report, t, gds, macro, width, clocked):
    layer = t.clock_layer.lower()
    sources = [("GDS", gds.region(layer) + gds.region(layer + "_pin"))]
    sources.append(("LEF OBS", boxes(macro.obs.get(t.clock_layer, []))))
    for pin in macro.pins.values():
        sources.append((f"LEF pin {pin.name}", boxes(pin.shapes.get(t.clock_layer, []))))

    for name, y in t.tracks:
        band = band_box(t, y)
        problems = []
        for source, region in sources:
            inside = region & db.Region(band)
            if clocked:
                inside -= db.Region(track_box(t, y, width))
            if not inside.is_empty():
                problems.append(f"{source} {t.clock_layer} at {where(inside.bbox())} "
                                f"lies in the band y {band.bottom}..{band.top} nm")
        report.item(f"bands {name}", problems, f"y {band.bottom}..{band.top} nm")


def lef_metal(macro, layer):
    region = boxes(macro.obs.get(layer, []))
    for pin in macro.pins.values():
        region += boxes(pin.shapes.get(layer, []))
    return region


def check_signals(report, t, gds, macro, width, rules):
    names = {pin for pin, _ in t.tracks} | set(RAIL_USE)
    signals = [pin for name, pin in macro.pins.items() if name not in names]
    if not signals:
        report.item("signal", ["LEF has no signal pin"])
        return

    low = band_box(t, t.tracks[0][1]).top
    high = band_box(t, t.tracks[-1][1]).bottom
    crossings = [db.Point(x, y)
                 for y in range(0, high, t.y_pitch) if y > low
                 for x in range(t.x_pitch, width, t.x_pitch)]
    signal = SIGNAL_LAYER.lower()
    shapes = list(gds.region(signal + "_pin").each())
    metal1 = (gds.region(signal) + gds.region(signal + "_pin")).merged()
    layer = t.clock_layer.lower()
    metal2 = (gds.region(layer) + gds.region(layer + "_pin") + lef_metal(macro, t.clock_layer)).merged()
    metal3 = (gds.region("metal3") + lef_metal(macro, "Metal3")).merged()

    for pin in signals:
        problems, note = [], ""
        rects = pin.shapes.get(SIGNAL_LAYER, [])
        covered = [c for c in crossings if any(rect.contains(c) for rect in rects)]
        if not rects:
            problems.append(f"LEF pin {pin.name} has no {SIGNAL_LAYER} rect")
        elif not covered:
            drawn = ", ".join(where(rect) for rect in rects)
            problems.append(f"LEF {SIGNAL_LAYER} {drawn} covers no grid crossing with "
                            f"0 < x < {width} and {low} < y < {high} nm")
        else:
            own = boxes(rects)
            other = metal1.not_interacting(own)
            stops = {c: crossing(rules, c, other, metal2, metal3) for c in covered}
            usable = [c for c in covered if stops[c] is None]
            labels = gds.labels(signal + "_label", pin.name)
            found = [c for c in usable
                     if any(shape.inside(c) and any(shape.inside(p) for p in labels) for shape in shapes)]
            if not usable:
                reasons = "; ".join(f"({c.x}, {c.y}): {', '.join(sorted(stops[c]))}" for c in covered)
                problems.append(f"no via stack fits at any grid crossing of the pin, {reasons} nm")
            elif found:
                note = (f"{len(usable)} of {len(covered)} grid crossings take a via stack, "
                        f"first ({found[0].x}, {found[0].y}) nm")
            else:
                points = ", ".join(f"({c.x}, {c.y})" for c in usable)
                problems.append(f"GDS has no {SIGNAL_LAYER} pin shape labelled {pin.name} over {points} nm")
        report.item(f"signal {pin.name}", problems, note)


def run(t, layout, macro, rules):
    report = Report()
    cell = layout.cell(macro.name)
    if cell is None or not cell.is_top():
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        report.item("size", [f"GDS has no top cell {macro.name} (top cells: {tops})"])
        return 1

    gds = Gds(layout, cell, t.layers)
    width = check_size(report, t, gds, macro)
    if width is None:
        return 1
    clocked = any(pin in macro.pins for pin, _ in t.tracks)
    check_rails(report, t, gds, width)
    check_nwell(report, t, gds, width)
    check_taps(report, t, gds, width)
    check_implant(report, t, gds, width)
    check_clock(report, t, gds, macro, width, clocked)
    check_bands(report, t, gds, macro, width, clocked)
    check_signals(report, t, gds, macro, width, rules)
    return 1 if report.failed else 0


def main(argv):
    if len(argv) != 5:
        print("usage: template_check.py TEMPLATE.toml CELL.gds CELL.lef TECHNOLOGY.lef", file=sys.stderr)
        return 2
    try:
        template = read_template(argv[1])
        layout = read_gds(argv[2])
        macro = read_lef(argv[3])
        rules = Rules(*read_tech(argv[4]))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return run(template, layout, macro, rules)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
