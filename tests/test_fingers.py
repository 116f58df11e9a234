# ----------------------------------------------------------------------
# test_fingers.py   Wide devices drawn as fingers
# ----------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db
import pytest

from eladia import build, cells, cli, netlist
from eladia.layout import ecrl, finish

from test_route import pin_tracks, read_lef, route, verdict

def least(name):
    """The cell with every device one finger wide."""
    cell = cells.cell(name)
    return cells.resized(cell, {device.name: cells.WIDTH for device in cell.devices})


BUFFER = least("el_ecrl_buf_1")


def variant(pull_up, evaluation):
    return cells.resized(BUFFER, {"MP1": pull_up, "MP2": pull_up, "MN1": evaluation, "MN2": evaluation})


WIDE_TREE = variant(0.42, 0.84)


def pulled_up(name, width=0.84):
    return cells.resized(least(name), {"MP1": width, "MP2": width})


def nand2_tree(width):
    nand2 = least("el_ecrl_nand2_1")
    return cells.resized(nand2, {device.name: width for device in nand2.devices if device.model == cells.NFET})


# Cell at the widths of each drawn variant, its plan and its width in sites
VARIANTS = {
    "buf_tree":     (WIDE_TREE,                    ecrl.BUF_1_N2,     6),
    "buf_pull":     (pulled_up("el_ecrl_buf_1"),   ecrl.BUF_1_P2,     6),
    "nand2_pull":   (pulled_up("el_ecrl_nand2_1"), ecrl.NAND2_1_P2,   6),
    "cmos2ad_pull": (pulled_up("el_cmos2ad_1"),    ecrl.CMOS2AD_1_P2, 8),
    "nand2_tree":   (nand2_tree(0.84),             ecrl.NAND2_1_N2,   10),
    "buf_pull3":    (pulled_up("el_ecrl_buf_1", 1.26), ecrl.BUF_1_P3, 8),
}
PULL_UPS = ("buf_pull", "nand2_pull", "cmos2ad_pull", "buf_pull3")


# ----------------------------------------------------------------------
# Finger counts from widths
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [(0.42, 1), (0.84, 2), (1.26, 3)])
def test_width_gives_its_fingers(width, count):
    assert ecrl.fingers(dataclasses.replace(BUFFER.devices[0], width=width)) == count


@pytest.mark.parametrize("width", [1.68, 0.63, 0.0, 0.4199])
def test_width_of_no_finger_count_is_refused(width):
    with pytest.raises(ecrl.DrawError, match="not 1 to 3 fingers"):
        ecrl.fingers(dataclasses.replace(BUFFER.devices[0], width=width))


def test_least_widths_keep_the_first_plans():
    for name in cells.LAID_OUT:
        assert ecrl.plan_of(least(name)) is ecrl.PLANS[name]


def test_table_widths_take_the_plans_of_the_sizing_study():
    found = {name: ecrl.plan_of(cells.cell(name)) for name in cells.LAID_OUT}
    assert found.pop("el_ecrl_buf_1") is ecrl.BUF_1_P3
    assert found.pop("el_ecrl_nand2_1") is ecrl.NAND2_1_N2
    assert all(plan is ecrl.PLANS[name] for name, plan in found.items())


@pytest.mark.parametrize("key", sorted(VARIANTS))
def test_each_variant_takes_its_fingered_plan(key):
    cell, plan, _ = VARIANTS[key]
    assert ecrl.plan_of(cell) is plan


def test_unplanned_fingers_are_named():
    with pytest.raises(ecrl.DrawError, match="no plan with the fingers MP1 2, MP2 2, MN1 2, MN2 2"):
        ecrl.plan_of(variant(0.84, 0.84))


# ----------------------------------------------------------------------
# Plan checks on fingers
# ----------------------------------------------------------------------

def test_a_missing_finger_is_refused():
    with pytest.raises(ecrl.DrawError, match="fingers are"):
        ecrl.check_plan(cells.resized(WIDE_TREE, {"MN1": 1.26}), ecrl.BUF_1_N2)


