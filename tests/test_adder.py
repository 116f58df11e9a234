# ----------------------------------------------------------------------
# test_adder.py   Adder block generator, netlist checks and function
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from eladia import adder, cells
from eladia.build import ROOT

CASES   = Path(__file__).parent / "cases"
BENCH   = CASES / "adder_bench.v"
VECTORS = CASES / "adder_vectors.txt"
ROUTED  = ROOT / "build" / "block" / "adder" / "results" / "sky130hd" / "adder" / "base" / "6_final.v"

VECTOR = re.compile(r"^([01]{4})_([01]{4})_([01])\s+//\s*(\d+)\s*\+\s*(\d+)\s*\+\s*(\d)\s*=\s*(\d+), chain (\d)$")


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH"
    return found


def kit_models():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        assert path.is_file(), f"{path} is missing"
    return files


def cell_models():
    files = [ROOT / "cells" / name / f"{name}.v" for name in cells.LAID_OUT]
    for path in files:
        assert path.is_file(), f"{path} is missing"
    return files


# ----------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------

def chain_length(a, b, cin):
    """Longest run of bits with a carry out."""
    carry, run, longest = cin, 0, 0
    for bit in range(adder.BITS):
        x, y = (a >> bit) & 1, (b >> bit) & 1
        carry = (x & y) | ((x ^ y) & carry)
        run = run + 1 if carry else 0
        longest = max(longest, run)
    return longest


def read_vectors(text):
    """(a, b, cin) of each line, whose comment must state its sum and chain."""
    vectors = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        found = VECTOR.match(line)
        assert found, f"unparsed vector line: {line}"
        a, b, cin = int(found[1], 2), int(found[2], 2), int(found[3], 2)
        stated = tuple(int(found[at]) for at in range(4, 9))
        assert stated == (a, b, cin, a + b + cin, chain_length(a, b, cin)), f"the comment disagrees: {line}"
        vectors.append((a, b, cin))
    assert vectors, "the vector list is empty"
    return vectors


def test_vectors_cover_every_chain_length_with_cin_in_both_states():
    covered = {(chain_length(*vector), vector[2]) for vector in read_vectors(VECTORS.read_text())}
    assert covered >= {(length, cin) for length in range(adder.BITS + 1) for cin in (0, 1)}


def test_vectors_drive_every_output_up_and_down():
    results = [a + b + cin for a, b, cin in read_vectors(VECTORS.read_text())]
    for bit in range(adder.BITS + 1):
        levels = [(result >> bit) & 1 for result in results]
        moves = {(before, after) for before, after in zip(levels, levels[1:]) if before != after}
        assert moves == {(0, 1), (1, 0)}, f"output bit {bit} moves {sorted(moves)}"


def test_chain_length_counts_the_run_in_both_orders():
    assert chain_length(0b0111, 0b0001, 0) == 3
    assert chain_length(0b1000, 0b1000, 0) == 1
    assert chain_length(0b1011, 0b0001, 0) == 2
    assert chain_length(0b1101, 0b0101, 0) == 2


@pytest.mark.parametrize("line", ["0000_0000_2  //  0 +  0 + 2 =  2, chain 0",
                                  "0001_0001_0  //  1 +  1 + 0 =  2, chain 0",
                                  "0001_0001_0"])
def test_a_garbled_or_wrong_vector_line_fails(line):
    with pytest.raises(AssertionError):
        read_vectors(line)


def test_an_empty_vector_list_fails():
    with pytest.raises(AssertionError, match="empty"):
        read_vectors("// no vectors\n")


# ----------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------

