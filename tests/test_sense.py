# ----------------------------------------------------------------------
# test_sense.py   Figures, Liberty and model of the sense latch
# ----------------------------------------------------------------------

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from eladia import cells, char, liberty, sense, verilog
from eladia import kit as kits
from eladia.build import ROOT

from test_liberty import garble

EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "cells" / "el_ad2cmos_1" / "el_ad2cmos_1.cdl"
CASES     = Path(__file__).parent / "cases"
CELL      = "el_ad2cmos_1"
SLEW      = 15e-9         # the slowest index point, a 25 ns ramp
VDD       = 1.8

# Hand figures of one gate, W 0.42 um by L 0.15 um, toxe of the kit's cards
EPSILON_OX = 3.9 * 8.854e-12
OXIDE      = 4.148e-9
GATE_AREA  = 0.42e-6 * 0.15e-6

# Per toggling cycle at tt with 25 ns ramps, from the circuit review
REVIEW_SHORT_CIRCUIT = 8.5e-15


def near(expected, share):
    """A relative tolerance alone, since pytest.approx would add 1e-12."""
    return pytest.approx(expected, rel=share, abs=0)


def latch():
    return cells.cell(CELL)


def netlist():
    path = EXTRACTED / f"{CELL}.spice"
    assert path.is_file(), f"no {path.relative_to(ROOT)}; signoff extract writes it"
    return char.read_netlist(path, latch())


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH"
    return found


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

def source(points):
    return char.Wave([time for time, _ in points], {"v": [volts for _, volts in points]})


@pytest.mark.parametrize("history", sense.HISTORIES)
def test_sources_never_drive_both_rails(history):
    duration = char.ramp(SLEW)
    sources, measured, periods = sense.history_sources(latch(), history, duration, VDD)
    rails = {name: source(points) for name, points in sources.items()}
    assert set(rails) == {"va", "va_n"}
    for step in range(int(periods * char.PERIOD / 0.5e-9)):
        time = step * 0.5e-9
        levels = [char.at(wave, "v", min(time, wave.time[-1])) for wave in rails.values()]
        assert min(levels) == 0, time

    assert set(measured) == {"A", "A_N"}
    for rail, period in measured.items():
        wave, start = rails[f"v{rail.lower()}"], period * char.PERIOD
        assert char.at(wave, "v", start) == 0
        assert char.at(wave, "v", start + duration / 2) == near(VDD / 2, 1e-9)
        assert char.at(wave, "v", start + duration) == near(VDD, 1e-12)


def test_an_unknown_history_fails():
    with pytest.raises(char.CharError, match="unknown history"):
        sense.history_sources(latch(), "nokit", char.ramp(SLEW), VDD)


def test_a_ramp_that_overruns_a_quarter_period_fails():
    narrow = dict(char.THRESHOLDS, slew_lower_threshold_pct_rise=30.0, slew_upper_threshold_pct_rise=70.0,
                  slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)
    corner = char.corner("tt_025C_1v80")
    assert sense.arc_runs(latch(), corner, slews=(SLEW,), loads=(char.NOMINAL_LOAD,))
    with pytest.raises(char.CharError, match="quarter period"):
        sense.arc_runs(latch(), corner, slews=(SLEW,), loads=(char.NOMINAL_LOAD,), thresholds=narrow)


def test_only_the_latch_is_taken():
    assert sense.static(CELL) is latch()
    with pytest.raises(char.CharError, match="has a PC"):
        sense.static("el_ecrl_buf_1")
    with pytest.raises(cells.UnknownCell):
        sense.static("el_nokit_1")


def test_leakage_runs_reach_each_state_from_the_other():
    corner = char.corner("tt_025C_1v80")
    runs = sense.leak_runs(latch(), corner)
    assert [run.label["when"] for run in runs] == [when for when, _, _ in sense.states(latch())]
    for run in runs:
        rail, other = ("va", "va_n") if run.label["set"] else ("va_n", "va")
        assert max(volts for _, volts in run.sources[other]) == VDD
        assert run.sources[rail][-1][1] == (VDD if run.label["valid"] else 0)
        assert run.options == char.LEAKY


# ----------------------------------------------------------------------
# Edges of Y
# ----------------------------------------------------------------------

