# ----------------------------------------------------------------------
# test_cells.py   Cell table and CDL writer
# ----------------------------------------------------------------------

import itertools

import pytest

from eladia import cells, netlist

PLAN_CELLS = {
    "el_ecrl_buf_1":   "A A_N PC Y Y_N",
    "el_ecrl_nand2_1": "A A_N B B_N PC Y Y_N",
    "el_ecrl_xor2_1":  "A A_N B B_N PC Y Y_N",
    "el_cmos2ad_1":    "A PC Y Y_N",
    "el_ad2cmos_1":    "A A_N Y",
    "el_ecrl_nor2_1":  "A A_N B B_N PC Y Y_N",
    "el_ecrl_maj3_1":  "A A_N B B_N C C_N PC Y Y_N",
    "el_ecrl_buf_2":   "A A_N PC Y Y_N",
    "el_pfal_inv_1":   "A A_N PC Y Y_N",
    "el_pfal_and2_1":  "A A_N B B_N PC Y Y_N",
}

FUNCTIONS = {
    "el_ecrl_buf_1":   lambda a, b, c: a,
    "el_ecrl_buf_2":   lambda a, b, c: a,
    "el_ecrl_nand2_1": lambda a, b, c: not (a and b),
    "el_ecrl_xor2_1":  lambda a, b, c: a != b,
    "el_ecrl_nor2_1":  lambda a, b, c: not (a or b),
    "el_ecrl_maj3_1":  lambda a, b, c: (a + b + c) >= 2,
    "el_pfal_inv_1":   lambda a, b, c: not a,
    "el_pfal_and2_1":  lambda a, b, c: a and b,
    "el_cmos2ad_1":    lambda a, b, c: a,
}


def test_table_holds_the_plan_cells_and_ports():
    assert {cell.name: " ".join(cell.ports) for cell in cells.CELLS} == PLAN_CELLS
    for cell in cells.CELLS:
        assert cell.all_ports[-4:] == ("VGND", "VNB", "VPB", "VPWR")


def test_only_the_converter_has_a_static_input():
    assert {cell.name: cell.statics for cell in cells.CELLS if cell.statics} == {"el_cmos2ad_1": ("A",)}


def test_devices_are_the_two_kit_devices_in_whole_fingers():
    for cell in cells.CELLS:
        for device in cell.devices:
            assert device.model in ("nfet_01v8", "pfet_01v8_hvt")
            assert device.length == 0.15
            assert device.width in (0.42, 0.84, 1.26)


def test_sized_cells_carry_the_widths_of_the_sizing_study():
    widths = {cell.name: {device.name: device.width for device in cell.devices} for cell in cells.CELLS}
    assert widths["el_ecrl_buf_1"] == {"MP1": 1.26, "MP2": 1.26, "MN1": 0.42, "MN2": 0.42}
    assert widths["el_ecrl_nand2_1"] == {"MP1": 0.42, "MP2": 0.42, "MN1": 0.84, "MN2": 0.84,
                                         "MN3": 0.84, "MN4": 0.84}


def conducts(devices, start, end, levels):
    """True when an on path of devices joins two nets."""
    reached = {start}
    changed = True
    while changed:
        changed = False
        for device in devices:
            gate = levels.get(device.gate)
            on = gate if device.model == "nfet_01v8" else not gate
            if not on:
                continue
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here in reached and there not in reached:
                    reached.add(there)
                    changed = True
    return end in reached


@pytest.mark.parametrize("name", sorted(FUNCTIONS))
def test_trees_compute_the_function(name):
    cell = cells.cell(name)
    inputs = [p for p in ("A", "B", "C") if p in cell.ports]
    for values in itertools.product((False, True), repeat=len(inputs)):
        levels = {}
        for port, level in zip(inputs, values):
            levels[port] = level
            levels[port + "_N"] = not level
        wanted = FUNCTIONS[name](*(list(values) + [False] * (3 - len(values))))
        if cell.family == "PFAL":
            trees = [d for d in cell.devices if d.gate not in ("Y", "Y_N")]
            assert conducts(trees, "PC", "Y", levels) == wanted
            assert conducts(trees, "PC", "Y_N", levels) == (not wanted)
        else:
            trees = [d for d in cell.devices
                     if d.model == "nfet_01v8" and d.gate not in ("Y", "Y_N") and d.drain != "A_N"]
            assert conducts(trees, "Y", "VGND", levels) == (not wanted)
            assert conducts(trees, "Y_N", "VGND", levels) == wanted


def test_cdl_reads_back():
    for cell in cells.CELLS:
        ports, devices = netlist.check(cell, netlist.cdl(cell))
        assert tuple(ports) == cell.all_ports
        assert len(devices) == len(cell.devices)


def test_placer_netlist_has_only_two_supplies():
    cell = cells.cell("el_ecrl_buf_1")
    text = netlist.placer_netlist(cell)
    assert "VPB" not in text and "VNB" not in text
    assert ".SUBCKT el_ecrl_buf_1 A A_N PC Y Y_N VGND VPWR" in text


def test_unknown_cell_fails():
    with pytest.raises(cells.UnknownCell):
        cells.cell("el_ecrl_nand9_1")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("w=0.42", "w=0.4x", 1),
    lambda text: text.replace(".ENDS el_ecrl_buf_1", ""),
    lambda text: text.replace("MN1 Y A_N VGND VNB", "MN1 Y A_N VGND"),
    lambda text: text.replace(" Y_N VGND VNB VPB VPWR", " VGND VNB VPB VPWR"),
    lambda text: text.replace("el_ecrl_buf_1", "el_ecrl_buf_9"),
    lambda text: "",
])
def test_garbled_cdl_fails(damage):
    cell = cells.cell("el_ecrl_buf_1")
    with pytest.raises(netlist.NetlistError):
        netlist.check(cell, damage(netlist.cdl(cell)))
