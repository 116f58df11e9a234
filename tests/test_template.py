# ----------------------------------------------------------------------
# test_template.py   Row template against the kit's hd cells
# ----------------------------------------------------------------------

import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from eladia import rules, template
from eladia.template import TemplateError

WRITTEN = Path(__file__).resolve().parents[1] / "eladia" / "tech" / "template.json"

# Template figures of the fake cells in nanometres
FAKE = {
    "height":  2720,
    "site":    460,
    "rail":    240,
    "li_rail": 85,
    "mcon":    170,
    "offset":  145,
    "layers": {
        "nwell":            ((64, 20), 1305, 2910, 190),
        "hvtp":             ((78, 44), 1250, 2720, 0),
        "nsdm":             ((93, 44), -190, 1015, 0),
        "psdm":             ((94, 20), 1355, 2910, 0),
        "npc":              ((95, 20), 975, 1345, 0),
        "areaid.standardc": ((81, 4), 0, 2720, 0),
    },
}


@pytest.fixture(scope="module")
def written():
    return json.loads(WRITTEN.read_text())


@pytest.fixture(scope="module")
def kit():
    return template.load(template.gds_path())


def draw_cell(layout, name, sites=3, width=None, skip=(), moved=None, sides=None):
    """A cell on the hd template, with layers left out or edges moved.

    MOVED gives a layer's bottom and top, SIDES its left and right edge.
    """
    moved = moved or {}
    sides = sides or {}
    width = sites * FAKE["site"] if width is None else width
    height = FAKE["height"]
    cell = layout.create_cell(template.PREFIX + name)

    def box(gds, left, bottom, right, top):
        cell.shapes(layout.layer(*gds)).insert(db.Box(left, bottom, right, top))

    box(template.BOUNDARY, 0, 0, width, height)
    for y in (0, height):
        box(template.RAIL_LAYERS["met1"], 0, y - FAKE["rail"], width, y + FAKE["rail"])
        box(template.RAIL_LAYERS["li1"], 0, y - FAKE["li_rail"], width, y + FAKE["li_rail"])
        for site in range(sites):
            left = FAKE["offset"] + site * FAKE["site"]
            box(template.MCON, left, y - FAKE["mcon"] // 2, left + FAKE["mcon"], y + FAKE["mcon"] // 2)
    for layer, (gds, bottom, top, overhang) in FAKE["layers"].items():
        if layer in skip:
            continue
        bottom, top = moved.get(layer, (bottom, top))
        left, right = sides.get(layer, (-overhang, width + overhang))
        box(gds, left, bottom, right, top)
    return cell


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, options in cells.items():
        draw_cell(layout, name, **options)
    layout.write(str(path))
    return path


def samples(layout, name, gds):
    """Independent reading of one layer's edges in one kit cell."""
    cell = layout.cell(template.PREFIX + name)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*template.BOUNDARY))).bbox()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*gds))).merged()
    extent = region.bbox()
    sides = [(region & db.Region(db.Box(x, -10**6, x + 1, 10**6))).bbox()
             for x in (boundary.left, boundary.right - 1)]
    dbu = layout.dbu
    return {
        "bottom":      [extent.bottom * dbu],
        "top":         [extent.top * dbu],
        "overhang":    [(boundary.left - extent.left) * dbu, (extent.right - boundary.right) * dbu],
        "side_bottom": [side.bottom * dbu for side in sides],
        "side_top":    [side.top * dbu for side in sides],
    }


# ----------------------------------------------------------------------
# Written template against the kit
# ----------------------------------------------------------------------

def test_written_template_is_fresh(written):
    assert list(written)[0] == "generated"
    assert "eladia.template" in written["generated"]
    assert written == json.loads(template.dumps(template.build()))


def test_written_template_has_no_machine_path(written):
    def strings(node):
        if isinstance(node, dict):
            for key, value in node.items():
                yield key
                yield from strings(value)
        elif isinstance(node, list):
            for value in node:
                yield from strings(value)
        elif isinstance(node, str):
            yield node
    assert os.environ["PDK_ROOT"] not in WRITTEN.read_text()
    for text in strings(written):
        assert not text.startswith("/"), text


def test_command_writes_output(tmp_path, written):
    output = tmp_path / "template.json"
    assert template.main(["--output", str(output)]) == 0
    assert json.loads(output.read_text()) == written


def test_cell_list_is_read(written):
    assert tuple(written["cells"]) == template.CELLS


