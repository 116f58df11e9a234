# ----------------------------------------------------------------------
# adder.py   Four-bit dual-rail adder block and netlist checks
# ----------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import cells as cell_table

MODULE     = "eladia_adder4"
BITS       = 4
PC_PORTS   = ("pc0", "pc1", "pc2", "pc3")
CLOCK      = "clk"
KIT_PREFIX = "sky130_fd_sc_hd__"
FLIP_FLOP  = KIT_PREFIX + "dfxtp_1"

CONVERTER  = "el_cmos2ad_1"
BUFFER     = "el_ecrl_buf_1"
NAND       = "el_ecrl_nand2_1"
XOR        = "el_ecrl_xor2_1"
SENSE      = "el_ad2cmos_1"

# Word that opens the name of each instance of a master
ROLE = {
    CONVERTER: "input",
    BUFFER:    "delay",
    NAND:      "nand",
    XOR:       "xor",
    SENSE:     "output",
    FLIP_FLOP: "register",
}


class AdderError(ValueError):
    pass


class NetlistCheckError(ValueError):
    pass


# ----------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    signal: str
    cell:   str
    inputs: tuple
    stage:  int


@dataclass(frozen=True)
class Output:
    port:   str
    signal: str


def ripple_carry(bits=BITS):
    """Gates of a ripple-carry adder: carry i is ready at stage 2i + 1, its sum one stage later."""
    gates = [Gate(f"a_{bit}", CONVERTER, (f"a[{bit}]",), 0) for bit in range(bits)]
    gates += [Gate(f"b_{bit}", CONVERTER, (f"b[{bit}]",), 0) for bit in range(bits)]
    gates.append(Gate("carry_0", CONVERTER, ("cin",), 0))

    for bit in range(bits):
        gates += [
            Gate(f"propagate_{bit}",    XOR,  (f"a_{bit}", f"b_{bit}"),               1),
            Gate(f"not_generate_{bit}", NAND, (f"a_{bit}", f"b_{bit}"),               1),
            Gate(f"not_pass_{bit}",     NAND, (f"propagate_{bit}", f"carry_{bit}"),   2 * bit + 2),
            Gate(f"sum_{bit}",          XOR,  (f"propagate_{bit}", f"carry_{bit}"),   2 * bit + 2),
            Gate(f"carry_{bit + 1}",    NAND, (f"not_generate_{bit}", f"not_pass_{bit}"), 2 * bit + 3),
        ]

    outputs = [Output(f"s[{bit}]", f"sum_{bit}") for bit in range(bits)]
    outputs.append(Output("cout", f"carry_{bits}"))
    return tuple(gates), tuple(outputs)


GATES, OUTPUTS = ripple_carry()


# ----------------------------------------------------------------------
# Derived netlist
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple


def rails(net):
    return f"{net}_true", f"{net}_false"


def copy_name(signal, made, stage):
    return signal if stage == made else f"{signal}_stage_{stage}"


def pc_port(stage):
    return PC_PORTS[stage % len(PC_PORTS)]


def depth(gates=GATES, outputs=OUTPUTS):
    """The last dual-rail stage, the one that every output is balanced to."""
    made = {gate.signal: gate.stage for gate in gates}
    return max(made[output.signal] for output in outputs)


