# ----------------------------------------------------------------------
# test_block.py   Routed block and the eladia block command
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from eladia import block, cells, cli
from eladia.build import ROOT

CASE  = Path(__file__).resolve().parent / "cases" / "compare2.v"
SUITE = "suite_compare2"

GOOD = """
module pipe (a, clk, pc0, pc1, pc2, pc3, q);
  input a; input clk; input pc0; input pc1; input pc2; input pc3;
  output q;
  wire s, s_n, t, t_n, u;
  el_cmos2ad_1 in0 (.A(a), .PC(pc0), .Y(s), .Y_N(s_n));
  el_ecrl_buf_1 b1 (.A(s), .A_N(s_n), .PC(pc1), .Y(t), .Y_N(t_n));
  el_ad2cmos_1 out0 (.A(t), .A_N(t_n), .Y(u));
  sky130_fd_sc_hd__dfxtp_1 r (.CLK(clk), .D(u), .Q(q));
endmodule
"""


# ----------------------------------------------------------------------
# Routed test netlist
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """The test netlist routed once under a name of its own, about 2 minutes."""
    netlist = tmp_path_factory.mktemp("block") / f"{SUITE}.v"
    shutil.copy(CASE, netlist)
    summary = block.main(netlist, log=lambda line: None)
    run = block.RUNS / SUITE
    return summary, block.parse(CASE.read_text()), block.parse((block.results(run) / "6_final.v").read_text())


def test_no_pc_or_dual_rail_net_passes_through_an_added_cell(routed):
    _, given, final = routed
    assert block.routed_faults(given, final) == []


def test_the_routed_block_holds_every_laid_out_cell_and_is_clean(routed):
    summary, _, _ = routed
    assert set(cells.LAID_OUT) <= set(summary.masters)
    assert summary.drc == 0
    assert all(summary.wire[phase] > 0 for phase in block.PHASES)
    assert all(summary.setup[phase] is not None for phase in block.PHASES)


def test_the_test_netlist_holds_every_laid_out_cell():
    masters = {master for master, _ in block.parse(CASE.read_text()).instances.values()}
    assert set(cells.LAID_OUT) <= masters


# ----------------------------------------------------------------------
# Routed netlist against the input, on planted changes
# ----------------------------------------------------------------------

def routed_copy(edit):
    return block.parse(edit(GOOD))


def test_an_unchanged_netlist_has_no_fault():
    assert block.routed_faults(block.parse(GOOD), routed_copy(lambda text: text)) == []


def test_a_buffer_in_a_pc_net_is_found():
    def buffered(text):
        text = text.replace(".PC(pc1)", ".PC(pc1_buffered)")
        return text.replace("endmodule", "  sky130_fd_sc_hd__buf_1 added (.A(pc1), .X(pc1_buffered));\nendmodule")
    faults = block.routed_faults(block.parse(GOOD), routed_copy(buffered))
    assert any("b1/PC" in fault for fault in faults)
    assert any("added" in fault and "pc1" in fault for fault in faults)


def test_a_buffer_in_a_dual_rail_net_is_found():
    def buffered(text):
        text = text.replace(".A_N(s_n)", ".A_N(s_n_buffered)")
        return text.replace("endmodule", "  sky130_fd_sc_hd__buf_1 added (.A(s_n), .X(s_n_buffered));\nendmodule")
    faults = block.routed_faults(block.parse(GOOD), routed_copy(buffered))
    assert any("b1/A_N" in fault for fault in faults)
    assert any("added (sky130_fd_sc_hd__buf_1) was added on s_n" in fault for fault in faults)


def test_a_swapped_master_or_a_lost_instance_is_found():
    swapped = routed_copy(lambda text: text.replace("el_ecrl_buf_1 b1", "el_ecrl_nand2_1 b1"))
    assert any("b1 is el_ecrl_nand2_1" in fault for fault in block.routed_faults(block.parse(GOOD), swapped))
    lost = routed_copy(lambda text: text.replace("  el_ecrl_buf_1 b1", "  // "))
    assert any("b1 is missing" in fault for fault in block.routed_faults(block.parse(GOOD), lost))


def test_taps_fillers_and_an_output_buffer_are_no_fault():
    def padded(text):
        text = text.replace(".Q(q)", ".Q(q_early)")
        return text.replace("endmodule", "  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();\n"
                                         "  sky130_fd_sc_hd__fill_2 FILLER_0 ();\n"
                                         "  sky130_fd_sc_hd__buf_1 added (.A(q_early), .X(q));\nendmodule")
    assert block.routed_faults(block.parse(GOOD), routed_copy(padded)) == []


def test_escaped_names_from_the_router_match_plain_ones():
    text = GOOD.replace(".A(a)", r".A(\a[0] )").replace("input a;", "input [0:0] a;")
    given, final = block.parse(text.replace(r"\a[0] ", "a[0]")), block.parse(text)
    assert block.routed_faults(given, final) == []


