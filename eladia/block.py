# ----------------------------------------------------------------------
# block.py   Place and route a block of eladia and kit cells
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import adder, cells
from .build import ROOT, magicrc

DESIGN     = ROOT / "block"
RUNS       = ROOT / "build" / "block"
LIBERTY    = ROOT / "lib" / "eladia__tt_025C_1v80.lib"
MAGIC      = Path(__file__).resolve().parent / "magic"
KIT_PREFIX = "sky130_fd_sc_hd__"
PHASES     = ("pc0", "pc1", "pc2", "pc3")
CLOCKS     = PHASES + ("clk",)
ADDER      = "adder"

WATCHED_PINS = ("PC", "Y", "Y_N", "A", "A_N", "B", "B_N")


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------------

@dataclass
class Netlist:
    top: str
    ports: dict = field(default_factory=dict)        # name -> direction
    instances: dict = field(default_factory=dict)    # name -> (master, {pin: net})


IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
COMMENTS   = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)


def net_name(text):
    """One net as a plain name, escaped identifiers and bit selects alike."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    return re.sub(r"\s+", "", text)


def parse(text):
    """Module name, ports and instances of one flat structural module."""
    body = COMMENTS.sub(" ", text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", body, re.S)
    if len(modules) != 1:
        raise BlockError(f"the netlist holds {len(modules)} modules, not one")
    top, _, inner = modules[0]
    found = Netlist(top=net_name(top))

    for statement in inner.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout"):
            names = re.sub(r"^(input|output|inout)\s*(wire\s*)?(\[[^\]]*\])?", "", statement)
            for name in names.split(","):
                found.ports[net_name(name)] = words[0]
            continue
        if words[0] in ("wire", "assign", "supply0", "supply1", "tri"):
            if words[0] == "assign":
                raise BlockError(f"the netlist is not structural: {statement}")
            continue
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not match:
            raise BlockError(f"cannot read the statement {statement[:60]!r}")
        master, name, connections = net_name(match[1]), net_name(match[2]), match[3]
        connection = rf"\.({IDENTIFIER})\s*\(([^()]*)\)"
        if re.sub(connection, "", connections).replace(",", "").strip():
            raise BlockError(f"cannot read the connections of {name}")
        pins = {}
        for pin, net in re.findall(connection, connections):
            if net.strip():
                pins[pin] = net_name(net)
        if name in found.instances:
            raise BlockError(f"the netlist places {name} twice")
        found.instances[name] = (master, pins)
    if not found.instances:
        raise BlockError("the netlist places no cell")
    return found


# ----------------------------------------------------------------------
# Routed netlist against the input
# ----------------------------------------------------------------------

def watched_nets(design):
    nets = {phase for phase in PHASES if phase in design.ports}
    for master, pins in design.instances.values():
        if master.startswith("el_"):
            nets.update(net for pin, net in pins.items() if pin in WATCHED_PINS)
    return nets


def routed_faults(given, routed):
    """Every way the routed netlist moved a PC or dual-rail net off the given cells."""
    faults = []
    watched = watched_nets(given)
    for name, (master, pins) in given.instances.items():
        if name not in routed.instances:
            faults.append(f"{name} is missing from the routed netlist")
            continue
        routed_master, routed_pins = routed.instances[name]
        if routed_master != master:
            faults.append(f"{name} is {routed_master} after routing, not {master}")
        for pin, net in pins.items():
            if net in watched and routed_pins.get(pin) != net:
                faults.append(f"{name}/{pin} is on {routed_pins.get(pin)} after routing, not {net}")
    for name, (master, pins) in routed.instances.items():
        if name in given.instances:
            continue
        for pin, net in pins.items():
            if net in watched:
                faults.append(f"{name} ({master}) was added on {net} at {pin}")
    return faults


# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "platforms" / "sky130hd").is_dir():
        raise BlockError("FLOW_HOME does not hold the sky130hd platform")
    return Path(home)


def run_name(netlist):
    name = Path(netlist).stem
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise BlockError(f"the netlist name {name!r} is no plain word")
    if name == ADDER:
        raise BlockError(f"{netlist} would write over the adder's build/block/{ADDER}")
    return name


def write_gds(folder, log):
    """GDS of each laid-out cell, written by Magic from its committed .mag."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in cells.LAID_OUT:
        gds = folder / f"{name}.gds"
        gds.unlink(missing_ok=True)
        done = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(MAGIC / "mag2gds.tcl")],
            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
            env=dict(os.environ, ELADIA_MAG=str(ROOT / "cells" / name / name), ELADIA_GDS=str(gds)))
        log.write(done.stdout + done.stderr)
        if done.returncode or not gds.is_file():
            raise BlockError(f"Magic wrote no GDS of {name}")


