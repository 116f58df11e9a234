# ----------------------------------------------------------------------
# sizing.py   Resized copies of extracted cells for the sizing study
# ----------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from . import bench, cells, chain, sim
from .build import ROOT

ROLES    = ("pullup", "evaluation")
MINIMUM  = 0.42                     # um, the narrowest channel the generator draws
GEOMETRY = re.compile(r"\b(ad|as|pd|ps|w)=([-+0-9.eE]+)")


class SizingError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Roles of the extracted devices
# ----------------------------------------------------------------------

def devices(text, name):
    """(line index, words) of each transistor of the named subcircuit."""
    found, inside = [], False
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == name
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) >= 6 and "fet" in words[5]:
            found.append((index, words))
    if not found:
        raise SizingError(f"the netlist holds no transistor of {name}")
    return found


def roles(text, cell):
    """Role of each extracted transistor: a PC pull-up, an evaluation nfet, or another.

    In a cell without PC the pfets and nfets whose gates are inputs take the
    two roles.
    """
    found = devices(text, cell.name)
    nfets = [words for _, words in found if "nfet" in words[5]]

    # nets joined to an output through nfet channels, VGND left out
    reached, grown = {"Y", "Y_N"}, True
    while grown:
        grown = False
        for words in nfets:
            ends = {words[1], words[3]} - {"VGND"}
            if ends & reached and not ends <= reached:
                reached |= ends
                grown = True

    # A cell without PC is sized by the devices its inputs drive
    if "PC" not in cell.ports:
        assigned = {}
        for _, words in found:
            driven = words[2] in cell.inputs
            kind = "pullup" if "pfet" in words[5] else "evaluation"
            assigned[words[0]] = kind if driven else "other"
        return assigned

    assigned = {}
    for _, words in found:
        ends = {words[1], words[3]}
        if "pfet" in words[5] and "PC" in ends:
            assigned[words[0]] = "pullup"
        elif "nfet" in words[5] and ends & reached:
            assigned[words[0]] = "evaluation"
        else:
            assigned[words[0]] = "other"
    return assigned


# ----------------------------------------------------------------------
# Resizing
# ----------------------------------------------------------------------

def resize(text, cell, widths):
    """The extracted netlist with each role's transistors at the given width, in um.

    Diffusion areas scale with the width and perimeters grow by twice the
    added width, as for a wider device on the same contacts.
    """
    unknown = set(widths) - set(ROLES)
    if unknown:
        raise SizingError(f"no device role {', '.join(sorted(unknown))}; the roles are {', '.join(ROLES)}")
    for role, width in widths.items():
        if not width >= MINIMUM - 1e-9:
            raise SizingError(f"{role} width {width} um is below the {MINIMUM} um minimum")
    assigned = roles(text, cell)
    for role in widths:
        if role not in assigned.values():
            raise SizingError(f"{cell.name} has no {role} transistor")

    lines = text.splitlines()
    for index, words in devices(text, cell.name):
        role = assigned[words[0]]
        if role not in widths:
            continue
        values = dict(GEOMETRY.findall(lines[index]))
        if "w" not in values:
            raise SizingError(f"{words[0]} of {cell.name} gives no width")
        old, new = float(values["w"]), widths[role]
        scaled = {"w": new, "ad": float(values.get("ad", 0)) * new / old,
                  "as": float(values.get("as", 0)) * new / old,
                  "pd": float(values.get("pd", 0)) + 2 * (new - old),
                  "ps": float(values.get("ps", 0)) + 2 * (new - old)}
        lines[index] = GEOMETRY.sub(lambda match: f"{match[1]}={scaled[match[1]]:.6g}", lines[index])
    return "\n".join(lines) + "\n"


def write_point(cell, widths, source, folder):
    """A build folder whose extracted netlist of the cell is resized; the other cells are copied."""
    target = Path(folder) / "extracted"
    target.mkdir(parents=True, exist_ok=True)
    for path in Path(source).glob("*.spice"):
        text = path.read_text()
        if path.stem == cell.name:
            text = resize(text, cell, widths)
        (target / path.name).write_text(text)
    if not (target / f"{cell.name}.spice").is_file():
        raise SizingError(f"no extracted netlist of {cell.name} in {source}")
    kit = Path(source) / "kit"
    if kit.is_dir():
        (target / "kit").mkdir(exist_ok=True)
        for path in kit.glob("*.spice"):
            (target / "kit" / path.name).write_text(path.read_text())
    return Path(folder)


def label(widths):
    return "_".join(f"{role}{widths[role]:g}" for role in ROLES if role in widths)


# ----------------------------------------------------------------------
# Choice of the final point
# ----------------------------------------------------------------------

