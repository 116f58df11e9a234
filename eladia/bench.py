# ----------------------------------------------------------------------
# bench.py   Deck of the eval bench, from the cell table
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from . import cells
from .build import ROOT
from .char import MAX_STEP, NOMINAL_LOAD, PERIOD, QUARTER, STATIC, logic, vectors

DECK   = ROOT / "benches" / "eval.sp"
CONFIG = ROOT / "signoff" / "eladia.toml"
LIMITS = ROOT / "signoff" / "eladia.limits.toml"

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

FAN_OUT     = 2
LOADER      = "el_ecrl_buf_1"
LOAD        = NOMINAL_LOAD     # on each output of a load buffer
SENSE_LOAD  = 4.2e-15          # two inputs of sky130_fd_sc_hd__buf_1 at tt
SET_RAIL    = 0.77             # V, null level of the rail that was high last
OTHER_RAIL  = -0.43            # V, null level of the other rail
STATIC_ONE  = 0.9              # of VPWR, lowest 1 of the sense latch's Y
STATIC_ZERO = 0.1              # of VPWR, highest 0 of the sense latch's Y
SETTLE      = 1e-9             # before the end of a null interval
STEP        = 0.1e-9

VDD    = "{vdd}"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Limits and levels
# ----------------------------------------------------------------------

