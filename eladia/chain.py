# ----------------------------------------------------------------------
# chain.py   Energy per cycle of a stage beside the kit's cell
# ----------------------------------------------------------------------

import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench, cells, char, sim
from .build import ROOT

FREQUENCIES = (1e6, 10e6, 50e6)
DATA        = ("toggle", "constant")
DRIVER      = "el_ecrl_buf_1"          # own-family stage before the cell, and its fan-out
KIT_DRIVER  = "sky130_fd_sc_hd__buf_1"
KIT_LOAD    = "sky130_fd_sc_hd__buf_1"
KIT_PREFIX  = "sky130_fd_sc_hd__"
FAN_OUT     = 2
LOAD        = char.NOMINAL_LOAD        # on each output of a load cell
KIT_EDGE    = 0.1e-9                   # ideal edge ahead of the kit's driver chain
SETTLE      = 3                        # periods before the window
WINDOW      = 2                        # periods measured, then halved
STEPS       = 500                      # least time points in a period
MAX_STEP    = 0.2e-9                   # s, the sense latch's flip at 1 MHz reads 18% low at 2 ns
BALANCE     = char.BALANCE

# Terminal charges of each transistor in drain, gate, source, bulk order
CHARGES    = ("qd", "qg", "qs", "qb")
QUANTITIES = ("id", "ibd", "ibs") + CHARGES

# Phases of the chain. The ideal source has the shape of phase 0, two
# driver stages follow on phases 1 and 2, the cell under test is on
# phase 3 and its fan-out on phase 0 of the next period.
DRIVER_PHASES = (1, 2)
CELL_PHASE    = 3
LOAD_PHASE    = 0


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class KitCell:
    """A kit cell as the netlist reader needs it."""
    name:      str
    all_ports: tuple


def kit_name(cell):
    return KIT_PREFIX + cell.nearest


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def window(cell, period):
    """Start of the measured periods of the cell under test, at a quiet point of its cycle."""
    quarter = period / 4
    if "PC" in cell.ports:
        # the start of the wait interval, PC low and the inputs still null
        return SETTLE * period + (CELL_PHASE - 1) * quarter
    # the inputs null and their drivers' PC low
    return SETTLE * period + (DRIVER_PHASES[-1] - 1) * quarter


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def pin_levels(steps, rail):
    true = rail.removesuffix("_N")
    return [step[true] if rail == true else 1 - step[true] for step in steps]


