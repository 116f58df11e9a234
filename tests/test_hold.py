# ----------------------------------------------------------------------
# test_hold.py   Setup and hold boundaries, checked by a second deck
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import pytest

from eladia import cells, char
from eladia import kit as kits
from eladia.build import ROOT

EXTRACTED = ROOT / "build" / "extracted"
CLAIMED   = 10e-12      # s, the stated resolution of the search

# ----------------------------------------------------------------------
# Races and side states
# ----------------------------------------------------------------------

def test_only_deciding_side_states_are_raced():
    nand = cells.cell("el_ecrl_nand2_1")
    assert char.deciding(nand, "A", {"B": 1})
    assert not char.deciding(nand, "A", {"B": 0})
    races = char.races(nand)
    assert {(race.rail, race.vector["B"]) for race in races if race.rail in ("A", "A_N")} == {("A", 1), ("A_N", 1)}


@pytest.mark.parametrize("order", [1, -1])
def test_hardest_constraint_wins(order):
    found = [("A=1 B=0", -0.4e-9), ("A=1 B=1", 0.1e-9)][::order]
    assert char.largest(found) == ("A=1 B=1", 0.1e-9)


def test_no_side_state_is_no_constraint():
    with pytest.raises(char.CharError):
        char.largest([])


@pytest.mark.parametrize("kind, sense", [("hold", 1), ("null", -1), ("flip", -1)])
def test_rail_edge_is_timed_from_the_middle_of_the_pc_ramp(kind, sense):
    cell = cells.cell("el_ecrl_buf_1")
    race = next(race for race in char.races(cell) if race.kind == kind and race.rail == "A")
    duration, vdd, offset = 0.5e-9, 1.8, 0.3e-9
    start, end = char.race_sources(cell, race, duration, vdd, offset)["va"][-2:]
    middle = char.PERIOD + char.QUARTER + duration / 2
    assert (start[0] + end[0]) / 2 == pytest.approx(middle + sense * offset)
    assert end[0] - start[0] == pytest.approx(duration)
    assert abs(end[1] - start[1]) == pytest.approx(vdd)


# ----------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------

REFERENCE = (10e-9, 11e-9)      # PC threshold, split time of the reference
ALLOWED   = char.PUSH_OUT * 1e-9
SPLIT     = REFERENCE[1]


def test_boundary_lies_where_the_push_out_reaches_its_limit():
    results = [(1e-9, True, SPLIT), (0.5e-9, True, SPLIT + ALLOWED / 2), (0.0, True, SPLIT + 2 * ALLOWED)]
    assert char.boundary(results, REFERENCE) == pytest.approx(1e-9 / 3)


def test_a_push_out_just_past_the_limit_fails_and_just_short_of_it_passes():
    short = [(1e-9, True, SPLIT), (0.5e-9, True, SPLIT + ALLOWED * (1 - 1e-6)), (0.0, False, None)]
    assert char.boundary(short, REFERENCE) == 0.5e-9

    past = [(1e-9, True, SPLIT), (0.5e-9, True, SPLIT + ALLOWED * (1 + 1e-6)), (0.0, False, None)]
    assert char.boundary(past, REFERENCE) == pytest.approx(0.5e-9, abs=1e-15)
    assert char.bracket(past, REFERENCE)[1][0] == 0.5e-9


def test_boundary_stops_at_the_last_offset_that_ends_right():
    results = [(1e-9, True, SPLIT), (0.5e-9, True, SPLIT), (0.0, False, SPLIT)]
    assert char.boundary(results, REFERENCE) == 0.5e-9


@pytest.mark.parametrize("first, second, expected", [
    ((0.5e-9, False, None), (0.25e-9, True, SPLIT + 2 * ALLOWED), 0.75e-9),
    ((0.5e-9, True, SPLIT + 2 * ALLOWED), (0.25e-9, False, None), 0.625e-9),
])
def test_the_failure_with_the_most_slack_sets_the_boundary(first, second, expected):
    results = [(1e-9, True, SPLIT), (0.75e-9, True, SPLIT), first, second, (0.0, True, SPLIT)]
    assert char.boundary(results, REFERENCE) == pytest.approx(expected)


