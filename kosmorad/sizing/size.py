"""Sizing run of a bit cell: first cut, evolution, Monte Carlo of the finalists and the predicted figures"""

from __future__ import annotations

import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import cells, design, render, spec
from ..kit import SimulationError
from . import batch, equations, evaluation, firstcut, montecarlo, optimiser

# Rows whose figures the design point predicts, each from the bench that prints it
PREDICTED = {
    "hold_snm": "hold.snm_mv",
    "write_margin": "write.margin_mv",
    "qcrit_q": "qcrit.q_fc",
    "qcrit_qb": "qcrit.qb_fc",
}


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

        # Evolve the widths
        engine = optimiser.Engine(specification, first, wiring, pool, folder, limits, drop, start, log=log)
        found = optimiser.search(engine.evaluate_many, start, seed=seed, budget=budget, log=log)
        log(f"size: {engine.evaluations} distinct candidates of {found.asked} asked for, in "
            f"{found.progress.generation} generations and the pattern search")

        # Check the finalists over the Monte Carlo
        headroom = lambda result: optimiser.least_headroom(result, limits, engine.drops, start)
        chosen = None
        for finalist in optimiser.finalists(list(engine.cache.values()), headroom):
            trial = engine.point_for(finalist.candidate, finalist.capm)
            path = folder / "netlists" / "finalist.spice"
            evaluation.write(trial, wiring, "kosmorad size", path)
            log(f"size: finalist {finalist.candidate.label()}{_capm_text(finalist.capm)}, {finalist.area_um2:.4f} um2")
            trial_spreads = montecarlo.run(specification, trial, path, pool, log=lambda text: log(f"size: finalist {text}"))
            least = montecarlo.worst(trial_spreads)
            if least.margin >= limits.read_mv:
                chosen, spreads = finalist, trial_spreads
                break
            log(f"size: finalist misses the guarded read margin, {least.margin:.1f} mV at {least.corner}")
        if chosen is None:
            raise optimiser.SizingError("no finalist meets the guarded read margin over the Monte Carlo")

        sized = engine.point_for(chosen.candidate, chosen.capm)
        predicted, samples, flip_ns = predict(specification, sized, wiring, pool, folder, spreads, log)

    log(f"size: chose {chosen.candidate.label()}{_capm_text(chosen.capm)}, "
        f"{chosen.area_um2:.4f} um2, after {engine.evaluations} evaluations in {time.monotonic() - began:.0f} s")
    return Outcome(sized, chosen.area_um2, predicted, samples, flip_ns, start, start_capm, guard, guard_source)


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
    return Outcome(point, shape.area_um2, predicted, samples, flip_ns, start, start_capm, guard, guard_source)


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
        samples=outcome.samples, rows=rows,
    )
    tomllib.loads(text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _order(specification, key: str) -> tuple[int, float]:
    corner, temp = key.rsplit(" ", 1)
    names = [corner.name for corner in specification.corners]
    return names.index(corner), float(temp)