def ramp_wave(rising, start, duration, trip, swing, before=None, after=None):
    """Y switching straight in swing seconds from trip, A_N or A ramping from start."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    before = low if before is None else before
    after = high if after is None else after
    time = [0.0, start, trip, trip + swing, start + 2 * char.QUARTER, start + char.PERIOD, start + 1.5 * char.PERIOD]
    volts = [before, before, low, high, high, after, after]
    return char.Wave(time, {"v(y)": volts})


@pytest.mark.parametrize("rising", [True, False])
def test_edge_of_y_against_a_straight_line(rising):
    start, duration = char.PERIOD, char.ramp(SLEW)
    trip, swing = start + 10e-9, 1e-9
    found = sense.arc_edge(ramp_wave(rising, start, duration, trip, swing), "A", rising, start, duration, VDD)
    assert found.delay == near(trip + swing / 2 - (start + duration / 2), 1e-9)
    assert found.transition == near(0.6 * swing, 1e-9)
    assert found.delay < 0


@pytest.mark.parametrize("rising", [True, False])
def test_y_must_stand_at_the_other_rail_before_the_edge(rising):
    start, duration = char.PERIOD, char.ramp(SLEW)
    inside = 0.0999 * VDD if rising else 0.9001 * VDD
    outside = 0.1001 * VDD if rising else 0.8999 * VDD
    sense.arc_edge(ramp_wave(rising, start, duration, start + 5e-9, 1e-9, before=inside), "A", rising, start,
                   duration, VDD)
    with pytest.raises(char.CharError, match="does not stand"):
        sense.arc_edge(ramp_wave(rising, start, duration, start + 5e-9, 1e-9, before=outside), "A", rising, start,
                       duration, VDD)


@pytest.mark.parametrize("rising", [True, False])
def test_y_must_hold_once_the_pair_is_null(rising):
    start, duration = char.PERIOD, char.ramp(SLEW)
    inside = 0.9001 * VDD if rising else 0.0999 * VDD
    outside = 0.8999 * VDD if rising else 0.1001 * VDD
    sense.arc_edge(ramp_wave(rising, start, duration, start + 5e-9, 1e-9, after=inside), "A", rising, start,
                   duration, VDD)
    with pytest.raises(char.CharError, match="loses"):
        sense.arc_edge(ramp_wave(rising, start, duration, start + 5e-9, 1e-9, after=outside), "A", rising, start,
                       duration, VDD)


def test_an_edge_that_never_switches_or_a_missing_probe_fails():
    start, duration = char.PERIOD, char.ramp(SLEW)
    still = char.Wave([0.0, 3 * char.PERIOD], {"v(y)": [0.0, 0.0]})
    with pytest.raises(char.CharError, match="does not reach"):
        sense.arc_edge(still, "A", True, start, duration, VDD)
    with pytest.raises(char.CharError, match="holds no v\\(y\\)"):
        sense.arc_edge(char.Wave([0.0, 3 * char.PERIOD], {"v(a)": [0.0, 0.0]}), "A", True, start, duration, VDD)


# ----------------------------------------------------------------------
# Leakage of a state
# ----------------------------------------------------------------------

def leak_wave(run, y, currents):
    time = [0.0, run.stop - sense.LEAK_SPAN, run.stop]
    values = {probe: [0.0] * 3 for probe in run.probes}
    values["v(y)"] = [y] * 3
    values["v(a)"] = [VDD if run.label["valid"] and run.label["set"] else 0.0] * 3
    values["v(a_n)"] = [VDD if run.label["valid"] and not run.label["set"] else 0.0] * 3
    for probe, current in currents.items():
        values[probe] = [current] * 3
    return char.Wave(time, values)


CURRENTS = {"i(vpwr)": -2e-12, "i(vpb)": -3e-12, "i(va)": -5e-12, "i(va_n)": -7e-12}


def test_leakage_is_the_power_of_every_source_at_its_level():
    runs = {run.label["when"]: run for run in sense.leak_runs(latch(), char.corner("tt_025C_1v80"))}
    found = sense.leakage(latch(), leak_wave(runs["A & !A_N"], VDD, CURRENTS), runs["A & !A_N"], VDD)
    assert found == near(VDD * (2e-12 + 3e-12 + 5e-12), 1e-9)
    found = sense.leakage(latch(), leak_wave(runs["!A & !A_N & !Y"], 0.0, CURRENTS), runs["!A & !A_N & !Y"], VDD)
    assert found == near(VDD * (2e-12 + 3e-12), 1e-9)


@pytest.mark.parametrize("when, inside, outside", [("!A & !A_N & Y", 0.9001, 0.8999),
                                                    ("!A & !A_N & !Y", 0.0999, 0.1001)])
def test_leakage_of_a_lost_state_fails(when, inside, outside):
    run = next(run for run in sense.leak_runs(latch(), char.corner("tt_025C_1v80")) if run.label["when"] == when)
    sense.leakage(latch(), leak_wave(run, inside * VDD, CURRENTS), run, VDD)
    with pytest.raises(char.CharError, match="did not hold"):
        sense.leakage(latch(), leak_wave(run, outside * VDD, CURRENTS), run, VDD)


# ----------------------------------------------------------------------
# Figures from measured values
# ----------------------------------------------------------------------

ENERGY = {"set": 30e-15, "set again": 1e-18, "clear": 20e-15, "clear again": 2e-18}
LEAKS  = {"A & !A_N": 4e-12, "!A & A_N": 8e-12, "!A & !A_N & Y": 5e-12, "!A & !A_N & !Y": 9e-12}


def measured(errors=None, delays=((1e-10, 2e-10), (3e-10, 4e-10))):
    """Two slews and two loads. delays gives each history's delay of both arcs."""
    slews, loads = [0.3e-9, SLEW], [0.5e-15, char.NOMINAL_LOAD]
    errors = errors or [0.0, 0.0]
    found = {"cell": CELL, "corner": char.corner("tt_025C_1v80"), "slews": slews, "loads": loads,
             "thresholds": dict(char.THRESHOLDS), "area": 8.0, "edges": {}, "energy": {}, "balance": {},
             "charge": {"A": [1.2e-15, 1.3e-15, 1.4e-15], "A_N": [1.1e-15]}, "leakage": dict(LEAKS)}
    for row, column in ((row, column) for row in range(2) for column in range(2)):
        for rail in ("A", "A_N"):
            found["edges"][(rail, row, column)] = [
                ({"history": history}, char.Edge(delay, 5e-11, "rails", "rails"))
                for history, delay in zip(sense.HISTORIES, delays[row])]
        found["energy"][(row, column)] = {part: {"supplies": value, "vpwr": value, "vpb": 0.0, "inputs": 0.0}
                                          for part, value in ENERGY.items()}
    for row, error in enumerate(errors):
        figure = sum(ENERGY.values())
        found["balance"][row] = {"figure": figure, "devices": figure / (1 + error), "inputs": 0.0,
                                 "check": figure / (1 + error), "error": error}
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_slowest_history(order):
    delays = ((1e-10, 2e-10), (-6e-10, -5e-10))
    given = measured(delays=tuple(pair[::order] for pair in delays))
    figures = sense.liberty_figures(given)
    assert figures["arcs"]["A"]["cell_rise"] == [[pytest.approx(0.2)] * 2, [pytest.approx(-0.5)] * 2]
    assert figures["arcs"]["A_N"]["cell_fall"] == [[pytest.approx(0.2)] * 2, [pytest.approx(-0.5)] * 2]


