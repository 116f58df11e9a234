# ----------------------------------------------------------------------
# test_figures.py   Liberty figures of the buffer, measured again
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess

import pytest

from eladia import cells, char, liberty
from eladia import kit as kits
from eladia.build import ROOT

EXTRACTED = ROOT / "build" / "extracted"
COMMITTED = ROOT / "lib" / "eladia__tt_025C_1v80.lib"
CELL      = "el_ecrl_buf_1"
CORNER    = "tt_025C_1v80"

# Every slew keeps the settling time and the median charges on the runs of
# the committed tables, and the first two loads hold the nominal one.
SLEWS = char.SLEWS
LOADS = char.LOADS[:2]

# The Liberty file keeps six significant figures
CLOSE = 1e-4

TABLES = {
    "cell_rise":       "rising_edge",
    "rise_transition": "rising_edge",
    "cell_fall":       "falling_edge",
    "fall_transition": "falling_edge",
}


def buffer():
    return cells.cell(CELL), char.corner(CORNER)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """el_ecrl_buf_1 at tt on the reduced grid, in one ngspice session."""
    _, corner = buffer()
    return char.measure(CELL, corner, EXTRACTED, tmp_path_factory.mktemp("measure"), SLEWS, LOADS)


@pytest.fixture(scope="module")
def figures(measured):
    return char.liberty_figures(measured)


@pytest.fixture(scope="module")
def committed():
    cell = liberty.read(COMMITTED.read_text()).first("cell", CELL)
    assert cell is not None, f"{COMMITTED.name} holds no {CELL}"
    return cell


# ----------------------------------------------------------------------
# Against the committed Liberty file
# ----------------------------------------------------------------------

def position(index, value):
    found = [at for at, each in enumerate(index) if math.isclose(each, value, rel_tol=1e-9)]
    assert len(found) == 1, f"{value} is not once in the committed index {index}"
    return found[0]


def committed_table(cell, pin, table):
    timing = [group for group in cell.first("pin", pin).all("timing")
              if group.attributes.get("timing_type") == TABLES[table]]
    assert len(timing) == 1, f"{pin} has {len(timing)} {TABLES[table]} arcs"
    found = timing[0].first(table)
    assert found is not None, f"the {TABLES[table]} arc of {pin} has no {table}"
    return found


def test_grid_lies_in_the_committed_index(figures, committed):
    table = committed_table(committed, "Y", "cell_rise")
    slews, loads = table.numbers("index_1"), table.numbers("index_2")
    assert [position(slews, slew) for slew in figures["slews"]] == [0, 1, 2, 3, 4]
    assert [position(loads, load) for load in figures["loads"]] == [0, 1]


@pytest.mark.parametrize("pin", ["Y", "Y_N"])
@pytest.mark.parametrize("table", list(TABLES))
def test_arcs_match_the_committed_tables(figures, committed, pin, table):
    found = committed_table(committed, pin, table)
    slews, loads = found.numbers("index_1"), found.numbers("index_2")
    values = found.numbers("values")
    assert len(values) == len(slews) * len(loads)

    measured = figures["arcs"][pin][table]
    for row, slew in enumerate(figures["slews"]):
        for column, load in enumerate(figures["loads"]):
            expected = values[position(slews, slew) * len(loads) + position(loads, load)]
            assert measured[row][column] == pytest.approx(expected, rel=CLOSE), (slew, load)


def test_capacitance_matches_the_committed_pins(figures, committed):
    assert set(figures["capacitance"]) == {"A", "A_N", "PC"}
    for pin, value in figures["capacitance"].items():
        expected = float(committed.first("pin", pin).attributes["capacitance"])
        assert value == pytest.approx(expected, rel=CLOSE), pin


def test_leakage_matches_the_committed_states(figures, committed):
    expected = {group.attributes["when"]: float(group.attributes["value"])
                for group in committed.all("leakage_power")}
    assert set(figures["leakage"]) == set(expected)
    for when, value in figures["leakage"].items():
        assert value == pytest.approx(expected[when], rel=CLOSE), when