def test_a_plan_with_fingers_is_refused_for_the_narrow_cell():
    with pytest.raises(ecrl.DrawError, match="fingers are"):
        ecrl.check_plan(BUFFER, ecrl.BUF_1_N2)


@pytest.mark.parametrize("finger, refused", [(1, False), (2, True), (-1, True)])
def test_a_contact_on_a_finger_not_drawn_is_refused(finger, refused):
    pads = tuple(dataclasses.replace(pad, finger=finger) if pad.device == "MN2" else pad
                 for pad in ecrl.BUF_1_N2.pads)
    plan = dataclasses.replace(ecrl.BUF_1_N2, pads=pads)
    if refused:
        with pytest.raises(ecrl.DrawError, match="finger"):
            ecrl.check_plan(WIDE_TREE, plan)
    else:
        ecrl.check_plan(WIDE_TREE, plan)


def test_a_finger_left_without_its_strap_is_refused():
    kept = tuple(item for item in ecrl.BUF_1_N2.poly if item[0] != "A")
    plan = dataclasses.replace(ecrl.BUF_1_N2, poly=kept)
    with pytest.raises(ecrl.DrawError, match="gate net A reaches contacts on no net"):
        ecrl.render(WIDE_TREE, plan)


# ----------------------------------------------------------------------
# Drawn geometry of the wide tree
# ----------------------------------------------------------------------

def poly_nets(canvas):
    """Gate nets of the fingers and the contact nets on each poly piece."""
    pieces = list(canvas.region(ecrl.POLY).each())

    def piece(box):
        found = [index for index, polygon in enumerate(pieces)
                 if db.Region(polygon).interacting(db.Region(box)).count()]
        assert len(found) == 1
        return found[0]

    contacts = {}
    for net, box in canvas.pads:
        contacts.setdefault(piece(box), set()).add(net)
    return [(device, contacts.get(piece(probe), set())) for device, probe in canvas.gates]


def test_each_finger_reaches_a_contact_of_its_gate_net():
    canvas = ecrl.render(WIDE_TREE, ecrl.BUF_1_N2)
    gates = {device.name: device.gate for device in WIDE_TREE.devices}
    found = poly_nets(canvas)
    assert sorted(device for device, _ in found) == ["MN1", "MN1", "MN2", "MN2", "MP1", "MP2"]
    for device, nets in found:
        assert nets == {gates[device]}, f"a {device} finger reaches {sorted(nets)}"


def test_fingers_share_their_diffusion_contacts():
    row = ecrl.BUF_1_N2.nfets
    assert len(ecrl.islands(row)) == 1
    assert [item.net for item in row if isinstance(item, ecrl.Contact)] == ["VGND", "Y", "VGND", "Y_N", "VGND"]
    gates = [index for index, item in enumerate(row) if isinstance(item, ecrl.Gate)]
    assert all(isinstance(row[index - 1], ecrl.Contact) and isinstance(row[index + 1], ecrl.Contact)
               for index in gates)


def test_nand2_tree_rows():
    nets = [item.net for item in ecrl.NAND2_1_N2.nfets if isinstance(item, ecrl.Contact)]
    assert nets == ["n1", "Y", "n1", "VGND", "n1", "VGND", "Y_N", "VGND", "Y_N", "VGND"]
    left, right = ecrl.islands(ecrl.NAND2_1_N2.nfets)
    reach = ecrl.CONTACT / 2 + ecrl.DIFF_ENCLOSURE
    assert (right[0].x - reach) - (left[-1].x + reach) == pytest.approx(ecrl.DIFF_SPACE)


def test_each_nand2_tree_finger_reaches_a_contact_of_its_gate_net():
    cell = VARIANTS["nand2_tree"][0]
    gates = {device.name: device.gate for device in cell.devices}
    found = poly_nets(ecrl.render(cell, ecrl.NAND2_1_N2))
    assert sorted(device for device, _ in found if device.startswith("MN")) == sorted(
        ["MN1", "MN2", "MN3", "MN4"] * 2)
    for device, nets in found:
        assert nets == {gates[device]}, f"a {device} finger reaches {sorted(nets)}"


