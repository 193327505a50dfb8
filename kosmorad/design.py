"""Design point reader"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from . import cells
from .devices import GRID_UM, LENGTH_UM, MIN_CAPM_UM, MIN_WIDTH_UM, on_grid
from .spec import REPOSITORY, Table, read_toml

DEFAULT = Path("design") / "kr_miller.toml"
DEVICES = ("pass_gate", "pull_down", "pull_up")
SIZES = ("w_um", "l_um")
TOLERANCE_UM = 1e-9


class DesignError(ValueError):
    """A design point that is missing, garbled or not drawable"""


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Capacitor:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class DesignPoint:
    cell: str
    pass_gate: Device
    pull_down: Device
    pull_up: Device
    capacitor: Capacitor | None
    word_line: cells.WordLine = cells.ACTIVE_HIGH
    extra: dict[str, Any] = field(default_factory=dict)


def load(path: Path | str | None = None) -> DesignPoint:
    """Read and check one design point"""
    path = REPOSITORY / DEFAULT if path is None else Path(path)
    top = Table(path, read_toml(path, DesignError), error=DesignError)

    cell = top.text("cell")
    devices = {}
    for name in DEVICES:
        table = top.table(name)
        width, length = _sizes(table, {"w_um": MIN_WIDTH_UM, "l_um": LENGTH_UM}, "device")
        devices[name] = Device(width, length)

    # Read the capacitor of a cell that has one
    try:
        known_cell = cells.named(cell)
    except cells.CellError as error:
        top.fail("cell", str(error))
    has_capacitor = known_cell.capacitor
    capacitor = None
    table = top.table("capacitor", required=has_capacitor)
    if table is not None and not has_capacitor:
        top.fail("capacitor", f"{cell} has no capacitor")
    if table is not None:
        width, length = _sizes(table, {"w_um": MIN_CAPM_UM, "l_um": MIN_CAPM_UM}, "capacitor")
        capacitor = Capacitor(width, length)

    word_line = _word_line(top.table("word_line"), known_cell)

    # Keep further tables unchecked
    known = {"cell", "capacitor", "word_line", *DEVICES}
    extra = {key: value for key, value in top.data.items() if key not in known}
    return DesignPoint(cell, capacitor=capacitor, word_line=word_line, extra=extra, **devices)


def _word_line(table: Table, cell: cells.Cell) -> cells.WordLine:
    """Word-line levels of the point, which must be those of its cell"""
    names = [name for name in cells.WordLine.__dataclass_fields__]
    for key in table.data:
        if key not in names:
            table.fail(key, f"unknown key, the word line holds {', '.join(names)}")
    levels = cells.WordLine(*(table.number(name) for name in names))
    if levels != cell.word_line:
        expected = ", ".join(f"{name} {getattr(cell.word_line, name):g}" for name in names)
        table.fail("asserted", f"{cell.name} has its word line at {expected} times vdd")
    return levels


def _sizes(table: Table, least: dict[str, float], what: str) -> tuple[float, float]:
    for key in table.data:
        if key not in SIZES:
            table.fail(key, f"unknown key, a {what} holds only {' and '.join(SIZES)}")

    sizes = []
    for key in SIZES:
        value = table.number(key)
        if value < least[key] - TOLERANCE_UM:
            table.fail(key, f"{value:g} um is under the {least[key]:g} um minimum")
        if not on_grid(value):
            table.fail(key, f"{value:g} um is off the {GRID_UM * 1000:g} nm grid")
        sizes.append(value)
    return sizes[0], sizes[1]
