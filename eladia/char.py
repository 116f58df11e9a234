# ----------------------------------------------------------------------
# char.py   Timing, power and constraints of the cells in ngspice
# ----------------------------------------------------------------------

import itertools
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import cells, liberty
from . import kit as kits
from .build import ROOT

LIMITS = ROOT / "signoff" / "eladia.limits.toml"

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

PERIOD  = 100e-9
QUARTER = PERIOD / 4
PERIODS = 3                                   # one to settle, two for energy
TAIL    = 1.5 * PERIOD                        # PC low after the last period

SLEWS = (0.3e-9, 1e-9, 3e-9, 7e-9, 15e-9)     # PC, 20% to 80%
LOADS = (0.5e-15, 2e-15, 5e-15, 10e-15)       # on each output
NOMINAL_LOAD = LOADS[1]                       # about a fan-out of two

# The Liberty header's thresholds, by their Liberty names, in %
THRESHOLDS = {
    "input_threshold_pct_rise":      float(liberty.DELAY),
    "input_threshold_pct_fall":      float(liberty.DELAY),
    "output_threshold_pct_rise":     float(liberty.DELAY),
    "output_threshold_pct_fall":     float(liberty.DELAY),
    "slew_lower_threshold_pct_rise": float(liberty.SLEW_LOWER),
    "slew_lower_threshold_pct_fall": float(liberty.SLEW_LOWER),
    "slew_upper_threshold_pct_rise": float(liberty.SLEW_UPPER),
    "slew_upper_threshold_pct_fall": float(liberty.SLEW_UPPER),
    "slew_derate_from_library":      1.0,
}

SPLIT    = 0.8      # of PC: the outputs have split
SWING    = 0.9      # of PC: the outputs still hold at the end of hold
PUSH_OUT = 0.05     # of the split time: a constraint's allowed push-out
OFFSETS  = 8        # offsets in each constraint sweep
STEP     = 2e-9     # least time that signoff lets a cell settle after an edge
QUICK    = 0.1e-9   # input edges that only lead up to a measurement
STATIC   = 0.5e-9   # full edge of a static input, the ramp of the lowest PC slew
BALANCE  = 0.05     # energy figure against the sum over the devices

SEED     = 1
TIMEOUT  = 1800     # s, for one ngspice session
OPTIONS  = "klu method=gear chgtol=1e-16"
FINE     = "reltol=1e-3 trtol=0.15 gmin=1e-12"    # as signoff simulates delays again
# At the usual gmin its own currents outweigh the leakage of these devices,
# and at the usual abstol of 1 pA the sum over the sources of el_ecrl_nand2_1
# read -9.8 pW in place of 8.4 pW
LEAKY    = "reltol=1e-3 trtol=1 gmin=1e-15 abstol=1e-16"
MAX_STEP = 1e-9


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read the corners in {Path(path).name}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"],
                                          float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharError(f"a corner in {Path(path).name} lacks a name, process, vdd or temp") from None
    return found


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise CharError(f"unknown corner '{name}'; the limits give {', '.join(sorted(known)) or 'none'}")
    return known[name]


# ----------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------

def ramp(slew, edge="rise", thresholds=THRESHOLDS, index=SLEWS):
    """Full duration of a straight edge that has this slew."""
    if not 0 < slew <= index[-1] * (1 + 1e-9):
        raise CharError(f"slew {slew * 1e9:.4g} ns lies outside the index, which ends at {index[-1] * 1e9:.4g} ns")
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
    if not 0 <= lower < upper <= 100:
        raise CharError(f"slew thresholds {lower:g}% and {upper:g}% are no lower and upper bound")
    return slew * thresholds.get("slew_derate_from_library", 1.0) / ((upper - lower) / 100)


def thresholds_from_liberty(text):
    """The threshold attributes of a Liberty header."""
    found = {}
    for key in THRESHOLDS:
        match = re.search(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
        if not match:
            raise CharError(f"the Liberty header has no {key}")
        found[key] = float(match[1])
    return found


def crossing_time(start, duration, edge, thresholds=THRESHOLDS):
    """When a straight PC edge passes the input threshold."""
    share = thresholds[f"input_threshold_pct_{edge}"] / 100
    return start + duration * (share if edge == "rise" else 1 - share)


# ----------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------

def true_rails(cell):
    return [rail for rail in cell.inputs if not rail.endswith("_N")]


def pairs(cell):
    return [(rail, rail + "_N") for rail in true_rails(cell) if rail + "_N" in cell.inputs]


def vectors(cell):
    names = true_rails(cell)
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def logic(cell, vector):
    """The cell's function of the true rails, 0 or 1."""
    expression = cell.function.split("=", 1)[1].replace("!", "1-")
    value = eval(expression, {"__builtins__": {}}, dict(vector))
    if value not in (0, 1):
        raise CharError(f"{cell.name}: function '{cell.function}' gives {value!r}")
    return int(value)


def rails(cell, vector):
    """Level of every input rail for a valid pair."""
    levels = {}
    for true, complement in pairs(cell):
        levels[true], levels[complement] = vector[true], 1 - vector[true]
    for rail in cell.statics:
        levels[rail] = vector[rail]
    return levels


def high_output(cell, vector):
    return "Y" if logic(cell, vector) else "Y_N"


def low_output(cell, vector):
    return "Y_N" if logic(cell, vector) else "Y"


def vector_text(vector):
    return " ".join(f"{name}={level}" for name, level in vector.items())


def condition(levels, pc):
    """Liberty condition of one state."""
    terms = [name if level else f"!{name}" for name, level in levels.items()]
    return " & ".join(terms + ["PC" if pc else "!PC"])


def deciding(cell, true, side):
    """Whether the pair of this rail decides the output, given the other pairs."""
    return logic(cell, {**side, true: 0}) != logic(cell, {**side, true: 1})


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def wave(start_level, edges, vdd):
    """PWL points of a source: [(start, duration, level)] from start_level."""
    points = [(0.0, start_level * vdd)]
    for start, duration, level in sorted(edges):
        if start < points[-1][0] - 1e-18:
            raise CharError(f"source edges overlap at {start * 1e9:.4g} ns")
        if start > points[-1][0] + 1e-18:
            points.append((start, points[-1][1]))
        points.append((start + max(duration, 1e-13), level * vdd))
    return points


def clock(duration, vdd, periods):
    edges = []
    for period in range(periods):
        start = period * PERIOD
        edges += [(start + QUARTER, duration, 1), (start + 3 * QUARTER, duration, 0)]
    return wave(0, edges, vdd)


def four_phase(levels, duration, vdd):
    """A rail from the previous phase: valid in wait, null from hold on."""
    edges = []
    for period, level in enumerate(levels):
        if level:
            edges += [(period * PERIOD, duration, 1), (period * PERIOD + 2 * QUARTER, duration, 0)]
    return wave(0, edges, vdd)


def held(levels, duration, vdd):
    """A rail that moves only in wait and never returns to null."""
    edges = [(period * PERIOD, duration, level)
             for period, level in enumerate(levels) if period and level != levels[period - 1]]
    return wave(levels[0], edges, vdd)


def pwl_text(points):
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@dataclass
class Netlist:
    path:       Path
    ports:      list
    devices:    list      # (instance, model, drain, gate, source, bulk)
    capacitors: list      # (node, node, farads)

    def nodes(self):
        named = {node for _, _, *terminals in self.devices for node in terminals}
        named |= {node for first, second, _ in self.capacitors for node in (first, second)}
        return sorted(named - set(self.ports))


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.lower())
    if not match:
        raise CharError(f"cannot read capacitance {text!r}")
    return float(match[1]) * SUFFIX[match[2]]


