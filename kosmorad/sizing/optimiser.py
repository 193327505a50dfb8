"""Sizing engine: differential evolution over the widths and searched lengths of a bit cell"""

from __future__ import annotations

import dataclasses
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.optimize import differential_evolution

from .. import cells, design, devices
from ..devices import GRID_UM, LENGTH_UM, MIN_WIDTH_UM
from ..kit import SimulationError
from ..layout import geometry
from . import batch, capacitor, evaluation

DEVICES = ("pass_gate", "pull_down", "pull_up")
LENGTHS = ("pass_gate_length", "pull_up_length")
VARIABLES = DEVICES + LENGTHS
BOUNDS_UM = {"pass_gate": (MIN_WIDTH_UM, 1.0), "pull_down": (MIN_WIDTH_UM, 1.6), "pull_up": (MIN_WIDTH_UM, 1.0)}

POPULATION = 30
BUDGET = 900
STALL_GENERATIONS = 3
SEED = 1
FINALISTS = 3

# Initial population drawn within this share of each first-cut width
SPREAD = 0.3

# Tie-break between equal areas toward smaller gates, far under one grid step of area
TIE_UM2_PER_UM = 1e-4

# Grid steps of the pattern search that follows the evolution, largest first
REFINE_STEPS = (8, 4, 2, 1)

# Objective of a candidate that misses a constraint, or whose run failed, above any drawable area
MISSED_UM2 = 1000.0
FAILED_UM2 = 1e6

# Coarser butterflies during the search: 20 mV moves the margins by under 0.5 mV
SEARCH_STEP_V = 0.02

# Lone-cell write time kept under the 8x8 row's limit, for the word line's delay across the array
WORD_LINE_MARGIN_NS = 0.3

# Place of the capacitor search, the worst for critical charge (architecture, Sizing engine)
QCRIT_CORNER = "sf_hot"

# Constraint of a search held to the table's area row, and the largest cell of a lifted search (design review R25)
AREA = "area"
LIFTED_AREA_UM2 = 80.0


class SizingError(RuntimeError):
    """A sizing run that ends without a design point"""


@dataclass(frozen=True)
class Candidate:
    """Widths and the lengths that a search may change, um; the pull-down keeps 0.5 um"""

    pass_gate: float
    pull_down: float
    pull_up: float
    pass_gate_length: float = LENGTH_UM
    pull_up_length: float = LENGTH_UM

    @classmethod
    def from_steps(cls, steps, space: "Space | None" = None) -> "Candidate":
        space = WIDTHS if space is None else space
        values = {name: round(round(float(step)) * GRID_UM, 6) for name, step in zip(space.variables, steps)}
        return cls(**values)

    def steps(self, space: "Space | None" = None) -> list[int]:
        space = WIDTHS if space is None else space
        return [round(getattr(self, name) / GRID_UM) for name in space.variables]

    @property
    def lengths(self) -> tuple[float, float, float]:
        return (self.pass_gate_length, LENGTH_UM, self.pull_up_length)

    def label(self) -> str:
        def device(width, length):
            return f"{width:.3f}" if length == LENGTH_UM else f"{width:.3f}/{length:.3f}"
        return (f"pass gate {device(self.pass_gate, self.pass_gate_length)}, pull-down {self.pull_down:.3f}, "
                f"pull-up {device(self.pull_up, self.pull_up_length)} um")


@dataclass(frozen=True)
class Space:
    """Variables that one search changes, with their bounds in um; the others keep 0.5 um lengths"""

    name: str
    variables: tuple[str, ...]
    bounds_um: tuple[tuple[float, float], ...]

    def steps(self) -> list[tuple[int, int]]:
        return [(round(low / GRID_UM), round(high / GRID_UM)) for low, high in self.bounds_um]


WIDTHS = Space("widths", DEVICES, tuple(BOUNDS_UM[name] for name in DEVICES))

# Every variable, unbounded, to order candidates by all their steps
ALL = Space("all", VARIABLES, ())