def test_energy_of_y_is_less_the_load_and_the_leakage():
    figures = sense.liberty_figures(measured())
    vdd = char.corner("tt_025C_1v80").vdd
    for column, load in enumerate([0.5e-15, char.NOMINAL_LOAD]):
        rise = ENERGY["set"] - LEAKS["!A & !A_N & Y"] * char.PERIOD - load * vdd ** 2
        fall = ENERGY["clear"] - LEAKS["!A & !A_N & !Y"] * char.PERIOD
        assert figures["energy"]["Y"]["rise"][1][column] == near(rise * 1e12, 1e-9)
        assert figures["energy"]["Y"]["fall"][1][column] == near(fall * 1e12, 1e-9)
    half = (ENERGY["set again"] - LEAKS["!A & !A_N & Y"] * char.PERIOD) / 2 * 1e12
    assert figures["energy"]["A"] == {"rise": [near(half, 1e-9)] * 2, "fall": [near(half, 1e-9)] * 2}
    assert figures["capacitance"] == {"A": near(1.3e-3, 1e-9), "A_N": near(1.1e-3, 1e-9)}


@pytest.mark.parametrize("sign", [1, -1])
def test_balance_holds_just_inside_five_percent_and_fails_just_past_it(sign):
    sense.check_balance(measured([sign * 0.0495, 0.0]))
    with pytest.raises(char.CharError, match="differ by more than 5%"):
        sense.liberty_figures(measured([0.0, sign * 0.0505]))