@pytest.mark.parametrize("key, net", [("nand2_tree", "n1"), ("buf_pull", "PC")])
@pytest.mark.parametrize("kept, pieces", [((), 3), ((0,), 2), ((1,), 2)])
def test_a_net_without_its_whole_met1_join_is_refused(key, net, kept, pieces):
    cell, plan, _ = VARIANTS[key]
    wires = tuple(wire for index, wire in enumerate(plan.wires) if index in kept)
    with pytest.raises(ecrl.DrawError, match=f"net {net} lies on {pieces} separate li1 pieces"):
        ecrl.render(cell, dataclasses.replace(plan, wires=wires))


def test_y_n_contacts_left_apart_are_refused():
    li1 = tuple(item for item in ecrl.NAND2_1_N2.li1 if not (item[0] == "Y_N" and item[3] - item[1] > 0.5))
    plan = dataclasses.replace(ecrl.NAND2_1_N2, li1=li1)
    with pytest.raises(ecrl.DrawError, match="net Y_N lies on 2 separate li1 pieces"):
        ecrl.render(VARIANTS["nand2_tree"][0], plan)


@pytest.mark.parametrize("key", sorted(VARIANTS))
def test_variant_fills_whole_sites(key, tmp_path):
    cell, _, sites = VARIANTS[key]
    assert ecrl.draw(cell, tmp_path / "raw.gds") == sites


@pytest.mark.xfail(strict=True, reason="listed miss: the generator has no plan for pull-ups and an "
                                       "evaluation tree both wider than one finger, or for an evaluation "
                                       "device of three")
@pytest.mark.parametrize("pull_up, evaluation", [(0.84, 0.84), (0.42, 1.26), (1.26, 1.26), (1.26, 0.84)])
def test_other_buffer_widths_are_drawn(pull_up, evaluation):
    ecrl.render(variant(pull_up, evaluation), ecrl.plan_of(variant(pull_up, evaluation)))


def test_three_finger_pull_ups_are_drawn():
    cell = variant(1.26, 0.42)
    ecrl.render(cell, ecrl.plan_of(cell))


def test_wide_nand2_tree_is_drawn():
    wide = nand2_tree(0.84)
    ecrl.render(wide, ecrl.plan_of(wide))


@pytest.mark.xfail(strict=True, reason="listed miss: the generator has no plan for an el_ecrl_nand2_1 tree "
                                       "of three fingers")
def test_nand2_tree_of_three_fingers_is_drawn():
    wide = nand2_tree(1.26)
    ecrl.render(wide, ecrl.plan_of(wide))


# ----------------------------------------------------------------------
# Folded pull-ups
# ----------------------------------------------------------------------

def on_bus(met1, plan=ecrl.BUF_1_P2):
    """The met1 under a plan's PC label."""
    x, y = next((x, y) for net, x, y in plan.labels if net == "PC")
    label = db.Box(ecrl.um(x), ecrl.um(y), ecrl.um(x), ecrl.um(y))
    return met1.interacting(db.Region(label.enlarged(1)))


def test_folded_pair_shares_its_diffusion():
    row = ecrl.FOLDED
    assert len(ecrl.islands(row)) == 1
    assert [item.net for item in row if isinstance(item, ecrl.Contact)] == ["PC", "Y_N", "PC", "Y", "PC"]
    assert [item.device for item in row if isinstance(item, ecrl.Gate)] == ["MP2", "MP2", "MP1", "MP1"]


@pytest.mark.parametrize("key", PULL_UPS)
def test_each_pull_up_finger_reaches_a_contact_of_its_gate_net(key):
    cell, plan, _ = VARIANTS[key]
    gates = {device.name: device.gate for device in cell.devices}
    found = poly_nets(ecrl.render(cell, plan))
    wanted = sorted(name for name, count in ecrl.finger_counts(cell) if name in ("MP1", "MP2")
                    for _ in range(count))
    assert sorted(device for device, _ in found if device in ("MP1", "MP2")) == wanted
    for device, nets in found:
        assert nets == {gates[device]}, f"a {device} finger reaches {sorted(nets)}"


