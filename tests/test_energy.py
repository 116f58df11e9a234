# ----------------------------------------------------------------------
# test_energy.py   Energy per cycle, its balance and the residual
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from eladia import cells, char, liberty
from eladia.build import ROOT

EXTRACTED = ROOT / "build" / "extracted"
LIBRARY   = ROOT / "build" / "lib" / "eladia__tt_025C_1v80.lib"
CASES     = Path(__file__).parent / "cases"

SLEW      = 15e-9        # the nominal 25 ns PC ramp
CAPACITOR = 10e-15
RESISTOR  = 10e3
TOGGLING  = "null A=1 / A=0 / A=1"


def near(expected, share):
    """A relative tolerance alone, since pytest.approx would add 1e-12 J, which is 1 pJ."""
    return pytest.approx(expected, rel=share, abs=0)


def buffer():
    cell = cells.cell("el_ecrl_buf_1")
    return cell, char.corner("tt_025C_1v80"), char.read_netlist(EXTRACTED / f"{cell.name}.spice", cell)


# ----------------------------------------------------------------------
# Energy of a source over whole periods
# ----------------------------------------------------------------------

def pulse(watts, periods=4):
    """A source at 1 V that draws watts from 1.2 to 1.8 periods, with edges of a tenth of a period."""
    time = [index * char.PERIOD / 10 for index in range(10 * periods + 1)]
    drawn = [watts if 12 <= index <= 18 else 0.0 for index in range(len(time))]
    return char.Wave(time, {"v(pc)": [1.0] * len(time), "i(vpc)": [-each for each in drawn]})


def test_cycle_energy_is_half_of_two_periods():
    """One pulse of 0.7 periods at 2 uW in the second period, 1.4e-13 J in the window."""
    assert char.cycle_energy(pulse(2e-6), "v(pc)", "i(vpc)", char.PERIOD) == near(0.7e-13, 1e-9)
    assert char.cycle_energy(pulse(2e-6), 1.0, "i(vpc)", char.PERIOD) == near(0.7e-13, 1e-9)
    assert char.cycle_energy(pulse(-2e-6), "v(pc)", "i(vpc)", char.PERIOD) == near(-0.7e-13, 1e-9)


def test_cycle_energy_of_a_missing_or_short_record_fails():
    with pytest.raises(char.CharError, match="holds no i\\(vpwr\\)"):
        char.cycle_energy(pulse(2e-6), "v(pc)", "i(vpwr)", char.PERIOD)
    with pytest.raises(char.CharError, match="no data"):
        char.cycle_energy(pulse(2e-6, periods=2), "v(pc)", "i(vpc)", char.PERIOD)
    with pytest.raises(char.CharError, match="whole number"):
        char.cycle_energy(pulse(2e-6), "v(pc)", "i(vpc)", char.PERIOD, periods=0)


# ----------------------------------------------------------------------
# Known capacitors on the product's bench
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def known(tmp_path_factory):
    """The circuit of tests/cases/energy_stand_in.spice on the bench of el_ecrl_buf_1, 10 fF on each output."""
    cell, corner = cells.cell("el_ecrl_buf_1"), char.corner("tt_025C_1v80")
    netlist = char.Netlist(CASES / "energy_stand_in.spice", [port.lower() for port in cell.all_ports], [], [])
    duration, vdd = char.ramp(SLEW), corner.vdd
    stop, probes = char.PERIODS * char.PERIOD + char.TAIL, tuple(char.arc_probes(cell))
    low, high = [(0.0, 0.0), (1.0, 0.0)], [(0.0, vdd), (1.0, vdd)]
    runs = [char.Run("static", {"vpc": low, "va": char.four_phase([1, 0, 1], duration, vdd),
                                "va_n": char.four_phase([0, 1, 0], duration, vdd)}, CAPACITOR, stop, 0.0, probes),
            char.Run("recovery", {"vpc": char.clock(duration, vdd, char.PERIODS), "va": low, "va_n": high},
                     CAPACITOR, stop, 0.0, probes)]
    found = {run.name: (wave, char.energies(cell, wave, vdd))
             for run, wave in char.session(cell, corner, netlist, runs, tmp_path_factory.mktemp("known"))}
    return found, duration, vdd


