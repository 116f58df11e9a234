# ----------------------------------------------------------------------
# test_char.py   Characterisation measures and their failures
# ----------------------------------------------------------------------

import math

import pytest

from eladia import cells, char
from eladia.build import ROOT

EXTRACTED = ROOT / "build" / "extracted"

# Hand figures of one nfet_01v8 gate, W 0.42 um by L 0.15 um
EPSILON_OX = 3.9 * 8.854e-12      # F/m
OXIDE      = 4.148e-9             # m, toxe of the kit's model card
GATE_AREA  = 0.42e-6 * 0.15e-6    # m2


# ----------------------------------------------------------------------
# Slew and ramp
# ----------------------------------------------------------------------

def test_slew_gives_ramp_by_the_header_thresholds():
    assert char.ramp(3e-9) == pytest.approx(3e-9 / 0.6)
    assert char.ramp(15e-9) == pytest.approx(25e-9)

    wide = dict(char.THRESHOLDS, slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0)
    assert char.ramp(3e-9, "rise", wide) == pytest.approx(3e-9 / 0.8)
    narrow = dict(char.THRESHOLDS, slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)
    assert char.ramp(3e-9, "fall", narrow) == pytest.approx(3e-9 / 0.4)
    derated = dict(char.THRESHOLDS, slew_derate_from_library=0.5)
    assert char.ramp(3e-9, "rise", derated) == pytest.approx(3e-9 * 0.5 / 0.6)


def test_slew_past_the_index_fails():
    assert char.ramp(char.SLEWS[-1]) > 0
    with pytest.raises(char.CharError, match="outside the index"):
        char.ramp(char.SLEWS[-1] * 1.001)
    with pytest.raises(char.CharError):
        char.ramp(0.0)


def test_thresholds_are_read_from_a_liberty_header():
    header = "\n".join(f"    {key} : {value:g};" for key, value in char.THRESHOLDS.items())
    assert char.thresholds_from_liberty(header) == char.THRESHOLDS

    other = header.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90")
    read = char.thresholds_from_liberty(other)
    assert char.ramp(7e-9, "rise", read) == pytest.approx(7e-9 / 0.7)

    with pytest.raises(char.CharError, match="slew_lower_threshold_pct_fall"):
        char.thresholds_from_liberty(header.replace("slew_lower_threshold_pct_fall", "slew_lower_pct_fall"))


def test_a_ramp_that_overruns_a_quarter_period_fails():
    narrow = dict(char.THRESHOLDS, slew_lower_threshold_pct_rise=30.0, slew_upper_threshold_pct_rise=70.0,
                  slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)
    corner = char.Corner("tt_025C_1v80", "tt", 1.8, 25)
    with pytest.raises(char.CharError, match="quarter period"):
        char.arc_runs(cells.cell("el_ecrl_buf_1"), corner, slews=(15e-9,), loads=(char.NOMINAL_LOAD,),
                      thresholds=narrow)


def test_corners_come_from_the_limits():
    assert char.corner("ss_100C_1v60") == char.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    with pytest.raises(char.CharError, match="unknown corner"):
        char.corner("nokit_025C_1v80")


# ----------------------------------------------------------------------
# Worst of several states
# ----------------------------------------------------------------------