@pytest.mark.parametrize("key", PULL_UPS)
def test_each_pc_contact_lands_on_the_bus(key):
    cell, plan, _ = VARIANTS[key]
    canvas = ecrl.render(cell, plan)
    bus = on_bus(canvas.region(ecrl.MET1), plan)
    cuts = canvas.region(ecrl.MCON) & bus
    xs = sorted(ecrl.um(item.x) for item in plan.pfets if isinstance(item, ecrl.Contact) and item.net == "PC")
    assert sorted(cut.bbox().center().x for cut in cuts.each()) == xs


def test_a_pull_up_finger_left_without_its_strap_is_refused():
    kept = ecrl.BUF_1_P2.poly[2:]
    plan = dataclasses.replace(ecrl.BUF_1_P2, poly=kept)
    with pytest.raises(ecrl.DrawError, match="gate net Y reaches contacts on no net"):
        ecrl.render(VARIANTS["buf_pull"][0], plan)


def test_swapped_pull_up_fingers_are_refused():
    row = tuple(dataclasses.replace(item, device="MP1") if isinstance(item, ecrl.Gate) and item.device == "MP2"
                else item for item in ecrl.FOLDED)
    plan = dataclasses.replace(ecrl.BUF_1_P2, pfets=row)
    with pytest.raises(ecrl.DrawError, match="MP1 sits between"):
        ecrl.check_plan(VARIANTS["buf_pull"][0], plan)


def test_three_finger_pull_ups_share_their_diffusion():
    row = ecrl.TRIPLED
    assert len(ecrl.islands(row)) == 1
    nets = [item.net for item in row if isinstance(item, ecrl.Contact)]
    assert nets == ["Y_N", "PC", "Y_N", "PC", "Y", "PC", "Y"]
    assert [item.device for item in row if isinstance(item, ecrl.Gate)] == ["MP2"] * 3 + ["MP1"] * 3


def test_both_y_n_contacts_land_on_the_crossing():
    canvas = ecrl.render(VARIANTS["buf_pull3"][0], ecrl.BUF_1_P3)
    cuts = canvas.region(ecrl.MCON) & db.Region(db.Box(0, ecrl.um(1.80), ecrl.um(3.68), ecrl.um(1.94)))
    xs = sorted(cut.bbox().center().x for cut in cuts.each())
    assert xs == [ecrl.um(x) for x in ecrl.TRIPLED_Y_N + [ecrl.PAST]]


def test_y_n_contact_left_off_the_crossing_is_refused():
    wires = tuple(wire for wire in ecrl.BUF_1_P3.wires if wire[0] != "Y_N")
    plan = dataclasses.replace(ecrl.BUF_1_P3, wires=wires)
    with pytest.raises(ecrl.DrawError, match="net Y_N lies on 2 separate li1 pieces"):
        ecrl.render(VARIANTS["buf_pull3"][0], plan)


def test_a_third_pull_up_finger_left_without_its_strap_is_refused():
    kept = ecrl.BUF_1_P3.poly[:2] + ecrl.BUF_1_P3.poly[4:]
    plan = dataclasses.replace(ecrl.BUF_1_P3, poly=kept)
    with pytest.raises(ecrl.DrawError, match="gate net Y reaches contacts on no net"):
        ecrl.render(VARIANTS["buf_pull3"][0], plan)


@pytest.mark.xfail(strict=True, reason="listed miss: the generator has no plan for two-finger pull-ups "
                                       "with a two-finger evaluation tree on el_ecrl_nand2_1")
def test_wide_nand2_pull_ups_and_tree_are_drawn():
    nand2 = cells.cell("el_ecrl_nand2_1")
    wide = cells.resized(nand2, {device.name: 0.84 for device in nand2.devices})
    ecrl.render(wide, ecrl.plan_of(wide))


# ----------------------------------------------------------------------
# PC bus in the finishing step
# ----------------------------------------------------------------------

BUS_Y = (2.14, 2.28)


