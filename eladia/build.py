# ----------------------------------------------------------------------
# build.py   Layout flow from cell table to views
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import cells, netlist
from .layout import ecrl
from . import kit as kits
from .kit import KIT

ROOT     = Path(__file__).resolve().parent.parent
PACKAGE  = Path(__file__).resolve().parent
TECH     = PACKAGE / "tech" / "sky130_lclayout.py"
TEMPLATE = PACKAGE / "tech" / "template.json"
MAGIC    = PACKAGE / "magic"

SEED     = "0"
TIMEOUT  = 600

# Placement and routing options of lclayout
PLACER     = "flat"
ROUTER     = "dijkstra"
ITERATIONS = 50


class BuildError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

def kit_root(kit=KIT):
    try:
        return kits.root(kit)
    except kits.KitError as error:
        raise BuildError(str(error)) from None


def magicrc(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise BuildError(f"no Magic start-up file for {kit}")
    return path


def tool(name):
    beside = Path(sys.executable).parent / name
    if beside.is_file():
        return str(beside)
    found = shutil.which(name)
    if not found:
        raise BuildError(f"{name} is not installed")
    return found


def run(command, log, env=None, cwd=None):
    merged = dict(os.environ, PYTHONHASHSEED=SEED)
    merged.update(env or {})
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                    env=merged, cwd=cwd, timeout=TIMEOUT,
                                    stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise BuildError(f"{Path(command[0]).name} did not finish in {TIMEOUT} s; see {log}")
    if result.returncode != 0:
        raise BuildError(f"{Path(command[0]).name} failed with exit {result.returncode}; see {log}")


# ----------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------

def write_schematic(cell, work, schematic=None):
    if schematic is None:
        text = netlist.cdl(cell)
    else:
        try:
            text = Path(schematic).read_text()
        except OSError as error:
            raise BuildError(f"cannot read schematic {schematic}: {error.strerror}")
    try:
        cell = netlist.sized(cell, text)
    except netlist.NetlistError as error:
        raise BuildError(f"schematic of {cell.name}: {error}")
    path = work / f"{cell.name}.cdl"
    path.write_text(text)
    placer = work / f"{cell.name}.placer.sp"
    placer.write_text(netlist.placer_netlist(cell))
    return cell, path, placer


def place_and_route(cell, placer_netlist, work):
    out = work / "lclayout"
    out.mkdir()
    run([tool("lclayout"), "--cell", cell.name, "--netlist", str(placer_netlist),
         "--tech", str(TECH), "--output-dir", str(out),
         "--placer", PLACER, "--signal-router", ROUTER,
         "--route-max-iter", str(ITERATIONS), "-q"],
        work / "lclayout.log")
    gds = out / f"{cell.name}.gds"
    if not gds.is_file():
        raise BuildError(f"lclayout wrote no {gds.name}")
    return gds


def draw(cell, work):
    out = work / "lclayout" / f"{cell.name}.gds"
    out.parent.mkdir()
    try:
        ecrl.draw(cell, out)
    except ecrl.DrawError as error:
        raise BuildError(f"{cell.name}: {error}")
    return out


def finish(cell, raw, work):
    from .layout import finish as finishing
    out = work / f"{cell.name}.gds"
    try:
        finishing.finish(cell, raw, out, TEMPLATE)
    except finishing.FinishError as error:
        raise BuildError(str(error))
    return out


def to_magic(cell, gds, work):
    mag = work / f"{cell.name}.mag"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
         str(MAGIC / "gds2mag.tcl")],
        work / "magic_gds.log", cwd=work,
        env={"ELADIA_CELL": cell.name, "ELADIA_GDS": str(gds),
             "ELADIA_MAG": str(mag.with_suffix("")),
             "ELADIA_PORTS": " ".join(cell.all_ports)})
    if not mag.is_file():
        raise BuildError(f"Magic wrote no {mag.name}")
    normalise_mag(mag)
    return mag


def normalise_mag(mag):
    text = mag.read_text()
    text = re.sub(r"^timestamp \d+$", "timestamp 0", text, flags=re.MULTILINE)
    mag.write_text(text)


def abstract(cell, mag, gds, work):
    lef = work / f"{cell.name}.lef"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
         str(MAGIC / "lef.tcl")],
        work / "magic_lef.log", cwd=work,
        env={"ELADIA_CELL": cell.name, "ELADIA_MAG": str(mag.with_suffix("")),
             "ELADIA_LEF": str(lef)})
    if not lef.is_file():
        raise BuildError(f"Magic wrote no {lef.name}")
    text = with_contacts(lef.read_text(), cell.name, contacts(gds))
    lef.write_text(f"# {cell.name}: generated by Magic lef write through eladia build\n{text}")
    return lef


