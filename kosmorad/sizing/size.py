"""Sizing run of a bit cell: first cut, evolution, Monte Carlo of the finalists and the predicted figures"""

from __future__ import annotations

import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import cells, design, render, spec
from ..devices import GRID_UM, MIN_WIDTH_UM
from ..kit import SimulationError
from ..layout.geometry import GeometryError
from . import batch, equations, evaluation, firstcut, montecarlo, optimiser

# Rows whose figures the design point predicts, each from the bench that prints it
PREDICTED = {
    "hold_snm": "hold.snm_mv",
    "write_margin": "write.margin_mv",
    "qcrit_q": "qcrit.q_fc",
    "qcrit_qb": "qcrit.qb_fc",
}


# Recorded attempts of kr_ppass, each searching more of its lengths (design review R13, R24, R25)
ATTEMPTS = {
    cells.PPASS.name: (
        ("all lengths 0.5 um", optimiser.DEVICES),
        ("the pull-up's length searched", optimiser.DEVICES + ("pull_up_length",)),
        ("the pass gate's length searched too", optimiser.DEVICES + ("pull_up_length", "pass_gate_length")),
    ),
}
ATTEMPT_BUDGET = 300
LIFTED_BUDGET = 300

# Largest size of each variable that a search may reach, um, before the area bound trims it
LARGEST_UM = {"pass_gate": 8.0, "pull_down": 8.0, "pull_up": 2.0, "pass_gate_length": 2.0, "pull_up_length": 3.0}

# Start of kr_ppass, the window of design review R13, since the equations hold only nMOS pass gates
PPASS_START = optimiser.Candidate(2.0, 1.535, 0.42, pull_up_length=2.0)


@dataclass
class Record:
    """One attempt as the design point records it"""

    space: str
    variables: tuple[str, ...]
    evaluations: int
    nearest: optimiser.Candidate
    area_um2: float
    shortfalls: dict[str, float]
    smallest_lifted: optimiser.Candidate | None
    smallest_lifted_um2: float | None


@dataclass
class Outcome:
    """A sized design point with its predicted figures, for the design point file"""

    point: design.DesignPoint
    area_um2: float
    predicted: dict[str, dict[str, float]]
    samples: int
    flip_ns: float | None
    start: optimiser.Candidate
    start_capm: tuple[float, float] | None
    guard: dict[str, float]
    guard_source: str
    case: str = optimiser.FEASIBLE
    out_of_reach: tuple[str, ...] = ()
    records: tuple[Record, ...] = ()


def load_guard(root: Path, specification, cell: cells.Cell = cells.MILLER) -> tuple[dict[str, float], str]:
    """Guard band of each binding agreement row, percent, from the cell's last agreement run or the agreement limit"""
    relative = cell.guard
    path = root / relative
    if not path.is_file():
        return optimiser.default_guard(specification), f"the {specification.acceptance.agreement_pct:g} % agreement limit"
    table = spec.Table(path, spec.read_toml(path, optimiser.SizingError), error=optimiser.SizingError)
    guard = {}
    for name in optimiser.binding_rows(specification):
        value = table.number(name)
        if value < 0:
            table.fail(name, f"a guard band of {value:g} % is negative")
        guard[name] = value
    return guard, relative.as_posix()


def start_point(specification, cell: cells.Cell = cells.MILLER) -> tuple[optimiser.Candidate, tuple[float, float] | None]:
    """Widths of the first cut, with its capm for a cell that has one"""
    if cell is cells.PPASS:
        return PPASS_START, None
    if not cell.capacitor:
        return optimiser.Candidate(*equations.widths(specification)), None
    cut = firstcut.compute(specification)
    return optimiser.Candidate(cut.pass_gate, cut.pull_down, cut.pull_up), (cut.capm_w, cut.capm_l)


def predicted_rows(specification) -> dict[str, str]:
    """Rows whose figures the design point predicts, with their figures, as the table holds them"""
    names = {row.name for row in specification.rows}
    return {name: figure for name, figure in PREDICTED.items() if name in names}


