"""Read-margin Monte Carlo: statistic, worst corner, seeds and one sampled run"""

import dataclasses
from pathlib import Path

import pytest

from kosmorad import design
from kosmorad.benches import spice
from kosmorad.sizing import batch, evaluation, montecarlo
from kosmorad.kit import SimulationError

ROOT = Path(__file__).resolve().parents[1]


def test_the_margin_is_the_mean_less_three_sample_sigma():
    # mean 300, sample sigma of 290, 300, 310 is 10, so 300 - 30 = 270
    spread = montecarlo.Spread("sf_hot", 125, (290.0, 300.0, 310.0))
    assert spread.mean == pytest.approx(300)
    assert spread.sigma == pytest.approx(10)
    assert spread.margin == pytest.approx(270)


def test_the_worst_corner_is_the_least_margin_in_either_order():
    wide = montecarlo.Spread("tt", 125, (390.0, 400.0, 410.0))
    narrow = montecarlo.Spread("sf_hot", 125, (300.0, 310.0, 320.0))
    assert montecarlo.worst({("tt", 125): wide, ("sf_hot", 125): narrow}) is narrow
    assert montecarlo.worst({("sf_hot", 125): narrow, ("tt", 125): wide}) is narrow
    with pytest.raises(SimulationError):
        montecarlo.worst({})


def test_the_seeds_start_at_the_locked_first_seed(specification):
    assert montecarlo.seeds(specification) == list(range(1, 41))
    assert montecarlo.seeds(specification, 3) == [1, 2, 3]
    with pytest.raises(SimulationError, match="at least two"):
        montecarlo.seeds(specification, 1)


def test_a_sampled_run_spreads_and_repeats(specification, tmp_path):
    point = design.load(ROOT / "design" / "kr_miller.toml")
    netlist = tmp_path / "kr_miller.spice"
    evaluation.write(point, evaluation.load_wiring(ROOT / "design" / "wiring.toml"), "test", netlist)
    with batch.Pool(tmp_path / "runs", 4) as pool:
        first = montecarlo.run(specification, point, netlist, pool, count=4, step_v=0.02)
        second = montecarlo.run(specification, point, netlist, pool, count=4, step_v=0.02)
    assert list(first) == [(corner, 125) for corner in ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold")]
    for corner in first:
        assert first[corner].values == second[corner].values
        assert first[corner].sigma > 1
        assert first[corner].temp == 125


def at_two_temperatures(specification):
    """The specification with the read row at -40 and 125 C"""
    rows = tuple(dataclasses.replace(row, temps=(-40.0, 125.0)) if row.name == montecarlo.ROW else row
                 for row in specification.rows)
    return dataclasses.replace(specification, rows=rows)


@pytest.mark.parametrize("colder, hotter", [(250.0, 300.0), (300.0, 250.0)])
def test_each_temperature_of_a_corner_keeps_its_own_spread(specification, tmp_path, monkeypatch, colder, hotter):
    # Stand a margin of the temperature plus the seed in for each sampled read
    def bench(name, text, netlist, conditions, folder):
        return {"snm_mv": (colder if conditions.temp < 0 else hotter) + conditions.seed}

    monkeypatch.setattr(spice, "bench", bench)
    point = design.load(ROOT / "design" / "kr_miller.toml")
    with batch.Pool(tmp_path, 2) as pool:
        spreads = montecarlo.run(at_two_temperatures(specification), point, tmp_path / "none.spice", pool, count=3)

    # Seeds 1 to 3 add a mean of 2 and a sample sigma of 1, so each margin is its level less 1
    assert len(spreads) == 10
    assert spreads[("sf_hot", -40)].margin == pytest.approx(colder - 1)
    assert spreads[("sf_hot", 125)].margin == pytest.approx(hotter - 1)
    least = montecarlo.worst(spreads)
    assert least.temp == (-40 if colder < hotter else 125)
    assert least.margin == pytest.approx(min(colder, hotter) - 1)