def design_point(cell: str, candidate: Candidate, capm: tuple[float, float] | None) -> design.DesignPoint:
    """The design point of a candidate with its capm, if any"""
    return design.DesignPoint(
        cell=cell,
        pass_gate=design.Device(candidate.pass_gate, candidate.pass_gate_length),
        pull_down=design.Device(candidate.pull_down, LENGTH_UM),
        pull_up=design.Device(candidate.pull_up, candidate.pull_up_length),
        capacitor=None if capm is None else design.Capacitor(*capm),
        word_line=cells.named(cell).word_line,
    )


def candidate_of(point: design.DesignPoint) -> Candidate:
    return Candidate(point.pass_gate.w_um, point.pull_down.w_um, point.pull_up.w_um,
                     point.pass_gate.l_um, point.pull_up.l_um)


@dataclass
class Evaluation:
    """One candidate with its capacitor, area, figures and the constraints it misses"""

    candidate: Candidate
    capm: tuple[float, float] | None = None
    area_um2: float | None = None
    figures: dict[str, dict[str, float]] = field(default_factory=dict)
    shortfalls: dict[str, float] = field(default_factory=dict)
    error: str | None = None

    @property
    def feasible(self) -> bool:
        return self.error is None and self.area_um2 is not None and not self.shortfalls

    @property
    def objective(self) -> float:
        if self.error is not None or self.area_um2 is None:
            return FAILED_UM2
        if not self.feasible:
            return MISSED_UM2 + sum(self.shortfalls.values())
        widths = self.candidate.pass_gate + self.candidate.pull_down + self.candidate.pull_up
        return self.area_um2 + TIE_UM2_PER_UM * widths


@dataclass(frozen=True)
class Limits:
    """Guarded limits that a candidate must meet at every place, None where the table binds nothing"""

    hold_mv: float | None
    read_mv: float | None
    write_mv: float | None
    qcrit_fc: float | None
    flip_ns: float | None

    @classmethod
    def from_spec(cls, specification, guard: dict[str, float]) -> "Limits":
        """Guard the binding rows of the table; a stretch row is measured, never guarded"""
        binding = {row.name: row for row in specification.rows if not row.stretch}

        def guarded(name):
            if name not in binding:
                return None
            if name not in guard:
                raise SizingError(f"no guard band for row {name}")
            return binding[name].minimum * (1 + guard[name] / 100)

        charges = [value for value in (guarded("qcrit_q"), guarded("qcrit_qb")) if value is not None]
        write_time = binding.get("write_time")
        return cls(
            hold_mv=guarded("hold_snm"),
            read_mv=guarded("read_snm"),
            write_mv=guarded("write_margin"),
            qcrit_fc=max(charges, default=None),
            flip_ns=None if write_time is None else write_time.maximum - WORD_LINE_MARGIN_NS,
        )

    def benches(self) -> tuple[str, ...]:
        """Benches of the sizing decks: those of the guarded rows, and the leakage that is always printed"""
        wanted = {"hold": self.hold_mv, "read": self.read_mv, "write": self.write_mv, "qcrit": self.qcrit_fc,
                  "leakage": 0.0, "flip": self.flip_ns}
        return tuple(name for name in batch.BENCHES if wanted[name] is not None)


def default_guard(specification) -> dict[str, float]:
    """The agreement limit as the guard band of every binding row, until an agreement run gives its own"""
    return {name: specification.acceptance.agreement_pct for name in binding_rows(specification)}


def binding_rows(specification) -> list[str]:
    """Agreement rows that the engine guards, which leaves out every stretch row"""
    return [name for name in specification.acceptance.agreement_rows if not specification.row(name).stretch]


def read_drop_scale(candidate: Candidate, reference: Candidate) -> float:
    """Pelgrom scaling of the read margin's drop under mismatch with the pull-down and pass-gate areas"""
    def spread(c):
        return 1 / (c.pull_down * LENGTH_UM) + 1 / (c.pass_gate * c.pass_gate_length)
    return math.sqrt(spread(candidate) / spread(reference))


def read_drops(decks: list[batch.Deck], drop: dict[tuple[str, float], float]) -> dict[str, float]:
    """The read drop of every place of the decks, keyed by place label

    A place takes the drop of its corner and temperature, a crossing that of
    its corner. A temperature that the Monte Carlo did not run takes the
    largest drop of its corner.
    """
    found = {}
    for deck in decks:
        for place in deck.places:
            if (place.corner, place.temp) in drop:
                found[place.label] = drop[(place.corner, place.temp)]
                continue
            same_corner = [value for (corner, _), value in drop.items() if corner == place.corner]
            if not same_corner:
                raise SizingError(f"no read drop at {place.corner}")
            found[place.label] = max(same_corner)
    return found