def predict(specification, point, wiring, pool: batch.Pool, folder: Path,
            spreads: dict[tuple[str, float], montecarlo.Spread] | None = None,
            log=print) -> tuple[dict, int, float]:
    """Every bit-cell figure of a point at the table's places, with the full critical-charge search

    The read margin is the Monte Carlo's mean less 3 sigma, run here unless
    the spreads of the same point are given.
    """
    netlist = folder / "netlists" / "predicted.spice"
    evaluation.write(point, wiring, "kosmorad size", netlist)
    rows = predicted_rows(specification)
    timed = any(row.name == "write_time" for row in specification.rows)
    benches = tuple(figure.split(".")[0] for figure in rows.values())
    decks = batch.decks(specification, crossings=False,
                        benches_run=tuple(dict.fromkeys(benches)) + (("flip",) if timed else ()))
    futures = []
    for deck in decks:
        text = batch.text(specification, point, "kosmorad size", deck)
        futures.append((deck, pool.submit(batch.run_deck, text, netlist, deck, False)))
    if spreads is None:
        spreads = montecarlo.run(specification, point, netlist, pool, log=lambda text: log(f"size: {text}"))

    predicted: dict[str, dict[str, float]] = {name: {} for name in rows}
    flip_ns = None
    for deck, future in futures:
        figures = future.result()
        for place in deck.places:
            values = figures[place.label]
            for name, figure in rows.items():
                row = specification.row(name)
                if place.corner in row.corners and place.temp in (row.temps or (place.temp,)):
                    predicted[name][f"{place.corner} {place.temp:g}"] = values[figure]
            if "flip.flip_ns" in values:
                flip_ns = values["flip.flip_ns"]
    if timed and flip_ns is None:
        raise SimulationError("the prediction gave no lone-cell write time")
    predicted["read_snm"] = {f"{spread.corner} {spread.temp:g}": spread.margin for spread in spreads.values()}
    samples = len(next(iter(spreads.values())).values)
    return predicted, samples, flip_ns


def read_drop(specification, point, netlist: Path, pool: batch.Pool, log=print) -> dict[tuple[str, float], float]:
    """Drop of the read margin from its nominal figure to the Monte Carlo's mean less 3 sigma

    The drop holds the spread and the fall of the mean, since the margin is
    the smaller of two lobes that mismatch moves apart. It is keyed by corner
    and temperature, as the Monte Carlo is.
    """
    spreads = montecarlo.run(specification, point, netlist, pool, step_v=optimiser.SEARCH_STEP_V,
                             log=lambda text: log(f"size: start point {text}"))
    nominal = specification.acceptance.vdd_nominal_v
    decks = batch.decks(specification, crossings=False, benches_run=("read",))
    futures = []
    for deck in decks:
        text = batch.text(specification, point, "kosmorad size", deck, step_v=optimiser.SEARCH_STEP_V)
        futures.append((deck, pool.submit(batch.run_deck, text, netlist, deck, False)))

    drop = {}
    for deck, future in futures:
        figures = future.result()
        for place in deck.places:
            key = (deck.name, place.temp)
            if key not in spreads or place.vdd != nominal:
                continue
            nominal_mv = figures[place.label]["read.snm_mv"]
            drop[key] = nominal_mv - spreads[key].margin
            log(f"size: start point read margin at {place.label}, nominal {nominal_mv:.1f} mV, "
                f"drop to the mean less 3 sigma {drop[key]:.1f} mV")
    missing = [f"{corner} at {temp:g} C" for corner, temp in sorted(set(spreads) - set(drop))]
    if missing:
        raise SimulationError(f"no nominal read run beside the Monte Carlo at {', '.join(missing)}")
    return drop


