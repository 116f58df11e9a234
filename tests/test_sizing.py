# ----------------------------------------------------------------------
# test_sizing.py   Resized netlists and the choice of final sizes
# ----------------------------------------------------------------------

import pytest

from eladia import cells, sizing
from eladia.build import ROOT

EXTRACTED = ROOT / "build" / "extracted"
SWING     = 0.90
MARGIN    = 0.80


def row(pullup, evaluation, swing, margin, energy):
    return {"widths": {"pullup": pullup, "evaluation": evaluation},
            "swing_floor": swing, "margin_floor": margin, "energy": energy}


# ----------------------------------------------------------------------
# Roles and resizing
# ----------------------------------------------------------------------

NAND2 = """\
.subckt el_ecrl_nand2_1 A A_N B B_N PC Y Y_N VGND VNB VPB VPWR
X0 n1 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.04 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VGND B_N Y_N VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X5 VGND B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.08925 pd=0.845 as=0.1302 ps=1.04 w=0.42 l=0.15
Cw0 Y VGND 1e-16
.ends
"""

CONVERTER = """\
.subckt el_cmos2ad_1 A PC Y Y_N VGND VNB VPB VPWR
X0 VGND a_n Y VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 Y Y_N PC VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X2 VPWR A a_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 VGND A a_n VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
.ends
"""


def test_roles_follow_the_channels_to_the_outputs():
    assigned = sizing.roles(NAND2, cells.cell("el_ecrl_nand2_1"))
    assert assigned == {"X0": "evaluation", "X1": "evaluation", "X2": "pullup", "X5": "evaluation"}
    assigned = sizing.roles(CONVERTER, cells.cell("el_cmos2ad_1"))
    assert assigned == {"X0": "evaluation", "X1": "pullup", "X2": "other", "X5": "other"}


def test_resize_scales_areas_and_grows_perimeters():
    text = sizing.resize(NAND2, cells.cell("el_ecrl_nand2_1"), {"evaluation": 0.84})
    line = next(line for line in text.splitlines() if line.startswith("X5"))
    assert "w=0.84" in line and "ad=0.1785" in line and "pd=1.685" in line and "ps=1.88" in line
    assert next(line for line in text.splitlines() if line.startswith("X2")) in NAND2
    assert "Cw0 Y VGND 1e-16" in text


@pytest.mark.parametrize("widths, message", [({"pullup": 0.41}, "below the 0.42 um minimum"),
                                             ({"tail": 0.84}, "no device role tail"),
                                             ({"pullup": float("nan")}, "below")])
def test_a_bad_width_stops(widths, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.resize(NAND2, cells.cell("el_ecrl_nand2_1"), widths)


def test_a_netlist_without_the_cell_stops():
    with pytest.raises(sizing.SizingError, match="no transistor of el_ecrl_buf_1"):
        sizing.resize(NAND2, cells.cell("el_ecrl_buf_1"), {"pullup": 0.84})


def test_a_cell_without_the_role_stops():
    with pytest.raises(sizing.SizingError, match="has no pullup transistor"):
        sizing.resize(NAND2.replace("PC VPB sky130_fd_pr__pfet", "VPWR VPB sky130_fd_pr__pfet"),
                      cells.cell("el_ecrl_nand2_1"), {"pullup": 0.84})


def test_the_extracted_buffer_has_two_evaluation_nfets_and_six_pullup_fingers():
    text = (EXTRACTED / "el_ecrl_buf_1.spice").read_text()
    assigned = sorted(sizing.roles(text, cells.cell("el_ecrl_buf_1")).values())
    assert assigned == ["evaluation"] * 2 + ["pullup"] * 6


# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

def test_a_floor_just_below_either_limit_fails():
    assert sizing.passes(row(0.42, 0.42, SWING, MARGIN, 1), SWING, MARGIN)
    assert not sizing.passes(row(0.42, 0.42, SWING - 1e-4, MARGIN, 1), SWING, MARGIN)
    assert not sizing.passes(row(0.42, 0.42, SWING, MARGIN - 1e-4, 1), SWING, MARGIN)


def test_the_smallest_passing_point_wins_over_a_cheaper_wider_one():
    rows = [row(0.42, 0.42, 0.89, 0.99, 10), row(0.84, 0.42, 0.91, 0.99, 12),
            row(0.84, 0.84, 0.92, 0.99, 11)]
    assert sizing.choose(rows, SWING, MARGIN)["widths"] == {"pullup": 0.84, "evaluation": 0.42}
    assert sizing.choose(rows[::-1], SWING, MARGIN)["widths"] == {"pullup": 0.84, "evaluation": 0.42}


@pytest.mark.parametrize("order", [1, -1])
def test_of_two_unordered_points_the_lower_energy_wins(order):
    rows = [row(0.84, 0.42, 0.91, 0.99, 12), row(0.42, 0.84, 0.91, 0.99, 11)][::order]
    assert sizing.choose(rows, SWING, MARGIN)["widths"] == {"pullup": 0.42, "evaluation": 0.84}


def test_a_point_without_a_spread_fails():
    assert not sizing.passes(row(0.42, 0.42, None, 0.99, 10), SWING, MARGIN)
    assert not sizing.passes(row(0.42, 0.42, 0.95, None, 10), SWING, MARGIN)


def test_a_cell_without_a_swing_row_passes_on_its_rate():
    latch = {"widths": {"pullup": 0.42, "evaluation": 0.42}, "spread": False, "rate": 0.995,
             "swing_floor": None, "margin_floor": None, "energy": 1}
    assert sizing.passes(latch, None, None)
    assert not sizing.passes(latch | {"rate": 0.99}, None, None)
    assert not sizing.passes(latch | {"rate": None}, None, None)


def test_the_sense_latch_is_sized_by_the_devices_its_inputs_drive():
    text = (EXTRACTED / "el_ad2cmos_1.spice").read_text()
    assigned = sizing.roles(text, cells.cell("el_ad2cmos_1"))
    assert sorted(assigned.values()).count("pullup") == 2
    assert sorted(assigned.values()).count("evaluation") == 2


def test_no_passing_point_chooses_none():
    assert sizing.choose([row(0.42, 0.42, 0.89, 0.99, 10)], SWING, MARGIN) is None