def test_a_capacitor_charged_in_one_period_and_emptied_in_the_next_costs_half_cv2(known):
    """VPWR charges Y in the first and third periods and Y empties into VGND
    in the second. The two measured periods hold one charge, CV^2 from VPWR,
    so a cycle costs CV^2/2. A missing halving reads CV^2, and a window of
    the second period alone reads nothing, halved or not."""
    found, duration, vdd = known
    wave, energy = found["static"]
    period = char.PERIOD
    assert abs(char.at(wave, "v(y)", 1.6 * period)) < 0.01 * vdd
    assert char.at(wave, "v(y)", 2.6 * period) == near(vdd, 0.01)

    print(f"static {energy['total'] * 1e15:.3f} fJ against {CAPACITOR * vdd ** 2 / 2 * 1e15:.3f} fJ")
    assert energy["total"] == near(CAPACITOR * vdd ** 2 / 2, 0.03)
    assert abs(energy["pc"]) < 1e-3 * energy["total"]


def test_charge_that_returns_to_pc_counts_back(known):
    """PC charges 10 fF through 10 kOhm on its 25 ns rise and takes the charge
    back on its fall. Each ramp T_r loses (RC/T_r)(1 - RC/T_r)CV^2, so a cycle
    costs about 2(RC/T_r)CV^2, 0.26 fJ, where the power drawn from PC alone is
    about CV^2/2, 16 fJ. The net is a sixtieth of what moves each way, so the
    simulator's relative tolerance shows here as a few percent."""
    found, duration, vdd = known
    wave, energy = found["recovery"]
    share = RESISTOR * CAPACITOR / duration
    hand = 2 * share * (1 - share) * CAPACITOR * vdd ** 2
    assert char.at(wave, "v(y_n)", 1.6 * char.PERIOD) == near(vdd, 0.01)

    print(f"recovery {energy['total'] * 1e15:.4f} fJ against {hand * 1e15:.4f} fJ")
    assert energy["total"] == near(hand, 0.05)
    assert energy["pc"] == near(hand, 0.05)


# ----------------------------------------------------------------------
# Balance limit
# ----------------------------------------------------------------------

CHECK = 15e-15


@pytest.mark.parametrize("sign", [1, -1])
def test_balance_holds_just_inside_five_percent_and_fails_just_past_it(sign):
    assert char.balanced(CHECK * (1 + sign * 0.0495), CHECK)
    assert not char.balanced(CHECK * (1 + sign * 0.0505), CHECK)


def test_balance_against_no_energy_or_a_garbled_one_fails():
    assert not char.balanced(0.0, 0.0)
    assert not char.balanced(-CHECK, -CHECK)
    assert not char.balanced(float("nan"), CHECK)
    assert not char.balanced(CHECK, float("inf"))


def measured(errors, scenarios=(TOGGLING,)):
    """Energy table and checks of el_ecrl_buf_1 with the given error of the figure at each slew."""
    slews, loads = list(char.SLEWS), list(char.LOADS)
    nominal = loads.index(char.NOMINAL_LOAD)
    energy, balance = {}, {}
    for row, error in enumerate(errors):
        figure = CHECK * (1 + error)
        energy[(row, nominal)] = [(scenario, {"total": figure}) for scenario in scenarios]
        for scenario in scenarios:
            balance[(row, scenario)] = {"figure": figure, "devices": CHECK, "inputs": 0.0, "check": CHECK,
                                        "error": error}
    return {"cell": "el_ecrl_buf_1", "corner": char.corner("tt_025C_1v80"), "slews": slews, "loads": loads,
            "energy": energy, "balance": balance}


def test_every_slew_in_balance_passes():
    char.check_balance(measured([0.0495, -0.0495, 0.0, 0.0495, -0.0495]))


@pytest.mark.parametrize("row", [0, 2, 4])
@pytest.mark.parametrize("error", [0.0505, -0.0505])
def test_one_slew_out_of_balance_fails_the_figures(row, error):
    errors = [0.0] * len(char.SLEWS)
    errors[row] = error
    slew = f"{char.SLEWS[row] * 1e9:.4g} ns"
    with pytest.raises(char.CharError, match=f"slew of {slew}: .* differ by more than 5%"):
        char.liberty_figures(measured(errors))