def test_a_boundary_outside_the_sweep_fails():
    with pytest.raises(char.CharError, match="every offset"):
        char.boundary([(1e-9, True, SPLIT), (0.0, True, SPLIT)], REFERENCE)
    with pytest.raises(char.CharError, match="earliest offset"):
        char.boundary([(1e-9, False, None), (0.0, False, None)], REFERENCE)
    with pytest.raises(char.CharError, match="no offset"):
        char.boundary([], REFERENCE)


@pytest.mark.parametrize("results", [
    [(0.0, True, SPLIT), (1e-9, False, None)],
    [(1e-9, True, SPLIT), (1e-9, False, None)],
    [(1e-9, True, SPLIT), (math.nan, False, None)],
    [(1e-9, True, SPLIT), (None, False, None)],
    [(1e-9, True, SPLIT), (0.0, "no", None)],
    [(1e-9, True, SPLIT), (0.0, True, math.inf)],
    [(1e-9, True, SPLIT), (0.0, True)],
    [(1e-9, True, SPLIT), "0.0 True None"],
])
def test_a_garbled_sweep_fails(results):
    with pytest.raises(char.CharError):
        char.boundary(results, REFERENCE)


def test_a_reference_that_never_splits_or_ends_wrong_fails():
    swept = [(1e-9, True, SPLIT), (0.0, False, None)]
    with pytest.raises(char.CharError, match="never split"):
        char.boundary(swept, (REFERENCE[0], None))
    with pytest.raises(char.CharError, match="before PC"):
        char.boundary(swept, (REFERENCE[0], REFERENCE[0] - 1e-9))
    with pytest.raises(char.CharError, match="ends wrong"):
        char.sweep_boundary([(None, False, SPLIT)] + swept, 1e-9)
    with pytest.raises(char.CharError, match="no reference"):
        char.sweep_boundary(swept, 1e-9)


# ----------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------

def sweep(kind, duration, truth, sharp):
    """A synthetic sweep about a boundary at truth. If sharp, the outputs end
    wrong short of it. Else their push-out doubles every 20 ps and reaches the
    limit there."""
    pc_time = char.crossing_time(char.PERIOD + char.QUARTER, duration, "rise")
    split = pc_time + 1e-9
    allowed = char.PUSH_OUT * 1e-9

    def result(offset):
        if not sharp:
            return (offset, True, split + allowed * 2 ** min((truth - offset) / 20e-12, 60))
        return (offset, True, split) if offset >= truth else (offset, False, None)

    race = char.Race(kind, "A", {"A": 1}, {"A": 0})
    found = char.Sweep(race, 0, duration, [(None, True, split)])
    found.add([result(offset) for offset in char.offsets(kind, duration)])
    return found, result


@pytest.mark.parametrize("sharp", [True, False])
@pytest.mark.parametrize("kind, slew, index, share", [
    ("hold", 0.3e-9, 3, 0.37), ("hold", 15e-9, 4, 0.61), ("hold", 15e-9, 2, 0.13),
    ("null", 15e-9, 5, 0.71), ("flip", 0.3e-9, 3, 0.29), ("flip", 7e-9, 5, 0.53),
])
def test_refinement_brings_the_boundary_within_the_stated_resolution(kind, slew, index, share, sharp):
    duration = char.ramp(slew)
    grid = char.offsets(kind, duration)
    truth = grid[index] - share * (grid[index] - grid[index + 1])
    found, result = sweep(kind, duration, truth, sharp)
    coarse = char.sweep_boundary(found.results, duration)
    calls = []

    def simulate(wanted):
        calls.append(wanted)
        return {key: [result(offset) for offset in points] for key, points in wanted.items()}

    char.refine({"sweep": found}, simulate)
    value = char.sweep_boundary(found.results, duration)
    assert len(calls) <= char.ROUNDS
    if sharp:
        assert truth <= value < truth + CLAIMED
        assert coarse - truth > CLAIMED
    else:
        assert value == pytest.approx(truth, abs=CLAIMED)
        assert abs(coarse - truth) > CLAIMED