def test_missing_or_garbled_measures_fail():
    found = measured()
    del found["balance"][1]
    with pytest.raises(char.CharError, match="no check against its devices"):
        sense.liberty_figures(found)

    found = measured()
    found["balance"][0]["figure"] *= 1.01
    with pytest.raises(char.CharError, match="differs from the figure that was checked"):
        sense.liberty_figures(found)

    found = measured()
    del found["energy"][(0, 1)]
    with pytest.raises(char.CharError, match="no energy figure"):
        sense.liberty_figures(found)

    found = measured()
    del found["leakage"]["!A & !A_N & Y"]
    with pytest.raises(char.CharError, match="no leakage of !A & !A_N & Y"):
        sense.liberty_figures(found)

    found = measured()
    found["charge"]["A_N"] = []
    with pytest.raises(char.CharError, match="no charge of A_N"):
        sense.liberty_figures(found)

    found = measured()
    del found["edges"][("A", 1, 0)]
    with pytest.raises(char.CharError, match="no edge from A at 15 ns and 0.5 fF"):
        sense.liberty_figures(found)

    found = measured()
    found["edges"][("A_N", 0, 1)] = []
    with pytest.raises(char.CharError, match="no side state"):
        sense.liberty_figures(found)


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def latch_figures():
    """Figures of the sense latch on a two-by-two grid."""
    return {
        "cell":   CELL,
        "area":   8.7584,
        "corner": {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
        "slews":  [0.3, 15.0],
        "loads":  [0.0005, 0.002],
        "arcs": {"A":   {"cell_rise":       [[0.15, 0.18], [-0.70, -0.62]],
                         "rise_transition": [[0.045, 0.081], [0.166, 0.198]]},
                 "A_N": {"cell_fall":       [[0.28, 0.30], [-0.65, -0.63]],
                         "fall_transition": [[0.039, 0.053], [0.047, 0.060]]}},
        "capacitance": {"A": 0.0013, "A_N": 0.0012},
        "leakage": {"A & !A_N": 0.0042, "!A & A_N": 0.0082, "!A & !A_N & Y": 0.0042, "!A & !A_N & !Y": 0.0082},
        "energy": {"Y":   {"rise": [[0.0137, 0.0138], [0.0236, 0.0234]],
                           "fall": [[0.0140, 0.0141], [0.0232, 0.0232]]},
                   "A":   {"rise": [1e-6, 2e-6], "fall": [1e-6, 2e-6]},
                   "A_N": {"rise": [3e-6, 4e-6], "fall": [3e-6, 4e-6]}},
    }


def clocked_figures():
    return json.loads((CASES / "model_figures.json").read_text())


def timing_of(cell, kind):
    found = [timing for timing in cell.first("pin", "Y").all("timing") if timing.attributes["timing_type"] == kind]
    assert len(found) == 1, kind
    return found[0]


def test_latch_holds_preset_and_clear_with_their_arcs():
    cell = liberty.read(liberty.library_text([latch_figures()])).first("cell", CELL)
    store = cell.first("latch")
    assert store.names == ["IQ", "IQ_N"]
    assert store.attributes == {"preset": "A", "clear": "A_N", "clear_preset_var1": "H", "clear_preset_var2": "L"}
    assert cell.first("ff") is None
    assert cell.first("pin", "Y").attributes["function"] == "IQ"

    preset, clear = timing_of(cell, "preset"), timing_of(cell, "clear")
    assert (preset.attributes["related_pin"], preset.attributes["timing_sense"]) == ("A", "positive_unate")
    assert (clear.attributes["related_pin"], clear.attributes["timing_sense"]) == ("A_N", "negative_unate")
    assert preset.first("cell_rise").numbers("values") == [0.15, 0.18, -0.70, -0.62]
    assert preset.first("cell_fall") is None and clear.first("cell_rise") is None
    assert clear.first("fall_transition").numbers("index_2") == [0.0005, 0.002]

    power = cell.first("pin", "Y").all("internal_power")
    assert len(power) == 1 and "related_pin" not in power[0].attributes
    assert power[0].first("rise_power").numbers("values") == [0.0137, 0.0138, 0.0236, 0.0234]
    assert power[0].first("fall_power").numbers("index_1") == [0.3, 15.0]
    rail = cell.first("pin", "A_N").first("internal_power")
    assert rail.first("rise_power").numbers("values") == [3e-6, 4e-6]
    assert float(cell.first("pin", "A").attributes["capacitance"]) == 0.0013
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.0062)


def test_latch_takes_the_worst_of_several_tables_in_both_orders():
    slow = [[0.20, 0.18], [-0.60, -0.62]]
    fast = [[0.15, 0.25], [-0.70, -0.50]]
    for tables in ([slow, fast], [fast, slow]):
        given = latch_figures()
        given["arcs"]["A"]["cell_rise"] = copy.deepcopy(tables)
        given["energy"]["Y"]["fall"] = copy.deepcopy(tables)
        cell = liberty.read(liberty.library_text([given])).first("cell", CELL)
        assert timing_of(cell, "preset").first("cell_rise").numbers("values") == [0.20, 0.25, -0.60, -0.50]
        power = cell.first("pin", "Y").first("internal_power")
        assert power.first("fall_power").numbers("values") == [0.20, 0.25, -0.60, -0.50]