def edge(delay, transition=1e-9):
    return char.Edge(delay, transition, "rails", "rails")


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_gives_the_delay_and_its_transition(order):
    states = [({"name": "fast", "null": False}, edge(1e-9, 3e-9)),
              ({"name": "slow", "null": False}, edge(2e-9, 1e-9))][::order]
    state, found = char.slowest(states)
    assert state["name"] == "slow"
    assert (found.delay, found.transition) == (2e-9, 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_is_taken_among_held_inputs(order):
    states = [({"name": "null", "null": True}, edge(5e-9)),
              ({"name": "held", "null": False}, edge(2e-9))][::order]
    assert char.slowest(char.held_states(states))[0]["name"] == "held"
    assert char.slowest(states)[0]["name"] == "null"


def test_no_state_is_no_figure():
    with pytest.raises(char.CharError):
        char.slowest([])


# ----------------------------------------------------------------------
# Output of ngspice
# ----------------------------------------------------------------------

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_missing_output_file_fails(tmp_path):
    with pytest.raises(char.CharError, match="wrote no"):
        char.read_wave(tmp_path / "arc0.txt", ("v(y)",), 1e-9)


def test_a_garbled_measurement_line_fails(tmp_path):
    good = ["time v(y)", "0 0", "5e-10 0.9", "1e-9 1.8"]
    assert char.read_wave(write(tmp_path / "good.txt", good), ("v(y)",), 1e-9)["v(y)"] == [0, 0.9, 1.8]

    for name, lines in {"letters": good[:2] + ["5e-10 0.9x"] + good[3:],
                        "short":   good[:2] + ["5e-10"] + good[3:],
                        "nan":     good[:2] + ["5e-10 nan"] + good[3:],
                        "names":   ["time v(y_n)"] + good[1:],
                        "end":     good[:3]}.items():
        with pytest.raises(char.CharError):
            char.read_wave(write(tmp_path / f"{name}.txt", lines), ("v(y)",), 1e-9)


def test_an_ngspice_error_fails(tmp_path):
    deck = "* bad deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nnosuchcommand\nquit\n.endc\n.end\n"
    with pytest.raises(char.CharError, match="ngspice"):
        char.ngspice(deck, tmp_path / "error")


def test_a_failed_measure_fails(tmp_path):
    deck = ("* failed measure\nr1 a 0 1k\nv1 a 0 pwl(0 0 1n 1)\n.control\ntran 10p 1n\n"
            "meas tran late when v(a)=2\nquit\n.endc\n.end\n")
    with pytest.raises(char.CharError, match="failed"):
        char.ngspice(deck, tmp_path / "measure")


# ----------------------------------------------------------------------
# One small deck: capacitance and delay
# ----------------------------------------------------------------------

def buffer():
    cell = cells.cell("el_ecrl_buf_1")
    return cell, char.corner("tt_025C_1v80"), char.read_netlist(EXTRACTED / f"{cell.name}.spice", cell)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """el_ecrl_buf_1 at tt: a toggling run at the slowest slew with every device probed."""
    cell, corner, netlist = buffer()
    check = char.check_run(cell, corner, netlist)
    waves = list(char.session(cell, corner, netlist, [check], tmp_path_factory.mktemp("nominal")))
    return {"check": waves[-1]}


@pytest.fixture(scope="module")
def nominal(deck):
    cell, corner, netlist = buffer()
    run, wave = deck["check"]
    return cell, corner, netlist, run, wave


def test_input_capacitance_near_one_gate_and_its_wiring(nominal):
    cell, corner, netlist, run, wave = nominal
    wiring = sum(farads for first, second, farads in netlist.capacitors if "a" in (first, second))
    gate = EPSILON_OX / OXIDE * GATE_AREA
    hand = gate + wiring
    assert 0.4e-15 < gate < 0.7e-15 and 0.1e-15 < wiring < 0.5e-15

    measured = char.capacitances(cell, wave, run, corner.vdd)["A"]
    assert measured
    for value in measured:
        assert 0.7 < value / hand < 1.4


def test_delay_at_the_slowest_slew_against_a_hand_estimate(nominal):
    """Y follows PC up once PC is past the hvt pull-up's threshold, which its
    n-well on VPWR keeps near the middle of the swing. Y then crosses the middle
    0.1 V to 0.5 V of PC after PC did, so the delay is that share of the ramp.
    On the way down the pull-up is wide open and Y stays close behind PC."""
    cell, corner, netlist, run, wave = nominal
    duration, vdd = run.label["ramp"], corner.vdd
    assert duration == pytest.approx(char.QUARTER)

    found = {(pin, kind): trace.edge(char.STEP, vdd) for pin, kind, _, trace in char.traces(cell, wave, run)}
    assert set(found) == {("Y", "rise"), ("Y", "fall")}
    rise, fall = found["Y", "rise"], found["Y", "fall"]

    low, high = 0.1 / vdd * duration, 0.5 / vdd * duration
    assert low < rise.delay < high
    assert rise.delay_on == "rails"
    assert not low < fall.delay < high
    assert 0 < fall.delay < 0.05 * duration

    start = (char.PERIODS - 1) * char.PERIOD + char.QUARTER
    with pytest.raises(char.CharError):
        char.output_edge(wave, "v(y)", False, start, duration, start + 2 * char.QUARTER, start + duration, vdd)



# ----------------------------------------------------------------------
# Static input
# ----------------------------------------------------------------------

def converter():
    return cells.cell("el_cmos2ad_1"), char.corner("tt_025C_1v80")


def test_a_static_input_has_no_complement_and_no_null():
    cell, _ = converter()
    assert cell.statics == ("A",) and char.pairs(cell) == []
    assert char.vectors(cell) == [{"A": 0}, {"A": 1}]
    assert char.rails(cell, {"A": 1}) == {"A": 1}
    assert char.source_names(cell) == ["vpc", "va"]

    buffer_cell = cells.cell("el_ecrl_buf_1")
    assert buffer_cell.statics == () and char.pairs(buffer_cell) == [("A", "A_N")]
    assert char.rails(buffer_cell, {"A": 1}) == {"A": 1, "A_N": 0}


def test_a_static_input_gives_held_scenarios_that_carry_the_energy():
    cell, _ = converter()
    found = char.scenarios(cell)
    assert [scenario.name for scenario in found] == ["held A=1 / A=0 / A=1", "held A=0 / A=1 / A=0",
                                                     "held A=0 / A=0 / A=0", "held A=1 / A=1 / A=1"]
    assert all(scenario.metered and not scenario.null for scenario in found)
    assert all(len(scenario.sequence) == char.PERIODS for scenario in found)

    # The ECRL gates keep their energy on the four-phase runs alone
    for scenario in char.scenarios(cells.cell("el_ecrl_nand2_1")):
        assert scenario.metered == scenario.null


@pytest.mark.parametrize("slew", [char.SLEWS[0], char.SLEWS[-1]])
def test_a_static_input_moves_only_in_wait_and_keeps_its_level(slew):
    cell, corner = converter()
    duration, vdd = char.ramp(slew), corner.vdd
    scenario = char.scenarios(cell)[0]
    sources = char.scenario_sources(cell, scenario, duration, vdd)
    assert set(sources) == {"vpc", "va"}
    level = char.Wave([time for time, _ in sources["va"]], {"v": [volts for _, volts in sources["va"]]})
    for period, vector in enumerate(scenario.sequence):
        start = period * char.PERIOD
        for time in (start + char.QUARTER, start + 2 * char.QUARTER, start + 3 * char.QUARTER):
            assert char.at(level, "v", min(time, level.time[-1])) == vector["A"] * vdd
    for time, _ in sources["va"][1:]:
        assert time % char.PERIOD <= char.STATIC * (1 + 1e-9)


def test_a_static_input_is_raced_by_a_flip_on_each_edge_and_nothing_else():
    cell, corner = converter()
    found = char.races(cell)
    assert [(race.kind, race.rail, race.vector, race.previous) for race in found] == \
        [("flip", "A", {"A": 1}, {"A": 0}), ("flip", "A", {"A": 0}, {"A": 1})]

    duration, vdd, offset = char.ramp(15e-9), corner.vdd, 2e-9
    for race in found:
        start, end = char.race_sources(cell, race, duration, vdd, offset)["va"][-2:]
        middle = char.crossing_time(char.PERIOD + char.QUARTER, duration, "rise")
        assert (start[0] + end[0]) / 2 == pytest.approx(middle - offset)
        assert end[0] - start[0] == pytest.approx(duration)
        assert (start[1], end[1]) == (race.previous["A"] * vdd, race.vector["A"] * vdd)


def test_xor2_races_every_rail_from_both_side_states():
    cell = cells.cell("el_ecrl_xor2_1")
    found = char.races(cell)
    assert len(found) == 4 * 2 * len(char.KINDS) == 24
    for rail in cell.inputs:
        sides = [race for race in found if race.rail == rail and race.kind == "flip"]
        other = "B" if rail.startswith("A") else "A"
        assert sorted(race.vector[other] for race in sides) == [0, 1]
        for race in sides:
            assert char.logic(cell, race.vector) != char.logic(cell, race.previous)


def test_xor2_scenarios_toggle_each_vector_and_hold_each_one():
    cell = cells.cell("el_ecrl_xor2_1")
    found = char.scenarios(cell)
    assert len(found) == 20
    for null in (True, False):
        own = [scenario for scenario in found if scenario.null == null]
        toggling = [scenario for scenario in own if scenario.sequence[0] != scenario.sequence[1]]
        assert len(toggling) == 6 and len(own) == 10
        for scenario in toggling:
            assert char.logic(cell, scenario.sequence[0]) != char.logic(cell, scenario.sequence[1])
        last = {char.vector_text(scenario.sequence[-1]) for scenario in toggling}
        assert last == {char.vector_text(vector) for vector in char.vectors(cell)}


# ----------------------------------------------------------------------
# Hold of a static input by the four-phase schedule
# ----------------------------------------------------------------------

@pytest.mark.parametrize("slew, hand", [(15e-9, 62.5e-9), (3e-9, 52.5e-9)])
def test_schedule_hold_runs_from_the_pc_threshold_to_the_end_of_its_fall(slew, hand):
    """PC rises at a quarter period over a ramp R = slew / 0.6 and falls a half
    period later. From the 50% point of the rise, at T/4 + R/2, to the end of
    the fall, at 3T/4 + R, is T/2 + R/2: 50 + 12.5 ns at 15 ns, 50 + 2.5 ns at 3 ns."""
    assert char.schedule_hold(slew) == pytest.approx(hand, rel=1e-12)


def test_schedule_hold_follows_the_header_thresholds():
    wide = dict(char.THRESHOLDS, slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0,
                input_threshold_pct_rise=40.0)
    assert char.schedule_hold(8e-9, wide) == pytest.approx(50e-9 + 10e-9 - 0.4 * 10e-9, rel=1e-12)


def test_schedule_hold_past_the_index_fails():
    with pytest.raises(char.CharError, match="outside the index"):
        char.schedule_hold(char.SLEWS[-1] * 1.001)


def test_schedule_holds_cover_each_static_input_at_every_slew():
    cell, _ = converter()
    found = char.schedule_holds(cell, char.SLEWS)
    assert sorted(found) == [("hold", "A", row) for row in range(len(char.SLEWS))]
    assert found[("hold", "A", 4)] == [("schedule", pytest.approx(62.5e-9))]
    assert char.schedule_holds(cells.cell("el_ecrl_buf_1"), char.SLEWS) == {}


# ----------------------------------------------------------------------
# Constraints of one edge of a static input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_each_edge_takes_the_hardest_state_that_ends_at_its_level(order):
    found = [("A=1", -0.4e-9), ("A=0", 0.3e-9), ("A=1", 0.1e-9), ("A=0", -0.2e-9)][::order]
    assert char.largest(char.at_level(found, "A", 1)) == ("A=1", 0.1e-9)
    assert char.largest(char.at_level(found, "A", 0)) == ("A=0", 0.3e-9)
    assert char.at_level(found, "A", None) == found


def test_an_edge_with_no_state_or_a_garbled_state_fails():
    with pytest.raises(char.CharError, match="no side state"):
        char.largest(char.at_level([("A=1", 0.1e-9)], "A", 0))
    with pytest.raises(char.CharError, match="gives no level of A"):
        char.at_level([("B=1", 0.1e-9)], "A", 1)
    with pytest.raises(char.CharError, match="gives no level of A"):
        char.at_level([("A1", 0.1e-9)], "A", 1)


def converter_measured(setups):
    """Figures of el_cmos2ad_1 on one slew and one load, with these flip setups as (state, s)."""
    cell, corner = converter()
    slews, loads = [15e-9], [char.NOMINAL_LOAD]
    state = {"vector": {"A": 1}, "previous": {"A": 0}, "null": False}
    edges = {(pin, kind, 0, 0): [(state, edge(1e-9))] for pin in cell.outputs for kind in ("rise", "fall")}
    scenario = "held A=1 / A=0 / A=1"
    figure = {"pc": 5e-15, "vpwr": 3e-15, "inputs": 0.0, "total": 8e-15}
    constraints = {("flip", "A", 0): setups} | char.schedule_holds(cell, slews)
    return {"cell": cell.name, "corner": corner, "slews": slews, "loads": loads, "area": 6.2,
            "edges": edges, "constraints": constraints, "energy": {(0, 0): [(scenario, figure)]},
            "balance": {(0, scenario): {"figure": 8e-15, "check": 8e-15}},
            "charge": {"A": [2e-15], "PC": [2e-15]}, "leakage": {"A & PC": 8e-12}}


@pytest.mark.parametrize("order", [1, -1])
def test_setup_of_a_static_input_keeps_its_two_edges_apart(order):
    setups = [("A=1", -7.4e-9), ("A=0", -7.3e-9)][::order]
    found = char.liberty_figures(converter_measured(setups))["constraints"]
    assert set(found) == {"A"}
    assert found["A"]["setup_rising"]["rise"] == [pytest.approx(-7.4)]
    assert found["A"]["setup_rising"]["fall"] == [pytest.approx(-7.3)]
    assert found["A"]["hold_rising"] == [pytest.approx(62.5)]


def test_a_static_input_with_one_edge_missing_fails():
    with pytest.raises(char.CharError, match="no side state"):
        char.liberty_figures(converter_measured([("A=1", -7.4e-9)]))


def test_a_converter_netlist_with_a_complement_port_fails(tmp_path):
    cell, _ = converter()
    path = tmp_path / "el_cmos2ad_1.spice"
    path.write_text(".subckt el_cmos2ad_1 A A_N PC Y Y_N VGND VNB VPB VPWR\n"
                    "X0 VGND A_N Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends el_cmos2ad_1\n")
    with pytest.raises(char.CharError, match="differ from the schematic's A PC Y Y_N"):
        char.read_netlist(path, cell)
