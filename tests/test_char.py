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

