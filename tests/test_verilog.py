# ----------------------------------------------------------------------
# test_verilog.py   Verilog models and the four-phase buffer chain
# ----------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from eladia import cells, liberty, verilog

CASES = Path(__file__).parent / "cases"

PERIOD = 100
QUARTER = PERIOD // 4
START = 50

# Valid tokens, and bubbles in which the driver gives null, x or z for a whole cycle
TOKENS = [1, 0, 0, 1, "null", 1, 1, "x", 0, 0, "z", 1, 0, 1]
PAIRS = {1: "2'b10", 0: "2'b01", "null": "2'b00", "x": "2'bxx", "z": "2'bzz"}

TRANSPARENT = """\
`timescale 1ns/1ps
module el_ecrl_buf_1 (A, A_N, PC, Y, Y_N);
    input  A, A_N, PC;
    output Y, Y_N;
    reg state;

    // deliberate test bug: open to any input while PC is high
    always @(A or A_N or PC)
        if (PC === 1'b1)
            state <= (A === 1'b1 && A_N === 1'b0) ? 1'b1 : (A === 1'b0 && A_N === 1'b1) ? 1'b0 : 1'bx;

    assign Y   = PC & state;
    assign Y_N = PC & ~state;
endmodule
"""


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH"
    return found


def typical_library(tmp_path):
    figures = json.loads((CASES / "model_figures.json").read_text())
    return liberty.write_library(tmp_path / "eladia__tt_025C_1v80.lib", figures)


def compile_and_run(tmp_path, files, top):
    image = tmp_path / f"{top}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-s", top, "-o", str(image), *map(str, files)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


# ----------------------------------------------------------------------
# Four-phase chain
# ----------------------------------------------------------------------

def expected_values(tokens):
    """What every stage holds in each cycle: the last valid token."""
    values, last = [], None
    for token in tokens:
        last = token if token in (0, 1) else last
        values.append(last)
    return values


def chain_bench(tokens):
    values = expected_values(tokens)
    driver = ["        {a, a_n} = 2'b00;", f"        #{START - QUARTER};"]
    for token in tokens:
        driver.append(f"        {{a, a_n}} = {PAIRS[token]}; #{2 * QUARTER}; {{a, a_n}} = 2'b00; #{2 * QUARTER};")

    # Each stage is looked at 20 ns into its hold and 20 ns into its wait
    looks = []
    for cycle, value in enumerate(values):
        for stage in range(4):
            rise = START + cycle * PERIOD + stage * QUARTER
            looks.append((rise + 20, stage, cycle, value, 1 - value))
            looks.append((rise + 2 * QUARTER + 20, stage, cycle, 0, 0))
    looks.sort()
    checker, now = [], 0
    for time, stage, cycle, want, want_n in looks:
        checker.append(f"        #{time - now} look({stage}, {cycle}, 1'b{want}, 1'b{want_n});")
        now = time

    return "\n".join([
        "`timescale 1ns/1ps",
        "module chain_bench;",
        "    reg  [3:0] pc;",
        "    reg        a, a_n;",
        "    wire [4:0] y, y_n;",
        "    integer    looks = 0, errors = 0;",
        "",
        "    assign y[0]   = a;",
        "    assign y_n[0] = a_n;",
        "",
        "    genvar k;",
        "    generate for (k = 0; k < 4; k = k + 1) begin : stage",
        "        el_ecrl_buf_1 dut (.A(y[k]), .A_N(y_n[k]), .PC(pc[k]), .Y(y[k + 1]), .Y_N(y_n[k + 1]));",
        "",
        "        initial begin",
        "            pc[k] = 1'b0;",
        f"            #({START} + k * {QUARTER});",
        f"            forever begin pc[k] = 1'b1; #{2 * QUARTER}; pc[k] = 1'b0; #{2 * QUARTER}; end",
        "        end",
        "",
        "        always @(dut.state)",
        "            if (dut.state !== 1'b0 && dut.state !== 1'b1) begin",
        "                $display(\"STORED %b in stage %0d at %0d ns\", dut.state, k, $time);",
        "                errors = errors + 1;",
        "            end",
        "    end endgenerate",
        "",
        "    task look(input integer stage, input integer cycle, input want, input want_n);",
        "        begin",
        "            looks = looks + 1;",
        "            if (stage == 3 && want !== want_n)",
        "                $display(\"OUT %0d %0d %b\", cycle, $time, y[4]);",
        "            if (y[stage + 1] !== want || y_n[stage + 1] !== want_n) begin",
        "                $display(\"MISMATCH stage %0d cycle %0d at %0d ns: Y %b Y_N %b, wanted %b %b\",",
        "                         stage, cycle, $time, y[stage + 1], y_n[stage + 1], want, want_n);",
        "                errors = errors + 1;",
        "            end",
        "        end",
        "    endtask",
        "",
        "    initial begin",
        *driver,
        "    end",
        "",
        "    initial begin",
        *checker,
        "        $display(\"DONE %0d looks, %0d errors\", looks, errors);",
        "        $finish;",
        "    end",
        "endmodule",
        ""])


