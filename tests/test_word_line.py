"""Word-line levels of every bench deck, for both polarities"""

import dataclasses
import re
from pathlib import Path

import pytest

from kosmorad import cells, design, netlist, spec
from kosmorad.benches import cell, spice
from kosmorad.sizing import batch, optimiser

ROOT = Path(__file__).resolve().parents[1]
TT = spice.Conditions("tt", 27, 3.3)

# bench, word-line level at the start and at the end, in shares of vdd
ACTIVE_LOW = {"hold": (1, 1), "read": (0, 0), "write": (1, -0.5), "qcrit": (1, 1), "leakage": (1, 1)}
ACTIVE_HIGH = {"hold": (0, 0), "read": (1, 1), "write": (0, 1), "qcrit": (0, 0), "leakage": (0, 0)}
EXPECTED = {"kr_miller": ACTIVE_HIGH, "kr_base": ACTIVE_HIGH, "kr_ppass": ACTIVE_LOW}


def parameters(text):
    """The fixture's .param values of a deck"""
    return {name: float(value) for name, value in re.findall(r"^\.param (\w+)=([-\d.e]+)n?$", text, re.MULTILINE)}


def load(name):
    sized = cells.named(name)
    return spec.load(ROOT, sized.limits), design.load(ROOT / sized.point)


@pytest.mark.parametrize("name", sorted(EXPECTED))
@pytest.mark.parametrize("bench", cell.NAMES)
def test_each_deck_holds_the_word_line_of_its_cell(name, bench):
    print(f"word line: rendering the {bench} deck of {name}")
    specification, point = load(name)
    values = parameters(cell.deck(bench, specification, point, "test"))
    start, end = EXPECTED[name][bench]
    assert values["wl_level"] == start
    assert values["wl_level"] + values["wl_rise"] == end


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_the_write_ramp_keeps_one_slope_whatever_its_swing(name):
    specification, point = load(name)
    values = parameters(cell.deck("write", specification, point, "test"))
    assert values["wl_edge"] == pytest.approx(abs(values["wl_rise"]) * cell.RAMP_NS)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_the_sizing_deck_sets_each_bench_to_the_levels_of_its_cell(name):
    specification, point = load(name)
    deck = batch.decks(specification, crossings=False)[0]
    text = batch.text(specification, point, "test", deck)
    first = text.split("* place 0")[1]

    # each bench sets its own levels after the plots are dropped
    sections = re.split(r"\ndestroy all\n", first)[1:]
    found = []
    for section in sections:
        level = float(re.search(r"alterparam wl_level = ([-\d.e]+)", section).group(1))
        rise = float(re.search(r"alterparam wl_rise = ([-\d.e]+)", section).group(1))
        found.append((level, level + rise))
    expected = EXPECTED[name]
    assert found[:3] == [expected["hold"], expected["read"], expected["write"]]


def test_the_margin_is_the_distance_from_the_asserted_level_for_both_polarities():
    for name, margin in (("kr_miller", "(supply - trip) * 1000"), ("kr_ppass", "trip * 1000")):
        specification, point = load(name)
        assert f"let margin = {margin}" in cell.deck("write", specification, point, "test")


def test_a_point_whose_word_line_is_not_its_cell_s_is_refused(tmp_path):
    text = (ROOT / "design" / "kr_ppass.toml").read_text().replace("write_end = -0.5", "write_end = 0.0")
    path = tmp_path / "kr_ppass.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="word_line"):
        design.load(path)


def test_a_point_without_its_word_line_is_refused(tmp_path):
    text = (ROOT / "design" / "kr_ppass.toml").read_text().split("[word_line]")[0]
    path = tmp_path / "kr_ppass.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="word_line: missing"):
        design.load(path)


@pytest.fixture(scope="module")
def late_flip(tmp_path_factory):
    """Write margin of kr_ppass at kr_miller's widths, which flips only with WLB under 0 V (design review R28)"""
    specification, point = load("kr_ppass")
    point = dataclasses.replace(point, pass_gate=design.Device(0.42, 0.5), pull_down=design.Device(0.645, 0.5),
                                pull_up=design.Device(0.42, 0.5))
    folder = tmp_path_factory.mktemp("late_flip")
    path = netlist.write(point, "test", folder / "kr_ppass.spice")
    print("word line: running the write bench of kr_ppass at kr_miller's widths, tt")
    values = spice.bench("write", cell.deck("write", specification, point, "test"), path, TT, folder)
    return specification, values


def test_a_flip_below_0_v_prints_a_negative_margin(late_flip):
    _, values = late_flip
    assert values["trip"] < 0
    assert values["margin_mv"] == pytest.approx(values["trip"] * 1000, abs=0.01)


def test_a_negative_write_margin_misses_the_400_mv_row(late_flip):
    specification, values = late_flip
    limits = optimiser.Limits.from_spec(specification, optimiser.default_guard(specification))
    figures = {"tt 27 C 3.3 V": {"write.margin_mv": values["margin_mv"]}}
    missed = optimiser.shortfalls(figures, limits, {}, 1.0)
    assert missed["write tt 27 C 3.3 V"] > 1
    assert specification.row("write_margin").minimum == 400
