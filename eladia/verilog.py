# ----------------------------------------------------------------------
# verilog.py   Behavioural Verilog models of the eladia cells
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import cells as cell_table
from . import liberty

# PC ramp of a quarter of the 10 MHz period, as a 20% to 80% slew in ns
NOMINAL_SLEW = 15.0

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------
# Timing from Liberty
# ----------------------------------------------------------------------

def _nominal(group):
    """The entry at the slew nearest the nominal PC slew and the lightest load."""
    slews, loads = group.numbers("index_1"), group.numbers("index_2")
    values = group.numbers("values")
    if len(values) != len(slews) * len(loads):
        raise ModelError(f"{group.kind} holds {len(values)} values for {len(slews)} slews and {len(loads)} loads")
    row = min(range(len(slews)), key=lambda at: abs(slews[at] - NOMINAL_SLEW))
    return values[row * len(loads)]


def timing(library, name):
    """Delays and limits of one cell: {"rise", "fall": {output: ns}, "setup", "hold": {input: ns}}."""
    cell = next((group for group in library.all("cell") if group.name == name), None)
    if cell is None:
        raise ModelError(f"the Liberty library {library.name} has no cell {name}")
    found = {"rise": {}, "fall": {}, "setup": {}, "hold": {}}
    for pin in cell.all("pin"):
        for arc in pin.all("timing"):
            kind = arc.attributes.get("timing_type", "combinational")
            related = arc.attributes.get("related_pin")
            if related != "PC":
                raise ModelError(f"{name}: the arc to {pin.name} is related to {related}, not PC")
            if kind in ("rising_edge", "falling_edge"):
                edge = "rise" if kind == "rising_edge" else "fall"
                group = arc.first(f"cell_{edge}")
                if group is None:
                    raise ModelError(f"{name}: the {kind} arc to {pin.name} has no cell_{edge}")
                found[edge][pin.name] = _nominal(group)
            elif kind in ("setup_rising", "hold_rising"):
                values = [value for form in ("rise_constraint", "fall_constraint") if (group := arc.first(form))
                          for value in group.numbers("values")]
                if not values:
                    raise ModelError(f"{name}: the {kind} of {pin.name} has no table")
                found[kind.split("_")[0]][pin.name] = max(values)
            else:
                raise ModelError(f"{name}: the arc to {pin.name} is {kind}, which the model does not take")
    return found


def latch_timing(library, name):
    """Delays of a cell with no PC, the largest entry of each table: {"rise": {preset: ns}, "fall": {clear: ns}}.

    A slow input crosses the latch's trip point before its own 50% point, so
    the delays at the slow end of the index are negative, which a specify
    path cannot take.
    """
    cell = next((group for group in library.all("cell") if group.name == name), None)
    if cell is None:
        raise ModelError(f"the Liberty library {library.name} has no cell {name}")
    found = {"rise": {}, "fall": {}}
    for pin in cell.all("pin"):
        for arc in pin.all("timing"):
            kind = arc.attributes.get("timing_type", "combinational")
            related = arc.attributes.get("related_pin")
            if pin.name != "Y" or kind not in ("preset", "clear"):
                raise ModelError(f"{name}: the arc to {pin.name} from {related} is {kind}, "
                                 "where the model takes a preset and a clear of Y")
            edge = "rise" if kind == "preset" else "fall"
            group = arc.first(f"cell_{edge}")
            if group is None:
                raise ModelError(f"{name}: the {kind} arc from {related} has no cell_{edge}")
            found[edge][related] = max(group.numbers("values"))
    return found


# ----------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------

def _expression(function):
    """The cell table's function in Verilog, on the true rails."""
    return function.split("=", 1)[1].strip().replace("!", "~")


def _valid(cell):
    """A test that every input is a valid pair, or a known level for a static input."""
    terms = []
    for pin in (pin for pin in cell.inputs if not pin.endswith("_N")):
        if f"{pin}_N" in cell.inputs:
            terms.append(f"(({pin} === 1'b1 && {pin}_N === 1'b0) || ({pin} === 1'b0 && {pin}_N === 1'b1))")
        else:
            terms.append(f"({pin} === 1'b1 || {pin} === 1'b0)")
    return " &&\n            ".join(terms)


def _specify(cell, found):
    paths, checks = [], []
    for pin in cell.outputs:
        if pin not in found["rise"] or pin not in found["fall"]:
            raise ModelError(f"{cell.name}: Liberty lacks the rising or falling edge arc from PC to {pin}")
        paths.append((f"(PC => {pin})", f"({found['rise'][pin]:.4g}, {found['fall'][pin]:.4g});"))
    for pin in cell.inputs:
        if pin not in found["setup"] or pin not in found["hold"]:
            raise ModelError(f"{cell.name}: Liberty lacks the setup or hold of {pin}")
        notifier = ", notifier" if pin in cell.statics else ""
        checks.append(f"$setuphold(posedge PC, {pin}, {found['setup'][pin]:.4g}, {found['hold'][pin]:.4g}{notifier});")
    width = max(len(path) for path, _ in paths)
    return (["    specify"]
            + [f"        {path:<{width}} = {delays}" for path, delays in paths]
            + [f"        {check}" for check in checks]
            + ["    endspecify", ""])


