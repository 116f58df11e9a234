# ----------------------------------------------------------------------
# test_sim.py   eladia sim of one cell over corners
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from eladia import bench, cells, char, cli, sim
from eladia.build import ROOT

from test_energy import pwl, rail

EXTRACTED = ROOT / "build" / "extracted"
BUFFER    = "el_ecrl_buf_1"

# signoff run signoff/eladia.toml, spec/values.csv at tt_025C_1v80
SIGNOFF_SWING  = 0.9757
SIGNOFF_MARGIN = 0.9984


def near(expected, share):
    return pytest.approx(expected, rel=share, abs=0)


def stops(argv, message, capsys):
    status = cli.main(argv)
    error = capsys.readouterr().err
    assert status == 2, error
    assert error.startswith("eladia: ")
    assert message in error


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_unknown_cell_stops(capsys):
    stops(["sim", "el_ecrl_nand9_1", "--corner", "tt_025C_1v80"], "unknown cell 'el_ecrl_nand9_1'", capsys)


@pytest.mark.parametrize("corner", ["ff_n40C_1v95", "t", "TT", "tt_025C_1v8", "tt,ff"])
def test_unknown_corner_stops(corner, capsys):
    stops(["sim", BUFFER, "--corner", corner], "unknown corner", capsys)


def test_a_corner_named_twice_stops(capsys):
    stops(["sim", BUFFER, "--corner", "tt,tt_025C_1v80"], "named twice", capsys)


def test_a_cell_with_no_layout_stops(capsys):
    stops(["sim", "el_ecrl_nor2_1", "--corner", "tt"], "el_ecrl_nor2_1 has no layout", capsys)


def test_a_missing_netlist_stops(tmp_path, capsys):
    stops(["sim", BUFFER, "--corner", "tt", "--build", str(tmp_path)], "no extracted netlist", capsys)


def test_a_garbled_netlist_fails_ngspice(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{BUFFER}.spice").write_text(
        f".subckt {BUFFER} A A_N PC\nm1 A A_N PC nosuchmodel w=1 l=1\n.ends\n")
    stops(["sim", BUFFER, "--corner", "tt", "--build", str(tmp_path)], "ngspice reported", capsys)


def test_short_names_are_the_processes_of_the_corners():
    assert [entry.name for entry in sim.chosen_corners("tt,ss")] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert [entry.name for entry in sim.chosen_corners("ss_100C_1v60")] == ["ss_100C_1v60"]


# ----------------------------------------------------------------------
# Log of several corners
# ----------------------------------------------------------------------

LOG = """\
eladia_corner = tt_025C_1v80
el_ecrl_buf_1_swing = 0.95
el_ecrl_buf_1_margin = 0.99
el_ecrl_buf_1_correct = 1
eladia_corner = ss_100C_1v60
el_ecrl_buf_1_swing = 0.90
el_ecrl_buf_1_margin = 0.98
el_ecrl_buf_1_correct = 0
"""


def both():
    return sim.chosen_corners("tt,ss")


def test_each_corner_reads_its_own_figures():
    found = sim.figures(cells.cell(BUFFER), LOG, both())
    assert found["tt_025C_1v80"] == {"swing": 0.95, "margin": 0.99, "correct": 1}
    assert found["ss_100C_1v60"] == {"swing": 0.90, "margin": 0.98, "correct": 0}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("eladia_corner = ss_100C_1v60\n", ""), "marks tt_025C_1v80 in place"),
    (LOG.replace("ss_100C_1v60", "tt_025C_1v80"), "twice"),
    (LOG.replace("el_ecrl_buf_1_margin = 0.98\n", ""), "no value for el_ecrl_buf_1_margin"),
    (LOG.replace("0.90", "failed"), "not a number"),
    ("", "no corner"),
])
def test_a_missing_or_garbled_log_fails(log, message):
    with pytest.raises((sim.SimError, bench.BenchError), match=message):
        sim.figures(cells.cell(BUFFER), log, both())


# ----------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------

def record(pc, vpwr, vpb, periods=5):
    """Both copies draw the same currents, in steps of a tenth of a period."""
    time = [index * char.PERIOD / 10 for index in range(10 * periods + 1)]
    values = {}
    for kind in sim.DATA:
        values |= {f"v(pc1_{kind})": [1.0] * len(time), f"i(vpc1_{kind})": [-pc(t) for t in time],
                   f"i(vpwr_{kind})": [-vpwr(t) for t in time], f"i(vpb_{kind})": [-vpb(t) for t in time]}
    return char.Wave(time, values)


def test_energy_is_half_of_two_periods_of_pc_vpwr_and_vpb():
    """1 uA from PC at 1 V, and 1 uA from each of VPWR and VPB at 2 V, through the window."""
    wave = record(lambda t: 1e-6, lambda t: 1e-6, lambda t: 1e-6)
    found = sim.energies(cells.cell(BUFFER), wave, 2.0)
    assert found["energy_toggle"] == near(5e-6 * char.PERIOD, 1e-9)


def test_charge_returned_to_pc_counts_back():
    """PC gives 2 uW for the first half of each period and takes 2 uW back for the second."""
    def pc(time):
        return 2e-6 if time % char.PERIOD < char.PERIOD / 2 else -2e-6
    wave = record(pc, lambda t: 0.0, lambda t: 0.0)
    assert abs(sim.energies(cells.cell(BUFFER), wave, 1.8)["energy_toggle"]) < 1e-9 * 2e-6 * char.PERIOD