# ----------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, fault", [
    (GOOD + GOOD, "2 modules"),
    (GOOD.replace("  el_ecrl_buf_1 b1", "  assign t = s;\n  el_ecrl_buf_1 b1"), "not structural"),
    (GOOD.replace("el_ecrl_buf_1 b1 (", "el_ecrl_buf_1 b1 ((("), "cannot read"),
    ("", "0 modules"),
])
def test_a_garbled_netlist_fails(text, fault):
    with pytest.raises(block.BlockError, match=fault):
        block.parse(text)


# ----------------------------------------------------------------------
# Report lines
# ----------------------------------------------------------------------

REPORT = """eladia_report master el_ecrl_buf_1 1
eladia_report die 64.400 64.600
eladia_report utilisation 3.10
[INFO GRT-0240] Net pc0 detailed route wire length: 120.5um
[INFO GRT-0240] Net pc1 detailed route wire length: 80.0um
[INFO GRT-0240] Net pc2 detailed route wire length: 40.0um
[INFO GRT-0240] Net pc3 detailed route wire length: 20.0um
eladia_report slack pc0 12.4 12.5
eladia_report slack pc1 24.7 26.6
eladia_report slack pc2 24.8 26.9
eladia_report slack pc3 24.8 26.7
eladia_report slack clk 79.7 none
eladia_report unconstrained_begin
Warning: There is 1 unconstrained endpoint.
  out_reg/D
eladia_report unconstrained_end
"""


def test_a_full_report_reads():
    summary = block.read_report(REPORT, 0)
    assert summary.setup["pc0"] == 12.4 and summary.hold["clk"] is None
    assert summary.unconstrained == 1 and summary.wire["pc3"] == 20.0


def test_a_report_with_no_unconstrained_warning_counts_zero():
    text = REPORT.replace("Warning: There is 1 unconstrained endpoint.\n  out_reg/D\n", "")
    assert block.read_report(text, 0).unconstrained == 0


@pytest.mark.parametrize("edit, fault", [
    (lambda text: text.replace("eladia_report slack pc2 24.8 26.9\n", ""), "slack pc2"),
    (lambda text: text.replace("[INFO GRT-0240] Net pc1 detailed route wire length: 80.0um\n", ""), "wire pc1"),
    (lambda text: text.replace("eladia_report unconstrained_end\n", ""), "end of the unconstrained"),
    (lambda text: text.replace("eladia_report unconstrained_begin\n", "").replace(
        "eladia_report unconstrained_end\n", ""), "no unconstrained"),
    (lambda text: text.replace("12.4 12.5", "12.4x 12.5"), "cannot read"),
    (lambda text: text.replace("  out_reg/D", "Error: no timing"), "cannot read"),
    (lambda text: "", "no master"),
])
def test_a_missing_or_garbled_report_fails(edit, fault):
    with pytest.raises(block.BlockError, match=fault):
        block.read_report(edit(REPORT), 0)


def test_the_router_count_is_its_last_and_a_missing_count_fails(tmp_path):
    logs = tmp_path / "run" / "logs" / "sky130hd" / "run" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text("Number of violations = 7.\nNumber of violations = 0.\n")
    assert block.drc_count(tmp_path / "run") == 0
    (logs / "5_2_route.log").write_text("Number of violations = 0.\nNumber of violations = 3.\n")
    assert block.drc_count(tmp_path / "run") == 3
    (logs / "5_2_route.log").write_text("[INFO DRT-0181] Start track assignment.\n")
    with pytest.raises(block.BlockError, match="no violation count"):
        block.drc_count(tmp_path / "run")


# ----------------------------------------------------------------------
# Command on bad input
# ----------------------------------------------------------------------

def test_a_missing_netlist_stops_the_command(tmp_path, capsys):
    assert cli.main(["block", "--netlist", str(tmp_path / "none.v")]) == 2
    assert "none.v is missing" in capsys.readouterr().err


def test_a_bad_netlist_stops_before_the_flow(tmp_path, capsys):
    netlist = tmp_path / "suite_refused.v"
    netlist.write_text(CASE.read_text().replace(".PC(pc2)", ".PC(clk)"))
    shutil.rmtree(block.RUNS / "suite_refused", ignore_errors=True)
    assert cli.main(["block", "--netlist", str(netlist)]) == 2
    assert "PC is tied to net clk, not to a port pc0 to pc3" in capsys.readouterr().err
    assert not (block.RUNS / "suite_refused").exists()


def test_a_netlist_named_as_the_adder_is_refused(tmp_path, capsys):
    netlist = tmp_path / "adder.v"
    netlist.write_text(CASE.read_text())
    assert cli.main(["block", "--netlist", str(netlist)]) == 2
    assert "write over the adder" in capsys.readouterr().err
