"""Dummy-matrix model of an R x C array of kr_miller"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import render
from .terminal import Terminal
from .wiring import LONE, ArrayWiring

# the study splits its blocks at 256 lines a side; the flip-row study goes to 4,096 rows
MAX_ROWS = 4096
MAX_COLUMNS = 256


class ModelError(ValueError):
    """A model that cannot be written"""


@dataclass(frozen=True)
class Line:
    """One bit line of the model, drawn cell by cell on a selected column or lumped on any other"""

    net: str
    column: int
    kind: str
    neighbour: str | None
    ladder: bool


def name(rows: int, columns: int) -> str:
    return f"kr_miller_reduced_{rows}x{columns}"


def check(rows: int, columns: int) -> None:
    """Refuse a count that the model cannot hold"""
    for count, what, most in ((rows, "rows", MAX_ROWS), (columns, "columns", MAX_COLUMNS)):
        if isinstance(count, bool) or not isinstance(count, int):
            raise ModelError(f"{what} must be a whole number, not {count!r}")
        if count < 2:
            raise ModelError(f"a model needs at least 2 {what}, not {count}; the real cells sit at both ends")
        if count > most:
            raise ModelError(f"a model holds at most {most} {what}, not {count}")
    if columns % 2:
        raise ModelError(f"columns mirror in pairs, so the count must be even, not {columns}")


def neighbour(net: str, column: int, columns: int) -> str | None:
    """The line of the same kind beside a bit line, where mirrored columns put it"""
    if net == "BLB":
        return f"BLB{column + 1 if column % 2 == 0 else column - 1}"
    other = column - 1 if column % 2 == 0 else column + 1
    return f"BL{other}" if 0 <= other < columns else None


def lines(columns: int) -> list[Line]:
    found = []
    for column in range(columns):
        for net in ("BL", "BLB"):
            beside = neighbour(net, column, columns)
            kind = "inner_blb" if net == "BLB" else ("inner_bl" if beside else "outer_bl")
            found.append(Line(f"{net}{column}", column, kind, beside, column in (0, columns - 1)))
    return found


def ports(rows: int, columns: int) -> list[str]:
    """Every bit line, the two selected word lines, the lumped word lines, the supplies"""
    return ([f"BL{column}" for column in range(columns)] + [f"BLB{column}" for column in range(columns)]
            + ["WL0", f"WL{rows - 1}", "WLU", "VDD", "VSS"])


def netlist(rows: int, columns: int, wiring: ArrayWiring, terminal: Terminal, source: str) -> str:
    """The model's subcircuit, the extracted kr_miller at its four corners"""
    check(rows, columns)
    selected_rows = (0, rows - 1)
    selected_columns = (0, columns - 1)
    word = wiring.kind("word_line")
    return render.template("reduced/model.spice.j2").render(
        name=name(rows, columns), cell=LONE, rows=rows, columns=columns, ports=ports(rows, columns),
        lines=lines(columns), selected_rows=selected_rows, selected_columns=selected_columns,
        wiring=wiring, word=word, terminal=terminal, source=source,
        real={(row, column) for row in selected_rows for column in selected_columns},
        lumped_word_ff=(rows - 2) * columns * (word.ground_ff + 2 * terminal.gate_ff),
        ff=lambda value: f"{value:.5g}f", ohm=lambda value: f"{value:.5g}")


def write(rows: int, columns: int, wiring: ArrayWiring, terminal: Terminal, source: str, path: Path | str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(rows, columns, wiring, terminal, source))
    return path