def spaces(cell: cells.Cell, area_um2: float = optimiser.LIFTED_AREA_UM2) -> list[optimiser.Space]:
    """Search spaces of a cell's attempts, each bound where the least cell along one variable passes the area"""
    if cell.name not in ATTEMPTS:
        return [optimiser.WIDTHS]
    least = optimiser.Candidate(MIN_WIDTH_UM, MIN_WIDTH_UM, MIN_WIDTH_UM)
    lowest = {name: getattr(least, name) for name in optimiser.VARIABLES}

    def fits(name, value):
        trial = optimiser.Candidate(**{**lowest, name: value})
        try:
            shape = cell.shape((trial.pass_gate, trial.pull_down, trial.pull_up), None, trial.lengths)
        except GeometryError:
            return False
        return shape.area_um2 <= area_um2

    # largest fitting grid value of each variable, by bisection on grid steps
    bounds = {}
    for name in optimiser.VARIABLES:
        low, high = round(lowest[name] / GRID_UM), round(LARGEST_UM[name] / GRID_UM)
        if not fits(name, high * GRID_UM):
            while high - low > 1:
                middle = (low + high) // 2
                low, high = (middle, high) if fits(name, round(middle * GRID_UM, 6)) else (low, middle)
            high = low
        bounds[name] = (lowest[name], round(high * GRID_UM, 6))
    return [optimiser.Space(name, variables, tuple(bounds[variable] for variable in variables))
            for name, variables in ATTEMPTS[cell.name]]


def _setting(root: Path, cell: cells.Cell, workers: int | None, log):
    specification = spec.load(root, cell.limits)
    wiring = evaluation.load_wiring(root / cell.wiring)
    guard, guard_source = load_guard(root, specification, cell)
    workers = workers or os.cpu_count() or 1
    log(f"size: {cell.name}, {workers} workers in {cell.size_folder}, guard bands from {guard_source}")
    return specification, wiring, guard, guard_source, workers


def _limits_text(limits: optimiser.Limits) -> str:
    shown = [("hold", limits.hold_mv, ".1f", "mV"), ("read", limits.read_mv, ".1f", "mV"),
             ("write", limits.write_mv, ".1f", "mV"), ("critical charge", limits.qcrit_fc, ".2f", "fC"),
             ("lone-cell write time", limits.flip_ns, ".2f", "ns")]
    return ", ".join(f"{name} {value:{form}} {unit}" for name, value, form, unit in shown if value is not None)


def _capm_text(capm: tuple[float, float] | None) -> str:
    return "" if capm is None else f", capm {capm[0]:.3f} x {capm[1]:.3f} um"


def run(root: Path, seed: int = optimiser.SEED, budget: int = optimiser.BUDGET, workers: int | None = None,
        cell: cells.Cell = cells.MILLER, log=print) -> Outcome:
    """Size a bit cell from the first cut and return the chosen point with its predicted figures"""
    began = time.monotonic()
    root = Path(root)
    specification, wiring, guard, guard_source, workers = _setting(root, cell, workers, log)
    limits = optimiser.Limits.from_spec(specification, guard)
    folder = root / cell.size_folder
    log(f"size: seed {seed}, budget {budget} evaluations; guarded limits {_limits_text(limits)}")

    with batch.Pool(folder, workers) as pool:
        # Start from the equations
        start, start_capm = start_point(specification, cell)
        log(f"size: first cut {start.label()}{_capm_text(start_capm)}")
        first = optimiser.design_point(cell.name, start, start_capm)
        netlist = folder / "netlists" / "start.spice"
        evaluation.write(first, wiring, "kosmorad size", netlist)
        drop = read_drop(specification, first, netlist, pool, log)
        engine = optimiser.Engine(specification, first, wiring, pool, folder, limits, drop, start, log=log)

        # Evolve the widths, or record each attempt of a cell that has them
        if cell.name in ATTEMPTS:
            found = attempts(specification, engine, cell, start, seed, log)
            bound = specification.row("cell_area").maximum if found.case == optimiser.FEASIBLE else None
        else:
            search = optimiser.search(engine.evaluate_many, start, seed=seed, budget=budget, log=log)
            log(f"size: {engine.evaluations} distinct candidates of {search.asked} asked for, in "
                f"{search.progress.generation} generations and the pattern search")
            found, bound = None, None
        case = optimiser.FEASIBLE if found is None else found.case

        # Check the finalists over the Monte Carlo
        headroom = lambda result: optimiser.least_headroom(result, limits, engine.drops, start)
        chosen = None
        held = [optimiser.bounded(result, bound) for result in engine.cache.values()]
        tried = optimiser.finalists(held, headroom) if case != optimiser.LEAST_VIOLATING else [found.chosen]
        for finalist in tried:
            trial = engine.point_for(finalist.candidate, finalist.capm)
            path = folder / "netlists" / "finalist.spice"
            evaluation.write(trial, wiring, "kosmorad size", path)
            log(f"size: finalist {finalist.candidate.label()}{_capm_text(finalist.capm)}, {finalist.area_um2:.4f} um2")
            trial_spreads = montecarlo.run(specification, trial, path, pool, log=lambda text: log(f"size: finalist {text}"))
            least = montecarlo.worst(trial_spreads)
            if least.margin >= limits.read_mv or case == optimiser.LEAST_VIOLATING:
                chosen, spreads = finalist, trial_spreads
                break
            log(f"size: finalist misses the guarded read margin, {least.margin:.1f} mV at {least.corner}")
        if chosen is None and case == optimiser.AREA_LIFTED:
            chosen, spreads, case = tried[0], None, optimiser.LEAST_VIOLATING
        if chosen is None:
            raise optimiser.SizingError("no finalist meets the guarded read margin over the Monte Carlo")

        sized = engine.point_for(chosen.candidate, chosen.capm)
        predicted, samples, flip_ns = predict(specification, sized, wiring, pool, folder, spreads, log)

    out_of_reach = marks(specification, case, predicted, chosen.area_um2)
    log(f"size: chose {chosen.candidate.label()}{_capm_text(chosen.capm)}, "
        f"{chosen.area_um2:.4f} um2, after {engine.evaluations} evaluations in {time.monotonic() - began:.0f} s")
    if found is not None:
        marked = f", out of reach on {', '.join(out_of_reach)}" if out_of_reach else ""
        log(f"size: wrote the case {case!r}{marked}")
    records = () if found is None else tuple(record(attempt) for attempt in found.attempts)
    return Outcome(sized, chosen.area_um2, predicted, samples, flip_ns, start, start_capm, guard, guard_source,
                   case, tuple(out_of_reach), records)