def test_cell_outlines(written, kit):
    site = written["boundary"]["site_width"]
    assert site == rules.SITE_WIDTH
    for name, sites in written["cells"].items():
        outline = db.Region(kit.cell(template.PREFIX + name)
                            .begin_shapes_rec(kit.layer(*written["boundary"]["gds"]))).bbox()
        assert (outline.left, outline.bottom) == (0, 0), name
        assert round(outline.height() * kit.dbu, 3) == written["boundary"]["height"], name
        assert round(outline.width() * kit.dbu, 3) == round(sites * site, 3), name


def test_rail_strips_span_each_cell(written, kit):
    step = 5
    for layer in template.RAIL_LAYERS:
        entry = written["rails"][layer]
        for name in written["cells"]:
            cell = kit.cell(template.PREFIX + name)
            region = db.Region(cell.begin_shapes_rec(kit.layer(*entry["gds"]))).merged()
            width = db.Region(cell.begin_shapes_rec(kit.layer(*template.BOUNDARY))).bbox().width()
            for rail in ("VGND", "VPWR"):
                bottom = round(entry[rail]["bottom"] / kit.dbu)
                top = round(entry[rail]["top"] / kit.dbu)
                assert top - bottom == round(entry["width"] / kit.dbu)

                # the strip is covered, one grid step more either way is not
                strip = db.Box(0, bottom, width, top)
                assert (db.Region(strip) - region).is_empty(), (name, layer, rail)
                for taller in (db.Box(0, bottom - step, width, top), db.Box(0, bottom, width, top + step)):
                    assert not (db.Region(taller) - region).is_empty(), (name, layer, rail)

    met1 = written["rails"]["met1"]
    assert met1["VGND"]["bottom"] + met1["VGND"]["top"] == 0
    assert met1["VPWR"]["bottom"] + met1["VPWR"]["top"] == pytest.approx(2 * written["boundary"]["height"])


