"""ngspice runs of the bench decks outside sign-off"""

from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import butterfly
from ..kit import TIMEOUT_S, SimulationError, model_library, run

RC_LEVELS = ("low", "high")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
BUTTERFLY_BENCHES = ("hold", "read")

# the [spice] options of signoff/miller.toml (design review R26)
SOLVER = "klu"


@dataclass(frozen=True)
class Conditions:
    """One corner of the kit at one temperature, optionally one mismatch sample"""

    process: str
    temp: float
    vdd: float
    res: str | None = None
    cap: str | None = None
    seed: int | None = None

    def label(self) -> str:
        text = f"{self.process} {self.temp:g} C {self.vdd:g} V"
        if self.res:
            text += f" res {self.res} cap {self.cap}"
        if self.seed is not None:
            text += f" seed {self.seed}"
        return text


def places(specification, row) -> list[tuple[str, Conditions]]:
    """Each corner and temperature at which a row of the specification holds, with its label"""
    found = []
    for name in row.corners:
        corner = specification.corner(name)
        for temp in row.temps or (corner.temp,):
            found.append((f"{name} at {temp:g} C", Conditions(corner.process, temp, corner.vdd, corner.res, corner.cap)))
    return found


def corner_lines(process: str, res: str | None = None, cap: str | None = None) -> list[str]:
    """The lines of one section of the combined library, with absolute includes"""
    library = model_library()
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"model library {library} cannot be read: {error}") from None
    if (res is None) != (cap is None):
        raise ValueError("give both res and cap, or neither")
    for level in (res, cap):
        if level is not None and level not in RC_LEVELS:
            raise ValueError(f"res and cap are low or high, found {level!r}")

    # Cut the section out
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split() == [".lib", process])
    except StopIteration:
        raise ValueError(f"process {process!r} is not a section of {library.name}") from None
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:1] == [".endl"]), None)
    if end is None:
        raise SimulationError(f"section {process} of {library.name} has no .endl")

    # Point includes at the kit and swap in the R and C corner
    section = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        if words[0] == ".include":
            name = words[1]
            if res is not None:
                name = name.replace("parameters_res_nom", f"parameters_res_{res}")
                name = name.replace("parameters_cap_nom", f"parameters_cap_{cap}")
                name = name.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            path = library.parent / name
            if not path.is_file():
                raise SimulationError(f"model file {path} not found")
            section.append(f".include {path}")
        else:
            section.append(line.strip())
    return section


def preamble(conditions: Conditions, options: str = "") -> list[str]:
    """The models, temperature, supply and options that put a deck on a corner"""
    models = corner_lines(conditions.process, conditions.res, conditions.cap)

    # Switch mismatch on for a sample
    if conditions.seed is not None:
        switch = ".PARAM MC_MM_SWITCH=0"
        if switch not in (line.upper() for line in models):
            raise SimulationError(f"section {conditions.process} sets no MC_MM_SWITCH, so a sample would have no mismatch")
        models = [".param MC_MM_SWITCH=1" if line.upper() == switch else line for line in models]
        models.append(f".option seed={conditions.seed}")

    return [*models, f".temp {conditions.temp:g}", f".param vdd={conditions.vdd:g}",
            *([f".options {options}"] if options else [])]


def deck(bench: str, netlist: Path | str, conditions: Conditions, options: str = "") -> str:
    """Put a bench deck on a corner: its title, the models, the cell, then its body"""
    title, _, body = bench.partition("\n")
    return "\n".join([title, *preamble(conditions, options), f".include {Path(netlist).resolve()}", body])


def figures(output: str) -> dict[str, float]:
    """Every 'name = number' line; a line of that shape whose value is no number fails"""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"unparsed figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is {text}")
        found[name] = value
    return found


def bench(name: str, text: str, netlist: Path | str, conditions: Conditions, folder: Path | str) -> dict[str, float]:
    """Run a bench deck and add the margin of a butterfly"""
    folder = Path(folder)
    values = figures(run(deck(text, netlist, conditions), folder))
    if name in BUTTERFLY_BENCHES:
        values["snm_mv"] = butterfly_mv(folder)
    return values


def run_deck(text: str, netlist: Path | str, conditions: Conditions, folder: Path | str,
             timeout_s: float = TIMEOUT_S) -> str:
    """Run an array bench deck with the solver that signoff/miller.toml names, and return what ngspice printed"""
    return run(deck(text, netlist, conditions, options=SOLVER), folder, timeout_s)


def butterfly_mv(folder: Path, prefix: str = "") -> float:
    """Margin of the two transfer curves that a butterfly left in a folder, mV"""
    try:
        curve_q = butterfly.read_curve(folder / f"{prefix}{butterfly.CURVE_Q}")
        curve_qb = butterfly.read_curve(folder / f"{prefix}{butterfly.CURVE_QB}")
    except butterfly.CurveError as error:
        raise SimulationError(str(error)) from None
    return butterfly.snm(curve_q, curve_qb) * 1000


def require(values: dict[str, float], name: str, where: str = "") -> float:
    """One figure that a run must have printed"""
    if name not in values:
        raise SimulationError(f"no figure {name}{' ' + where if where else ''}")
    return values[name]


def run_all(jobs, workers: int):
    """Call each job (a function of no arguments) on a pool of workers, in order"""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: job(), jobs))