def results(run):
    return run / "results" / "sky130hd" / run.name / "base"


def run_flow(netlist, top, run):
    """OpenROAD-flow-scripts from the floorplan to the merged GDS."""
    home = flow_home()
    if not shutil.which("openroad"):
        raise BlockError("openroad is not installed")
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    with open(run / "flow.log", "w") as log:
        write_gds(run / "gds", log)
        log.flush()
        settings = {
            "DESIGN_CONFIG":  str(DESIGN / "config.mk"),
            "FLOW_HOME":      str(home),
            "WORK_HOME":      str(run),
            "ELADIA_ROOT":    str(ROOT),
            "ELADIA_BLOCK":   run.name,
            "ELADIA_TOP":     top,
            "ELADIA_NETLIST": str(Path(netlist).resolve()),
            "ELADIA_GDS":     str(run / "gds"),
        }
        done = subprocess.run(["make", "-f", str(home / "Makefile"), "finish",
                               *(f"{key}={value}" for key, value in settings.items())],
                              cwd=run, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise BlockError(f"the flow stopped with {done.returncode}; see {run / 'flow.log'}")
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.sdc", "6_final.spef"):
        if not (results(run) / name).is_file():
            raise BlockError(f"the flow wrote no {name}")


# ----------------------------------------------------------------------
# Routed results
# ----------------------------------------------------------------------

def drc_count(run):
    logs = sorted((run / "logs" / "sky130hd" / run.name / "base").glob("5_*route*.log"))
    counts = [count for log in logs for count in re.findall(r"Number of violations = (\d+)", log.read_text())]
    if not counts:
        raise BlockError("the router's log gives no violation count")
    return int(counts[-1])


def run_report(run):
    """OpenSTA and the odb figures of the routed block, as the report script prints them."""
    folder = results(run)
    environment = dict(os.environ,
                       ELADIA_ODB=str(folder / "6_final.odb"), ELADIA_SDC=str(folder / "6_final.sdc"),
                       ELADIA_SPEF=str(folder / "6_final.spef"),
                       ELADIA_LIBS=" ".join([str(flow_home() / "platforms" / "sky130hd" / "lib" /
                                                 "sky130_fd_sc_hd__tt_025C_1v80.lib"), str(LIBERTY)]))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(DESIGN / "report.tcl")],
                          cwd=run, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run / "report.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BlockError(f"the report script stopped with {done.returncode}; see {run / 'report.log'}")
    return done.stdout


@dataclass
class Summary:
    masters: dict
    die: tuple
    utilisation: float
    wire: dict
    setup: dict
    hold: dict
    unconstrained: int
    drc: int


REPORT_LINE   = re.compile(r"^eladia_report (\w+) ?(.*)$")
WIRE_LENGTH   = re.compile(r"^\[INFO GRT-0240\] Net (\S+) detailed route wire length: ([\d.]+)um$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$")


def slack(word):
    if word == "none":
        return None
    return float(word)