def ecrl_side(cell, kind, steps, period):
    """The cell under test after two own-family stages, with its fan-out."""
    tag = f"e_{kind}"
    quarter = period / 4
    lines = [f"* {cell.name}, {kind} data"]
    if "PC" in cell.ports:
        lines.append(f"vpc_{tag} pc_{tag} 0 {bench.trapezoid(CELL_PHASE, [1] * len(steps), period)}")
    lines += [f"vpwr_{tag} vpwr_{tag} 0 {bench.VDD}", f"vpb_{tag} vpb_{tag} 0 {bench.VDD}"]

    pins = {}
    for pin in cell.statics:
        levels = pin_levels(steps, pin)
        first, second = f"{tag}_{pin.lower()}_d1", f"{tag}_{pin.lower()}_d2"
        # Moves while the cell's PC is low, after the kit's chain delay
        lines += [f"v{tag}_{pin.lower()} {tag}_{pin.lower()}_src 0 "
                  f"{bench.stepped(levels, (CELL_PHASE - 1) * quarter + quarter / 8, KIT_EDGE, period)}",
                  f"x{first} {tag}_{pin.lower()}_src vgnd vnb vpb vpwr {first} {KIT_DRIVER}",
                  f"x{second} {first} vgnd vnb vpb vpwr {second} {KIT_DRIVER}"]
        pins[pin] = second
    for true in sorted({rail.removesuffix("_N") for rail in cell.inputs if rail not in cell.statics}):
        levels = pin_levels(steps, true)
        source = f"{tag}_{true.lower()}_src"
        lines += [f"v{source} {source} 0 {bench.trapezoid(0, levels, period)}",
                  f"v{source}_n {source}_n 0 {bench.trapezoid(0, [1 - level for level in levels], period)}"]
        before = (source, source + "_n")
        for stage, phase in enumerate(DRIVER_PHASES, 1):
            name = f"{tag}_{true.lower()}_d{stage}"
            lines.append(f"x{name} {before[0]} {before[1]} pc{phase} {name}_y {name}_y_n "
                         f"vgnd vnb vpb vpwr {DRIVER}")
            before = (f"{name}_y", f"{name}_y_n")
        pins[true], pins[true + "_N"] = before

    # Ammeters on every signal pin, for the balance over the cell's own devices
    nodes = {}
    for pin in cell.ports:
        if pin == "PC":
            nodes[pin] = f"pc_{tag}"
            continue
        nodes[pin] = f"{tag}_{pin.lower()}"
        outer = pins.get(pin, f"{tag}_{pin.lower()}_out")
        if pin in cell.outputs:
            lines.append(f"vi_{tag}_{pin.lower()} {nodes[pin]} {outer} 0")
        else:
            lines.append(f"vi_{tag}_{pin.lower()} {outer} {nodes[pin]} 0")
    supplies = {"VGND": "vgnd", "VNB": "vnb", "VPB": f"vpb_{tag}", "VPWR": f"vpwr_{tag}"}
    lines.append(f"x{tag} {' '.join(nodes.get(port) or supplies[port] for port in cell.all_ports)} {cell.name}")

    for index in range(1, FAN_OUT + 1):
        load = f"{tag}_load{index}"
        if "PC" in cell.ports:
            lines.append(f"x{load} {tag}_y_out {tag}_y_n_out pc{LOAD_PHASE} {load}_y {load}_y_n "
                         f"vgnd vnb vpb vpwr {DRIVER}")
            lines += [f"c{load}_{pin} {load}_{pin} 0 {LOAD:g}" for pin in ("y", "y_n")]
        else:
            lines += [f"x{load} {tag}_y_out vgnd vnb vpb vpwr {load}_x {KIT_LOAD}",
                      f"c{load}_x {load}_x 0 {LOAD:g}"]
    return lines, nodes


def kit_side(kit, cell, kind, steps, period):
    """The nearest kit cell after two of the kit's buffers, loaded by two kit inputs."""
    tag = f"k_{kind}"
    inputs = [port for port in kit.all_ports if port not in cells.SUPPLIES and port not in ("X", "Y")]
    output = next(port for port in kit.all_ports if port in ("X", "Y"))
    lines = [f"* {kit.name}, {kind} data",
             f"vpwr_{tag} vpwr_{tag} 0 {bench.VDD}",
             f"vpb_{tag} vpb_{tag} 0 {bench.VDD}"]
    nodes = {}
    for pin in inputs:
        if pin not in {rail.removesuffix("_N") for rail in cell.inputs}:
            raise ChainError(f"{kit.name} has input {pin}, which {cell.name} has no rail of")
        source, first, second = (f"{tag}_{pin.lower()}_{part}" for part in ("src", "d1", "d2"))
        nodes[pin] = f"{tag}_{pin.lower()}"
        lines += [f"v{source} {source} 0 {bench.stepped(pin_levels(steps, pin), 0.0, KIT_EDGE, period)}",
                  f"x{first} {source} vgnd vnb vpb vpwr {first} {KIT_DRIVER}",
                  f"x{second} {first} vgnd vnb vpb vpwr {second} {KIT_DRIVER}",
                  f"vi_{tag}_{pin.lower()} {second} {nodes[pin]} 0"]
    nodes[output] = f"{tag}_{output.lower()}"
    lines.append(f"vi_{tag}_{output.lower()} {nodes[output]} {tag}_out 0")
    supplies = {"VGND": "vgnd", "VNB": "vnb", "VPB": f"vpb_{tag}", "VPWR": f"vpwr_{tag}"}
    lines.append(f"x{tag} {' '.join(nodes.get(port) or supplies[port] for port in kit.all_ports)} {kit.name}")
    for index in range(1, FAN_OUT + 1):
        load = f"{tag}_load{index}"
        lines += [f"x{load} {tag}_out vgnd vnb vpb vpwr {load}_x {KIT_LOAD}",
                  f"c{load}_x {load}_x 0 {LOAD:g}"]
    return lines, nodes


# ----------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------

