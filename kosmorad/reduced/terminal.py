"""Pass-gate terminal capacitance from a one-device AC run"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import render
from ..benches.cell import tidy
from ..benches.readout import number
from ..kit import SimulationError, run
from ..sizing.evaluation import piece_net
from .place import Place
from .wiring import LONE, WiringError, read

# frequency of the AC run, far below any pole of a lone device
FREQUENCY = "10meg"

# word-line levels for the gate capacitance, as shares of vdd
LEVELS = 5

LINE = re.compile(r"^terminal line_ff: (\S+)\s*$")
GATE = re.compile(r"^terminal gate (\S+): (\S+)\s*$")


@dataclass(frozen=True)
class PassGate:
    """A pass gate of the extracted cell, the bit-line side first"""

    model: str
    w: float
    l: float
    line_area: float
    line_perimeter: float
    storage_area: float
    storage_perimeter: float


@dataclass(frozen=True)
class Terminal:
    """Capacitance of one pass gate at a bit-line bias, fF"""

    bias: float
    line_ff: float     # at the bit line, gate off, mean of storing 0 and 1
    gate_ff: float     # at the gate, mean over the word line's swing from 0 to vdd


def pass_gate(path: Path | str) -> PassGate:
    """The pass gate on BL of the extracted lone cell, with its drawn drain and source"""
    extraction = read(path)
    for words in extraction.devices:
        if len(words) < 6 or "nfet" not in words[5]:
            continue
        nets = [piece_net(word) for word in words[1:4]]
        if "BL" not in (nets[0], nets[2]):
            continue
        values = {}
        for word in words[6:]:
            key, _, text = word.partition("=")
            try:
                values[key] = float(text)
            except ValueError:
                raise WiringError(f"{extraction.path}: {words[0]} has {word!r}") from None
        try:
            line, storage = ("ad", "pd"), ("as", "ps")
            if nets[2] == "BL":
                line, storage = storage, line
            return PassGate(words[5], values["w"], values["l"], values[line[0]], values[line[1]],
                            values[storage[0]], values[storage[1]])
        except KeyError as error:
            raise WiringError(f"{extraction.path}: {words[0]} gives no {error.args[0]}") from None
    raise WiringError(f"{extraction.path}: no pass gate on BL")


def levels(vdd: float) -> list[float]:
    return [round(vdd * step / (LEVELS - 1), 6) for step in range(LEVELS)]


def deck(place: Place, gate: PassGate, bias: float) -> str:
    return tidy(render.template("reduced/terminal.sp.j2").render(
        cell=LONE, place=place, gate=gate, bias=bias, levels=levels(place.vdd), frequency=FREQUENCY))


def parse(text: str, bias: float, vdd: float) -> Terminal:
    """Terminal capacitance from what the AC run printed; every level must be there"""
    line_ff = None
    gates = {}
    for line in text.splitlines():
        if match := LINE.match(line):
            line_ff = _number(match.group(1), line)
        elif match := GATE.match(line):
            gates[_number(match.group(1), line)] = _number(match.group(2), line)
        elif line.startswith("terminal "):
            raise SimulationError(f"unparsed line {line.strip()!r}")
    if line_ff is None:
        raise SimulationError("the AC run printed no bit-line terminal capacitance")
    expected = levels(vdd)
    missing = [level for level in expected if level not in gates]
    if missing:
        raise SimulationError(f"the AC run printed no gate capacitance at {', '.join(f'{level:g}' for level in missing)} V")

    # charge over the swing divided by the swing, by the trapezoid rule
    values = [gates[level] for level in expected]
    gate_ff = (sum(values) - (values[0] + values[-1]) / 2) / (len(values) - 1)
    for value in (line_ff, gate_ff):
        if value <= 0:
            raise SimulationError(f"terminal capacitance of {value:g} fF")
    return Terminal(bias, line_ff, gate_ff)


def _number(text: str, line: str) -> float:
    return number(text, line, SimulationError)


def measure(place: Place, gate: PassGate, bias: float, folder: Path | str) -> Terminal:
    """Run the AC deck of one pass gate at a bit-line bias"""
    return parse(run(deck(place, gate, bias), folder), bias, place.vdd)