def test_rail_mcons_one_per_site(written, kit):
    mcon = written["rails"]["mcon"]
    size = round(mcon["size"] / kit.dbu)
    for name, sites in written["cells"].items():
        cell = kit.cell(template.PREFIX + name)
        region = db.Region(cell.begin_shapes_rec(kit.layer(*mcon["gds"]))).merged()
        for rail in ("VGND", "VPWR"):
            centre = round(mcon[rail]["y"] / kit.dbu)
            found = sorted(p.bbox().left for p in region.each()
                           if p.bbox().center().y == centre)
            expected = [round((mcon["offset"] + k * mcon["pitch"]) / kit.dbu) for k in range(sites)]
            assert found == expected, (name, rail)
            for left in found:
                contact = db.Box(left, centre - size // 2, left + size, centre + size // 2)
                assert (db.Region(contact) ^ (region & db.Region(contact.enlarged(1, 1)))).is_empty()


def test_single_edges_match_every_cell(written, kit):
    for layer, entry in written["layers"].items():
        for name in written["cells"]:
            measured = samples(kit, name, entry["gds"])
            for key, values in measured.items():
                if isinstance(entry[key], dict):
                    continue
                for value in values:
                    assert round(value, 3) == entry[key], (layer, name, key)


def test_ranged_edges_name_their_cells(written, kit):
    ranged = 0
    for layer, entry in written["layers"].items():
        for key in ("bottom", "top", "overhang", "side_bottom", "side_top"):
            if not isinstance(entry[key], dict):
                continue
            ranged += 1
            spread = entry[key]
            assert spread["least"] <= spread["greatest"]
            for end in ("least", "greatest"):
                name = spread[f"{end}_cell"]
                assert kit.cell(template.PREFIX + name) is not None
                assert name in written["cells"]
                assert spread[end] in [round(v, 3) for v in samples(kit, name, entry["gds"])[key]]
            for name in written["cells"]:
                for value in samples(kit, name, entry["gds"])[key]:
                    assert spread["least"] <= round(value, 3) <= spread["greatest"], (layer, name, key)
    assert ranged > 0


def test_rails_meet_kit_rules(written):
    figures = rules.read()
    mcon = written["rails"]["mcon"]
    met1 = written["rails"]["met1"]
    assert mcon["size"] == figures["mcon_width"]
    assert mcon["pitch"] == written["boundary"]["site_width"]
    assert round(mcon["pitch"] - mcon["size"], 3) == rules.derived(figures)["rail_mcon_gap"]
    assert (met1["width"] - mcon["size"]) / 2 >= figures["met1_enclosure_mcon"]
    assert 2 * mcon["offset"] + mcon["size"] == pytest.approx(mcon["pitch"])


def test_layers_never_stop_short(written):
    for layer, entry in written["layers"].items():
        overhang = entry["overhang"]
        least = overhang["least"] if isinstance(overhang, dict) else overhang
        assert least >= 0, layer


def test_values_on_grid(written):
    def walk(node):
        if isinstance(node, dict):
            for value in node.values():
                yield from walk(value)
        elif isinstance(node, float):
            yield node
    for value in walk({key: written[key] for key in ("boundary", "rails", "layers")}):
        assert round(value * 1000) % 5 == 0, value


# ----------------------------------------------------------------------
# Least and greatest over fake cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_range_picks_least_and_greatest(tmp_path, order):
    path = write_gds(tmp_path / "range.gds", {
        "low":  {"moved": {"psdm": (1355, 2910)}},
        "high": {"moved": {"psdm": (1420, 2910)}},
    })
    built = template.build(path, cells=order)
    assert built["layers"]["psdm"]["bottom"] == {
        "least": 1.355, "least_cell": "low", "greatest": 1.42, "greatest_cell": "high"}
    assert built["layers"]["psdm"]["top"] == 2.91
    assert built["layers"]["nwell"]["overhang"] == 0.19
    assert built["boundary"] == {"gds": [236, 0], "height": 2.72, "site_width": 0.46}


def test_equal_cells_give_single_values(tmp_path):
    path = write_gds(tmp_path / "equal.gds", {"first": {}, "second": {"sites": 5}})
    built = template.build(path, cells=("first", "second"))
    assert built["cells"] == {"first": 3, "second": 5}
    for entry in built["layers"].values():
        for key in ("bottom", "top", "overhang", "side_bottom", "side_top"):
            assert not isinstance(entry[key], dict)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_missing_cell_fails():
    with pytest.raises(TemplateError, match="nocell_1"):
        template.build(cells=template.CELLS + ("nocell_1",))


def test_absent_layer_fails(tmp_path):
    path = write_gds(tmp_path / "absent.gds", {"full": {}, "bare": {"skip": ("hvtp",)}})
    with pytest.raises(TemplateError, match=r"hvtp.*bare"):
        template.build(path, cells=("full", "bare"))


def test_width_off_site_grid_fails(tmp_path):
    path = write_gds(tmp_path / "width.gds", {"odd": {"width": 1400}})
    with pytest.raises(TemplateError, match="whole number"):
        template.build(path, cells=("odd",))


def test_rail_that_differs_fails(tmp_path):
    layout = db.Layout()
    draw_cell(layout, "plain")
    odd = draw_cell(layout, "wide")
    odd.shapes(layout.layer(*template.RAIL_LAYERS["met1"])).insert(db.Box(0, -300, 1380, 300))
    path = tmp_path / "rail.gds"
    layout.write(str(path))
    with pytest.raises(TemplateError, match="must be one value"):
        template.build(path, cells=("plain", "wide"))


# One grid step short of either side edge, and exactly on it
WIDTH = 3 * FAKE["site"]
SHORT = {"left": (5, WIDTH + 190), "right": (-190, WIDTH - 5)}
ON    = {"left": (0, WIDTH + 190), "right": (-190, WIDTH)}


@pytest.mark.parametrize("side", ["left", "right"])
def test_layer_on_a_side_edge_passes(tmp_path, side):
    path = write_gds(tmp_path / "edge.gds", {"full": {}, "edge": {"sides": {"nwell": ON[side]}}})
    built = template.build(path, cells=("full", "edge"))
    assert built["layers"]["nwell"]["overhang"] == {
        "least": 0.0, "least_cell": "edge", "greatest": 0.19, "greatest_cell": "full"}


@pytest.mark.parametrize("side", ["left", "right"])
def test_layer_short_of_a_side_edge_fails(tmp_path, side):
    path = write_gds(tmp_path / "short.gds", {"full": {}, "short": {"sides": {"nwell": SHORT[side]}}})
    with pytest.raises(TemplateError, match=r"nwell in cell short stops short of a side edge"):
        template.build(path, cells=("full", "short"))


def test_layer_that_misses_a_side_edge_fails(tmp_path):
    """nwell stops short on the left, with a detached piece beyond that
    edge that carries its extent past the cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw_cell(layout, "full")
    odd = draw_cell(layout, "detached", sides={"nwell": SHORT["left"]})
    odd.shapes(layout.layer(*FAKE["layers"]["nwell"][0])).insert(db.Box(-300, 1400, -100, 1600))
    path = tmp_path / "detached.gds"
    layout.write(str(path))
    with pytest.raises(TemplateError, match=r"nwell in cell detached does not reach the side edge at x = 0"):
        template.build(path, cells=("full", "detached"))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        template.build(tmp_path / "absent.gds")


def test_unknown_kit_fails():
    with pytest.raises(TemplateError, match="nokit"):
        template.build(kit="nokit")
