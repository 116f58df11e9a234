# ----------------------------------------------------------------------
# test_ecrl.py   Raw layouts drawn by eladia.layout.ecrl
# ----------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

from eladia import cells
from eladia.layout import ecrl


def least(name):
    """The cell with every device one finger wide, which the plans of the first layouts draw."""
    cell = cells.cell(name)
    return cells.resized(cell, {device.name: cells.WIDTH for device in cell.devices})

DRAWN  = sorted(ecrl.PLANS)
SITE   = 460              # nm
LAYERS = (ecrl.DIFF, ecrl.POLY, ecrl.LICON1, ecrl.LI1, ecrl.MCON, ecrl.MET1, ecrl.BOUNDARY)


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    assert top is not None, f"{path.name} has no cell {name}"
    return layout, top


def read_drawn(name, folder):
    path = folder / f"{name}.gds"
    ecrl.draw(cells.cell(name), path)
    return read(path, name)


def region(layout, top, pair):
    shapes = db.Region(top.begin_shapes_rec(layout.layer(*pair)))
    shapes.merge()
    return shapes


def labels(layout, top):
    found = {}
    for shape in top.shapes(layout.layer(*ecrl.LI1_LABEL)).each():
        if shape.is_text():
            found.setdefault(shape.text.string, []).append(shape.text.position())
    return found


@pytest.mark.parametrize("name", DRAWN)
def test_width_is_whole_sites(name, tmp_path):
    layout, top = read_drawn(name, tmp_path)
    boundary = region(layout, top, ecrl.BOUNDARY).bbox()
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary.width() % SITE == 0
    assert boundary.height() == 2720


@pytest.mark.parametrize("name", DRAWN)
def test_every_signal_port_is_labelled_on_li1(name, tmp_path):
    layout, top = read_drawn(name, tmp_path)
    li1 = region(layout, top, ecrl.LI1)
    found = labels(layout, top)
    for port in cells.cell(name).ports:
        assert port in found, f"no label {port}"
        for point in found[port]:
            probe = db.Region(db.Box(point, point).enlarged(1))
            assert not li1.interacting(probe).is_empty(), f"label {port} is off li1"


@pytest.mark.parametrize("name", DRAWN)
def test_two_draws_agree(name, tmp_path):
    first = read_drawn(name, tmp_path / "first")
    second = read_drawn(name, tmp_path / "second")
    for pair in LAYERS:
        assert (region(*first, pair) ^ region(*second, pair)).is_empty(), f"layer {pair} differs"
    assert labels(*first) == labels(*second)


def test_diffusion_near_the_side_is_refused():
    cell = least("el_ecrl_buf_1")
    shifted = tuple(dataclasses.replace(item, x=item.x - 0.05) for item in ecrl.BUF_1.nfets)
    broken = dataclasses.replace(ecrl.BUF_1, nfets=shifted)
    with pytest.raises(ecrl.DrawError, match="65/20"):
        ecrl.render(cell, broken)


def test_swapped_pull_ups_are_refused():
    cell = least("el_ecrl_buf_1")
    y_n, mp2, pc, mp1, y = ecrl.BUF_1.pfets
    swapped = (y_n, mp1, pc, mp2, y)
    broken = dataclasses.replace(ecrl.BUF_1, pfets=tuple(
        dataclasses.replace(item, x=place.x) for item, place in zip(swapped, ecrl.BUF_1.pfets)))
    with pytest.raises(ecrl.DrawError, match="sits between"):
        ecrl.render(cell, broken)


def test_li1_short_is_refused():
    cell = least("el_ecrl_buf_1")
    bridge = ("Y", 0.17, 0.30, 1.39, 0.47)
    broken = dataclasses.replace(ecrl.BUF_1, li1=ecrl.BUF_1.li1 + (bridge,))
    with pytest.raises(ecrl.DrawError, match="shorts"):
        ecrl.render(cell, broken)


def test_every_laid_out_cell_has_a_plan():
    assert set(cells.LAID_OUT) == set(ecrl.PLANS)


