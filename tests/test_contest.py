"""Pass-gate and pull-down contest study tests"""

import dataclasses
from pathlib import Path

import pytest

from helpers import assert_refused
from kosmorad import cells, design, spec
from kosmorad.benches import cell, spice
from kosmorad.kit import SimulationError
from kosmorad.studies import contest, narrow

ROOT = Path(__file__).resolve().parents[1]
PLACES = ["tt at -40 C", "fs_cold at 125 C", "ss_hot at -40 C"]
TT = spice.Conditions("tt", -40, 3.3)

# place of the least predicted write margin of kr_ppass
PLACE = "ss_hot at -40 C"
PREDICTED = "ss_hot -40"
AGREEMENT = 0.15


@pytest.fixture(scope="module")
def committed():
    return design.load(ROOT / cells.PPASS.point)


@pytest.fixture(scope="module")
def point(committed):
    # Fix the sizes of the logic tests, whatever the committed point holds
    return dataclasses.replace(committed, pass_gate=design.Device(3.04, 0.5), pull_down=design.Device(2.35, 0.5))


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT, cells.PPASS.limits)


def stub(row):
    """A margin that falls with the pass gate and rises with the pull-down on a read, and the reverse on a write"""
    sign = 1 if row == contest.READ else -1

    def margin(variant, conditions):
        sizes = {"pass_gate": 3.04, "pull_down": 2.35, variant.device: variant.width}
        return 300.0 + sign * 100 * ((sizes["pull_down"] - 2.35) - (sizes["pass_gate"] - 3.04)) - conditions.temp / 10

    return margin


def test_the_neighbours_of_the_committed_point(point):
    found = contest.variants(point)
    for variant in found:
        print(f"variant: {variant.name}, {variant.device} {variant.width:g} um")
    assert [variant.name for variant in found] == [
        "point", "pass gate +10 %", "pass gate -10 %", "pull-down +10 %", "pull-down -10 %"]
    assert [variant.width for variant in found] == [2.35, 3.345, 2.735, 2.585, 2.115]
    assert contest.widths(point, found[0]) == {"pass_gate": 3.04, "pull_down": 2.35}
    assert contest.widths(point, found[3]) == {"pass_gate": 3.04, "pull_down": 2.585}


@pytest.mark.parametrize("width, share, expected", [
    (0.835, 0.1, 0.92),
    (0.835, -0.1, 0.75),
    (1.0, 0.1, 1.1),
    (3.04, -0.1, 2.735),
])
def test_a_neighbour_width_rounds_to_the_grid(width, share, expected):
    # 0.835 um gives 0.9185 and 0.7515 um, which the 5 nm grid takes to 0.92 and 0.75 um
    assert contest.neighbour_width(width, share) == pytest.approx(expected, abs=1e-9)


def test_a_neighbour_under_the_minimum_width_is_refused(point):
    thin = dataclasses.replace(point, pull_down=dataclasses.replace(point.pull_down, w_um=0.45))
    assert_refused(contest.ContestError, lambda: contest.variants(thin), "pull-down", "0.405", "minimum")


@pytest.mark.parametrize("margins", [
    {"tt at -40 C": 406.2, "fs_cold at 125 C": 209.1},
    {"fs_cold at 125 C": 209.1, "tt at -40 C": 406.2},
])
def test_the_worst_place_is_picked_in_either_order(margins):
    assert contest.worst_place(margins) == ("fs_cold at 125 C", 209.1)


def test_the_study_asks_each_variant_at_each_place(point):
    found = contest.variants(point)
    places = {row: [(place, dataclasses.replace(TT, temp=float(place.split()[2]))) for place in PLACES]
              for row in (contest.READ, contest.WRITE)}
    lines = []
    margins = contest.measure(found, places, {row: stub(row) for row in places}, 2, log=lines.append)
    print("\n".join(lines[:3]))
    assert len(lines) == 2 * len(found) * len(PLACES)
    assert list(margins[contest.READ]) == [variant.name for variant in found]
    assert list(margins[contest.WRITE]["pass gate +10 %"]) == PLACES

    # A wider pass gate loses read margin and gains write margin at the same place
    read, write = margins[contest.READ], margins[contest.WRITE]
    assert read["pass gate +10 %"]["tt at -40 C"] < read["point"]["tt at -40 C"] < read["pass gate -10 %"]["tt at -40 C"]
    assert write["pass gate +10 %"]["tt at -40 C"] > write["point"]["tt at -40 C"]
    assert write["pull-down +10 %"]["tt at -40 C"] < write["point"]["tt at -40 C"]


def test_the_table_gives_each_variant_its_worst(point):
    found = contest.variants(point)[:2]
    margins = {"point": {"tt at -40 C": 406.2, "fs_cold at 125 C": 209.1, "ss_hot at -40 C": 517.9},
               "pass gate +10 %": {"tt at -40 C": 381.0, "fs_cold at 125 C": 214.6, "ss_hot at -40 C": 170.4}}
    lines = contest.table(margins, found, PLACES, contest.READ)
    print("\n".join(lines))
    assert lines == [
        "| Place | Point | Pass gate +10 % |",
        "|---|---:|---:|",
        "| tt at -40 C | 406.2 | 381.0 |",
        "| fs_cold at 125 C | 209.1 | 214.6 |",
        "| ss_hot at -40 C | 517.9 | 170.4 |",
        "| Worst | 209.1 | 170.4 |",
        "| Worst at | fs_cold at 125 C | ss_hot at -40 C |",
        "| Worst less the point's | +0.0 | -38.7 |",
    ]