def run_chain(tmp_path, model, tokens=TOKENS):
    bench = tmp_path / "chain_bench.v"
    bench.write_text(chain_bench(tokens))
    output = compile_and_run(tmp_path, [model, bench], "chain_bench")
    done = re.search(r"^DONE (\d+) looks, (\d+) errors$", output, re.M)
    assert done, output
    assert int(done[1]) == 8 * len(tokens)
    return output, int(done[2])


def test_chain_of_four_buffers_passes_each_value_on(tmp_path):
    model, = verilog.write_models(typical_library(tmp_path), tmp_path / "views", ["el_ecrl_buf_1"])
    output, errors = run_chain(tmp_path, model)
    assert errors == 0, output
    assert "STORED" not in output and "MISMATCH" not in output

    # The last stage shows each token four phases after the driver gave it
    seen = [(int(cycle), int(time), value) for cycle, time, value in re.findall(r"^OUT (\d+) (\d+) (\w)$", output, re.M)]
    assert [value for _, _, value in seen] == [str(value) for value in expected_values(TOKENS)]
    for cycle, time, _ in seen:
        given = START + cycle * PERIOD - QUARTER
        assert time - given == 4 * QUARTER + 20


def test_chain_fails_when_a_stage_stores_x(tmp_path):
    model = tmp_path / "el_ecrl_buf_1.v"
    model.write_text(TRANSPARENT)
    output, errors = run_chain(tmp_path, model)
    assert errors > 0
    assert re.search(r"^STORED x in stage 0 at \d+ ns$", output, re.M), output


def test_chain_fails_when_a_value_is_lost(tmp_path):
    model, = verilog.write_models(typical_library(tmp_path), tmp_path / "views", ["el_ecrl_buf_1"])
    broken = tmp_path / "el_ecrl_buf_1.v"
    text = model.read_text().replace("state <= A;", "state <= 1'b0;")
    assert text != model.read_text()
    broken.write_text(text)
    output, errors = run_chain(tmp_path, broken)
    assert errors > 0 and "MISMATCH stage 0 cycle 0" in output


# ----------------------------------------------------------------------
# Models and their specify blocks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", [cell.name for cell in cells.CELLS])
def test_every_cell_model_compiles(tmp_path, name):
    path = tmp_path / f"{name}.v"
    path.write_text(verilog.model(name))
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "model.vvp"), str(path)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr


def test_nand2_takes_the_function_of_a_valid_pair(tmp_path):
    model, = verilog.write_models(typical_library(tmp_path), tmp_path / "views", ["el_ecrl_nand2_1"])
    steps = []
    for a in (0, 1):
        for b in (0, 1):
            steps += [f"{{A, A_N, B, B_N}} = 4'b{a}{1 - a}{b}{1 - b}; #10 PC = 1; #10",
                      f"$display(\"RESULT {a}{b} %b%b\", Y, Y_N);",
                      "{A, A_N, B, B_N} = 4'b0000; #10",
                      f"$display(\"NULL {a}{b} %b%b\", Y, Y_N);",
                      "PC = 0; #10"]
    bench = tmp_path / "nand2_bench.v"
    bench.write_text("\n".join(["`timescale 1ns/1ps", "module nand2_bench;", "reg A, A_N, B, B_N, PC = 0;",
                                "wire Y, Y_N;", "el_ecrl_nand2_1 dut (A, A_N, B, B_N, PC, Y, Y_N);",
                                "initial begin", *steps, "$finish; end", "endmodule", ""]))
    output = compile_and_run(tmp_path, [model, bench], "nand2_bench")
    results = dict(re.findall(r"^RESULT (\d\d) (\d\d)$", output, re.M))
    held = dict(re.findall(r"^NULL (\d\d) (\d\d)$", output, re.M))
    assert results == {"00": "10", "01": "10", "10": "10", "11": "01"}
    assert held == results


def test_specify_comes_from_the_typical_liberty(tmp_path):
    model, = verilog.write_models(typical_library(tmp_path), tmp_path / "views", ["el_ecrl_buf_1"])
    text = model.read_text()
    assert "(PC => Y)   = (2.3, 1.39);" in text
    assert "(PC => Y_N) = (2.3, 1.39);" in text
    assert "$setuphold(posedge PC, A, 0.85, 4.7);" in text
    assert "generated by eladia.verilog from eladia__tt_025C_1v80.lib" in text


