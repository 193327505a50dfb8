"""Batch ngspice runs of the sizing engine, one deck a corner"""

from __future__ import annotations

import itertools
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import render
from ..benches import cell, spice
from ..kit import SimulationError

BENCHES = ("hold", "read", "write", "qcrit", "leakage", "flip")

# Figures that each bench leaves, as printed after its place prefix
PRINTED = {
    "write": ("margin_mv",),
    "leakage": ("cell_pa",),
    "flip": ("flip_ns",),
}
SEARCHED = ("q_fc", "qb_fc")
CHECKED = ("q_held", "qb_held")

# Devices and MIM at the R and C corner opposite to their own (architecture, Operating conditions)
CROSSED_RC = {"sf_hot": "high", "fs_cold": "low"}

# Lone-cell write time: the word line rises after the start state settles
FLIP_START_NS = 0.2
FLIP_STOP_NS = 5
FLIP_STEP_PS = 1
FLIP_CORNER = "ss_hot"


@dataclass(frozen=True)
class Place:
    """One temperature and supply inside a sizing deck"""

    corner: str
    temp: float
    vdd: float
    benches: tuple[str, ...]
    rc: str = ""

    @property
    def label(self) -> str:
        crossing = f" rc {self.rc}" if self.rc else ""
        return f"{self.corner}{crossing} {self.temp:g} C {self.vdd:g} V"


@dataclass(frozen=True)
class Deck:
    """One section of the model library with its R and C corner, and the places run on it"""

    name: str
    conditions: spice.Conditions
    places: tuple[Place, ...]


def bit_cell_rows(specification):
    """Rows of the bit cell that the table names, each judged by a bench of the sizing decks"""
    return [row for row in specification.rows if row.cell is not None and row.figure.split(".")[0] in BENCHES]


def _temperatures(specification, corner) -> list[float]:
    temps = []
    for row in bit_cell_rows(specification):
        if corner.name in row.corners:
            for temp in row.temps or (corner.temp,):
                if temp not in temps:
                    temps.append(temp)
    return sorted(temps)


def decks(specification, crossings: bool = True, benches_run: tuple[str, ...] = BENCHES) -> list[Deck]:
    """The decks of one evaluation: each corner at its temperatures, with the supply and R and C crossings"""
    nominal = specification.acceptance.vdd_nominal_v
    supplies = [nominal] + (list(specification.acceptance.vdd_range_v) if crossings else [])
    found = []
    for corner in specification.corners:
        places = []
        for temp in _temperatures(specification, corner):
            for vdd in supplies:
                run = [name for name in benches_run if name != "flip"]
                if "flip" in benches_run and corner.name == FLIP_CORNER and temp == corner.temp and vdd == nominal:
                    run.append("flip")
                places.append(Place(corner.name, temp, vdd, tuple(run)))
        conditions = spice.Conditions(corner.process, places[0].temp, nominal, corner.res, corner.cap)
        found.append(Deck(corner.name, conditions, tuple(places)))

        # Cross the MIM with the devices; the lumped wiring keeps its value
        if crossings and corner.name in CROSSED_RC:
            level = CROSSED_RC[corner.name]
            crossed = spice.Conditions(corner.process, corner.temp, nominal, level, level)
            run = tuple(name for name in benches_run if name != "flip")
            place = Place(corner.name, corner.temp, nominal, run, level)
            found.append(Deck(f"{corner.name}_rc_{level}", crossed, (place,)))
    return found


def levels(specification, point) -> dict[str, dict[str, float]]:
    """Parameters of the shared bench fixture for each bench, seconds and fractions of vdd"""
    word_line = point.word_line
    base = {"bl_level": 1, "wl_level": word_line.deasserted, "wl_rise": 0, "wl_start": 1e-9, "wl_edge": 1e-9,
            "start_q": 1, "charge_q": 0, "charge_qb": 0}
    edge = specification.acceptance.word_line_edge_ps * 1e-12
    return {
        "base": base,
        "hold": base,
        "read": {**base, "wl_level": word_line.asserted},
        "write": {**base, "bl_level": 0, "wl_rise": word_line.write_end - word_line.deasserted,
                  "wl_start": cell.SETTLE_NS * 1e-9, "wl_edge": cell.ramp_ns(word_line) * 1e-9},
        "flip": {**base, "bl_level": 0, "wl_rise": word_line.asserted - word_line.deasserted,
                 "wl_start": FLIP_START_NS * 1e-9, "wl_edge": edge},
    }


def text(specification, point, source: str, deck: Deck, check_fc: float | None = None, **changes) -> str:
    """Render one sizing deck; check_fc turns the critical-charge search into one strike of that charge"""
    values = cell.context(specification, point, source)
    values.update(
        deck_name=deck.name, places=deck.places, levels=levels(specification, point), check_fc=check_fc,
        flip_start_ns=FLIP_START_NS, flip_stop_ns=FLIP_STOP_NS, flip_step_ps=FLIP_STEP_PS,
    )
    values.update(changes)
    return cell.tidy(render.template("sizing.sp.j2").render(**values))


def parse(output: str, deck: Deck, folder: Path, check: bool) -> dict[str, dict[str, float]]:
    """Figures of every place, keyed by place label and bench.figure; a missing one fails the deck"""
    printed = spice.figures(output)
    found: dict[str, dict[str, float]] = {}
    for index, place in enumerate(deck.places):
        values = {}
        for bench in place.benches:
            prefix = f"p{index}.{bench}."
            if bench in spice.BUTTERFLY_BENCHES:
                try:
                    values[f"{bench}.snm_mv"] = spice.butterfly_mv(folder, prefix)
                except SimulationError as error:
                    raise SimulationError(f"{deck.name}, {place.label}: {error}") from None
                continue
            names = (CHECKED if check else SEARCHED) if bench == "qcrit" else PRINTED[bench]
            for name in names:
                key = prefix + name
                if key not in printed:
                    raise SimulationError(f"no figure {bench}.{name} at {place.label} in {folder}")
                values[f"{bench}.{name}"] = printed[key]
        found[place.label] = values
    return found


class Pool:
    """ngspice workers, each with one thread and its own run folder"""

    def __init__(self, folder: Path | str, workers: int):
        self.folder = Path(folder)
        self.workers = max(1, workers)
        self._local = threading.local()
        self._numbers = itertools.count()
        self._executor = ThreadPoolExecutor(max_workers=self.workers)

    def _own_folder(self) -> Path:
        if not hasattr(self._local, "folder"):
            self._local.folder = self.folder / f"worker-{next(self._numbers)}"
        return self._local.folder

    def submit(self, function, *arguments):
        """Call function(folder, *arguments) on a worker, with that worker's folder"""
        return self._executor.submit(lambda: function(self._own_folder(), *arguments))

    def close(self):
        self._executor.shutdown(wait=True)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def run_deck(folder: Path, deck_text: str, netlist: Path | str, deck: Deck, check: bool) -> dict[str, dict[str, float]]:
    """Run one sizing deck in a worker's folder and read its figures"""
    for stale in folder.glob("p*.butterfly_q*.txt"):
        stale.unlink()
    output = spice.run(spice.deck(deck_text, netlist, deck.conditions), folder)
    return parse(output, deck, folder, check)
