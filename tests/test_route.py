# ----------------------------------------------------------------------
# test_route.py   Detailed routing of each cell among hd cells
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from eladia import cells
from eladia.build import ROOT

SCRIPT   = Path(__file__).resolve().parent / "cases" / "route_row.tcl"
HD       = "sky130_fd_sc_hd__"
SITE     = 0.46
HEIGHT   = 2.72
TIMEOUT  = 600

HD_WIDTH = {"tapvpwrvgnd_1": 0.46, "inv_1": 1.38, "nand2_1": 1.38}

# Row 0 faces north and row 1 is flipped, and each row holds the cell
# once as drawn and once mirrored, so all four orientations meet hd
# neighbours on both sides.
ROWS = (
    ("R0", "MY", ("inv_1", "nand2_1", "inv_1")),
    ("MX", "R180", ("inv_1", "nand2_1", "inv_1")),
)

PAIR_DRIVERS = {"": "Y", "_N": "Y_N"}

# hd inputs, by index of the hd cell, given to outputs that no copy takes
OUTPUT_LOADS = ((5, "A"), (4, "A"), (4, "B"), (1, "B"), (2, "A"), (3, "A"), (0, "A"), (1, "A"))

# hd inputs left over and the hd cell that drives each; the first output
# load is always taken
HD_LOADS = (((4, "B"), 2), ((1, "A"), 2), ((0, "A"), 3), ((1, "B"), 3),
            ((2, "A"), 4), ((3, "A"), 5), ((4, "A"), 3))


# ----------------------------------------------------------------------
# Test row
# ----------------------------------------------------------------------

def committed_lef(cell):
    return ROOT / "cells" / cell.name / f"{cell.name}.lef"


def cell_width(cell, lef=None):
    lef = (lef or committed_lef(cell)).read_text()
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef, re.M)
    assert match, f"the LEF of {cell.name} gives no SIZE"
    return float(match[1])


def row_netlist(cell, lef=None):
    """Verilog, placement lines and die size of two rows round four copies."""
    width = cell_width(cell, lef)
    instances, placement = [], []
    eladia, hd = [], []
    for row, (first, second, neighbours) in enumerate(ROWS):
        x, y = 0.0, row * HEIGHT
        order = [("tap", "tapvpwrvgnd_1", first), ("hd", neighbours[0], first), ("cell", cell.name, first),
                 ("hd", neighbours[1], first), ("cell", cell.name, second), ("hd", neighbours[2], first),
                 ("tap", "tapvpwrvgnd_1", first)]
        for kind, master, orient in order:
            if kind == "cell":
                name = f"dut{len(eladia)}"
                eladia.append(name)
                size = width
            else:
                name = f"{kind}{len(hd)}" if kind == "hd" else f"tap{row}{len(placement)}"
                if kind == "hd":
                    hd.append((name, master))
                master = HD + master
                size = HD_WIDTH[master[len(HD):]]
            instances.append((name, master))
            placement.append(f"{name} {x:.3f} {y:.3f} {orient}")
            x += size
    die = round(x / SITE) * SITE

    # Each copy takes each input from the copy before it where that copy
    # has the matching output, and from hd cells otherwise. Outputs that no
    # copy takes drive hd inputs, and the hd inputs left over take hd
    # outputs, so every pin of every copy carries a net.
    pins = {name: {} for name, _ in instances}

    def connect(driver, output, load, pin):
        pins[driver][output] = pins[load][pin] = f"n_{driver}_{output}"

    for index, dut in enumerate(eladia):
        for rail in cell.inputs:
            suffix = "_N" if rail.endswith("_N") else ""
            output = PAIR_DRIVERS[suffix]
            if index and output in cell.outputs:
                connect(eladia[index - 1], output, dut, rail)
            else:
                connect(hd[0][0] if suffix == "" else hd[1][0], "Y", dut, rail)
        if "PC" in cell.ports:
            pins[dut]["PC"] = f"pc{index % 2}"

    idle = [(eladia[-1], output) for output in cell.outputs]
    idle += [(dut, output) for dut in eladia[:-1] for output in cell.outputs if output not in pins[dut]]
    loads = iter(OUTPUT_LOADS)
    for dut, output in idle:
        load, pin = next(loads)
        connect(dut, output, hd[load][0], pin)
    for (load, pin), driver in HD_LOADS:
        if pin not in pins[hd[load][0]]:
            connect(hd[driver][0], "Y", hd[load][0], pin)

    nets = sorted({net for connections in pins.values() for net in connections.values()})
    lines = ["module route_row ();"]
    lines += [f"  wire {net};" for net in nets]
    for name, master in instances:
        ports = ", ".join(f".{pin}({net})" for pin, net in sorted(pins[name].items()))
        lines.append(f"  {master} {name} ({ports});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", "\n".join(placement) + "\n", (die, 2 * HEIGHT), eladia


def route(cell, folder, lef=None):
    verilog, placement, (width, height), duts = row_netlist(cell, lef)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "route_row.v").write_text(verilog)
    (folder / "placement.txt").write_text(placement)
    if not shutil.which("openroad"):
        pytest.fail("openroad is not installed")
    platform = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd"
    if not os.environ.get("FLOW_HOME") or not platform.is_dir():
        pytest.fail("FLOW_HOME does not hold the sky130hd platform")
    environment = dict(os.environ,
                       ROUTE_PLATFORM=str(platform),
                       ROUTE_LEFS=str(lef or committed_lef(cell)),
                       ROUTE_VERILOG=str(folder / "route_row.v"), ROUTE_TOP="route_row",
                       ROUTE_PLACEMENT=str(folder / "placement.txt"),
                       ROUTE_SIZE=f"{width:.3f} {height:.3f}", ROUTE_OUT=str(folder))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(SCRIPT)],
                          cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "route.log").write_text(log)
    return done.returncode, log, duts


