#!/usr/bin/env python3
# Template reader for the SG13G2 core row

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from decimal import Decimal
from pathlib import Path

import klayout.db as db

SITE_NAME = "CoreSite"
REFERENCE_CELLS = ("sg13g2_inv_1", "sg13g2_buf_16", "sg13g2_fill_1")
RAIL_LAYER = "Metal1"

# Layer names as the layer properties file spells them, with the key used in the JSON
LAYERS = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Metal1": "Metal1.drawing",
    "NWell": "NWell.drawing",
    "pSD": "pSD.drawing",
    "ThickGateOx": "ThickGateOx.drawing",
    "prBoundary": "prBoundary.boundary",
}

# Template keys with the wording used in messages
FEATURES = {
    "site_width": "site width",
    "site_height": "site height",
    "rail_vss_y0": "VSS rail bottom",
    "rail_vss_y1": "VSS rail top",
    "rail_vdd_y0": "VDD rail bottom",
    "rail_vdd_y1": "VDD rail top",
    "nwell_y0": "NWell bottom",
    "nwell_y1": "NWell top",
    "nwell_overhang": "NWell overhang",
    "psd_low_y0": "lower pSD bottom",
    "psd_low_y1": "lower pSD top",
    "psd_high_y0": "upper pSD bottom",
    "psd_high_y1": "upper pSD top",
    "psd_overhang": "pSD overhang",
    "tap_vss_y0": "VSS tap bottom",
    "tap_vss_y1": "VSS tap top",
    "tap_vdd_y0": "VDD tap bottom",
    "tap_vdd_y1": "VDD tap top",
}


class TemplateError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return str(Path(root, "ihp-sg13g2", *parts))


def read_text(path, kind):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise TemplateError(f"cannot read {kind} {path}: {error.strerror}")


# Layer map

def read_layer_sources(paths):
    found = {}
    for path in paths:
        text = read_text(path, "layer map")
        if text.lstrip().startswith("<"):
            entries = parse_layer_properties(text, path)
        else:
            entries = parse_stream_map(text)
        for name, source in entries:
            if name in found and found[name][0] != source:
                raise TemplateError(
                    f"layer {name} is {found[name][0][0]}/{found[name][0][1]} in {found[name][1]} "
                    f"but {source[0]}/{source[1]} in {path}")
            found.setdefault(name, (source, path))

    layers = {}
    for key, name in LAYERS.items():
        if name not in found:
            raise TemplateError(f"layer {name} is in none of: {', '.join(map(str, paths))}")
        layers[key] = list(found[name][0])
    return layers


def parse_layer_properties(text, path):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise TemplateError(f"cannot parse layer properties {path}: {error}")
    entries = []
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip().split("@")[0]
        layer, _, datatype = source.partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            entries.append((name, (int(layer), int(datatype))))
    return entries


def parse_stream_map(text):
    # The LEF/DEF stream map names routing layers by purpose list and the
    # placement boundary as DIEAREA, so translate both to layer.purpose names.
    entries = []
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            continue
        name, purposes = fields[0], fields[1].split(",")
        source = (int(fields[2]), int(fields[3]))
        if name == "DIEAREA":
            entries.append(("prBoundary.boundary", source))
        elif "NET" in purposes:
            entries.append((f"{name}.drawing", source))
    return entries


# LEF

def lef_tokens(text):
    tokens = []
    for line in text.splitlines():
        tokens.extend(line.split("#")[0].replace(";", " ; ").split())
    return tokens


def block_end(tokens, start, name):
    for index in range(start, len(tokens) - 1):
        if tokens[index] == "END" and tokens[index + 1] == name:
            return index
    raise TemplateError(f"LEF block {name} has no END")


