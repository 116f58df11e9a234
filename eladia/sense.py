# ----------------------------------------------------------------------
# sense.py   Characterisation of the static sense latch
# ----------------------------------------------------------------------

import itertools
import statistics
from dataclasses import replace
from pathlib import Path

from . import cells, char

# The lead-up pulse that sets the state before each measured edge. In a
# chain it ramps like the measured rail. signoff sets the state with its
# own quick edges.
HISTORIES = ("slewed", "quick")

# Input slews, 20% to 80%. Past about 2 ns the latch trips before the input
# reaches its middle, and the delay bends and turns negative, so the index
# is denser than the library's.
SLEWS = (0.3e-9, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9, 10e-9, 12.5e-9, 15e-9)

# Periods of a slewed run, after one that clears
PARTS = {"set": 1, "set again": 2, "clear": 3, "clear again": 4}

HIGH       = 0.9          # of vdd: Y reads 1 at or above
LOW        = 0.1          # of vdd: Y reads 0 at or below
LEAK_STOP  = 150e-9       # s, end of a leakage run
LEAK_SPAN  = 20e-9        # s, averaged at its end


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def static(name):
    """The cell, which must have no PC and one input pair."""
    cell = cells.cell(name)
    if "PC" in cell.ports:
        raise char.CharError(f"{cell.name} has a PC, and only cells without one are characterised here")
    found = char.pairs(cell)
    if len(found) != 1 or cell.outputs != ("Y",):
        raise char.CharError(f"{cell.name} is no sense latch with one input pair and output Y")
    return cell


def rails(cell):
    """(set rail, clear rail)."""
    return char.pairs(cell)[0]


def states(cell):
    """Liberty conditions of the held states: (condition, set, valid)."""
    true, complement = rails(cell)
    return [(f"{true} & !{complement}", True, True),
            (f"!{true} & {complement}", False, True),
            (f"!{true} & !{complement} & Y", True, False),
            (f"!{true} & !{complement} & !Y", False, False)]


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

def pulse(period, duration):
    """Edges of a rail that is valid in one period, as an ECRL output on its PC."""
    start = period * char.PERIOD
    return [(start, duration, 1), (start + 2 * char.QUARTER, duration, 0)]


def quick(period):
    start = period * char.PERIOD
    return [(start + char.QUICK, char.QUICK, 1), (start + 2 * char.QUARTER, char.QUICK, 0)]


def history_sources(cell, history, duration, vdd):
    """Rails of one run, the periods of its measured edges and its length in periods.

    A slewed run clears, sets, sets again, clears and clears again, all on
    the ramp. The set and the clear are the toggling cycle of the energy,
    and each pulse again leaves Y where it is, which is the energy of the
    input alone. A quick run sets up each measured edge with a quick pulse
    of the other rail.
    """
    true, complement = rails(cell)
    if history == "slewed":
        edges = {true: pulse(PARTS["set"], duration) + pulse(PARTS["set again"], duration),
                 complement: pulse(0, duration) + pulse(PARTS["clear"], duration)
                 + pulse(PARTS["clear again"], duration)}
        measured, periods = {true: PARTS["set"], complement: PARTS["clear"]}, len(PARTS) + 1
    elif history == "quick":
        edges = {true: pulse(1, duration) + quick(2), complement: quick(0) + pulse(3, duration)}
        measured, periods = {true: 1, complement: 3}, 4
    else:
        raise char.CharError(f"unknown history '{history}'")
    sources = {"v" + rail.lower(): char.wave(0, edges[rail], vdd) for rail in (true, complement)}
    return sources, measured, periods


def arc_probes(cell):
    return tuple(["v(y)", *(f"v({rail.lower()})" for rail in cell.inputs), "i(vpwr)", "i(vpb)",
                  *(f"i(v{rail.lower()})" for rail in cell.inputs)])


def arc_runs(cell, corner, slews=SLEWS, loads=char.LOADS, thresholds=char.THRESHOLDS):
    runs = []
    for (row, slew), (column, load), history in itertools.product(enumerate(slews), enumerate(loads), HISTORIES):
        duration = char.ramp(slew, "rise", thresholds)
        if char.ramp(slew, "fall", thresholds) != duration or duration > char.QUARTER:
            raise char.CharError(f"a slew of {slew * 1e9:.4g} ns needs a ramp that does not fit a quarter period")
        sources, measured, periods = history_sources(cell, history, duration, corner.vdd)
        runs.append(char.Run(f"arc{len(runs)}", sources, load, periods * char.PERIOD, 0.0, arc_probes(cell),
                             label={"slew": row, "load": column, "history": history, "ramp": duration,
                                    "measured": measured}))
    return runs


