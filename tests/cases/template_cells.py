#!/usr/bin/env python3
import argparse
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "spec" / "template.toml"
SITES = 4
STEP = 5

UNCLOCKED = {"unclocked", "unclocked_stray_in_band", "unclocked_track"}
VARIANTS = [
    "clocked", "clocked_rects_reversed", "coarse_dbu", "unclocked",
    "track_off_y", "track_narrow", "track_end_past_inset", "lef_track_off",
    "clk_only", "clkb_only", "clock_pin_strap",
    "stray_in_band_gds", "stray_in_band_obs", "stray_in_band_pin",
    "unclocked_stray_in_band", "unclocked_track",
    "pin_off_grid", "pin_at_cell_edge", "pin_at_right_edge", "pin_in_lower_band", "pin_in_upper_band",
    "pin_label_elsewhere",
    "nwell_short", "psd_short", "ptap_short", "ntap_short",
    "width_off_site", "name_mismatch", "rail_narrow",
    "access_metal1_inside", "access_metal1_past", "access_metal2_inside", "access_metal2_past",
    "access_metal3_inside", "access_metal3_past",
    "garbled_gds", "truncated_gds", "garbled_lef", "truncated_lef",
]


def nm(value):
    return round(value * 1000)


def edges(box, left=0, bottom=0, right=0, top=0):
    return db.Box(box.left + left, box.bottom + bottom, box.right + right, box.top + top)


