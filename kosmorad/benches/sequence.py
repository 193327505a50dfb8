"""Cycles of the array benches of kr_miller_8x8, shared by their decks and their read-outs"""

from __future__ import annotations

from dataclasses import dataclass

CELL = "kr_miller_8x8"
SIZE = 8

# the far cell of the driven row, at the end of the word line away from its pin
FAR_ROW = 0
FAR_COLUMN = SIZE - 1

# times within a cycle, ns from its start
DRIVE_NS = 0.5
WORD_LINE_NS = 1.0
WORD_LINE_FALL_NS = 6.0
PRECHARGE_NS = 7.0

# strobe one edge before the word line falls
STROBE_BEFORE_NS = 0.1

# probe a state this long before the edge or the cycle end that follows it
PROBE_LEAD_NS = 0.1

# start phase before the first cycle
START_NS = 2.0


def plain(value: float) -> int | float:
    """Write whole numbers without a decimal point"""
    return int(value) if float(value).is_integer() else value


class BenchError(ValueError):
    """A bench that the acceptance table cannot give"""


@dataclass(frozen=True)
class Cycle:
    """One cycle of a bench: a write or a read of one row"""

    kind: str
    row: int
    bits: tuple[int, ...]
    start_ns: float
    label: str = ""
    timed: bool = False

    def at(self, offset_ns: float) -> float:
        return plain(round(self.start_ns + offset_ns, 6))


def checkerboard(row: int, column: int) -> int:
    """Bit of the checkerboard, cell (0, 0) storing 0"""
    return (row + column) % 2


def grid(inverse: bool = False) -> tuple[tuple[int, ...], ...]:
    """The checkerboard or its inverse, row by row"""
    return tuple(tuple(checkerboard(row, column) ^ int(inverse) for column in range(SIZE)) for row in range(SIZE))


PATTERNS = (("checkerboard", grid()), ("inverse checkerboard", grid(inverse=True)))


@dataclass(frozen=True)
class Sequence:
    """Start state and cycles of one bench"""

    start_label: str
    start: tuple[tuple[int, ...], ...]
    cycles: tuple[Cycle, ...]
    cycle_ns: float

    @property
    def stop_ns(self) -> float:
        return plain(round(START_NS + len(self.cycles) * self.cycle_ns, 6))


def pattern_sequence(acceptance) -> Sequence:
    """Both patterns, each written a row a cycle and read back a row a cycle"""
    cycle_ns = acceptance.pattern_cycle_ns
    if acceptance.pattern_cycles_per_pattern != 2 * SIZE:
        raise BenchError(f"{acceptance.pattern_cycles_per_pattern} cycles a pattern, the 8x8 takes "
                         f"{SIZE} writes and {SIZE} reads")

    # start in the inverse of the first pattern, so every write flips every cell
    cycles = []
    for label, bits in PATTERNS:
        for kind in ("write", "read"):
            for row in range(SIZE):
                start = START_NS + len(cycles) * cycle_ns
                cycles.append(Cycle(kind, row, bits[row], round(start, 6), label))
    return Sequence(PATTERNS[1][0], PATTERNS[1][1], tuple(cycles), cycle_ns)


def write_time_sequence(acceptance) -> Sequence:
    """Row 0 written to the inverse checkerboard, then timed writes to each value of the far cell"""
    cycle_ns = acceptance.pattern_cycle_ns
    writes = ((PATTERNS[1], False), (PATTERNS[0], True), (PATTERNS[1], True))
    cycles = tuple(Cycle("write", FAR_ROW, bits[FAR_ROW], round(START_NS + index * cycle_ns, 6), label, timed)
                   for index, ((label, bits), timed) in enumerate(writes))
    return Sequence(PATTERNS[0][0], PATTERNS[0][1], cycles, cycle_ns)