def headrooms(figures: dict[str, dict[str, float]], limits: Limits, drops: dict[str, float],
              scale: float) -> dict[str, float]:
    """Headroom of every constraint at every place, as a fraction of its guarded limit, negative when missed

    The read margin is the nominal one less the place's drop to the mean less
    3 sigma, scaled. A critical-charge check gives no headroom, only 1 when
    the cell held and -1 when it flipped.
    """
    found = {}
    for label, values in figures.items():
        if "hold.snm_mv" in values and limits.hold_mv is not None:
            found[f"hold {label}"] = values["hold.snm_mv"] / limits.hold_mv - 1
        if "read.snm_mv" in values and limits.read_mv is not None:
            if label not in drops:
                raise SizingError(f"no read drop at {label}")
            found[f"read {label}"] = (values["read.snm_mv"] - drops[label] * scale) / limits.read_mv - 1
        if "write.margin_mv" in values and limits.write_mv is not None:
            found[f"write {label}"] = values["write.margin_mv"] / limits.write_mv - 1
        for node in ("q", "qb"):
            key = f"qcrit.{node}_held"
            if key in values and limits.qcrit_fc is not None:
                found[f"qcrit {node} {label}"] = 1.0 if values[key] > 0.5 else -1.0
        if "flip.flip_ns" in values and limits.flip_ns is not None:
            found[f"flip {label}"] = 1 - values["flip.flip_ns"] / limits.flip_ns
    return found


def shortfalls(figures: dict[str, dict[str, float]], limits: Limits, drops: dict[str, float],
               scale: float) -> dict[str, float]:
    """Each missed constraint and by how much"""
    return {key: -value for key, value in headrooms(figures, limits, drops, scale).items() if value < 0}


def least_passing(options: list, passes) -> int | None:
    """Index of the first option that passes, for a test that passes from some index on

    The last option is tried first, so a list that never passes costs one run.
    """
    if not options:
        return None
    high = len(options) - 1
    if not passes(options[high]):
        return None
    low = -1
    while high - low > 1:
        middle = (low + high) // 2
        if passes(options[middle]):
            high = middle
        else:
            low = middle
    return high


def widest_passing(options: list, index: int, passes) -> int:
    """Index of the widest option as long as options[index] that passes, for a test that fails from some width on

    The widest is tried first, so an outline whose widest option passes costs
    one run. When none wider passes, index itself is returned.
    """
    end = index + 1
    while end < len(options) and options[end][1] == options[index][1]:
        end += 1
    first_failing = least_passing(options[index + 1:end], lambda option: not passes(option))
    return end - 1 if first_failing is None else index + first_failing