def contacts(gds):
    """mcon cuts of a finished layout, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    cuts = db.Region(top.begin_shapes_rec(layout.layer(*kits.MCON)))
    return sorted((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
                  for box in (polygon.bbox() for polygon in cuts.each()))


def with_contacts(text, name, cuts):
    """The LEF with every mcon listed as an obstruction, as the kit's LEFs have them.

    Magic writes no cut layer, and without the cuts a router may drop a
    via of its own too close to one of the cell's.
    """
    if not cuts:
        raise BuildError(f"{name} has no mcon to list")
    lines = ["      LAYER mcon ;"]
    lines += [f"        RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;" for left, bottom, right, top in cuts]
    block = "\n".join(lines) + "\n"
    closing = re.search(rf"^END {re.escape(name)}$", text, re.M)
    if not closing:
        raise BuildError(f"the LEF of {name} has no END {name}")
    obstruction = re.search(r"^  OBS\n(.*?)^  END\n", text[:closing.start()], re.M | re.S)
    if obstruction:
        return text[:obstruction.end(1)] + block + text[obstruction.end(1):]
    return text[:closing.start()] + "  OBS\n" + block + "  END\n" + text[closing.start():]


# ----------------------------------------------------------------------
# Whole flow
# ----------------------------------------------------------------------

def outputs(cell, build):
    return {
        "cdl":  build / "views" / f"{cell.name}.cdl",
        "raw":  build / "lclayout" / f"{cell.name}.gds",
        "gds":  build / "gds" / f"{cell.name}.gds",
        "mag":  build / "views" / f"{cell.name}.mag",
        "lef":  build / "views" / f"{cell.name}.lef",
    }


def build_cell(name, build=ROOT / "build", schematic=None, log=print):
    cell = cells.cell(name)
    if cell.name not in cells.LAID_OUT:
        raise BuildError(f"{cell.name} has no layout yet; signoff/pending lists it")
    kit_root()
    build.mkdir(parents=True, exist_ok=True)
    logs = build / "logs" / cell.name
    targets = outputs(cell, build)
    for path in targets.values():
        path.unlink(missing_ok=True)

    # Every step writes into a scratch folder that is moved into place only
    # when the whole flow has passed, so a failure leaves no view behind.
    work = Path(tempfile.mkdtemp(prefix=f"{cell.name}.", dir=build))
    try:
        log(f"{cell.name}: schematic")
        # The layout follows the schematic's widths, so a variant drawn
        # from its own CDL needs no change to the table
        cell, cdl, placer = write_schematic(cell, work, schematic)
        # lclayout 0.0.18 found no clean layout for the ECRL cells or the
        # interface cells, so every cell with a drawing plan is drawn by the
        # project's generator
        if cell.name in ecrl.PLANS:
            log(f"{cell.name}: drawing")
            raw = draw(cell, work)
        else:
            log(f"{cell.name}: lclayout")
            raw = place_and_route(cell, placer, work)
        log(f"{cell.name}: finish")
        gds = finish(cell, raw, work)
        log(f"{cell.name}: Magic layout")
        mag = to_magic(cell, gds, work)
        log(f"{cell.name}: LEF")
        lef = abstract(cell, mag, gds, work)
        made = {"cdl": cdl, "raw": raw, "gds": gds, "mag": mag, "lef": lef}
        for key, source in made.items():
            targets[key].parent.mkdir(parents=True, exist_ok=True)
            os.replace(source, targets[key])
        return targets
    finally:
        if logs.exists():
            shutil.rmtree(logs)
        logs.mkdir(parents=True)
        for item in work.glob("*.log"):
            shutil.copy(item, logs / item.name)
        shutil.rmtree(work, ignore_errors=True)


def schematics(build=ROOT / "build"):
    """CDL of every cell of the table, laid out or not."""
    folder = build / "views"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells.CELLS:
        path = folder / f"{cell.name}.cdl"
        text = netlist.cdl(cell)
        netlist.check(cell, text)
        partial = path.with_suffix(".cdl.part")
        partial.write_text(text)
        os.replace(partial, path)


def extract(names, config="signoff/eladia.toml", build=ROOT / "build"):
    log = build / "logs" / "extract.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    if build.resolve() != (ROOT / "build").resolve():
        extract_apart(names, build, log)
        return
    run(["signoff", "extract", config, *names], log, cwd=ROOT)
    for name in names:
        spice = build / "extracted" / f"{name}.spice"
        if not spice.is_file():
            raise BuildError(f"signoff extract wrote no {spice.relative_to(ROOT)}")


VARIANT = """\
include = "{limits}"

[library]
cells     = [{cells}]
layout    = "views/{{cell}}.mag"
schematic = "views/{{cell}}.cdl"
lef       = ["views/{{cell}}.lef"]
joined    = ["VGND", "VPWR"]
"""


def extract_apart(names, build, log):
    """signoff extract on the views of another build folder.

    signoff reads the committed views of the repository and writes into
    its build/, so the folder gets a configuration of its own naming its
    views, and signoff runs with the folder as its root.
    """
    config = build / "signoff" / "variant.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(VARIANT.format(limits=ROOT / "signoff" / "eladia.limits.toml",
                                     cells=", ".join(f'"{name}"' for name in names)))
    run(["signoff", "extract", str(config.relative_to(build)), *names], log, cwd=build)
    for name in names:
        written = build / "build" / "extracted" / f"{name}.spice"
        if not written.is_file():
            raise BuildError(f"signoff extract wrote no {written}")
        target = build / "extracted" / written.name
        target.parent.mkdir(parents=True, exist_ok=True)
        os.replace(written, target)