def read_netlist(path, cell):
    """Ports, transistors and capacitors of the extracted cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise CharError(f"no extracted netlist {path}; run signoff extract first") from None
    ports, devices, capacitors, inside = None, [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell.name
            ports = words[2:] if inside else ports
        elif not inside:
            continue
        elif head == ".ends":
            break
        elif head.startswith("x") and len(words) >= 6:
            devices.append((words[0].lower(), words[5].lower(), *(word.lower() for word in words[1:5])))
        elif head.startswith("c") and len(words) == 4:
            capacitors.append((words[1].lower(), words[2].lower(), farads(words[3])))
        else:
            raise CharError(f"{path.name} line {number}: cannot read {line.strip()!r}")
    if ports is None:
        raise CharError(f"{path.name} holds no .subckt {cell.name}")
    if [port.upper() for port in ports] != list(cell.all_ports):
        raise CharError(f"{path.name}: ports {' '.join(ports)} differ from the schematic's {' '.join(cell.all_ports)}")
    if not devices:
        raise CharError(f"{path.name} holds no transistor")
    return Netlist(path, [port.lower() for port in ports], devices, capacitors)


def device_vector(device, quantity):
    instance, model = device[0], device[1]
    return f"@m.xdut.{instance}.m{model}[{quantity}]"


def node_vector(netlist, node):
    return f"v({node})" if node in netlist.ports else f"v(xdut.{node})"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

@dataclass
class Run:
    name:     str
    sources:  dict                 # source name: PWL points
    load:     float = LOADS[0]
    stop:     float = 0.0          # 0 for an operating point
    start:    float = 0.0
    probes:   tuple = ()
    saves:    tuple = ()
    options:  str = FINE
    label:    dict = field(default_factory=dict)

    @property
    def file(self):
        return f"{self.name}.txt"


def header(corner):
    """Models, temperature and seed of one corner, set by eladia and never by a bench."""
    try:
        models = kits.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    except kits.KitError as error:
        raise CharError(str(error)) from None
    if not models.is_file():
        raise CharError(f"the kit has no {models.name} under libs.tech/combined")
    return [f'.lib "{models}" {corner.process}',
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}",
            f".option seed={SEED}",
            f".option {OPTIONS}"]


def source_names(cell):
    return ["vpc"] + ["v" + rail.lower() for rail in cell.inputs]


def bench(cell, corner, netlist):
    vdd = corner.vdd
    lines = [f"vpwr vpwr 0 {vdd:g}", f"vpb vpb 0 {vdd:g}", "vgnd vgnd 0 0", "vnb vnb 0 0"]
    lines += [f"{name} {name[1:]} 0 pwl(0 0 1 0)" for name in source_names(cell)]
    lines += [f"xdut {' '.join(netlist.ports)} {cell.name}"]
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 {LOADS[0]:g}" for pin in cell.outputs]
    return lines


def control(cell, runs):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    standing, load, options, saved = {}, None, None, ()
    for run in runs:
        if run.options != options:
            lines.append(f"option {run.options}")
            options = run.options
        lines += [f"alter @{name}[pwl] = [ {pwl_text(points)} ]"
                  for name, points in run.sources.items() if standing.get(name) != points]
        standing |= run.sources
        if run.load != load:
            lines += [f"alter cload_{pin.lower()} = {run.load:.6g}" for pin in cell.outputs]
            load = run.load
        if run.saves != saved:
            # A save list replaces the default one, so all is named with it
            lines.append("save all " + " ".join(run.saves))
            saved = run.saves
        if run.stop:
            lines.append(f"tran {QUICK:.6g} {run.stop:.12g} {run.start:.12g} {MAX_STEP:.6g}")
        else:
            lines.append("op")
        lines += [f"wrdata {run.file} {' '.join(run.probes)}", "destroy all"]
    return lines + ["quit", ".endc"]


def deck_text(cell, corner, netlist, runs):
    # A save list holds for the rest of the session
    first = next((index for index, run in enumerate(runs) if run.saves), len(runs))
    if any(run.saves != runs[first].saves for run in runs[first:]):
        raise CharError("the runs that save more than the default must come last and save the same")
    lines = [f"* eladia char {cell.name} at {corner.name}", *header(corner),
             f'.include "{netlist.path.resolve()}"', *bench(cell, corner, netlist),
             *control(cell, runs), ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue"]

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|meas.*failed|^\s*\w+\s*=\s*failed|not a valid|"
                   r"undefined parameter|no such vector|too (few|many) parameters", re.I | re.M)


def batch(deck, folder, name="char"):
    """Run one deck in its folder: the log, and what ended the run badly, empty when nothing did."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    if not shutil.which("ngspice"):
        raise CharError("ngspice is not installed")
    command = ["ngspice", "-b", path.name]
    if shutil.which("stdbuf"):
        # Without line buffering a message on stderr can split a printed line
        command = ["stdbuf", "-oL"] + command
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment, timeout=TIMEOUT)
            status = f"ngspice failed with exit {done.returncode}" if done.returncode else ""
        except subprocess.TimeoutExpired:
            status = f"ngspice did not finish in {TIMEOUT} s"
    return log.read_text(errors="replace"), status


def ngspice(deck, folder):
    """Run one deck in its folder; any error, failure or time-out raises."""
    text, status = batch(deck, folder)
    log = folder / "char.log"
    if status:
        raise CharError(f"{status}; see {log}")
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if found:
        raise CharError(f"ngspice reported '{found[0][:160]}'; see {log}")
    return text


@dataclass
class Wave:
    time:   list
    values: dict

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise CharError(f"the wave holds no {name}") from None