def test_specify_takes_the_worst_limit_in_both_orders(tmp_path):
    figures = json.loads((CASES / "model_figures.json").read_text())[:1]
    for rise, fall in (([0.1, 0.2, 0.9, 0.3], [0.4, 0.5, 0.6, 0.7]), ([0.4, 0.5, 0.6, 0.7], [0.1, 0.2, 0.9, 0.3])):
        figures[0]["constraints"]["A_N"]["setup_rising"] = {"rise": rise, "fall": fall}
        lib = liberty.write_library(tmp_path / "eladia__tt_025C_1v80.lib", figures)
        found = verilog.timing(liberty.read(lib.read_text()), "el_ecrl_buf_1")
        assert found["setup"]["A_N"] == 0.9


def test_model_of_a_cell_missing_from_the_liberty_fails(tmp_path):
    lib = typical_library(tmp_path)
    with pytest.raises(verilog.ModelError, match="no cell el_ecrl_xor2_1"):
        verilog.write_models(lib, tmp_path / "views", ["el_ecrl_xor2_1"])
    assert verilog.main(["--lib", str(lib), "--out", str(tmp_path / "views"), "el_ecrl_xor2_1"]) == 2
    assert verilog.main(["--lib", str(tmp_path / "nokit.lib"), "--out", str(tmp_path / "views")]) == 2


def test_static_cell_takes_no_clocked_timing():
    with pytest.raises(verilog.ModelError, match="lacks the preset arc"):
        verilog.model("el_ad2cmos_1", {"rise": {"PC": 0.1}, "fall": {"PC": 0.1}, "setup": {}, "hold": {}})


# ----------------------------------------------------------------------
# Static input: el_cmos2ad_1 ahead of three buffers
# ----------------------------------------------------------------------

VALUES = [1, 0, 0, 1, 1, 0, 1]
MOVED  = 30       # ns after PC rises, a move of A while PC is high


def converter_library(tmp_path):
    figures = json.loads((CASES / "model_figures.json").read_text())[:1]
    figures += json.loads((CASES / "cmos2ad_figures.json").read_text())
    return liberty.write_library(tmp_path / "eladia__tt_025C_1v80.lib", figures)


def converter_models(tmp_path):
    return verilog.write_models(converter_library(tmp_path), tmp_path / "views", ["el_cmos2ad_1", "el_ecrl_buf_1"])


def converter_bench(values, late=None):
    """A takes values[cycle] in the wait before each cycle, and in cycle late moves to the other level while PC is high."""
    driver, now = [], 0
    changes = [(START + cycle * PERIOD - 20, value) for cycle, value in enumerate(values)]
    if late is not None:
        changes.append((START + late * PERIOD + MOVED, 1 - values[late]))
    for time, value in sorted(changes):
        driver.append(f"        #{time - now} a = 1'b{value};")
        now = time

    looks = []
    for cycle, value in enumerate(values):
        for stage in range(4):
            rise = START + cycle * PERIOD + stage * QUARTER
            looks += [(rise + 20, stage, value, 1 - value), (rise + 2 * QUARTER + 20, stage, 0, 0)]
        if cycle == late:
            looks.append((START + cycle * PERIOD + MOVED + 10, 0, "x", "x"))
    looks.sort()
    checker, now = [], 0
    for time, stage, want, want_n in looks:
        checker.append(f"        #{time - now} look({stage}, 1'b{want}, 1'b{want_n});")
        now = time

    return "\n".join([
        "`timescale 1ns/1ps",
        "module converter_bench;",
        "    reg  [3:0] pc;",
        "    reg        a;",
        "    wire [4:1] y, y_n;",
        "    integer    looks = 0, errors = 0;",
        "",
        "    el_cmos2ad_1 head (.A(a), .PC(pc[0]), .Y(y[1]), .Y_N(y_n[1]));",
        "",
        "    genvar k;",
        "    generate for (k = 1; k < 4; k = k + 1) begin : stage",
        "        el_ecrl_buf_1 dut (.A(y[k]), .A_N(y_n[k]), .PC(pc[k]), .Y(y[k + 1]), .Y_N(y_n[k + 1]));",
        "    end endgenerate",
        "",
        "    generate for (k = 0; k < 4; k = k + 1) begin : phase",
        "        initial begin",
        "            pc[k] = 1'b0;",
        f"            #({START} + k * {QUARTER});",
        f"            forever begin pc[k] = 1'b1; #{2 * QUARTER}; pc[k] = 1'b0; #{2 * QUARTER}; end",
        "        end",
        "    end endgenerate",
        "",
        "    task look(input integer stage, input want, input want_n);",
        "        begin",
        "            looks = looks + 1;",
        "            if (y[stage + 1] !== want || y_n[stage + 1] !== want_n) begin",
        "                $display(\"MISMATCH stage %0d at %0d ns: Y %b Y_N %b, wanted %b %b\",",
        "                         stage, $time, y[stage + 1], y_n[stage + 1], want, want_n);",
        "                errors = errors + 1;",
        "            end",
        "            else if (want === 1'bx)",
        "                $display(\"X stage %0d at %0d ns\", stage, $time);",
        "        end",
        "    endtask",
        "",
        "    initial begin",
        "        a = 1'b0;",
        *driver,
        "    end",
        "",
        "    initial begin",
        *checker,
        "        $display(\"DONE %0d looks, %0d errors\", looks, errors);",
        "        $finish;",
        "    end",
        "endmodule",
        ""])


