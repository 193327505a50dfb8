"""Array bench decks of kr_miller_8x8"""

from __future__ import annotations

from pathlib import Path

from .. import render
from . import timestep
from .cell import tidy
from .sequence import (CELL, DRIVE_NS, FAR_COLUMN, FAR_ROW, PRECHARGE_NS, PROBE_LEAD_NS, SIZE, START_NS,
                       STROBE_BEFORE_NS, WORD_LINE_FALL_NS, WORD_LINE_NS, Sequence, pattern_sequence, plain,
                       write_time_sequence)

NAMES = ("write_time", "pattern")
SUFFIX = ".sp"

# source resistance of the bench's bit-line drivers
DRIVER_OHM = 100


def _points(changes, edge_ns):
    """PWL points of a level that starts at changes[0][1] and steps at each (time, level)"""
    points = [(0, changes[0][1])]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append((plain(round(time, 6)), level))
        points.append((plain(round(time + edge_ns, 6)), new))
        level = new
    return points


def sources(sequence: Sequence, edge_ns: float) -> dict[str, list[tuple[float, float]]]:
    """PWL points of every control source, as fractions of vdd"""
    enable = [(0.0, 1)]
    data = {f"{net}{column}": [(0.0, 1)] for net in ("bl", "blb") for column in range(SIZE)}
    word = {f"wl{row}": [(0.0, 0)] for row in range(SIZE)}

    for cycle in sequence.cycles:
        # drivers carry the data of a write, or let go of the bit lines for a read
        if cycle.kind == "write":
            for column, bit in enumerate(cycle.bits):
                data[f"bl{column}"].append((cycle.at(DRIVE_NS), bit))
                data[f"blb{column}"].append((cycle.at(DRIVE_NS), 1 - bit))
                data[f"bl{column}"].append((cycle.at(PRECHARGE_NS), 1))
                data[f"blb{column}"].append((cycle.at(PRECHARGE_NS), 1))
        else:
            enable.append((cycle.at(DRIVE_NS), 0))
            enable.append((cycle.at(PRECHARGE_NS), 1))

        # one word line a cycle
        word[f"wl{cycle.row}"].append((cycle.at(WORD_LINE_NS), 1))
        word[f"wl{cycle.row}"].append((cycle.at(WORD_LINE_FALL_NS), 0))

    found = {"enable": _points(enable, edge_ns)}
    found.update({name: _points(changes, edge_ns) for name, changes in data.items()})
    found.update({name: _points(changes, edge_ns) for name, changes in word.items()})
    return found


def context(specification, source: str) -> dict:
    """Values that the array templates read"""
    acceptance = specification.acceptance
    edge_ns = acceptance.word_line_edge_ps / 1000
    sequences = {"write_time": write_time_sequence(acceptance), "pattern": pattern_sequence(acceptance)}
    return {
        "source": source,
        "cell": CELL,
        "size": SIZE,
        "far_row": FAR_ROW,
        "far_column": FAR_COLUMN,
        "sequences": sequences,
        "points": {name: sources(sequence, edge_ns) for name, sequence in sequences.items()},
        "driver_ohm": DRIVER_OHM,
        "start_probe_ns": plain(START_NS - PROBE_LEAD_NS),
        "cycle_probe_ns": plain(acceptance.pattern_cycle_ns - PROBE_LEAD_NS),
        "before_probe_ns": plain(WORD_LINE_NS - PROBE_LEAD_NS),
        "strobe_ns": plain(round(WORD_LINE_FALL_NS - STROBE_BEFORE_NS, 6)),
        "word_line_ns": plain(WORD_LINE_NS),
    }


def deck(name: str, specification, source: str, **changes) -> str:
    """Render one array bench deck, with some template values changed for a study or a test"""
    if name not in NAMES:
        raise KeyError(f"no array bench {name!r}, the array benches are {', '.join(NAMES)}")
    values = context(specification, source) | timestep.tran(name)
    unknown = set(changes) - set(values)
    if unknown:
        raise KeyError(f"no template value {', '.join(sorted(unknown))}")
    values.update(changes)
    return tidy(render.template(f"benches/{name}.sp.j2").render(**values))


def lone_deck(specification, source: str, resistance_ohm: float, wiring_ff: float) -> str:
    """Render the write_time bench on lone cells of row 0 behind a lumped word line"""
    values = context(specification, source) | timestep.tran("write_time")
    values.update(word_line_ohm=plain(round(resistance_ohm, 3)), word_line_ff=plain(round(wiring_ff, 4)))
    return tidy(render.template("benches/write_time_lone.sp.j2").render(**values))


def write(specification, source: str, folder: Path | str) -> list[Path]:
    """Render every array bench deck into a folder"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in NAMES:
        path = folder / f"{name}{SUFFIX}"
        path.write_text(deck(name, specification, source))
        paths.append(path)
    return paths