# ----------------------------------------------------------------------
# Islands, supply contacts and straps
# ----------------------------------------------------------------------

def with_pads(plan, device, **change):
    return dataclasses.replace(plan, pads=tuple(
        dataclasses.replace(pad, **change) if pad.device == device else pad for pad in plan.pads))


def moved(row, name, x):
    """A row with the contact or gate of one net or device moved to x."""
    return tuple(dataclasses.replace(item, x=x)
                 if getattr(item, "net", None) == name or getattr(item, "device", None) == name else item
                 for item in row)


def test_islands_part_at_two_contacts():
    parts = ecrl.islands(ecrl.AD2CMOS_1.pfets)
    assert [(part[0].net, part[-1].net) for part in parts] == [("VPWR", "Q"), ("QB", "Y")]
    assert len(ecrl.islands(ecrl.BUF_1.pfets)) == 1


@pytest.mark.parametrize("x, refused", [(1.675, False), (1.670, True)])
def test_islands_keep_the_diffusion_spacing(x, refused):
    cell = cells.cell("el_ad2cmos_1")
    plan = dataclasses.replace(ecrl.AD2CMOS_1, pfets=moved(ecrl.AD2CMOS_1.pfets, "QB", x))
    if refused:
        with pytest.raises(ecrl.DrawError, match="islands"):
            ecrl.check_plan(cell, plan)
    else:
        ecrl.check_plan(cell, plan)


def test_each_island_is_drawn_apart(tmp_path):
    layout, top = read_drawn("el_cmos2ad_1", tmp_path)
    diffusion = region(layout, top, ecrl.DIFF)
    assert diffusion.count() == 4


def test_supply_contacts_reach_their_rails(tmp_path):
    layout, top = read_drawn("el_ad2cmos_1", tmp_path)
    li1 = region(layout, top, ecrl.LI1)
    for x, y in ((0.295, -0.085), (2.60, -0.085), (0.295, 2.805), (2.60, 2.805)):
        probe = db.Region(db.Box(ecrl.um(x) - 1, ecrl.um(y), ecrl.um(x) + 1, ecrl.um(y) + 1))
        assert not li1.interacting(probe).is_empty(), f"no li1 at the rail above ({x}, {y})"


def test_a_join_across_gate_nets_is_refused_on_the_latch():
    cell = cells.cell("el_ad2cmos_1")
    plan = with_pads(ecrl.AD2CMOS_1, "MP2", joins=("MN2", "MN4"))
    plan = dataclasses.replace(plan, pads=tuple(
        ecrl.Pad("MP4", pad.x, pad.level) if pad.device == "MN4" else pad for pad in plan.pads))
    with pytest.raises(ecrl.DrawError, match="MN4 joins the QB contact"):
        ecrl.check_plan(cell, plan)


def test_joined_gates_need_exactly_one_contact():
    cell = cells.cell("el_ad2cmos_1")
    twice = dataclasses.replace(ecrl.AD2CMOS_1,
                                pads=ecrl.AD2CMOS_1.pads + (ecrl.Pad("MP1", 0.34, ecrl.UPPER),))
    with pytest.raises(ecrl.DrawError, match="one per device"):
        ecrl.check_plan(cell, twice)
    none = dataclasses.replace(ecrl.AD2CMOS_1, pads=ecrl.AD2CMOS_1.pads[1:])
    with pytest.raises(ecrl.DrawError, match="one per device"):
        ecrl.check_plan(cell, none)


def test_a_join_to_an_unknown_device_is_refused():
    cell = cells.cell("el_cmos2ad_1")
    plan = with_pads(ecrl.CMOS2AD_1, "MNI", joins=("MPI", "MN2", "MN9"))
    with pytest.raises(ecrl.DrawError, match="one per device"):
        ecrl.check_plan(cell, plan)