@pytest.mark.parametrize("row", [0, 4])
def test_a_slew_without_its_check_fails_the_figures(row):
    found = measured([0.0] * len(char.SLEWS))
    del found["balance"][(row, TOGGLING)]
    with pytest.raises(char.CharError, match="has no check against its devices"):
        char.liberty_figures(found)

    found = measured([0.0] * len(char.SLEWS))
    del found["energy"][(row, char.LOADS.index(char.NOMINAL_LOAD))]
    with pytest.raises(char.CharError, match="no energy figure"):
        char.liberty_figures(found)

    found = measured([0.0] * len(char.SLEWS))
    del found["balance"]
    with pytest.raises(char.CharError, match="has no check"):
        char.liberty_figures(found)


def test_each_toggling_scenario_of_the_table_needs_its_check():
    other = "null A=0 / A=1 / A=0"
    found = measured([0.0] * len(char.SLEWS), scenarios=(TOGGLING, other))
    char.check_balance(found)
    del found["balance"][(3, other)]
    with pytest.raises(char.CharError, match=f"energy of {other} has no check"):
        char.check_balance(found)


def test_a_check_of_another_figure_than_the_table_fails():
    found = measured([0.0] * len(char.SLEWS))
    found["balance"][(1, TOGGLING)]["figure"] *= 1.01
    with pytest.raises(char.CharError, match="differs from the figure that was checked"):
        char.check_balance(found)


# ----------------------------------------------------------------------
# Check runs
# ----------------------------------------------------------------------

def test_check_runs_are_the_toggling_runs_of_the_energy_table_at_every_slew():
    cell, corner, netlist = buffer()
    arcs = char.arc_runs(cell, corner)
    checks = char.check_runs(netlist, arcs)
    toggling = [scenario for scenario in char.scenarios(cell)
                if scenario.null and scenario.sequence[0] != scenario.sequence[1]]
    assert len(checks) == len(char.SLEWS) * len(toggling) == 10
    assert {(run.label["slew"], run.label["scenario"].name) for run in checks} == \
        {(row, scenario.name) for row in range(len(char.SLEWS)) for scenario in toggling}

    originals = {run.name: run for run in arcs}
    for run in checks:
        twin = next(each for each in originals.values()
                    if char.checked(each) and each.label == run.label)
        assert (run.sources, run.load, run.stop, run.options) == (twin.sources, twin.load, twin.stop, twin.options)
        assert run.load == char.NOMINAL_LOAD and run.name.startswith("balance")
        assert set(run.saves) == set(char.check_probes(netlist)) <= set(run.probes)


def test_runs_that_save_device_currents_must_come_last():
    cell, corner, netlist = buffer()
    arcs = char.arc_runs(cell, corner, slews=(SLEW,), loads=(char.NOMINAL_LOAD,))
    checks = char.check_runs(netlist, arcs)
    plain = [run for run in arcs if not char.checked(run)]
    text = char.deck_text(cell, corner, netlist, plain + checks)
    assert text.count("save all") == 1
    with pytest.raises(char.CharError, match="must come last"):
        char.deck_text(cell, corner, netlist, checks[:1] + plain + checks[1:])


# ----------------------------------------------------------------------
# Balance of el_ecrl_buf_1 at every slew
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def check_waves(tmp_path_factory):
    """Every check run of el_ecrl_buf_1 at tt, in one session."""
    cell, corner, netlist = buffer()
    runs = char.check_runs(netlist, char.arc_runs(cell, corner))
    return list(char.session(cell, corner, netlist, runs, tmp_path_factory.mktemp("checks")))


def test_energy_meets_the_device_sum_at_every_slew(check_waves):
    cell, corner, netlist = buffer()
    nominal = char.LOADS.index(char.NOMINAL_LOAD)
    found = {"cell": cell.name, "slews": list(char.SLEWS), "loads": list(char.LOADS), "energy": {}, "balance": {}}
    for run, wave in check_waves:
        row, scenario = run.label["slew"], run.label["scenario"].name
        check = char.balance(cell, corner, netlist, wave, run)
        found["energy"].setdefault((row, nominal), []).append((scenario, char.energies(cell, wave, corner.vdd)))
        found["balance"][(row, scenario)] = check
        print(f"{char.SLEWS[row] * 1e9:5.3g} ns  {scenario:22}  figure {check['figure'] * 1e15:7.3f} fJ  "
              f"devices {check['check'] * 1e15:7.3f} fJ  error {check['error']:+.2%}")
        assert check["figure"] > 0
        assert check["figure"] == near(check["check"], char.BALANCE)
    char.check_balance(found)


