# ----------------------------------------------------------------------
# test_eval.py   Swing, margin and correct figures of the eval bench
# ----------------------------------------------------------------------

import re

import pytest

from eladia import bench, char

VDD = 1.8

# Behavioural cells that ngspice runs without the kit's models. The state
# follows the input pair while it is valid and holds on null.
GATE = """\
.subckt el_ecrl_buf_1 A A_N PC Y Y_N VGND VNB VPB VPWR
cstate state 0 1p
rstate state 0 1e12
bstate 0 state i = abs(v(A) - v(A_N)) > 0.9 ? (v(A) - v(A_N) - v(state)) * 1m : 0
by   Y   0 v = {y}
by_n Y_N 0 v = {y_n}
.ends
"""

SET   = "v(PC) * (v(state) > 0 ? 1 : 0)"
CLEAR = "v(PC) * (v(state) < 0 ? 1 : 0)"

LATCH = """\
.subckt el_ad2cmos_1 A A_N Y VGND VNB VPB VPWR
cstate state 0 1p
rstate state 0 1e12
bstate 0 state i = abs(v(A) - v(A_N)) > 0.9 ? ((v(A) > v(A_N) ? 1 : -1) - v(state)) * 1m : 0
by Y 0 v = {y}
.ends
"""


def gate(y=SET, y_n=CLEAR):
    return GATE.format(y=y, y_n=y_n)


def run(stand_in, names, tmp_path, cut=None):
    text = bench.deck(names)
    if cut:
        text = re.sub(r"^tran (\S+) (\S+)", lambda match: f"tran {match[1]} {cut:g}", text, flags=re.M)
    title, body = text.split("\n", 1)
    log = char.ngspice(f"{title}\n.param vdd={VDD:g}\n{stand_in}\n{body}", tmp_path)
    return bench.read_figures(log, bench.figure_names(names))


def buffer(tmp_path, **outputs):
    found = run(gate(**outputs), ["el_ecrl_buf_1"], tmp_path)
    return {name.removeprefix("el_ecrl_buf_1_"): value for name, value in found.items()}


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

@pytest.mark.parametrize("count", [2, 4, 8])
def test_the_walk_evaluates_every_vector_from_every_other(count):
    walk = bench.de_bruijn(count)
    assert len(walk) == count ** 2 + 1
    assert sorted(zip(walk, walk[1:])) == [(a, b) for a in range(count) for b in range(count)]


def test_the_static_input_moves_only_while_pc_is_low():
    text = bench.static([0, 1, 1, 0, 1])
    times = [float(time) for time in text.removeprefix("pwl(").removesuffix(")").split()[0::2]]
    assert len(times) > 1
    for time in times[1:]:
        assert time % char.PERIOD < char.QUARTER, f"A moves at {time * 1e9:g} ns"


def test_the_committed_deck_is_the_one_the_generator_writes():
    assert bench.DECK.read_text() == bench.deck()


# ----------------------------------------------------------------------
# Figures of stand-in gates
# ----------------------------------------------------------------------

def test_a_working_gate_meets_every_figure(tmp_path):
    found = buffer(tmp_path)
    assert found["swing"] == pytest.approx(1.0, abs=1e-3)
    assert found["margin"] == pytest.approx(1.0, abs=1e-3)
    assert found["correct"] == 1


def test_a_swapped_pair_gives_negative_figures(tmp_path):
    found = buffer(tmp_path, y=CLEAR, y_n=SET)
    assert found["swing"] == pytest.approx(-1.0, abs=1e-3)
    assert found["margin"] == pytest.approx(-1.0, abs=1e-3)
    assert found["correct"] == 0


def test_a_constant_valid_pair_fails_the_swing(tmp_path):
    found = buffer(tmp_path, y="v(PC)", y_n="0")
    assert found["swing"] == pytest.approx(-1.0, abs=1e-3)
    assert found["correct"] == 0


@pytest.mark.parametrize("share, correct", [(0.899, 0), (0.901, 1)])
def test_a_swing_just_past_its_limit(tmp_path, share, correct):
    found = buffer(tmp_path, y=f"{share} * {SET}", y_n=f"{share} * {CLEAR}")
    assert found["swing"] == pytest.approx(share, abs=2e-4)
    assert found["correct"] == correct


