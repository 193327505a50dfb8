"""One bit-cell row held on the schematic netlist, where sign-off cannot extract the cell"""

from __future__ import annotations

import os
import tempfile
from pathlib import Path

from .. import design, spec
from ..benches import cell, spice

NETLIST = Path("cells") / "kr_miller.spice"


class RowError(RuntimeError):
    """A row that this check does not run"""


def check(root: Path, row_name: str, workers: int | None = None, log=print) -> list[str]:
    """Run a row's bench at each of its corners and temperatures, and return the misses"""
    specification = spec.load(root)
    point = design.load(root / design.DEFAULT)
    try:
        row = specification.row(row_name)
    except KeyError as error:
        raise RowError(str(error)) from None
    if row.samples:
        raise RowError(f"row {row_name} is a Monte Carlo row, which this check does not run")
    bench, _, figure = row.figure.partition(".")
    if bench not in cell.NAMES:
        raise RowError(f"row {row_name} reads {row.figure}, which no bit-cell bench prints")
    if row.minimum is None or row.maximum is not None:
        raise RowError(f"row {row_name} is not a lone minimum, which is all this check judges")
    text = cell.deck(bench, specification, point, design.DEFAULT.as_posix())

    places = spice.places(specification, row)
    with tempfile.TemporaryDirectory(prefix="kosmorad-schematic-") as scratch:
        def job(index):
            label, conditions = places[index]
            values = spice.bench(bench, text, root / NETLIST, conditions, Path(scratch) / str(index))
            return spice.require(values, figure, f"at {label}")

        jobs = [lambda index=index: job(index) for index in range(len(places))]
        results = spice.run_all(jobs, workers or os.cpu_count() or 1)

    # Judge each figure against the row
    misses = []
    for (label, _), value in zip(places, results):
        below = value < row.minimum
        log(f"schematic-row: {row_name} {value:.1f} {row.unit} at {label}, {'misses' if below else 'meets'} the row")
        if below:
            misses.append(f"{row_name} {value:.1f} {row.unit} at {label} is under the {row.minimum:g} {row.unit} limit")
    return misses
