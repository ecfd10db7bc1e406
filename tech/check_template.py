#!/usr/bin/env python3
# Template check for cell GDS

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from template import (FEATURES, LAYERS, TemplateError, boundary_box, edge_intervals,
                      layer_region, overlaps, read_layout)

RULES = ("boundary", "rails", "nwell_edges", "psd_edges", "taps", "side_clearance")
SIDES = ("left", "right")
WIDTH_TOLERANCE = 0.001


class Cell:
    def __init__(self, layout, cell, box, template, layers):
        self.dbu = layout.dbu
        self.box = box
        self.template = template
        self.regions = {name: layer_region(layout, cell, source) for name, source in layers.items()}

    def in_dbu(self, key):
        return round(self.template[key] / self.dbu)

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def span(self, interval):
        return f"{self.um(interval[0])}..{self.um(interval[1])}"

    def spans(self, intervals):
        return ", ".join(self.span(interval) for interval in intervals) or "none"

    def band(self, prefix):
        return (self.in_dbu(f"{prefix}_y0"), self.in_dbu(f"{prefix}_y1"))

    def band_box(self, interval):
        return db.Box(self.box.left, self.box.bottom + interval[0],
                      self.box.right, self.box.bottom + interval[1])


def load_template(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise TemplateError(f"cannot read template {path}: {error.strerror}")
    except ValueError as error:
        raise TemplateError(f"cannot parse template {path}: {error}")
    if not isinstance(data, dict):
        raise TemplateError(f"template {path} holds no JSON object")

    template = data.get("template")
    layers = data.get("layers")
    if not isinstance(template, dict) or not isinstance(layers, dict):
        raise TemplateError(f"template {path} has no \"template\" or \"layers\" object")
    for key in FEATURES:
        if not isinstance(template.get(key), (int, float)):
            raise TemplateError(f"template {path} has no figure {key}")
    if template["site_width"] <= 0 or template["site_height"] <= 0:
        raise TemplateError(f"template {path} has no positive site size")
    for name in LAYERS:
        source = layers.get(name)
        if not (isinstance(source, list) and len(source) == 2 and all(isinstance(v, int) for v in source)):
            raise TemplateError(f"template {path} has no layer {name}")
    return template, {name: tuple(layers[name]) for name in LAYERS}


# Rules

def check_boundary(cell):
    template = cell.template
    width = cell.box.width() * cell.dbu
    height = cell.box.height() * cell.dbu
    sites = round(width / template["site_width"])
    problems = []
    if sites < 1 or abs(width - sites * template["site_width"]) > WIDTH_TOLERANCE:
        problems.append(f"width {width:.3f} um is no multiple of the {template['site_width']:.3f} um site")
    if abs(height - template["site_height"]) > cell.dbu / 2:
        problems.append(f"height {height:.3f} um differs from the {template['site_height']:.3f} um site")
    if problems:
        return False, "; ".join(problems)
    return True, f"{width:.3f} x {height:.3f} um, {sites} site{'s' if sites != 1 else ''}"


def check_rails(cell):
    metal = cell.regions["Metal1"]
    problems = []
    for pin in ("VSS", "VDD"):
        rail = cell.band(f"rail_{pin.lower()}")
        gap = db.Region(cell.band_box(rail)) - metal
        if not gap.is_empty():
            problems.append(f"{pin} rail {cell.span(rail)} um is not covered from x "
                            f"{cell.um(gap.bbox().left - cell.box.left)} to {cell.um(gap.bbox().right - cell.box.left)} um")
        for side in SIDES:
            found = [interval for interval in edge_intervals(metal, cell.box, side) if overlaps(interval, [rail])]
            if found != [rail]:
                problems.append(f"{pin} Metal1 at the {side} edge is {cell.spans(found)} um, kit {cell.span(rail)} um")
    if problems:
        return False, "; ".join(problems)
    return True, (f"VSS {cell.span(cell.band('rail_vss'))} um, VDD {cell.span(cell.band('rail_vdd'))} um "
                  f"across the full width")


def check_edges(cell, layer, expected):
    problems = []
    for side in SIDES:
        found = edge_intervals(cell.regions[layer], cell.box, side)
        if found != expected:
            problems.append(f"{layer} at the {side} edge is {cell.spans(found)} um, kit {cell.spans(expected)} um")
    if problems:
        return False, "; ".join(problems)
    return True, f"{layer} {cell.spans(expected)} um at both edges"


def check_nwell_edges(cell):
    return check_edges(cell, "NWell", [cell.band("nwell")])


def check_psd_edges(cell):
    return check_edges(cell, "pSD", [cell.band("psd_low"), cell.band("psd_high")])


def check_taps(cell):
    activ = cell.regions["Activ"]
    problems = []
    for pin, inner, outer in (("VSS", "pSD", "NWell"), ("VDD", "NWell", "pSD")):
        tap = cell.band(f"tap_{pin.lower()}")
        band = db.Region(cell.band_box(tap))
        if not (band - activ).is_empty():
            problems.append(f"{pin} tap Activ {cell.span(tap)} um is missing or broken")
            continue
        for side in SIDES:
            found = [interval for interval in edge_intervals(activ, cell.box, side) if overlaps(interval, [tap])]
            if found != [tap]:
                problems.append(f"{pin} tap Activ at the {side} edge is {cell.spans(found)} um, kit {cell.span(tap)} um")
        if not (band - cell.regions[inner]).is_empty():
            problems.append(f"{pin} tap is not inside {inner}")
        if not (band & cell.regions[outer]).is_empty():
            problems.append(f"{pin} tap overlaps {outer}")
    if problems:
        return False, "; ".join(problems)
    return True, (f"VSS tap {cell.span(cell.band('tap_vss'))} um in pSD, "
                  f"VDD tap {cell.span(cell.band('tap_vdd'))} um in NWell")


def check_side_clearance(cell):
    main_band = db.Region(cell.band_box(cell.band("nwell")))
    islands = cell.regions["NWell"].not_overlapping(main_band)
    problems = []
    for name, region in (("ThickGateOx", cell.regions["ThickGateOx"]), ("NWell island", islands)):
        for polygon in region.each():
            extent = polygon.bbox()
            if extent.left <= cell.box.left or extent.right >= cell.box.right:
                problems.append(f"{name} at x {cell.um(extent.left - cell.box.left)} to "
                                f"{cell.um(extent.right - cell.box.left)} um reaches a side edge")
    if problems:
        return False, "; ".join(problems)
    return True, (f"{cell.regions['ThickGateOx'].count()} ThickGateOx and {islands.count()} NWell island "
                  f"regions, none at a side edge")


CHECKS = {
    "boundary": check_boundary,
    "rails": check_rails,
    "nwell_edges": check_nwell_edges,
    "psd_edges": check_psd_edges,
    "taps": check_taps,
    "side_clearance": check_side_clearance,
}


def check_file(path, template, layers):
    name = Path(path).stem
    try:
        layout = read_layout(path)
        top = layout.cell(name)
        if top is None or not top.is_top():
            tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
            raise TemplateError(f"no top cell {name} in {path} (top cells: {tops})")
    except TemplateError as error:
        return [(rule, False, f"not checked, {error}") for rule in RULES]

    # Find the prBoundary box
    try:
        box = boundary_box(layout, top, layers["prBoundary"])
        if box is None:
            layer, datatype = layers["prBoundary"]
            raise TemplateError(f"no prBoundary on {layer}/{datatype}")
    except TemplateError as error:
        return [("boundary", False, str(error))] + [
            (rule, False, "not checked, no prBoundary box") for rule in RULES[1:]]

    cell = Cell(layout, top, box, template, layers)
    return [(rule, *CHECKS[rule](cell)) for rule in RULES]


def main():
    parser = argparse.ArgumentParser(description="Check cell GDS against the core row template.")
    parser.add_argument("--template", default="build/template.json")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()

    try:
        template, layers = load_template(args.template)
    except TemplateError as error:
        print(f"check_template: {error}", file=sys.stderr)
        return 2

    failures = 0
    for path in args.gds:
        name = Path(path).stem
        for rule, passed, detail in check_file(path, template, layers):
            failures += not passed
            print(f"{'PASS' if passed else 'FAIL'} {name} {rule} {detail}", flush=True)

    print(f"check_template: {len(args.gds)} cells, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