def checked(run):
    """Whether an arc run gives a figure of the energy table that is checked against its devices."""
    return run.label["history"] == "slewed" and run.load == char.NOMINAL_LOAD


def check_runs(netlist, runs):
    """The slewed runs at the nominal load, again with every device probed."""
    saves = tuple(char.check_probes(netlist))
    found = []
    for run in filter(checked, runs):
        found.append(replace(run, name=f"balance{len(found)}", probes=run.probes + saves, saves=saves))
    return found


def leak_runs(cell, corner):
    """One run for each held state, set or cleared by a quick pulse and then held."""
    true, complement = rails(cell)
    runs = []
    for when, sets, valid in states(cell):
        rail = true if sets else complement
        other = complement if sets else true
        edges = {other: quick(0), rail: [(0.6 * char.PERIOD, char.QUICK, 1)]}
        if not valid:
            edges[rail].append((0.8 * char.PERIOD, char.QUICK, 0))
        sources = {"v" + name.lower(): char.wave(0, edges[name], corner.vdd) for name in (true, complement)}
        runs.append(char.Run(f"leak{len(runs)}", sources, char.LOADS[0], LEAK_STOP, 0.0, arc_probes(cell),
                             options=char.LEAKY, label={"when": when, "set": sets, "valid": valid}))
    return runs


# ----------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------

def level(wave, time, vdd):
    """1 or 0 for Y at a time, or None where it is between the two."""
    volts = char.at(wave, "v(y)", time)
    if volts >= HIGH * vdd:
        return 1
    if volts <= LOW * vdd:
        return 0
    return None


def arc_edge(wave, rail, rising, start, duration, vdd, thresholds=char.THRESHOLDS):
    """Delay and transition of Y on a rail's rising edge from start, both against the rails.

    Y must stand at the other rail at start, and at its new one, and still
    there once the pair has returned to null a period later.
    """
    edge = "rise" if rising else "fall"
    before, after = (0, 1) if rising else (1, 0)
    end = start + char.PERIOD
    if level(wave, start, vdd) != before:
        raise char.CharError(f"Y does not stand at {before} when {rail} starts to rise")
    if level(wave, start + 2 * char.QUARTER, vdd) != after:
        raise char.CharError(f"Y does not reach {after} while {rail} is high")
    if level(wave, end, vdd) != after:
        raise char.CharError(f"Y loses {after} once the pair has returned to null after {rail}")

    reference = char.crossing_time(start, duration, "rise", thresholds)

    def passes(share):
        time = char.crossing(wave, "v(y)", share * vdd, rising, start, start + 2 * char.QUARTER)
        if time is None:
            raise char.CharError(f"Y never crosses {share:.0%} of the swing on the rise of {rail}")
        return time

    middle = thresholds[f"output_threshold_pct_{edge}"] / 100
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    derate = thresholds.get("slew_derate_from_library", 1.0)
    delay = passes(middle) - reference
    transition = abs(passes(upper) - passes(lower)) / derate
    return char.Edge(delay, transition, "rails", "rails")


def energies(cell, wave, vdd, start, stop):
    """Energy from VPWR, VPB and the input rails over [start, stop], with charge returned counted back."""
    span = stop - start
    found = {"vpwr": char.cycle_energy(wave, vdd, "i(vpwr)", start, span, 1),
             "vpb": char.cycle_energy(wave, vdd, "i(vpb)", start, span, 1),
             "inputs": sum(char.cycle_energy(wave, f"v({rail.lower()})", f"i(v{rail.lower()})", start, span, 1)
                           for rail in cell.inputs)}
    found["supplies"] = found["vpwr"] + found["vpb"]
    return found


def parts(cell, wave, vdd):
    """Energies of each period of a slewed run after the first."""
    return {part: energies(cell, wave, vdd, period * char.PERIOD, (period + 1) * char.PERIOD)
            for part, period in PARTS.items()}


