"""Sizing engine: constraints, capacitor search, stop rule and evolution on a model objective"""

import math
import re
from pathlib import Path

import pytest

from kosmorad import spec
from kosmorad.sizing import batch, optimiser
from kosmorad.sizing.optimiser import Candidate, Evaluation, Limits

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Limits(hold_mv=690, read_mv=230, write_mv=460, qcrit_fc=28.75, flip_ns=1.2)
DROP = {"sf_hot 125 C 3.0 V": 30.0, "tt 125 C 3.3 V": 15.0}
START = Candidate(0.42, 0.84, 0.42)


def test_guarded_limits_by_hand():
    # 600, 200, 400 and 25 raised by 15 %; 1.5 ns less the 0.3 ns word-line margin
    specification = spec.load(ROOT)
    limits = Limits.from_spec(specification, optimiser.default_guard(specification))
    assert limits.hold_mv == pytest.approx(690)
    assert limits.read_mv == pytest.approx(230)
    assert limits.write_mv == pytest.approx(460)
    assert limits.qcrit_fc == pytest.approx(28.75)
    assert limits.flip_ns == pytest.approx(1.2)


def test_the_drop_scales_with_the_root_of_the_inverse_widths():
    # (1/0.84 + 1/0.42) / (1/0.42 + 1/0.42) = 3.5714 / 4.7619 = 0.75, root 0.8660
    assert optimiser.read_drop_scale(START, Candidate(0.42, 0.42, 0.42)) == pytest.approx(0.8660, abs=1e-4)
    assert optimiser.read_drop_scale(START, START) == 1


@pytest.mark.parametrize("figure, value, missed", [
    ("hold.snm_mv", 689.9, True), ("hold.snm_mv", 690.1, False),
    ("write.margin_mv", 459.9, True), ("write.margin_mv", 460.1, False),
    ("flip.flip_ns", 1.201, True), ("flip.flip_ns", 1.199, False),
    ("qcrit.q_held", 0, True), ("qcrit.q_held", 1, False),
])
def test_a_figure_just_past_its_guarded_limit_is_missed(figure, value, missed):
    found = optimiser.shortfalls({"tt 125 C 3.3 V": {figure: value}}, LIMITS, DROP, 1.0)
    assert bool(found) == missed


def test_the_read_margin_takes_off_the_scaled_drop():
    # 260 less the 30 mV drop is exactly the 230 mV guarded limit; half the drop leaves 15 mV
    place = {"sf_hot 125 C 3.0 V": {"read.snm_mv": 259.9}}
    assert optimiser.shortfalls(place, LIMITS, DROP, 1.0) == {"read sf_hot 125 C 3.0 V": pytest.approx(0.1 / 230)}
    assert optimiser.shortfalls(place, LIMITS, DROP, 0.5) == {}
    assert optimiser.headrooms(place, LIMITS, DROP, 0.5)["read sf_hot 125 C 3.0 V"] == pytest.approx(14.9 / 230)


def place_drops(specification, drop):
    return optimiser.read_drops(batch.decks(specification), drop)


OTHER_CORNERS = {(corner, 125): 40.0 for corner in ("ss_hot", "ff_cold", "fs_cold")}


@pytest.mark.parametrize("drop", [
    {("sf_hot", -40): 12.0, ("sf_hot", 125): 30.0, ("tt", 27): 60.0, ("tt", 125): 50.0, **OTHER_CORNERS},
    {**OTHER_CORNERS, ("tt", 125): 50.0, ("tt", 27): 60.0, ("sf_hot", 125): 30.0, ("sf_hot", -40): 12.0},
])
def test_each_place_takes_the_drop_of_its_corner_and_temperature(specification, drop):
    drops = place_drops(specification, drop)
    assert drops["sf_hot -40 C 3 V"] == 12.0
    assert drops["sf_hot 125 C 3.6 V"] == 30.0
    assert drops["sf_hot rc high 125 C 3.3 V"] == 30.0
    assert drops["tt 125 C 3.3 V"] == 50.0

    # A temperature that the Monte Carlo did not run takes its corner's largest drop, in either order
    assert drops["tt -40 C 3.3 V"] == 60.0
    assert len(drops) == sum(len(deck.places) for deck in batch.decks(specification))