def read_wave(path, probes, stop=0.0):
    """One wrdata file, strictly: its names, every number, and its end."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise CharError(f"{path.name} holds no data")
    names = lines[0].split()
    if [name.lower() for name in names[1:]] != [probe.lower() for probe in probes]:
        raise CharError(f"{path.name} names {' '.join(names[1:])} in place of {' '.join(probes)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise CharError(f"{path.name} line {number}: {len(words)} numbers in place of {len(names)}")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise CharError(f"{path.name} line {number}: cannot read {word!r}") from None
            if not math.isfinite(value):
                raise CharError(f"{path.name} line {number}: {word}")
            column.append(value)
    time = columns[0]
    if stop:
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise CharError(f"{path.name}: time does not rise")
        if time[-1] < stop * (1 - 1e-9):
            raise CharError(f"{path.name} ends at {time[-1] * 1e9:.4g} ns, short of {stop * 1e9:.4g} ns")
    return Wave(time, dict(zip(probes, columns[1:])))


def session(cell, corner, netlist, runs, folder, keep=False):
    """Each run with its Wave from one ngspice session, read one at a time to spare memory."""
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise CharError("two runs share a name")
    ngspice(deck_text(cell, corner, netlist, runs), folder)
    for run in runs:
        wave = read_wave(folder / run.file, run.probes, run.stop)
        if not keep:
            (folder / run.file).unlink()
        yield run, wave


# ----------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------

def at(wave, name, time):
    times, values = wave.time, wave[name]
    if not times[0] <= time <= times[-1]:
        raise CharError(f"{name} is not simulated at {time * 1e9:.4g} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossing(wave, name, level, rising, start, stop):
    """First time in [start, stop] at which the wave passes level, or None."""
    times, values = wave.time, wave[name]
    sign = 1 if rising else -1
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < 0 <= after:
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= time <= stop:
                return time
    return None


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise CharError(f"no data for the whole of {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    total = 0.0
    for index in range(1, len(time)):
        low, high = max(time[index - 1], start), min(time[index], stop)
        if high <= low:
            continue
        span = time[index] - time[index - 1]
        first = values[index - 1] + (values[index] - values[index - 1]) * (low - time[index - 1]) / span
        last = values[index - 1] + (values[index] - values[index - 1]) * (high - time[index - 1]) / span
        total += (first + last) / 2 * (high - low)
    return total


@dataclass(frozen=True)
class Edge:
    delay:      float
    transition: float
    delay_on:   str      # rails or swing
    slew_on:    str


def output_edge(wave, pin, rising, pc_start, duration, stop, settled, vdd, thresholds=THRESHOLDS):
    """Delay from PC and transition of an output that follows one PC edge.

    Thresholds are taken against the rails where the output crosses them, else
    against its own swing, from its level at the PC edge to its level at settled.
    """
    edge = "rise" if rising else "fall"
    reference = crossing_time(pc_start, duration, edge, thresholds)
    ends = sorted((at(wave, pin, pc_start), at(wave, pin, min(settled, stop))))
    if ends[1] - ends[0] < 0.1 * vdd:
        raise CharError(f"{pin} moves by {ends[1] - ends[0]:.3g} V on the PC {edge}")
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    middle = thresholds[f"output_threshold_pct_{edge}"] / 100
    derate = thresholds.get("slew_derate_from_library", 1.0)
    delay = transition = None
    for basis, (low, high) in (("rails", (0.0, vdd)), ("swing", ends)):
        def passes(share):
            return crossing(wave, pin, low + share * (high - low), rising, pc_start, stop)
        if delay is None and (time := passes(middle)) is not None:
            delay = (time - reference, basis)
        if transition is None:
            first, second = passes(lower), passes(upper)
            if first is not None and second is not None:
                transition = (abs(second - first) / derate, basis)
    if delay is None or transition is None:
        raise CharError(f"{pin} never crosses its thresholds on the PC {edge}")
    return Edge(delay[0], transition[0], delay[1], transition[1])


def slowest(edges):
    """The edge of the slowest side state: largest delay, first of equals."""
    if not edges:
        raise CharError("no side state shows this edge")
    return max(edges, key=lambda item: item[1].delay)


def held_states(edges):
    """The states whose inputs stay valid pairs, the only ones that signoff drives."""
    return [item for item in edges if not item[0]["null"]]


def largest(values):
    """The hardest of several side states' constraints, with its state."""
    if not values:
        raise CharError("no side state gives this constraint")
    return max(values, key=lambda item: item[1])


def at_level(values, rail, level):
    """Those side states of a constraint in which the rail ends at this level; all of them for a level of None."""
    if level is None:
        return values
    found = []
    for state, value in values:
        levels = dict(word.split("=", 1) for word in state.split() if "=" in word)
        if rail not in levels:
            raise CharError(f"the state {state!r} gives no level of {rail}")
        if levels[rail] == str(level):
            found.append((state, value))
    return found


def cycle_energy(wave, voltage, current, start, period=PERIOD, periods=PERIODS - 1):
    """Energy that a source gives in one PC cycle, over whole periods.

    Data toggling every cycle repeats over two periods, so the window holds
    both of them and the figure is their mean. Power is signed, so charge
    that returns to the source counts back.
    """
    if periods < 1 or periods != int(periods):
        raise CharError(f"an energy window of {periods} periods is no whole number of them")
    volts = wave[voltage] if isinstance(voltage, str) else [voltage] * len(wave.time)
    power = [-v * i for v, i in zip(volts, wave[current])]
    return integral(wave.time, power, start, start + periods * period) / periods


def device_energy(wave, netlist, loads, start, stop):
    """What every transistor and capacitor takes in [start, stop].

    Transistors by their conduction currents, capacitors by the change of
    their stored energy.
    """
    def volts(node):
        if node in ("0", "gnd"):
            return [0.0] * len(wave.time)
        return wave[node_vector(netlist, node)]

    total = 0.0
    for device in netlist.devices:
        drain, gate, source, bulk = (volts(node) for node in device[2:])
        channel = wave[device_vector(device, "id")]
        to_drain = wave[device_vector(device, "ibd")]
        to_source = wave[device_vector(device, "ibs")]
        # ngspice gives the channel current unsigned and the junction
        # currents of a pfet in the polarity of an nfet
        polarity = -1 if "pfet" in device[1] else 1
        power = [abs(i * (d - s)) + polarity * (jd * (b - d) + js * (b - s))
                 for i, jd, js, d, s, b in zip(channel, to_drain, to_source, drain, source, bulk)]
        total += integral(wave.time, power, start, stop)
    capacitors = list(netlist.capacitors) + [(node, "0", load) for node, load in loads.items()]
    for first, second, capacitance in capacitors:
        across = Wave(wave.time, {"v": [a - b for a, b in zip(volts(first), volts(second))]})
        total += capacitance * (at(across, "v", stop) ** 2 - at(across, "v", start) ** 2) / 2
    return total


def balanced(figure, check, tolerance=BALANCE):
    """Whether an energy figure meets the sum over the devices, which must be a positive energy."""
    if not (math.isfinite(figure) and math.isfinite(check)) or check <= 0:
        return False
    return abs(figure - check) <= tolerance * check


def charge(wave, current, start, stop):
    """Charge a source gives over [start, stop]."""
    return -integral(wave.time, wave[current], start, stop)


# ----------------------------------------------------------------------
# Arcs, energy and capacitance
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Scenario:
    """Input vectors of successive periods, whether the pairs return to null, and whether the run gives energy."""
    sequence: tuple
    null:     bool
    metered:  bool = False

    @property
    def name(self):
        kind = "null" if self.null else "held"
        return f"{kind} " + " / ".join(vector_text(vector) for vector in self.sequence)