@pytest.mark.parametrize("share", [0.799, 0.801])
def test_a_margin_just_past_its_limit(tmp_path, share):
    found = buffer(tmp_path, y=f"{share} * {SET}", y_n=f"{share} * {CLEAR}")
    assert found["margin"] == pytest.approx(share, abs=2e-4)


@pytest.mark.parametrize("share, correct", [(0.61, 0), (0.59, 1)])
def test_a_residual_just_past_the_highest_zero(tmp_path, share, correct):
    residual = f"{share * VDD:g} * (v(PC) < 0.01 ? 1 : 0)"
    found = buffer(tmp_path, y=f"{SET} + {residual}", y_n=f"{CLEAR} + {residual}")
    assert found["correct"] == correct


@pytest.mark.parametrize("y, y_n", [(1.0, 0.85), (0.85, 1.0)])
def test_the_weaker_output_sets_the_swing_in_both_orders(tmp_path, y, y_n):
    found = buffer(tmp_path, y=f"{y} * {SET}", y_n=f"{y_n} * {CLEAR}")
    assert found["swing"] == pytest.approx(0.85, abs=2e-4)
    assert found["margin"] == pytest.approx(0.85, abs=2e-4)


@pytest.mark.parametrize("y, correct", [("v(VPWR) * (v(state) > 0 ? 1 : 0)", 1),
                                        ("v(VPWR) * (v(A) > 0.9 ? 1 : 0)", 0)])
def test_the_sense_latch_must_hold_through_the_null_pair(tmp_path, y, correct):
    found = run(LATCH.format(y=y), ["el_ad2cmos_1"], tmp_path)
    assert found["el_ad2cmos_1_correct"] == correct


def test_a_run_cut_short_fails_and_leaves_failing_figures(tmp_path):
    with pytest.raises(char.CharError, match="out of interval"):
        run(gate(), ["el_ecrl_buf_1"], tmp_path, cut=2 * char.PERIOD)
    found = bench.read_figures((tmp_path / "char.log").read_text(), NAMES)
    assert found["el_ecrl_buf_1_swing"] == -1
    assert found["el_ecrl_buf_1_margin"] == -1
    assert found["el_ecrl_buf_1_correct"] == 0


# ----------------------------------------------------------------------
# Reading the log
# ----------------------------------------------------------------------

NAMES = bench.figure_names(["el_ecrl_buf_1"])
GOOD  = "el_ecrl_buf_1_swing = 0.94\nel_ecrl_buf_1_margin = 0.99\nel_ecrl_buf_1_correct = 1\n"


def test_the_log_gives_every_figure():
    assert bench.read_figures(GOOD, NAMES) == {"el_ecrl_buf_1_swing": 0.94, "el_ecrl_buf_1_margin": 0.99,
                                               "el_ecrl_buf_1_correct": 1.0}


@pytest.mark.parametrize("text, message", [
    ("", "no value"),
    (GOOD.replace("el_ecrl_buf_1_margin = 0.99\n", ""), "no value for el_ecrl_buf_1_margin"),
    (GOOD.replace("0.94", "failed"), "not a number"),
    (GOOD.replace("0.94", "0.9x4"), "not a number"),
    (GOOD.replace("0.94", "nan"), "reads 'nan'"),
    (GOOD.replace("0.94", ""), "not a number"),
    (GOOD + "el_ecrl_buf_1_swing = 0.95\n", "printed twice"),
])
def test_a_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_figures(text, NAMES)


def test_a_cell_without_limits_or_levels_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.swing_limit("el_ecrl_buf_1", tmp_path / "missing.toml")
    with pytest.raises(bench.BenchError, match="no swing row"):
        bench.swing_limit("el_ecrl_nor3_1")
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "el_ecrl_buf_1"\nlevels = {Y = ["0.6", "0.9 * vdd"]}\n')
    with pytest.raises(bench.BenchError, match="not a share of vdd"):
        bench.output_levels("el_ecrl_buf_1", config)
    with pytest.raises(bench.BenchError, match="no single pair"):
        bench.output_levels("el_ad2cmos_1", config)