def centred(x1, x2, y, width):
    return db.Box(x1, y - width // 2, x2, y - width // 2 + width)


def geometry(template, variant):
    t = template
    site = nm(t["row"]["site_width"])
    height = nm(t["row"]["height"])
    width = SITES * site + (STEP if variant == "width_off_site" else 0)
    x_pitch, y_pitch = nm(t["grid"]["x_pitch"]), nm(t["grid"]["y_pitch"])
    clock = t["clock"]
    track_width, inset, clearance = nm(clock["width"]), nm(clock["end_inset"]), nm(clock["clearance"])
    tracks = {track["pin"]: nm(track["y"]) for track in clock["track"]}
    lower, upper = sorted(tracks.values())
    band_top = lower + track_width // 2 + clearance
    band_bottom = upper - track_width // 2 - clearance

    gds, texts = [], []
    pins, obs = {}, []

    # outline, rails, wells
    gds.append(("boundary", db.Box(0, 0, width, height)))
    rail_width = nm(t["rails"]["width"])
    for net, use in (("VSS", "GROUND"), ("VDD", "POWER")):
        rail = centred(0, width, nm(t["rails"][net]), rail_width)
        if variant == "rail_narrow" and net == "VDD":
            rail = edges(rail, top=-STEP)
        gds += [("metal1", rail), ("metal1_pin", rail)]
        texts.append(("metal1_label", net, rail.center()))
        half = width // 2
        pins[net] = (use, [("Metal1", edges(rail, right=half - width)), ("Metal1", edges(rail, left=half))])

    well = t["nwell"]
    overhang = nm(well["overhang"])
    nwell = db.Box(-overhang, nm(well["bottom"]), width + overhang, nm(well["top"]))
    if variant == "nwell_short":
        nwell = edges(nwell, right=-STEP)
    gds.append(("nwell", nwell))

    for name in ("ptap", "ntap"):
        low, high = (nm(v) for v in t["taps"][name])
        strip = db.Box(0, low, width, high)
        if variant == f"{name}_short":
            strip = edges(strip, right=-STEP)
        gds.append(("activ", strip))

    psd_overhang = nm(t["implant"]["psd_overhang"])
    for index, (low, high) in enumerate(t["implant"]["psd_bands"]):
        band = db.Box(-psd_overhang, nm(low), width + psd_overhang, nm(high))
        if variant == "psd_short" and index == 1:
            band = edges(band, right=-STEP)
        gds.append(("psd", band))

    # clock tracks
    if variant not in UNCLOCKED or variant == "unclocked_track":
        for name, y in tracks.items():
            if (variant == "clk_only" and name != "CLK") or (variant == "clkb_only" and name != "CLKB"):
                continue
            track = centred(inset, width - inset, y, track_width)
            if name == "CLK":
                track = {
                    "track_off_y": edges(track, bottom=STEP, top=STEP),
                    "track_narrow": edges(track, top=-STEP),
                    "track_end_past_inset": edges(track, left=-STEP),
                }.get(variant, track)
            gds.append(("metal2", track))
            if variant == "unclocked_track":
                obs.append(("Metal2", track))
                continue
            gds.append(("metal2_pin", track))
            texts.append(("metal2_label", name, track.center()))
            lef_track = edges(track, right=-STEP) if variant == "lef_track_off" and name == "CLK" else track
            middle = (lef_track.left + lef_track.right) // 2
            pins[name] = ("CLOCK", [("Metal2", edges(lef_track, right=middle - lef_track.right)),
                                    ("Metal2", edges(lef_track, left=middle - lef_track.left))])
            if variant == "clock_pin_strap" and name == "CLKB":
                strap = db.Box(200, y - 100, 360, y + 100)
                gds.append(("metal1", strap))
                pins[name][1].append(("Metal1", strap))

    # metal2 routes touching each band edge, clear of the pins' via stacks
    shift = -STEP if variant in ("stray_in_band_gds", "unclocked_stray_in_band") else 0
    route = db.Box(3 * x_pitch, band_top, width - 120, band_top + 200)
    gds.append(("metal2", edges(route, bottom=shift, top=shift)))
    shift = -STEP if variant in ("stray_in_band_obs", "unclocked_stray_in_band") else 0
    obs.append(("Metal2", edges(route, bottom=shift, top=shift)))
    route = db.Box(3 * x_pitch, band_bottom - 200, width - 120, band_bottom)
    gds.append(("metal2", route))
    obs.append(("Metal2", route))
    obs.append(("Metal1", db.Box(200, 600, 400, 3000)))

    # signal pin A, its left edge exactly on the lowest grid row clear of the band
    row = (band_top // y_pitch + 1) * y_pitch
    column = 2 * x_pitch
    if variant == "pin_at_cell_edge":
        column = 0
    elif variant == "pin_at_right_edge":
        column = width - 240
    elif variant == "pin_in_lower_band":
        row = lower
    elif variant == "pin_in_upper_band":
        row = upper
    reach = edges(db.Box(column, row - 80, column + 240, row + 80), left=STEP if variant == "pin_off_grid" else 0)
    tail = db.Box(reach.left + 80, reach.top, reach.right, reach.top + 300)
    rects = [tail, reach] if variant == "clocked_rects_reversed" else [reach, tail]
    for rect in rects:
        gds += [("metal1", rect), ("metal1_pin", rect)]
    label = db.Point(200, 3200) if variant == "pin_label_elsewhere" else reach.center()
    texts.append(("metal1_label", "A", label))
    lef_rects = [("Metal1", rect) for rect in rects]
    if variant == "stray_in_band_pin":
        lef_rects.append(("Metal2", edges(route, bottom=STEP, top=STEP)))
    pins["A"] = ("SIGNAL", lef_rects)

    # shapes that leave the via stack at A's crossing exactly its spacing, or 5 nm less:
    # a Metal1 bar beside the narrower Via1 pad (0.105 um), Metal2 bars beside the only
    # Metal2 piece that clears the CLKB track (0.145 um), Metal3 bars over and under
    # the lower Via2 pads (0.100 um)
    past = STEP if variant.endswith("_past") else 0
    x, y = column, row
    if variant.startswith("access_metal1"):
        gds.append(("metal1", db.Box(x - 105 - 180 - 200, row - 80, x - 105 - 180 + past, row + 80)))
    elif variant.startswith("access_metal2"):
        gds.append(("metal2", db.Box(x - 145 - 210 - 200, band_top, x - 145 - 210 + past, band_bottom)))
        gds.append(("metal2", db.Box(x + 145 + 210 - past, band_top, x + 145 + 210 + 200, band_bottom)))
    elif variant.startswith("access_metal3"):
        gds.append(("metal3", db.Box(x - 300, y - 100 - 210 - 200, x + 300, y - 100 - 210 + past)))
        gds.append(("metal3", db.Box(x - 300, y + 100 + 210 - past, x + 300, y + 100 + 210 + 200)))

    # unclocked cells get a second pin Y on the highest row clear of the upper band
    if variant in UNCLOCKED:
        top_row = (band_bottom - 1) // y_pitch * y_pitch
        output = db.Box(x_pitch - 100, top_row - 300, x_pitch + 100, top_row)
        gds += [("metal1", output), ("metal1_pin", output)]
        texts.append(("metal1_label", "Y", output.center()))
        pins["Y"] = ("SIGNAL", [("Metal1", output)])

    return width, height, gds, texts, pins, obs


def microns(value):
    return f"{value / 1000:.3f}"


def write_lef(path, name, width, height, pins, obs, command):
    lines = [f"# generated by {command}", "VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;",
             "DIVIDERCHAR \"/\" ;", f"MACRO {name}", "  CLASS CORE ;", f"  FOREIGN {name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {microns(width)} BY {microns(height)} ;",
             "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for pin, (use, rects) in pins.items():
        lines += [f"  PIN {pin}", f"    USE {use} ;", "    PORT"]
        lines += geometry_lines(rects)
        lines += ["    END", f"  END {pin}"]
    lines += ["  OBS"] + geometry_lines(obs) + ["  END", f"END {name}", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")


def geometry_lines(rects):
    lines, layer = [], None
    for name, box in rects:
        if name != layer:
            lines.append(f"      LAYER {name} ;")
            layer = name
        lines.append("        RECT " + " ".join(microns(v) for v in (box.left, box.bottom, box.right, box.top)) + " ;")
    return lines


def build(folder, variant, template_path=TEMPLATE):
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant}")
    with open(template_path, "rb") as stream:
        template = tomllib.load(stream)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds_path, lef_path = folder / f"{variant}.gds", folder / f"{variant}.lef"
    command = f"python3 tests/cases/template_cells.py {variant}"

    width, height, shapes, texts, pins, obs = geometry(template, variant)
    layout = db.Layout()
    layout.dbu = 0.005 if variant == "coarse_dbu" else 0.001
    to_units = db.ICplxTrans(0.001 / layout.dbu)
    cell = layout.create_cell(variant)
    layers = template["layers"]
    for key, box in shapes:
        cell.shapes(layout.layer(*layers[key])).insert(box.transformed(to_units))
    for key, string, point in texts:
        point = to_units * point
        cell.shapes(layout.layer(*layers[key])).insert(db.Text(string, db.Trans(point.x, point.y)))
    layout.write(str(gds_path))

    name = "other_cell" if variant == "name_mismatch" else variant
    write_lef(lef_path, name, width, height, pins, obs, command)

    # broken inputs
    if variant == "garbled_gds":
        gds_path.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 60)
    elif variant == "truncated_gds":
        data = gds_path.read_bytes()
        gds_path.write_bytes(data[: len(data) // 2])
    elif variant == "garbled_lef":
        text = lef_path.read_text()
        lef_path.write_text(text.replace("RECT 0.960", "RECT 0.9x0", 1))
    elif variant == "truncated_lef":
        lines = lef_path.read_text().splitlines()
        lef_path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    return gds_path, lef_path


def main():
    parser = argparse.ArgumentParser(description="build a synthetic cell for the template check")
    parser.add_argument("variant", choices=VARIANTS)
    parser.add_argument("folder", nargs="?", default="build/template_cells")
    parser.add_argument("--template", default=str(TEMPLATE))
    arguments = parser.parse_args()
    for path in build(arguments.folder, arguments.variant, arguments.template):
        print(path)


if __name__ == "__main__":
    main()
