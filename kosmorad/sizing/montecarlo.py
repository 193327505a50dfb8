"""Fixed-seed Monte Carlo of the read margin"""

from __future__ import annotations

import dataclasses
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..benches import cell, spice
from ..kit import SimulationError
from . import batch

ROW = "read_snm"
FIGURE = "snm_mv"


@dataclass(frozen=True)
class Spread:
    """Read margins of one corner over its samples"""

    corner: str
    temp: float
    values: tuple[float, ...]

    @property
    def mean(self) -> float:
        return statistics.mean(self.values)

    @property
    def sigma(self) -> float:
        return statistics.stdev(self.values)

    @property
    def margin(self) -> float:
        """Mean less three sample standard deviations"""
        return self.mean - 3 * self.sigma


def seeds(specification, count: int | None = None) -> list[int]:
    """The locked first seed and the samples that follow it"""
    first = specification.acceptance.montecarlo_first_seed
    count = specification.acceptance.montecarlo_runs if count is None else count
    if count < 2:
        raise SimulationError(f"{count} samples, the spread needs at least two")
    return list(range(first, first + count))


def run(specification, point, netlist: Path | str, pool: batch.Pool, count: int | None = None,
        step_v: float = cell.SWEEP_STEP_V, log=print) -> dict[tuple[str, float], Spread]:
    """Read margin at every corner and temperature of the read row over the fixed seeds, one deck a sample"""
    row = specification.row(ROW)
    text = cell.deck("read", specification, point, "kosmorad mc", step_v=step_v)
    drawn = seeds(specification, count)

    def sample(folder, conditions):
        values = spice.bench("read", text, netlist, conditions, folder)
        return spice.require(values, FIGURE, f"at {conditions.label()}")

    # Queue every sample of every corner, then collect in order
    futures = {}
    for label, conditions in spice.places(specification, row):
        futures[label] = (conditions, [pool.submit(sample, dataclasses.replace(conditions, seed=seed)) for seed in drawn])

    spreads = {}
    for label, (conditions, queued) in futures.items():
        values = tuple(future.result() for future in queued)
        corner = label.split(" at ")[0]
        spread = Spread(corner, conditions.temp, values)
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"a read margin at {label} is not a number")
        spreads[(corner, conditions.temp)] = spread
        log(f"mc: {label}, {len(values)} samples, mean {spread.mean:.1f} mV, sigma {spread.sigma:.1f} mV, "
            f"mean less 3 sigma {spread.margin:.1f} mV")
    return spreads


def worst(spreads: dict[tuple[str, float], Spread]) -> Spread:
    """The corner and temperature with the least mean less three sigma"""
    if not spreads:
        raise SimulationError("no corner to compare")
    return min(spreads.values(), key=lambda spread: spread.margin)
