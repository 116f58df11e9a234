# ----------------------------------------------------------------------
# sim.py   Eval bench of one cell over several corners
# ----------------------------------------------------------------------

import re
from pathlib import Path

from . import bench, cells, char
from .build import ROOT

FIGURES  = ("swing", "margin", "correct")
DATA     = ("toggle", "constant")
MARK     = "eladia_corner"
START    = 2 * char.PERIOD      # energy window, after two periods to settle
MAX_STEP = 0.2e-9               # s, the eval bench's 1 ns reads the toggling energy 12% low


class SimError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def corner(name, path=char.LIMITS):
    """A corner by its full name, or by its process where one corner alone has it."""
    known = char.corners(path)
    if name in known:
        return known[name]
    matching = [entry for entry in known.values() if entry.process == name]
    if len(matching) == 1:
        return matching[0]
    raise SimError(f"unknown corner '{name}'; the limits give {', '.join(sorted(known)) or 'none'}")


def chosen_corners(text, path=char.LIMITS):
    found = []
    for name in text.split(","):
        entry = corner(name.strip(), path)
        if entry in found:
            raise SimError(f"corner {entry.name} is named twice")
        found.append(entry)
    return found


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def netlists(cell, build):
    """Extracted netlists the bench of a cell needs: its own, and the load buffer's."""
    names = [cell.name]
    if "PC" in cell.ports and bench.LOADER not in names:
        names.append(bench.LOADER)
    paths = [Path(build) / "extracted" / f"{name}.spice" for name in names]
    for path in paths:
        if not path.is_file():
            raise SimError(f"no extracted netlist {path}; run eladia build {path.stem} first")
    return paths


def data(cell, kind, periods):
    """Vectors of the energy copies: the first vector throughout, or it and the first of the other output."""
    every = char.vectors(cell)
    first = every[0]
    if kind == "constant":
        return [first] * periods
    other = next(vector for vector in every if char.logic(cell, vector) != char.logic(cell, first))
    return [first if period % 2 == 0 else other for period in range(periods)]


def energy_copies(cell, periods):
    lines = []
    for kind in DATA:
        copy = f"_{kind}"
        lines += ["", f"* {cell.name}, {kind} data, on supplies of its own"]
        if "PC" in cell.ports:
            lines.append(f"vpc1{copy} pc1{copy} 0 {bench.power_clock(1, periods)}")
        lines += [f"vpwr{copy} vpwr{copy} 0 {bench.VDD}", f"vpb{copy} vpb{copy} 0 {bench.VDD}",
                  *bench.sources(cell, data(cell, kind, periods), copy), *bench.instances(cell, copy)]
    return lines


def probes(cell):
    found = []
    for kind in DATA:
        if "PC" in cell.ports:
            found += [f"v(pc1_{kind})", f"i(vpc1_{kind})"]
        found += [f"i(vpwr_{kind})", f"i(vpb_{kind})"]
    return found


def corner_deck(cell, corner, paths):
    body, stop = bench.circuit([cell.name])
    periods = round(stop / char.PERIOD)
    if START + (char.PERIODS - 1) * char.PERIOD > stop:
        raise SimError(f"the bench of {cell.name} is too short for its energy window")
    lines = [f"* eladia sim {cell.name} at {corner.name}", *char.header(corner),
             *(f'.include "{path.resolve()}"' for path in paths), "", *body,
             *energy_copies(cell, periods), ".end"]
    return "\n".join(lines) + "\n"


def control(cell, corners):
    # Each corner's deck replaces the circuit before it, so the models of
    # one corner are loaded once and no two corners share a plot.
    lines = [f"* eladia sim {cell.name}", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames"]
    for entry in corners:
        lines += ["", f"echo {MARK} = {entry.name}", f"source {entry.name}.sp",
                  *bench.measures([cell.name], max_step=MAX_STEP), "",
                  f"wrdata {entry.name}.txt {' '.join(probes(cell))}", "destroy all", "remcirc"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def split_log(text, corners):
    """The log of each corner, between its mark and the next."""
    parts, current = {}, None
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{MARK}\s*=\s*(\S+)\s*", line)
        if match:
            current = match.group(1)
            if current in parts:
                raise SimError(f"the log marks corner {current} twice")
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    names = [entry.name for entry in corners]
    if list(parts) != names:
        raise SimError(f"the log marks {', '.join(parts) or 'no corner'} in place of {', '.join(names)}")
    return {name: "\n".join(lines) for name, lines in parts.items()}


def figures(cell, text, corners):
    names = bench.figure_names([cell.name])
    found = {}
    for name, part in split_log(text, corners).items():
        values = bench.read_figures(part, names)
        found[name] = {key.removeprefix(f"{cell.name}_"): value for key, value in values.items()}
    return found


def energies(cell, wave, vdd):
    """Energy per cycle of each copy from PC, VPWR and VPB, charge returned counting back."""
    found = {}
    for kind in DATA:
        total = (char.cycle_energy(wave, vdd, f"i(vpwr_{kind})", START)
                 + char.cycle_energy(wave, vdd, f"i(vpb_{kind})", START))
        if "PC" in cell.ports:
            total += char.cycle_energy(wave, f"v(pc1_{kind})", f"i(vpc1_{kind})", START)
        found[f"energy_{kind}"] = total
    return found


def simulate(name, corner_text, build=ROOT / "build", folder=None):
    cell = cells.cell(name)
    if name not in cells.LAID_OUT:
        raise SimError(f"{name} has no layout; cells.LAID_OUT lists the cells that do")
    corners = chosen_corners(corner_text)
    paths = netlists(cell, build)
    folder = Path(folder) if folder else Path(build) / "sim" / name
    folder.mkdir(parents=True, exist_ok=True)
    for entry in corners:
        (folder / f"{entry.name}.sp").write_text(corner_deck(cell, entry, paths))
        (folder / f"{entry.name}.txt").unlink(missing_ok=True)

    log = char.ngspice(control(cell, corners), folder)
    found = figures(cell, log, corners)
    stop = START + (char.PERIODS - 1) * char.PERIOD
    for entry in corners:
        wave = char.read_wave(folder / f"{entry.name}.txt", probes(cell), stop)
        found[entry.name] |= energies(cell, wave, entry.vdd)
    return found


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def table(cell, found):
    """One row per corner, energies in fJ per PC cycle."""
    kinds = [kind for kind in FIGURES if f"{cell}_{kind}" in bench.figure_names([cell])]
    rows = [["corner", *kinds, "energy toggle (fJ)", "energy constant (fJ)"]]
    for name, values in found.items():
        rows.append([name, *(f"{values[kind]:g}" if kind == "correct" else f"{values[kind]:.4f}"
                             for kind in kinds),
                     *(f"{values[f'energy_{kind}'] * 1e15:.3f}" for kind in DATA)])
    return "\n".join(bench.columns(rows))
