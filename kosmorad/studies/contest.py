"""Read and write margins of a design point and its pass-gate and pull-down neighbours"""

from __future__ import annotations

import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .. import cells, design, devices, spec
from ..benches import cell, spice
from ..devices import GRID_UM, MIN_WIDTH_UM
from . import narrow

SOURCE = "kosmorad contest"
READ = "read_snm"
WRITE = "write_margin"
WRITE_FIGURE = "margin_mv"
POINT = "point"

# Share of its width by which each neighbour widens or narrows one device
STEP = 0.10

DEVICES = {"pass_gate": "pass gate", "pull_down": "pull-down"}
TITLES = {READ: "Read margin", WRITE: "Write margin"}


class ContestError(RuntimeError):
    """A study that cannot give its tables"""


@dataclass(frozen=True)
class Variant:
    """The design point with one device at a width, the committed width for the point itself"""

    name: str
    device: str
    width: float


Margin = Callable[[Variant, spice.Conditions], float]


def report_path(sized: cells.Cell) -> Path:
    return Path("doc") / f"{sized.short}_contest.md"


def neighbour_width(width: float, share: float, grid: float = GRID_UM) -> float:
    """A width changed by a share of itself, rounded to the grid"""
    return round(round(width * (1 + share) / grid) * grid, 6)


def variants(point, step: float = STEP, grid: float = GRID_UM) -> list[Variant]:
    """The committed point, then each device wider and narrower by a step, one change at a time"""
    found = [Variant(POINT, "pull_down", point.pull_down.w_um)]
    for device, label in DEVICES.items():
        committed = getattr(point, device).w_um
        for share in (step, -step):
            width = neighbour_width(committed, share, grid)
            if width < MIN_WIDTH_UM - design.TOLERANCE_UM:
                raise ContestError(f"the {label} at {committed:g} um {share * 100:+.0f} % is {width:g} um, "
                                   f"under the {MIN_WIDTH_UM:g} um minimum")
            if math.isclose(width, committed):
                raise ContestError(f"the {label} at {committed:g} um {share * 100:+.0f} % rounds back to itself")
            found.append(Variant(f"{label} {share * 100:+.0f} %", device, width))
    return found


def unmodelled(point, found: list[Variant]) -> list[Variant]:
    """Variants whose pMOS pass gate lies where the pfet model's drive jumps, which the study cannot rank"""
    length = point.pass_gate.l_um
    return [variant for variant in found
            if devices.model_window(devices.PFET, widths(point, variant)["pass_gate"], length) is not None]


def widths(point, variant: Variant) -> dict[str, float]:
    """Pass-gate and pull-down widths of a variant, um"""
    found = {device: getattr(point, device).w_um for device in DEVICES}
    found[variant.device] = variant.width
    return found


def measure(variants: list[Variant], places: dict[str, list[tuple[str, spice.Conditions]]],
            margins: dict[str, Margin], workers: int, log=print) -> dict[str, dict[str, dict[str, float]]]:
    """Each row's margin of each variant at each place, keyed by row, variant and place"""
    found = {row: {} for row in places}
    for variant in variants:
        # Run reads one place at a time, since each spreads its seeds over the workers
        found[READ][variant.name] = {}
        for place, conditions in places[READ]:
            value = margins[READ](variant, conditions)
            found[READ][variant.name][place] = value
            log(f"contest: {variant.name}, {place}, read margin {value:.1f} mV")

        # Run a variant's writes at once
        jobs = [lambda conditions=conditions: margins[WRITE](variant, conditions) for _, conditions in places[WRITE]]
        values = spice.run_all(jobs, workers)
        found[WRITE][variant.name] = {place: value for (place, _), value in zip(places[WRITE], values)}
        for place, value in found[WRITE][variant.name].items():
            log(f"contest: {variant.name}, {place}, write margin {value:.1f} mV")
    return found