# ----------------------------------------------------------------------
# Reading the router's log
# ----------------------------------------------------------------------

def verdict(returncode, log):
    """Every reason the routed row is not clean; empty when it is."""
    faults = []
    if returncode != 0:
        faults.append(f"openroad exited with {returncode}")
    for code in ("DRT-0085", "DRT-0087"):
        faults += [line.strip() for line in log.splitlines() if code in line]
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        faults.append("the log gives no violation count")
    elif int(counts[-1]):
        faults.append(f"{counts[-1]} violations remain after detailed routing")
    unrouted = re.findall(r"^route_row: unrouted nets (\d+)$", log, re.M)
    if not unrouted:
        faults.append("the log gives no count of unrouted nets")
    elif int(unrouted[-1]):
        faults.append(f"{unrouted[-1]} nets have no wire")
    return faults


def test_verdict_reads_a_clean_log():
    clean = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n" \
            "route_row: unrouted nets 0\n"
    assert verdict(0, clean) == []


@pytest.mark.parametrize("log, fault", [
    ("[INFO DRT-0199]   Number of violations = 1.\nroute_row: unrouted nets 0\n", "1 violations"),
    ("[INFO DRT-0199]   Number of violations = 0.\nroute_row: unrouted nets 1\n", "1 nets"),
    ("[WARNING DRT-0087] No valid pattern for unique instance dut0\n"
     "[INFO DRT-0199]   Number of violations = 0.\nroute_row: unrouted nets 0\n", "DRT-0087"),
    ("[ERROR DRT-0085] Valid access pattern combination not found for dut1\n", "DRT-0085"),
    ("route_row: unrouted nets 0\n", "no violation count"),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "no count of unrouted"),
    ("", "no violation count"),
])
def test_verdict_finds_each_fault(log, fault):
    assert any(fault in found for found in verdict(0, log))


def test_verdict_fails_a_crashed_router():
    clean = "[INFO DRT-0199]   Number of violations = 0.\nroute_row: unrouted nets 0\n"
    assert verdict(1, clean) == ["openroad exited with 1"]


# ----------------------------------------------------------------------
# Pin heights in the LEF
# ----------------------------------------------------------------------

TRACK_PITCH = 0.34
TRACK_START = 0.17
MCON        = 0.17
MCON_SPACE  = 0.19
PAD_LONG    = 0.145       # half the L1M1_PR pad, along its length
PAD_SHORT   = 0.115       # half the pad across it
MET1_SPACE  = 0.14
STEP        = 0.005


def read_lef(text, name):
    """{pin: {layer: [rect]}} and the obstructions of one macro, in um."""
    macro = re.search(rf"^MACRO {re.escape(name)}$(.*?)^END {re.escape(name)}$", text, re.M | re.S)
    if not macro:
        raise ValueError(f"the LEF has no macro {name}")
    pins, obstruction, current, layer = {}, {}, None, None
    for line in macro[1].splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            current = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            current = obstruction
        elif words[0] == "END" and len(words) == 1:
            current = None
        elif words[0] == "LAYER" and current is not None:
            layer = words[1]
        elif words[0] == "RECT" and current is not None:
            try:
                rect = tuple(float(word) for word in words[1:5])
            except ValueError:
                raise ValueError(f"cannot read {line.strip()!r}") from None
            if len(rect) != 4 or rect[0] >= rect[2] or rect[1] >= rect[3]:
                raise ValueError(f"cannot read {line.strip()!r}")
            current.setdefault(layer, []).append(rect)
    return pins, obstruction