def scenarios(cell):
    every = vectors(cell)
    toggles = []
    for vector in every:
        partner = next(other for other in every if logic(cell, other) != logic(cell, vector))
        pair = sorted((tuple(vector.items()), tuple(partner.items())))
        if pair not in toggles:
            toggles.append(pair)
    found = []
    # A cell whose inputs are all static has no null. Its held runs give the
    # energy, so they run long enough for it.
    for null in (True, False) if pairs(cell) else (False,):
        metered = null or not pairs(cell)
        # Held inputs serve delays alone, which need one period to settle
        periods = PERIODS if metered else 2
        for first, second in toggles:
            for one, other in ((dict(first), dict(second)), (dict(second), dict(first))):
                found.append(Scenario(tuple(one if period % 2 else other for period in range(periods)), null,
                                      metered))
        for vector in every:
            found.append(Scenario((vector,) * periods, null, metered))
    return found


def scenario_sources(cell, scenario, duration, vdd):
    sources = {"vpc": clock(duration, vdd, len(scenario.sequence))}
    for rail in cell.inputs:
        levels = [rails(cell, vector)[rail] for vector in scenario.sequence]
        if rail in cell.statics:
            sources["v" + rail.lower()] = held(levels, STATIC, vdd)
        else:
            sources["v" + rail.lower()] = (four_phase if scenario.null else held)(levels, duration, vdd)
    return sources


def arc_probes(cell):
    probes = ["v(pc)", *(f"v({pin.lower()})" for pin in cell.outputs)]
    probes += [f"v({rail.lower()})" for rail in cell.inputs]
    probes += ["i(vpc)", "i(vpwr)", "i(vpb)"] + [f"i(v{rail.lower()})" for rail in cell.inputs]
    return probes


def check_probes(netlist):
    """Device currents, supplies and inner nodes for the sum over every device."""
    saves = [device_vector(device, quantity) for device in netlist.devices for quantity in ("id", "ibd", "ibs")]
    return saves + [f"v({port})" for port in ("vgnd", "vnb", "vpb", "vpwr")] \
        + [node_vector(netlist, node) for node in netlist.nodes()]


def arc_runs(cell, corner, slews=SLEWS, loads=LOADS, thresholds=THRESHOLDS):
    runs = []
    for (row, slew), (column, load), scenario in itertools.product(enumerate(slews), enumerate(loads), scenarios(cell)):
        # The four-phase order with nulls serves energy and the record, at one load
        if scenario.null and load != NOMINAL_LOAD:
            continue
        duration = ramp(slew, "rise", thresholds)
        if ramp(slew, "fall", thresholds) != duration or duration > QUARTER:
            raise CharError(f"a PC slew of {slew * 1e9:.4g} ns needs a ramp that does not fit a quarter period")
        runs.append(Run(f"arc{len(runs)}", scenario_sources(cell, scenario, duration, corner.vdd), load,
                        len(scenario.sequence) * PERIOD + TAIL, 0.0, tuple(arc_probes(cell)),
                        label={"slew": row, "load": column, "scenario": scenario, "ramp": duration}))
    return runs


def checked(run):
    """Whether an arc run gives a figure of the Liberty energy table."""
    scenario = run.label["scenario"]
    return scenario.metered and scenario.sequence[0] != scenario.sequence[1] and run.load == NOMINAL_LOAD


def check_runs(netlist, runs):
    """Those arc runs whose energy goes to Liberty, again with every device probed."""
    saves = tuple(check_probes(netlist))
    found = []
    for run in filter(checked, runs):
        found.append(replace(run, name=f"balance{len(found)}", probes=run.probes + saves, saves=saves))
    return found


def check_run(cell, corner, netlist, slew=SLEWS[-1]):
    """The first toggling scenario at the nominal load and one slew, with every device probed."""
    return check_runs(netlist, arc_runs(cell, corner, (slew,), (NOMINAL_LOAD,)))[0]


@dataclass
class Trace:
    """An output around one PC edge of the last period, kept for measuring again."""
    pin:      str
    rising:   bool
    start:    float
    duration: float
    stop:     float
    wave:     Wave

    def edge(self, step, vdd, thresholds=THRESHOLDS):
        """As signoff reads it, with the end level taken a step after the whole ramp past the threshold."""
        middle = crossing_time(self.start, self.duration, "rise" if self.rising else "fall", thresholds)
        return output_edge(self.wave, "v", self.rising, self.start, self.duration, self.stop,
                           middle + self.duration + step, vdd, thresholds)


def traces(cell, wave, run):
    """[(pin, edge, state, Trace)] of the last period of one run, whose fall has the tail to itself."""
    scenario, duration = run.label["scenario"], run.label["ramp"]
    vector, previous = scenario.sequence[-1], scenario.sequence[-2]
    pin = high_output(cell, vector)
    state = {"vector": vector, "previous": previous, "null": scenario.null}
    start = (len(scenario.sequence) - 1) * PERIOD
    found = []
    for rising, begin, stop in ((True, start + QUARTER, start + 3 * QUARTER),
                                (False, start + 3 * QUARTER, run.stop)):
        kept = [index for index, time in enumerate(wave.time) if begin - QUARTER / 2 <= time <= stop]
        piece = Wave([wave.time[index] for index in kept],
                     {"v": [wave[f"v({pin.lower()})"][index] for index in kept]})
        found.append((pin, "rise" if rising else "fall", state, Trace(pin, rising, begin, duration, stop, piece)))
    return found


def settle_steps(tables, slews, loads, vdd, thresholds=THRESHOLDS):
    """The time signoff lets the cell settle at each load, from the tables as they stand.

    signoff takes four delays and five transitions of the slowest arc at the
    first slew, and at least STEP; the tables in turn hang on it through the
    fall's end level, so the two are solved together.
    """
    steps = {column: STEP for column in range(len(loads))}
    for _ in range(8):
        found = {}
        for column in steps:
            worst = STEP
            for (pin, edge, row, each), states in tables.items():
                if row == 0 and each == column:
                    picked = slowest([(state, trace.edge(steps[column], vdd, thresholds))
                                      for state, trace in held_states(states)])[1]
                    worst = max(worst, 4 * picked.delay + 5 * picked.transition)
            found[column] = worst
        if all(abs(found[column] - steps[column]) <= 1e-3 * steps[column] for column in steps):
            return found
        steps = found
    raise CharError("the settling time that signoff would use does not converge")


def energies(cell, wave, vdd):
    """Energy per cycle from PC, VPWR and the inputs, over the two measured periods."""
    found = {"pc": cycle_energy(wave, "v(pc)", "i(vpc)", PERIOD),
             "vpwr": cycle_energy(wave, vdd, "i(vpwr)", PERIOD) + cycle_energy(wave, vdd, "i(vpb)", PERIOD),
             "inputs": sum(cycle_energy(wave, f"v({rail.lower()})", f"i(v{rail.lower()})", PERIOD)
                           for rail in cell.inputs)}
    found["total"] = found["pc"] + found["vpwr"]
    return found