def test_energy_and_constraints_are_given(figures):
    reduced = liberty.figures(figures)
    assert len(reduced["energy"]) == len(SLEWS)
    assert all(value > 0 for value in reduced["energy"])
    for rail in ("A", "A_N"):
        found = reduced["constraints"][rail]
        assert all(len(found["setup_rising"][edge]) == len(SLEWS) for edge in ("rise", "fall"))
        assert all(value > 0 for edge in ("rise", "fall") for value in found["hold_rising"][edge])
    assert liberty.read(liberty.library_text([figures])).first("cell", CELL) is not None


# ----------------------------------------------------------------------
# Leakage against an operating point of its own
# ----------------------------------------------------------------------

def operating_point(folder, cell, corner, levels):
    """Output levels and source currents of one DC state, from a deck written here."""
    models = kits.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    volts = {pin.lower(): level * corner.vdd for pin, level in levels.items()}
    volts |= {"vpwr": corner.vdd, "vpb": corner.vdd, "vgnd": 0.0, "vnb": 0.0}
    probes = [f"v({pin.lower()})" for pin in cell.outputs] + [f"i(v{node})" for node in volts]

    lines = [f"* {cell.name} at one DC state",
             f'.lib "{models}" {corner.process}',
             f".temp {corner.temp:g}",
             ".option seed=1 gmin=1e-15 abstol=1e-15 reltol=1e-4",
             f'.include "{EXTRACTED / (cell.name + ".spice")}"',
             "xdut " + " ".join(port.lower() for port in cell.all_ports) + f" {cell.name}"]
    lines += [f"v{node} {node} 0 {level:g}" for node, level in volts.items()]
    lines += [".control", "op", "print " + " ".join(probes), "quit", ".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "state.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "state.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)},
                          stdin=subprocess.DEVNULL, timeout=char.TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"^\s*(error|fatal)\b", done.stdout + done.stderr, re.I | re.M), done.stdout

    printed = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M))
    assert set(probes) <= set(printed), done.stdout
    return volts, {probe: float(printed[probe]) for probe in probes}


def test_leakage_of_one_state_against_an_operating_point(figures, tmp_path):
    """A & !A_N & PC, a PC-high state, which leaks far more than a PC-low
    one, so a swapped PC shows. The sources are DC, and the currents come
    from print and not from wrdata."""
    cell, corner = buffer()
    volts, found = operating_point(tmp_path / "state", cell, corner, {"A": 1, "A_N": 0, "PC": 1})
    assert found["v(y)"] > 0.9 * corner.vdd
    assert found["v(y_n)"] < 0.1 * corner.vdd

    currents = [found[f"i(v{node})"] for node in volts]
    assert abs(sum(currents)) < 1e-3 * sum(abs(current) for current in currents)
    watts = -sum(level * found[f"i(v{node})"] for node, level in volts.items())
    assert watts > 0
    assert figures["leakage"]["A & !A_N & PC"] == pytest.approx(watts * char.NW, rel=0.01)


# ----------------------------------------------------------------------
# Leakage of one state, by hand
# ----------------------------------------------------------------------

def leak_run(vector, pc):
    cell, corner = buffer()
    return next(run for run in char.leak_runs(cell, corner)
                if run.label["vector"] == vector and run.label["pc"] == pc)


def dc_wave(run, given):
    values = {probe: [0.0] for probe in run.probes}
    for probe, value in given.items():
        values[probe] = [value]
    return char.Wave([0.0], values)


CURRENTS = {"i(vpc)": -1e-12, "i(vpwr)": -2e-12, "i(vpb)": -3e-12, "i(va)": -4e-12, "i(va_n)": -5e-12}


@pytest.mark.parametrize("pc, watts", [(1, 1.8 * 10e-12), (0, 1.8 * 9e-12)])
def test_leakage_is_the_power_of_every_source_at_its_level(pc, watts):
    cell, corner = buffer()
    run = leak_run({"A": 1}, pc)
    wave = dc_wave(run, {"v(y)": pc * corner.vdd, **CURRENTS})
    assert char.leakage(cell, wave, run, corner.vdd) == pytest.approx(watts)