class Engine:
    """Evaluates candidates on the evaluation netlist over every corner and crossing

    A cell with a capacitor and a guarded critical charge takes the least capm
    that holds the strike; any other cell is evaluated as drawn.
    """

    def __init__(self, specification, point, wiring, pool: batch.Pool, folder: Path, limits: Limits,
                 drop: dict[tuple[str, float], float], reference: Candidate, crossings: bool = True, log=print):
        self.cell = cells.named(point.cell)
        self.area_bound_um2: float | None = None
        self.specification = specification
        self.point = point
        self.wiring = wiring
        self.pool = pool
        self.folder = Path(folder)
        self.limits = limits
        self.reference = reference
        self.decks = batch.decks(specification, crossings, limits.benches())
        self.drops = read_drops(self.decks, drop) if limits.read_mv is not None else {}
        self.log = log
        self.cache: dict[Candidate, Evaluation] = {}
        self._lock = threading.Lock()
        self._pending: dict[Candidate, threading.Event] = {}
        self._netlists = 0
        self.capacitor_search = self.cell.capacitor and limits.qcrit_fc is not None
        if not self.capacitor_search:
            return

        # Strike deck of the capacitor search
        qcrit_decks = batch.decks(specification, crossings, ("qcrit",))
        corner = next(deck for deck in qcrit_decks if deck.name == QCRIT_CORNER)
        hot = max(place.temp for place in corner.places)
        low = min(place.vdd for place in corner.places)
        place = next(p for p in corner.places if p.temp == hot and p.vdd == low)
        self.strike_deck = batch.Deck(corner.name, corner.conditions, (place,))

        # Lone-cell write deck of the capacitor widening
        self.flip_deck = None
        if limits.flip_ns is None:
            return
        flip_decks = batch.decks(specification, False, ("flip",))
        corner = next(deck for deck in flip_decks if deck.name == batch.FLIP_CORNER)
        place = next(p for p in corner.places if "flip" in p.benches)
        self.flip_deck = batch.Deck(corner.name, corner.conditions, (place,))

    @property
    def evaluations(self) -> int:
        return len(self.cache)

    def point_for(self, candidate: Candidate, capm: tuple[float, float] | None) -> design.DesignPoint:
        return design_point(self.point.cell, candidate, capm)

    def _netlist(self, point) -> Path:
        with self._lock:
            self._netlists += 1
            path = self.folder / "netlists" / f"candidate-{self._netlists}.spice"
        evaluation.write(point, self.wiring, "kosmorad size", path)
        return path

    def _run(self, point, deck: batch.Deck, check_fc: float | None, step_v: float):
        netlist = self._netlist(point)
        text = batch.text(self.specification, point, "kosmorad size", deck, check_fc=check_fc, step_v=step_v)
        return self.pool.submit(batch.run_deck, text, netlist, deck, check_fc is not None)

    def holds_strike(self, candidate: Candidate, capm: tuple[float, float]) -> bool:
        """True when the cell keeps its state after the guarded critical charge at both nodes"""
        figures = self._run(self.point_for(candidate, capm), self.strike_deck, self.limits.qcrit_fc,
                            SEARCH_STEP_V).result()
        values = next(iter(figures.values()))
        return values["qcrit.q_held"] > 0.5 and values["qcrit.qb_held"] > 0.5

    def writes_in_time(self, candidate: Candidate, capm: tuple[float, float]) -> bool:
        """True when the lone cell flips within the write-time bound at the write corner"""
        figures = self._run(self.point_for(candidate, capm), self.flip_deck, None, SEARCH_STEP_V).result()
        values = next(iter(figures.values()))
        return values["flip.flip_ns"] <= self.limits.flip_ns

    def evaluate(self, candidate: Candidate) -> Evaluation:
        """Evaluate one candidate, once; a repeated candidate is answered from the cache"""
        with self._lock:
            if candidate in self.cache:
                return self.cache[candidate]
            waiting = self._pending.get(candidate)
            if waiting is None:
                self._pending[candidate] = threading.Event()
        if waiting is not None:
            waiting.wait()
            if candidate not in self.cache:
                raise SizingError(f"the evaluation of {candidate.label()} stopped with an error")
            return self.cache[candidate]

        # Release any thread that waits on this candidate, even after an error
        try:
            result = self._evaluate(candidate)
            with self._lock:
                self.cache[candidate] = result
        finally:
            with self._lock:
                self._pending.pop(candidate).set()
        return result

    def _evaluate(self, candidate: Candidate) -> Evaluation:
        result = Evaluation(candidate)
        rough = model_rough(self.cell, candidate)
        if rough:
            result.error = rough
            return result
        try:
            if self.capacitor_search:
                options = capacitor.sequence(candidate.pass_gate, candidate.pull_down, candidate.pull_up)
            else:
                result.area_um2 = self._area(candidate, None)
                if self.area_bound_um2 is not None and result.area_um2 > LIFTED_AREA_UM2:
                    raise geometry.GeometryError(f"{result.area_um2:.2f} um2 is over the lifted "
                                                 f"{LIFTED_AREA_UM2:g} um2 bound")
        except geometry.GeometryError as error:
            result.error = f"not drawable: {error}"
            return result
        try:
            if self.capacitor_search:
                # Take the least capm that holds the strike, widen it in the same outline
                index = least_passing(options, lambda capm: self.holds_strike(candidate, capm))
                if index is None:
                    result.capm = None
                    result.area_um2 = self._area(candidate, options[-1])
                    result.shortfalls["capacitor"] = 1.0
                    return result
                if self.flip_deck is not None:
                    index = widest_passing(options, index, lambda capm: self.writes_in_time(candidate, capm))
                result.capm = options[index]
                result.area_um2 = self._area(candidate, result.capm)

            # Run every deck
            point = self.point_for(candidate, result.capm)
            futures = [self._run(point, deck, self.limits.qcrit_fc, SEARCH_STEP_V) for deck in self.decks]
            for future in futures:
                result.figures.update(future.result())
        except SimulationError as error:
            result.error = str(error).splitlines()[0]
            self.log(f"size: {candidate.label()}: evaluation failed, {result.error}")
            return result
        scale = read_drop_scale(candidate, self.reference)
        result.shortfalls.update(shortfalls(result.figures, self.limits, self.drops, scale))
        return result

    def _area(self, candidate: Candidate, capm: tuple[float, float] | None) -> float:
        widths = (candidate.pass_gate, candidate.pull_down, candidate.pull_up)
        return self.cell.shape(widths, capm, candidate.lengths).area_um2

    def evaluate_many(self, candidates: list[Candidate]) -> list[Evaluation]:
        """Evaluate a population at once, so that every worker stays busy, each against the area bound"""
        with ThreadPoolExecutor(max_workers=max(1, len(candidates))) as threads:
            return [bounded(result, self.area_bound_um2) for result in threads.map(self.evaluate, candidates)]