def test_refinement_takes_every_sweep_in_each_batch():
    sweeps, results = {}, {}
    for key, truth in enumerate((0.2871e-9, 0.3012e-9, 0.1533e-9)):
        sweeps[key], results[key] = sweep("hold", char.ramp(0.3e-9), truth, True)
    calls = []

    def simulate(wanted):
        calls.append(sorted(wanted))
        return {key: [results[key](offset) for offset in points] for key, points in wanted.items()}

    char.refine(sweeps, simulate)
    assert calls[0] == [0, 1, 2]
    assert len(calls) <= char.ROUNDS


def test_refinement_that_comes_back_short_fails():
    found, result = sweep("hold", char.ramp(15e-9), 2.2683e-9, True)

    def simulate(wanted):
        return {key: [result(offset) for offset in points[1:]] for key, points in wanted.items()}

    with pytest.raises(char.CharError, match="incomplete"):
        char.refine({"sweep": found}, simulate)


def test_refinement_that_cannot_reach_the_resolution_fails():
    found, result = sweep("hold", char.ramp(15e-9), 2.2683e-9, True)

    def simulate(wanted):
        return {key: [result(offset) for offset in points] for key, points in wanted.items()}

    with pytest.raises(char.CharError, match="bracketed only"):
        char.refine({"sweep": found}, simulate, rounds=0)
    with pytest.raises(char.CharError, match="bracketed only"):
        char.finer(1e-9, 0.0, 0)
    assert char.finer(1e-9, 1e-9 - CLAIMED, 0) == []


def test_a_sweep_with_no_boundary_fails_by_name():
    found, result = sweep("hold", char.ramp(0.3e-9), -1e-6, True)
    with pytest.raises(char.CharError, match="hold A at A=1 on a 0.5 ns PC ramp: the cell works at every offset"):
        char.refine({"sweep": found}, lambda wanted: {})


# ----------------------------------------------------------------------
# Second simulation of the hold
# ----------------------------------------------------------------------

VDD   = 1.8
LOAD  = 2e-15
RISE  = 125e-9      # PC's second rise begins
END   = 175e-9      # end of hold, where PC's second fall begins
QUICK = 0.1e-9      # edges of rails outside the race


@dataclass(frozen=True)
class Case:
    """A valid pair after the opposite one, its high rail returning to null after PC rises."""
    cell:  str
    rail:  str
    side:  tuple     # rails of other pairs held high in both periods
    high:  str       # the output that ends high
    slew:  float

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def middle(self):
        return RISE + self.ramp / 2


CASES = [Case("el_ecrl_buf_1", "A", (), "Y", 0.3e-9),
         Case("el_ecrl_buf_1", "A_N", (), "Y_N", 0.3e-9),
         Case("el_ecrl_buf_1", "A", (), "Y", 15e-9),
         Case("el_ecrl_buf_1", "A_N", (), "Y_N", 15e-9),
         Case("el_ecrl_nand2_1", "A", ("B",), "Y_N", 15e-9)]


def opposite(rail):
    return rail[:-2] if rail.endswith("_N") else rail + "_N"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points) + ")"


def pc_wave(ramp):
    """Two PC periods up to the end of hold, rising at 25 ns and 125 ns."""
    return [(0.0, 0.0), (25e-9, 0.0), (25e-9 + ramp, VDD), (75e-9, VDD), (75e-9 + ramp, 0.0),
            (RISE, 0.0), (RISE + ramp, VDD), (END, VDD)]