def parse_macro(tokens):
    macro = {"size": None, "pins": {}}
    pin = None
    layer = None
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "SIZE":
            macro["size"] = (float(tokens[index + 1]), float(tokens[index + 3]))
        elif token == "PIN":
            pin = tokens[index + 1]
            macro["pins"].setdefault(pin, [])
            index += 1
        elif token == "OBS":
            pin = None
        elif token == "END" and pin is not None and index + 1 < len(tokens) and tokens[index + 1] == pin:
            pin = None
            index += 1
        elif token == "LAYER":
            layer = tokens[index + 1]
        elif token == "RECT" and pin is not None:
            values = tokens[index + 1:index + 7]
            if values and values[0] == "MASK":
                values = values[2:]
            macro["pins"][pin].append((layer, tuple(float(value) for value in values[:4])))
        index += 1
    return macro


def read_lef(paths):
    sites = []
    grids = []
    macros = {}
    for path in paths:
        tokens = lef_tokens(read_text(path, "LEF"))
        index = 0
        try:
            while index < len(tokens):
                token = tokens[index]
                if token == "SITE":
                    name = tokens[index + 1]
                    end = block_end(tokens, index + 2, name)
                    if name == SITE_NAME:
                        body = tokens[index + 2:end]
                        if "SIZE" not in body:
                            raise TemplateError(f"SITE {name} in {path} has no SIZE")
                        position = body.index("SIZE")
                        sites.append(((float(body[position + 1]), float(body[position + 3])), path))
                    index = end + 1
                elif token == "MACRO":
                    name = tokens[index + 1]
                    end = block_end(tokens, index + 2, name)
                    macros[name] = parse_macro(tokens[index + 2:end])
                    index = end + 1
                elif token == "PROPERTYDEFINITIONS":
                    index = block_end(tokens, index + 1, token) + 1
                elif token == "MANUFACTURINGGRID":
                    grids.append(tokens[index + 1])
                    index += 1
                index += 1
        except (IndexError, ValueError):
            raise TemplateError(f"cannot parse LEF {path} near token {index}")

    if not sites:
        raise TemplateError(f"no SITE {SITE_NAME} in LEF {', '.join(map(str, paths))}")
    if len({size for size, _ in sites}) > 1:
        raise TemplateError(f"SITE {SITE_NAME} differs between {sites[0][1]} and {sites[-1][1]}")
    if not grids:
        raise TemplateError(f"no MANUFACTURINGGRID in LEF {', '.join(map(str, paths))}")
    if len(set(Decimal(grid) for grid in grids)) > 1:
        raise TemplateError("MANUFACTURINGGRID differs between the LEF files")
    return sites[0][0], Decimal(grids[0]), macros


def lef_rails(macros, cell):
    if cell not in macros:
        raise TemplateError(f"cell {cell} is missing from the LEF")
    macro = macros[cell]
    if macro["size"] is None:
        raise TemplateError(f"MACRO {cell} has no SIZE")
    width = macro["size"][0]
    rails = {}
    for pin in ("VSS", "VDD"):
        if pin not in macro["pins"]:
            raise TemplateError(f"MACRO {cell} has no PIN {pin}")
        full = [rect for layer, rect in macro["pins"][pin]
                if layer == RAIL_LAYER and rect[0] <= 0 and rect[2] >= width]
        if len(full) != 1:
            raise TemplateError(
                f"PIN {pin} of {cell} has {len(full)} full-width {RAIL_LAYER} RECTs, expected 1")
        rails[pin] = (full[0][1], full[0][3])
    return macro["size"], rails


# GDS measurement