def worst_place(margins: dict[str, float]) -> tuple[str, float]:
    """Place of the least margin, with that margin"""
    place = narrow.worst(margins)
    return place, margins[place]


def checked(margins: dict[str, dict[str, float]], variants: list[Variant], places: list[str], row: str) -> None:
    """Refuse a table with a figure missing or not a finite number"""
    for variant in variants:
        column = margins.get(variant.name)
        if column is None:
            raise ContestError(f"{row}: no figures of the {variant.name}")
        for place in places:
            if place not in column:
                raise ContestError(f"{row}: no figure of the {variant.name} at {place}")
            value = column[place]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ContestError(f"{row}: the {variant.name} at {place} gives {value!r}, not a margin")


def table(margins: dict[str, dict[str, float]], variants: list[Variant], places: list[str], row: str) -> list[str]:
    """Markdown table of one row, places down and variants across, then each variant's worst"""
    checked(margins, variants, places, row)
    worsts = [worst_place(margins[variant.name]) for variant in variants]
    reference = worsts[0][1]

    names = [variant.name.capitalize() for variant in variants]
    lines = ["| Place | " + " | ".join(names) + " |", "|---|" + "---:|" * len(variants)]
    for place in places:
        values = [f"{margins[variant.name][place]:.1f}" for variant in variants]
        lines.append(f"| {place} | " + " | ".join(values) + " |")
    lines.append("| Worst | " + " | ".join(f"{value:.1f}" for _, value in worsts) + " |")
    lines.append("| Worst at | " + " | ".join(place for place, _ in worsts) + " |")
    lines.append("| Worst less the point's | " + " | ".join(f"{value - reference:+.1f}" for _, value in worsts) + " |")
    return lines


def report(sized: cells.Cell, point, variants: list[Variant], places: dict[str, list[str]],
           margins: dict[str, dict[str, dict[str, float]]], limits: dict[str, float], samples: int,
           skipped: list[Variant] = ()) -> str:
    """Text of the study's document"""
    lines = [
        f"<!-- Generated by `kosmorad contest` (make contest) from {sized.point.as_posix()}; "
        f"edit kosmorad/studies/contest.py, not this file -->",
        f"# Pass-gate and pull-down contest of {sized.name}",
        "",
        "## Design",
        "",
        f"{sized.name} has pMOS pass gates on the active-low word line {sized.word_line_port}. The pass gate and the "
        f"pull-down contest the node that stores 0. A write needs the pass gate to win that contest and pull the node "
        f"up from the bit line at vdd, and a read needs it to lose. A wider pass gate so helps a write and hurts a "
        f"read, and a wider pull-down does the reverse.",
        "",
        f"This study takes the committed design point of {sized.name} and four neighbours, each with one device "
        f"{STEP * 100:.0f} % wider or narrower and rounded to the {GRID_UM * 1000:g} nm grid. "
        f"The gate lengths and the pull-up stay as the point has them.",
        "",
        "| Variant | Pass gate W, um | Pull-down W, um |",
        "|---|---:|---:|",
    ]
    for variant in [*variants, *skipped]:
        sizes = widths(point, variant)
        lines.append(f"| {variant.name.capitalize()} | {sizes['pass_gate']:g} | {sizes['pull_down']:g} |")
    for variant in skipped:
        lines += ["", f"The {variant.name} variant puts the pass gate at {variant.width:g}/{point.pass_gate.l_um:g} um, "
                      "where the pfet model's drive per width jumps near a bin edge (kosmorad.devices, "
                      "PFET_MODEL_WINDOWS), so the study does not run it."]
    lines += [
        "",
        "## Method",
        "",
        f"Each margin comes from the project's bench decks on the schematic netlist, at every corner and temperature "
        f"of {sized.limits.as_posix()}. The read margin is the mean less 3 sigma of the read static noise margin over "
        f"the {samples} fixed seeds of the read row, as the table measures it. The write margin is the nominal one, "
        f"without mismatch. Every variant takes the same seeds, so a change from one column to the next comes from "
        f"the sizes and not from the samples.",
        "",
        "Each table gives the margins in mV. Its last rows give each variant's worst place and how far that worst "
        "lies from the point's worst.",
    ]
    for row in (READ, WRITE):
        lines += ["", f"## {TITLES[row]}", "",
                  f"The {row} row asks at least {limits[row]:g} mV.", ""]
        lines += table(margins[row], variants, places[row], row)
    return "\n".join(lines) + "\n"