def rail_wave(case, rail, hold):
    """Levels of one input rail; hold None keeps the pair valid to the end."""
    first = rail == opposite(case.rail) or rail in case.side
    second = rail == case.rail or rail in case.side
    points = [(0.0, 0.0)]
    if first:
        points += [(1e-9, 0.0), (1e-9 + QUICK, VDD), (50e-9, VDD), (50e-9 + QUICK, 0.0)]
    if second:
        points += [(101e-9, 0.0), (101e-9 + QUICK, VDD)]
    if rail == case.rail and hold is not None:
        crossing = case.middle + hold
        points += [(crossing - case.ramp / 2, VDD), (crossing + case.ramp / 2, 0.0)]
    return points + [(END, points[-1][1])]


def second_deck(instances):
    """One transient of every instance side by side: [(case, hold)] with their own sources."""
    models = kits.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    used = sorted({case.cell for case, _ in instances})
    lines = ["* second simulation of the hold", f'.lib "{models}" tt', ".temp 25", ".option seed=1",
             *(f'.include "{EXTRACTED / name}.spice"' for name in used),
             f"vpwr vpwr 0 {VDD}", f"vpb vpb 0 {VDD}", "vgnd vgnd 0 0", "vnb vnb 0 0"]
    for ramp in sorted({case.ramp for case, _ in instances}):
        lines.append(f"vpc{ramp * 1e12:.0f} pc{ramp * 1e12:.0f} 0 {pwl(pc_wave(ramp))}")
    probes = []
    for index, (case, hold) in enumerate(instances):
        cell = cells.cell(case.cell)
        nodes = {"PC": f"pc{case.ramp * 1e12:.0f}", "VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}
        for rail in cell.inputs:
            nodes[rail] = f"{rail.lower()}_{index}"
            lines.append(f"v{rail.lower()}_{index} {nodes[rail]} 0 {pwl(rail_wave(case, rail, hold))}")
        for pin in cell.outputs:
            nodes[pin] = f"{pin.lower()}_{index}"
            lines.append(f"c{pin.lower()}_{index} {nodes[pin]} 0 {LOAD}")
        lines.append(f"x{index} {' '.join(nodes[port] for port in cell.all_ports)} {cell.name}")
        probes += [f"v(y_{index})", f"v(y_n_{index})"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option method=gear reltol=1e-4", f"tran 10p {END:.6g} 100n 20p",
              f"wrdata second.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def verdict(wave, index, case):
    """(outputs end split the right way, time they first split), by the definition."""
    high, low = (f"v({pin.lower()}_{index})" for pin in (case.high, opposite(case.high)))
    time, difference = wave.time, [a - b for a, b in zip(wave[high], wave[low])]
    right = difference[-1] >= char.SWING * VDD and abs(time[-1] - END) < 1e-12
    level = char.SPLIT * VDD
    for before, after, start, stop in zip(difference, difference[1:], time, time[1:]):
        if start >= RISE and before < level <= after:
            return right, start + (stop - start) * (level - before) / (after - before)
    return right, None


def run_second(instances, folder):
    deck, probes = second_deck(instances)
    char.ngspice(deck, folder)
    wave = char.read_wave(folder / "second.txt", probes, END)
    return [verdict(wave, index, case) for index, (case, _) in enumerate(instances)]


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """Holds of the cases from the characteriser: batched sweep, then refinement."""
    corner = char.corner("tt_025C_1v80")
    found = {}
    for name in sorted({case.cell for case in CASES}):
        cell = cells.cell(name)
        netlist = char.read_netlist(EXTRACTED / f"{name}.spice", cell)
        slews = tuple(sorted({case.slew for case in CASES if case.cell == name}))
        folder = tmp_path_factory.mktemp(name)
        sweeps = {}
        runs = char.race_runs(cell, corner, slews=slews, kinds=("hold",))
        for run, wave in char.session(cell, corner, netlist, runs, folder / "sweep"):
            char.record_race(cell, wave, run, corner.vdd, sweeps)
        figures = char.constraint_figures(cell, corner, netlist, folder, sweeps)
        for (_, rail, row), states in figures.items():
            found[(name, rail, slews[row])] = char.largest(states)[1]
    return found


JUST_PAST  = (0.02, 20e-12)      # share of the hold, least time
WELL_SHORT = (0.1, 50e-12)


def margin(hold, share, least):
    return max(share * hold, least)


@pytest.fixture(scope="module")
def second(characterised, tmp_path_factory):
    """Each case as the reference, just past its hold, well short of it, and
    with the hold timed from the start of the PC ramp, in one deck."""
    instances = []
    for case in CASES:
        hold = characterised[(case.cell, case.rail, case.slew)]
        instances += [(case, None), (case, hold + margin(hold, *JUST_PAST)), (case, hold - margin(hold, *WELL_SHORT)),
                      (case, hold - case.ramp / 2)]
    found = run_second(instances, tmp_path_factory.mktemp("second"))
    return {case: found[4 * index:4 * index + 4] for index, case in enumerate(CASES)}


# Cases whose replay disagrees with the characterised hold, each with its reason
HOLD_MISSES = {
    ("el_ecrl_nand2_1", "A", 15e-9): "listed miss: with the two-finger tree the replay just past the "
                                     "characterised hold is pushed out by more than 5% "
                                     "(signoff/pending plan:case:nand2_hold)",
}


def hold_case(case):
    reason = HOLD_MISSES.get((case.cell, case.rail, case.slew))
    marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
    return pytest.param(case, marks=marks, id=f"{case.cell}-{case.rail}-{case.slew * 1e9:g}ns")


@pytest.mark.parametrize("case", [hold_case(case) for case in CASES])
def test_hold_is_met_just_past_it_and_missed_well_short_of_it(case, characterised, second):
    """signoff leaves the hold to the project. A deck of plain sources replays
    it by the definition, with the pair returning to null that long after the
    middle of the PC ramp."""
    hold = characterised[(case.cell, case.rail, case.slew)]
    assert 0 < hold < case.ramp + 1e-9
    (right, reference), *others = second[case]
    assert right and reference is not None

    allowed = char.PUSH_OUT * (reference - case.middle)
    met = [right and split is not None and split - reference <= allowed for right, split in others]
    assert met == [True, False, False]


# ----------------------------------------------------------------------
# Static input of el_cmos2ad_1
# ----------------------------------------------------------------------

CONVERTER = "el_cmos2ad_1"
SETTLED   = 0.1         # of vdd: the output set to 0 stays below this
FLIPPED   = 0.5         # of vdd: the output set to 0 this far above the other reads as the opposite pair
SHORT     = 0.3         # share of the hold by which a move comes too early
NEXT      = 225e-9      # start of PC's third rise, the end of the record
REVIEW    = 0.5e-9      # the circuit review saw the outputs corrupted this soon


@dataclass(frozen=True)
class Move:
    """A of el_cmos2ad_1 moving once from level to 1 - level, its edge centred at time, or staying.

    The edge lasts as long as PC's ramp, as the Liberty tables take it, or
    as long as given.
    """
    slew:  float
    level: int
    time:  float = None
    edge:  float = None

    @property
    def ramp(self):
        return self.slew / 0.6


def move_wave(move):
    level, edge = move.level * VDD, move.edge or move.ramp
    points = [(0.0, level)]
    if move.time is not None:
        points += [(move.time - edge / 2, level), (move.time + edge / 2, VDD - level)]
    return points + [(NEXT, points[-1][1])]


def static_deck(moves):
    """Each move on its own instance, under PC rising at 25 ns and 125 ns, in one transient."""
    models = kits.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = ["* el_cmos2ad_1 with its input moving about the hold and setup", f'.lib "{models}" tt', ".temp 25",
             ".option seed=1", f'.include "{EXTRACTED / CONVERTER}.spice"',
             f"vpwr vpwr 0 {VDD}", f"vpb vpb 0 {VDD}", "vgnd vgnd 0 0", "vnb vnb 0 0"]
    for ramp in sorted({move.ramp for move in moves}):
        clock = pc_wave(ramp) + [(END + ramp, 0.0), (NEXT, 0.0)]
        lines.append(f"vpc{ramp * 1e12:.0f} pc{ramp * 1e12:.0f} 0 {pwl(clock)}")
    probes = []
    for index, move in enumerate(moves):
        lines += [f"va_{index} a_{index} 0 {pwl(move_wave(move))}",
                  f"x{index} a_{index} pc{move.ramp * 1e12:.0f} y_{index} y_n_{index} vgnd vnb vpb vpwr {CONVERTER}",
                  f"cy_{index} y_{index} 0 {LOAD}", f"cy_n_{index} y_n_{index} 0 {LOAD}"]
        probes += [f"v(y_{index})", f"v(y_n_{index})"]
    # With the sparse solver and step limit of the deck above, ngspice stopped
    # at a corner of these sources with a time step too small
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option klu method=gear chgtol=1e-16 reltol=1e-4", f"tran 10p {NEXT:.6g} 0 10p",
              f"wrdata second.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run_static(moves, folder):
    deck, probes = static_deck(moves)
    char.ngspice(deck, folder)
    return char.read_wave(folder / "second.txt", probes, NEXT)


def pins(index, level):
    """Probes of the output that level sets to 1 and of the one it sets to 0."""
    high, low = ("y", "y_n") if level else ("y_n", "y")
    return f"v({high}_{index})", f"v({low}_{index})"


def stands(wave, index, move):
    """Whether the value taken at the first PC rise stands until the second rise starts.

    The output set to 1 must reach 0.9 vdd before PC falls, and the one set
    to 0 must stay below SETTLED of vdd all the while.
    """
    high, low = pins(index, move.level)
    peak = char.at(wave, high, 75e-9)
    worst = max(volts for time, volts in zip(wave.time, wave[low]) if 25e-9 <= time <= RISE)
    return peak >= char.SWING * VDD and worst < SETTLED * VDD


def corrupted_after(wave, index, move):
    """Time from the middle of A's edge to the outputs reading the opposite pair, or None.

    Both outputs low, as after the PC fall, is no corruption.
    """
    high, low = pins(index, move.level)
    difference = char.Wave(wave.time, {"d": [a - b for a, b in zip(wave[high], wave[low])]})
    crossed = char.crossing(difference, "d", -FLIPPED * VDD, False, move.time - (move.edge or move.ramp), RISE)
    return None if crossed is None else crossed - move.time


def pc_middle(ramp, rise=25e-9):
    return char.crossing_time(rise, ramp, "rise")


HOLD_CASES = [(slew, level) for slew in (0.3e-9, 15e-9) for level in (1, 0)]


@pytest.fixture(scope="module")
def static_holds(tmp_path_factory):
    """Each slew and level with A staying, moving at the hold, 30% short of it, and halfway through PC's high part."""
    moves = []
    for slew, level in HOLD_CASES:
        ramp, hold = slew / 0.6, char.schedule_hold(slew)
        middle = pc_middle(ramp)
        moves += [Move(slew, level), Move(slew, level, middle + hold), Move(slew, level, middle + (1 - SHORT) * hold),
                  Move(slew, level, (25e-9 + ramp + 75e-9) / 2, char.STATIC)]
    wave = run_static(moves, tmp_path_factory.mktemp("static_hold"))
    return {case: [(move, index) for index, move in enumerate(moves) if (move.slew, move.level) == case]
            for case in HOLD_CASES}, wave


@pytest.mark.parametrize("slew, level", HOLD_CASES, ids=lambda value: f"{value:g}")
def test_static_hold_is_met_at_the_figure_and_missed_short_of_it(slew, level, static_holds):
    """The hold of A lasts from PC's threshold to the end of PC's fall. A
    move at that time leaves the outputs as taken; a move 30% earlier lands
    while PC is high or falling and flips them."""
    found, wave = static_holds
    (staying, first), (at_figure, second), (short, third), _ = found[(slew, level)]
    assert staying.time is None and stands(wave, first, staying)
    assert stands(wave, second, at_figure)
    assert not stands(wave, third, short)

    ramp = slew / 0.6
    assert 25e-9 + ramp <= short.time <= 75e-9 + ramp


@pytest.mark.parametrize("slew, level", HOLD_CASES, ids=lambda value: f"{value:g}")
def test_a_move_while_pc_is_high_corrupts_the_outputs_at_once(slew, level, static_holds):
    """The circuit review found the outputs corrupted within 0.5 ns of A
    falling while PC was high. The transistors follow A at once, on both
    edges, here a fast edge of a static driver."""
    found, wave = static_holds
    _, _, _, (halfway, index) = found[(slew, level)]
    delay = corrupted_after(wave, index, halfway)
    print(f"slew {slew * 1e9:g} ns, A {'falls' if level else 'rises'} at {halfway.time * 1e9:.2f} ns: "
          f"outputs read the opposite pair {delay * 1e12:.0f} ps later")
    assert delay is not None and 0 < delay < REVIEW
    assert not stands(wave, index, halfway)


def test_a_move_at_the_figure_is_no_corruption_by_the_same_measure(static_holds):
    found, wave = static_holds
    for slew, level in HOLD_CASES:
        _, (at_figure, index), _, _ = found[(slew, level)]
        assert corrupted_after(wave, index, at_figure) is None


# Setup of A at one point, since signoff simulates no constraint under own vectors

@pytest.fixture(scope="module")
def static_setups(tmp_path_factory):
    corner = char.corner("tt_025C_1v80")
    cell = cells.cell(CONVERTER)
    netlist = char.read_netlist(EXTRACTED / f"{CONVERTER}.spice", cell)
    folder = tmp_path_factory.mktemp("static_setup")
    sweeps = {}
    runs = char.race_runs(cell, corner, slews=(15e-9,), kinds=("flip",))
    for run, wave in char.session(cell, corner, netlist, runs, folder / "sweep"):
        char.record_race(cell, wave, run, corner.vdd, sweeps)
    states = char.constraint_figures(cell, corner, netlist, folder, sweeps)[("flip", "A", 0)]
    return {level: char.largest(char.at_level(states, "A", level))[1] for level in (1, 0)}


@pytest.mark.parametrize("level", [1, 0])
def test_static_setup_is_met_just_past_it_and_missed_well_short_of_it(level, static_setups, tmp_path):
    """A flips from the level taken in the first period to the other one,
    its edge centred that long before PC's threshold on the second rise."""
    setup, ramp = static_setups[level], 15e-9 / 0.6
    middle = pc_middle(ramp, RISE)
    times = [100e-9, middle - setup - margin(abs(setup), *JUST_PAST), middle - setup + margin(abs(setup), *WELL_SHORT)]
    moves = [Move(15e-9, 1 - level, time) for time in times]
    wave = run_static(moves, tmp_path)

    results = []
    for index, move in enumerate(moves):
        high, low = pins(index, level)
        difference = char.Wave(wave.time, {"d": [a - b for a, b in zip(wave[high], wave[low])]})
        right = char.at(difference, "d", END) >= char.SWING * VDD
        results.append((right, char.crossing(difference, "d", char.SPLIT * VDD, True, RISE, END)))
    (right, reference), *others = results
    assert right and reference is not None
    allowed = char.PUSH_OUT * (reference - middle)
    met = [right and split is not None and split - reference <= allowed for right, split in others]
    print(f"setup of A {'rising' if level else 'falling'} {setup * 1e9:.3f} ns: met {met}")
    assert met == [True, False]