def attempts(specification, engine: optimiser.Engine, cell: cells.Cell, start: optimiser.Candidate, seed: int,
             log=print) -> optimiser.Reach:
    """The recorded attempts of a cell within its area row, and the lifted search where none met it"""
    area = specification.row("cell_area").maximum
    found = optimiser.reach(engine, start, spaces(cell), area, ATTEMPT_BUDGET, LIFTED_BUDGET, seed, log)
    for number, attempt in enumerate(found.attempts, 1):
        best = attempt.nearest
        outcome = (f"meets the table at {best.candidate.label()}" if best.feasible else optimiser.nearest(best))
        log(f"size: attempt {number}, {attempt.space.name}: {attempt.evaluations} evaluations, {outcome}, "
            f"{best.area_um2:.4f} um2")
    return found


def record(attempt: optimiser.Attempt) -> Record:
    smallest = attempt.smallest_lifted
    return Record(attempt.space.name, attempt.space.variables, attempt.evaluations, attempt.nearest.candidate,
                  attempt.nearest.area_um2, dict(attempt.nearest.shortfalls),
                  None if smallest is None else smallest.candidate, None if smallest is None else smallest.area_um2)


def marks(specification, case: str, predicted: dict[str, dict[str, float]], area_um2: float) -> list[str]:
    """Rows of the table that a point of its case misses at the table's own places, none for a feasible point"""
    if case == optimiser.FEASIBLE:
        return []
    return missed_by_prediction(specification, predicted, area_um2)


def missed_by_prediction(specification, predicted: dict[str, dict[str, float]], area_um2: float) -> list[str]:
    """Rows that the predicted figures miss at any place, with the area row, in the table's order"""
    missed = set()
    for name, values in predicted.items():
        row = specification.row(name)
        if row.stretch:
            continue
        if any(value < row.minimum for value in values.values()):
            missed.add(name)
    if area_um2 > specification.row("cell_area").maximum:
        missed.add("cell_area")
    return [row.name for row in specification.rows if row.name in missed]