def _table(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {Path(path).name}: {error}") from None


def swing_limit(name, path=LIMITS):
    """Least swing of the cell's locked row, the threshold of its correct figure."""
    for row in _table(path).get("spec", []):
        if row.get("figure") == f"eval.{name}_swing" and "min" in row:
            return float(row["min"])
    raise BenchError(f"{Path(path).name} has no swing row with a min for {name}")


def output_levels(name, path=CONFIG):
    """Highest 0 and lowest 1 of the outputs, as shares of vdd, from the cell's signoff levels."""
    for entry in _table(path).get("cell", []):
        if entry.get("name") != name:
            continue
        found = set()
        for pin, pair in entry.get("levels", {}).items():
            shares = []
            for text in pair:
                match = re.fullmatch(rf"\s*({NUMBER})\s*\*\s*vdd\s*", str(text))
                if not match:
                    raise BenchError(f"{name}: level '{text}' of {pin} is not a share of vdd")
                shares.append(float(match.group(1)))
            found.add(tuple(shares))
        if len(found) == 1:
            return found.pop()
        break
    raise BenchError(f"{Path(path).name} gives {name} no single pair of levels for its outputs")


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

def de_bruijn(count):
    """Walk of count**2 + 1 symbols that holds every ordered pair once."""
    word, walk = [0] * (2 * count + 1), []

    def extend(position, period):
        if position > 2:
            if 2 % period == 0:
                walk.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for symbol in range(word[position - period] + 1, count):
            word[position] = symbol
            extend(position + 1, position)

    extend(1, 1)
    return walk + walk[:1]


def walk(cell):
    every = vectors(cell)
    return [every[index] for index in de_bruijn(len(every))]


def pwl(start, edges):
    """Source text from its start level and (time, duration, level) edges, levels as text."""
    points = [(0.0, start)]
    for time, duration, level in sorted(edges, key=lambda edge: edge[0]):
        if time < points[-1][0] - 1e-18:
            raise BenchError(f"source edges overlap at {time * 1e9:.4g} ns")
        if time > points[-1][0] + 1e-18:
            points.append((time, points[-1][1]))
        points.append((time + duration, level))
    return "pwl(" + " ".join(f"{time:.12g} {level}" for time, level in points) + ")"


def trapezoid(phase, levels, period=PERIOD):
    """A rail shaped like the PC of a phase, up in the periods whose level is 1."""
    quarter = period / 4
    edges = []
    for index, level in enumerate(levels):
        if level:
            start = index * period + phase * quarter
            edges += [(start, quarter, VDD), (start + 2 * quarter, quarter, "0")]
    return pwl("0", edges)


def power_clock(phase, periods):
    return trapezoid(phase, [1] * periods)


def previous_phase(levels):
    """A rail shaped like the previous phase's PC: up in wait, down in hold."""
    return trapezoid(0, levels)


def stepped(levels, offset, edge, period=PERIOD):
    """A static rail that takes each period's level at offset into the period."""
    edges = [(index * period + offset, edge, VDD if level else "0")
             for index, level in enumerate(levels) if index and level != levels[index - 1]]
    return pwl(VDD if levels[0] else "0", edges)


def static(levels):
    """A static rail that moves only while PC is low."""
    return stepped(levels, QUARTER / 4, STATIC)


def sense_rail(levels):
    """A rail from an ECRL output in a chain, resting at its residual or its dip while null."""
    edges = []
    for period, level in enumerate(levels):
        start = period * PERIOD
        edges += [(start, QUARTER, VDD if level else "0"),
                  (start + 2 * QUARTER, QUARTER, f"{SET_RAIL:g}" if level else f"{OTHER_RAIL:g}")]
    return pwl("0", edges)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def net(cell, port, copy=""):
    """Node of a port; a named copy has nets, PC and the cell's own VPWR and VPB of its own."""
    if port == "PC":
        return "pc1" + copy
    if port in ("VPWR", "VPB"):
        return port.lower() + copy
    if port in cells.SUPPLIES:
        return port.lower()
    return f"{cell.name}{copy}_{port.lower()}"


def sources(cell, steps, copy=""):
    lines = []
    if "PC" not in cell.ports:
        for rail in cell.inputs:
            levels = [step["A"] if rail == "A" else 1 - step["A"] for step in steps]
            lines.append(f"v{net(cell, rail, copy)} {net(cell, rail, copy)} 0 {sense_rail(levels)}")
        return lines
    for rail in cell.inputs:
        true = rail.removesuffix("_N")
        levels = [step[true] if rail == true else 1 - step[true] for step in steps]
        shape = static(levels) if rail in cell.statics else previous_phase(levels)
        lines.append(f"v{net(cell, rail, copy)} {net(cell, rail, copy)} 0 {shape}")
    return lines


def instances(cell, copy=""):
    lines = [f"x{cell.name}{copy} {' '.join(net(cell, port, copy) for port in cell.all_ports)} {cell.name}"]
    if "PC" not in cell.ports:
        return lines + [f"c{net(cell, 'Y', copy)} {net(cell, 'Y', copy)} 0 {SENSE_LOAD:g}"]
    for index in range(1, FAN_OUT + 1):
        load = f"{cell.name}{copy}_load{index}"
        lines.append(f"x{load} {net(cell, 'Y', copy)} {net(cell, 'Y_N', copy)} pc2 {load}_y {load}_y_n "
                     f"vgnd vnb vpb vpwr {LOADER}")
        lines += [f"c{load}_{pin} {load}_{pin} 0 {LOAD:g}" for pin in ("y", "y_n")]
    return lines


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def clocked_measures(cell, steps, swing, zero, one):
    name = cell.name
    y, y_n = net(cell, "Y"), net(cell, "Y_N")
    count = len(steps) - 1
    # Each entry starts failing, so that a measure that fails leaves a failing
    # figure. A min or max over a window past the end of the run reads 0 with
    # no error in ngspice, so each swing also takes a find at its window's end.
    lines = [f"let {name}_d = v({y}) - v({y_n})",
             f"let {name}_s = vector({count}) * 0 - 1",
             f"let {name}_m = vector({count}) * 0 - 1",
             f"let {name}_ok = vector({count}) * 0"]
    for index, period in enumerate(range(1, len(steps))):
        sign = 1 if logic(cell, steps[period]) else -1
        high, low = (y, y_n) if sign > 0 else (y_n, y)
        start = period * PERIOD
        hold = f"from={start + 2 * QUARTER:.12g} to={start + 3 * QUARTER:.12g}"
        wait = f"from={start:.12g} to={start + QUARTER:.12g}"
        worst = "min" if sign > 0 else "max"
        tag = f"{name}_{index}"
        lines += ["",
                  f"meas tran {tag}_end find {name}_d at={start + 2 * QUARTER:.12g}",
                  f"meas tran {tag}_hold {worst} {name}_d {hold}",
                  f"meas tran {tag}_last find {name}_d at={start + 3 * QUARTER:.12g}",
                  f"meas tran {tag}_high min v({high}) {hold}",
                  f"meas tran {tag}_low max v({low}) {hold}",
                  f"meas tran {tag}_wait_y max v({y}) {wait}",
                  f"meas tran {tag}_wait_y_n max v({y_n}) {wait}",
                  f"let {name}_m[{index}] = {sign} * {tag}_end / amplitude",
                  f"let {name}_s[{index}] = {sign} * {tag}_hold / amplitude + 0 * {tag}_last",
                  f"let {name}_ok[{index}] = ({name}_s[{index}] ge {swing:g})"
                  f" * ({tag}_high ge {one:g} * amplitude) * ({tag}_low le {zero:g} * amplitude)"
                  f" * ({tag}_wait_y le {zero:g} * amplitude) * ({tag}_wait_y_n le {zero:g} * amplitude)"]
    return lines + ["",
                    f"let {name}_swing = vecmin({name}_s)",
                    f"let {name}_margin = vecmin({name}_m)",
                    f"echo {name}_swing = $&{name}_swing",
                    f"echo {name}_margin = $&{name}_margin",
                    f"let {name}_correct = vecmin({name}_ok)",
                    f"echo {name}_correct = $&{name}_correct"]


def sense_measures(cell, steps):
    name, y = cell.name, net(cell, "Y")
    lines = [f"let {name}_ok = vector({len(steps)}) * 0"]
    for period, step in enumerate(steps):
        tag = f"{name}_{period}"
        check = f"ge {STATIC_ONE:g}" if logic(cell, step) else f"le {STATIC_ZERO:g}"
        lines += [f"meas tran {tag}_null find v({y}) at={(period + 1) * PERIOD - SETTLE:.12g}",
                  f"let {name}_ok[{period}] = ({tag}_null {check} * amplitude)"]
    return lines + [f"let {name}_correct = vecmin({name}_ok)",
                    f"echo {name}_correct = $&{name}_correct"]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def circuit(names=cells.LAID_OUT):
    """Sources and instances of the named cells, and the length of the run."""
    chosen = [cells.cell(name) for name in names]
    steps = {cell.name: walk(cell) for cell in chosen}
    periods = max(len(sequence) for sequence in steps.values())

    lines = ["* Supplies and the two power-clock phases",
             f"vref   vdd_ref 0 {VDD}",
             f"vpwr   vpwr    0 {VDD}",
             f"vpb    vpb     0 {VDD}",
             "vgnd   vgnd    0 0",
             "vnb    vnb     0 0",
             f"vpc1   pc1     0 {power_clock(1, periods)}",
             f"vpc2   pc2     0 {power_clock(2, periods)}"]
    for cell in chosen:
        lines += ["", f"* {cell.name}", *sources(cell, steps[cell.name]), *instances(cell)]
    return lines, periods * PERIOD


def measures(names=cells.LAID_OUT, stop=None, limits=LIMITS, config=CONFIG, max_step=MAX_STEP):
    """Transient run and the figures of the named cells, as control lines."""
    chosen = [cells.cell(name) for name in names]
    steps = {cell.name: walk(cell) for cell in chosen}
    if stop is None:
        stop = max(len(sequence) for sequence in steps.values()) * PERIOD

    lines = [f"tran {STEP:.6g} {stop:.12g} 0 {max_step:.6g}",
             "let amplitude = v(vdd_ref)[0]"]
    for cell in chosen:
        lines += ["", f"* {cell.name}"]
        if "PC" in cell.ports:
            zero, one = output_levels(cell.name, config)
            lines += clocked_measures(cell, steps[cell.name], swing_limit(cell.name, limits), zero, one)
        else:
            lines += sense_measures(cell, steps[cell.name])
    return lines


def deck(names=cells.LAID_OUT, limits=LIMITS, config=CONFIG):
    body, stop = circuit(names)
    lines = ["* Generated by eladia.bench from the cell table; run python -m eladia.bench to write it again",
             "", *body, "", ".control", "set num_threads=1", *measures(names, stop, limits, config)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def columns(rows):
    """Rows of words as lines of left-aligned columns."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]


def figure_names(names=cells.LAID_OUT):
    found = []
    for name in names:
        kinds = ("swing", "margin", "correct") if "PC" in cells.cell(name).ports else ("correct",)
        found += [f"{name}_{kind}" for kind in kinds]
    return found


def read_figures(text, names):
    """Each named figure from an ngspice log; a missing, repeated or unreadable one raises."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} reads '{value}', not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} reads '{value}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eladia.bench", description="write the eval bench deck")
    parser.add_argument("--out", default=str(DECK), help=f"deck to write (default: {DECK.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    try:
        text = deck()
    except (BenchError, cells.UnknownCell) as error:
        print(f"eladia.bench: {error}", file=sys.stderr)
        return 2
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