def balance(cell, corner, netlist, wave, run):
    """The energy figure of a run against the sum over the cell's own devices in the same run.

    The devices are the transistors, the extracted capacitors and the loads;
    what the input sources give is taken off their sum.
    """
    figure = energies(cell, wave, corner.vdd)
    periods = PERIODS - 1
    loads = {pin.lower(): run.load for pin in cell.outputs}
    devices = device_energy(wave, netlist, loads, PERIOD, PERIOD + periods * PERIOD) / periods
    check = devices - figure["inputs"]
    error = figure["total"] / check - 1 if check else math.inf
    return {"figure": figure["total"], "devices": devices, "inputs": figure["inputs"], "check": check,
            "error": error}


def capacitances(cell, wave, run, vdd):
    """Charge over swing of each input on its edges, and of PC, which charges the outputs too."""
    scenario = run.label["scenario"]
    found = {rail: [] for rail in cell.inputs}
    found["PC"] = []
    for period in range(1, len(scenario.sequence)):
        start = period * PERIOD
        levels = rails(cell, scenario.sequence[period])
        before = rails(cell, scenario.sequence[period - 1])
        for rail in cell.inputs:
            current = f"i(v{rail.lower()})"
            if scenario.null and rail not in cell.statics and levels[rail]:
                found[rail].append(abs(charge(wave, current, start, start + QUARTER)) / vdd)
                found[rail].append(abs(charge(wave, current, start + 2 * QUARTER, start + 3 * QUARTER)) / vdd)
            elif (not scenario.null or rail in cell.statics) and levels[rail] != before[rail]:
                found[rail].append(abs(charge(wave, current, start, start + QUARTER)) / vdd)
        found["PC"].append(abs(charge(wave, "i(vpc)", start + QUARTER, start + 3 * QUARTER)) / vdd)
        found["PC"].append(abs(charge(wave, "i(vpc)", start + 3 * QUARTER, start + PERIOD)) / vdd)
    return found


# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Race:
    """One rail's edge against the PC rise, from a state where its pair decides."""
    kind:     str        # setup from null, setup by a flip of the pair, or hold
    rail:     str
    vector:   dict
    previous: dict

    @property
    def name(self):
        return f"{self.kind} {self.rail} at {vector_text(self.vector)}"


KINDS      = ("null", "flip", "hold")
RESOLUTION = 10e-12     # s, widest bracket left about a boundary
ROUNDS     = 3          # refining sessions after the batched sweep


def races(cell):
    found = []
    for true, complement in pairs(cell):
        others = [vector for vector in vectors(cell) if vector[true] == 0]
        for rail in (true, complement):
            for side in others:
                if not deciding(cell, true, side):
                    continue
                vector = {**side, true: int(rail == true)}
                previous = {**side, true: 1 - vector[true]}
                found += [Race(kind, rail, vector, previous) for kind in KINDS]

    # A static input has no null to come from or return to. Its setup is a
    # flip from the opposite level on either edge, and its hold comes from
    # the four-phase schedule, not from a race.
    for true in cell.statics:
        for side in (vector for vector in vectors(cell) if vector[true] == 0):
            if not deciding(cell, true, side):
                continue
            for level in (1, 0):
                found.append(Race("flip", true, {**side, true: level}, {**side, true: 1 - level}))
    return found


def schedule_hold(slew, thresholds=THRESHOLDS):
    """Hold of a static input: from PC's threshold on its rise to the end of its fall, a half period later."""
    rise = crossing_time(QUARTER, ramp(slew, "rise", thresholds), "rise", thresholds)
    return 3 * QUARTER + ramp(slew, "fall", thresholds) - rise


def schedule_holds(cell, slews, thresholds=THRESHOLDS):
    """{("hold", rail, row): [(state, value)]} of every static input, in the form of the races' figures."""
    return {("hold", rail, row): [("schedule", schedule_hold(slew, thresholds))]
            for rail in cell.statics for row, slew in enumerate(slews)}


def offsets(kind, duration):
    """Times of the rail's edge, in seconds before (setup) or after (hold) the PC's threshold."""
    reach = duration + 1e-9
    low, high = (-0.2 * reach, 0.6 * reach) if kind == "hold" else (-0.6 * reach, 0.4 * reach)
    step = (high - low) / (OFFSETS - 1)
    return [high - step * index for index in range(OFFSETS)]


def partner(rail):
    return rail[:-2] if rail.endswith("_N") else rail + "_N"


def race_sources(cell, race, duration, vdd, offset, thresholds=THRESHOLDS):
    """Sources of one race at one offset; an offset of None gives the reference, with the rail in place early.

    Offsets count from PC's input threshold to the middle of the rail's edge,
    which takes as long as PC's, as signoff takes it. A flip moves both rails
    of the pair at once between valid pairs, as signoff does. A setup from
    null raises the rail alone, and a hold drops it to null; both follow a
    previous period in the four-phase order.
    """
    pc_time = crossing_time(PERIOD + QUARTER, duration, "rise", thresholds)
    wanted, before = rails(cell, race.vector), rails(cell, race.previous)
    pair = (race.rail, partner(race.rail))
    sources = {"vpc": clock(duration, vdd, 2)}
    for rail in cell.inputs:
        if race.kind == "flip" and rail in pair and offset is not None:
            points = wave(before[rail], [(pc_time - offset - duration / 2, duration, wanted[rail])], vdd)
        elif race.kind == "flip":
            points = held([before[rail], wanted[rail]], duration, vdd)
        else:
            edges = [(QUICK, QUICK, 1), (2 * QUARTER, QUICK, 0)] if before[rail] else []
            if rail == race.rail and offset is not None and race.kind == "null":
                edges.append((pc_time - offset - duration / 2, duration, 1))
            elif rail == race.rail and offset is not None:
                edges += [(PERIOD + QUICK, QUICK, 1), (pc_time + offset - duration / 2, duration, 0)]
            elif wanted[rail]:
                edges.append((PERIOD + QUICK, QUICK, 1))
            points = wave(0, edges, vdd)
        if points[-1][0] > PERIOD + 3 * QUARTER:
            raise CharError(f"{race.name}: an edge of {rail} runs past the end of hold")
        sources["v" + rail.lower()] = points
    return sources


def race_run(cell, corner, race, duration, offset, name, row=0, thresholds=THRESHOLDS):
    # Races run as finely as the delays. On the slowest ramp a 1 ps error in
    # the split moves the boundary by about 5 ps.
    return Run(name, race_sources(cell, race, duration, corner.vdd, offset, thresholds), NOMINAL_LOAD,
               PERIOD + 3 * QUARTER, PERIOD, tuple(f"v({pin.lower()})" for pin in cell.outputs),
               label={"slew": row, "race": race, "offset": offset, "ramp": duration})


