"""Row count at which a bit line left at the opposite value flips the cell that it reads"""

from __future__ import annotations

import datetime
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..benches import timestep
from ..kit import run
from ..studies.benchmark import commit
from . import bench, model, terminal, wiring
from .place import Place, corners

COLUMNS = bench.SIZE
LEAST = 2
MOST = model.MAX_ROWS

# both ends of the table's temperature range at every corner
TEMPS = (-40, 125)

FOLDER = Path("build") / "flip_rows"
REPORT = Path("doc") / "flip_rows.md"

# Step the flip at the print step, since the step check holds the reduced bench's step on its delay alone
LARGEST_PS = timestep.PRINT_PS

# the lumped check holds the count within this factor each way, tight enough to catch a factor of 2
LUMPED_FACTOR = 1.5


class FlipError(ValueError):
    """A study that cannot give a count"""


@dataclass(frozen=True)
class Count:
    """The least row count that flips the read cell at one place, None above the most rows tried"""

    place: str
    rows: int | None
    trials: tuple[tuple[int, bool], ...]

    def text(self) -> str:
        return f"above {MOST:,}" if self.rows is None else f"{self.rows:,}"


def least_flipping(flips, least: int = LEAST, most: int = MOST) -> tuple[int | None, list[tuple[int, bool]]]:
    """Bisect for the least count that flips, with the trials in order; None when the most does not flip"""
    if least < 1 or most < least:
        raise FlipError(f"no counts between {least} and {most}")
    trials = []

    def trial(count: int) -> bool:
        flipped = flips(count)
        if not isinstance(flipped, bool):
            raise FlipError(f"the trial at {count} rows gave {flipped!r}, neither flipped nor held")
        trials.append((count, flipped))
        return flipped

    if not trial(most):
        return None, trials
    if trial(least):
        return least, trials

    # at most log2(most) steps: held at low, flipped at high
    low, high = least, most
    while high - low > 1:
        middle = (low + high) // 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high, trials


def worst(counts: list[Count]) -> Count:
    """The place with the least count; a place that never flips is the best"""
    if not counts:
        raise FlipError("no counts to compare")
    return min(counts, key=lambda count: MOST + 1 if count.rows is None else count.rows)


def bank_rows(count: Count) -> int | None:
    """Rows that a bank may have with a factor of two to spare"""
    return None if count.rows is None else count.rows // 2


def lumped_ff(array_wiring: wiring.ArrayWiring, measured: terminal.Terminal, rows: int) -> dict[str, float]:
    """Capacitance that a lone cell needs on each line to stand for the far column of a model, fF"""
    found = {}
    for net, kind in (("BL", "outer_bl"), ("BLB", "inner_blb")):
        line = array_wiring.kind(kind)
        own = max(0.0, line.total_ff - array_wiring.lone_ff[net])
        found[net] = (rows - 1) * (line.total_ff + measured.line_ff) + own
    return found


class Study:
    """Flip trials at one place, each in its own run folder"""

    def __init__(self, root: Path, place: Place, folder: Path, columns: int = COLUMNS):
        self.root, self.place, self.folder, self.columns = Path(root), place, Path(folder), columns

        # pass-gate terminals at the flip's bias, the bit line at 0 V
        start = bench.setup(self.root, place, 0.0, self.folder)
        self.edge_ns, self.lone, self.wiring, self.terminal = start.edge_ns, start.lone, start.wiring, start.terminal

    def model(self, rows: int) -> bool:
        """Whether the far cell of a model of this many rows flips"""
        folder = self.folder / f"rows_{rows}"
        path = model.write(rows, self.columns, self.wiring, self.terminal, f"{bench.EXTRACTED / wiring.SOURCE}.spice",
                           folder / f"{model.name(rows, self.columns)}.spice")
        text = bench.deck("flip", "model", self.place, rows, self.columns, [str(self.lone), str(path.resolve())],
                          self.edge_ns, "signoff/acceptance.toml", largest_ps=LARGEST_PS)
        read = bench.parse(run(text, folder, bench.TIMEOUT_S), "flip", "model", rows, self.columns)
        flipped = read.after != bench.far_bit("flip")
        print(f"flip-rows: {self.place.name}, {rows} rows, {'flipped' if flipped else 'held'}")
        return flipped

    def lumped(self, rows: float) -> bool:
        """Whether a lone cell flips with the capacitance of the model's far column at this many rows"""
        folder = self.folder / f"lumped_{rows:g}"
        folder.mkdir(parents=True, exist_ok=True)
        load = lumped_ff(self.wiring, self.terminal, rows)
        circuit = folder / f"{bench.LUMPED}.spice"
        circuit.write_text(
            f"* Generated by kosmorad.reduced.flip: the lone cell with its column lumped at {rows:g} rows\n"
            f".subckt {bench.LUMPED} bl0 blb0 wl0 vdd vss\n"
            f"xr0c0 bl0 blb0 wl0 vdd vss xr0c0_q xr0c0_qb {wiring.LONE}\n"
            f"Cbl bl0 vss {load['BL']:.5g}f\n"
            f"Cblb blb0 vss {load['BLB']:.5g}f\n"
            f".ends {bench.LUMPED}\n")
        text = bench.deck("flip", "lumped", self.place, 1, 1, [str(self.lone), str(circuit.resolve())],
                          self.edge_ns, "signoff/acceptance.toml", largest_ps=LARGEST_PS)
        read = bench.parse(run(text, folder, bench.TIMEOUT_S), "flip", "lumped", 1, 1)
        flipped = read.after != bench.far_bit("flip")
        print(f"flip-rows: {self.place.name}, lone cell with {load['BLB']:.1f} fF on BLB, "
              f"{'flipped' if flipped else 'held'}")
        return flipped

    def count(self) -> Count:
        rows, trials = least_flipping(self.model)
        return Count(self.place.name, rows, tuple(trials))