GARBLED = {
    "missing arcs":        garble(("arcs",), KeyError),
    "constraints":         garble(("constraints",), {"A": {}}),
    "fall from the set":   garble(("arcs", "A", "cell_fall"), [[0.1, 0.1], [0.1, 0.1]]),
    "missing transition":  garble(("arcs", "A_N", "fall_transition"), KeyError),
    "arc from Y":          garble(("arcs", "Y"), {}),
    "short row":           garble(("arcs", "A", "cell_rise", 1), [-0.70]),
    "text in a table":     garble(("arcs", "A_N", "cell_fall", 0, 0), "0.28"),
    "missing Y energy":    garble(("energy", "Y"), KeyError),
    "Y energy by slew":    garble(("energy", "Y", "rise"), [0.0137, 0.0236]),
    "one rail edge":       garble(("energy", "A"), {"rise": [1e-6, 2e-6]}),
    "energy of PC":        garble(("energy", "PC"), {"rise": [1e-6, 2e-6], "fall": [1e-6, 2e-6]}),
    "missing capacitance": garble(("capacitance", "A_N"), KeyError),
    "capacitance of Y":    garble(("capacitance", "Y"), 0.001),
    "stranger in leakage": garble(("leakage", "A & PC"), 0.01),
    "no leakage":          garble(("leakage",), {}),
    "corner without vdd":  garble(("corner", "vdd"), KeyError),
    "loads not rising":    garble(("loads",), [0.002, 0.0005]),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_latch_figures_fail(name):
    given = latch_figures()
    GARBLED[name](given)
    with pytest.raises(liberty.FiguresError):
        liberty.cell_text(given)


def test_opensta_reads_the_latch_beside_the_clocked_cells(tmp_path):
    lib = liberty.write_library(tmp_path / "eladia__tt_025C_1v80.lib", clocked_figures() + [latch_figures()])
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty "{lib}"\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    run = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if re.match(r"\[?(warning|error)", line, re.I)], output
    assert "CELLS 3" in output


# ----------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------

def typical(tmp_path, given=None):
    return liberty.write_library(tmp_path / "eladia__tt_025C_1v80.lib", clocked_figures() + [given or latch_figures()])


def test_specify_takes_the_largest_delay_of_each_table_in_both_orders(tmp_path):
    for rise in ([[0.15, 0.38], [-0.70, -0.62]], [[0.38, 0.15], [-0.62, -0.70]]):
        given = latch_figures()
        given["arcs"]["A"]["cell_rise"] = rise
        found = verilog.latch_timing(liberty.read(typical(tmp_path, given).read_text()), CELL)
        assert found == {"rise": {"A": 0.38}, "fall": {"A_N": 0.30}}
    text = verilog.model(CELL, found, "eladia__tt_025C_1v80.lib")
    assert "(A => Y)   = 0.38;" in text
    assert "(A_N => Y) = 0.3;" in text


def test_a_delay_that_a_specify_path_cannot_take_fails(tmp_path):
    given = latch_figures()
    given["arcs"]["A_N"]["cell_fall"] = [[-0.28, -0.30], [-0.65, -0.63]]
    found = verilog.latch_timing(liberty.read(typical(tmp_path, given).read_text()), CELL)
    with pytest.raises(verilog.ModelError, match="negative"):
        verilog.model(CELL, found)


def test_a_missing_or_foreign_arc_fails(tmp_path):
    text = typical(tmp_path).read_text()
    library = liberty.read(text)
    assert verilog.latch_timing(library, CELL)["rise"] == {"A": 0.18}

    dropped = liberty.read(re.sub(r'timing_type\s*: "clear"', 'timing_type  : "combinational"', text))
    with pytest.raises(verilog.ModelError, match="combinational"):
        verilog.latch_timing(dropped, CELL)
    with pytest.raises(verilog.ModelError, match="lacks the preset arc"):
        verilog.model(CELL, {"rise": {"A": 0.18}, "fall": {}})
    with pytest.raises(verilog.ModelError, match="no cell el_ad2cmos_1"):
        verilog.latch_timing(liberty.read(liberty.library_text(clocked_figures())), CELL)


def test_model_sets_clears_and_holds_on_null_x_and_z(tmp_path):
    model, = verilog.write_models(typical(tmp_path), tmp_path / "views", [CELL])
    steps = []
    for pair, name in (("10", "set"), ("00", "null after set"), ("xx", "x after set"), ("zz", "z after set"),
                       ("01", "clear"), ("00", "null after clear"), ("11", "both after clear"),
                       ("0x", "half x after clear"), ("10", "set again")):
        steps += [f"{{A, A_N}} = 2'b{pair}; #10", f"$display(\"STEP {name}: %b\", Y);"]
    bench = tmp_path / "latch_bench.v"
    bench.write_text("\n".join(["`timescale 1ns/1ps", "module latch_bench;", "reg A, A_N;", "wire Y;",
                                f"{CELL} dut (A, A_N, Y);", "initial begin", *steps, "$finish; end", "endmodule", ""]))
    image = tmp_path / "latch.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-s", "latch_bench", "-o", str(image),
                            str(model), str(bench)], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    found = dict(re.findall(r"^STEP (.+): (\w)$", run.stdout, re.M))
    assert found == {"set": "1", "null after set": "1", "x after set": "1", "z after set": "1", "clear": "0",
                     "null after clear": "0", "both after clear": "0", "half x after clear": "0",
                     "set again": "1"}, run.stdout