def test_a_corner_without_a_read_drop_fails(specification):
    drop = {(corner, 125): 30.0 for corner in ("tt", "ss_hot", "ff_cold", "sf_hot")}
    with pytest.raises(optimiser.SizingError, match="no read drop at fs_cold"):
        place_drops(specification, drop)
    with pytest.raises(optimiser.SizingError, match="no read drop at tt 27 C 3.3 V"):
        optimiser.headrooms({"tt 27 C 3.3 V": {"read.snm_mv": 300.0}}, LIMITS, DROP, 1.0)


def test_a_read_at_minus_40_takes_the_cold_drop(specification):
    # 230 mV guarded: 250 less a 12 mV cold drop leaves 238 mV, less the 30 mV hot drop 220 mV
    figures = {"sf_hot -40 C 3.3 V": {"read.snm_mv": 250.0}, "sf_hot 125 C 3.3 V": {"read.snm_mv": 250.0}}
    drop = {(corner.name, 125): 0.0 for corner in specification.corners} | {("sf_hot", -40): 12.0,
                                                                           ("sf_hot", 125): 30.0}
    found = optimiser.headrooms(figures, LIMITS, place_drops(specification, drop), 1.0)
    assert found["read sf_hot -40 C 3.3 V"] == pytest.approx(8 / 230)
    assert found["read sf_hot 125 C 3.3 V"] == pytest.approx(-10 / 230)


def test_a_failed_run_is_never_a_pass_or_a_zero():
    failed = Evaluation(START, capm=(1.0, 1.0), area_um2=13.0, error="ngspice exited with -11")
    missed = Evaluation(START, capm=(1.0, 1.0), area_um2=13.0, shortfalls={"hold tt": 0.1})
    met = Evaluation(START, capm=(1.0, 1.0), area_um2=13.0)
    assert not failed.feasible and not missed.feasible and met.feasible
    assert failed.objective > missed.objective > optimiser.MISSED_UM2 > met.objective
    assert met.objective == pytest.approx(13.0, abs=1e-3)


def test_equal_areas_go_to_the_smaller_gates_in_either_order():
    # 1e-4 um2 a um of gate: 0.42 + 0.84 + 0.42 = 1.68 um against 1.73 um
    small = Evaluation(START, capm=(1.0, 1.0), area_um2=13.0)
    wide = Evaluation(Candidate(0.47, 0.84, 0.42), capm=(1.0, 1.0), area_um2=13.0)
    assert small.objective == pytest.approx(13.000168)
    assert wide.objective == pytest.approx(13.000173)
    assert min([small, wide], key=lambda result: result.objective) is small
    assert min([wide, small], key=lambda result: result.objective) is small


def test_a_candidate_without_a_capm_is_feasible_unless_its_capacitor_search_missed():
    assert Evaluation(START, capm=None, area_um2=13.0).feasible
    assert not Evaluation(START, capm=None, area_um2=13.0, shortfalls={"capacitor": 1.0}).feasible
    assert not Evaluation(START, capm=None, area_um2=None).feasible


def base_specification():
    return spec.load(ROOT, "signoff/base.limits.toml")


def test_the_base_table_guards_neither_critical_charge_nor_a_write_time():
    # 600, 200 and 400 raised by 15 %; critical charge is a stretch row and there is no write_time row
    specification = base_specification()
    limits = Limits.from_spec(specification, optimiser.default_guard(specification))
    assert (limits.hold_mv, limits.read_mv, limits.write_mv) == pytest.approx((690, 230, 460))
    assert limits.qcrit_fc is None and limits.flip_ns is None
    assert limits.benches() == ("hold", "read", "write", "leakage")
    assert LIMITS.benches() == batch.BENCHES


def test_a_stretch_row_never_enters_the_constraints():
    specification = base_specification()
    limits = Limits.from_spec(specification, optimiser.default_guard(specification))
    figures = {"tt 125 C 3.3 V": {"hold.snm_mv": 700.0, "qcrit.q_held": 0.0, "qcrit.qb_held": 0.0,
                                   "flip.flip_ns": 9.0}}
    found = optimiser.headrooms(figures, limits, {}, 1.0)
    assert list(found) == ["hold tt 125 C 3.3 V"]
    assert optimiser.shortfalls(figures, limits, {}, 1.0) == {}


def test_a_row_without_a_guard_band_is_refused():
    specification = base_specification()
    guard = optimiser.default_guard(specification)
    del guard["read_snm"]
    with pytest.raises(optimiser.SizingError, match="no guard band for row read_snm"):
        Limits.from_spec(specification, guard)


