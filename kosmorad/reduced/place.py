"""Where a reduced-model deck runs: signoff's corner header, or a corner of the kit"""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from ..benches import spice


class PlaceError(ValueError):
    """A corner that a deck cannot be put on"""


@dataclass(frozen=True)
class Place:
    """A corner and temperature, and the lines that put a deck there"""

    name: str
    vdd: float
    temp: float
    preamble: tuple[str, ...]


def from_signoff(environ=os.environ) -> Place:
    """The corner of a signoff command, from its environment"""
    try:
        name = environ["SIGNOFF_CORNER"]
        header = Path(environ["SIGNOFF_HEADER"])
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise PlaceError(f"{error.args[0]} is not set; run this through signoff") from None
    except ValueError as error:
        raise PlaceError(f"signoff gave an unreadable supply or temperature: {error}") from None
    if not header.is_file():
        raise PlaceError(f"signoff's header {header} not found")
    return Place(name, vdd, temp, (f".include {header}",))


def from_conditions(name: str, conditions: spice.Conditions) -> Place:
    """A corner of the kit outside signoff, with the solver that signoff/miller.toml names"""
    return Place(name, conditions.vdd, conditions.temp, tuple(spice.preamble(conditions, spice.SOLVER)))


def corners(specification, temps=None) -> list[Place]:
    """Each corner of the specification, at its own temperature or at each of the given ones"""
    found = []
    for corner in specification.corners:
        for temp in temps or (corner.temp,):
            conditions = spice.Conditions(corner.process, temp, corner.vdd, corner.res, corner.cap)
            found.append(from_conditions(f"{corner.name} at {temp:g} C", conditions))
    return found
