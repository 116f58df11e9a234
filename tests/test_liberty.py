# ----------------------------------------------------------------------
# test_liberty.py   Liberty writer, reader and OpenSTA read
# ----------------------------------------------------------------------

import copy
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from eladia import liberty

CASES = Path(__file__).parent / "cases"


def example():
    """Figures of el_ecrl_buf_1 on a two-by-two grid."""
    return {
        "cell":   "el_ecrl_buf_1",
        "area":   5.0048,
        "corner": {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
        "slews":  [0.3, 15.0],
        "loads":  [0.001, 0.016],
        "arcs": {pin: {"cell_rise":       [[0.16, 0.47], [2.30, 5.08]],
                       "rise_transition": [[0.15, 0.46], [4.00, 4.30]],
                       "cell_fall":       [[1.26, 9.08], [1.39, 9.77]],
                       "fall_transition": [[0.75, 1.76], [9.40, 9.10]]} for pin in ("Y", "Y_N")},
        "constraints": {pin: {"setup_rising": [0.12, -2.5],
                              "hold_rising":  {"rise": 0.3, "fall": [0.25, 4.7]}} for pin in ("A", "A_N")},
        "capacitance": {"A": 0.0008, "A_N": 0.0008, "PC": 0.0030},
        "leakage":     {"A & !A_N & PC": 0.012, "!A & A_N & PC": 0.011, "!PC": 0.004},
        "energy":      {"PC": [0.008, 0.009]},
    }


def case_cells():
    return json.loads((CASES / "model_figures.json").read_text())


def cell_group(text, name):
    return next(group for group in liberty.read(text).all("cell") if group.name == name)


def arc(cell, pin, kind):
    return next(timing for timing in cell.first("pin", pin).all("timing")
                if timing.attributes["timing_type"] == kind)


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def test_library_holds_header_and_cell():
    library = liberty.read(liberty.library_text([example()]))

    assert library.name == "eladia__tt_025C_1v80"
    assert library.attributes["nom_voltage"] == "1.8"
    assert library.attributes["nom_temperature"] == "25"
    for edge in ("rise", "fall"):
        assert library.attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert library.attributes[f"slew_upper_threshold_pct_{edge}"] == "80"
        assert library.attributes[f"input_threshold_pct_{edge}"] == "50"
        assert library.attributes[f"output_threshold_pct_{edge}"] == "50"
    assert library.first("operating_conditions", "tt_025C_1v80").attributes["voltage"] == "1.8"

    cell = library.first("cell", "el_ecrl_buf_1")
    store = cell.first("ff")
    assert store.names == ["IQ", "IQ_N"]
    assert store.attributes == {"clocked_on": "PC", "next_state": "A"}
    assert cell.first("pin", "PC").attributes["clock"] == "true"
    assert cell.first("pin", "Y").attributes["function"] == "IQ & PC"
    assert cell.first("pin", "Y_N").attributes["function"] == "IQ_N & PC"

    rising = arc(cell, "Y", "rising_edge")
    assert rising.first("cell_rise").numbers("values") == [0.16, 0.47, 2.30, 5.08]
    assert rising.first("cell_fall") is None
    assert arc(cell, "Y", "falling_edge").first("fall_transition").numbers("index_2") == [0.001, 0.016]
    assert arc(cell, "A", "setup_rising").first("fall_constraint").numbers("values") == [0.12, -2.5]
    assert arc(cell, "A_N", "hold_rising").first("rise_constraint").numbers("values") == [0.3, 0.3]
    assert arc(cell, "A_N", "hold_rising").first("fall_constraint").numbers("values") == [0.25, 4.7]

    energy = cell.first("pin", "PC").first("internal_power")
    assert energy.first("rise_power").numbers("values") == [0.004, 0.0045]
    assert energy.first("fall_power").numbers("values") == [0.004, 0.0045]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.009)


def test_nand2_stores_the_function_of_the_true_rails():
    cell = cell_group(liberty.library_text(case_cells()), "el_ecrl_nand2_1")
    assert cell.first("ff").attributes["next_state"] == "!(A & B)"
    for pin in ("A", "A_N", "B", "B_N"):
        assert {timing.attributes["timing_type"] for timing in cell.first("pin", pin).all("timing")} == \
            {"setup_rising", "hold_rising"}


def test_worst_of_candidates_in_both_orders():
    slow = [[0.20, 0.47], [2.30, 5.00]]
    fast = [[0.16, 0.60], [2.10, 5.08]]
    early, late = [0.12, -2.6], [0.10, -2.5]
    for delays, setups in (([slow, fast], [early, late]), ([fast, slow], [late, early])):
        given = example()
        given["arcs"]["Y"]["cell_rise"] = copy.deepcopy(delays)
        given["constraints"]["A"]["setup_rising"] = copy.deepcopy(setups)
        cell = cell_group(liberty.library_text([given]), "el_ecrl_buf_1")
        assert arc(cell, "Y", "rising_edge").first("cell_rise").numbers("values") == [0.20, 0.60, 2.30, 5.08]
        assert arc(cell, "A", "setup_rising").first("rise_constraint").numbers("values") == [0.12, -2.5]
        assert arc(cell, "A", "setup_rising").first("fall_constraint").numbers("values") == [0.12, -2.5]


# ----------------------------------------------------------------------
# Missing and garbled figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("field", liberty.FIELDS)
def test_missing_field_fails(field):
    given = example()
    del given[field]
    with pytest.raises(liberty.FiguresError, match=field):
        liberty.cell_text(given)