@pytest.mark.parametrize("first", [0, 1, 7, 299, 399])
def test_the_capacitor_search_finds_the_least_passing_option(first):
    options = list(range(400))
    tried = []

    def passes(option):
        tried.append(option)
        return option >= first

    assert optimiser.least_passing(options, passes) == first
    assert len(tried) <= math.ceil(math.log2(len(options))) + 2
    assert first in tried and (first == 0 or first - 1 in tried)


def test_the_capacitor_search_gives_none_when_nothing_passes():
    tried = []
    assert optimiser.least_passing(list(range(50)), lambda option: tried.append(option) or False) is None
    assert tried == [49]
    assert optimiser.least_passing([], lambda option: True) is None


# capm options as the capacitor sequence gives them: widths at the least length, then longer ones
WIDENING = [(1.0 + 0.1 * step, 1.0) for step in range(14)] + [(2.3, 1.0 + 0.1 * step) for step in range(1, 6)]


@pytest.mark.parametrize("least", [0, 5, 12])
def test_the_widening_takes_the_widest_of_the_same_length_in_one_run(least):
    tried = []
    found = optimiser.widest_passing(WIDENING, least, lambda option: tried.append(option) or True)
    assert WIDENING[found] == (2.3, 1.0)
    assert tried == [(2.3, 1.0)]


@pytest.mark.parametrize("slowest", [0, 3, 12])
def test_the_widening_stops_at_the_write_time(slowest):
    # options up to index slowest write in time, the wider ones too slowly
    tried = []

    def passes(option):
        tried.append(option)
        return WIDENING.index(option) <= slowest

    assert optimiser.widest_passing(WIDENING, 0, passes) == slowest
    assert len(tried) <= math.ceil(math.log2(14)) + 1
    assert (2.3, 1.0) in tried and all(option[1] == 1.0 for option in tried)


def test_the_widening_keeps_a_capm_that_is_already_widest_or_longer():
    def refuse(option):
        raise AssertionError(f"no run is needed, but {option} was tried")

    assert optimiser.widest_passing(WIDENING, 13, refuse) == 13
    assert optimiser.widest_passing(WIDENING, 15, refuse) == 15


def test_the_run_stops_after_three_generations_without_progress():
    progress = optimiser.Progress()
    assert [progress.step(best) for best in (20, 18, 18, 18)] == [False, False, False, False]
    assert progress.step(18) is True
    progress = optimiser.Progress()
    assert [progress.step(best) for best in (20, 20, 20, 19, 19, 19, 19)] == [False] * 6 + [True]


def test_no_generation_counts_toward_the_stop_while_nothing_is_feasible():
    progress = optimiser.Progress()
    assert [progress.step(math.inf) for _ in range(10)] == [False] * 10
    assert [progress.step(best) for best in (18, 18, 18)] == [False, False, False]
    assert progress.step(18) is True


def model_cell(ratio):
    """A model cell: area from the pull-down and pull-up, read needs the pull-down at ratio times the pass gate"""
    def evaluate(candidates):
        results = []
        for candidate in candidates:
            area = 3.83 * (2.505 + candidate.pull_down + candidate.pull_up)
            reached = candidate.pull_down / candidate.pass_gate
            short = {} if reached >= ratio else {"read sf_hot 125 C 3.0 V": (ratio - reached) / ratio}
            results.append(Evaluation(candidate, capm=(1.0, 1.0), area_um2=area, shortfalls=short))
        return results
    return evaluate


_model = model_cell(1.5)


# pass gate 0.42, pull-down 0.63, pull-up 0.42: 3.83 x 3.555
MODEL_BEST = 3.83 * (2.505 + 0.63 + 0.42)


@pytest.mark.parametrize("seed", [1, 2])
def test_the_search_finds_the_model_optimum_within_its_budget(seed):
    lines = []
    found = optimiser.search(_model, START, seed=seed, budget=600, log=lines.append)
    print(f"seed {seed}: {found.asked} evaluations, {found.progress.generation} generations, "
          f"{found.best.area_um2:.4f} um2 at {found.best.candidate.label()}")
    assert found.asked <= 600
    assert found.best.area_um2 == pytest.approx(MODEL_BEST, abs=1e-9)
    assert found.best.candidate == Candidate(0.42, 0.63, 0.42)
    assert lines[0].startswith("size: generation 1, evaluations 60, best area ")
    assert any(line.startswith("size: pattern step of 5 nm") for line in lines)