def test_the_document_says_it_is_generated(point):
    found = contest.variants(point)
    places = {row: [(place, TT) for place in PLACES] for row in (contest.READ, contest.WRITE)}
    margins = contest.measure(found, places, {row: stub(row) for row in places}, 1, log=lambda text: None)
    text = contest.report(cells.PPASS, point, found, {row: PLACES for row in places}, margins,
                          {contest.READ: 200, contest.WRITE: 400}, 40)
    print(text.splitlines()[0])
    assert text.splitlines()[0].startswith("<!-- Generated by `kosmorad contest`")
    assert "not this file" in text.splitlines()[0]
    assert "| Pull-down -10 % | 3.04 | 2.115 |" in text
    assert text.count("| Worst at |") == 2
    assert "## Read margin" in text and "## Write margin" in text


@pytest.mark.parametrize("column, fragment", [
    ({"tt at -40 C": 406.2, "fs_cold at 125 C": 209.1}, "no figure of the point at ss_hot at -40 C"),
    ({"tt at -40 C": 406.2, "fs_cold at 125 C": 209.1, "ss_hot at -40 C": float("nan")}, "not a margin"),
    ({"tt at -40 C": 406.2, "fs_cold at 125 C": 209.1, "ss_hot at -40 C": "517.9"}, "not a margin"),
])
def test_a_missing_or_garbled_figure_stops_the_table(point, column, fragment):
    found = contest.variants(point)[:1]
    assert_refused(contest.ContestError, lambda: contest.table({"point": column}, found, PLACES, contest.READ),
                   fragment)


@pytest.mark.parametrize("output, fragment", [
    ("write start: q 3.3 V, qb 0 V\nwrite: the cell did not start with Q at 1, no figure\n", "no figure margin_mv"),
    ("margin_mv = 7.5.3\n", "unparsed figure line"),
    ("margin_mv = nan\n", "figure margin_mv is nan"),
])
def test_a_write_run_without_its_figure_fails(specification, point, monkeypatch, tmp_path, output, fragment):
    # Stand in for ngspice with what it printed
    monkeypatch.setattr(spice, "run", lambda text, folder: output)
    text = cell.deck("write", specification, point, cells.PPASS.point.as_posix())
    netlist = narrow.resized_netlist(point, "pass_gate", 3.345, tmp_path, contest.SOURCE)
    assert_refused(SimulationError, lambda: contest.write_margin(text, netlist, TT, tmp_path / "write"), fragment)


def test_a_read_run_without_its_curves_fails(specification, point, monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda text, folder: "")
    text = cell.deck("read", specification, point, cells.PPASS.point.as_posix())
    assert_refused(SimulationError, lambda: narrow.read_margin(text, point, 2.115, TT, [1, 2], 1, tmp_path,
                                                               "pull_down", contest.SOURCE), "curve file not found")


def test_a_cell_with_nmos_pass_gates_is_refused(tmp_path):
    assert_refused(contest.ContestError, lambda: contest.run(tmp_path, sized=cells.BASE), "nfet pass gates")


def test_a_neighbour_where_the_pfet_model_jumps_is_not_run(point):
    found = contest.variants(point)
    skipped = contest.unmodelled(point, found)
    assert [variant.name for variant in skipped] == ["point", "pass gate +10 %", "pass gate -10 %",
                                                     "pull-down +10 %", "pull-down -10 %"]
    clear = dataclasses.replace(point, pass_gate=design.Device(4.0, 0.5))
    around = contest.variants(clear)
    assert [variant.name for variant in contest.unmodelled(clear, around)] == ["pass gate -10 %"]
    margins = {"point": {"tt at -40 C": 250.0}, "pass gate +10 %": {"tt at -40 C": 240.0}}
    text = contest.report(cells.PPASS, clear, around[:2], {contest.READ: ["tt at -40 C"], contest.WRITE: ["tt at -40 C"]},
                          {contest.READ: margins, contest.WRITE: margins},
                          {contest.READ: 200, contest.WRITE: 400}, 40, [around[2]])
    assert "The pass gate -10 % variant puts the pass gate at 3.6/0.5 um, where the pfet model's drive" in text


def test_one_read_sample_and_one_write_meet_the_prediction(specification, committed, tmp_path):
    point = committed
    # Run the study's own helpers on the committed point at one place, one seed
    conditions = dict(spice.places(specification, specification.row(contest.WRITE)))[PLACE]
    seed = specification.acceptance.montecarlo_first_seed
    read_text = cell.deck("read", specification, point, cells.PPASS.point.as_posix())
    write_text = cell.deck("write", specification, point, cells.PPASS.point.as_posix())
    [sample] = narrow.read_samples(read_text, point, point.pass_gate.w_um, conditions, [seed], 1, tmp_path,
                                   "pass_gate", contest.SOURCE)
    netlist = narrow.resized_netlist(point, "pass_gate", point.pass_gate.w_um, tmp_path, contest.SOURCE)
    write = contest.write_margin(write_text, netlist, conditions, tmp_path / "write")

    predicted = point.extra["predicted"]
    read_predicted = predicted[contest.READ][PREDICTED]
    write_predicted = predicted[contest.WRITE][PREDICTED]
    print(f"{PLACE}: read sample of seed {seed} {sample:.1f} mV against the predicted mean less 3 sigma "
          f"{read_predicted:.1f} mV, write {write:.1f} mV against the predicted {write_predicted:.1f} mV")

    # Hold the write to the prediction, and the lone sample above the mean less 3 sigma and near it
    assert write == pytest.approx(write_predicted, rel=AGREEMENT)
    assert read_predicted <= sample <= read_predicted * (1 + AGREEMENT)
