"""Wiring of the dummy cells, from a cell inside an extracted array"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..sizing.evaluation import joined_lines, piece_net
from ..spec import read_text
from ..studies.wordline import WordLineError, port_resistances, value

# the array that the dummies come from, and the lone cell whose wiring the real cells carry
SOURCE = "kr_miller_4x4"
SOURCE_SIZE = 4
LONE = "kr_miller"

# lines of the source array that stand for each kind, with the line beside them
# Mirrored columns put BL0 at the outline, BLB0 beside BLB1 and BL1 beside BL2 (design review R19)
KINDS = {
    "outer_bl": ("BL0", None),
    "inner_bl": ("BL1", "BL2"),
    "inner_blb": ("BLB0", "BLB1"),
    "word_line": ("WL1", None),
}


class WiringError(ValueError):
    """An extraction that gives no dummy wiring"""


@dataclass(frozen=True)
class LineWiring:
    """Wiring of one line a cell, ohm and fF"""

    line_ohm: float      # along the line from one cell to the next
    branch_ohm: float    # from the line to a device terminal
    ground_ff: float     # to every net but the line beside it
    coupling_ff: float   # to the line beside it

    @property
    def total_ff(self) -> float:
        return self.ground_ff + self.coupling_ff


@dataclass(frozen=True)
class ArrayWiring:
    """Dummy wiring of every kind of line, and the lone cell's own wiring on each port, fF"""

    lines: dict[str, LineWiring]
    lone_ff: dict[str, float]

    def kind(self, name: str) -> LineWiring:
        return self.lines[name]


@dataclass(frozen=True)
class Extraction:
    """Resistors, capacitors and device terminals of a flat extraction, by net"""

    path: Path
    resistors: dict[str, list[tuple[str, str, float]]]
    capacitors: list[tuple[str, str, float]]
    devices: list[list[str]]


def _value(words: list[str], path: Path) -> float:
    return value(words, path, WiringError)


def read(path: Path | str) -> Extraction:
    """Read Magic's flat extraction"""
    path = Path(path)
    text = read_text(path, WiringError, "file not found; run `make extract` first")
    resistors: dict[str, list] = {}
    capacitors = []
    devices = []
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            amount = _value(words, path)
            first, second = piece_net(words[1]), piece_net(words[2])
            if first != second:
                raise WiringError(f"{path}: {words[0]} joins {first} and {second}")
            resistors.setdefault(first, []).append((words[1], words[2], amount))
        elif kind == "C":
            amount = _value(words, path)
            capacitors.append((piece_net(words[1]), piece_net(words[2]), amount * 1e15))
        elif kind == "X":
            devices.append(words)
        else:
            raise WiringError(f"{path}: unexpected element {words[0]}")
    if not capacitors:
        raise WiringError(f"{path}: no wiring capacitor, expected an R-C extraction")
    return Extraction(path, resistors, capacitors, devices)


def capacitance(extraction: Extraction, net: str, neighbour: str | None) -> tuple[float, float]:
    """Capacitance of a net to everything but its neighbour, and to its neighbour, fF"""
    ground = coupling = 0.0
    for first, second, value in extraction.capacitors:
        if (first == net) == (second == net):
            continue
        other = second if first == net else first
        if other == neighbour:
            coupling += value
        else:
            ground += value
    if ground + coupling == 0:
        raise WiringError(f"{extraction.path}: no capacitor on net {net}")
    return ground, coupling


def terminals(extraction: Extraction, net: str) -> set[str]:
    """Pieces of a net at pass-gate terminals: gates of a word line, drains or sources of a bit line"""
    found = set()
    for words in extraction.devices:
        if len(words) < 6 or "nfet" not in words[5]:
            continue
        positions = (2,) if net.startswith("WL") else (1, 3)
        found.update(words[index] for index in positions if piece_net(words[index]) == net)
    if not found:
        raise WiringError(f"{extraction.path}: no pass gate on net {net}")
    return found


def line(extraction: Extraction, net: str, neighbour: str | None, cells: int, per_cell: int = 1) -> LineWiring:
    """Wiring of one line of an array a cell: its resistance by nodal analysis, its capacitance summed"""
    if net not in extraction.resistors:
        raise WiringError(f"{extraction.path}: no resistor on net {net}")
    try:
        found = port_resistances(extraction.resistors[net], net, terminals(extraction, net), extraction.path)
    except WordLineError as error:
        raise WiringError(str(error)) from None
    if len(found) != cells * per_cell:
        raise WiringError(f"{extraction.path}: {len(found)} pass-gate terminals on {net}, expected {cells * per_cell}")
    nearest, farthest = min(found.values()), max(found.values())
    ground, coupling = capacitance(extraction, net, neighbour)
    return LineWiring((farthest - nearest) / (cells - 1), nearest, ground / cells, coupling / cells)


def load(folder: Path | str) -> ArrayWiring:
    """Dummy wiring from the extracted 4x4 and the lone cell's wiring, from a folder of signoff extract"""
    folder = Path(folder)
    source = read(folder / f"{SOURCE}.spice")
    lines = {}
    for kind, (net, neighbour) in KINDS.items():
        lines[kind] = line(source, net, neighbour, SOURCE_SIZE, 2 if net.startswith("WL") else 1)

    # lone cell, every capacitor of each port summed
    lone = read(folder / f"{LONE}.spice")
    lone_ff = {net: sum(capacitance(lone, net, None)) for net in ("BL", "BLB", "WL")}
    return ArrayWiring(lines, lone_ff)