def model_rough(cell: cells.Cell, candidate: Candidate) -> str | None:
    """Why the kit's models cannot rank a candidate, None where they hold all its pfets smoothly"""
    pfets = [("pull-up", candidate.pull_up, candidate.pull_up_length)]
    if cell.pass_device == "pfet":
        pfets.insert(0, ("pass gate", candidate.pass_gate, candidate.pass_gate_length))
    for name, width, length in pfets:
        window = devices.model_window(devices.PFET, width, length)
        if window is not None:
            (w_low, w_high), (l_low, l_high) = window
            return (f"not modelled: the {name} {width:g}/{length:g} um lies where the pfet model's drive jumps, "
                    f"{w_low:g} to {w_high:g} um wide and {l_low:g} to {l_high:g} um long")
    return None


def bounded(result: Evaluation, area_bound_um2: float | None) -> Evaluation:
    """The evaluation with its area held to a bound as one more constraint, None for no bound"""
    if area_bound_um2 is None or result.area_um2 is None or result.area_um2 <= area_bound_um2:
        return result
    return dataclasses.replace(result, shortfalls={**result.shortfalls, AREA: result.area_um2 / area_bound_um2 - 1})


@dataclass
class Progress:
    """What the run has done so far, generation by generation"""

    generation: int = 0
    best: float = math.inf
    unchanged: int = 0
    history: list[float] = field(default_factory=list)

    def step(self, best: float) -> bool:
        """Record a generation's best area; True when it has not moved for long enough to stop

        A generation counts toward the stop only once some candidate is
        feasible, because until then the best area is infinite and never moves.
        """
        self.generation += 1
        if best < self.best - 1e-9:
            self.best = best
            self.unchanged = 0
        elif math.isfinite(self.best):
            self.unchanged += 1
        self.history.append(best)
        return self.unchanged >= STALL_GENERATIONS


def first_population(start: Candidate, size: int, seed: int, space: Space = WIDTHS) -> numpy.ndarray:
    """The start and members drawn around it, on the grid and inside the bounds"""
    generator = numpy.random.default_rng(seed)
    bounds = numpy.array(space.steps(), dtype=float)
    middle = numpy.array(start.steps(space), dtype=float)
    members = middle * (1 + generator.uniform(-SPREAD, SPREAD, size=(size, len(space.variables))))
    members[0] = middle
    return numpy.clip(numpy.round(members), bounds[:, 0], bounds[:, 1])