def race_runs(cell, corner, slews=SLEWS, thresholds=THRESHOLDS, kinds=KINDS):
    runs = []
    for (row, slew), race in itertools.product(enumerate(slews), races(cell)):
        if race.kind not in kinds:
            continue
        duration = ramp(slew, "rise", thresholds)
        for offset in [None] + offsets(race.kind, duration):
            runs.append(race_run(cell, corner, race, duration, offset, f"race{len(runs)}", row, thresholds))
    return runs


def outcome(cell, wave, race, duration, vdd):
    """(whether the outputs end split the right way, when they first split)."""
    high, low = (f"v({pin.lower()})" for pin in (high_output(cell, race.vector), low_output(cell, race.vector)))
    difference = Wave(wave.time, {"d": [a - b for a, b in zip(wave[high], wave[low])]})
    end = PERIOD + 3 * QUARTER
    right = at(difference, "d", end) >= SWING * vdd
    split = crossing(difference, "d", SPLIT * vdd, True, PERIOD + QUARTER, end)
    return right, split


@dataclass
class Sweep:
    """The runs of one race at one slew as (offset, right, split), the reference first and then from the most slack."""
    race:     Race
    row:      int
    duration: float
    results:  list

    @property
    def name(self):
        return f"{self.race.name} on a {self.duration * 1e9:.4g} ns PC ramp"

    def add(self, found):
        """Merge more runs into the sweep, keeping its order."""
        reference, *swept = self.results
        self.results = [reference] + sorted(swept + list(found), key=lambda result: -result[0])


def race_result(cell, wave, run, vdd):
    """(offset, right, split) of one race run."""
    return (run.label["offset"], *outcome(cell, wave, run.label["race"], run.label["ramp"], vdd))


def record_race(cell, wave, run, vdd, sweeps):
    """Keep the outcome of one race run in its sweep."""
    race, row, offset = run.label["race"], run.label["slew"], run.label["offset"]
    sweep = sweeps.setdefault((race.name, row), Sweep(race, row, run.label["ramp"], []))
    result = race_result(cell, wave, run, vdd)
    if offset is None:
        sweep.results.insert(0, result)
    else:
        sweep.add([result])


def reference(results, duration, thresholds=THRESHOLDS):
    """(PC's threshold, split time) of a sweep's reference run, which comes first."""
    if not results or results[0][0] is not None:
        raise CharError("the sweep has no reference run")
    _, right, split = results[0]
    if not right:
        raise CharError("the reference run ends wrong")
    return crossing_time(PERIOD + QUARTER, duration, "rise", thresholds), split


def sweep_boundary(results, duration, thresholds=THRESHOLDS):
    """A constraint from its sweep, [(offset, right, split)] with the reference first."""
    return boundary(results[1:], reference(results, duration, thresholds))


def readable(result):
    """Whether a sweep result is (offset, right, split) with a finite offset and a finite split or None."""
    if not isinstance(result, tuple) or len(result) != 3:
        return False
    offset, right, time = result

    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    return number(offset) and isinstance(right, bool) and (time is None or number(time))


def bracket(results, reference):
    """The last offset that passes and the first that fails, from (offset, right, split) with the most slack first.

    Each comes as (offset, push-out of the split), the push-out infinite where
    the outputs end wrong. The push-out allowed comes third.
    """
    pc_time, split = reference
    if split is None:
        raise CharError("the outputs never split in the reference run")
    if not split > pc_time:
        raise CharError(f"the reference splits at {split * 1e9:.4g} ns, before PC's threshold")
    allowed = PUSH_OUT * (split - pc_time)
    for index, result in enumerate(results):
        if not readable(result):
            raise CharError(f"cannot read the sweep result {result!r}")
        if index and result[0] >= results[index - 1][0]:
            raise CharError(f"offset {result[0] * 1e9:.4g} ns does not follow one with more slack")

    previous = None
    for offset, right, time in results:
        late = time - split if right and time is not None else math.inf
        if late > allowed:
            if previous is None:
                raise CharError(f"the cell fails even at the earliest offset, {offset * 1e9:.4g} ns")
            return previous, (offset, late), allowed
        previous = (offset, late)
    if previous is None:
        raise CharError("the sweep holds no offset")
    raise CharError(f"the cell works at every offset down to {previous[0] * 1e9:.4g} ns")


def boundary(results, reference):
    """The offset at which the split is pushed out by PUSH_OUT, between the two offsets that bracket it.

    Where the failing offset ends wrong there is nothing to interpolate, and
    the passing one is the boundary.
    """
    (passing, before), (failing, after), allowed = bracket(results, reference)
    if math.isinf(after):
        return passing
    return passing + (allowed - before) / (after - before) * (failing - passing)


def finer(passing, failing, rounds, resolution=RESOLUTION):
    """Offsets that cut a bracket in equal parts, few enough that the rounds left bring it within the resolution."""
    width = passing - failing
    if width <= resolution * (1 + 1e-9):
        return []
    if rounds < 1:
        raise CharError(f"the boundary is bracketed only to {width * 1e12:.4g} ps, "
                        f"short of {resolution * 1e12:.4g} ps")
    parts = max(2, math.ceil((width / resolution) ** (1 / rounds) - 1e-9))
    return [passing - width * index / parts for index in range(1, parts)]


def refine(sweeps, simulate, thresholds=THRESHOLDS, resolution=RESOLUTION, rounds=ROUNDS):
    """Narrow the bracket of every sweep to the resolution, one batch of new offsets for all sweeps each round.

    simulate takes {key: [offset]} and gives {key: [(offset, right, split)]}.
    """
    for left in range(rounds, -1, -1):
        wanted = {}
        for key, sweep in sweeps.items():
            try:
                (passing, _), (failing, _), _ = bracket(sweep.results[1:],
                                                        reference(sweep.results, sweep.duration, thresholds))
                points = finer(passing, failing, left, resolution)
            except CharError as error:
                raise CharError(f"{sweep.name}: {error}") from None
            if points:
                wanted[key] = points
        if not wanted:
            return sweeps

        found = simulate(wanted)
        for key, points in wanted.items():
            got = found.get(key, [])
            if sorted(offset for offset, _, _ in got) != sorted(points):
                raise CharError(f"{sweeps[key].name}: the refining runs came back incomplete")
            sweeps[key].add(got)


def refined(cell, corner, netlist, folder, sweeps, thresholds=THRESHOLDS):
    """refine() in ngspice, each round one session in a folder of its own."""
    rounds = itertools.count(1)

    def simulate(wanted):
        keys, runs = {}, []
        for key, points in wanted.items():
            sweep = sweeps[key]
            for offset in points:
                run = race_run(cell, corner, sweep.race, sweep.duration, offset, f"race{len(runs)}", sweep.row,
                               thresholds)
                keys[run.name] = key
                runs.append(run)
        found = {}
        for run, wave in session(cell, corner, netlist, runs, Path(folder) / f"refine{next(rounds)}"):
            found.setdefault(keys[run.name], []).append(race_result(cell, wave, run, corner.vdd))
        return found

    return refine(sweeps, simulate, thresholds)


