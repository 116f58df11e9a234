# ----------------------------------------------------------------------
# test_mc.py   eladia mc over mismatch samples
# ----------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from eladia import mc, sim
from eladia.build import ROOT

from test_sim import stops

EXTRACTED = ROOT / "build" / "extracted"
BUFFER    = "el_ecrl_buf_1"
NAND      = "el_ecrl_nand2_1"
SENSE     = "el_ad2cmos_1"
CONFIG    = ROOT / "signoff" / "eladia.toml"
SAMPLES   = 2
SIGNOFF   = ROOT / "build" / "signoff" / "eladia.sim.eval" / "spec" / "eval"

# Seeds 1 and 2 of el_ecrl_buf_1 swing 0.9692 and 0.9649 at tt, so a
# tolerance of 1% would not tell one seed from another. This one does.
AGREE = 1e-4


def tt():
    return sim.corner("tt")


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

def test_spread_of_five_numbers_by_hand():
    # Mean 0.94, squares of the deviations sum to 0.004, over n - 1 = 4 gives
    # sigma 0.0316228, so mean minus 4 sigma is 0.8135089.
    found = mc.spread([0.98, 0.90, 0.94, 0.96, 0.92])
    assert found["count"] == 5
    assert found["mean"] == pytest.approx(0.94, abs=1e-12)
    assert found["sigma"] == pytest.approx(0.0316228, abs=1e-7)
    assert found["floor"] == pytest.approx(0.8135089, abs=1e-7)


def test_one_value_has_no_sigma():
    assert mc.spread([0.95]) == {"count": 1, "mean": 0.95, "sigma": None, "floor": None}
    assert mc.spread([])["mean"] is None


@pytest.mark.parametrize("correct, total, meets", [(199, 200, True), (198, 200, False),
                                                   (200, 200, True), (0, 0, False)])
def test_rate_at_and_just_below_its_limit(correct, total, meets):
    assert mc.meets(correct, total) is meets


def passing(seed, swing=0.95, margin=0.99):
    return mc.Sample(seed, {"swing": swing, "margin": margin, "correct": 1})


def test_rate_counts_every_failing_sample():
    found = [passing(seed) for seed in range(1, 200)] + [mc.Sample(200, reason="ngspice reported 'error'")]
    result = mc.summary(BUFFER, tt(), found)
    assert (result["correct"], result["samples"], result["meets_rate"]) == (199, 200, True)
    found[0] = mc.Sample(1, {"swing": 0.89, "margin": 0.99, "correct": 0})
    result = mc.summary(BUFFER, tt(), found)
    assert (result["correct"], result["meets_rate"]) == (198, False)
    assert [row["seed"] for row in result["failing"]] == [1, 200]


@pytest.mark.parametrize("swings", [(0.95, 0.91), (0.91, 0.95)])
def test_least_swing_in_both_orders(swings):
    found = [passing(seed, swing) for seed, swing in zip((7, 8), swings)]
    worst = mc.least(found, "swing")
    assert worst.figures["swing"] == 0.91
    assert worst.seed == (8 if swings[1] == 0.91 else 7)
    assert mc.summary(BUFFER, tt(), found)["figures"]["swing"]["least_seed"] == worst.seed


def test_sense_latch_has_no_spread():
    found = [mc.Sample(1, {"correct": 1}), mc.Sample(2, {"correct": 0})]
    result = mc.summary(SENSE, tt(), found)
    assert result["figures"] == {}
    assert (result["correct"], result["failing"][0]["seed"]) == (1, 2)


# ----------------------------------------------------------------------
# Log of one session
# ----------------------------------------------------------------------

def log(*parts):
    return "\n".join(f"eladia_sample = {seed}\n{text}" for seed, text in parts) + "\n"


def figures(swing="0.95", margin="0.99", correct="1"):
    return (f"{BUFFER}_swing = {swing}\n{BUFFER}_margin = {margin}\n{BUFFER}_correct = {correct}")


def test_each_seed_reads_its_own_figures():
    found = mc.samples(BUFFER, log((4, figures("0.93")), (5, figures("0.96", correct="0"))), [4, 5])
    assert [(sample.seed, sample.figures["swing"], sample.correct) for sample in found] == \
        [(4, 0.93, True), (5, 0.96, False)]


@pytest.mark.parametrize("text, reason", [
    (log((1, figures()), (2, figures(swing="0.9.5")), (3, figures())), "not a number"),
    (log((1, figures()), (2, figures(swing="failed")), (3, figures())), "ngspice reported"),
    (log((1, figures()), (2, figures().replace(f"{BUFFER}_margin = 0.99\n", "")), (3, figures())),
     "no value for el_ecrl_buf_1_margin"),
    (log((1, figures()), (2, "Error: no such vector el_ecrl_buf_1_d\n" + figures()), (3, figures())),
     "ngspice reported"),
    (log((1, figures()), (2, figures(correct="0.5")), (3, figures())), "neither 0 nor 1"),
    (log((1, figures()), (2, figures()), (2, figures()), (3, figures())), "twice"),
    (log((1, figures()), (3, figures())), "no output for this seed"),
])
def test_a_garbled_or_missing_sample_fails_with_its_seed(text, reason):
    found = mc.samples(BUFFER, text, [1, 2, 3], "ngspice ended with exit 1")
    assert [sample.correct for sample in found] == [True, False, True]
    assert reason in found[1].reason
    result = mc.summary(BUFFER, tt(), found)
    assert [row["seed"] for row in result["failing"]] == [2]
    assert result["correct"] == 2 and not result["meets_rate"]