def balance(cell, netlist, wave, run, vdd):
    """The supplies' energy over every part of a slewed run against the sum over the cell's own devices."""
    found = parts(cell, wave, vdd).values()
    figure = sum(part["supplies"] for part in found)
    inputs = sum(part["inputs"] for part in found)
    start, stop = min(PARTS.values()) * char.PERIOD, (max(PARTS.values()) + 1) * char.PERIOD
    devices = char.device_energy(wave, netlist, {"y": run.load}, start, stop)
    check = devices - inputs
    error = figure / check - 1 if check else float("inf")
    return {"figure": figure, "devices": devices, "inputs": inputs, "check": check, "error": error}


def capacitances(cell, wave, run, vdd):
    """Charge over swing of each rail on its rise and fall in the toggling cycle."""
    found = {rail: [] for rail in cell.inputs}
    for rail, period in run.label["measured"].items():
        start = period * char.PERIOD
        current = f"i(v{rail.lower()})"
        for begin in (start, start + 2 * char.QUARTER):
            found[rail].append(abs(char.charge(wave, current, begin, begin + char.QUARTER)) / vdd)
    return found


def leakage(cell, wave, run, vdd):
    """Mean power of every source over the end of a leakage run; Y must hold the state asked for."""
    want = 1 if run.label["set"] else 0
    if level(wave, run.stop, vdd) != want:
        raise char.CharError(f"the state {run.label['when']} did not hold Y at {want}")
    start = run.stop - LEAK_SPAN
    found = energies(cell, wave, vdd, start, run.stop)
    return (found["supplies"] + found["inputs"]) / LEAK_SPAN


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------

def measure(name, corner, extracted, folder, slews=SLEWS, loads=char.LOADS, thresholds=char.THRESHOLDS):
    """Every figure of the sense latch at one corner, in SI units."""
    cell = static(name)
    netlist = char.read_netlist(Path(extracted) / f"{cell.name}.spice", cell)
    if char.NOMINAL_LOAD not in loads:
        raise char.CharError(f"the loads must hold the nominal load, {char.NOMINAL_LOAD * 1e15:g} fF")
    true = rails(cell)[0]
    arcs = arc_runs(cell, corner, slews, loads, thresholds)
    # Runs that save device currents come last, since a save list holds to the end
    runs = [run for run in arcs if not checked(run)] + leak_runs(cell, corner) + check_runs(netlist, arcs)

    vdd = corner.vdd
    found = {"edges": {}, "energy": {}, "charge": {rail: [] for rail in cell.inputs}, "leakage": {},
             "balance": {}}
    for run, wave in char.session(cell, corner, netlist, runs, Path(folder)):
        if run.name.startswith("leak"):
            found["leakage"][run.label["when"]] = leakage(cell, wave, run, vdd)
            continue
        point = (run.label["slew"], run.label["load"])
        for rail, period in run.label["measured"].items():
            edge = arc_edge(wave, rail, rail == true, period * char.PERIOD, run.label["ramp"], vdd, thresholds)
            found["edges"].setdefault((rail, *point), []).append(({"history": run.label["history"]}, edge))
        if run.label["history"] == "slewed":
            found["energy"][point] = parts(cell, wave, vdd)
            if run.label["load"] == 0:
                for rail, values in capacitances(cell, wave, run, vdd).items():
                    found["charge"][rail].extend(values)
        if run.name.startswith("balance"):
            found["balance"][run.label["slew"]] = balance(cell, netlist, wave, run, vdd)

    return {"cell": cell.name, "corner": corner, "slews": list(slews), "loads": list(loads),
            "thresholds": dict(thresholds), "area": char.area(cell), **found}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def check_balance(measured):
    """The energy at the nominal load, at every slew, against the sum over the devices of its own run."""
    nominal = measured["loads"].index(char.NOMINAL_LOAD)
    for row, slew in enumerate(measured["slews"]):
        where = f"{measured['cell']} at a slew of {slew * char.NS:.4g} ns"
        energy = measured["energy"].get((row, nominal))
        if not energy:
            raise char.CharError(f"{where}: no energy figure")
        found = (measured.get("balance") or {}).get(row)
        if found is None:
            raise char.CharError(f"{where}: the energy has no check against its devices")
        if found["figure"] != sum(part["supplies"] for part in energy.values()):
            raise char.CharError(f"{where}: the energy differs from the figure that was checked")
        if not char.balanced(found["figure"], found["check"]):
            raise char.CharError(f"{where}: the energy, {found['figure'] * char.PJ:.4g} pJ, and the sum over "
                                 f"the devices, {found['check'] * char.PJ:.4g} pJ, differ by more than "
                                 f"{char.BALANCE:.0%}")