def constraint_figures(cell, corner, netlist, folder, sweeps, thresholds=THRESHOLDS):
    """{(kind, rail, row): [(side state, value)]} from the batched sweeps, each refined about its boundary."""
    found = {}
    for sweep in refined(cell, corner, netlist, folder, sweeps, thresholds).values():
        try:
            value = sweep_boundary(sweep.results, sweep.duration, thresholds)
        except CharError as error:
            raise CharError(f"{cell.name}: {sweep.name}: {error}") from None
        key = (sweep.race.kind, sweep.race.rail, sweep.row)
        found.setdefault(key, []).append((vector_text(sweep.race.vector), value))
    return found


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------

def leak_runs(cell, corner):
    runs = []
    probes = tuple([*(f"v({pin.lower()})" for pin in cell.outputs), "i(vpc)", "i(vpwr)", "i(vpb)",
                    *(f"i(v{rail.lower()})" for rail in cell.inputs)])
    for vector, pc in itertools.product(vectors(cell), (0, 1)):
        levels = rails(cell, vector)
        sources = {"vpc": [(0.0, pc * corner.vdd), (1.0, pc * corner.vdd)]}
        sources |= {"v" + rail.lower(): [(0.0, level * corner.vdd), (1.0, level * corner.vdd)]
                    for rail, level in levels.items()}
        runs.append(Run(f"leak{len(runs)}", sources, LOADS[0], 0.0, 0.0, probes, options=LEAKY,
                        label={"vector": vector, "pc": pc}))
    return runs


def leakage(cell, wave, run, vdd):
    """Power from every source in one DC state; the state must be the one asked for."""
    vector, pc = run.label["vector"], run.label["pc"]
    levels = rails(cell, vector)
    low = wave[f"v({low_output(cell, vector).lower()})"][0]
    high = wave[f"v({high_output(cell, vector).lower()})"][0]
    if low > 0.1 * vdd or (pc and high < 0.9 * vdd):
        raise CharError(f"the operating point at {vector_text(vector)} PC={pc} lost its state")
    volts = {"i(vpc)": pc * vdd, "i(vpwr)": vdd, "i(vpb)": vdd}
    volts |= {f"i(v{rail.lower()})": level * vdd for rail, level in levels.items()}
    return -sum(level * wave[current][0] for current, level in volts.items())


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------

def area(cell):
    path = ROOT / "cells" / cell.name / f"{cell.name}.lef"
    try:
        match = re.search(rf"^\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", path.read_text(), re.M)
    except OSError:
        raise CharError(f"no LEF of {cell.name} at cells/{cell.name}") from None
    if not match:
        raise CharError(f"the LEF of {cell.name} gives no SIZE")
    return float(match[1]) * float(match[2])


def measure(name, corner, extracted, folder, slews=SLEWS, loads=LOADS, thresholds=THRESHOLDS):
    """Every figure of one cell at one corner, in SI units, with its side states."""
    cell = cells.cell(name)
    if "PC" not in cell.ports:
        raise CharError(f"{cell.name} has no PC, and only PC-clocked cells are characterised here")
    netlist = read_netlist(Path(extracted) / f"{cell.name}.spice", cell)
    vdd = corner.vdd
    if NOMINAL_LOAD not in loads:
        raise CharError(f"the loads must hold the nominal load, {NOMINAL_LOAD * 1e15:g} fF")
    arcs = arc_runs(cell, corner, slews, loads, thresholds)
    # Runs that save device currents come last, since a save list holds to the end
    runs = [run for run in arcs if not checked(run)] + race_runs(cell, corner, slews, thresholds) \
        + leak_runs(cell, corner) + check_runs(netlist, arcs)

    found = {"traces": {}, "energy": {}, "constant": {}, "charge": {}, "sweeps": {}, "leakage": {},
             "balance": {}}
    for run, wave in session(cell, corner, netlist, runs, folder):
        if run.name.startswith("arc"):
            record_arc(cell, wave, run, vdd, found)
        elif run.name.startswith("race"):
            record_race(cell, wave, run, vdd, found["sweeps"])
        elif run.name.startswith("leak"):
            levels = rails(cell, run.label["vector"])
            found["leakage"][condition(levels, run.label["pc"])] = leakage(cell, wave, run, vdd)
        else:
            record_arc(cell, wave, run, vdd, found)
            key = (run.label["slew"], run.label["scenario"].name)
            found["balance"][key] = balance(cell, corner, netlist, wave, run)

    # Delay and transition, read as signoff reads them
    steps = settle_steps(found["traces"], slews, loads, vdd, thresholds)
    edges = {key: [(state, trace.edge(steps[key[3]], vdd, thresholds)) for state, trace in states]
             for key, states in found["traces"].items()}

    # Constraints, refined about each boundary
    constraints = constraint_figures(cell, corner, netlist, folder, found["sweeps"], thresholds)
    constraints |= schedule_holds(cell, slews, thresholds)

    return {"cell": cell.name, "corner": corner, "slews": list(slews), "loads": list(loads),
            "thresholds": dict(thresholds), "area": area(cell), "edges": edges, "steps": steps,
            "energy": found["energy"], "constant": found["constant"], "charge": found["charge"],
            "constraints": constraints, "leakage": found["leakage"], "balance": found["balance"]}


def record_arc(cell, wave, run, vdd, found):
    """Keep what one arc run shows: its edges, energy and charges."""
    scenario = run.label["scenario"]
    point = (run.label["slew"], run.label["load"])
    for pin, edge, state, trace in traces(cell, wave, run):
        found["traces"].setdefault((pin, edge, *point), []).append((state, trace))
    if scenario.metered:
        toggling = scenario.sequence[0] != scenario.sequence[1]
        table = found["energy"] if toggling else found["constant"]
        table.setdefault(point, []).append((scenario.name, energies(cell, wave, vdd)))
    lightest = run.label["load"] == 0
    if lightest or scenario.null:
        for pin, values in capacitances(cell, wave, run, vdd).items():
            if pin != "PC" or lightest:
                found["charge"].setdefault(pin, []).extend(values)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

NS, PF, NW, PJ = 1e9, 1e12, 1e9, 1e12


