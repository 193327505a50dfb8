"""Ports of a cell as its schematic netlist gives them"""

from __future__ import annotations

from pathlib import Path

from ..sizing.evaluation import joined_lines
from ..spec import read_text


class ViewError(ValueError):
    """A view that cannot be written or does not match its cell"""


def subckt(path: Path | str, cell: str) -> list[str]:
    """Ports of a subcircuit in the order of its .subckt line"""
    text = read_text(Path(path), ViewError, "schematic netlist not found; run `make netlist` first")
    for line in joined_lines(text):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise ViewError(f"{path}: subcircuit {cell} has no ports")
            return ports
    raise ViewError(f"{path}: no subcircuit {cell}")


def direction(port: str) -> str:
    """Word lines are inputs, bit lines, storage nodes and supplies both ways"""
    return "in" if port.startswith("WL") else "inout"


def use(port: str) -> str:
    return {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