def instances(gates=GATES, outputs=OUTPUTS):
    """Every instance of the block, the balancing buffers placed after the gate that makes each signal."""
    made = {}
    for gate in gates:
        if gate.signal in made:
            raise AdderError(f"signal {gate.signal} is made twice")
        made[gate.signal] = gate.stage

    # Latest stage at which each signal must stand
    needed = defaultdict(int)
    for gate in gates:
        if gate.cell == CONVERTER:
            continue
        for signal in gate.inputs:
            if signal not in made:
                raise AdderError(f"{gate.signal} takes {signal}, which no gate makes")
            if made[signal] >= gate.stage:
                raise AdderError(f"{gate.signal} at stage {gate.stage} takes {signal} made at stage {made[signal]}")
            needed[signal] = max(needed[signal], gate.stage - 1)
    for output in outputs:
        if output.signal not in made:
            raise AdderError(f"output {output.port} takes {output.signal}, which no gate makes")
    last = depth(gates, outputs)
    for output in outputs:
        needed[output.signal] = last

    placed = []
    for gate in sorted(gates, key=lambda gate: gate.stage):
        net = gate.signal
        if gate.cell == CONVERTER:
            pins = (("A", gate.inputs[0]),)
        else:
            pins = ()
            for letter, signal in zip("AB", gate.inputs):
                true, false = rails(copy_name(signal, made[signal], gate.stage - 1))
                pins += ((letter, true), (f"{letter}_N", false))
        placed.append(Instance(f"{ROLE[gate.cell]}_{net}", gate.cell,
                               pins + (("PC", pc_port(gate.stage)),) + tuple(zip(("Y", "Y_N"), rails(net)))))

        for stage in range(gate.stage + 1, needed[gate.signal] + 1):
            source = rails(copy_name(net, gate.stage, stage - 1))
            copy = copy_name(net, gate.stage, stage)
            placed.append(Instance(f"delay_{copy}", BUFFER,
                                   (("A", source[0]), ("A_N", source[1]), ("PC", pc_port(stage)),
                                    ("Y", rails(copy)[0]), ("Y_N", rails(copy)[1]))))

    for output in outputs:
        true, false = rails(copy_name(output.signal, made[output.signal], last))
        static = f"{output.signal}_static"
        placed.append(Instance(f"output_{output.signal}", SENSE, (("A", true), ("A_N", false), ("Y", static))))
        placed.append(Instance(f"register_{output.signal}", FLIP_FLOP,
                               (("CLK", CLOCK), ("D", static), ("Q", output.port))))
    return placed


# ----------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------

PORTS = (
    ("input",  f"[{BITS - 1}:0]", "a"),
    ("input",  f"[{BITS - 1}:0]", "b"),
    ("input",  "",                "cin"),
    ("input",  "",                CLOCK),
    *(("input", "", port) for port in PC_PORTS),
    ("output", f"[{BITS - 1}:0]", "s"),
    ("output", "",                "cout"),
)


def netlist(gates=GATES, outputs=OUTPUTS, listed=cell_table.LAID_OUT):
    """Structural Verilog of the block, which must hold every listed cell."""
    placed = instances(gates, outputs)
    missing = sorted(set(listed) - {instance.cell for instance in placed})
    if missing:
        raise AdderError(f"{', '.join(missing)} has no instance in {MODULE}; every laid-out cell must have one")

    ports = {name for _, _, name in PORTS}
    wires = dict.fromkeys(net for instance in placed for _, net in instance.pins
                          if net not in ports and "[" not in net)

    lines = [f"// {MODULE}: four-bit dual-rail ripple-carry adder, {depth(gates, outputs) + 1} PC stages",
             "// generated by eladia.adder",
             "",
             f"module {MODULE} ("]
    for at, (direction, width, name) in enumerate(PORTS):
        comma = "," if at < len(PORTS) - 1 else ""
        lines.append(f"    {direction:<6} {width:<5} {name}{comma}")
    lines += [");", ""]
    lines += [f"    wire {net};" for net in wires]
    lines.append("")
    for instance in placed:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"    {instance.cell} {instance.name} ({pins});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def write(path, text=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist() if text is None else text)
    return path


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Netlist:
    module:    str
    ports:     dict
    instances: tuple
    aliases:   tuple


DIRECTION  = re.compile(r"^(input|output|inout)\b\s*(?:wire\b)?\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*(.*)$", re.S)
DECLARE    = re.compile(r"^wire\b\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*(.+)$", re.S)
ASSIGN     = re.compile(r"^assign\s+(\S+)\s*=\s*(\S+)$", re.S)
INSTANCE   = re.compile(r"^(\\?\S+)\s+(\\\S+|\w+)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\s*\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)\s*(?:,|$)")
IDENTIFIER = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*(\[\d+\])?)$")


def _name(token):
    return token.strip().lstrip("\\")


def _names(text, statement):
    names = [_name(part) for part in text.split(",")]
    if not all(IDENTIFIER.match(part.strip()) for part in text.split(",")):
        raise NetlistCheckError(f"unparsed declaration: {statement}")
    return names


