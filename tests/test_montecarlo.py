"""Read-margin Monte Carlo: statistic, worst corner, seeds and one sampled run"""

from pathlib import Path

import pytest

from kosmorad import design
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
    assert montecarlo.worst({"tt": wide, "sf_hot": narrow}) is narrow
    assert montecarlo.worst({"sf_hot": narrow, "tt": wide}) is narrow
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
    assert list(first) == ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]
    for corner in first:
        assert first[corner].values == second[corner].values
        assert first[corner].sigma > 1
        assert first[corner].temp == 125
