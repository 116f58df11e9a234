# ----------------------------------------------------------------------
# test_chain.py   Energy of a stage beside the kit's cell
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from eladia import cells, chain, char, sim
from eladia.build import ROOT

from test_sim import near, stops

BUILD     = ROOT / "build"
BUFFER    = "el_ecrl_buf_1"
FREQUENCY = 10e6
PERIOD    = 1 / FREQUENCY
CAPACITOR = 10e-15
RESISTOR  = 10e3
VDD       = 1.8


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_unknown_cell_stops(capsys):
    stops(["sim", "el_ecrl_nand9_1", "--chain", "--corner", "tt"], "unknown cell 'el_ecrl_nand9_1'", capsys)


def test_a_cell_with_no_layout_stops(capsys):
    stops(["sim", "el_ecrl_nor2_1", "--chain", "--corner", "tt"], "el_ecrl_nor2_1 has no layout", capsys)


def test_unknown_corner_stops(capsys):
    stops(["sim", BUFFER, "--chain", "--corner", "nokit"], "unknown corner", capsys)


def test_a_missing_netlist_stops(tmp_path, capsys):
    kit = tmp_path / "extracted" / "kit"
    kit.mkdir(parents=True)
    for name in (chain.KIT_DRIVER, chain.KIT_LOAD):
        (kit / f"{name}.spice").write_text(f".subckt {name} A VGND VNB VPB VPWR X\n.ends\n")
    stops(["sim", BUFFER, "--chain", "--corner", "tt", "--build", str(tmp_path)], "no extracted netlist", capsys)