class Search:
    """Differential evolution on the 5 nm grid, then a pattern search from its best

    evaluate_many takes a list of candidates and returns their evaluations.
    The population is evaluated whole (deferred updating). The evolution stops
    when the best area has not moved for STALL_GENERATIONS generations or the
    budget is spent; the pattern search then tries single-width steps of
    REFINE_STEPS grid steps from the best until none helps or the budget is spent.
    """

    def __init__(self, evaluate_many, budget: int = BUDGET, log=print, space: Space = WIDTHS):
        self.evaluate_many = evaluate_many
        self.budget = budget
        self.log = log
        self.space = space
        self.asked = 0
        self.best: Evaluation | None = None
        self.progress = Progress()

    def _evaluate(self, candidates: list[Candidate]) -> list[Evaluation]:
        self.asked += len(candidates)
        results = self.evaluate_many(candidates)
        for result in results:
            if self.best is None or result.objective < self.best.objective:
                self.best = result
        return results

    def _best_area(self) -> float:
        return self.best.area_um2 if self.best is not None and self.best.feasible else math.inf

    def evolve(self, start: Candidate, seed: int = SEED, population: int = POPULATION):
        dimensions = len(self.space.variables)
        size = max(1, population // dimensions)
        members = size * dimensions
        generations = self.budget // members - 1
        if generations < 1:
            raise SizingError(f"a budget of {self.budget} evaluations is less than two generations of {members}")

        def objective(steps):
            candidates = [self._candidate(column) for column in numpy.atleast_2d(steps).T]
            return numpy.array([result.objective for result in self._evaluate(candidates)])

        def after_generation(intermediate_result):
            stop = self.progress.step(self._best_area())
            if self.best.feasible:
                found = f"best area {self._best_area():.4f} um2 at {self.best.candidate.label()}"
            else:
                found = f"nothing feasible yet, nearest {self.best.candidate.label()}"
            self.log(f"size: generation {self.progress.generation}, evaluations {self.asked}, {found}")
            if stop:
                self.log(f"size: the best area has not moved for {STALL_GENERATIONS} generations, stopping the evolution")
            return stop

        differential_evolution(
            objective, self.space.steps(), init=first_population(start, members, seed, self.space), rng=seed,
            maxiter=generations, tol=0, atol=0, polish=False, updating="deferred", vectorized=True,
            integrality=[True] * dimensions, callback=after_generation,
        )

    def _candidate(self, steps) -> Candidate:
        return Candidate.from_steps(steps, self.space)

    def refine(self):
        if self.best is None or not self.best.feasible:
            self.log("size: no candidate meets every constraint, nothing to refine")
            return
        bounds = self.space.steps()
        for size in REFINE_STEPS:
            while self.asked < self.budget:
                here = self.best.candidate.steps(self.space)
                around = []
                for axis in range(len(self.space.variables)):
                    for sign in (-1, 1):
                        steps = list(here)
                        steps[axis] += sign * size
                        if bounds[axis][0] <= steps[axis] <= bounds[axis][1]:
                            around.append(self._candidate(steps))
                before = self.best
                self._evaluate(around[: self.budget - self.asked])
                self.log(f"size: pattern step of {size * GRID_UM * 1000:g} nm, evaluations {self.asked}, "
                         f"best area {self._best_area():.4f} um2 at {self.best.candidate.label()}")
                if self.best is before:
                    break


def search(evaluate_many, start: Candidate, seed: int = SEED, budget: int = BUDGET,
           population: int = POPULATION, log=print, space: Space = WIDTHS, required: bool = True) -> Search:
    """Evolve from the start, refine the best, and return the search with its best and counts

    A required search that spends its budget without a feasible candidate
    ends with a SizingError that names the nearest one.
    """
    run = Search(evaluate_many, budget, log, space)
    run.evolve(start, seed, population)
    run.refine()
    if required and (run.best is None or not run.best.feasible):
        raise SizingError(f"no feasible candidate in {run.asked} evaluations; {nearest(run.best)}")
    return run


def nearest(result: Evaluation | None, shown: int = 3) -> str:
    """The nearest candidate and what it misses, worst first"""
    if result is None:
        return "no candidate was evaluated"
    if result.error is not None:
        return f"every evaluation failed, the nearest, {result.candidate.label()}, with: {result.error}"
    misses = []
    for key, value in sorted(result.shortfalls.items(), key=lambda item: (-item[1], item[0]))[:shown]:
        if key == "capacitor":
            misses.append("no drawable capm holds the guarded critical charge")
        elif key == AREA:
            misses.append(f"the area bound by {value:.1%}")
        elif key.startswith("qcrit "):
            misses.append(f"{key} flips")
        else:
            misses.append(f"{key} short by {value:.1%}")
    more = len(result.shortfalls) - len(misses)
    if more > 0:
        misses.append(f"{more} more")
    return f"the nearest, {result.candidate.label()}, misses {', '.join(misses)}"


def least_headroom(result: Evaluation, limits: Limits, drops: dict[str, float], reference: Candidate) -> float:
    """The tightest constraint of a candidate, leaving out the critical-charge checks"""
    scale = read_drop_scale(result.candidate, reference)
    found = headrooms(result.figures, limits, drops, scale)
    numbers = [value for key, value in found.items() if not key.startswith("qcrit ")]
    return min(numbers, default=-math.inf)


def finalists(evaluations: list[Evaluation], headroom, count: int = FINALISTS) -> list[Evaluation]:
    """The smallest feasible candidates, the one with the most headroom first among equal areas"""
    feasible = [result for result in evaluations if result.feasible]
    feasible.sort(key=lambda result: (round(result.area_um2, 6), -headroom(result),
                                      result.candidate.steps(ALL)))
    return feasible[:count]


# Cases of a design point, as the engine writes them
FEASIBLE = "feasible"
AREA_LIFTED = "area lifted"
LEAST_VIOLATING = "least violating"


@dataclass
class Attempt:
    """One recorded search space with its nearest candidate within the table"""

    space: Space
    evaluations: int
    nearest: Evaluation
    smallest_lifted: Evaluation | None


@dataclass
class Reach:
    """The attempts of a cell, the case that the engine found and the candidate that it chose"""

    attempts: list[Attempt]
    case: str
    chosen: Evaluation


def within(candidate: Candidate, space: Space) -> bool:
    """True when a candidate keeps 0.5 um on every length that the space does not search"""
    return all(getattr(candidate, name) == LENGTH_UM for name in LENGTHS if name not in space.variables)


def _best(results, area_bound_um2: float | None) -> Evaluation | None:
    """The least objective of some evaluations against an area bound"""
    held = [bounded(result, area_bound_um2) for result in results]
    return min(held, key=lambda result: (result.objective, result.candidate.steps(ALL)),
               default=None)


def reach(engine: Engine, start: Candidate, spaces: list[Space], area_um2: float, budget: int,
          lifted_budget: int, seed: int = SEED, log=print) -> Reach:
    """Search each space within the table's area, then with the area lifted where none was feasible

    Each attempt starts from the nearest candidate of the one before. A point
    that meets the table in any attempt is chosen as the smallest such. Else
    the smallest that meets every other row up to LIFTED_AREA_UM2 is chosen,
    or else the least-violating candidate that was drawn.
    """
    attempts = []
    here = start
    for space in spaces:
        log(f"size: attempt {len(attempts) + 1}, {space.name}, within {area_um2:g} um2")
        engine.area_bound_um2 = area_um2
        found = search(engine.evaluate_many, here, seed=seed, budget=budget, log=log, space=space, required=False)
        lifted = _best([result for candidate, result in engine.cache.items() if within(candidate, space)],
                       LIFTED_AREA_UM2)
        attempts.append(Attempt(space, found.asked, found.best, lifted if lifted and lifted.feasible else None))
        log(f"size: attempt {len(attempts)} ends, {nearest(found.best)}" if not found.best.feasible else
            f"size: attempt {len(attempts)} meets the table at {found.best.area_um2:.4f} um2")
        here = found.best.candidate

    # choose within the table where any attempt met it
    feasible = [attempt.nearest for attempt in attempts if attempt.nearest.feasible]
    if feasible:
        chosen = min(feasible, key=lambda result: result.area_um2)
        return Reach(attempts, FEASIBLE, chosen)

    # lift the area bound from the least-violating candidate so far
    engine.area_bound_um2 = LIFTED_AREA_UM2
    begin = _best(engine.cache.values(), LIFTED_AREA_UM2)
    log(f"size: nothing meets the table within {area_um2:g} um2, searching up to {LIFTED_AREA_UM2:g} um2 "
        f"from {begin.candidate.label()}")
    search(engine.evaluate_many, begin.candidate, seed=seed, budget=lifted_budget, log=log, space=spaces[-1],
           required=False)
    best = _best(list(engine.cache.values()), LIFTED_AREA_UM2)
    case = AREA_LIFTED if best.feasible else LEAST_VIOLATING
    return Reach(attempts, case, best)