def read(text):
    """The module, ports, instances and assigns of a structural netlist, each statement parsed or refused."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"^\s*`timescale[^\n]*", "", text, flags=re.M)

    modules = list(re.finditer(r"\bmodule\s+(\\\S+|\w+)\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", text, re.S))
    if len(modules) != 1:
        raise NetlistCheckError(f"the netlist holds {len(modules)} complete modules, not one")
    found = modules[0]
    outside = (text[:found.start()] + text[found.end():]).strip()
    if outside:
        raise NetlistCheckError(f"unparsed text outside the module: {outside[:60]}")

    # Ports in the header
    ports, direction = {}, None
    for item in (found[2] or "").split(","):
        item = item.strip()
        if not item:
            continue
        declared = DIRECTION.match(item)
        if declared:
            direction, item = declared[1], declared[3]
        if not IDENTIFIER.match(item):
            raise NetlistCheckError(f"unparsed port: {item}")
        ports[_name(item)] = direction

    instances, aliases = [], []
    for statement in found[3].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        if declared := DIRECTION.match(statement):
            for name in _names(declared[3], statement):
                if name not in ports:
                    raise NetlistCheckError(f"{name} is declared {declared[1]} but is not in the port list")
                ports[name] = declared[1]
        elif declared := DECLARE.match(statement):
            _names(declared[2], statement)
        elif assigned := ASSIGN.match(statement):
            aliases.append((_name(assigned[1]), _name(assigned[2])))
        elif placed := INSTANCE.match(statement):
            body, pins, at = placed[3], [], 0
            while at < len(body):
                connection = CONNECTION.match(body, at)
                if not connection or connection.end() == at:
                    raise NetlistCheckError(f"unparsed connection in {statement[:80]}")
                pins.append((connection[1], _name(connection[2]) if connection[2].strip() else None))
                at = connection.end()
            instances.append(Instance(_name(placed[2]), _name(placed[1]), tuple(pins)))
        else:
            raise NetlistCheckError(f"unparsed statement: {statement[:80]}")

    undirected = sorted(name for name, direction in ports.items() if direction is None)
    if undirected:
        raise NetlistCheckError(f"port {', '.join(undirected)} has no direction")
    return Netlist(_name(found[1]), ports, tuple(instances), tuple(aliases))


def _resolver(aliases):
    """Nets joined by assign statements map to one representative."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        first, second = find(left), find(right)
        if first != second:
            parent[max(first, second)] = min(first, second)
    return find


def phases(text):
    """Each instance's cell and the net on its PC pin, None for a cell without PC."""
    read_back = read(text)
    resolve = _resolver(read_back.aliases)
    table = {}
    for instance in read_back.instances:
        pins = dict(instance.pins)
        table[instance.name] = (instance.cell, resolve(pins["PC"]) if pins.get("PC") else None)
    return table


def cell_counts(text):
    counts = defaultdict(int)
    for cell, _ in phases(text).values():
        counts[cell] += 1
    return dict(sorted(counts.items()))


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def _pairs(cell):
    return tuple(pin for pin in cell.inputs if pin + "_N" in cell.inputs)