def _latch_specify(cell, found):
    preset, clear = liberty.sense_pins(cell)
    if set(found) != {"rise", "fall"} or preset not in found["rise"] or clear not in found["fall"]:
        raise ModelError(f"{cell.name}: Liberty lacks the preset arc from {preset} or the clear arc from {clear}")
    paths = [(f"({preset} => Y)", found["rise"][preset]), (f"({clear} => Y)", found["fall"][clear])]
    if any(delay < 0 for _, delay in paths):
        raise ModelError(f"{cell.name}: a specify path cannot take a negative delay")
    width = max(len(path) for path, _ in paths)
    return (["    specify"]
            + [f"        {path:<{width}} = {delay:.4g};" for path, delay in paths]
            + ["    endspecify", ""])


def _header(cell, source):
    ports = ", ".join(cell.ports)
    return [f"// {cell.name}: {cell.family}, {cell.function}",
            f"// generated by eladia.verilog from {source}",
            "",
            "`timescale 1ns/1ps",
            "`celldefine",
            f"module {cell.name} ({ports}",
            "`ifdef USE_POWER_PINS",
            f"    , {', '.join(POWER_PINS)}",
            "`endif",
            ");",
            f"    input  {', '.join(pin for pin in cell.ports if pin not in cell.outputs)};",
            f"    output {', '.join(cell.outputs)};",
            "`ifdef USE_POWER_PINS",
            f"    inout  {', '.join(POWER_PINS)};",
            "`endif",
            "",
            "    reg state;",
            *(["    reg notifier;"] if "PC" in cell.ports and cell.statics else []),
            ""]


def _clocked(cell):
    return ["    // The state moves only on a valid pair while PC is high, so a",
            "    // driver returning to null, x or z leaves it alone. The pair is",
            "    // tested here and not through a wire, which would still hold its",
            "    // old value when this block wakes on the same input edge.",
            f"    always @({' or '.join(cell.inputs + ('PC',))})",
            f"        if (PC === 1'b1 && {_valid(cell)})",
            f"            state <= {_expression(cell.function)};",
            "",
            "    assign Y   = PC & state;",
            "    assign Y_N = PC & ~state;",
            ""]


def _sampled(cell):
    return ["    // A static input is taken as PC rises and must then stand until PC",
            "    // has fallen. The transistors follow a move in between and flip the",
            "    // next stage in its hold, so the model stores x, which Y and Y_N",
            "    // show until PC falls.",
            "    always @(posedge PC)",
            f"        if ({_valid(cell)})",
            f"            state <= {_expression(cell.function)};",
            "        else",
            "            state <= 1'bx;",
            "",
            f"    always @({' or '.join(cell.statics)})",
            "        if (PC !== 1'b0)",
            "            state <= 1'bx;",
            "",
            "    // Setup and hold violations seen by the timing check. Its hold runs",
            "    // to the end of PC's ramp, past the digital fall, where the x no",
            "    // longer shows.",
            "    always @(notifier)",
            "        state <= 1'bx;",
            "",
            "    assign Y   = PC & state;",
            "    assign Y_N = PC & ~state;",
            ""]


def _static(cell):
    return [f"    always @({' or '.join(cell.inputs)})",
            f"        if ({_valid(cell)})",
            f"            state <= {_expression(cell.function)};",
            "",
            "    assign Y = state;",
            ""]


def model(name, found=None, source="the cell table"):
    """The Verilog text of one cell. found is its timing(), or None for a model with no specify block."""
    cell = cell_table.cell(name)
    lines = _header(cell, source)
    if "PC" in cell.ports:
        lines += _sampled(cell) if cell.statics else _clocked(cell)
        if found is not None:
            lines += _specify(cell, found)
    else:
        lines += _static(cell)
        if found is not None:
            lines += _latch_specify(cell, found)
    return "\n".join(lines + ["endmodule", "`endcelldefine", ""])


def write_models(lib, folder, names=None):
    """One model for each named cell, or each cell of the Liberty file, into folder/CELL.v."""
    lib = Path(lib)
    library = liberty.read(lib.read_text())
    names = names or [group.name for group in library.all("cell")]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        path = folder / f"{name}.v"
        reader = timing if "PC" in cell_table.cell(name).ports else latch_timing
        path.write_text(model(name, reader(library, name), f"{lib.name} and the cell table"))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eladia.verilog", description="write the cells' Verilog models")
    parser.add_argument("--lib", required=True, help="Liberty file of the typical corner")
    parser.add_argument("--out", default="build/views", help="output folder (default: build/views)")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell of the Liberty file)")
    args = parser.parse_args(argv)
    try:
        for path in write_models(args.lib, args.out, args.cells):
            print(path)
    except (ModelError, liberty.LibertyError, cell_table.UnknownCell, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) else str(error)
        print(f"eladia.verilog: {message}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