@pytest.mark.parametrize("pc, low, high", [(1, 0.1, 0.9), (0, 0.1, 0.0)])
def test_leakage_state_at_its_limits_passes(pc, low, high):
    cell, corner = buffer()
    run = leak_run({"A": 1}, pc)
    wave = dc_wave(run, {"v(y)": high * corner.vdd, "v(y_n)": low * corner.vdd})
    assert char.leakage(cell, wave, run, corner.vdd) == 0.0


@pytest.mark.parametrize("pc, low, high", [(1, 0.1, 0.9 - 1e-3), (1, 0.1 + 1e-3, 0.9), (0, 0.1 + 1e-3, 0.0)])
def test_a_lost_state_fails(pc, low, high):
    cell, corner = buffer()
    run = leak_run({"A": 1}, pc)
    wave = dc_wave(run, {"v(y)": high * corner.vdd, "v(y_n)": low * corner.vdd})
    with pytest.raises(char.CharError, match=f"A=1 PC={pc} lost its state"):
        char.leakage(cell, wave, run, corner.vdd)


def test_a_wave_lacking_a_probe_fails():
    cell, corner = buffer()
    run = leak_run({"A": 1}, 1)
    wave = dc_wave(run, {"v(y)": corner.vdd})
    del wave.values["i(vpb)"]
    with pytest.raises(char.CharError, match=r"holds no i\(vpb\)"):
        char.leakage(cell, wave, run, corner.vdd)


# ----------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------

NS = 1e-9


class Given:
    """A trace whose edge is given, with a transition that may grow with the step."""

    def __init__(self, delay, transition, growth=0.0):
        self.delay, self.transition, self.growth = delay, transition, growth

    def edge(self, step, vdd, thresholds=char.THRESHOLDS):
        return char.Edge(self.delay, self.transition + self.growth * step, "rails", "rails")


def held(name="held"):
    return {"name": name, "null": False}


def nulled():
    return {"name": "null", "null": True}


def settle(tables, columns=1):
    return char.settle_steps(tables, SLEWS, LOADS[:columns], 1.8)


def test_settling_time_is_four_delays_and_five_transitions():
    steps = settle({("Y", "rise", 0, 0): [(held(), Given(1 * NS, 0.5 * NS))]})
    assert steps == {0: pytest.approx(6.5 * NS)}


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_follows_the_slowest_state(order):
    states = [(held("slow"), Given(1 * NS, 0.5 * NS)), (held("fast"), Given(0.5 * NS, 3 * NS))][::order]
    assert settle({("Y", "rise", 0, 0): states}) == {0: pytest.approx(6.5 * NS)}


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_takes_the_worst_pin_and_edge(order):
    tables = [(("Y", "rise", 0, 0), [(held(), Given(1 * NS, 0.5 * NS))]),
              (("Y_N", "fall", 0, 0), [(held(), Given(2 * NS, 1 * NS))])][::order]
    assert settle(dict(tables)) == {0: pytest.approx(13 * NS)}


def test_settling_time_ignores_null_inputs_and_later_slews():
    tables = {("Y", "rise", 0, 0): [(nulled(), Given(3 * NS, 3 * NS)), (held(), Given(1 * NS, 0.5 * NS))],
              ("Y", "rise", 1, 0): [(held(), Given(5 * NS, 5 * NS))]}
    assert settle(tables) == {0: pytest.approx(6.5 * NS)}


def test_settling_time_is_kept_for_each_load():
    tables = {("Y", "rise", 0, 0): [(held(), Given(1 * NS, 0.5 * NS))],
              ("Y", "rise", 0, 1): [(held(), Given(2 * NS, 1 * NS))]}
    assert settle(tables, columns=2) == {0: pytest.approx(6.5 * NS), 1: pytest.approx(13 * NS)}


@pytest.mark.parametrize("delay, transition, step", [(0.1, 0.1, char.STEP / NS), (0.3, 0.2, 2.2)])
def test_settling_time_is_at_least_the_least_step(delay, transition, step):
    steps = settle({("Y", "rise", 0, 0): [(held(), Given(delay * NS, transition * NS))]})
    assert steps == {0: pytest.approx(step * NS)}