def check(text):
    """Refuse a netlist that breaks the ports convention or the four-phase order.

    Every cell is an eladia cell with a layout or a sky130_fd_sc_hd cell. The
    block has inputs pc0 to pc3 and clk. Every PC pin is on a port pc0 to pc3,
    and those ports reach PC pins only. A gate on phase k takes each input
    pair X, X_N from the Y and Y_N of one gate on phase k - 1 (mod 4), in
    either order, and el_ad2cmos_1 from the Y and Y_N of one gate on any
    phase. A Y or Y_N net reaches dual-rail input pins only and has one
    driver. Returns the phase table of phases().
    """
    read_back = read(text)
    resolve = _resolver(read_back.aliases)
    errors = []

    # Ports convention
    for port in (*PC_PORTS, CLOCK):
        if read_back.ports.get(port) != "input":
            errors.append(f"the module has no input port {port}")

    # Masters and their pins
    gates = {}
    for instance in read_back.instances:
        if instance.cell.startswith(KIT_PREFIX):
            continue
        if instance.cell not in cell_table.BY_NAME:
            errors.append(f"{instance.name}: unknown cell {instance.cell}, neither an eladia cell "
                          f"nor a {KIT_PREFIX} cell")
            continue
        if instance.cell not in cell_table.LAID_OUT:
            errors.append(f"{instance.name}: {instance.cell} has no layout")
            continue
        cell = cell_table.cell(instance.cell)
        pins = dict(instance.pins)
        unknown = sorted(set(pins) - set(cell.all_ports))
        if unknown:
            errors.append(f"{instance.name}: {instance.cell} has no pin {', '.join(unknown)}")
        open_pins = [pin for pin in cell.ports if not pins.get(pin)]
        if open_pins:
            errors.append(f"{instance.name}: pin {', '.join(open_pins)} of {instance.cell} is not connected")
            continue
        gates[instance.name] = (cell, {pin: resolve(net) for pin, net in pins.items() if net})

    # PC pins and the PC ports
    phase = {}
    for name, (cell, pins) in gates.items():
        if "PC" not in cell.ports:
            continue
        if pins["PC"] in PC_PORTS:
            phase[name] = PC_PORTS.index(pins["PC"])
        else:
            errors.append(f"{name}: PC is tied to net {pins['PC']}, not to a port {' to '.join(PC_PORTS[::3])}")
    for instance in read_back.instances:
        for pin, net in instance.pins:
            net = resolve(net) if net else None
            if net in PC_PORTS and not (instance.name in gates and pin == "PC"):
                errors.append(f"{instance.name}: port {net} reaches pin {pin} of {instance.cell}; "
                              "a PC port feeds PC pins only")

    # Drivers of the dual-rail nets
    drivers = defaultdict(list)
    for name, (cell, pins) in gates.items():
        if "PC" in cell.ports:
            for pin in cell.outputs:
                drivers[pins[pin]].append((name, pin))
    for net, driving in sorted(drivers.items()):
        if len(driving) > 1:
            errors.append(f"net {net} is driven by {' and '.join(f'{name} {pin}' for name, pin in driving)}")

    # Pairs and phases
    taken = set()
    for name, (cell, pins) in gates.items():
        for pin in _pairs(cell):
            sources = [drivers[pins[rail]][0] if drivers[pins[rail]] else None for rail in (pin, pin + "_N")]
            taken.update((name, rail) for rail in (pin, pin + "_N"))
            if None in sources:
                rail = (pin, pin + "_N")[sources.index(None)]
                errors.append(f"{name}: {rail} is on net {pins[rail]}, which no Y or Y_N drives")
                continue
            (first, first_pin), (second, second_pin) = sources
            if first != second:
                where = [PC_PORTS[phase[source]] if source in phase else "no phase" for source in (first, second)]
                errors.append(f"{name}: pair {pin}/{pin}_N is split between {first} on {where[0]} "
                              f"and {second} on {where[1]}")
            elif first_pin == second_pin:
                errors.append(f"{name}: pair {pin}/{pin}_N takes {first_pin} of {first} on both rails")
            elif name in phase and first in phase and phase[first] != (phase[name] - 1) % len(PC_PORTS):
                errors.append(f"{name} on {PC_PORTS[phase[name]]} takes pair {pin}/{pin}_N from {first} on "
                              f"{PC_PORTS[phase[first]]}, not from the previous phase "
                              f"{PC_PORTS[(phase[name] - 1) % len(PC_PORTS)]}")

    # Dual-rail nets reach pair pins only
    for instance in read_back.instances:
        for pin, net in instance.pins:
            net = resolve(net) if net else None
            if net in drivers and (instance.name, pin) not in taken and (instance.name, pin) not in drivers[net]:
                errors.append(f"{instance.name}: dual-rail net {net} reaches pin {pin} of {instance.cell}, "
                              "which is no dual-rail input")

    if errors:
        raise NetlistCheckError(f"{len(errors)} error(s) in module {read_back.module}:\n  " + "\n  ".join(errors))
    return phases(text)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eladia.adder", description=f"write the netlist of {MODULE}")
    parser.add_argument("--out", required=True, help="Verilog file to write")
    args = parser.parse_args(argv)
    try:
        text = netlist()
        check(text)
        print(write(args.out, text))
    except (AdderError, NetlistCheckError, OSError) as error:
        print(f"eladia.adder: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
