"""Flip-row study: bisection, worst place, report and a second simulation"""

from pathlib import Path

import pytest

from kosmorad.kit import SimulationError
from kosmorad.reduced import bench, flip, place, terminal, wiring

ROOT = Path(__file__).resolve().parents[1]


def threshold(least):
    """A made-up cell that flips from a given row count up"""
    return lambda rows: rows >= least


# bisection

@pytest.mark.parametrize("least", [2, 3, 23, 24, 1000, 1001, 4095, 4096])
def test_bisection_finds_the_least_flipping_count(least):
    found, trials = flip.least_flipping(threshold(least))
    assert found == least

    # a count bounded by the bisection, never by time
    assert len(trials) <= 14


def test_bisection_reports_a_cell_that_never_flips():
    found, trials = flip.least_flipping(threshold(4097))
    assert found is None
    assert trials == [(4096, False)]


def test_bisection_refuses_an_undecided_trial():
    with pytest.raises(flip.FlipError, match="neither flipped nor held"):
        flip.least_flipping(lambda rows: None)


def test_bisection_passes_a_failed_simulation_on():
    def broken(rows):
        raise SimulationError("ngspice exited with 1")

    with pytest.raises(SimulationError):
        flip.least_flipping(broken)


def test_bisection_refuses_an_empty_range():
    with pytest.raises(flip.FlipError, match="no counts"):
        flip.least_flipping(threshold(3), least=10, most=5)


# worst place and report

def count(name, rows):
    return flip.Count(name, rows, ())


def test_worst_place_in_both_orders():
    low, high = count("sf_hot at 125 C", 23), count("tt at 27 C", 24)
    assert flip.worst([low, high]) is low
    assert flip.worst([high, low]) is low


def test_a_place_that_never_flips_is_never_the_worst():
    never, flips = count("fs_cold at -40 C", None), count("ss_hot at 125 C", 4096)
    assert flip.worst([never, flips]) is flips
    assert flip.worst([flips, never]) is flips


def test_worst_of_nothing_fails():
    with pytest.raises(flip.FlipError):
        flip.worst([])


def test_report_writes_above_the_most_rows_as_words():
    text = flip.report([count("tt at -40 C", None), count("sf_hot at 125 C", 23)], "a test run")
    assert "| tt | -40 | above 4,096 |" in text
    assert "| sf_hot | 125 | 23 |" in text
    assert "The worst place is sf_hot at 125 °C, where 23 rows flip the cell" in text
    assert "at most 11 rows" in text
    assert "Run: a test run." in text


def test_report_when_nothing_flips():
    text = flip.report([count("tt at -40 C", None)], "a test run")
    assert "No place flipped the cell up to 4,096 rows." in text
    assert "4096 |" not in text


# second simulation: a lone extracted cell with the model's column lumped on its bit lines

def test_lumped_cell_flips_at_the_count_and_holds_below(specification, extracted, tmp_path):
    where = next(found for found in place.corners(specification, (125,)) if found.name.startswith("sf_hot"))
    print(f"flip-row count at {where.name} by the model, then a lone cell with the model's column lumped")
    study = flip.Study(ROOT, where, tmp_path)
    found = study.count()
    assert found.rows is not None
    print(f"model: {found.rows} rows flip the cell")
    assert study.lumped(found.rows)
    assert not study.lumped(found.rows / flip.LUMPED_FACTOR)


def test_lumped_capacitance_by_hand():
    line = wiring.LineWiring(2.0, 240.0, 0.6, 0.4)
    outer = wiring.LineWiring(2.0, 240.0, 0.9, 0.0)
    made_up = wiring.ArrayWiring({"outer_bl": outer, "inner_blb": line}, {"BL": 0.7, "BLB": 0.8})
    found = flip.lumped_ff(made_up, terminal.Terminal(0.0, 0.3, 0.6), 11)

    # ten more cells of wiring and pass gate, and the array's wiring less the lone cell's own
    assert found["BLB"] == pytest.approx(10 * 1.3 + 0.2)
    assert found["BL"] == pytest.approx(10 * 1.2 + 0.2)


def test_study_has_a_place_for_every_corner_and_temperature(specification):
    names = [found.name for found in place.corners(specification, flip.TEMPS)]
    assert len(names) == 10
    assert "sf_hot at -40 C" in names and "fs_cold at 125 C" in names
    assert bench.SIZE == flip.COLUMNS