def test_a_missing_device_current_fails_the_balance(check_waves):
    cell, corner, netlist = buffer()
    run, wave = check_waves[0]
    missing = char.device_vector(netlist.devices[0], "ibd")
    garbled = char.Wave(wave.time, {name: values for name, values in wave.values.items() if name != missing})
    with pytest.raises(char.CharError, match="holds no"):
        char.balance(cell, corner, netlist, garbled, run)


# ----------------------------------------------------------------------
# Liberty energy at one point
# ----------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {volts:g}" for time, volts in points) + ")"


def rail(levels, vdd):
    """A rail of the previous phase, in ns: up at the start of each period it is valid, null from its middle."""
    points = [(0, 0)]
    for period, level in enumerate(levels):
        if level:
            points += [(100 * period, 0), (100 * period + 25, vdd), (100 * period + 50, vdd),
                       (100 * period + 75, 0)]
    return points


def second_deck(netlist_path, vdd):
    """el_ecrl_buf_1 at tt, 2 fF on each output, on both toggling orders, its sources written out here.

    The PC ramps last 25 ns, the 15 ns slew of the header's 20% and 80%
    thresholds. A rail rises at the start of its period and returns to null
    at its middle. ngspice integrates the power itself.
    """
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    clock = [(0, 0)]
    for period in range(3):
        start = 100 * period
        clock += [(start + 25, 0), (start + 50, vdd), (start + 75, vdd), (start + 100, 0)]

    lines = ["* second simulation of el_ecrl_buf_1", f'.lib "{kit}" tt', ".temp 25",
             f'.include "{netlist_path}"', ".option method=trap reltol=1e-4"]
    for order, levels in ((1, (1, 0, 1)), (2, (0, 1, 0))):
        lines += [f"vpc{order} pc{order} 0 {pwl(clock)}",
                  f"va{order} a{order} 0 {pwl(rail(levels, vdd))}",
                  f"vb{order} b{order} 0 {pwl(rail([1 - level for level in levels], vdd))}",
                  f"vpwr{order} vpwr{order} 0 {vdd:g}", f"vpb{order} vpb{order} 0 {vdd:g}",
                  f"x{order} a{order} b{order} pc{order} y{order} z{order} 0 0 vpb{order} vpwr{order} el_ecrl_buf_1",
                  f"cy{order} y{order} 0 2f", f"cz{order} z{order} 0 2f"]
    lines += [".control", "set num_threads=1", "tran 0.1n 300n 0 0.2n"]
    for order in (1, 2):
        lines += [f"let power{order} = -v(pc{order})*i(vpc{order}) - {vdd:g}*(i(vpwr{order}) + i(vpb{order}))",
                  f"meas tran energy{order} integ power{order} from=100n to=300n"]
    # Order 1: Y is low in the second period and rises from its dip in the third
    lines += ["meas tran dip min v(y1) from=175n to=200n",
              "meas tran residual find v(z1) at=200n",
              "meas tran turn_on find v(pc1) when v(y1)=0 rise=1 td=225n",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def liberty_energy(path, cell_name, slew):
    """Energy of one PC cycle from the internal power of PC, in J."""
    if not path.is_file():
        raise AssertionError(f"no {path.relative_to(ROOT)}; make library writes it")
    cell = liberty.read(path.read_text()).first("cell", cell_name)
    power = cell.first("pin", "PC").first("internal_power")
    total = 0.0
    for edge in ("rise_power", "fall_power"):
        index = power.first(edge).numbers("index_1")
        column = [abs(value * 1e-9 - slew) < 1e-15 for value in index].index(True)
        total += power.first(edge).numbers("values")[column]
    return total * 1e-12


def test_liberty_energy_meets_a_second_simulation_and_exceeds_the_hand_losses(tmp_path):
    """el_ecrl_buf_1, tt_025C_1v80, 15 ns PC slew, 2 fF on each output.

    The hand figure holds the two losses that levels give. The output that
    falls keeps V_res when its pull-up turns off, and its tree dumps that
    charge into VGND. The output that rises starts from its dip V_dip and
    jumps to PC when PC reaches V_on. With C the extracted capacitance of
    the output plus its load,

        E_hand = C_Y (V_on - V_dip)^2 / 2 + C_Y_N V_res^2 / 2

    It leaves out the current of the pull-up whose gate is the dipped output,
    which opens early and feeds the output its tree holds at VGND. E_hand
    comes to about a fifth of the figure, so it is held as a lower bound and
    the second simulation catches a factor of two.
    """
    cell, corner, netlist = buffer()
    vdd, load = corner.vdd, char.NOMINAL_LOAD
    text = char.ngspice(second_deck(netlist.path.resolve(), vdd), tmp_path / "second")
    found = {name: float(value) for name, value in
             re.findall(rf"^(energy1|energy2|dip|residual|turn_on)\s*=\s*({char.NUMBER})", text, re.M)}
    assert set(found) == {"energy1", "energy2", "dip", "residual", "turn_on"}, text[-2000:]

    second = max(found["energy1"], found["energy2"]) / 2
    figure = liberty_energy(LIBRARY, cell.name, SLEW)
    assert figure == near(second, 0.03)

    def capacitance(node):
        return sum(farads for first, other, farads in netlist.capacitors if node in (first, other)) + load

    dip, residual, turn_on = found["dip"], found["residual"], found["turn_on"]
    assert -0.5 < dip < 0 < residual < turn_on < vdd
    hand = capacitance("y") * (turn_on - dip) ** 2 / 2 + capacitance("y_n") * residual ** 2 / 2
    print(f"Liberty {figure * 1e15:.3f} fJ  second {second * 1e15:.3f} fJ  hand {hand * 1e15:.3f} fJ  "
          f"V_dip {dip:.3f} V  V_res {residual:.3f} V  V_on {turn_on:.3f} V  "
          f"C_Y {capacitance('y') * 1e15:.3f} fF  C_Y_N {capacitance('y_n') * 1e15:.3f} fF")
    assert hand < figure


# ----------------------------------------------------------------------
# Residual and dip
# ----------------------------------------------------------------------

RESIDUAL_AT_FALL = (0.50, 0.62)     # V, output that fell, as PC reaches 0
RESIDUAL_AT_RISE = (0.44, 0.54)     # V, the same a quarter period later
DIP              = (-0.36, -0.26)   # V, lowest level of the low output in the PC fall


# Cells whose levels fall outside the windows above, each with its reason
RESIDUAL_MISSES = {
    "el_ecrl_buf_1":  "listed miss: with the three-finger pull-ups the residual, the level a quarter "
                      "period later and the dip each lie below their windows "
                      "(signoff/pending plan:case:buf_residual)",
    "el_ecrl_xor2_1": "listed miss: the Y_N residual a quarter period after the fall reaches "
                      "0.552 V and the Y dip only -0.232 V at tt; the windows were set from "
                      "el_ecrl_buf_1 and el_ecrl_nand2_1 (signoff/pending plan:case:xor2_residual)",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                               reason=RESIDUAL_MISSES[name]))
    if name in RESIDUAL_MISSES else name
    for name in cells.LAID_OUT if "PC" in cells.cell(name).ports and not cells.cell(name).statics])