@dataclass
class Side:
    """One cell under test in the deck: its instance, netlist, pin nodes and sources."""
    tag:      str
    netlist:  char.Netlist
    nodes:    dict            # port: node of the deck
    sources:  tuple           # (voltage, current) of each own supply
    start:    float

    def volts(self, node):
        if node in ("0", "gnd"):
            return None
        for port, outer in self.nodes.items():
            if port.lower() == node:
                return f"v({outer})"
        if node in ("vgnd", "vnb"):
            return None
        if node in ("vpwr", "vpb"):
            return f"v({node}_{self.tag})"
        return f"v(x{self.tag}.{node})"

    def device(self, device, quantity):
        return f"@m.x{self.tag}.{device[0]}.m{device[1]}[{quantity}]"

    def ammeters(self):
        return [(f"v({outer})", f"i(vi_{self.tag}_{port.lower()})", port)
                for port, outer in self.nodes.items() if not outer.startswith("pc_")]

    def probes(self):
        found = []
        for voltage, current in self.sources:
            found += [voltage, current] if voltage.startswith("v(") else [current]
        for voltage, current, _ in self.ammeters():
            found += [voltage, current]
        for node in self.netlist.nodes() + [port for port in self.netlist.ports]:
            name = self.volts(node)
            if name and name not in found:
                found.append(name)
        for device in self.netlist.devices:
            found += [self.device(device, quantity) for quantity in QUANTITIES]
        return found


def supplies(tag, cell_ports, vdd):
    found = []
    if "PC" in cell_ports:
        found.append((f"v(pc_{tag})", f"i(vpc_{tag})"))
    found += [(f"{vdd:g}", f"i(vpwr_{tag})"), (f"{vdd:g}", f"i(vpb_{tag})")]
    return tuple(found)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def netlist_paths(cell, build):
    found = {cell.name: Path(build) / "extracted" / f"{cell.name}.spice",
             DRIVER: Path(build) / "extracted" / f"{DRIVER}.spice"}
    for name in (kit_name(cell), KIT_DRIVER, KIT_LOAD):
        found[name] = Path(build) / "extracted" / "kit" / f"{name}.spice"
    return found


