"""Figures of the array benches from what their decks printed"""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from .sequence import FAR_COLUMN, PATTERNS, SIZE, Sequence, pattern_sequence, write_time_sequence

LOG = "run.log"

# a state counts when q and qb lie this share of the supply apart, as in the bit-cell benches
STATE_SHARE = 0.8

# least bit-line split that a sense amplifier resolves with margin for its offset
SPLIT_MIN_MV = 200

ROW = re.compile(r"^(\w+) (start|stored \d+|read \d+) row (\d+):((?:\s+\S+)*)\s*$")
SUPPLY = re.compile(r"^(\w+) supply: (\S+)\s*$")
WRITE = re.compile(r"^write_time write (\d+) to ([01]): before (\S+) after (\S+) flip (\S+)\s*$")


class ReadoutError(ValueError):
    """A read-out that is missing, garbled or incomplete"""


@dataclass
class Readout:
    """What one run of an array bench printed"""

    supply: float
    rows: dict[tuple[str, int], tuple[float, ...]]
    writes: dict[int, tuple[int, float, float, float]]


def number(text: str, line: str, error: type[Exception] = ReadoutError) -> float:
    """A finite number printed in a line, or the given error naming the line"""
    try:
        value = float(text)
    except ValueError:
        raise error(f"not a number {text!r} in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise error(f"not a finite value {text!r} in {line.strip()!r}")
    return value


def parse(text: str, bench: str) -> Readout:
    """Every line of the bench, each of which must parse"""
    supply = None
    rows = {}
    writes = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        if match := SUPPLY.match(line):
            supply = number(match.group(2), line)
        elif match := ROW.match(line):
            values = tuple(number(field, line) for field in match.group(4).split())
            if len(values) != SIZE:
                raise ReadoutError(f"{len(values)} values, a row has {SIZE}: {line.strip()!r}")
            key = (match.group(2), int(match.group(3)))
            if key in rows:
                raise ReadoutError(f"{key[0]} row {key[1]} printed twice")
            rows[key] = values
        elif match := WRITE.match(line):
            index = int(match.group(1))
            writes[index] = (int(match.group(2)), *(number(field, line) for field in match.groups()[2:]))
        else:
            raise ReadoutError(f"unparsed line {line.strip()!r}")
    if supply is None:
        raise ReadoutError(f"no '{bench} supply' line, the run printed nothing of its own")
    if supply <= 0:
        raise ReadoutError(f"supply {supply:g} V")
    return Readout(supply, rows, writes)


def read(folder: Path | str, bench: str) -> Readout:
    return parse(spec.read_text(Path(folder) / LOG, ReadoutError, "run log not found"), bench)


def stored(difference: float, supply: float) -> int | None:
    """The bit that q less qb shows, or None for neither state"""
    if difference >= STATE_SHARE * supply:
        return 1
    if difference <= -STATE_SHARE * supply:
        return 0
    return None


def sensed(split_v: float) -> int | None:
    """The bit that a bit-line split reads, or None for no clear split"""
    if split_v * 1000 >= SPLIT_MIN_MV:
        return 1
    if split_v * 1000 <= -SPLIT_MIN_MV:
        return 0
    return None


def _row(readout: Readout, label: str, row: int) -> tuple[float, ...]:
    try:
        return readout.rows[(label, row)]
    except KeyError:
        raise ReadoutError(f"no {label} row {row} in the read-out") from None


def off_pattern(readout: Readout, label: str, bits, rows=range(SIZE)) -> list[tuple[int, int, float]]:
    """Cells of the given rows whose state is not the pattern's, with q less qb"""
    found = []
    for row in rows:
        for column, difference in enumerate(_row(readout, label, row)):
            if stored(difference, readout.supply) != bits[row][column]:
                found.append((row, column, difference))
    return found


def _start(readout: Readout, bench: str, sequence: Sequence, rows=range(SIZE)) -> list[str]:
    """Lines on the start state, and the reason for no figure when a cell did not start there"""
    off = off_pattern(readout, "start", sequence.start, rows)
    if off:
        cells = ", ".join(f"row {row} column {column} at {difference:+.3f} V" for row, column, difference in off)
        raise ReadoutError(f"{len(off)} cells did not start in the {sequence.start_label} ({cells}), no figure")
    total = len(rows) * SIZE
    return [f"{bench}: started in the {sequence.start_label}, {total} of {total} cells"]


@dataclass
class Count:
    """Bits read wrong in a pattern bench run"""

    errors: int
    least_split_mv: float
    wrong: list[str]
    stored_errors: int


def count(readout: Readout, sequence: Sequence) -> Count:
    """Bits read wrong, a read with no clear split counted wrong, and the second reading of the stored bits"""
    errors = 0
    least = math.inf
    wrong = []
    reads = [cycle for cycle in sequence.cycles if cycle.kind == "read"]
    if not reads:
        raise ReadoutError("the sequence has no read")
    for index, cycle in enumerate(reads):
        splits = _row(readout, f"read {index}", cycle.row)
        for column, split in enumerate(splits):
            least = min(least, abs(split) * 1000)
            bit = sensed(split)
            if bit != cycle.bits[column]:
                errors += 1
                wrong.append(f"read {index} row {cycle.row} column {column}: expected {cycle.bits[column]}, "
                             f"split {split * 1000:+.1f} mV")

    # second reading: q of every cell at the end of each pattern
    stored_errors = 0
    ends = [cycle for cycle in reads if cycle.row == SIZE - 1]
    for index, cycle in enumerate(ends):
        bits = next(bits for label, bits in PATTERNS if label == cycle.label)
        stored_errors += len(off_pattern(readout, f"stored {index}", bits))
    return Count(errors, least, wrong, stored_errors)


def pattern(readout: Readout, sequence: Sequence) -> list[str]:
    """Lines that the pattern bench's post script prints, the figure last"""
    lines = _start(readout, "pattern", sequence)
    result = count(readout, sequence)
    lines += [f"pattern: {line}" for line in result.wrong]
    bits = sum(len(cycle.bits) for cycle in sequence.cycles if cycle.kind == "read")
    lines.append(f"pattern: {bits} bits read, {result.errors} wrong, least split {result.least_split_mv:.1f} mV "
                 f"against {SPLIT_MIN_MV} mV")
    lines.append(f"pattern: second reading, {result.stored_errors} cells off their pattern at the end of a pattern")
    lines.append(f"bit_errors = {result.errors}")
    return lines


def flips(readout: Readout, sequence: Sequence, rows=range(SIZE)) -> tuple[list[str], list[float]]:
    """Lines on the start state and each timed write, and the write times in ns"""
    lines = _start(readout, "write_time", sequence, rows)
    timed = [cycle for cycle in sequence.cycles if cycle.timed]
    found = []
    for index, cycle in enumerate(timed):
        if index not in readout.writes:
            raise ReadoutError(f"no line on timed write {index}")
        value, before, after, flip = readout.writes[index]
        expected = cycle.bits[FAR_COLUMN]
        if value != expected:
            raise ReadoutError(f"timed write {index} wrote {value}, the sequence writes {expected}")
        if stored(before, readout.supply) != 1 - expected:
            raise ReadoutError(f"the far cell did not start write {index} opposite to {expected} "
                               f"(q less qb {before:+.3f} V), no figure")
        if stored(after, readout.supply) != expected:
            raise ReadoutError(f"write {index} left the far cell at q less qb {after:+.3f} V, not {expected}, no figure")
        if flip <= 0:
            raise ReadoutError(f"write {index} crossed {flip:g} ns after the word line, before it rose")
        lines.append(f"write_time: write {index} to {expected}, far cell from {before:+.3f} V to {after:+.3f} V, "
                     f"flip {flip:.4f} ns")
        found.append(flip)
    extra = sorted(set(readout.writes) - set(range(len(timed))))
    if extra:
        raise ReadoutError(f"lines on timed writes {extra}, the sequence times {len(timed)}")
    return lines, found


def write_time(readout: Readout, sequence: Sequence, rows=range(SIZE)) -> list[str]:
    """Lines that the write_time bench's post script prints, the slower write last"""
    lines, found = flips(readout, sequence, rows)
    return lines + [f"flip_ns = {max(found):.4f}"]


BENCHES = {"pattern": (pattern, pattern_sequence), "write_time": (write_time, write_time_sequence)}


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m kosmorad.benches.readout {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    judge, sequence = BENCHES[bench]
    try:
        lines = judge(read(folder, bench), sequence(spec.load(Path.cwd()).acceptance))
    except (ReadoutError, spec.SpecError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