def test_drawn_poly_joining_two_gate_nets_is_refused():
    # Carried left from MN2 to MN1's contact, the run joins A to A_N
    cell = cells.cell("el_cmos2ad_1")
    spur = ecrl.run("A", (0.51, ecrl.UNDER), (0.99, ecrl.UNDER))
    plan = dataclasses.replace(ecrl.CMOS2AD_1, poly=ecrl.CMOS2AD_1.poly + spur)
    ecrl.check_plan(cell, plan)
    with pytest.raises(ecrl.DrawError, match="poly joins the gate nets"):
        ecrl.render(cell, plan)


def test_drawn_poly_missing_its_contact_is_refused():
    cell = cells.cell("el_cmos2ad_1")
    short = ecrl.through(("A", 2.205)) + ecrl.run("A", (0.99, ecrl.N_TOP), (0.99, ecrl.UNDER))
    plan = dataclasses.replace(ecrl.CMOS2AD_1, poly=short)
    with pytest.raises(ecrl.DrawError, match="reaches contacts on no net"):
        ecrl.render(cell, plan)


def test_poly_off_the_grid_is_refused():
    with pytest.raises(ecrl.DrawError, match="off the grid"):
        ecrl.run("A", (0.99, ecrl.N_TOP), (2.205, ecrl.UNDER))


def test_internal_net_split_without_its_wire_is_refused():
    cell = cells.cell("el_cmos2ad_1")
    plan = dataclasses.replace(ecrl.CMOS2AD_1, wires=())
    with pytest.raises(ecrl.DrawError, match="A_N lies on 2 separate li1 pieces"):
        ecrl.render(cell, plan)



# ----------------------------------------------------------------------
# Shared gate contacts and poly straps
# ----------------------------------------------------------------------

XOR2 = cells.cell("el_ecrl_xor2_1")


def test_a_join_across_gate_nets_is_refused():
    broken = with_pads(ecrl.XOR2_1, "MN2", joins=("MN8", "MN7"))
    broken = with_pads(broken, "MN3", joins=())
    with pytest.raises(ecrl.DrawError, match="MN7 joins the B contact"):
        ecrl.render(XOR2, broken)


def test_a_gate_left_without_its_strap_is_refused():
    kept = tuple(item for item in ecrl.XOR2_1.poly if item[0] != "A_N")
    broken = dataclasses.replace(ecrl.XOR2_1, poly=kept)
    with pytest.raises(ecrl.DrawError, match="the poly of gate net A_N reaches contacts on no net"):
        ecrl.render(XOR2, broken)


def test_a_poly_bridge_between_gate_nets_is_refused():
    # B's strap ends at 1.34 um and the A_N gate rises from 1.55 um
    bridge = ("B", 1.30, 0.85, 1.60, 1.00)
    broken = dataclasses.replace(ecrl.XOR2_1, poly=ecrl.XOR2_1.poly + (bridge,))
    with pytest.raises(ecrl.DrawError, match="poly joins the gate nets"):
        ecrl.render(XOR2, broken)


def test_a_strap_named_for_another_net_is_refused():
    renamed = tuple(("A",) + item[1:] if item[0] == "A_N" else item for item in ecrl.XOR2_1.poly)
    broken = dataclasses.replace(ecrl.XOR2_1, poly=renamed)
    with pytest.raises(ecrl.DrawError, match="a A strap lies on A_N poly"):
        ecrl.render(XOR2, broken)


def test_a_strap_touching_no_gate_is_refused():
    loose = ("B", 1.60, 2.30, 1.75, 2.45)
    broken = dataclasses.replace(ecrl.XOR2_1, poly=ecrl.XOR2_1.poly + (loose,))
    with pytest.raises(ecrl.DrawError, match="a B strap touches no gate"):
        ecrl.render(XOR2, broken)


def test_the_a_wire_joins_both_a_contacts():
    broken = dataclasses.replace(ecrl.XOR2_1, wires=())
    with pytest.raises(ecrl.DrawError, match="net A lies on 2 separate li1 pieces"):
        ecrl.render(XOR2, broken)