def test_a_kit_cell_missing_from_its_netlist_stops(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt nokit A X\n.ends\n")
    with pytest.raises(chain.ChainError, match="holds no .subckt sky130_fd_sc_hd__buf_1"):
        chain.kit_cell(path, "sky130_fd_sc_hd__buf_1")


# ----------------------------------------------------------------------
# Known circuits on the chain's integrator
# ----------------------------------------------------------------------

def side(sources, start, netlist=None, nodes=None):
    netlist = netlist or char.Netlist(Path("known.spice"), [], [], [])
    return chain.Side("known", netlist, nodes or {}, sources, start)


def sampled(function, stop, points=20000):
    time = [stop * index / points for index in range(points + 1)]
    return time, [function(moment) for moment in time]


@pytest.mark.parametrize("frequency", [1e6, 10e6, 50e6])
def test_a_capacitor_charged_in_one_period_and_emptied_in_the_next_costs_half_cv2(frequency):
    """A static source charges 10 fF in the first measured period, and the
    capacitor empties into ground in the second. A one-period window reads
    CV^2 or nothing, and a missing halving CV^2."""
    period = 1 / frequency
    start = chain.SETTLE * period + period / 2
    charging = (start + 0.2 * period, start + 0.3 * period)
    drawn = CAPACITOR * VDD / (charging[1] - charging[0])
    time, current = sampled(lambda t: -drawn if charging[0] <= t < charging[1] else 0.0, start + 2.5 * period)
    wave = char.Wave(time, {"i(vpwr_known)": current})
    figure = chain.own_energy(wave, side(((f"{VDD:g}", "i(vpwr_known)"),), start), period)
    assert figure == near(CAPACITOR * VDD ** 2 / 2, 0.01)


def test_charge_that_returns_to_pc_counts_back():
    """PC charges 10 fF through 10 kOhm on a 25 ns ramp and takes it back on
    its fall, which loses about 2(RC/T_r)CV^2 a cycle. Power drawn alone
    would read about CV^2/2."""
    ramp, tau = PERIOD / 4, RESISTOR * CAPACITOR
    start, points = chain.SETTLE * PERIOD, 40000

    def pc(t):
        phase = t % PERIOD
        return max(0.0, min(VDD, VDD * phase / ramp, VDD * (3 * ramp - phase) / ramp))

    # RC response stepped exactly over each sample
    time = [start - PERIOD + PERIOD * index / points for index in range(4 * points + 1)]
    decay = math.exp(-(time[1] - time[0]) / tau)
    volts, charged, current = [], 0.0, []
    for moment in time:
        level = pc(moment)
        volts.append(level)
        current.append(-(level - charged) / RESISTOR)
        charged = level - (level - charged) * decay
    wave = char.Wave(time, {"v(pc_known)": volts, "i(vpc_known)": current})
    figure = chain.own_energy(wave, side((("v(pc_known)", "i(vpc_known)"),), start), PERIOD)

    share = tau / ramp
    hand = 2 * share * (1 - share) * CAPACITOR * VDD ** 2
    drawn = char.integral(time, [max(0.0, -v * i) for v, i in zip(volts, current)], start, start + PERIOD)
    print(f"recovery {figure * 1e15:.4f} fJ, hand {hand * 1e15:.4f} fJ, drawn alone {drawn * 1e15:.2f} fJ")
    assert figure == near(hand, 0.03)
    assert drawn > 30 * figure


def test_a_garbled_or_short_record_fails():
    wave = char.Wave([0.0, PERIOD], {"i(vpwr_known)": [0.0, 0.0]})
    with pytest.raises(char.CharError, match="no data"):
        chain.own_energy(wave, side(((f"{VDD:g}", "i(vpwr_known)"),), chain.SETTLE * PERIOD), PERIOD)
    with pytest.raises(char.CharError, match="holds no i\\(vpb_known\\)"):
        chain.own_energy(wave, side(((f"{VDD:g}", "i(vpb_known)"),), 0.0), PERIOD / 4)


# ----------------------------------------------------------------------
# Split of the loss by output side
# ----------------------------------------------------------------------

PULLUPS = [("mp1", "pfet_01v8_hvt", "y", "y_n", "pc", "vpb"),
           ("mp2", "pfet_01v8_hvt", "pc", "y", "y_n", "vpb")]


def pullup_wave(high):
    """MP1 conducts 1 uA across 1 V through the evaluate and hold of each cycle; the named output ends high."""
    start = chain.SETTLE * PERIOD
    time = [start + PERIOD * index / 400 for index in range(2 * 400 + 1)]
    inside = [0.25 <= ((t - start) % PERIOD) / PERIOD < 0.75 for t in time]
    ending = {"y": VDD if high == "y" else 0.0, "y_n": VDD if high == "y_n" else 0.0}
    values = {"v(pc_known)": [VDD] * len(time), "v(vpb_known)": [VDD] * len(time),
              "v(y)": [VDD - 1.0 if flag else ending["y"] for flag in inside],
              "v(y_n)": [ending["y_n"]] * len(time)}
    netlist = char.Netlist(Path("pair.spice"), ["pc", "y", "y_n", "vpb"], list(PULLUPS), [])
    known = side((), start, netlist, {"PC": "pc_known", "Y": "y", "Y_N": "y_n"})
    for device in PULLUPS:
        current = 1e-6 if device[0] == "mp1" else 0.0
        values[known.device(device, "id")] = [current if flag else 0.0 for flag in inside]
        values[known.device(device, "ibd")] = [0.0] * len(time)
        values[known.device(device, "ibs")] = [0.0] * len(time)
    return char.Wave(time, values), known


def test_the_pullup_of_the_output_that_ends_high_is_the_turn_on_step():
    wave, known = pullup_wave("y")
    found = chain.split(wave, known, PERIOD)
    assert found["turn_on"] == near(1e-6 * 1.0 * PERIOD / 2, 0.01)
    assert found["crowbar"] == 0.0


def test_the_pullup_of_the_output_that_ends_low_is_the_crowbar():
    wave, known = pullup_wave("y_n")
    found = chain.split(wave, known, PERIOD)
    assert found["crowbar"] == near(1e-6 * 1.0 * PERIOD / 2, 0.01)
    assert found["turn_on"] == 0.0


def test_a_cell_without_a_pullup_on_each_output_fails_the_split():
    wave, known = pullup_wave("y")
    known.netlist.devices[1] = ("mp2", "pfet_01v8_hvt", "pc", "y", "y", "vpb")
    with pytest.raises(chain.ChainError, match="no pull-up pfet for each output"):
        chain.split(wave, known, PERIOD)


# ----------------------------------------------------------------------
# The buffer beside the kit's buffer at 10 MHz
# ----------------------------------------------------------------------

# ngspice's own integrals over the measured window, written out here
WINDOW_START = 3.5e-7
WINDOW_STOP  = 5.5e-7


@pytest.fixture(scope="module")
def buffer_run(tmp_path_factory):
    cell, corner = cells.cell(BUFFER), sim.corner("tt")
    chain.extract_kit(cell, BUILD)
    paths = chain.netlist_paths(cell, BUILD)
    periods = chain.SETTLE + chain.WINDOW + 1
    text, sides = chain.deck(cell, corner, FREQUENCY, paths, periods)
    stop = max(entry.start for entry in sides) + chain.WINDOW * PERIOD
    controls, saves = chain.control(sides, PERIOD, stop)
    powers = {"pc_e":   "-v(pc_e_toggle) * i(vpc_e_toggle)",
              "vpb_e":  "-1.8 * i(vpb_e_toggle)",
              "vpwr_e": "-1.8 * i(vpwr_e_toggle)",
              "vpwr_k": "-1.8 * i(vpwr_k_toggle)",
              "vpb_k":  "-1.8 * i(vpb_k_toggle)"}
    integrals = []
    for name, power in powers.items():
        integrals += [f"let p_{name} = {power}",
                      f"meas tran {name} integ p_{name} from={WINDOW_START} to={WINDOW_STOP}"]
    controls = controls.replace("wrdata chain.txt", "\n".join(integrals) + "\nwrdata chain.txt")
    folder = tmp_path_factory.mktemp("chain")
    log = char.ngspice(text + controls, folder)
    wave = char.read_wave(folder / "chain.txt", saves, stop)
    measured = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    return cell, sides, wave, measured, folder


def by_tag(sides, tag):
    return next(entry for entry in sides if entry.tag == tag)


def test_windows_are_the_written_out_ones(buffer_run):
    _, sides, _, _, _ = buffer_run
    assert by_tag(sides, "e_toggle").start == near(WINDOW_START, 1e-9)
    assert by_tag(sides, "k_toggle").start == near(WINDOW_START, 1e-9)


def test_figures_meet_ngspice_integrals_halved(buffer_run):
    """A second integrator over the window written here, so a missing halving,
    a one-period window or a turned sense in the product fails."""
    _, sides, wave, measured, _ = buffer_run
    eladia = chain.own_energy(wave, by_tag(sides, "e_toggle"), PERIOD)
    kit = chain.own_energy(wave, by_tag(sides, "k_toggle"), PERIOD)
    print(f"eladia {eladia * 1e15:.3f} fJ, kit {kit * 1e15:.3f} fJ")
    assert eladia == near((measured["pc_e"] + measured["vpb_e"] + measured["vpwr_e"]) / 2, 0.01)
    assert kit == near((measured["vpwr_k"] + measured["vpb_k"]) / 2, 0.01)


def test_toggling_figures_meet_the_sum_over_their_own_devices(buffer_run):
    _, sides, wave, _, _ = buffer_run
    for tag in ("e_toggle", "k_toggle"):
        figure, check, agrees = chain.balance(wave, by_tag(sides, tag), PERIOD)
        print(f"{tag} {figure * 1e15:.3f} fJ, devices less pins {check * 1e15:.3f} fJ")
        assert agrees


def test_constant_data_costs_a_fraction_of_toggling_data(buffer_run):
    _, sides, wave, _, _ = buffer_run
    for side_name in ("e", "k"):
        toggle = chain.own_energy(wave, by_tag(sides, f"{side_name}_toggle"), PERIOD)
        constant = chain.own_energy(wave, by_tag(sides, f"{side_name}_constant"), PERIOD)
        assert 0 < constant < 0.1 * toggle


def test_the_split_adds_up_to_the_transistors_of_the_cell(buffer_run):
    _, sides, wave, _, _ = buffer_run
    toggle = by_tag(sides, "e_toggle")
    parts = chain.split(wave, toggle, PERIOD)
    transistors = sum(chain.transistor_energies(wave, toggle, toggle.start,
                                                toggle.start + chain.WINDOW * PERIOD).values()) / chain.WINDOW
    assert sum(parts.values()) == near(transistors, 1e-6)
    assert min(parts.values()) >= 0


def test_a_truncated_record_fails(buffer_run):
    _, sides, _, _, folder = buffer_run
    _, saves = chain.control(sides, PERIOD, WINDOW_STOP)
    lines = (folder / "chain.txt").read_text().splitlines()
    short = folder / "short.txt"
    short.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(char.CharError, match="short of"):
        char.read_wave(short, saves, WINDOW_STOP)
    garbled = folder / "garbled.txt"
    garbled.write_text("\n".join(lines[:3] + [lines[3].replace(lines[3].split()[1], "nan?")]) + "\n")
    with pytest.raises(char.CharError, match="cannot read"):
        char.read_wave(garbled, saves)