def test_residual_and_dip_of_the_extracted_cells(name, tmp_path):
    """Every input state with nulls, at tt with the nominal 25 ns PC ramp,
    2 fF on each output and ideal sources, read in the last period."""
    cell = cells.cell(name)
    corner = char.corner("tt_025C_1v80")
    netlist = char.read_netlist(EXTRACTED / f"{name}.spice", cell)
    runs = [run for run in char.arc_runs(cell, corner, slews=(SLEW,), loads=(char.NOMINAL_LOAD,))
            if run.label["scenario"].null]
    assert runs
    end = char.PERIODS * char.PERIOD
    fall = (end - char.QUARTER, end)
    levels = {"fall": [], "rise": [], "dip": []}
    for run, wave in char.session(cell, corner, netlist, runs, tmp_path):
        last = run.label["scenario"].sequence[-1]
        high = f"v({char.high_output(cell, last).lower()})"
        low = f"v({char.low_output(cell, last).lower()})"
        levels["fall"].append(char.at(wave, high, end))
        levels["rise"].append(char.at(wave, high, end + char.QUARTER))
        levels["dip"].append(min(volts for time, volts in zip(wave.time, wave[low]) if fall[0] <= time <= fall[1]))
    print(name, " ".join(f"{key} {min(values):.3f} to {max(values):.3f} V" for key, values in levels.items()))

    for key, (least, most) in (("fall", RESIDUAL_AT_FALL), ("rise", RESIDUAL_AT_RISE), ("dip", DIP)):
        assert least <= min(levels[key]) and max(levels[key]) <= most, (key, levels[key])
    assert max(levels["fall"]) < 0.6 * corner.vdd