def test_a_session_cut_short_fails_the_rest():
    found = mc.samples(BUFFER, log((1, figures()), (2, f"{BUFFER}_swing = 0.95")), [1, 2, 3],
                       "ngspice did not finish")
    assert [sample.correct for sample in found] == [True, False, False]
    assert "ngspice did not finish" in found[1].reason and "ngspice did not finish" in found[2].reason


def test_seeds_split_into_consecutive_blocks():
    assert mc.blocks(list(range(1, 8)), 3) == [[1, 2, 3], [4, 5], [6, 7]]
    assert mc.blocks([5], 1) == [[5]]


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("argv, message", [
    (["mc", "el_ecrl_nand9_1", "--runs", "2", "--corner", "tt"], "unknown cell 'el_ecrl_nand9_1'"),
    (["mc", "el_ecrl_nor2_1", "--runs", "2", "--corner", "tt"], "el_ecrl_nor2_1 has no layout"),
    (["mc", BUFFER, "--runs", "2", "--corner", "ff_n40C_1v95"], "unknown corner"),
    (["mc", BUFFER, "--runs", "2", "--corner", "tt,ss"], "unknown corner"),
    (["mc", BUFFER, "--runs", "0", "--corner", "tt"], "--runs takes 1 or more"),
    (["mc", BUFFER, "--runs", "2", "--corner", "tt", "--first-seed", "0"], "--first-seed takes 1 or more"),
    (["mc", BUFFER, "--runs", "2", "--corner", "ss", "--global"], "--global draws around tt"),
])
def test_bad_input_stops(argv, message, capsys):
    stops(argv, message, capsys)


def test_a_missing_netlist_stops(tmp_path, capsys):
    stops(["mc", BUFFER, "--runs", "1", "--corner", "tt", "--build", str(tmp_path)], "no extracted netlist", capsys)


# ----------------------------------------------------------------------
# Same population as signoff
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def signoff_samples():
    """{cell: {seed: figures}} of the two gates in signoff's first samples at tt."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    done = subprocess.run(["signoff", "sim", str(CONFIG), "eval", "--corner", "tt_025C_1v80",
                           "--samples", str(SAMPLES)], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert "eval tt_025C_1v80 mismatch" in done.stdout, done.stdout + done.stderr
    found = {BUFFER: {}, NAND: {}}
    for seed in range(1, SAMPLES + 1):
        text = (SIGNOFF / f"tt_025C_1v80_sample_{seed}" / "run.log").read_text()
        for name in found:
            found[name][seed] = {kind: float(re.search(rf"^{name}_{kind} = (\S+)$", text, re.M).group(1))
                                 for kind in ("swing", "margin")}
    return found


def agree(name, found, signoff):
    for sample in found:
        assert not sample.reason, sample.reason
        for kind in ("swing", "margin"):
            assert sample.figures[kind] == pytest.approx(signoff[name][sample.seed][kind], abs=AGREE), \
                f"{name} seed {sample.seed} {kind}"


def test_each_seed_gives_the_figures_of_the_same_signoff_sample(signoff_samples, tmp_path):
    # One worker runs both seeds in one session, so seed 2 is drawn again by
    # mc_source after seed 1 was simulated.
    (tmp_path / "extracted").symlink_to(EXTRACTED)
    assert abs(signoff_samples[BUFFER][1]["swing"] - signoff_samples[BUFFER][2]["swing"]) > 10 * AGREE
    _, found = mc.run(BUFFER, "tt", SAMPLES, first_seed=1, build=tmp_path, workers=1)
    assert [sample.seed for sample in found] == [1, 2]
    agree(BUFFER, found, signoff_samples)


def test_a_cell_later_in_the_deck_draws_as_signoff_does(signoff_samples, tmp_path):
    # A deck of the nand2 bench alone gave seed 10 at ss a swing of 0.9140
    # where signoff read 0.8989, since its devices took the draws of the
    # buffer bench that signoff's deck holds ahead of it.
    (tmp_path / "extracted").symlink_to(EXTRACTED)
    # The seeds must lie farther apart than twice the agreement, so that the
    # run can agree with seed 2 and not with seed 1
    assert abs(signoff_samples[NAND][1]["swing"] - signoff_samples[NAND][2]["swing"]) > 2 * AGREE
    _, found = mc.run(NAND, "tt", 1, first_seed=2, build=tmp_path, workers=1)
    agree(NAND, found, signoff_samples)


def test_a_run_that_ngspice_cannot_load_fails_every_sample(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{BUFFER}.spice").write_text(
        f".subckt {BUFFER} A A_N PC Y Y_N VGND VNB VPB VPWR\nm1 Y A_N VGND VNB nosuchmodel w=1 l=1\n.ends\n")
    _, found = mc.run(BUFFER, "tt", 2, first_seed=5, build=tmp_path, workers=1)
    assert [sample.seed for sample in found] == [5, 6]
    for sample in found:
        assert not sample.correct and sample.reason, sample
    result = mc.summary(BUFFER, tt(), found)
    assert [row["seed"] for row in result["failing"]] == [5, 6] and result["correct"] == 0