def liberty_figures(measured):
    """The figures of one cell in the form of the Liberty writer, in ns, pF, nW and pJ."""
    cell = cells.cell(measured["cell"])
    corner, slews, loads = measured["corner"], measured["slews"], measured["loads"]
    rows, columns = range(len(slews)), range(len(loads))
    check_balance(measured)

    arcs = {}
    for pin in cell.outputs:
        arcs[pin] = {}
        for edge in ("rise", "fall"):
            picked = [[slowest(held_states(measured["edges"][(pin, edge, row, column)]))[1] for column in columns]
                      for row in rows]
            arcs[pin][f"cell_{edge}"] = [[found.delay * NS for found in row] for row in picked]
            arcs[pin][f"{edge}_transition"] = [[found.transition * NS for found in row] for row in picked]

    found = measured["constraints"]

    def worst(kind, rail, level=None):
        return [largest(at_level(found[(kind, rail, row)], rail, level))[1] * NS for row in rows]

    constraints = {}
    for true, complement in pairs(cell):
        for rail, other in ((true, complement), (complement, true)):
            arrival = [max(a, b) for a, b in zip(worst("null", rail), worst("flip", rail))]
            constraints[rail] = {"setup_rising": {"rise": arrival, "fall": worst("flip", other)},
                                 "hold_rising": worst("hold", rail)}
    for rail in cell.statics:
        constraints[rail] = {"setup_rising": {"rise": worst("flip", rail, 1), "fall": worst("flip", rail, 0)},
                             "hold_rising": worst("hold", rail)}

    nominal = loads.index(NOMINAL_LOAD)
    energy = [max(figure["total"] for _, figure in measured["energy"][(row, nominal)]) * PJ for row in rows]

    return {"cell": cell.name, "area": measured["area"],
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "slews": [round(slew * NS, 9) for slew in slews], "loads": [round(load * PF, 12) for load in loads],
            "arcs": arcs, "constraints": constraints,
            "capacitance": {pin: statistics.median(values) * PF for pin, values in measured["charge"].items()},
            "leakage": {when: watts * NW for when, watts in measured["leakage"].items()},
            "energy": {"PC": energy}}


def check_balance(measured):
    """Every figure of the energy table, at every slew, against the sum over the devices of its own run."""
    nominal = measured["loads"].index(NOMINAL_LOAD)
    for row, slew in enumerate(measured["slews"]):
        where = f"{measured['cell']} at a PC slew of {slew * NS:.4g} ns"
        figures = measured["energy"].get((row, nominal))
        if not figures:
            raise CharError(f"{where}: no energy figure")
        for scenario, figure in figures:
            found = (measured.get("balance") or {}).get((row, scenario))
            if found is None:
                raise CharError(f"{where}: the energy of {scenario} has no check against its devices")
            if found["figure"] != figure["total"]:
                raise CharError(f"{where}: the energy of {scenario} differs from the figure that was checked")
            if not balanced(found["figure"], found["check"]):
                raise CharError(f"{where}: the energy of {scenario}, {found['figure'] * PJ:.4g} pJ, and the sum "
                                f"over the devices, {found['check'] * PJ:.4g} pJ, differ by more than {BALANCE:.0%}")


def details(measured):
    """Side states, energy parts and the energy check, in SI units, for the record."""
    def label(state):
        return {"vector": vector_text(state["vector"]), "previous": vector_text(state["previous"]),
                "inputs": "null" if state["null"] else "held"}

    edges = {}
    for (pin, edge, row, column), found in measured["edges"].items():
        state, picked = slowest(held_states(found))
        edges.setdefault(f"{pin} {edge}", []).append({
            "slew": measured["slews"][row], "load": measured["loads"][column], "slowest": label(state),
            "delay_on": picked.delay_on, "slew_on": picked.slew_on,
            "states": [{**label(state), "delay": each.delay, "transition": each.transition} for state, each in found]})
    constraints = {}
    for (kind, rail, row), found in measured["constraints"].items():
        constraints.setdefault(f"{kind} {rail}", []).append({"slew": measured["slews"][row], "states": dict(found)})

    def energy(table):
        return [{"slew": measured["slews"][row], "load": measured["loads"][column], "states": dict(found)}
                for (row, column), found in table.items()]

    return {"cell":              measured["cell"],
            "corner":            measured["corner"].name,
            "thresholds":        measured["thresholds"],
            "settle_steps":      [measured["steps"][column] for column in range(len(measured["loads"]))],
            "edges":             edges,
            "constraints":       constraints,
            "energy_toggling":   energy(measured["energy"]),
            "energy_constant":   energy(measured["constant"]),
            "energy_check":      [{"slew": measured["slews"][row], "scenario": scenario, **found}
                                  for (row, scenario), found in sorted(measured["balance"].items())],
            "charge_over_swing": measured["charge"],
            "leakage":           measured["leakage"]}


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------

def characterise_cell(job):
    name, corner, extracted, folder = job
    if "PC" not in cells.cell(name).ports:
        # Imported here, since the sense latch's module is built on this one
        from . import sense
        return sense.characterise_cell(job)
    measured = measure(name, corner, extracted, Path(folder) / name)
    return liberty_figures(measured), details(measured)


def workers():
    """Cores this process may run on, which under taskset or a CI limit is fewer than the machine's."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def characterise(corners, build_dir, names=cells.LAID_OUT, extracted=None):
    """{corner: [(figures, details)]} of every cell, one ngspice session each.

    Every cell of every corner is one job in a single pool of one worker
    per core, so the corners run side by side.
    """
    build_dir = Path(build_dir)
    extracted = Path(extracted) if extracted else build_dir / "extracted"
    jobs = [(name, corner, extracted, build_dir / "char" / corner.name) for corner in corners for name in names]
    with ProcessPoolExecutor(max_workers=min(len(jobs), workers())) as pool:
        results = list(pool.map(characterise_cell, jobs))
    found = {corner.name: [] for corner in corners}
    for (_, corner, _, _), result in zip(jobs, results):
        found[corner.name].append(result)
    return found


def write_library(figures, path):
    """Liberty of one corner from the figures of its cells."""
    written = Path(liberty.write_library(path, figures))
    if thresholds_from_liberty(written.read_text()) != THRESHOLDS:
        written.unlink()
        raise CharError(f"{written.name} states thresholds other than those the figures were measured by")
    return written


def write_json(path, value):
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(value, indent=1, default=str) + "\n")
    os.replace(partial, path)


def main(corner_names, build_dir=ROOT / "build", extracted=None):
    """Characterise the named corners into build/lib; returns their Liberty files."""
    found = [corner(name) for name in corner_names]
    if len({each.name for each in found}) != len(found):
        raise CharError(f"a corner is named twice in {', '.join(corner_names)}")
    build_dir = Path(build_dir)
    folder = build_dir / "lib"
    paths = {}
    for each in found:
        paths[each.name] = (folder / f"eladia__{each.name}.json", folder / f"eladia__{each.name}.lib",
                            build_dir / "char" / each.name / "details.json")
        for stale in paths[each.name]:
            stale.unlink(missing_ok=True)

    results = characterise(found, build_dir, extracted=extracted)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for each in found:
        figures_path, library_path, record_path = paths[each.name]
        figures = [figure for figure, _ in results[each.name]]
        write_json(figures_path, figures)
        record_path.parent.mkdir(parents=True, exist_ok=True)
        write_json(record_path, [record for _, record in results[each.name]])
        written.append(write_library(figures, library_path))
    return written
