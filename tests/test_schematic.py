"""Schematic row check tests"""

from pathlib import Path

import pytest

from kosmorad.benches import spice
from kosmorad.studies import schematic
from kosmorad.kit import SimulationError

ROOT = Path(__file__).resolve().parents[1]


def quiet(text):
    pass


def fake_bench(values):
    """A bench that returns one figure for each corner name, in call order"""
    calls = []

    def bench(name, text, netlist, conditions, folder):
        calls.append((name, conditions))
        return values(conditions)

    return bench, calls


def test_a_figure_just_under_the_minimum_misses(monkeypatch):
    # 599.9 mV at sf at 125 C only, 600 mV everywhere else
    bench, calls = fake_bench(lambda c: {"snm_mv": 599.9 if (c.process, c.temp) == ("sf", 125) else 600.0})
    monkeypatch.setattr(spice, "bench", bench)
    misses = schematic.check(ROOT, "hold_snm", workers=1, log=quiet)
    assert misses == ["hold_snm 599.9 mV at sf_hot at 125 C is under the 600 mV limit"]
    assert len(calls) == 10 and {name for name, _ in calls} == {"hold"}


def test_a_figure_at_the_minimum_meets(monkeypatch):
    bench, _ = fake_bench(lambda c: {"snm_mv": 600.0})
    monkeypatch.setattr(spice, "bench", bench)
    assert schematic.check(ROOT, "hold_snm", workers=1, log=quiet) == []


def test_each_miss_is_listed_in_either_order(monkeypatch):
    for low, high in ((24.9, 30.0), (30.0, 24.9)):
        bench, _ = fake_bench(lambda c, low=low, high=high: {"q_fc": low if c.temp < 0 else high})
        monkeypatch.setattr(spice, "bench", bench)
        misses = schematic.check(ROOT, "qcrit_q", workers=1, log=quiet)
        assert len(misses) == 5 and all("24.9 fC" in miss for miss in misses)


def test_a_missing_figure_fails(monkeypatch):
    bench, _ = fake_bench(lambda c: {"start_q": 3.3})
    monkeypatch.setattr(spice, "bench", bench)
    with pytest.raises(SimulationError, match="no figure margin_mv"):
        schematic.check(ROOT, "write_margin", workers=1, log=quiet)


@pytest.mark.parametrize("row, problem", [
    ("read_snm", "Monte Carlo"),
    ("write_time", "no bit-cell bench"),
    ("nosuchrow", "no row"),
])
def test_rows_it_does_not_run_are_refused(row, problem):
    with pytest.raises(schematic.RowError, match=problem):
        schematic.check(ROOT, row, workers=1, log=quiet)


def test_the_committed_schematic_holds_the_hold_row():
    assert schematic.check(ROOT, "hold_snm", workers=2, log=quiet) == []
