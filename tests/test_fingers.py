# ----------------------------------------------------------------------
# test_fingers.py   Wide devices drawn as fingers
# ----------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db
import pytest

from eladia import build, cells, cli, netlist
from eladia.layout import ecrl

from test_route import pin_tracks, read_lef, route, verdict

BUFFER = cells.cell("el_ecrl_buf_1")


def variant(pull_up, evaluation):
    return cells.resized(BUFFER, {"MP1": pull_up, "MP2": pull_up, "MN1": evaluation, "MN2": evaluation})


WIDE_TREE = variant(0.42, 0.84)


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


def test_table_widths_keep_the_committed_plans():
    for name in cells.LAID_OUT:
        assert ecrl.plan_of(cells.cell(name)) is ecrl.PLANS[name]


def test_wide_tree_takes_its_fingered_plan():
    assert ecrl.plan_of(WIDE_TREE) is ecrl.BUF_1_N2


def test_unplanned_fingers_are_named():
    with pytest.raises(ecrl.DrawError, match="no plan with the fingers MP1 2, MP2 2"):
        ecrl.plan_of(variant(0.84, 0.42))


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


def test_wide_tree_fills_whole_sites(tmp_path):
    assert ecrl.draw(WIDE_TREE, tmp_path / "raw.gds") == 6


@pytest.mark.xfail(strict=True, reason="listed miss: the generator has no plan for a pull-up of two or "
                                       "three fingers or an evaluation tree of three")
@pytest.mark.parametrize("pull_up, evaluation", [(0.84, 0.42), (0.84, 0.84), (0.42, 1.26), (1.26, 0.42),
                                                 (1.26, 1.26)])
def test_other_buffer_widths_are_drawn(pull_up, evaluation):
    ecrl.render(variant(pull_up, evaluation), ecrl.plan_of(variant(pull_up, evaluation)))


@pytest.mark.xfail(strict=True, reason="listed miss: the generator has no fingered plan for el_ecrl_nand2_1")
def test_wide_nand2_tree_is_drawn():
    nand2 = cells.cell("el_ecrl_nand2_1")
    wide = cells.resized(nand2, {device.name: 0.84 for device in nand2.devices if device.model == cells.NFET})
    ecrl.render(wide, ecrl.plan_of(wide))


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
# Build, match and route of the wide tree
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wide_tree")
    schematic = folder / "wide_tree.cdl"
    schematic.write_text(netlist.cdl(WIDE_TREE))
    status = cli.main(["build", BUFFER.name, "--schematic", str(schematic), "--build", str(folder / "build")])
    assert status == 0, f"see {folder / 'build' / 'logs'}"
    return folder / "build"


def test_wide_tree_matches_its_schematic(built):
    # signoff extract inside the build stops on any mismatch, and the
    # netlist it writes lists each finger as a device of its own
    text = (built / "extracted" / f"{BUFFER.name}.spice").read_text()
    widths = sorted(re.findall(r"sky130_fd_pr__(\w+) .*\bw=([\d.]+)", text))
    assert widths == [("nfet_01v8", "0.42")] * 4 + [("pfet_01v8_hvt", "0.42")] * 2


def test_wide_tree_lef_is_six_sites(built):
    lef = (built / "views" / f"{BUFFER.name}.lef").read_text()
    assert re.search(r"^\s*SIZE 2\.760 BY 2\.720 ;", lef, re.M)


def test_wide_tree_pins_reach_two_tracks(built):
    pins, obstruction = read_lef((built / "views" / f"{BUFFER.name}.lef").read_text(), BUFFER.name)
    for pin in BUFFER.ports:
        if pin == "PC":
            assert "met1" in pins[pin]
            continue
        assert len(pin_tracks(pins, obstruction, pin)) >= 2, pin


def test_wide_tree_routes_beside_hd_cells(built, tmp_path):
    returncode, log, _ = route(BUFFER, tmp_path / "route", built / "views" / f"{BUFFER.name}.lef")
    assert verdict(returncode, log) == [], f"see {tmp_path / 'route' / 'route.log'}"


def test_extraction_of_a_variant_without_its_layout_fails(built, tmp_path):
    folder = tmp_path / "build"
    (folder / "views").mkdir(parents=True)
    for suffix in (".cdl", ".lef"):
        name = f"{BUFFER.name}{suffix}"
        (folder / "views" / name).write_bytes((built / "views" / name).read_bytes())
    with pytest.raises(build.BuildError, match="signoff failed"):
        build.extract([BUFFER.name], build=folder)
    assert not (folder / "extracted").exists()