def test_the_evolution_alone_stops_on_the_stall_rule():
    search = optimiser.Search(_model, budget=900, log=lambda line: None)
    search.evolve(START, seed=1)
    history = search.progress.history
    assert len(history) < 29
    assert history[-1] == history[-1 - optimiser.STALL_GENERATIONS]
    assert search.asked == 30 * (len(history) + 1)


@pytest.mark.parametrize("seed", [1, 2])
def test_a_narrow_feasible_corner_is_found(seed):
    # A ratio of 3.8 is met only at a 0.42 um pass gate and the widest pull-down, 1.6 um (3.81);
    # the old stop rule gave up after 120 evaluations, 0.002 short of it
    found = optimiser.search(model_cell(3.8), START, seed=seed, budget=900, log=lambda line: None)
    print(f"seed {seed}: {found.asked} evaluations, {found.progress.generation} generations")
    assert found.best.feasible
    assert found.best.candidate == Candidate(0.42, 1.6, 0.42)


def test_a_search_with_nothing_feasible_runs_on_and_names_the_nearest():
    # A ratio of 5 is out of reach: the nearest is 1.6 / 0.42 = 3.81, short by 23.8 %. The
    # evolution runs until its population has converged there, never stopped by the stall rule
    lines = []
    with pytest.raises(optimiser.SizingError) as caught:
        optimiser.search(model_cell(5.0), START, seed=1, budget=900, log=lines.append)
    message = str(caught.value)
    print(message)
    assert re.fullmatch(r"no feasible candidate in \d+ evaluations; the nearest, pass gate 0.420, pull-down 1.600, "
                        r"pull-up \d.\d{3} um, misses read sf_hot 125 C 3.0 V short by 23.8%", message)
    assert int(message.split()[4]) > 4 * 30
    assert not any("has not moved" in line for line in lines)
    assert "nothing to refine" in lines[-1]


@pytest.mark.parametrize("shortfalls, says", [
    ({"capacitor": 1.0}, "misses no drawable capm holds the guarded critical charge"),
    ({"qcrit q sf_hot 125 C 3.0 V": 1.0}, "misses qcrit q sf_hot 125 C 3.0 V flips"),
    ({"read tt": 0.01, "hold tt": 0.02}, "misses hold tt short by 2.0%, read tt short by 1.0%"),
    ({"hold tt": 0.02, "read tt": 0.01}, "misses hold tt short by 2.0%, read tt short by 1.0%"),
    ({f"hold p{index}": 0.01 * index for index in range(1, 6)}, "hold p3 short by 3.0%, 2 more"),
])
def test_the_nearest_candidate_is_named_with_its_worst_misses(shortfalls, says):
    text = optimiser.nearest(Evaluation(START, capm=(1.0, 1.0), area_um2=13.0, shortfalls=shortfalls))
    assert text.startswith(f"the nearest, {START.label()}")
    assert says in text


def test_a_nearest_candidate_whose_run_failed_says_so():
    text = optimiser.nearest(Evaluation(START, error="ngspice exited with -11"))
    assert text == f"every evaluation failed, the nearest, {START.label()}, with: ngspice exited with -11"
    assert optimiser.nearest(None) == "no candidate was evaluated"


def test_the_budget_ends_the_pattern_search():
    search = optimiser.Search(_model, budget=65, log=lambda line: None)
    search.evolve(START, seed=1)
    search.refine()
    assert search.asked == 65


def test_the_same_seed_gives_the_same_run():
    first = optimiser.search(_model, START, seed=5, budget=300, log=lambda line: None)
    second = optimiser.search(_model, START, seed=5, budget=300, log=lambda line: None)
    assert first.progress.history == second.progress.history
    assert first.best.candidate == second.best.candidate


def test_the_first_population_holds_the_start_inside_the_bounds():
    members = optimiser.first_population(START, 30, seed=1)
    assert members.shape == (30, 3)
    assert list(members[0]) == START.steps()
    for column, (low, high) in zip(members.T, optimiser.WIDTHS.steps()):
        assert column.min() >= low and column.max() <= high


def test_a_budget_under_two_generations_is_refused():
    with pytest.raises(optimiser.SizingError, match="less than two generations"):
        optimiser.search(_model, START, budget=59)