def passes(row, swing_min, margin_min):
    """Mean minus 4 sigma of swing and of margin at or above the limits; a point with no spread fails.

    A cell with a correct row alone, the sense latch, passes on its rate.
    """
    if not row.get("spread", True):
        return row["rate"] is not None and row["rate"] >= RATE
    floors = (row["swing_floor"], row["margin_floor"])
    return None not in floors and floors[0] >= swing_min and floors[1] >= margin_min


def dominated(row, other):
    """Whether other is no wider than row in every role and narrower in one."""
    return (all(other["widths"][role] <= row["widths"][role] + 1e-9 for role in row["widths"])
            and any(other["widths"][role] < row["widths"][role] - 1e-9 for role in row["widths"]))


def choose(rows, swing_min, margin_min):
    """The smallest passing point, the lowest in energy where two are not ordered by width."""
    passing = [row for row in rows if passes(row, swing_min, margin_min)]
    if not passing:
        return None
    smallest = [row for row in passing if not any(dominated(row, other) for other in passing)]
    return min(smallest, key=lambda row: row["energy"])


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

RUNS      = 200
RATE      = 0.995          # least correct share of a cell without a swing row
CORNER    = "ss"
FREQUENCY = 10e6           # Hz, of the energy at tt


def point(name, widths, runs, corner, build, folder):
    """mc spread at the corner and chain energy at tt of the cell at one point."""
    from . import mc

    cell = cells.cell(name)
    write_point(cell, widths, Path(build) / "extracted", folder)
    entry, found = mc.run(name, corner, runs, build=folder)
    spread = mc.summary(name, entry, found)
    energy = chain.measure(cell, sim.corner("tt"), FREQUENCY, folder, folder / "chain")
    row = {"widths": widths, "corner": entry.name, "samples": spread["samples"], "rate": spread["rate"],
           "failing": [sample["seed"] for sample in spread["failing"]], "energy": energy["e_toggle"]}
    row["spread"] = "PC" in cell.ports
    for figure in ("swing", "margin"):
        values = spread["figures"].get(figure, {})
        row |= {f"{figure}_{kind}": values.get(key) for kind, key in
                (("mean", "mean"), ("sigma", "sigma"), ("floor", "floor"))}
    return row


def sweep(name, grid, runs=RUNS, corner=CORNER, build=ROOT / "build"):
    rows = []
    for widths in grid:
        folder = Path(build) / "sizing" / name / label(widths)
        rows.append(point(name, widths, runs, corner, build, folder))
    limits = (bench.swing_limit(name), margin_limit(name)) if "PC" in cells.cell(name).ports else (None, None)
    chosen = choose(rows, *limits)
    result = {"cell": name, "runs": runs, "corner": corner, "rows": rows,
              "chosen": chosen["widths"] if chosen else None}
    path = Path(build) / "sizing" / f"{name}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    return result, path


def margin_limit(name, path=bench.LIMITS):
    for row in bench._table(path).get("spec", []):
        if row.get("figure") == f"eval.{name}_margin" and "min" in row:
            return float(row["min"])
    raise SizingError(f"{Path(path).name} has no margin row with a min for {name}")


def table(result):
    rows = [["pullup", "evaluation", "rate", "swing mean", "sigma", "floor", "margin mean", "sigma", "floor",
             "energy (fJ)"]]
    for row in result["rows"]:
        rows.append([f"{row['widths'].get('pullup', 0):g}", f"{row['widths'].get('evaluation', 0):g}",
                     f"{row['rate']:.3f}",
                     *(f"{row[f'{figure}_{kind}']:.4f}" if row[f"{figure}_{kind}"] is not None else "-"
                       for figure in ("swing", "margin") for kind in ("mean", "sigma", "floor")),
                     f"{row['energy'] * 1e15:.2f}"])
    lines = [*bench.columns(rows), f"chosen: {result['chosen']}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eladia.sizing", description="sweep the widths of one cell")
    parser.add_argument("cell")
    parser.add_argument("--pullup", default="0.42,0.84,1.26", help="pull-up widths in um")
    parser.add_argument("--evaluation", default="0.42,0.84,1.26", help="evaluation widths in um")
    parser.add_argument("--cross", action="store_true",
                        help="each list at the other's least width, in place of the whole grid")
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    ups = [float(width) for width in args.pullup.split(",")]
    downs = [float(width) for width in args.evaluation.split(",")]
    if args.cross:
        grid = ([{"pullup": up, "evaluation": min(downs)} for up in ups]
                + [{"pullup": min(ups), "evaluation": down} for down in downs if down != min(downs)])
    else:
        grid = [{"pullup": up, "evaluation": down} for up in ups for down in downs]
    result, path = sweep(args.cell, grid, args.runs, args.corner)
    print(table(result))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