# ----------------------------------------------------------------------
# Extracted latch at tt
# ----------------------------------------------------------------------

GRID_SLEWS = (0.3e-9, SLEW)
GRID_LOADS = (0.5e-15, char.NOMINAL_LOAD)


@pytest.fixture(scope="module")
def measured_tt(tmp_path_factory):
    """The latch at tt on the first and last slew and the two lightest loads, in one ngspice session."""
    return sense.measure(CELL, char.corner("tt_025C_1v80"), EXTRACTED, tmp_path_factory.mktemp("sense"),
                         GRID_SLEWS, GRID_LOADS)


def test_figures_of_the_extracted_latch(measured_tt):
    figures = sense.liberty_figures(measured_tt)
    liberty.cell_text(figures)
    rise, fall = figures["arcs"]["A"]["cell_rise"], figures["arcs"]["A_N"]["cell_fall"]
    print("delay at 0.3 ns and 15 ns, 2 fF:", [row[1] for row in rise], [row[1] for row in fall])
    assert rise[0][1] > 0 > rise[1][1] and fall[0][1] > 0 > fall[1][1]
    assert all(value > 0 for table in figures["energy"]["Y"].values() for row in table for value in row)
    assert all(value > 0 for value in figures["leakage"].values())

    # One state leads to each arc, whatever sets it up
    for (rail, row, column), found in measured_tt["edges"].items():
        delays = [edge.delay for _, edge in found]
        assert len(delays) == len(sense.HISTORIES)
        assert max(delays) - min(delays) < 1e-12, (rail, row, column, delays)


def device(netlist, gate, output):
    """The pull-up whose gate is one node of the latch and whose channel reaches the other."""
    found = [each for each in netlist.devices if "pfet" in each[1] and each[3] == gate and output in (each[2], each[4])]
    assert len(found) == 1, found
    return found[0]