def extract_kit(cell, build):
    """Extracted netlists of the kit's cells the bench needs, by signoff extract."""
    folder = Path(build) / "extracted" / "kit"
    names = sorted({kit_name(cell), KIT_DRIVER, KIT_LOAD})
    missing = [name for name in names if not (folder / f"{name}.spice").is_file()]
    if not missing:
        return
    command = ["signoff", "extract", str(ROOT / "signoff" / "eladia.toml"), *missing,
               "--out", str(Path(build) / "chain" / "extract"), "--to", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ChainError("signoff is not installed") from None
    if done.returncode != 0:
        raise ChainError(f"signoff extract failed: {(done.stderr or done.stdout).strip()[-300:]}")
    for name in missing:
        if not (folder / f"{name}.spice").is_file():
            raise ChainError(f"signoff extract wrote no {name}.spice")


def kit_cell(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return KitCell(name, tuple(word.upper() for word in words[2:]))
    raise ChainError(f"{Path(path).name} holds no .subckt {name}")


def deck(cell, corner, frequency, paths, periods):
    period = 1 / frequency
    kit = kit_cell(paths[kit_name(cell)], kit_name(cell))
    lines = [f"* eladia chain {cell.name} beside {kit.name} at {corner.name}, {frequency / 1e6:g} MHz",
             *char.header(corner),
             *(f'.include "{path.resolve()}"' for path in dict.fromkeys(paths.values())), "",
             "* Shared supplies and the four power-clock phases",
             f"vpwr vpwr 0 {bench.VDD}", f"vpb vpb 0 {bench.VDD}", "vgnd vgnd 0 0", "vnb vnb 0 0",
             *(f"vpc{phase} pc{phase} 0 {bench.trapezoid(phase, [1] * periods, period)}" for phase in range(4))]
    sides = []
    for kind in DATA:
        steps = sim.data(cell, kind, periods)
        body, nodes = ecrl_side(cell, kind, steps, period)
        lines += ["", *body]
        netlist = char.read_netlist(paths[cell.name], cell)
        sides.append(Side(f"e_{kind}", netlist, nodes, supplies(f"e_{kind}", cell.ports, corner.vdd),
                          window(cell, period)))
        body, nodes = kit_side(kit, cell, kind, steps, period)
        lines += ["", *body]
        netlist = char.read_netlist(paths[kit.name], kit)
        sides.append(Side(f"k_{kind}", netlist, nodes, supplies(f"k_{kind}", (), corner.vdd),
                          SETTLE * period + period / 2))
    return "\n".join(lines) + "\n", sides


def control(sides, period, stop):
    saves = []
    for side in sides:
        saves += [probe for probe in side.probes() if probe not in saves]
    step = min(period / STEPS, MAX_STEP)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(saves),
             f"tran {step / 10:.6g} {stop:.12g} 0 {step:.6g}",
             f"wrdata chain.txt {' '.join(saves)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def own_energy(wave, side, period):
    """Net energy per cycle from the side's own PC, VPWR and VPB."""
    total = 0.0
    for voltage, current in side.sources:
        volts = voltage if voltage.startswith("v(") else float(voltage)
        total += char.cycle_energy(wave, volts, current, side.start, period, WINDOW)
    return total


def pin_energy(wave, side, period):
    """Net energy per cycle into the cell through its signal pins."""
    total = 0.0
    for voltage, current, port in side.ammeters():
        sign = -1 if port in ("X", "Y", "Y_N") else 1
        # cycle_energy counts a source's output, so the sense is turned round
        total -= sign * char.cycle_energy(wave, voltage, current, side.start, period, WINDOW)
    return total


def transistor_energies(wave, side, start, stop):
    """What each transistor of the side dissipates in [start, stop]."""
    zero = [0.0] * len(wave.time)

    def volts(node):
        name = side.volts(node)
        return wave[name] if name else zero

    found = {}
    for device in side.netlist.devices:
        drain, gate, source, bulk = (volts(node) for node in device[2:])
        channel = wave[side.device(device, "id")]
        to_drain, to_source = wave[side.device(device, "ibd")], wave[side.device(device, "ibs")]
        polarity = -1 if "pfet" in device[1] else 1
        power = [abs(i * (d - s)) + polarity * (jd * (b - d) + js * (b - s))
                 for i, jd, js, d, s, b in zip(channel, to_drain, to_source, drain, source, bulk)]
        found[device[0]] = char.integral(wave.time, power, start, stop)
    return found


def charge_energy(wave, side, start, stop):
    """What the transistors' intrinsic charges take in [start, stop].

    The model's charges are not those of reciprocal capacitors, so over a
    cycle with fast edges they give back a few percent of the energy their
    channels dissipate. ngspice gives a pfet's charges in the polarity of an
    nfet.
    """
    zero = [0.0] * len(wave.time)
    time = wave.time
    total = 0.0
    for device in side.netlist.devices:
        polarity = -1 if "pfet" in device[1] else 1
        for node, quantity in zip(device[2:], CHARGES):
            name = side.volts(node)
            volts, charge = (wave[name] if name else zero), wave[side.device(device, quantity)]
            for index in range(1, len(time)):
                if time[index] <= start or time[index - 1] >= stop:
                    continue
                total += polarity * (volts[index] + volts[index - 1]) / 2 * (charge[index] - charge[index - 1])
    return total


def capacitor_change(wave, side, start, stop):
    zero = [0.0] * len(wave.time)
    total = 0.0
    for first, second, capacitance in side.netlist.capacitors:
        one = wave[side.volts(first)] if side.volts(first) else zero
        other = wave[side.volts(second)] if side.volts(second) else zero
        across = char.Wave(wave.time, {"v": [a - b for a, b in zip(one, other)]})
        total += capacitance * (char.at(across, "v", stop) ** 2 - char.at(across, "v", start) ** 2) / 2
    return total


def device_energy(wave, side, period):
    stop = side.start + WINDOW * period
    dissipated = sum(transistor_energies(wave, side, side.start, stop).values())
    stored = capacitor_change(wave, side, side.start, stop) + charge_energy(wave, side, side.start, stop)
    return (dissipated + stored) / WINDOW


def balance(wave, side, period):
    """The side's figure against the sum over its own devices less what enters by its pins."""
    figure = own_energy(wave, side, period)
    check = device_energy(wave, side, period) - pin_energy(wave, side, period)
    return figure, check, char.balanced(figure, check, BALANCE)


def output_sides(side):
    """The pull-up pfets of the cell, every finger of each, by the output each one drives."""
    found = {}
    for device in side.netlist.devices:
        if "pfet" not in device[1]:
            continue
        for node in (device[2], device[4]):
            if node in ("y", "y_n") and device[3] != node:
                found[device[0]] = node
    return found


def split(wave, side, period):
    """ECRL loss per cycle by its cause, from the dissipation of each transistor in each interval."""
    quarter = period / 4
    pullups = output_sides(side)
    if set(pullups.values()) != {"y", "y_n"}:
        raise ChainError(f"{side.netlist.path.name}: no pull-up pfet for each output")
    found = {"residual": 0.0, "crowbar": 0.0, "turn_on": 0.0, "recovery": 0.0}
    for cycle in range(WINDOW):
        wait = side.start + cycle * period
        held = wait + 3 * quarter
        high = "y" if char.at(wave, side.volts("y"), held) > char.at(wave, side.volts("y_n"), held) else "y_n"
        intervals = {"residual": (wait, wait + quarter), "evaluate": (wait + quarter, wait + 3 * quarter),
                     "recovery": (wait + 3 * quarter, wait + period)}
        for name, (start, stop) in intervals.items():
            for device, energy in transistor_energies(wave, side, start, stop).items():
                if name != "evaluate":
                    found[name] += energy
                elif pullups.get(device) == high:
                    found["turn_on"] += energy
                else:
                    found["crowbar"] += energy
    return {name: value / WINDOW for name, value in found.items()}


def measure(cell, corner, frequency, build, folder, periods=SETTLE + WINDOW + 1):
    period = 1 / frequency
    paths = netlist_paths(cell, build)
    for path in paths.values():
        if not path.is_file():
            raise ChainError(f"no extracted netlist {path}")
    text, sides = deck(cell, corner, frequency, paths, periods)
    stop = max(side.start for side in sides) + WINDOW * period
    if stop > periods * period:
        raise ChainError(f"a run of {periods} periods is too short for the window")
    controls, saves = control(sides, period, stop)
    folder = Path(folder)
    (folder / "chain.txt").unlink(missing_ok=True)
    char.ngspice(text.rstrip("\n") + "\n" + controls, folder)
    wave = char.read_wave(folder / "chain.txt", saves, stop)

    found = {}
    for side in sides:
        figure, check, agrees = balance(wave, side, period)
        # With constant data a side draws leakage alone, below the integrator's resolution
        if side.tag.endswith("toggle") and not agrees:
            raise ChainError(f"{side.tag} of {cell.name} at {frequency / 1e6:g} MHz: {figure * 1e15:.3f} fJ "
                             f"against {check * 1e15:.3f} fJ over its devices")
        found[side.tag] = figure
        found[f"{side.tag}_check"] = check
    if cell.family == "ECRL":
        found["split"] = split(wave, next(side for side in sides if side.tag == "e_toggle"), period)
    found["ratio"] = found["e_toggle"] / found["k_toggle"]
    return found


def run(name, corner_text="tt", build=ROOT / "build", frequencies=FREQUENCIES, folder=None):
    cell = cells.cell(name)
    if name not in cells.LAID_OUT:
        raise ChainError(f"{name} has no layout; cells.LAID_OUT lists the cells that do")
    corners = sim.chosen_corners(corner_text)
    extract_kit(cell, build)
    folder = Path(folder) if folder else Path(build) / "chain" / name
    jobs = [(entry, frequency) for entry in corners for frequency in frequencies]
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), char.workers()))) as pool:
        futures = {job: pool.submit(measure, cell, job[0], job[1], build,
                                    folder / f"{job[0].name}_{job[1] / 1e6:g}MHz")
                   for job in jobs}
        return {job: future.result() for job, future in futures.items()}


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def table(cell, found):
    rows = [["corner", "MHz", "eladia toggle", "eladia constant", "kit toggle", "kit constant", "ratio"]]
    for (corner, frequency), values in found.items():
        rows.append([corner.name, f"{frequency / 1e6:g}",
                     *(f"{values[tag] * 1e15:.3f}" for tag in ("e_toggle", "e_constant", "k_toggle", "k_constant")),
                     f"{values['ratio']:.3f}"])
    return "\n".join([f"{cell.name} beside {kit_name(cell)}, fJ per cycle", *bench.columns(rows)])
