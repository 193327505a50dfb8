"""Pull-down width at which the read margin fails, for the narrow_pulldown fault"""

from __future__ import annotations

import dataclasses
import difflib
import os
import math
import statistics
import tempfile
from pathlib import Path
from typing import Callable, NamedTuple

from .. import cells, design, netlist, spec
from ..benches import cell, spice
from ..devices import GRID_UM, MIN_WIDTH_UM

ROW = "read_snm"
FIGURE = "snm_mv"
PATCH = Path("tests") / "faults" / "narrow_pulldown.patch"
SOURCE = "kosmorad narrow-pulldown"


def patch_path(cell: cells.Cell) -> Path:
    """Fault patch of a cell, kr_miller's without a prefix"""
    return PATCH if cell is cells.MILLER else PATCH.with_name(f"{cell.short}_{PATCH.name}")

# Standard errors of the estimate that a failing width keeps under the limit
CONFIDENCE = 3


class SearchError(RuntimeError):
    """A search that cannot give a width"""


class Estimate(NamedTuple):
    """A margin from samples and the standard error of that margin"""

    value: float
    error: float


def three_sigma(values: list[float]) -> Estimate:
    """Mean less three sample standard deviations, with its standard error"""
    count = len(values)
    if count < 2:
        raise SearchError(f"{count} samples, the statistic needs at least two")
    sigma = statistics.stdev(values)
    error = sigma * math.sqrt(1 / count + 9 / (2 * (count - 1)))
    return Estimate(statistics.mean(values) - 3 * sigma, error)


def worst(margins: dict[str, float]) -> str:
    """Name of the least margin"""
    if not margins:
        raise SearchError("no margins to compare")
    return min(margins, key=lambda name: margins[name])


def search(margin_at: Callable[[float], Estimate], widest: float, limit: float,
           narrowest: float = MIN_WIDTH_UM, grid: float = GRID_UM, log=print) -> float | None:
    """Widest grid width whose margin is under the limit, or None when the narrowest passes

    A width fails only when its margin stays under the limit by CONFIDENCE
    standard errors, so that another set of samples fails it too. The margin
    must rise with the width. The search bisects on grid steps, so it ends
    after about log2 of the steps between the two bounds.
    """
    low = round(narrowest / grid)
    high = round(widest / grid)
    if high <= low:
        raise SearchError(f"the widest width {widest} um is not above the narrowest {narrowest} um")

    def failing(step: int) -> bool:
        width = round(step * grid, 6)
        margin = margin_at(width)
        bound = margin.value + CONFIDENCE * margin.error
        log(f"narrow-pulldown: pull-down {width:.3f} um, read margin {margin.value:.1f} mV, "
            f"{CONFIDENCE} standard errors above it {bound:.1f} mV")
        return bound < limit

    # Bracket between the narrowest and the committed width
    if not failing(low):
        return None
    if failing(high):
        raise SearchError(f"the read margin is already under {limit:g} mV at the committed {widest} um")

    # Bisect to one grid step
    while high - low > 1:
        middle = (low + high) // 2
        if failing(middle):
            low = middle
        else:
            high = middle
    return round(low * grid, 6)


def resized_netlist(point, device: str, width: float, folder: Path, source: str = SOURCE) -> Path:
    """Write the schematic of the design point with one device at another width"""
    changed = dataclasses.replace(point, **{device: dataclasses.replace(getattr(point, device), w_um=width)})
    path = folder / f"{point.cell}_{device}_{width:.3f}.spice"
    netlist.write(changed, source, path)
    return path


def read_samples(text: str, point, width: float, conditions: spice.Conditions, seeds: list[int], workers: int,
                 folder: Path, device: str = "pull_down", source: str = SOURCE) -> list[float]:
    """Read margin (mV) of each seed's sample of the schematic, one device at a width"""
    cell = resized_netlist(point, device, width, folder, source)

    def job(seed):
        sample = dataclasses.replace(conditions, seed=seed)
        run = folder / f"{device}_{width:.3f}_{conditions.process}_{conditions.temp:g}_{seed}"
        values = spice.bench("read", text, cell, sample, run)
        return spice.require(values, FIGURE, f"at {sample.label()}")

    jobs = [lambda seed=seed: job(seed) for seed in seeds]
    return spice.run_all(jobs, workers)


def read_margin(text: str, point, width: float, conditions: spice.Conditions, seeds: list[int],
                workers: int, folder: Path, device: str = "pull_down", source: str = SOURCE) -> Estimate:
    """Read margin (mean less 3 sigma, mV) of the schematic, one device at a width, the pull-down unless named"""
    return three_sigma(read_samples(text, point, width, conditions, seeds, workers, folder, device, source))


def patch(design_text: str, width: float, corner: str, limit: float, cell: cells.Cell = cells.MILLER) -> str:
    """The fault patch that narrows the pull-down of the design point"""
    lines = design_text.splitlines(keepends=True)
    changed = list(lines)
    section = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("["):
            section = stripped
        elif section == "[pull_down]" and stripped.startswith("w_um"):
            changed[index] = f"w_um = {width:g}\n"
            break
    else:
        raise SearchError("the design point has no w_um under [pull_down]")

    path = cell.point.as_posix()
    diff = difflib.unified_diff(lines, changed, f"a/{path}", f"b/{path}")
    return (
        f"Deliberate test bug: the {cell.name} pull-down is narrowed to {width:g} um, the widest width whose read margin\n"
        f"(mean less 3 sigma over the schematic's samples) stays {CONFIDENCE} standard errors under {limit:g} mV at {corner}.\n"
        f"Generated by `kosmorad narrow-pulldown` from the committed design point; run it again when that changes.\n"
        f"\ndiff --git a/{path} b/{path}\n" + "".join(diff)
    )


def run(root: Path, workers: int | None = None, sized: cells.Cell = cells.MILLER, log=print) -> float | None:
    """Find the width at the worst read corner and write the fault patch of a cell"""
    specification = spec.load(root, sized.limits)
    point = design.load(root / sized.point)
    row = specification.row(ROW)
    text = cell.deck("read", specification, point, sized.point.as_posix())
    seeds = list(range(specification.acceptance.montecarlo_first_seed,
                       specification.acceptance.montecarlo_first_seed + (row.samples or 0)))
    workers = workers or os.cpu_count() or 1

    with tempfile.TemporaryDirectory(prefix="kosmorad-narrow-") as scratch:
        folder = Path(scratch)

        # Find the worst corner at the committed width
        places = dict(spice.places(specification, row))
        margins = {}
        for key, conditions in places.items():
            margins[key] = read_margin(text, point, point.pull_down.w_um, conditions, seeds, workers, folder)
            log(f"narrow-pulldown: {key}, read margin {margins[key].value:.1f} mV over {len(seeds)} samples")
        corner = worst({key: margin.value for key, margin in margins.items()})
        log(f"narrow-pulldown: worst read corner {corner}")

        # Search the width there
        conditions = places[corner]
        width = search(lambda w: read_margin(text, point, w, conditions, seeds, workers, folder),
                       point.pull_down.w_um, row.minimum, log=log)

    if width is None:
        log(f"narrow-pulldown: the read margin holds {row.minimum:g} mV at {MIN_WIDTH_UM} um, no legal width fails it")
        return None
    design_text = (root / sized.point).read_text()
    path = patch_path(sized)
    (root / path).write_text(patch(design_text, width, corner, row.minimum, sized))
    log(f"narrow-pulldown: {width:g} um is the widest pull-down that fails the read row; wrote {path}")
    return width