def internal(measured, row, column, part):
    """Energy of one period as Liberty books it: from the supplies, less leakage and the load's CV^2."""
    energy = measured["energy"][(row, column)][part]["supplies"]
    held = next(when for when, sets, valid in states(static(measured["cell"]))
                if not valid and sets == part.startswith("set"))
    if held not in measured["leakage"]:
        raise char.CharError(f"{measured['cell']}: no leakage of {held}, which the energy is taken less")
    energy -= measured["leakage"][held] * char.PERIOD
    if part == "set":
        energy -= measured["loads"][column] * measured["corner"].vdd ** 2
    return energy


def liberty_figures(measured):
    """The figures of the sense latch in the form of the Liberty writer, in ns, pF, nW and pJ."""
    cell = static(measured["cell"])
    corner, slews, loads = measured["corner"], measured["slews"], measured["loads"]
    rows, columns = range(len(slews)), range(len(loads))
    true, complement = rails(cell)
    check_balance(measured)

    def slowest(rail, row, column):
        if (rail, row, column) not in measured["edges"]:
            raise char.CharError(f"{cell.name}: no edge from {rail} at {slews[row] * char.NS:.4g} ns "
                                 f"and {loads[column] * 1e15:.4g} fF")
        return char.slowest(measured["edges"][(rail, row, column)])[1]

    arcs = {}
    for rail, edge in ((true, "rise"), (complement, "fall")):
        picked = [[slowest(rail, row, column) for column in columns] for row in rows]
        arcs[rail] = {f"cell_{edge}": [[found.delay * char.NS for found in row] for row in picked],
                      f"{edge}_transition": [[found.transition * char.NS for found in row] for row in picked]}

    # Y's rise and fall take the whole set and clear periods, the rails'
    # return to null included. A rail's own energy is that of a pulse that
    # leaves Y where it is, half on each edge.
    nominal = loads.index(char.NOMINAL_LOAD)
    energy = {"Y": {edge: [[internal(measured, row, column, part) * char.PJ for column in columns] for row in rows]
                    for edge, part in (("rise", "set"), ("fall", "clear"))}}
    for rail, part in ((true, "set again"), (complement, "clear again")):
        half = [internal(measured, row, nominal, part) / 2 * char.PJ for row in rows]
        energy[rail] = {"rise": half, "fall": half}

    capacitance = {}
    for rail in cell.inputs:
        if not measured["charge"].get(rail):
            raise char.CharError(f"{cell.name}: no charge of {rail} was measured")
        capacitance[rail] = statistics.median(measured["charge"][rail]) * char.PF

    if missing := [when for when, _, _ in states(cell) if when not in measured["leakage"]]:
        raise char.CharError(f"{cell.name}: no leakage of {', '.join(missing)}")

    return {"cell": cell.name, "area": measured["area"],
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "slews": [round(slew * char.NS, 9) for slew in slews], "loads": [round(load * char.PF, 12) for load in loads],
            "arcs": arcs, "capacitance": capacitance,
            "leakage": {when: watts * char.NW for when, watts in measured["leakage"].items()},
            "energy": energy}


def details(measured):
    """Histories, energy parts and the energy check, in SI units, for the record."""
    edges = {}
    for (rail, row, column), found in measured["edges"].items():
        state, picked = char.slowest(found)
        edges.setdefault(rail, []).append({
            "slew": measured["slews"][row], "load": measured["loads"][column], "slowest": state["history"],
            "histories": [{"history": state["history"], "delay": each.delay, "transition": each.transition}
                          for state, each in found]})
    return {"cell":              measured["cell"],
            "corner":            measured["corner"].name,
            "thresholds":        measured["thresholds"],
            "edges":             edges,
            "energy":            [{"slew": measured["slews"][row], "load": measured["loads"][column], **found}
                                  for (row, column), found in sorted(measured["energy"].items())],
            "energy_check":      [{"slew": measured["slews"][row], **found}
                                  for row, found in sorted(measured["balance"].items())],
            "charge_over_swing": measured["charge"],
            "leakage":           measured["leakage"]}


def characterise_cell(job):
    name, corner, extracted, folder = job
    measured = measure(name, corner, extracted, Path(folder) / name)
    return liberty_figures(measured), details(measured)