def garble(path, value):
    def change(given):
        place = given
        for key in path[:-1]:
            place = place[key]
        if value is KeyError:
            del place[path[-1]]
        else:
            place[path[-1]] = value
    return change


GARBLED = {
    "short row":           garble(("arcs", "Y", "cell_fall", 1), [1.39]),
    "text in a table":     garble(("arcs", "Y_N", "rise_transition", 0, 1), "0.46"),
    "not a number":        garble(("arcs", "Y", "cell_rise", 0, 0), math.nan),
    "missing table":       garble(("arcs", "Y", "fall_transition"), KeyError),
    "missing output":      garble(("arcs", "Y_N"), KeyError),
    "missing rail":        garble(("constraints", "A_N"), KeyError),
    "missing hold":        garble(("constraints", "A", "hold_rising"), KeyError),
    "one data edge":       garble(("constraints", "A", "hold_rising"), {"rise": 0.3}),
    "slews not rising":    garble(("slews",), [15.0, 0.3]),
    "unknown pin":         garble(("capacitance", "B"), 0.001),
    "missing PC":          garble(("capacitance", "PC"), KeyError),
    "stranger in leakage": garble(("leakage", "B & PC"), 0.01),
    "no leakage":          garble(("leakage",), {}),
    "energy of a rail":    garble(("energy",), {"A": [0.008, 0.009]}),
    "corner without vdd":  garble(("corner", "vdd"), KeyError),
    "unknown cell":        garble(("cell",), "el_ecrl_nokit_1"),
    "extra field":         garble(("comment",), "rough"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_figures_fail(name):
    given = example()
    GARBLED[name](given)
    with pytest.raises(liberty.FiguresError):
        liberty.cell_text(given)


def test_clocked_figures_of_the_sense_latch_fail():
    given = example()
    given["cell"] = "el_ad2cmos_1"
    with pytest.raises(liberty.FiguresError, match="unknown fields constraints"):
        liberty.cell_text(given)


def test_library_of_two_corners_fails():
    other = case_cells()[1]
    other["corner"] = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
    with pytest.raises(liberty.FiguresError, match="one corner"):
        liberty.library_text([example(), other])
    with pytest.raises(liberty.FiguresError, match="twice"):
        liberty.library_text([example(), example()])


def test_reader_fails_on_broken_text():
    with pytest.raises(liberty.LibertyError):
        liberty.read('library ("x") { cell ("y") { area : 1; }')
    with pytest.raises(liberty.LibertyError):
        liberty.read('library ("x") { cell ("y") { area : 1')
    cell = liberty.read('library ("x") { cell ("y") { values ("1, q"); } }').first("cell")
    with pytest.raises(liberty.LibertyError, match="not made of numbers"):
        cell.numbers("values")


# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

def opensta(tmp_path, text):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    lib = tmp_path / "eladia__tt_025C_1v80.lib"
    lib.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty "{lib}"\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def complaints(output):
    return [line for line in output.splitlines() if line.lower().startswith(("warning", "error", "[warning", "[error"))]


def test_opensta_reads_the_library_without_warnings(tmp_path):
    code, output = opensta(tmp_path, liberty.library_text(case_cells()))
    assert code == 0, output
    assert complaints(output) == []
    assert "CELLS 2" in output


def test_opensta_check_sees_a_broken_table(tmp_path):
    text = liberty.library_text(case_cells()).replace('cell_fall ("eladia_delay_4x3")', 'cell_fall ("eladia_delay_9x9")', 1)
    code, output = opensta(tmp_path, text)
    assert complaints(output), output


# ----------------------------------------------------------------------
# Static input
# ----------------------------------------------------------------------

def converter():
    return json.loads((CASES / "cmos2ad_figures.json").read_text())[0]


def test_converter_stores_its_static_input_with_a_hold_to_the_end_of_the_pc_fall():
    cell = cell_group(liberty.library_text([converter()]), "el_cmos2ad_1")
    assert cell.first("ff").attributes == {"clocked_on": "PC", "next_state": "A"}
    assert [pin.name for pin in cell.all("pin")] == ["A", "PC", "Y", "Y_N"]
    assert float(cell.first("pin", "A").attributes["capacitance"]) == 0.0021
    assert arc(cell, "A", "hold_rising").first("rise_constraint").numbers("values") == [50.25, 51.25, 55.0, 62.5]
    assert arc(cell, "A", "hold_rising").first("fall_constraint").numbers("values") == [50.25, 51.25, 55.0, 62.5]
    assert arc(cell, "A", "setup_rising").first("fall_constraint").numbers("values") == [0.08, -0.3, -1.9, -7.3]
    assert cell.first("pin", "Y").attributes["function"] == "IQ & PC"


def test_converter_with_a_complement_constraint_fails():
    given = converter()
    given["constraints"]["A_N"] = given["constraints"]["A"]
    with pytest.raises(liberty.FiguresError, match="no input rails"):
        liberty.cell_text(given)
    given = converter()
    given["capacitance"]["A_N"] = 0.0021
    with pytest.raises(liberty.FiguresError, match="no inputs"):
        liberty.cell_text(given)


def test_opensta_reads_the_converter_without_warnings(tmp_path):
    code, output = opensta(tmp_path, liberty.library_text(case_cells() + [converter()]))
    assert code == 0, output
    assert complaints(output) == []
    assert "CELLS 3" in output