def test_the_converter_has_no_pc_and_reads_vpwr_and_vpb_alone():
    wave = record(lambda t: 1.0, lambda t: 1e-6, lambda t: 0.0)
    for kind in sim.DATA:
        del wave.values[f"v(pc1_{kind})"], wave.values[f"i(vpc1_{kind})"]
    found = sim.energies(cells.cell("el_ad2cmos_1"), wave, 1.0)
    assert found["energy_constant"] == near(1e-6 * char.PERIOD, 1e-9)


def test_a_missing_source_current_fails():
    wave = record(lambda t: 1e-6, lambda t: 1e-6, lambda t: 1e-6)
    del wave.values["i(vpb_constant)"]
    with pytest.raises(char.CharError, match="holds no i\\(vpb_constant\\)"):
        sim.energies(cells.cell(BUFFER), wave, 1.8)


def test_a_record_short_of_the_window_fails():
    wave = record(lambda t: 1e-6, lambda t: 1e-6, lambda t: 1e-6, periods=3)
    with pytest.raises(char.CharError, match="no data"):
        sim.energies(cells.cell(BUFFER), wave, 1.8)


def test_toggling_data_changes_the_output_every_period():
    for name in cells.LAID_OUT:
        cell = cells.cell(name)
        outputs = [char.logic(cell, vector) for vector in sim.data(cell, "toggle", 5)]
        assert all(first != second for first, second in zip(outputs, outputs[1:])), name
        assert len({str(vector) for vector in sim.data(cell, "constant", 5)}) == 1


# ----------------------------------------------------------------------
# Runs of the extracted buffer
# ----------------------------------------------------------------------

def second_deck(vdd):
    """el_ecrl_buf_1 with two el_ecrl_buf_1 loads, toggling and constant, written by hand.

    PC of the cell rises at 25 ns of each 100 ns period and that of the loads
    at 50 ns. A rail rises at the start of its period and returns to null at
    its middle. ngspice integrates the power of the third and fourth periods.
    """
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

    def clock(shift):
        points = [(0, 0)]
        for period in range(6):
            start = 100 * period + shift
            points += [(start, 0), (start + 25, vdd), (start + 50, vdd), (start + 75, 0)]
        return pwl(points)

    lines = ["* second simulation of el_ecrl_buf_1 with a fan-out of two", f'.lib "{kit}" tt', ".temp 25",
             f'.include "{(EXTRACTED / f"{BUFFER}.spice").resolve()}"', ".option method=trap reltol=1e-4",
             f"vpc2 pc2 0 {clock(50)}", f"vload vload 0 {vdd:g}"]
    for kind, levels in (("toggle", (0, 1, 0, 1, 0)), ("constant", (0, 0, 0, 0, 0))):
        lines += [f"vpc_{kind} pc_{kind} 0 {clock(25)}",
                  f"va_{kind} a_{kind} 0 {pwl(rail(levels, vdd))}",
                  f"vb_{kind} b_{kind} 0 {pwl(rail([1 - level for level in levels], vdd))}",
                  f"vpwr_{kind} vpwr_{kind} 0 {vdd:g}", f"vpb_{kind} vpb_{kind} 0 {vdd:g}",
                  f"x{kind} a_{kind} b_{kind} pc_{kind} y_{kind} z_{kind} 0 0 vpb_{kind} vpwr_{kind} {BUFFER}"]
        for load in (1, 2):
            lines += [f"x{kind}{load} y_{kind} z_{kind} pc2 y{load}_{kind} z{load}_{kind} 0 0 vload vload {BUFFER}",
                      f"cy{load}_{kind} y{load}_{kind} 0 2f", f"cz{load}_{kind} z{load}_{kind} 0 2f"]
    lines += [".control", "set num_threads=1", "tran 0.1n 500n 0 0.2n"]
    for kind in sim.DATA:
        lines += [f"let power_{kind} = -v(pc_{kind})*i(vpc_{kind}) - {vdd:g}*(i(vpwr_{kind}) + i(vpb_{kind}))",
                  f"meas tran energy_{kind} integ power_{kind} from=200n to=400n"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def buffer_at_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sim")
    return sim.simulate(BUFFER, "tt", folder=folder)["tt_025C_1v80"]


def test_swing_and_margin_meet_the_signoff_eval_bench(buffer_at_tt):
    print(buffer_at_tt)
    assert buffer_at_tt["swing"] == near(SIGNOFF_SWING, 0.01)
    assert buffer_at_tt["margin"] == near(SIGNOFF_MARGIN, 0.01)
    assert buffer_at_tt["correct"] == 1


@pytest.mark.parametrize("kind", sim.DATA)
def test_energy_meets_a_second_simulation(buffer_at_tt, kind, tmp_path):
    """Within 5%, so a missing halving, a lost source or a doubled one fails."""
    text = char.ngspice(second_deck(char.corner("tt_025C_1v80").vdd), tmp_path)
    match = re.search(rf"^energy_{kind}\s*=\s*({char.NUMBER})", text, re.M)
    assert match, text[-2000:]
    second = float(match.group(1)) / 2
    print(f"{kind}: eladia sim {buffer_at_tt[f'energy_{kind}'] * 1e15:.3f} fJ, second {second * 1e15:.3f} fJ")
    assert buffer_at_tt[f"energy_{kind}"] == near(second, 0.05)
