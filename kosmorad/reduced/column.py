"""Capacitance of one bit line of an extracted array, and of a dummy column that stands for it"""

from __future__ import annotations

import re
from pathlib import Path

from .. import render
from ..benches.cell import tidy
from ..benches.readout import number
from ..kit import SimulationError, run
from ..layout import array
from .place import Place
from .terminal import FREQUENCY, Terminal
from .wiring import ArrayWiring

VALUE = re.compile(r"^column (\S+): (\S+)\s*$")


def dummy_ff(wiring: ArrayWiring, measured: Terminal, kind: str, rows: int) -> float:
    """Total capacitance of a column of dummy cells on one line, fF"""
    return rows * (wiring.kind(kind).total_ff + measured.line_ff)


def deck(place: Place, netlist: Path | str, subckt: str, line: str, bias: float) -> str:
    size = array.SIZES[subckt]
    bit_lines = [f"bl{column}" for column in range(size)] + [f"blb{column}" for column in range(size)]
    word_lines = [f"wl{row}" for row in range(size)]
    return tidy(render.template("reduced/column.sp.j2").render(
        place=place, netlist=Path(netlist).resolve(), subckt=subckt, size=size, measured=line.lower(),
        ports=bit_lines + word_lines + ["vdd", "vss"], bit_lines=bit_lines, word_lines=word_lines, bias=bias,
        frequency=FREQUENCY))


def parse(text: str, line: str) -> float:
    found = None
    for row in text.splitlines():
        if match := VALUE.match(row):
            if match.group(1) != line.lower():
                raise SimulationError(f"the AC run printed {match.group(1)}, expected {line.lower()}")
            found = number(match.group(2), row, SimulationError)
        elif row.startswith("column "):
            raise SimulationError(f"unparsed line {row.strip()!r}")
    if found is None:
        raise SimulationError(f"the AC run printed no capacitance of {line}")
    if found <= 0:
        raise SimulationError(f"capacitance of {found:g} fF on {line}")
    return found


def extracted_ff(place: Place, netlist: Path | str, subckt: str, line: str, bias: float, folder: Path | str) -> float:
    """Capacitance of one bit line of an extracted array by an AC run, every cell in the checkerboard, fF"""
    return parse(run(deck(place, netlist, subckt, line, bias), folder), line)