def schematic(path, name):
    """The committed schematic as ngspice reads it, under another name."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in (".SUBCKT", ".ENDS"):
            words[1] = name
        elif words and words[0].upper().startswith("M"):
            words[0], words[5] = "X" + words[0], "sky130_fd_pr__" + words[5]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {volts:g}" for time, volts in points) + ")"


def second_deck(folder, extracted, vdd):
    """The extracted latch with 2 fF on Y and the schematic with none, side by side.

    A_N clears in the first period, A sets in the second and A_N clears in
    the third, each rail ramping up and down in 25 ns as an ECRL output on
    its PC. The second and third periods are one toggling cycle, and
    ngspice integrates each VPWR itself.
    """
    kit = kits.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    plain = schematic(folder / "schematic.spice", f"{CELL}_schematic")
    crowbar = {"extracted set": f"@m.xe.{device(extracted, 'q', 'qb')[0]}.m{device(extracted, 'q', 'qb')[1]}[id]",
               "extracted clear": f"@m.xe.{device(extracted, 'qb', 'q')[0]}.m{device(extracted, 'qb', 'q')[1]}[id]",
               "schematic set": "@m.xs.xmp4.msky130_fd_pr__pfet_01v8_hvt[id]",
               "schematic clear": "@m.xs.xmp2.msky130_fd_pr__pfet_01v8_hvt[id]"}

    def rail(periods):
        points = [(0, 0)]
        for period in periods:
            start = 100 * period
            points += [(start, 0), (start + 25, vdd), (start + 50, vdd), (start + 75, 0)]
        return points

    lines = [f"* second simulation of {CELL}", f'.lib "{kit}" tt', ".temp 25",
             f'.include "{extracted.path.resolve()}"', f'.include "{plain}"', ".option method=trap reltol=1e-4",
             f"va a 0 {pwl(rail([1]))}", f"van a_n 0 {pwl(rail([0, 2]))}"]
    for name, cell, load in (("e", CELL, "2f"), ("s", f"{CELL}_schematic", None)):
        lines += [f"vpwr{name} vpwr{name} 0 {vdd:g}", f"vpb{name} vpb{name} 0 {vdd:g}",
                  f"x{name} a a_n y{name} 0 0 vpb{name} vpwr{name} {cell}"]
        lines += [f"cy{name} y{name} 0 {load}"] if load else []
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save all " + " ".join(crowbar.values()), "tran 0.1n 300n 0 0.1n"]
    for name in ("e", "s"):
        lines += [f"let power{name} = -{vdd:g}*i(vpwr{name})",
                  f"meas tran energy_{name} integ power{name} from=100n to=300n"]
    lines += [f"meas tran input_middle when v(a)={vdd / 2:g} rise=1", f"meas tran output_middle when v(ye)={vdd / 2:g} rise=1",
              "wrdata crowbar.txt " + " ".join(crowbar.values()), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", crowbar


def pulse_area(wave, name, start, stop):
    """(charge, peak times width at half the peak) of a current pulse in [start, stop]."""
    kept = [(time, abs(value)) for time, value in zip(wave.time, wave[name]) if start <= time <= stop]
    peak = max(value for _, value in kept)
    over = [time for time, value in kept if value >= peak / 2]
    charge = char.integral([time for time, _ in kept], [value for _, value in kept], kept[0][0], kept[-1][0])
    return charge, peak * (over[-1] - over[0])


def gates(node):
    return sum(1 for each in latch().devices if each.gate == node)


def test_vpwr_energy_per_toggling_cycle_against_a_second_simulation_and_by_hand(measured_tt, tmp_path):
    """tt_025C_1v80, 25 ns ramps, 2 fF on Y, one set and one clear.

    VPWR charges Q, QB and Y with its load once each in the cycle, and in
    each flip the pull-up pair of the node that is pulled down conducts
    into the nfet that pulls it until the latch trips. With C the wiring
    of a node from the netlist plus Cox W L of each gate on it, and the
    crowbar charge as the peak of the pull-up's current times its width
    at half the peak,

        E_hand = VDD^2 (C_Q + C_QB + C_Y + C_L) + VDD (Q_set + Q_clear)

    It leaves out the junction and overlap capacitance, the recharge of
    the nodes between the series pull-ups, the inverter's own crowbar
    current and the charge the rails couple in, so it is held below the
    figure and within 30% of it.
    """
    corner, extracted = char.corner("tt_025C_1v80"), netlist()
    vdd, load = corner.vdd, char.NOMINAL_LOAD
    assert vdd == VDD
    deck, crowbar = second_deck(tmp_path, extracted, vdd)
    text = char.ngspice(deck, tmp_path / "second")
    found = {name: float(value) for name, value in
             re.findall(rf"^(energy_e|energy_s|input_middle|output_middle)\s*=\s*({char.NUMBER})", text, re.M)}
    assert set(found) == {"energy_e", "energy_s", "input_middle", "output_middle"}, text[-2000:]
    wave = char.read_wave(tmp_path / "second" / "crowbar.txt", list(crowbar.values()), 300e-9)

    row, column = GRID_SLEWS.index(SLEW), GRID_LOADS.index(load)
    energy = measured_tt["energy"][(row, column)]
    figure = energy["set"]["vpwr"] + energy["clear"]["vpwr"]
    assert found["energy_e"] == near(figure, 0.03)

    delay = char.slowest(measured_tt["edges"][("A", row, column)])[1].delay
    second = found["output_middle"] - found["input_middle"]
    assert abs(second - delay) <= max(0.02 * abs(delay), 5e-12)

    def capacitance(node):
        wiring = sum(farads for first, other, farads in extracted.capacitors if node.lower() in (first, other))
        return wiring + gates(node) * EPSILON_OX / OXIDE * GATE_AREA

    windows = {"set": (100e-9, 125e-9), "clear": (200e-9, 225e-9)}
    pulses = {name: pulse_area(wave, vector, *windows[name.split()[1]]) for name, vector in crowbar.items()}
    switched = sum(capacitance(node) for node in ("Q", "QB", "Y")) + load
    hand = vdd ** 2 * switched + vdd * (pulses["extracted set"][1] + pulses["extracted clear"][1])
    crowbar_schematic = vdd * (pulses["schematic set"][0] + pulses["schematic clear"][0])
    print(f"VPWR per toggling cycle: figure {figure * 1e15:.2f} fJ  second {found['energy_e'] * 1e15:.2f} fJ  "
          f"hand {hand * 1e15:.2f} fJ (switched {switched * 1e15:.2f} fF, crowbar "
          f"{pulses['extracted set'][1] * 1e15:.2f} and {pulses['extracted clear'][1] * 1e15:.2f} fC by hand, "
          f"{pulses['extracted set'][0] * 1e15:.2f} and {pulses['extracted clear'][0] * 1e15:.2f} fC integrated)  "
          f"delay {delay * 1e12:.1f} ps, second {second * 1e12:.1f} ps")
    print(f"schematic, no load: VPWR {found['energy_s'] * 1e15:.2f} fJ, crowbar {crowbar_schematic * 1e15:.2f} fJ "
          f"per toggling cycle, against {REVIEW_SHORT_CIRCUIT * 1e15:.1f} fJ from the review")
    assert 0.7 * figure < hand < figure
    assert crowbar_schematic > 2 * REVIEW_SHORT_CIRCUIT


# ----------------------------------------------------------------------
# Leakage and chain levels
# ----------------------------------------------------------------------

def plain_deck(folder, corner, lines, control):
    """A deck with the kit's models, the extracted latch and the given sources, run in folder."""
    models = kits.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    text = "\n".join([f"* {CELL} at {corner.name}", f'.lib "{models}" {corner.process}', f".temp {corner.temp:g}",
                      f'.include "{(EXTRACTED / (CELL + ".spice")).resolve()}"',
                      f"vpwr vpwr 0 {corner.vdd:g}", f"vpb vpb 0 {corner.vdd:g}",
                      f"xdut a a_n y 0 0 vpb vpwr {CELL}", *lines, ".control", "set num_threads=1", *control,
                      "quit", ".endc", ".end"]) + "\n"
    return char.ngspice(text, folder)


