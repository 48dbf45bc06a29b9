import math
from types import SimpleNamespace

import klayout.db as db

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
SKIPPED_BLOCKS = {"VIARULE", "SITE", "UNITS", "PROPERTYDEFINITIONS", "NONDEFAULTRULE", "MACRO"}
SLIDE = 5


class InputError(Exception):
    pass


def read_lines(path):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"{path} is not a text file")


def nm(word, place):
    try:
        return round(float(word) * 1000)
    except ValueError:
        raise InputError(f"{place}: {word!r} is not a number")


# technology lef

def statements(lines, path):
    """(line number, words) for each statement; a statement ends with ';' or is an END or block opener."""
    pending, start = [], None
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].replace(";", " ; ").split()
        for word in words:
            if not pending:
                start = number
            pending.append(word)
            if word == ";":
                yield start, pending[:-1]
                pending = []
        if pending and pending[0].upper() in ("END", "LAYER", "VIA", "VIARULE", "SITE", "MACRO",
                                               "UNITS", "PROPERTYDEFINITIONS", "NONDEFAULTRULE") \
                and ";" not in words:
            yield start, pending
            pending = []
    if pending:
        raise InputError(f"{path}:{start}: statement {' '.join(pending)!r} has no ';'")


def spacing_table(words, place):
    """SPACINGTABLE PARALLELRUNLENGTH p... WIDTH w s... as (prl list, [(w, [s...])])."""
    if len(words) < 3 or words[1].upper() != "PARALLELRUNLENGTH":
        raise InputError(f"{place}: only a PARALLELRUNLENGTH spacing table is read")
    rest = words[2:]
    split = [index for index, word in enumerate(rest) if word.upper() == "WIDTH"]
    if not split:
        raise InputError(f"{place}: spacing table has no WIDTH row")
    prl = [nm(word, place) for word in rest[:split[0]]]
    rows = []
    for begin, end in zip(split, split[1:] + [len(rest)]):
        values = [nm(word, place) for word in rest[begin + 1:end]]
        if len(values) != len(prl) + 1:
            raise InputError(f"{place}: spacing table row has {len(values) - 1} values for {len(prl)} lengths")
        rows.append((values[0], values[1:]))
    return prl, rows


def read_tech(path):
    lines = read_lines(path)
    layers, vias = {}, {}
    block, closing = None, None
    for number, words in statements(lines, path):
        place = f"{path}:{number}"
        key = words[0].upper()
        if block is None:
            if key in ("LAYER", "VIA") and len(words) >= 2:
                name = words[1]
                if key == "LAYER":
                    block = layers[name] = SimpleNamespace(name=name, kind=None, direction=None, width=None,
                                                           area=0, prl=[0], rows=None)
                else:
                    block = vias[name] = {}
                    layer = None
                closing = name
            elif key in SKIPPED_BLOCKS:
                block, closing = "skip", words[1] if len(words) > 1 else words[0]
            elif key == "END" and words[1:] == ["LIBRARY"]:
                break
        elif block == "skip":
            if key == "END" and words[1:] == [closing]:
                block = None
        elif key == "END":
            if words[1:] != [closing]:
                raise InputError(f"{place}: {' '.join(words)!r} inside {closing}")
            block = None
        elif isinstance(block, dict):
            if key == "LAYER" and len(words) == 2:
                layer = words[1]
            elif key == "RECT":
                if layer is None or len(words) != 5:
                    raise InputError(f"{place}: cannot parse {' '.join(words)!r}")
                x1, y1, x2, y2 = (nm(word, place) for word in words[1:])
                block.setdefault(layer, []).append(db.Box(x1, y1, x2, y2))
        else:
            if key == "TYPE" and len(words) == 2:
                block.kind = words[1].upper()
            elif key == "DIRECTION" and len(words) == 2:
                block.direction = words[1].upper()
            elif key == "WIDTH" and len(words) == 2:
                block.width = nm(words[1], place)
            elif key == "AREA" and len(words) == 2:
                block.area = nm(words[1], place) * 1000
            elif key == "SPACING" and len(words) == 2 and block.rows is None:
                block.rows = [(0, [nm(words[1], place)])]
            elif key == "SPACINGTABLE":
                block.prl, block.rows = spacing_table(words, place)
    if block is not None:
        raise InputError(f"{path}: file ends inside {closing}")
    return layers, vias