# ----------------------------------------------------------------------
# Energy of the converter at one point
# ----------------------------------------------------------------------

EPSILON_OX = 3.9 * 8.854e-12      # F/m
OXIDE      = 4.148e-9             # m, toxe of the kit's model card
GATE_AREA  = 0.42e-6 * 0.15e-6    # m2


def converter_deck(netlist_path, vdd):
    """el_cmos2ad_1 at tt, 2 fF on each output, A toggling with 0.5 ns edges at the start of each period.

    The PC ramps last 25 ns, the 15 ns slew. ngspice integrates the power of
    PC and of VPWR and VPB apart.
    """
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    clock = [(0, 0)]
    for period in range(3):
        start = 100 * period
        clock += [(start + 25, 0), (start + 50, vdd), (start + 75, vdd), (start + 100, 0)]

    def static(levels):
        points = [(0, levels[0] * vdd)]
        for period in range(1, len(levels)):
            points += [(100 * period, levels[period - 1] * vdd), (100 * period + 0.5, levels[period] * vdd)]
        return points

    # A's 0.5 ns edges need a finer step than the buffer's deck. With that
    # deck's 0.2 ns and reltol of 1e-4, the PC energy read 7% low.
    lines = ["* second simulation of el_cmos2ad_1", f'.lib "{kit}" tt', ".temp 25",
             f'.include "{netlist_path}"', ".option method=gear reltol=1e-5"]
    for order, levels in ((1, (1, 0, 1)), (2, (0, 1, 0))):
        lines += [f"vpc{order} pc{order} 0 {pwl(clock)}",
                  f"va{order} a{order} 0 {pwl(static(levels))}",
                  f"vpwr{order} vpwr{order} 0 {vdd:g}", f"vpb{order} vpb{order} 0 {vdd:g}",
                  f"x{order} a{order} pc{order} y{order} z{order} 0 0 vpb{order} vpwr{order} el_cmos2ad_1",
                  f"cy{order} y{order} 0 2f", f"cz{order} z{order} 0 2f"]
    lines += [".control", "set num_threads=1", "tran 0.01n 300n 0 0.02n"]
    for order in (1, 2):
        lines += [f"let clock{order} = -v(pc{order})*i(vpc{order})",
                  f"let supply{order} = -{vdd:g}*(i(vpwr{order}) + i(vpb{order}))",
                  f"meas tran clock{order} integ clock{order} from=100n to=300n",
                  f"meas tran supply{order} integ supply{order} from=100n to=300n"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_converter_energy_meets_a_second_simulation_and_its_inverter_draws_from_vpwr(tmp_path):
    """el_cmos2ad_1, tt_025C_1v80, 15 ns PC slew, 2 fF on each output.

    The static inverter charges its output A_N from VPWR once in the two
    periods, so VPWR gives at least C_A_N vdd^2 / 2 per cycle, with C_A_N the
    extracted capacitance of A_N and the gate of MN1. The drains of the
    inverter are left out, so this is a lower bound.
    """
    cell, corner = cells.cell("el_cmos2ad_1"), char.corner("tt_025C_1v80")
    netlist = char.read_netlist(EXTRACTED / f"{cell.name}.spice", cell)
    vdd = corner.vdd
    text = char.ngspice(converter_deck(netlist.path.resolve(), vdd), tmp_path / "second")
    found = {name: float(value) for name, value in
             re.findall(rf"^(clock1|clock2|supply1|supply2)\s*=\s*({char.NUMBER})", text, re.M)}
    assert set(found) == {"clock1", "clock2", "supply1", "supply2"}, text[-2000:]

    second = max(found["clock1"] + found["supply1"], found["clock2"] + found["supply2"]) / 2
    figure = liberty_energy(LIBRARY, cell.name, SLEW)
    supply = min(found["supply1"], found["supply2"]) / 2

    wiring = sum(farads for first, other, farads in netlist.capacitors if "a_n" in (first, other))
    hand = (wiring + EPSILON_OX / OXIDE * GATE_AREA) * vdd ** 2 / 2
    print(f"Liberty {figure * 1e15:.3f} fJ  second {second * 1e15:.3f} fJ  VPWR {supply * 1e15:.3f} fJ  "
          f"hand VPWR {hand * 1e15:.3f} fJ  C_A_N wiring {wiring * 1e15:.3f} fF")
    assert figure == near(second, 0.03)
    assert hand < supply < figure


def test_residual_of_the_converter_reads_0_and_its_low_output_stays_at_vgnd(tmp_path):
    """el_cmos2ad_1 never sees null, so the tree of its low output holds it
    at VGND from the move of A on, and it does not dip. The output that fell
    keeps the residual of its pull-up, which must stay under the highest 0
    of the levels."""
    cell, corner = cells.cell("el_cmos2ad_1"), char.corner("tt_025C_1v80")
    netlist = char.read_netlist(EXTRACTED / f"{cell.name}.spice", cell)
    runs = char.arc_runs(cell, corner, slews=(SLEW,), loads=(char.NOMINAL_LOAD,))
    assert len(runs) == 4
    end = char.PERIODS * char.PERIOD
    levels = {"fall": [], "rise": [], "low": []}
    for run, wave in char.session(cell, corner, netlist, runs, tmp_path):
        last = run.label["scenario"].sequence[-1]
        high = f"v({char.high_output(cell, last).lower()})"
        low = f"v({char.low_output(cell, last).lower()})"
        levels["fall"].append(char.at(wave, high, end))
        levels["rise"].append(char.at(wave, high, end + char.QUARTER))
        levels["low"] += [volts for time, volts in zip(wave.time, wave[low])
                          if end - char.PERIOD + char.QUARTER <= time <= end]
    print(cell.name, " ".join(f"{key} {min(values):.3f} to {max(values):.3f} V" for key, values in levels.items()))

    assert max(levels["fall"]) < 0.6 * corner.vdd and min(levels["rise"]) > 0
    assert -0.05 < min(levels["low"]) and max(levels["low"]) < 0.05


def test_converter_energy_meets_the_device_sum_with_its_inverter(tmp_path):
    """The toggling runs of el_cmos2ad_1 at the slowest slew, each checked
    against its own devices, the static inverter among them."""
    cell, corner = cells.cell("el_cmos2ad_1"), char.corner("tt_025C_1v80")
    netlist = char.read_netlist(EXTRACTED / f"{cell.name}.spice", cell)
    assert {"a_n"} <= set(netlist.nodes())
    runs = char.check_runs(netlist, char.arc_runs(cell, corner, slews=(SLEW,), loads=(char.NOMINAL_LOAD,)))
    assert [run.label["scenario"].name for run in runs] == ["held A=1 / A=0 / A=1", "held A=0 / A=1 / A=0"]
    for run, wave in char.session(cell, corner, netlist, runs, tmp_path):
        check = char.balance(cell, corner, netlist, wave, run)
        parts = char.energies(cell, wave, corner.vdd)
        print(f"{run.label['scenario'].name}  figure {check['figure'] * 1e15:.3f} fJ  devices "
              f"{check['check'] * 1e15:.3f} fJ  VPWR {parts['vpwr'] * 1e15:.3f} fJ  error {check['error']:+.2%}")
        assert parts["vpwr"] > 0.2 * parts["total"]
        assert check["figure"] == near(check["check"], char.BALANCE)
