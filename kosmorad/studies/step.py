"""Time steps of the array benches held once against a run at 10 ps"""

from __future__ import annotations

import os
from dataclasses import dataclass, fields
from pathlib import Path

from .. import spec
from ..benches import arrays, readout, sequence, spice, timestep
from ..reduced import bench as reduced_bench, place as reduced_place

ARRAY_NETLIST = Path("build") / "extracted" / "kr_miller_8x8.spice"
REDUCED_NETLIST = reduced_bench.EXTRACTED / f"{reduced_bench.FULL}.spice"
FOLDER = Path("build") / "step"
FINE_PS = 10
CORNER = "ss_hot"

# design review R35: bit errors equal, every other figure within 1 %
AGREEMENT = 0.01

# a pattern run at 10 ps takes about 16 min on one core
FINE_TIMEOUT_S = 3600

UNITS = {"least_split_mv": "mV", "flip_ns": "ns", "full_delay_ns": "ns", "model_delay_ns": "ns"}


@dataclass(frozen=True)
class Figures:
    """What the step changes: bits read wrong, the least bit-line split, the write time and both reduced delays"""

    bit_errors: int
    least_split_mv: float
    flip_ns: float
    full_delay_ns: float
    model_delay_ns: float


def compare(fine: Figures, coarse: Figures) -> list[str]:
    """Misses of the benches' own steps against the fine step, none when they hold"""
    misses = []
    if coarse.bit_errors != fine.bit_errors:
        misses.append(f"bit errors {coarse.bit_errors} at the bench step, {fine.bit_errors} at {FINE_PS} ps")
    for name, unit in UNITS.items():
        low, high = getattr(fine, name), getattr(coarse, name)
        if abs(high - low) > AGREEMENT * abs(low):
            misses.append(f"{name} {high:g} {unit} at the bench step, {low:g} {unit} at {FINE_PS} ps, "
                          f"more than {AGREEMENT:.0%} apart")
    return misses


def steps(fine: bool, bench: str) -> dict[str, int]:
    """Print and largest step of a bench, both 10 ps for the fine run"""
    if fine:
        return timestep.tran(bench, FINE_PS, FINE_PS)
    return timestep.tran(bench)


def array_figures(name: str, specification, conditions, fine: bool, folder: Path, netlist: Path,
                  timeout_s: float) -> dict[str, float]:
    """Run one bench of the 8x8 and read its figures"""
    text = arrays.deck(name, specification, spec.ACCEPTANCE.as_posix(), **steps(fine, name))
    found = readout.parse(spice.run_deck(text, netlist, conditions, folder / name, timeout_s), name)
    acceptance = specification.acceptance
    if name == "write_time":
        _, times = readout.flips(found, sequence.write_time_sequence(acceptance))
        return {"flip_ns": max(times)}
    counted = readout.count(found, sequence.pattern_sequence(acceptance))
    return {"bit_errors": counted.errors, "least_split_mv": counted.least_split_mv}


def reduced_figures(root: Path, place, fine: bool, folder: Path, timeout_s: float) -> dict[str, float]:
    """Run the reduced bench and read the delay of both sides"""
    comparison = reduced_bench.compare(root, place, root / REDUCED_NETLIST, folder / "reduced",
                                       timeout_s=timeout_s, **steps(fine, "reduced"))
    return {"full_delay_ns": comparison.full.delay_ns, "model_delay_ns": comparison.model.delay_ns}


def label(fine: bool) -> str:
    if fine:
        return f"{FINE_PS} ps"
    return "bench steps (" + ", ".join(f"{name} {largest} ps" for name, largest in timestep.LARGEST_PS.items()) + ")"


def run(root: Path, corner: str = CORNER, workers: int | None = None) -> int:
    root = Path(root)
    specification = spec.load(root)
    found = specification.corner(corner)
    conditions = spice.Conditions(found.process, found.temp, found.vdd, found.res, found.cap)
    place = reduced_place.from_conditions(f"{corner} at {found.temp:g} C", conditions)
    for netlist in (root / ARRAY_NETLIST, root / REDUCED_NETLIST):
        if not netlist.is_file():
            raise spice.SimulationError(f"{netlist} is missing; run make extract first")

    # Run every bench at both steps, one worker a run
    jobs, keys = [], []
    for fine in (True, False):
        folder = root / FOLDER / ("fine" if fine else "bench")
        limit = FINE_TIMEOUT_S if fine else spice.TIMEOUT_S
        for name in arrays.NAMES:
            jobs.append(lambda name=name, fine=fine, folder=folder, limit=limit: array_figures(
                name, specification, conditions, fine, folder, root / ARRAY_NETLIST, limit))
            keys.append(fine)
        jobs.append(lambda fine=fine, folder=folder, limit=limit: reduced_figures(root, place, fine, folder, limit))
        keys.append(fine)
    print(f"step-check: write_time, pattern and reduced at {label(True)} and at their {label(False)} at {corner}, "
          f"the {FINE_PS} ps pattern run takes about 16 min")
    results = spice.run_all(jobs, workers or min(len(jobs), os.cpu_count() or 1))

    # Gather the figures of each step
    gathered = {True: {}, False: {}}
    for fine, values in zip(keys, results):
        gathered[fine].update(values)
    fine, coarse = (Figures(**gathered[key]) for key in (True, False))
    for key, figures in ((True, fine), (False, coarse)):
        text = ", ".join(f"{field.name} {getattr(figures, field.name):g}" for field in fields(Figures))
        print(f"step-check: {label(key)}: {text}")
    misses = compare(fine, coarse)
    for miss in misses:
        print(f"step-check: {miss}")
    if not misses:
        print(f"step-check: the bench steps hold against {FINE_PS} ps at {corner}")
    return 1 if misses else 0
