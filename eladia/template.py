# ----------------------------------------------------------------------
# template.py   Row template measured from the kit's hd GDS
# ----------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as db

from . import kit as kits
from .kit import KIT, LIBRARY
PREFIX  = LIBRARY + "__"
OUTPUT  = Path(__file__).resolve().parent / "tech" / "template.json"

# Logic cells of three to sixteen sites, from the inverter to the flip-flop
CELLS = (
    "inv_1", "inv_2", "buf_1", "buf_2", "clkbuf_1",
    "nand2_1", "nand3_1", "nor2_1", "nor3_1", "and2_1", "or2_1",
    "xor2_1", "xnor2_1", "a21oi_1", "o21ai_1", "a22o_1",
    "mux2_1", "maj3_1", "dfxtp_1",
)

# The hd GDS draws each cell outline on 236/0 and has no 235/4
# prBoundary shapes at all, so 236/0 is the one boundary layer read.
BOUNDARY = (236, 0)

RAIL_LAYERS = {
    "met1": kits.MET1,
    "li1":  kits.LI1,
}
MCON = kits.MCON

BAND_LAYERS = {
    "nwell":            kits.NWELL,
    "hvtp":             kits.HVTP,
    "nsdm":             kits.NSDM,
    "psdm":             kits.PSDM,
    "npc":              kits.NPC,
    "areaid.standardc": kits.STANDARDC,
}

# Key order within a layer entry of template.json
ORDER = ("gds", "height", "site_width", "width", "size", "pitch", "offset", "overhang",
         "bottom", "top", "side_bottom", "side_top", "VGND", "VPWR", "notched_cells")

# Far enough past any cell to clip with, in database units
REACH = 10**7


class TemplateError(Exception):
    pass


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def gds_path(kit=KIT):
    try:
        base = kits.root(kit)
    except kits.KitError as error:
        raise TemplateError(str(error)) from None
    return base / "libs.ref" / LIBRARY / "gds" / f"{LIBRARY}.gds"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"GDS not found at {path}")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def shapes(layout, cell, gds, name, label):
    index = layout.find_layer(*gds)
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if found.is_empty():
        raise TemplateError(f"layer {label} {gds[0]}/{gds[1]} is absent from cell {name}")
    return found.merged()


def outline(layout, cell, name):
    found = shapes(layout, cell, BOUNDARY, name, "boundary")
    box = found.bbox()
    if found.count() != 1 or found.area() != box.area():
        raise TemplateError(f"boundary of cell {name} is not one rectangle")
    return box


def band_around(region, left, right, y, name, label):
    """Y extent of the strip of REGION spanning LEFT to RIGHT across Y."""
    edges = sorted({y} | {point.y for polygon in region.each()
                          for edge in polygon.each_edge() for point in (edge.p1, edge.p2)})
    covered = [(low, high) for low, high in zip(edges, edges[1:])
               if (db.Region(db.Box(left, low, right, high)) - region).is_empty()]

    bottom = top = None
    for low, high in covered:
        if low <= y <= high and bottom is None:
            bottom, top = low, high
    if bottom is None:
        raise TemplateError(f"{label} in cell {name} has no strip across the cell at y = {y}")

    grown = True
    while grown:
        grown = False
        for low, high in covered:
            if high == bottom:
                bottom, grown = low, True
            if low == top:
                top, grown = high, True
    return bottom, top


def overhangs(extent, box, name, label):
    left, right = box.left - extent.left, extent.right - box.right
    if left < 0 or right < 0:
        raise TemplateError(f"{label} in cell {name} stops short of a side edge "
                            f"(overhang {left} left, {right} right, in database units)")
    return [left, right]


def side_extent(region, x, inward, name, label):
    """Y extent of REGION along the side edge at X."""
    strip = db.Box(min(x, x + inward), -REACH, max(x, x + inward), REACH)
    found = region & db.Region(strip)
    if found.is_empty():
        raise TemplateError(f"{label} in cell {name} does not reach the side edge at x = {x}")
    return found.bbox()


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------