def spacing(layer, width, run):
    """the table's spacing for the wider shape's width and the parallel run length"""
    row = [values for low, values in layer.rows if low == 0 or width > low][-1]
    column = [index for index, low in enumerate(layer.prl) if low == 0 or run > low][-1]
    return row[column]


class Rules:
    def __init__(self, layers, vias):
        for name in STACK:
            if name not in layers:
                raise InputError(f"technology LEF has no layer {name}")
        m1, cut1, m2, cut2, m3 = (layers[name] for name in STACK)
        for layer in (m1, m2, m3):
            if layer.kind != "ROUTING" or layer.rows is None or layer.width is None:
                raise InputError(f"technology LEF layer {layer.name} has no routing width or spacing")
        if m2.direction not in ("VERTICAL", "HORIZONTAL") or not m2.area:
            raise InputError("technology LEF layer Metal2 has no direction or minimum area")
        self.m1, self.m2, self.m3 = m1, m2, m3
        self.via1 = self.single_cut(vias, m1.name, cut1.name, m2.name)
        self.via2 = self.single_cut(vias, m2.name, cut2.name, m3.name)

    @staticmethod
    def single_cut(vias, below, cut, above):
        found = []
        for name, shapes in sorted(vias.items()):
            if set(shapes) == {below, cut, above} and len(shapes[cut]) == 1 \
                    and len(shapes[below]) == 1 and len(shapes[above]) == 1:
                found.append(SimpleNamespace(name=name, below=shapes[below][0], cut=shapes[cut][0],
                                             above=shapes[above][0]))
        if not found:
            raise InputError(f"technology LEF has no single-cut via from {below} to {above}")
        return found

    def pieces(self, first, second):
        """Metal2 pieces of the minimum area that hold both via pads, nearest the pads first"""
        box = first + second
        vertical = self.m2.direction == "VERTICAL"
        across = box.width() if vertical else box.height()
        along = box.height() if vertical else box.width()
        need = max(along, math.ceil(self.m2.area / across / SLIDE) * SLIDE)
        low = box.bottom if vertical else box.left
        starts = sorted(range(low + along - need, low + 1, SLIDE), key=lambda s: abs(2 * s + need - 2 * low - along))
        for start in starts:
            if vertical:
                yield db.Box(box.left, start, box.right, start + need)
            else:
                yield db.Box(start, box.bottom, start + need, box.top)


def too_near(box, metal, layer):
    """True where the box overlaps, touches or comes within the layer's spacing of any polygon of metal"""
    reach = max(values[-1] for _, values in layer.rows)
    region = db.Region(box)
    for polygon in metal.interacting(db.Region(box.enlarged(reach, reach))).each():
        other = polygon.bbox()
        if not (region & db.Region(polygon)).is_empty() or polygon.touches(box):
            return True
        width = max(min(box.width(), box.height()), min(other.width(), other.height()))
        run = max(min(box.right, other.right) - max(box.left, other.left),
                  min(box.top, other.top) - max(box.bottom, other.bottom))
        if not region.separation_check(db.Region(polygon), spacing(layer, width, run)).is_empty():
            return True
    return False


# a crossing takes the router's stack where a single-cut Via1 clears the other
# Metal1, a single-cut Via2 clears the Metal3, and a minimum-area Metal2 piece
# holding both, grown and slid along Metal2's direction, clears the Metal2
def crossing(rules, point, other_m1, m2, m3):
    """None where a via stack fits at the point, else the set of what stopped it"""
    move = db.Trans(point.x, point.y)
    stops = set()

    def metal2_pads(vias, outer, metal, layer, stop):
        """the Metal2 pads of the vias whose outer pad clears the metal"""
        pads = []
        for via in vias:
            if too_near(getattr(via, outer).transformed(move), metal, layer):
                stops.add(stop)
            else:
                pads.append((via.above if outer == "below" else via.below).transformed(move))
        return pads

    lower = metal2_pads(rules.via1, "below", other_m1, rules.m1,
                        "the Via1 Metal1 pad is within spacing of other Metal1")
    upper = metal2_pads(rules.via2, "above", m3, rules.m3,
                        "the Via2 Metal3 pad is within spacing of the cell's Metal3")
    tried = set()
    for first in lower:
        for second in upper:
            union = first + second
            key = (union.left, union.bottom, union.right, union.top)
            if key in tried:
                continue
            tried.add(key)
            for piece in rules.pieces(first, second):
                if not too_near(piece, m2, rules.m2):
                    return None
            stops.add("no Metal2 piece of the minimum area clears the cell's Metal2")
    return stops