def read_layout(path):
    if not Path(path).is_file():
        raise TemplateError(f"cannot read GDS {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"cannot read GDS {path}: {str(error).split(' in Layout.read')[0]}")
    return layout


def layer_region(layout, cell, source):
    index = layout.find_layer(source[0], source[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boundary_box(layout, cell, source):
    region = layer_region(layout, cell, source)
    if region.is_empty():
        return None
    if region.count() != 1 or not region.is_box():
        raise TemplateError(f"the prBoundary of {cell.name} is no single box")
    return region.bbox()


def edge_strip(region, x):
    # Probe one database unit inside the side edge, which is what an abutting
    # neighbour sees, and span the full height of the layer.
    return db.Box(x, region.bbox().bottom, x + 1, region.bbox().top)


# Y intervals covered at a side edge, relative to the boundary bottom
def edge_intervals(region, box, side):
    if region.is_empty():
        return []
    x = box.left if side == "left" else box.right - 1
    probe = (region & db.Region(edge_strip(region, x))).merged()
    return sorted((polygon.bbox().bottom - box.bottom, polygon.bbox().top - box.bottom)
                  for polygon in probe.each())


# Reach past a side edge of every polygon crossing it
def edge_overhangs(region, box, side):
    if region.is_empty():
        return []
    x = box.left if side == "left" else box.right - 1
    crossing = region.overlapping(db.Region(edge_strip(region, x)))
    if side == "left":
        return sorted(box.left - polygon.bbox().left for polygon in crossing.each())
    return sorted(polygon.bbox().right - box.right for polygon in crossing.each())


def inside(interval, intervals):
    return any(low <= interval[0] and interval[1] <= high for low, high in intervals)


def overlaps(interval, intervals):
    return any(low < interval[1] and interval[0] < high for low, high in intervals)


def measure_edge(layout, cell, regions, box, side, rails):
    def um(value):
        return value * layout.dbu

    where = f"the {side} edge of {cell.name}"
    figures = {}

    # Read the NWell band
    nwell = edge_intervals(regions["NWell"], box, side)
    if len(nwell) != 1:
        raise TemplateError(f"NWell crosses {where} {len(nwell)} times, expected once")
    figures["nwell_y0"], figures["nwell_y1"] = map(um, nwell[0])
    overhangs = set(edge_overhangs(regions["NWell"], box, side))
    if len(overhangs) != 1:
        raise TemplateError(f"NWell overhang is uneven at {where}")
    figures["nwell_overhang"] = um(overhangs.pop())

    # Read the two pSD bands
    psd = edge_intervals(regions["pSD"], box, side)
    if len(psd) != 2:
        raise TemplateError(f"pSD crosses {where} {len(psd)} times, expected twice")
    figures["psd_low_y0"], figures["psd_low_y1"] = map(um, psd[0])
    figures["psd_high_y0"], figures["psd_high_y1"] = map(um, psd[1])
    overhangs = set(edge_overhangs(regions["pSD"], box, side))
    if len(overhangs) != 1:
        raise TemplateError(f"pSD overhang differs between the two pSD bands at {where}")
    figures["psd_overhang"] = um(overhangs.pop())

    # Find the tap Activ under each rail
    activ = edge_intervals(regions["Activ"], box, side)
    for pin in ("VSS", "VDD"):
        rail = tuple(round(value / layout.dbu) for value in rails[pin])
        taps = [interval for interval in activ if overlaps(interval, [rail])]
        if len(taps) != 1:
            raise TemplateError(f"{len(taps)} Activ shapes under the {pin} rail at {where}, expected 1")
        key = pin.lower()
        figures[f"tap_{key}_y0"], figures[f"tap_{key}_y1"] = map(um, taps[0])

        # Check the tap implant and well
        inner, outer = ("pSD", "NWell") if pin == "VSS" else ("NWell", "pSD")
        bands = {"pSD": psd, "NWell": nwell}
        if not inside(taps[0], bands[inner]) or overlaps(taps[0], bands[outer]):
            raise TemplateError(f"the {pin} tap at {where} is not inside {inner} and outside {outer}")
    return figures


def measure_cell(layout, cell_name, layers, size, rails):
    cell = layout.cell(cell_name)
    if cell is None:
        raise TemplateError(f"cell {cell_name} is missing from the GDS")
    box = boundary_box(layout, cell, layers["prBoundary"])
    if box is None:
        raise TemplateError(f"cell {cell_name} has no prBoundary")
    found = (box.width() * layout.dbu, box.height() * layout.dbu)
    if any(abs(a - b) > layout.dbu / 2 for a, b in zip(found, size)):
        raise TemplateError(
            f"the prBoundary of {cell_name} is {found[0]:.3f} x {found[1]:.3f} um "
            f"but its LEF SIZE is {size[0]:.3f} x {size[1]:.3f} um")

    regions = {}
    for name in ("NWell", "pSD", "Activ"):
        regions[name] = layer_region(layout, cell, layers[name])
        if regions[name].is_empty():
            raise TemplateError(f"cell {cell_name} has no {name}")

    left = measure_edge(layout, cell, regions, box, "left", rails)
    right = measure_edge(layout, cell, regions, box, "right", rails)
    for key in left:
        if abs(left[key] - right[key]) > layout.dbu / 2:
            raise TemplateError(
                f"{FEATURES[key]} differs between the left and right edges of {cell_name}: "
                f"{left[key]:.3f} um, {right[key]:.3f} um")
    return left


# Template

def build_template(lef_paths, gds_path, map_paths):
    layers = read_layer_sources(map_paths)
    site, grid, macros = read_lef(lef_paths)
    layout = read_layout(gds_path)
    decimals = max(0, -grid.as_tuple().exponent)

    def snap(value):
        return round(float(round(Decimal(repr(value)) / grid) * grid), decimals)

    per_cell = {}
    for cell in REFERENCE_CELLS:
        size, rails = lef_rails(macros, cell)
        figures = {
            "rail_vss_y0": rails["VSS"][0], "rail_vss_y1": rails["VSS"][1],
            "rail_vdd_y0": rails["VDD"][0], "rail_vdd_y1": rails["VDD"][1],
        }
        figures.update(measure_cell(layout, cell, layers, size, rails))
        per_cell[cell] = {key: snap(value) for key, value in figures.items()}

    # Compare the reference cells feature by feature
    first = REFERENCE_CELLS[0]
    for cell in REFERENCE_CELLS[1:]:
        for key in per_cell[first]:
            if per_cell[cell][key] != per_cell[first][key]:
                raise TemplateError(
                    f"{FEATURES[key]} differs: {first} {per_cell[first][key]:.{decimals}f} um, "
                    f"{cell} {per_cell[cell][key]:.{decimals}f} um")

    template = {"site_width": snap(site[0]), "site_height": snap(site[1])}
    template.update((key, per_cell[first][key]) for key in FEATURES if key in per_cell[first])
    template["grid"] = float(grid)
    return {
        "template": template,
        "layers": layers,
        "cells": list(REFERENCE_CELLS),
        "units": "um",
        "sources": {
            "lef": [str(Path(path).resolve()) for path in lef_paths],
            "gds": str(Path(gds_path).resolve()),
            "layermap": [str(Path(path).resolve()) for path in map_paths],
        },
    }, decimals


def write_outputs(result, decimals, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "template.json").write_text(json.dumps(result, indent=2) + "\n")

    lines = ["# SG13G2 core row template in um, written by tech/template.py"]
    for kind, paths in result["sources"].items():
        for path in paths if isinstance(paths, list) else [paths]:
            lines.append(f"# {kind} {path}")
    for key, value in result["template"].items():
        lines.append(f"set template({key}) {value:.{decimals}f}")
    (out_dir / "template.tcl").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Read the core row template from the SG13G2 kit.")
    parser.add_argument("--kit-lef", nargs="+", default=[
        kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"),
        kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")])
    parser.add_argument("--kit-gds", default=kit_file(
        "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    # The stream map holds only the routing layers and DIEAREA, so the front-end
    # layers are taken from the KLayout layer properties beside it.
    parser.add_argument("--layermap", nargs="+", default=[
        kit_file("libs.tech", "klayout", "tech", "sg13g2.map"),
        kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")])
    parser.add_argument("--out-dir", default="build")
    args = parser.parse_args()

    # Remove the old outputs first so that a failed run leaves none behind for the generators
    outputs = [Path(args.out_dir) / "template.json", Path(args.out_dir) / "template.tcl"]
    try:
        for path in outputs:
            path.unlink(missing_ok=True)
        if None in args.kit_lef + [args.kit_gds] + args.layermap:
            raise TemplateError("PDK_ROOT is not set and a kit file was not given")
        result, decimals = build_template(args.kit_lef, args.kit_gds, args.layermap)
        write_outputs(result, decimals, args.out_dir)
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"template: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1

    for key, value in result["template"].items():
        print(f"template: {key} {value:.{decimals}f} um")
    print(f"template: wrote {outputs[0]} and {outputs[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