def test_the_finalists_are_the_smallest_then_the_widest_margin():
    small_tight = Evaluation(Candidate(0.42, 0.66, 0.42), capm=(1.0, 1.0), area_um2=13.7)
    small_loose = Evaluation(Candidate(0.42, 0.62, 0.46), capm=(1.0, 1.0), area_um2=13.7)
    large = Evaluation(Candidate(0.42, 0.84, 0.42), capm=(1.0, 1.0), area_um2=14.4)
    missed = Evaluation(Candidate(0.42, 0.42, 0.42), capm=(1.0, 1.0), area_um2=12.8, shortfalls={"read": 0.2})
    headroom = {small_tight.candidate: 0.01, small_loose.candidate: 0.05, large.candidate: 0.3}.get
    for order in ([small_tight, small_loose, large, missed], [large, missed, small_loose, small_tight]):
        chosen = optimiser.finalists(order, lambda result: headroom(result.candidate), count=2)
        assert chosen == [small_loose, small_tight]


def test_the_capacitor_search_from_the_largest_comes_back_within_the_write_time(tmp_path):
    # The search tries the largest capm of the list first, narrows to the least that holds the strike, then widens it in its outline
    from kosmorad import design
    from kosmorad.sizing import batch, capacitor, evaluation, size

    specification = spec.load(ROOT)
    point = design.load(ROOT / "design" / "kr_miller.toml")
    wiring = evaluation.load_wiring(ROOT / "design" / "wiring.toml")
    limits = Limits.from_spec(specification, size.load_guard(ROOT, specification)[0])
    candidate = Candidate(point.pass_gate.w_um, point.pull_down.w_um, point.pull_up.w_um)
    drop = {(corner.name, 125): 0.0 for corner in specification.corners}
    with batch.Pool(tmp_path, 4) as pool:
        engine = optimiser.Engine(specification, point, wiring, pool, tmp_path, limits, drop, candidate, log=print)
        result = engine.evaluate(candidate)
        largest = capacitor.sequence(candidate.pass_gate, candidate.pull_down, candidate.pull_up)[-1]
        figures = engine._run(engine.point_for(candidate, largest), engine.flip_deck, None,
                              optimiser.SEARCH_STEP_V).result()
    largest_flip = next(iter(figures.values()))["flip.flip_ns"]
    chosen_flip = result.figures["ss_hot 125 C 3.3 V"]["flip.flip_ns"]
    print(f"capm {result.capm} chosen, write time {chosen_flip:.3f} ns; largest capm {largest}, {largest_flip:.3f} ns")
    assert result.capm == (point.capacitor.w_um, point.capacitor.l_um)
    assert chosen_flip <= limits.flip_ns < largest_flip or chosen_flip < largest_flip <= limits.flip_ns
    assert chosen_flip < largest_flip