def raw_pulled_up(folder, edit=None):
    """Raw layout of the pulled-up buffer, edited in klayout.db before finishing."""
    cell = VARIANTS["buf_pull"][0]
    raw = folder / "raw.gds"
    ecrl.draw(cell, raw)
    if edit:
        layout = db.Layout()
        layout.read(str(raw))
        edit(layout, layout.top_cell())
        layout.write(str(raw))
    return cell, raw


def finished(folder, edit=None):
    cell, raw = raw_pulled_up(folder, edit)
    out = folder / "finished.gds"
    finish.finish(cell, raw, out, build.TEMPLATE)
    layout = db.Layout()
    layout.read(str(out))
    return layout, layout.top_cell()


def shapes(layout, top, pair):
    return db.Region(top.shapes(layout.layer(*pair)))


def add(pair, left, bottom, right, top_edge):
    def edit(layout, top):
        top.shapes(layout.layer(*pair)).insert(db.Box(ecrl.um(left), ecrl.um(bottom), ecrl.um(right),
                                                      ecrl.um(top_edge)))
    return edit


def test_the_drawn_bus_becomes_the_pc_pin(tmp_path):
    layout, top = finished(tmp_path)
    raw = db.Layout()
    raw.read(str(tmp_path / "raw.gds"))
    drawn = db.Region(raw.top_cell().shapes(raw.layer(*finish.MET1)))
    bus = on_bus(drawn)
    pin = shapes(layout, top, finish.MET1_PIN).interacting(bus).merged()
    assert (bus ^ pin).is_empty()

    # No mcon of the finishing step's own besides two rail contacts a site
    drawn_cuts = db.Region(raw.top_cell().shapes(raw.layer(*finish.MCON))).count()
    assert shapes(layout, top, finish.MCON).count() == drawn_cuts + 2 * 6

    texts = [shape.text.string for shape in top.shapes(layout.layer(*finish.MET1_LABEL)).each()
             if shape.is_text()]
    assert sorted(texts) == ["PC", "VGND", "VPWR"]


@pytest.mark.parametrize("left, right, refused", [
    (0.165, 0.30, True), (0.17, 0.30, False),
    (2.10, 2.595, True), (2.10, 2.59, False),
])
def test_a_bus_past_the_pin_margin_is_refused(left, right, refused, tmp_path):
    edit = add(finish.MET1, left, BUS_Y[0], right, BUS_Y[1])
    if refused:
        with pytest.raises(finish.FinishError, match="nearer than 0.17 um to a side"):
            finished(tmp_path, edit)
    else:
        finished(tmp_path, edit)


@pytest.mark.parametrize("shift, refused", [(0.005, True), (0.0, False)])
def test_a_bus_off_its_track_is_refused(shift, refused, tmp_path):
    def edit(layout, top):
        met1 = layout.layer(*finish.MET1)
        region = db.Region(top.shapes(met1))
        bus = on_bus(region)
        top.shapes(met1).clear()
        top.shapes(met1).insert(region - bus)
        top.shapes(met1).insert(bus.moved(0, ecrl.um(shift)))
    if refused:
        with pytest.raises(finish.FinishError, match="along no met1 track"):
            finished(tmp_path, edit)
    else:
        finished(tmp_path, edit)


def test_a_second_wire_on_pc_is_refused(tmp_path):
    def edit(layout, top):
        add(finish.MCON, 0.23, 2.355, 0.40, 2.44)(layout, top)
        add(finish.MET1, 0.20, 2.35, 0.43, 2.445)(layout, top)
    with pytest.raises(finish.FinishError, match="meets 2 separate met1 wires"):
        finished(tmp_path, edit)


def test_a_pc_label_off_the_bus_is_refused(tmp_path):
    def edit(layout, top):
        labels = top.shapes(layout.layer(*finish.LI1_LABEL))
        for shape in list(labels.each()):
            if shape.is_text() and shape.text.string == "PC":
                labels.erase(shape)
        labels.insert(db.Text("PC", db.Trans(ecrl.um(0.315), ecrl.um(2.40))))
    with pytest.raises(finish.FinishError, match="PC label is off the PC bus"):
        finished(tmp_path, edit)


