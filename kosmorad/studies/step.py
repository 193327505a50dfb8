"""Time step of the array benches held once against a run at a fifth of it"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..benches import arrays, readout, sequence, spice

NETLIST = Path("build") / "extracted" / "kr_miller_8x8.spice"
FOLDER = Path("build") / "step"
FINE_PS = 10
CORNER = "ss_hot"

# design review R26: least split and write time within 5 %, bit errors equal
AGREEMENT = 0.05

# a run at 10 ps takes about five times one at 50 ps, about 20 min for the pattern bench
FINE_TIMEOUT_S = 3600


@dataclass(frozen=True)
class Figures:
    """What the step changes: bits read wrong, the least bit-line split and the write time"""

    bit_errors: int
    least_split_mv: float
    flip_ns: float


def compare(fine: Figures, coarse: Figures) -> list[str]:
    """Misses of the coarse step against the fine one, none when it holds"""
    misses = []
    if coarse.bit_errors != fine.bit_errors:
        misses.append(f"bit errors {coarse.bit_errors} at the bench step, {fine.bit_errors} at {FINE_PS} ps")
    for name, unit in (("least_split_mv", "mV"), ("flip_ns", "ns")):
        low, high = getattr(fine, name), getattr(coarse, name)
        if abs(high - low) > AGREEMENT * abs(low):
            misses.append(f"{name} {high:g} {unit} at the bench step, {low:g} {unit} at {FINE_PS} ps, "
                          f"more than {AGREEMENT:.0%} apart")
    return misses


def measure(specification, conditions, step_ps: int, folder: Path, netlist: Path, timeout_s: float) -> Figures:
    """Run both array benches at one step and read their figures"""
    source = spec.ACCEPTANCE.as_posix()
    found = {}
    for name in arrays.NAMES:
        text = arrays.deck(name, specification, source, step_ps=step_ps)
        output = spice.run_deck(text, netlist, conditions, folder / f"{step_ps}ps" / name, timeout_s)
        found[name] = readout.parse(output, name)
    acceptance = specification.acceptance
    _, times = readout.flips(found["write_time"], sequence.write_time_sequence(acceptance))
    counted = readout.count(found["pattern"], sequence.pattern_sequence(acceptance))
    return Figures(counted.errors, counted.least_split_mv, max(times))


def run(root: Path, corner: str = CORNER, workers: int = 2) -> int:
    specification = spec.load(root)
    place = specification.corner(corner)
    conditions = spice.Conditions(place.process, place.temp, place.vdd, place.res, place.cap)
    netlist = root / NETLIST
    if not netlist.is_file():
        raise spice.SimulationError(f"{netlist} is missing; run make extract first")
    print(f"step-check: both array benches at {FINE_PS} ps and {arrays.STEP_PS} ps at {corner}, "
          f"the {FINE_PS} ps pattern run takes about 20 min")
    jobs = [lambda step=step, limit=limit: measure(specification, conditions, step, root / FOLDER, netlist, limit)
            for step, limit in ((FINE_PS, FINE_TIMEOUT_S), (arrays.STEP_PS, spice.TIMEOUT_S))]
    fine, coarse = spice.run_all(jobs, workers)
    for step, figures in ((FINE_PS, fine), (arrays.STEP_PS, coarse)):
        print(f"step-check: {step} ps, {figures.bit_errors} bits wrong, least split {figures.least_split_mv:.1f} mV, "
              f"write time {figures.flip_ns:.4f} ns")
    misses = compare(fine, coarse)
    for miss in misses:
        print(f"step-check: {miss}")
    if not misses:
        print(f"step-check: the {arrays.STEP_PS} ps step holds against {FINE_PS} ps at {corner}")
    return 1 if misses else 0