def measure_cell(layout, name):
    """Samples of each template figure in one cell, in database units."""
    cell = layout.cell(PREFIX + name)
    if cell is None:
        raise TemplateError(f"cell {PREFIX + name} is not in the library GDS")

    box = outline(layout, cell, name)
    x0, y0 = box.left, box.bottom
    rail_y = {"VGND": box.bottom, "VPWR": box.top}
    samples = {("boundary", "height"): [box.height()]}
    geometry = {"width": box.width(), "mcon": {}, "notched": {}}

    # rail strips
    met1_bands = {}
    for layer, gds in RAIL_LAYERS.items():
        region = shapes(layout, cell, gds, name, layer)
        for rail, y in rail_y.items():
            bottom, top = band_around(region, box.left, box.right, y, name, f"{layer} {rail} rail")
            if layer == "met1":
                if bottom + top != 2 * y:
                    raise TemplateError(f"met1 {rail} rail of cell {name} is not centred on the cell edge")
                met1_bands[rail] = bottom, top
            strip = region & db.Region(db.Box(box.left - REACH, bottom, box.right + REACH, top))
            samples[("rails", layer, rail, "bottom")] = [bottom - y0]
            samples[("rails", layer, rail, "top")] = [top - y0]
            samples.setdefault(("rails", layer, "width"), []).append(top - bottom)
            samples.setdefault(("rails", layer, "overhang"), []).extend(
                overhangs(strip.bbox(), box, name, f"{layer} {rail} rail"))

    # rail mcons
    contacts = [polygon.bbox() for polygon in shapes(layout, cell, MCON, name, "mcon").each()]
    for rail, (bottom, top) in met1_bands.items():
        on_rail = sorted((c for c in contacts if bottom <= c.center().y <= top), key=lambda c: c.left)
        if not on_rail:
            raise TemplateError(f"no mcon on the {rail} rail of cell {name}")
        for contact in on_rail:
            samples.setdefault(("rails", "mcon", "size"), []).extend([contact.width(), contact.height()])
            samples.setdefault(("rails", "mcon", rail, "y"), []).append((contact.bottom + contact.top) / 2 - y0)
        lefts = [contact.left - x0 for contact in on_rail]
        samples.setdefault(("rails", "mcon", "offset"), []).append(lefts[0])
        samples.setdefault(("rails", "mcon", "pitch"), []).extend(b - a for a, b in zip(lefts, lefts[1:]))
        geometry["mcon"][rail] = lefts

    # implant, well and marker layers
    for layer, gds in BAND_LAYERS.items():
        region = shapes(layout, cell, gds, name, layer)
        extent = region.bbox()

        # Overhang first, so that a layer short of a side edge is reported as
        # such and not as one that misses the edge
        overhang = overhangs(extent, box, name, layer)
        left = side_extent(region, box.left, 1, name, layer)
        right = side_extent(region, box.right, -1, name, layer)
        samples[("layers", layer, "bottom")] = [extent.bottom - y0]
        samples[("layers", layer, "top")] = [extent.top - y0]
        samples[("layers", layer, "overhang")] = overhang
        samples[("layers", layer, "side_bottom")] = [left.bottom - y0, right.bottom - y0]
        samples[("layers", layer, "side_top")] = [left.top - y0, right.top - y0]
        geometry["notched"][layer] = region.count() != 1 or region.area() != extent.area()

    return samples, geometry


# ----------------------------------------------------------------------
# Template over the cell list
# ----------------------------------------------------------------------

def combine(path, readings, dbu):
    """One value where all cells agree, else the least and greatest."""
    values = [value for value, _ in readings]
    least, greatest = min(values), max(values)
    if least == greatest:
        return um(least, dbu)
    if path[0] != "layers":
        spread = ", ".join(f"{cell} {um(value, dbu)}" for value, cell in readings)
        raise TemplateError(f"{'/'.join(path)} differs between cells ({spread}) but must be one value")
    return {
        "least":         um(least, dbu),
        "least_cell":    next(cell for value, cell in readings if value == least),
        "greatest":      um(greatest, dbu),
        "greatest_cell": next(cell for value, cell in readings if value == greatest),
    }


def um(value, dbu):
    return round(value * dbu, 3)


def ordered(entry):
    """Keys of one entry in the order of ORDER."""
    rank = {key: position for position, key in enumerate(ORDER)}
    return {key: entry[key] for key in sorted(entry, key=lambda key: rank.get(key, len(rank)))}


def place(tree, path, value):
    *parents, leaf = path
    for key in parents:
        tree = tree.setdefault(key, {})
    tree[leaf] = value


def check_sites(name, geometry, site, dbu):
    width = geometry["width"]
    if width % site:
        raise TemplateError(f"cell {name} is {um(width, dbu)} um wide, "
                            f"not a whole number of {um(site, dbu)} um sites")
    sites = width // site
    for rail, lefts in geometry["mcon"].items():
        expected = [lefts[0] + k * site for k in range(sites)]
        if lefts != expected:
            raise TemplateError(f"{rail} rail mcons of cell {name} are not one per site")
    return sites


def build(path=None, cells=CELLS, kit=KIT):
    """The template dictionary, as written to template.json."""
    if not cells:
        raise TemplateError("no cells to measure")
    layout = load(path if path is not None else gds_path(kit))
    dbu = layout.dbu

    readings, geometries = {}, {}
    for name in cells:
        samples, geometries[name] = measure_cell(layout, name)
        for key, values in samples.items():
            readings.setdefault(key, []).extend((value, name) for value in values)

    if ("rails", "mcon", "pitch") not in readings:
        raise TemplateError("no cell has two rail mcons, so the site width is unknown")
    site = readings[("rails", "mcon", "pitch")][0][0]
    figures = {key: combine(key, values, dbu) for key, values in readings.items()}
    sites = {name: check_sites(name, geometries[name], site, dbu) for name in cells}

    template = {
        "generated": f"by eladia.template from the kit's {LIBRARY} GDS",
        "kit":       kit,
        "library":   LIBRARY,
        "unit":      "um",
        "origin":    "lower left corner of the cell boundary, VGND rail centre at y = 0",
        "cells":     sites,
        "boundary":  {"gds": list(BOUNDARY), "site_width": um(site, dbu)},
        "rails":     {layer: {"gds": list(gds)} for layer, gds in RAIL_LAYERS.items()},
        "layers":    {layer: {"gds": list(gds)} for layer, gds in BAND_LAYERS.items()},
    }
    template["rails"]["mcon"] = {"gds": list(MCON)}
    for key, value in figures.items():
        place(template, key, value)
    for layer in BAND_LAYERS:
        template["layers"][layer]["notched_cells"] = [
            name for name in cells if geometries[name]["notched"][layer]]
    for group in ("rails", "layers"):
        template[group] = {layer: ordered(entry) for layer, entry in template[group].items()}
    template["boundary"] = ordered(template["boundary"])
    return template


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def dumps(template):
    text = json.dumps(template, indent=2)
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]",
                  lambda m: "[" + ", ".join(part.strip() for part in m.group(1).split(",")) + "]",
                  text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eladia.template",
                                     description="Measure the hd row template from the kit's GDS.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)

    try:
        template = build(kit=args.kit)
    except TemplateError as error:
        print(f"eladia.template: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(dumps(template))
    print(f"eladia.template: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