def simulate(tmp_path, netlist, vectors=VECTORS, depth=None):
    """Run the bench on a netlist; returns its output, vector count, errors and moves."""
    netlist = Path(netlist)
    assert netlist.is_file(), f"{netlist} is missing"
    adder.check(netlist.read_text())
    depth = adder.depth() if depth is None else depth

    image = tmp_path / "adder_bench.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-s", "adder_bench",
                            f"-Padder_bench.DEPTH={depth}", "-o", str(image),
                            *map(str, kit_models() + cell_models()), str(netlist), str(BENCH)],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr[-4000:]
    run = subprocess.run([tool("vvp"), "-n", str(image), f"+vectors={vectors}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    done = re.search(r"^DONE (\d+) vectors, (\d+) errors, (\d+) moves$", run.stdout, re.M)
    assert done, run.stdout
    return run.stdout, int(done[1]), int(done[2]), int(done[3])


def generated(tmp_path):
    return adder.write(tmp_path / "eladia_adder4.v")


NETLISTS = [
    pytest.param(None, id="generated"),
    # make library routes the adder, so a missing routed netlist fails
    pytest.param(ROUTED, id="routed"),
]


@pytest.mark.parametrize("netlist", NETLISTS)
def test_adder_matches_the_reference_after_the_pipeline_latency(tmp_path, netlist):
    output, count, errors, moves = simulate(tmp_path, netlist or generated(tmp_path))
    assert count == len(read_vectors(VECTORS.read_text()))
    assert (errors, moves) == (0, 0), output


def test_a_sum_with_swapped_rails_fails_the_bench(tmp_path):
    path = generated(tmp_path)
    text = path.read_text()
    bad = re.sub(r"(xor_sum_2 \(.*)\.Y\(sum_2_true\), \.Y_N\(sum_2_false\)",
                 r"\1.Y(sum_2_false), .Y_N(sum_2_true)", text)
    assert bad != text
    path.write_text(bad)
    output, count, errors, moves = simulate(tmp_path, path)
    assert errors > 0, output


# The latch holds each result for a whole period, so the bench is blind
# to a depth one stage off and is tried a period either side.
@pytest.mark.parametrize("depth", [adder.depth() - 4, adder.depth() + 4])
def test_a_latency_a_period_off_fails_the_bench(tmp_path, depth):
    output, count, errors, moves = simulate(tmp_path, generated(tmp_path), depth=depth)
    assert errors > 0, output


def test_an_empty_vector_file_fails_the_bench(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("// none\n")
    with pytest.raises(AssertionError, match="NO VECTORS"):
        simulate(tmp_path, generated(tmp_path), vectors=empty)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        simulate(tmp_path, tmp_path / "final.v")


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

def test_every_laid_out_cell_has_an_instance():
    counts = adder.cell_counts(adder.netlist())
    assert set(cells.LAID_OUT) <= set(counts)


def test_a_listed_cell_without_an_instance_fails():
    with pytest.raises(adder.AdderError, match="el_ecrl_maj3_1 has no instance"):
        adder.netlist(listed=cells.LAID_OUT + ("el_ecrl_maj3_1",))


def test_cell_counts_of_the_adder():
    assert adder.cell_counts(adder.netlist()) == {
        "el_ad2cmos_1":             5,
        "el_cmos2ad_1":             9,
        "el_ecrl_buf_1":           45,
        "el_ecrl_nand2_1":         12,
        "el_ecrl_xor2_1":           8,
        "sky130_fd_sc_hd__dfxtp_1": 5,
    }


def test_every_gate_runs_on_the_phase_of_its_stage():
    table = adder.phases(adder.netlist())
    for gate in adder.GATES:
        name = f"{adder.ROLE[gate.cell]}_{gate.signal}"
        assert table[name] == (gate.cell, f"pc{gate.stage % 4}")
    assert table["delay_sum_0_stage_9"] == ("el_ecrl_buf_1", "pc1")
    assert table["register_carry_4"] == ("sky130_fd_sc_hd__dfxtp_1", None)


@pytest.mark.parametrize("gates, message", [
    ((adder.Gate("x", adder.CONVERTER, ("cin",), 0), adder.Gate("y", adder.BUFFER, ("x",), 0)),
     "y at stage 0 takes x made at stage 0"),
    ((adder.Gate("x", adder.CONVERTER, ("cin",), 0), adder.Gate("y", adder.BUFFER, ("z",), 1)),
     "y takes z, which no gate makes"),
    ((adder.Gate("x", adder.CONVERTER, ("cin",), 0), adder.Gate("x", adder.BUFFER, ("x",), 1)),
     "signal x is made twice"),
])
def test_a_broken_description_fails(gates, message):
    with pytest.raises(adder.AdderError, match=message):
        adder.instances(gates, (adder.Output("cout", gates[-1].signal),))


def test_the_command_writes_the_checked_netlist(tmp_path):
    out = tmp_path / "block" / "adder.v"
    run = subprocess.run([sys.executable, "-m", "eladia.adder", "--out", str(out)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == adder.netlist()


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def rewire(text, instance, pin, net):
    """A copy of the netlist with one pin of one instance on another net."""
    line = re.compile(rf"^(\s*\S+ {instance} \(.*\.{pin}\()([^)]*)(\).*)$", re.M)
    patched, count = line.subn(rf"\g<1>{net}\g<3>", text)
    assert count == 1, f"{instance} {pin} not found"
    return patched


def fails(text, message):
    with pytest.raises(adder.NetlistCheckError) as raised:
        adder.check(text)
    assert message in str(raised.value), str(raised.value)


def test_the_generated_netlist_passes_the_check():
    table = adder.check(adder.netlist())
    assert len(table) == sum(adder.cell_counts(adder.netlist()).values())


def test_an_unknown_cell_fails():
    text = adder.netlist().replace("el_ecrl_buf_1 delay_sum_0_stage_9 ", "nokit_cell delay_sum_0_stage_9 ")
    fails(text, "delay_sum_0_stage_9: unknown cell nokit_cell")


def test_a_cell_without_layout_fails():
    text = adder.netlist().replace("el_ecrl_buf_1 delay_sum_0_stage_9 ", "el_ecrl_buf_2 delay_sum_0_stage_9 ")
    fails(text, "delay_sum_0_stage_9: el_ecrl_buf_2 has no layout")


def test_pc_tied_to_a_plain_net_fails():
    fails(rewire(adder.netlist(), "xor_sum_1", "PC", "pc0_local"),
          "xor_sum_1: PC is tied to net pc0_local, not to a port pc0 to pc3")


def test_a_pair_split_over_two_phases_fails():
    fails(rewire(adder.netlist(), "xor_sum_1", "A_N", "propagate_1_stage_2_false"),
          "xor_sum_1: pair A/A_N is split between delay_propagate_1_stage_3 on pc3 "
          "and delay_propagate_1_stage_2 on pc2")


@pytest.mark.parametrize("source, driver, phase", [
    ("propagate_1_stage_2", "delay_propagate_1_stage_2", "pc2"),
    ("propagate_1",         "xor_propagate_1",           "pc1"),
])
def test_a_pair_from_another_phase_fails(source, driver, phase):
    text = rewire(adder.netlist(), "xor_sum_1", "A", f"{source}_true")
    text = rewire(text, "xor_sum_1", "A_N", f"{source}_false")
    fails(text, f"xor_sum_1 on pc0 takes pair A/A_N from {driver} on {phase}, not from the previous phase pc3")


def test_a_pair_on_one_rail_fails():
    fails(rewire(adder.netlist(), "xor_sum_1", "A_N", "propagate_1_stage_3_true"),
          "xor_sum_1: pair A/A_N takes Y of delay_propagate_1_stage_3 on both rails")


def test_a_pair_with_swapped_rails_passes():
    text = rewire(adder.netlist(), "xor_sum_1", "A", "propagate_1_stage_3_false")
    adder.check(rewire(text, "xor_sum_1", "A_N", "propagate_1_stage_3_true"))


def test_a_pair_from_a_static_net_fails():
    fails(rewire(adder.netlist(), "output_sum_0", "A_N", "cin"),
          "output_sum_0: A_N is on net cin, which no Y or Y_N drives")


def test_a_pc_port_on_a_kit_pin_fails():
    fails(rewire(adder.netlist(), "register_sum_0", "CLK", "pc2"),
          "register_sum_0: port pc2 reaches pin CLK of sky130_fd_sc_hd__dfxtp_1")


def test_a_dual_rail_net_on_a_kit_pin_fails():
    fails(rewire(adder.netlist(), "register_sum_0", "D", "sum_0_stage_9_true"),
          "register_sum_0: dual-rail net sum_0_stage_9_true reaches pin D")


def test_a_net_with_two_drivers_fails():
    fails(rewire(adder.netlist(), "xor_sum_1", "Y", "sum_0_true"),
          "net sum_0_true is driven by xor_sum_0 Y and xor_sum_1 Y")


def test_an_open_pin_fails():
    fails(rewire(adder.netlist(), "nand_carry_2", "B_N", ""),
          "nand_carry_2: pin B_N of el_ecrl_nand2_1 is not connected")


def test_a_missing_pc_port_fails():
    text = adder.netlist().replace("    input        pc3,\n", "")
    fails(text, "the module has no input port pc3")


@pytest.mark.parametrize("text, message", [
    ("", "0 complete modules"),
    ("module eladia_adder4 (input pc0);\n", "0 complete modules"),
    (adder.netlist().replace(".PC(pc1)", ".PC(pc1", 1), "unparsed connection"),
    (adder.netlist().replace("    wire sum_0_static;", "    always sum_0_static;"), "unparsed statement"),
    (adder.netlist() + adder.netlist(), "2 complete modules"),
])
def test_a_garbled_netlist_fails(text, message):
    fails(text, message)


ROUTED_STYLE = r"""
module top (a, clk, pc0, pc1, pc2, pc3, \y[0] );
  input a;
  input clk;
  input pc0;
  input pc1;
  input pc2;
  input pc3;
  output \y[0] ;
  wire \first/true ;
  wire net5;
  wire net6;
  wire pc_alias;

  assign pc_alias = pc1;
  (* keep *)
  el_cmos2ad_1 first (.A(a), .PC(pc0), .Y(\first/true ), .Y_N(net5));
  el_ecrl_buf_1 second (.A(net5), .A_N(\first/true ), .PC(pc_alias), .Y(net6), .Y_N(net7));
  el_ad2cmos_1 third (.A(net6), .A_N(net7), .Y(\y[0] ));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
endmodule
"""


def test_a_netlist_in_the_routed_style_passes():
    table = adder.check(ROUTED_STYLE)
    assert table["second"] == ("el_ecrl_buf_1", "pc1")
    assert table["TAP_1"] == ("sky130_fd_sc_hd__tapvpwrvgnd_1", None)


def test_a_pc_port_on_a_static_input_fails():
    fails(ROUTED_STYLE.replace(".A(a)", ".A(pc3)"), "first: port pc3 reaches pin A of el_cmos2ad_1")