def write_margin(text: str, netlist: Path, conditions: spice.Conditions, folder: Path) -> float:
    """Write margin (mV) of one netlist at one place, without mismatch"""
    values = spice.bench("write", text, netlist, conditions, folder)
    return spice.require(values, WRITE_FIGURE, f"at {conditions.label()}")


def run(root: Path, workers: int | None = None, sized: cells.Cell = cells.PPASS, log=print) -> Path:
    """Measure the point and its neighbours at every place of the read and write rows, and write the document"""
    if sized.pass_device != "pfet":
        raise ContestError(f"{sized.name} has {sized.pass_device} pass gates, which contest the pull-up in a write, "
                           "and this study holds only pMOS pass gates against the pull-down")
    specification = spec.load(root, sized.limits)
    point = design.load(root / sized.point)
    rows = {row: specification.row(row) for row in (READ, WRITE)}
    if (rows[READ].samples or 0) < 2:
        raise ContestError(f"the {READ} row of {sized.limits} takes {rows[READ].samples} samples, "
                           "mean less 3 sigma needs at least two")
    first = specification.acceptance.montecarlo_first_seed
    seeds = list(range(first, first + rows[READ].samples))
    workers = workers or os.cpu_count() or 1

    # Render each deck from the point, so that the word line's levels are the cell's own
    texts = {row: cell.deck(rows[row].figure.partition(".")[0], specification, point, sized.point.as_posix())
             for row in rows}
    places = {row: spice.places(specification, rows[row]) for row in rows}
    found = variants(point)
    skipped = unmodelled(point, found)
    if found[0] in skipped:
        raise ContestError(f"the committed pass gate of {sized.name} lies where the pfet model's drive jumps")
    found = [variant for variant in found if variant not in skipped]
    for variant in skipped:
        log(f"contest: {variant.name}, pass gate {variant.width:g} um, lies in a pfet model window and is not run")
    for variant in found:
        log(f"contest: {variant.name}, {DEVICES[variant.device]} {variant.width:g} um")

    with tempfile.TemporaryDirectory(prefix="kosmorad-contest-") as scratch:
        folder = Path(scratch)

        # Write each netlist before the writes share it; read_margin writes the same text again between its runs
        netlists = {variant.name: narrow.resized_netlist(point, variant.device, variant.width, folder, SOURCE)
                    for variant in found}

        def read(variant: Variant, conditions: spice.Conditions) -> float:
            return narrow.read_margin(texts[READ], point, variant.width, conditions, seeds, workers, folder,
                                      variant.device, SOURCE).value

        def write(variant: Variant, conditions: spice.Conditions) -> float:
            run = folder / f"write_{variant.device}_{variant.width:.3f}_{conditions.process}_{conditions.temp:g}"
            return write_margin(texts[WRITE], netlists[variant.name], conditions, run)

        margins = measure(found, places, {READ: read, WRITE: write}, workers, log)

    # Give each variant's worst as the run ends
    labels = {row: [place for place, _ in places[row]] for row in rows}
    for row in rows:
        for variant in found:
            place, value = worst_place(margins[row][variant.name])
            log(f"contest: {row} of the {variant.name}, worst {value:.1f} mV at {place}")

    path = report_path(sized)
    text = report(sized, point, found, labels, margins, {row: rows[row].minimum for row in rows}, len(seeds),
                  skipped)
    (root / path).write_text(text)
    log(f"contest: wrote {path}")
    return path