def apart(first, second, space):
    """Whether two rects keep a spacing, taken as the distance of their edges."""
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5 >= space - 1e-9


def region(rects):
    return db.Region([db.Box(*(int(round(value * 1000)) for value in rect)) for rect in rects])


def via_fits(x, y, shapes, blocking, cuts):
    cut = (x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
    if not (region([cut]) - shapes).is_empty():
        return False
    if not all(apart(cut, other, MCON_SPACE) or cut == other for other in cuts):
        return False
    for along, across in ((PAD_LONG, PAD_SHORT), (PAD_SHORT, PAD_LONG)):
        pad = (x - along, y - across, x + along, y + across)
        if all(apart(pad, other, MET1_SPACE) for other in blocking):
            return True
    return False


def pin_tracks(pins, obstruction, pin, height=2.72):
    """The met1 tracks on which an mcon lands on the pin's li1 with its pad clear of other met1."""
    blocking = list(obstruction.get("met1", []))
    for other, layers in pins.items():
        if other != pin:
            blocking += layers.get("met1", [])
    cuts = obstruction.get("mcon", [])
    rects = pins[pin].get("li1", [])
    shapes = region(rects)
    found = set()
    for step in range(int(round((height - TRACK_START) / TRACK_PITCH)) + 1):
        y = round(TRACK_START + step * TRACK_PITCH, 3)
        for left, bottom, right, top in [(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                                         for box in (polygon.bbox() for polygon in shapes.merged().each())]:
            if bottom > y - MCON / 2 + 1e-9 or top < y + MCON / 2 - 1e-9:
                continue
            x = left + MCON / 2
            while x <= right - MCON / 2 + 1e-9:
                if via_fits(x, y, shapes, blocking, cuts):
                    found.add(y)
                    break
                x += STEP
    return sorted(found)


SAMPLE = """MACRO sample
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.425 0.755 0.595 {top} ;
    END
  END A
  PIN Y
    PORT
      LAYER met1 ;
        RECT 0.100 {wire} 1.000 {wire_top} ;
    END
  END Y
  OBS
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
  END
END sample
"""


def sample(top=1.275, wire=2.0):
    return read_lef(SAMPLE.format(top=top, wire=wire, wire_top=wire + 0.14), "sample")


def test_a_pin_reaching_two_tracks_has_two_heights():
    assert pin_tracks(*sample(), "A") == [0.85, 1.19]


def test_a_pin_just_short_of_a_track_has_one():
    assert pin_tracks(*sample(top=1.270), "A") == [0.85]


def test_a_wire_of_another_net_takes_a_height():
    # The pad on 1.19 um reaches 1.305 um, so a wire from 1.44 um stands
    # 0.135 um off it, just short of the met1 spacing.
    assert pin_tracks(*sample(wire=1.44), "A") == [0.85]
    assert pin_tracks(*sample(wire=1.445), "A") == [0.85, 1.19]


def test_a_garbled_or_missing_macro_fails():
    with pytest.raises(ValueError, match="no macro"):
        read_lef(SAMPLE.format(top=1.275, wire=2.0, wire_top=2.14), "other")
    with pytest.raises(ValueError, match="cannot read"):
        read_lef(SAMPLE.format(top="1.2x", wire=2.0, wire_top=2.14), "sample")


@pytest.mark.parametrize("name", cells.LAID_OUT)
def test_every_li1_pin_reaches_two_tracks(name):
    cell = cells.cell(name)
    text = (ROOT / "cells" / name / f"{name}.lef").read_text()
    pins, obstruction = read_lef(text, name)
    for pin in cell.ports:
        if pin == "PC":
            assert "met1" in pins[pin], "PC has no met1 track"
            continue
        assert len(pin_tracks(pins, obstruction, pin)) >= 2, f"{pin} reaches {pin_tracks(pins, obstruction, pin)}"


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def test_every_pin_of_each_copy_carries_a_net():
    for name in cells.LAID_OUT:
        cell = cells.cell(name)
        verilog, _, _, duts = row_netlist(cell)
        for dut in duts:
            line = next(line for line in verilog.splitlines() if f" {dut} (" in line)
            assert sorted(re.findall(r"\.(\w+)\(", line)) == sorted(cell.ports)


@pytest.mark.parametrize("name", cells.LAID_OUT)
def test_cell_routes_beside_hd_cells_in_all_orientations(name, tmp_path):
    returncode, log, _ = route(cells.cell(name), tmp_path / name)
    assert verdict(returncode, log) == [], f"see {tmp_path / name / 'route.log'}"