# ----------------------------------------------------------------------
# Schematic widths
# ----------------------------------------------------------------------

def test_schematic_sets_the_widths():
    assert netlist.sized(BUFFER, netlist.cdl(WIDE_TREE)) == WIDE_TREE


@pytest.mark.parametrize("old, new, message", [
    ("MN1 Y A_N VGND", "MN1 Y A VGND", "MN1 is Y A VGND"),
    ("MN1 Y A_N", "MN7 Y A_N", "no device MN7"),
    ("MN2 Y_N A VGND VNB nfet_01v8 w=0.84 l=0.15", "MN2 Y_N A VGND VNB nfet_01v8 w=0.84 l=0.18", "l=0.18"),
    ("MN2 Y_N A VGND VNB nfet_01v8", "MN1 Y_N A VGND VNB nfet_01v8", "MN1 is Y_N A"),
])
def test_schematic_other_than_the_table_is_refused(old, new, message):
    text = netlist.cdl(WIDE_TREE)
    assert old in text
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.sized(BUFFER, text.replace(old, new))


def test_resizing_an_unknown_device_is_refused():
    with pytest.raises(cells.UnknownCell, match="no device MN9"):
        cells.resized(BUFFER, {"MN9": 0.84})


# ----------------------------------------------------------------------
# Build, match and route of each variant
# ----------------------------------------------------------------------

@pytest.fixture(scope="module", params=sorted(VARIANTS))
def built(request, tmp_path_factory):
    cell, _, sites = VARIANTS[request.param]
    folder = tmp_path_factory.mktemp(request.param)
    schematic = folder / f"{request.param}.cdl"
    schematic.write_text(netlist.cdl(cell))
    status = cli.main(["build", cell.name, "--schematic", str(schematic), "--build", str(folder / "build")])
    assert status == 0, f"see {folder / 'build' / 'logs'}"
    return cell, sites, folder / "build"


def test_variant_matches_its_schematic(built):
    # signoff extract inside the build stops on any mismatch, and the
    # netlist it writes lists each finger as a device of its own
    cell, _, folder = built
    text = (folder / "extracted" / f"{cell.name}.spice").read_text()
    widths = sorted(re.findall(r"sky130_fd_pr__(\w+) .*\bw=([\d.]+)", text))
    wanted = sorted((device.model, "0.42")
                    for device in cell.devices for _ in range(ecrl.fingers(device)))
    assert widths == wanted


def test_variant_lef_has_its_sites(built):
    cell, sites, folder = built
    lef = (folder / "views" / f"{cell.name}.lef").read_text()
    size = re.search(r"^\s*SIZE ([\d.]+) BY 2\.720 ;", lef, re.M)
    assert size and float(size[1]) == pytest.approx(sites * ecrl.SITE)


def test_variant_pins_reach_two_tracks(built):
    cell, _, folder = built
    pins, obstruction = read_lef((folder / "views" / f"{cell.name}.lef").read_text(), cell.name)
    for pin in cell.ports:
        if pin == "PC":
            assert "met1" in pins[pin]
            continue
        assert len(pin_tracks(pins, obstruction, pin)) >= 2, pin


def test_variant_routes_beside_hd_cells(built, tmp_path):
    cell, _, folder = built
    returncode, log, _ = route(cell, tmp_path / "route", folder / "views" / f"{cell.name}.lef")
    assert verdict(returncode, log) == [], f"see {tmp_path / 'route' / 'route.log'}"


def test_extraction_of_a_variant_without_its_layout_fails(built, tmp_path):
    cell, _, source = built
    folder = tmp_path / "build"
    (folder / "views").mkdir(parents=True)
    for suffix in (".cdl", ".lef"):
        name = f"{cell.name}{suffix}"
        (folder / "views" / name).write_bytes((source / "views" / name).read_bytes())
    with pytest.raises(build.BuildError, match="signoff failed"):
        build.extract([cell.name], build=folder)
    assert not (folder / "extracted").exists()