def test_an_evaluation_that_breaks_releases_its_twin(tmp_path):
    # Two threads ask for the same candidate; the first one's run raises, and the second must not wait forever
    import threading
    import time
    from kosmorad import design
    from kosmorad.sizing import batch, evaluation

    specification = spec.load(ROOT)
    point = design.load(ROOT / "design" / "kr_miller.toml")
    wiring = evaluation.load_wiring(ROOT / "design" / "wiring.toml")
    with batch.Pool(tmp_path, 1) as pool:
        drop = {(corner.name, 125): 0.0 for corner in specification.corners}
        engine = optimiser.Engine(specification, point, wiring, pool, tmp_path, LIMITS, drop, START)

        def broken(candidate):
            time.sleep(0.2)
            raise ValueError("broken run")

        engine._evaluate = broken
        errors = []

        def ask():
            try:
                engine.evaluate(START)
            except (ValueError, optimiser.SizingError) as error:
                errors.append(type(error).__name__)

        threads = [threading.Thread(target=ask) for _ in range(2)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join(timeout=10)
    assert sorted(errors) == ["SizingError", "ValueError"]
    assert START not in engine.cache


class ModelPool:
    """Answers each sizing deck from a model of the widths in its netlist, at once"""

    def __init__(self):
        self.benches = set()

    def submit(self, function, deck_text, netlist, deck, check):
        from concurrent.futures import Future

        widths = {}
        for line in Path(netlist).read_text().splitlines():
            words = line.split()
            if words and words[0] in ("XPG_L", "XPD_L", "XPU_L"):
                widths[words[0]] = float(next(word for word in words if word.startswith("w="))[2:])
        ratio = widths["XPD_L"] / widths["XPG_L"]
        figures = {}
        for place in deck.places:
            self.benches.update(place.benches)
            values = {"hold.snm_mv": 900.0, "write.margin_mv": 1400.0 - 1000 * widths["XPU_L"] / widths["XPG_L"],
                      "read.snm_mv": 300.0 * (ratio - 0.5), "leakage.cell_pa": 1.0}
            figures[place.label] = {key: value for key, value in values.items() if key.split(".")[0] in place.benches}
        done = Future()
        done.set_result(figures)
        return done


def test_a_model_cell_without_a_capacitor_is_sized_as_drawn(tmp_path):
    # write 1400 - 1000 pu/pg mV against 460 mV needs pg >= 0.42 / 0.94 = 0.447, so 0.45 um;
    # read 300 (pd/pg - 0.5) mV against 230 mV then needs pd >= 1.267 x 0.45 = 0.570 um
    from kosmorad import design
    from kosmorad.layout import geometry
    from kosmorad.sizing import evaluation

    specification = base_specification()
    limits = Limits.from_spec(specification, optimiser.default_guard(specification))
    wiring = evaluation.Wiring(1.0, 1.0, 0.1, 1.0, 1.0, 1.0)
    start = optimiser.design_point("kr_base", START, None)
    drop = {(corner.name, 125.0): 0.0 for corner in specification.corners}
    pool = ModelPool()
    engine = optimiser.Engine(specification, start, wiring, pool, tmp_path, limits, drop, START, log=print)
    found = optimiser.search(engine.evaluate_many, START, log=print)
    best = found.best
    print(f"model kr_base: {best.area_um2:.4f} um2 at {best.candidate.label()}")
    assert best.capm is None and not engine.capacitor_search
    assert best.candidate == Candidate(0.45, 0.57, 0.42)
    assert best.area_um2 == geometry.base_cell(0.45, 0.57, 0.42).area_um2
    assert "qcrit" not in pool.benches and "flip" not in pool.benches
    assert isinstance(engine.point_for(best.candidate, best.capm), design.DesignPoint)


def test_a_pmos_pass_gate_where_the_pfet_model_jumps_is_refused_unrun(tmp_path):
    from kosmorad import cells

    bump = Candidate(3.04, 2.35, 0.43, pull_up_length=1.185)
    reason = optimiser.model_rough(cells.PPASS, bump)
    print(reason)
    assert reason.startswith("not modelled: the pass gate 3.04/0.5 um lies where the pfet model's drive jumps")
    assert optimiser.model_rough(cells.PPASS, Candidate(3.705, 2.35, 0.43, pull_up_length=1.185)) is None
    assert optimiser.model_rough(cells.PPASS, Candidate(3.04, 2.35, 0.43, pass_gate_length=0.53)) is None
    assert optimiser.model_rough(cells.MILLER, bump) is None


def test_a_pull_up_where_the_pfet_model_jumps_is_refused_in_every_cell():
    from kosmorad import cells

    for cell in (cells.MILLER, cells.BASE, cells.PPASS):
        reason = optimiser.model_rough(cell, Candidate(1.5, 1.5, 0.9, pull_up_length=1.2))
        assert reason and "the pull-up 0.9/1.2 um" in reason


def test_the_engine_answers_a_candidate_in_a_model_window_without_a_run(tmp_path):
    from kosmorad.sizing import evaluation

    class NoPool:
        def submit(self, *arguments):
            raise AssertionError("a candidate in a model window reached the simulator")

    specification = spec.load(ROOT, "signoff/ppass.limits.toml")
    limits = Limits.from_spec(specification, optimiser.default_guard(specification))
    start = optimiser.design_point("kr_ppass", START, None)
    drop = {(corner.name, temp): 0.0 for corner in specification.corners for temp in (-40.0, 125.0)}
    engine = optimiser.Engine(specification, start, evaluation.Wiring(1.0, 1.0, 0.1, 1.0, 1.0, 1.0), NoPool(),
                              tmp_path, limits, drop, START, log=print)
    result = engine.evaluate(Candidate(3.04, 2.35, 0.43))
    assert not result.feasible and result.error.startswith("not modelled")
    assert result.objective == optimiser.FAILED_UM2