def replay(root: Path, workers: int | None = None, cell: cells.Cell = cells.MILLER, log=print) -> Outcome:
    """Predict the figures of the committed design point again, as the sizing run wrote them"""
    root = Path(root)
    specification, wiring, guard, guard_source, workers = _setting(root, cell, workers, log)
    point = design.load(root / cell.point)
    start, start_capm = start_point(specification, cell)
    shape = cell.point_shape(point)
    folder = root / cell.size_folder
    with batch.Pool(folder, workers) as pool:
        predicted, samples, flip_ns = predict(specification, point, wiring, pool, folder, log=log)
    case, _, records = recorded(point, root / cell.point)
    out_of_reach = tuple(marks(specification, case, predicted, shape.area_um2))
    return Outcome(point, shape.area_um2, predicted, samples, flip_ns, start, start_capm, guard, guard_source,
                   case, out_of_reach, records)


def recorded(point: design.DesignPoint, path: Path) -> tuple[str, tuple[str, ...], tuple[Record, ...]]:
    """The case, the marks and the attempts that a committed design point holds"""
    table = spec.Table(path, point.extra, error=design.DesignError)
    reach = table.table("reach")
    case = reach.text("case")
    if case not in CASES:
        reach.fail("case", f"expected one of {', '.join(CASES)}, found {case!r}")
    out_of_reach = reach.value("out_of_reach", (list,), "a list of rows")
    records = []
    for index, data in enumerate(point.extra.get("attempt", [])):
        attempt = spec.Table(path, data, f"attempt[{index}]", design.DesignError)
        nearest = attempt.table("nearest")
        lifted = attempt.table("smallest_lifted", required=False)
        shortfalls = attempt.table("shortfalls")
        records.append(Record(
            attempt.text("space"), attempt.texts("variables"), attempt.whole("evaluations"), _candidate(nearest),
            attempt.number("area_um2"), {key: shortfalls.number(key) for key in shortfalls.data},
            None if lifted is None else _candidate(lifted), attempt.number("smallest_lifted_um2", required=False)))
    return case, tuple(out_of_reach), tuple(records)


CASES = (optimiser.FEASIBLE, optimiser.AREA_LIFTED, optimiser.LEAST_VIOLATING)


def _candidate(table: spec.Table) -> optimiser.Candidate:
    return optimiser.Candidate(*(table.number(name) for name in optimiser.VARIABLES))


def write(outcome: Outcome, specification, path: Path | str) -> Path:
    """Write the sized design point with its predicted figures"""
    rows = []
    for name in specification.acceptance.agreement_rows:
        row = specification.row(name)
        places = sorted(outcome.predicted[name].items(), key=lambda item: _order(specification, item[0]))
        rows.append((name, row.unit, places))
    point = outcome.point
    text = render.template("sized_point.toml.j2").render(
        cell=point.cell,
        point=point, area=outcome.area_um2, start=outcome.start, start_capm=outcome.start_capm,
        guard=outcome.guard, guard_source=outcome.guard_source, flip_ns=outcome.flip_ns,
        samples=outcome.samples, rows=rows, case=outcome.case, out_of_reach=outcome.out_of_reach,
        records=outcome.records, lifted_um2=f"{optimiser.LIFTED_AREA_UM2:g}",
    )
    tomllib.loads(text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def committed_case(path: Path) -> str | None:
    """Case of the design point at a path, None where there is none"""
    if not path.is_file():
        return None
    reach = design.load(path).extra.get("reach")
    return reach.get("case") if isinstance(reach, dict) else None


def keeps_feasible(path: Path, case: str | None = None) -> None:
    """Refuse to put a point marked out of reach over a feasible one"""
    if committed_case(path) == optimiser.FEASIBLE and case not in (None, optimiser.FEASIBLE):
        raise optimiser.SizingError(f"{path} holds a feasible point, and a point of the case {case!r} "
                                    "never replaces it")


def replace(outcome: Outcome, specification, path: Path) -> Path:
    """Write the sized point unless it is marked and the committed one is feasible"""
    keeps_feasible(path, outcome.case)
    return write(outcome, specification, path)


def _order(specification, key: str) -> tuple[int, float]:
    corner, temp = key.rsplit(" ", 1)
    names = [corner.name for corner in specification.corners]
    return names.index(corner), float(temp)
