# ----------------------------------------------------------------------
# test_rules.py   Rules read from sky130A.tech against the forum figures
# ----------------------------------------------------------------------

import re

import pytest

from eladia import rules
from eladia.rules import RuleError

# Figures quoted in "Forum thread: why the SKY130 standard-cell rails
# have these widths", to be recomputed from the kit's rules
FORUM = {
    "mcon_width":                  0.17,
    "mcon_spacing":                0.19,
    "met1_enclosure_mcon":         0.03,
    "met1_pitch_adjacent_mcon":    0.37,
    "met1_pitch_no_adjacent_mcon": 0.33,
    "mcon_pitch":                  0.36,
    "rail_mcon_gap":               0.29,
}

MCON_WIDTH = re.compile(r"^\s*width\s+mcon/m1\s+(\d+)\s.*\(mcon\.1\)\"\s*$", re.MULTILINE)


@pytest.fixture(scope="module")
def figures():
    return rules.read()


@pytest.fixture(scope="module")
def tech_text():
    return rules.tech_path().read_text()


def copy_with(tmp_path, text):
    path = tmp_path / "sky130A.tech"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Installed kit
# ----------------------------------------------------------------------

def test_drc_unit_is_one_nanometre(figures):
    _, unit, grid = rules.read_rules()
    assert unit == pytest.approx(0.001)
    assert grid == 5
    assert figures["grid"] == 0.005


def test_mcon_width_line_reads_as_forum_figure(tech_text):
    match = MCON_WIDTH.search(tech_text)
    assert match, "the mcon.1 width line is not in the installed tech file"
    _, unit, _ = rules.read_rules()
    assert round(int(match.group(1)) * unit, 6) == FORUM["mcon_width"]


def test_figures_match_forum(figures):
    worked = {**figures, **rules.derived(figures)}
    for name, value in FORUM.items():
        assert worked[name] == pytest.approx(value, abs=1e-9), name


def test_met1_pitch_formulas(figures):
    worked = rules.derived(figures)
    pad = figures["mcon_width"] + 2 * figures["met1_enclosure_mcon"]
    assert worked["met1_pad"] == pytest.approx(pad)
    assert worked["met1_pitch_adjacent_mcon"] == pytest.approx(pad + figures["met1_spacing"])
    assert worked["met1_pitch_no_adjacent_exact"] == pytest.approx(
        pad / 2 + figures["met1_spacing"] + figures["met1_width"] / 2)
    assert worked["met1_pitch_no_mcon"] == pytest.approx(figures["met1_width"] + figures["met1_spacing"])


def test_rail_gap_holds_mcon_spacing(figures):
    worked = rules.derived(figures)
    assert worked["rail_mcon_gap"] >= figures["mcon_spacing"]


def test_layout_rules_present(figures):
    expected = {
        "met1_width":                    0.14,
        "met1_spacing":                  0.14,
        "met1_enclosure_mcon_one_side":  0.06,
        "li1_width":                     0.17,
        "li1_spacing":                   0.17,
        "licon_width":                   0.17,
        "licon_spacing":                 0.17,
        "poly_enclosure_licon":          0.05,
        "poly_enclosure_licon_one_side": 0.08,
        "diff_enclosure_licon":          0.04,
        "diff_enclosure_licon_one_side": 0.06,
        "poly_width":                    0.15,
        "poly_spacing":                  0.21,
        "diff_width":                    0.15,
        "diff_spacing":                  0.27,
        "nwell_enclosure_pdiff":         0.18,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def test_every_figure_names_its_rule():
    picked, _, _ = rules.read_rules()
    assert set(picked) == {figure for figure, *_ in rules.FIGURES}
    for figure, kind, name, *_ in rules.FIGURES:
        assert picked[figure].kind == kind
        assert picked[figure].rule == name


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_missing_mcon_width_fails(tmp_path, tech_text):
    text, count = MCON_WIDTH.subn("", tech_text)
    assert count == 1
    with pytest.raises(RuleError, match=r"mcon\.1"):
        rules.read(path=copy_with(tmp_path, text))


def test_garbled_number_fails(tmp_path, tech_text):
    match = MCON_WIDTH.search(tech_text)
    start, end = match.span(1)
    text = tech_text[:start] + "1x0" + tech_text[end:]
    with pytest.raises(RuleError, match="1x0"):
        rules.read(path=copy_with(tmp_path, text))


def test_garbled_scalefactor_fails(tmp_path, tech_text):
    text, count = re.subn(r"(style drc variants[^\n]*\n\s*scalefactor)\s+10", r"\1 ten", tech_text)
    assert count == 1
    with pytest.raises(RuleError, match="scalefactor"):
        rules.read(path=copy_with(tmp_path, text))


def test_missing_drc_section_fails(tmp_path, tech_text):
    text = re.sub(r"(?ms)^drc\n.*?^end\n", "", tech_text)
    with pytest.raises(RuleError, match="drc section"):
        rules.read(path=copy_with(tmp_path, text))


def with_second_mcon_width(tech_text, value, first):
    """The tech text with a second mcon.1 width line, before or after the kit's."""
    line = MCON_WIDTH.search(tech_text)[0]
    second = line.replace(" 170 ", f" {value} ")
    pair = (second, line) if first else (line, second)
    return tech_text.replace(line, "\n".join(pair))


@pytest.mark.parametrize("first", [True, False])
def test_repeated_rule_of_one_value_passes(tmp_path, tech_text, first):
    text = with_second_mcon_width(tech_text, 170, first)
    assert text.count("(mcon.1)") == tech_text.count("(mcon.1)") + 1
    assert rules.read(path=copy_with(tmp_path, text))["mcon_width"] == 0.17


@pytest.mark.parametrize("value", [165, 175])
@pytest.mark.parametrize("first", [True, False])
def test_repeated_rule_of_differing_values_fails(tmp_path, tech_text, value, first):
    text = with_second_mcon_width(tech_text, value, first)
    order = (value, 170) if first else (170, value)
    with pytest.raises(RuleError, match=rf"width rule \(mcon\.1\) for mcon_width has differing values: "
                                        rf"line \d+ = {order[0]}, line \d+ = {order[1]}$"):
        rules.read(path=copy_with(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        rules.read(path=tmp_path / "absent.tech")


def test_unknown_kit_fails():
    with pytest.raises(RuleError, match="nokit"):
        rules.read("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuleError, match="PDK_ROOT"):
        rules.read()


def test_site_too_narrow_for_rail_mcons_fails(figures):
    with pytest.raises(RuleError, match="mcon spacing"):
        rules.derived(figures, site_width=0.34)