def read_report(text, drc):
    """The summary from the report script's lines; any missing or garbled line fails."""
    masters, wire, setup, hold = {}, {}, {}, {}
    die = utilisation = unconstrained = None
    inside = False
    for line in text.splitlines():
        length = WIRE_LENGTH.match(line)
        if length:
            wire[length[1]] = float(length[2])
            continue
        match = REPORT_LINE.match(line)
        if inside and not match:
            counted = UNCONSTRAINED.match(line)
            if counted:
                unconstrained = int(counted[1])
            elif not re.fullmatch(r"\s+\S+", line):
                raise BlockError(f"cannot read the report line {line!r}")
            continue
        if not match:
            continue
        key, words = match[1], match[2].split()
        if key in ("unconstrained_begin", "unconstrained_end") and not words:
            if key == "unconstrained_begin":
                inside, unconstrained = True, 0
            else:
                inside = False
            continue
        try:
            if key == "master" and len(words) == 2:
                masters[words[0]] = int(words[1])
            elif key == "die" and len(words) == 2:
                die = (float(words[0]), float(words[1]))
            elif key == "utilisation" and len(words) == 1:
                utilisation = float(words[0])
            elif key == "slack" and len(words) == 3:
                setup[words[0]], hold[words[0]] = slack(words[1]), slack(words[2])
            else:
                raise ValueError
        except ValueError:
            raise BlockError(f"cannot read the report line {line!r}") from None
    missing = [name for name, value in (("master", masters), ("die", die), ("utilisation", utilisation),
                                        ("unconstrained", unconstrained)) if not value and value != 0]
    missing += [f"wire {phase}" for phase in PHASES if phase not in wire]
    missing += [f"slack {clock}" for clock in CLOCKS if clock not in setup]
    if inside:
        missing.append("end of the unconstrained endpoints")
    if missing:
        raise BlockError(f"the report gives no {', '.join(missing)}")
    return Summary(masters, die, utilisation, wire, setup, hold, unconstrained, drc)


def table(summary, name, minutes):
    shown = lambda value: "none" if value is None else f"{value:8.3f}"
    lines = [f"eladia block {name}: routed in {minutes:.1f} min", "", "Cells by master"]
    lines += [f"  {master:<34} {count:4d}" for master, count in sorted(summary.masters.items())]
    lines += ["", f"  {'die (um)':<34} {summary.die[0]:.2f} x {summary.die[1]:.2f}",
              f"  {'utilisation (%)':<34} {summary.utilisation:.1f}",
              f"  {'router DRC count':<34} {summary.drc}",
              f"  {'unconstrained endpoints':<34} {summary.unconstrained}",
              "", f"  {'PC net':<10} {'wire (um)':>10}"]
    lines += [f"  {phase:<10} {summary.wire[phase]:10.1f}" for phase in PHASES]
    lines += ["", f"  {'clock':<10} {'setup (ns)':>10} {'hold (ns)':>10}"]
    lines += [f"  {clock:<10} {shown(summary.setup[clock]):>10} {shown(summary.hold[clock]):>10}"
              for clock in CLOCKS]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def generate_adder(run):
    netlist = run.parent / f"{ADDER}.v"
    run.parent.mkdir(parents=True, exist_ok=True)
    adder.write(netlist)
    return netlist


def main(netlist=None, log=print):
    if netlist is None:
        run = RUNS / ADDER
        netlist = generate_adder(run)
    else:
        if not Path(netlist).is_file():
            raise BlockError(f"{netlist} is missing")
        run = RUNS / run_name(netlist)
    text = Path(netlist).read_text()
    given = parse(text)
    try:
        adder.check(text)
    except BlockError:
        raise
    except Exception as error:
        raise BlockError(f"the netlist is refused: {error}") from None

    start = time.monotonic()
    log(f"eladia block: routing {given.top} into {run.relative_to(ROOT)}")
    run_flow(netlist, given.top, run)
    minutes = (time.monotonic() - start) / 60

    routed = parse((results(run) / "6_final.v").read_text())
    faults = routed_faults(given, routed)
    if faults:
        raise BlockError("the flow changed PC or dual-rail nets:\n  " + "\n  ".join(faults))
    summary = read_report(run_report(run), drc_count(run))
    text = table(summary, run.name, minutes)
    (run / "summary.txt").write_text(text + "\n")
    log(text)
    return summary
