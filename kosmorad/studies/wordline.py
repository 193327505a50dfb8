"""Lumped word line of an extracted array, for the lone-cell write-time check"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..sizing.evaluation import joined_lines, piece_net
from ..spec import read_text


class WordLineError(ValueError):
    """An extraction that gives no lumped word line"""


@dataclass(frozen=True)
class WordLine:
    """Wiring of one word line: resistance from its port to a cell's pass gates, and its whole capacitance"""

    resistance_ohm: float
    wiring_ff: float
    gates: int


def value(words: list[str], path: Path, error: type[Exception] = WordLineError) -> float:
    """The value of a resistor or capacitor line, a plain number of at least zero"""
    if len(words) < 4:
        raise error(f"{path}: {words[0]} has no value")
    try:
        found = float(words[3])
    except ValueError:
        raise error(f"{path}: {words[0]} has the value {words[3]!r}, expected a plain number") from None
    if not math.isfinite(found) or found < 0:
        raise error(f"{path}: {words[0]} has the value {words[3]!r}")
    return found


def port_resistances(resistors, net: str, targets, path: Path | str) -> dict[str, float]:
    """Resistance from a net's port to each target piece, by nodal analysis with the port grounded"""
    pieces = {net}
    for first, second, _ in resistors:
        pieces.update((first, second))
    order = sorted(pieces - {net})
    index = {piece: number for number, piece in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for first, second, ohms in resistors:
        if ohms <= 0:
            raise WordLineError(f"{path}: resistor of {ohms:g} ohm on net {net}")
        conductance = 1 / ohms
        for a, b in ((first, second), (second, first)):
            if a in index:
                matrix[index[a], index[a]] += conductance
                if b in index:
                    matrix[index[a], index[b]] -= conductance
    found = {}
    for target in targets:
        if target == net:
            found[target] = 0.0
            continue
        if target not in index:
            raise WordLineError(f"{path}: piece {target} is joined to {net} by no resistor")
        current = np.zeros(len(order))
        current[index[target]] = 1.0
        try:
            voltage = np.linalg.solve(matrix, current)
        except np.linalg.LinAlgError:
            raise WordLineError(f"{path}: a piece of {net} is joined to its port by no resistor") from None
        found[target] = float(voltage[index[target]])
    return found


def lumped(path: Path | str, net: str, storage: tuple[str, str]) -> WordLine:
    """Lump a word line of Magic's flat extraction: its port to the pass gates on a cell's two storage nets"""
    path = Path(path)
    text = read_text(path, WordLineError, "file not found; run `make extract` first")

    lines = joined_lines(text)

    # resistors and capacitors of the net, gates of the cell's pass gates
    resistors = []
    wiring = 0.0
    gates = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "R" and len(words) >= 3 and piece_net(words[1]) == net == piece_net(words[2]):
            resistors.append((words[1], words[2], value(words, path)))
        elif kind == "C" and len(words) >= 3 and (piece_net(words[1]) == net) != (piece_net(words[2]) == net):
            wiring += value(words, path)
        elif kind == "X" and len(words) >= 5 and piece_net(words[2]) == net:
            if {piece_net(words[1]), piece_net(words[3])} & set(storage):
                gates.add(words[2])
    if not resistors:
        raise WordLineError(f"{path}: no resistor on net {net}")
    if not gates:
        raise WordLineError(f"{path}: no pass gate between {net} and {' or '.join(storage)}")

    # mean resistance from the port to each gate
    found = port_resistances(resistors, net, gates, path)
    resistance = [found[gate] for gate in sorted(gates)]
    return WordLine(sum(resistance) / len(resistance), wiring * 1e15, len(gates))
