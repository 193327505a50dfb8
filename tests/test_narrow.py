"""Pull-down width search tests"""

import pytest

from kosmorad.studies import narrow
from kosmorad.studies.narrow import Estimate

LIMIT = 200.0


def linear(failing_below, error=0.0):
    """A margin that rises 1000 mV per um and meets the limit exactly at one width"""
    return lambda width: Estimate(LIMIT + (width - failing_below) * 1000, error)


def quiet(text):
    pass


def test_the_widest_failing_width_is_found():
    # 0.6 um gives exactly 200 mV, which meets the row, so 0.595 um is the widest that fails
    assert narrow.search(linear(0.6), 0.84, LIMIT, log=quiet) == pytest.approx(0.595)


def test_a_width_just_past_the_limit_fails():
    # 0.6 um gives 199.9 mV
    margins = {0.6: 199.9}
    width = narrow.search(lambda w: Estimate(margins.get(round(w, 3), 100.0 if w < 0.6 else 300.0), 0.0),
                          0.84, LIMIT, log=quiet)
    assert width == pytest.approx(0.6)


def test_the_standard_error_moves_the_width():
    # With 2 mV of standard error a failing width must lie 6 mV under the limit
    assert narrow.search(linear(0.6, error=2.0), 0.84, LIMIT, log=quiet) == pytest.approx(0.590)


def test_no_legal_width_gives_none():
    # R9: the narrowest drawable pull-down still has 241 mV
    assert narrow.search(lambda w: Estimate(241.0 + (w - 0.42) * 100, 0.0), 0.84, LIMIT, log=quiet) is None


def test_a_committed_width_that_fails_already_is_refused():
    with pytest.raises(narrow.SearchError, match="already under"):
        narrow.search(lambda w: Estimate(150.0, 0.0), 0.84, LIMIT, log=quiet)


def test_the_search_counts_its_evaluations():
    calls = []

    def margin(width):
        calls.append(width)
        return linear(0.6)(width)

    narrow.search(margin, 0.84, LIMIT, log=quiet)

    # 84 grid steps take 2 bounds and 7 halvings
    assert len(calls) == 9


def test_a_run_without_a_figure_stops_the_search():
    def margin(width):
        raise narrow.spice.SimulationError("no figure snm_mv")

    with pytest.raises(narrow.spice.SimulationError):
        narrow.search(margin, 0.84, LIMIT, log=quiet)


def test_three_sigma_by_hand():
    # mean 3, sample sigma sqrt(2.5) = 1.5811, so 3 - 4.7434
    estimate = narrow.three_sigma([1.0, 2.0, 3.0, 4.0, 5.0])
    assert estimate.value == pytest.approx(-1.74342, abs=1e-5)
    assert estimate.error == pytest.approx(1.58114 * (1 / 5 + 9 / 8) ** 0.5, abs=1e-5)


def test_three_sigma_needs_two_samples():
    with pytest.raises(narrow.SearchError):
        narrow.three_sigma([250.0])


@pytest.mark.parametrize("margins, expected", [
    ({"sf_hot": 288.1, "tt": 399.4}, "sf_hot"),
    ({"tt": 399.4, "sf_hot": 288.1}, "sf_hot"),
])
def test_the_worst_corner_is_picked_in_either_order(margins, expected):
    assert narrow.worst(margins) == expected


def test_the_patch_narrows_only_the_pull_down():
    text = "[pass_gate]\nw_um = 0.42\n\n[pull_down]\nw_um = 0.84\nl_um = 0.5\n\n[pull_up]\nw_um = 0.42\n"
    patch = narrow.patch(text, 0.61, "sf_hot at 125 C", LIMIT)
    assert patch.startswith("Deliberate test bug")
    assert "-w_um = 0.84\n+w_um = 0.61\n" in patch
    assert patch.count("\n-w_um") == 1


def test_a_design_point_without_a_pull_down_fails():
    with pytest.raises(narrow.SearchError):
        narrow.patch("[pass_gate]\nw_um = 0.42\n", 0.61, "sf_hot at 125 C", LIMIT)