@pytest.mark.parametrize("when, q", [("!A & !A_N & Y", 1), ("!A & !A_N & !Y", 0)])
def test_leakage_of_a_null_state_against_an_operating_point(measured_tt, tmp_path, when, q):
    """Both rails at 0 V, the state chosen by a nodeset, every source's power from print."""
    corner = char.corner("tt_025C_1v80")
    vdd = corner.vdd
    text = plain_deck(tmp_path / "state", corner,
                      ["va a 0 0", "van a_n 0 0", f".nodeset v(xdut.q)={q * vdd:g} v(xdut.qb)={(1 - q) * vdd:g}",
                       ".option gmin=1e-15 abstol=1e-15 reltol=1e-4"],
                      ["op", "print v(y) i(vpwr) i(vpb) i(va) i(van)"])
    printed = {name: float(value) for name, value in re.findall(rf"^(\S+) = ({char.NUMBER})$", text, re.M)}
    assert set(printed) >= {"v(y)", "i(vpwr)", "i(vpb)"}, text[-2000:]
    assert printed["v(y)"] == near(q * vdd, 1e-3) if q else abs(printed["v(y)"]) < 1e-3
    watts = -vdd * (printed["i(vpwr)"] + printed["i(vpb)"])
    print(f"{when}: {measured_tt['leakage'][when] * 1e12:.4f} pW measured, {watts * 1e12:.4f} pW at the operating point")
    assert measured_tt["leakage"][when] == near(watts, 0.01)


RESIDUAL = 0.77     # V, on the rail that was high, as PC reaches 0 in a chain
DIP      = -0.43    # V, on the rail that was low, during the PC fall


def chain_rail(values, high, vdd):
    """A rail from an ECRL gate in a chain that gives values, one a period, high where it equals high.

    A high rail ramps from where it stands to vdd and back down to the
    residual. A low one is pulled to 0 V by its tree in the first 5 ns of
    the period and dips below VGND as PC falls.
    """
    points, level = [(0, DIP)], DIP
    for period, value in enumerate(values):
        start = 100 * period
        if value == high:
            points += [(start, level), (start + 25, vdd), (start + 50, vdd), (start + 75, RESIDUAL)]
            level = RESIDUAL
        else:
            points += [(start, level), (start + 5, 0), (start + 50, 0), (start + 75, DIP)]
            level = DIP
    return points


@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_latch_holds_through_null_at_chain_levels(tmp_path, corner_name):
    """Row T5 of the design review: Y at the end of every null interval,
    with the set rail at its residual and the other below VGND."""
    corner = char.corner(corner_name)
    vdd = corner.vdd
    values = [0, 1, 1, 0, 0, 1, 0]
    looks = [f"meas tran y{period} find v(y) at={100 * period + 99}n" for period in range(len(values))]
    text = plain_deck(tmp_path / corner_name, corner,
                      [f"va a 0 {pwl(chain_rail(values, 1, vdd))}", f"van a_n 0 {pwl(chain_rail(values, 0, vdd))}",
                       "cy y 0 2f", ".option method=gear reltol=1e-4"],
                      [f"tran 0.1n {100 * len(values)}n 0 0.2n", *looks])
    found = {int(period): float(value) for period, value in re.findall(rf"^y(\d+)\s*=\s*({char.NUMBER})", text, re.M)}
    assert sorted(found) == list(range(len(values))), text[-2000:]
    print(corner_name, " ".join(f"{found[period]:.3f}" for period in sorted(found)))
    for period, value in enumerate(values):
        if value:
            assert found[period] >= 0.9 * vdd, (period, found[period])
        else:
            assert found[period] <= 0.1 * vdd, (period, found[period])