def test_settling_time_solves_a_transition_that_hangs_on_it():
    """step = 4 x 0.5 ns + 5 x (1 ns + 0.02 step), so step = 7 ns / 0.9."""
    steps = settle({("Y", "fall", 0, 0): [(held(), Given(0.5 * NS, 1 * NS, growth=0.02))]})
    assert steps == {0: pytest.approx(7 * NS / 0.9, rel=1e-3)}


def test_settling_time_that_runs_away_fails():
    with pytest.raises(char.CharError, match="does not converge"):
        settle({("Y", "fall", 0, 0): [(held(), Given(0.5 * NS, 0, growth=1.0))]})


def ramp_trace(pin, rising, delay, length, vdd=1.8):
    """A straight output edge across the rails, its middle DELAY after PC's."""
    start, duration = (25 * NS if rising else 75 * NS), 5 * NS
    middle = start + duration / 2 + delay
    levels = [0.0, 0.0, vdd, vdd] if rising else [vdd, vdd, 0.0, 0.0]
    wave = char.Wave([0.0, middle - length / 2, middle + length / 2, start + 50 * NS], {"v": levels})
    return char.Trace(pin, rising, start, duration, start + 50 * NS, wave)


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_of_straight_output_edges(order):
    """Transitions are 0.6 of each ramp, so Y rise gives 4 + 5 x 1.2 = 10 ns
    and Y_N fall 8 + 5 x 0.6 = 11 ns."""
    tables = [(("Y", "rise", 0, 0), [(held(), ramp_trace("Y", True, 1 * NS, 2 * NS))]),
              (("Y_N", "fall", 0, 0), [(held(), ramp_trace("Y_N", False, 2 * NS, 1 * NS))])][::order]
    assert settle(dict(tables)) == {0: pytest.approx(11 * NS)}


def test_settling_time_of_the_run_by_its_definition(measured):
    for column in range(len(LOADS)):
        picked = [char.slowest(char.held_states(states))[1]
                  for (_, _, row, each), states in measured["edges"].items() if row == 0 and each == column]
        assert len(picked) == 4
        expected = max(char.STEP, *(4 * edge.delay + 5 * edge.transition for edge in picked))
        assert measured["steps"][column] == pytest.approx(expected, rel=1e-3), column


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_a_missing_extracted_netlist_fails(tmp_path):
    _, corner = buffer()
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.measure(CELL, corner, tmp_path, tmp_path / "run", SLEWS, LOADS)


@pytest.mark.parametrize("edit, message", [
    (lambda line: line + "q", "cannot read capacitance"),
    (lambda line: "R0 " + " ".join(line.split()[1:3]) + " 10", "cannot read 'R0 "),
])
def test_a_garbled_capacitor_line_fails(tmp_path, edit, message):
    text = (EXTRACTED / f"{CELL}.spice").read_text()
    line = re.search(r"^C\S+ \S+ \S+ \S+$", text, re.M)[0]
    (tmp_path / f"{CELL}.spice").write_text(text.replace(line, edit(line), 1))
    _, corner = buffer()
    with pytest.raises(char.CharError, match=re.escape(message)):
        char.measure(CELL, corner, tmp_path, tmp_path / "run", SLEWS, LOADS)


@pytest.mark.parametrize("old, new, message", [
    (f".subckt {CELL} ", ".subckt el_ecrl_nocell_1 ", f"holds no .subckt {CELL}"),
    (f".subckt {CELL} A A_N ", f".subckt {CELL} A_N A ", "differ from the schematic"),
])
def test_a_garbled_subcircuit_line_fails(tmp_path, old, new, message):
    text = (EXTRACTED / f"{CELL}.spice").read_text()
    assert text.count(old) == 1
    (tmp_path / f"{CELL}.spice").write_text(text.replace(old, new))
    _, corner = buffer()
    with pytest.raises(char.CharError, match=re.escape(message)):
        char.measure(CELL, corner, tmp_path, tmp_path / "run", SLEWS, LOADS)


def test_a_point_without_held_inputs_fails(measured):
    key = ("Y", "rise", 0, 0)
    nulls = [({**state, "null": True}, edge) for state, edge in measured["edges"][key]]
    broken = {**measured, "edges": {**measured["edges"], key: nulls}}
    with pytest.raises(char.CharError, match="no side state shows this edge"):
        char.liberty_figures(broken)