def _slug(name: str) -> str:
    return name.replace(" at ", "_").replace(" C", "").replace(" ", "_")


def run_study(root: Path, workers: int | None = None) -> list[Count]:
    """Count at every corner and both temperatures, a worker a place"""
    root = Path(root)
    places = corners(spec.load(root), TEMPS)
    workers = max(1, min(workers or os.cpu_count() or 1, len(places)))
    print(f"flip-rows: {len(places)} places, {workers} workers, counts from {LEAST} to {MOST:,} rows")

    def job(place: Place) -> Count:
        return Study(root, place, root / FOLDER / _slug(place.name)).count()

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, places))


def report(counts: list[Count], run_name: str) -> str:
    """The short report of the study"""
    least = worst(counts)
    bank = bank_rows(least)
    lines = [
        "# Rows at which an opposite bit line flips a read",
        "",
        "<!-- Generated by `kosmorad flip-rows` (make flip-rows); edit kosmorad/reduced/flip.py, not this file -->",
        "",
        "This report gives, for kr_miller, the least number of rows at which a bit line left at 0 V flips the cell "
        "that it reads. The cell stores 1 behind its inner bit line BLB, which is precharged to 0 V and released "
        "while every other bit line is precharged to vdd. The word line then rises once for the locked read cycle. "
        f"The array is the dummy-matrix model of {COLUMNS} columns, with the extracted kr_miller at its four corners "
        "and the far-corner cell read. Dummy cells carry the wiring of the extracted kr_miller_4x4 and the pass-gate "
        "terminal capacitance of a one-device AC run at 0 V on the bit line, at each corner and temperature.",
        "",
        f"The count is bisected from {LEAST} to {MOST:,} rows. A place where {MOST:,} rows do not flip the cell reads "
        f"\"above {MOST:,}\".",
        "",
        "## Results",
        "",
        "| Corner | Temperature (°C) | Least rows that flip | Trials |",
        "|---|---|---|---|",
    ]
    for count in counts:
        corner, _, temp = count.place.partition(" at ")
        lines.append(f"| {corner} | {temp.replace(' C', '')} | {count.text()} | {len(count.trials)} |")
    lines.append("")
    if bank is None:
        lines.append(f"No place flipped the cell up to {MOST:,} rows.")
    else:
        corner, _, temp = least.place.partition(" at ")
        lines.append(f"The worst place is {corner} at {temp.replace(' C', ' °C')}, where {least.text()} rows flip the "
                     f"cell. A bank of at most {bank:,} rows keeps a factor of two to that count. A taller bank must "
                     "bring both bit lines back to vdd before every word line rises, so that no read starts with a "
                     "bit line at the opposite value.")
    lines += ["", f"Run: {run_name}.", ""]
    return "\n".join(lines)


def write(root: Path, workers: int | None = None) -> list[Count]:
    root = Path(root)
    counts = run_study(root, workers)
    run_name = (f"`make flip-rows` on commit {commit(root)}, {datetime.date.today().isoformat()}, "
                f"netlists of signoff extract")
    (root / REPORT).write_text(report(counts, run_name))
    print(f"flip-rows: wrote {REPORT}")
    return counts