def run_converter(tmp_path, models, late=None):
    bench = tmp_path / "converter_bench.v"
    bench.write_text(converter_bench(VALUES, late))
    output = compile_and_run(tmp_path, [*models, bench], "converter_bench")
    done = re.search(r"^DONE (\d+) looks, (\d+) errors$", output, re.M)
    assert done, output
    assert int(done[1]) == 8 * len(VALUES) + (late is not None)
    return output, int(done[2])


def test_converter_passes_a_static_input_through_the_four_phases(tmp_path):
    output, errors = run_converter(tmp_path, converter_models(tmp_path))
    assert errors == 0, output
    assert "MISMATCH" not in output and "X stage" not in output


def test_a_static_input_moving_while_pc_is_high_gives_x(tmp_path):
    """A moves 30 ns into PC's high part. The converter's outputs read x for
    the rest of it, and the buffer behind, which took the pair as PC rose,
    holds that value while the pair is x."""
    late = 3
    output, errors = run_converter(tmp_path, converter_models(tmp_path), late)
    assert errors == 0, output
    moved = START + late * PERIOD + MOVED + 10
    assert re.search(rf"^X stage 0 at {moved} ns$", output, re.M), output


def test_a_converter_that_holds_through_a_move_fails_the_bench(tmp_path):
    models = converter_models(tmp_path)
    text = models[0].read_text()
    broken = text.replace("    always @(A)\n        if (PC !== 1'b0)\n            state <= 1'bx;\n", "")
    assert broken != text
    models[0].write_text(broken)
    output, errors = run_converter(tmp_path, models, late=3)
    assert errors == 1 and "MISMATCH stage 0" in output


def test_a_converter_that_follows_its_input_fails_the_clean_bench_only_when_late(tmp_path):
    """The transparent model of the ECRL gates on a static input: right in the
    four-phase order, and a level in place of x after a late move."""
    models = converter_models(tmp_path)
    transparent = verilog.model("el_ecrl_buf_1").replace("el_ecrl_buf_1", "el_cmos2ad_1") \
        .replace("A or A_N or PC", "A or PC") \
        .replace("((A === 1'b1 && A_N === 1'b0) || (A === 1'b0 && A_N === 1'b1))", "(A === 1'b1 || A === 1'b0)") \
        .replace("(A, A_N, PC, Y, Y_N", "(A, PC, Y, Y_N").replace("input  A, A_N, PC;", "input  A, PC;")
    models[0].write_text(transparent)
    assert run_converter(tmp_path, models)[1] == 0
    output, errors = run_converter(tmp_path, models, late=3)
    assert errors > 0 and "MISMATCH stage 0" in output


def test_converter_specify_holds_to_the_end_of_the_pc_fall_with_a_notifier(tmp_path):
    model = converter_models(tmp_path)[0]
    text = model.read_text()
    assert "$setuphold(posedge PC, A, 0.08, 62.5, notifier);" in text
    assert "always @(notifier)" in text and "reg notifier;" in text
    assert "(PC => Y)   = (1.5, 5.6);" in text


@pytest.mark.xfail(strict=True, reason="listed miss: Icarus Verilog parses $setuphold and runs no timing check, "
                                       "so the notifier never sets x")
def test_a_setup_violation_sets_x_through_the_notifier(tmp_path):
    """A moves 20 ps before PC rises, inside the setup of the typical corner,
    and PC's rise should then store x."""
    model = converter_models(tmp_path)[0]
    bench = tmp_path / "setup_bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps", "module setup_bench;", "    reg a = 1'b0, pc = 1'b0;", "    wire y, y_n;",
        "    el_cmos2ad_1 dut (.A(a), .PC(pc), .Y(y), .Y_N(y_n));",
        "    initial begin", "        #49.98 a = 1'b1;", "        #0.02 pc = 1'b1;", "        #10 $display(\"STATE %b\", dut.state);",
        "        $finish;", "    end", "endmodule", ""]))
    output = compile_and_run(tmp_path, [model, bench], "setup_bench")
    assert "STATE x" in output, output
