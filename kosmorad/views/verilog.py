"""Replay of the pattern bench on the behavioural model of kr_miller_8x8"""

from __future__ import annotations

import subprocess
from pathlib import Path

from .. import render
from ..benches import arrays, readout
from ..benches.sequence import CELL, PROBE_LEAD_NS, SIZE, START_NS, STROBE_BEFORE_NS, WORD_LINE_FALL_NS, \
    Sequence, pattern_sequence, plain
from .ports import ViewError

MODEL = Path("verilog") / f"{CELL}.v"
FOLDER = Path("build") / "verilog"
IVERILOG = "iverilog"
VVP = "vvp"

# set the start state after the supplies and word lines have settled at 0 ns
PRELOAD_NS = 0.1


def _changes(points) -> list[tuple[float, int]]:
    """Each level of a PWL list from the middle of its edge, the first at 0 ns"""
    found = [(0.0, points[0][1])]
    for (start, old), (end, new) in zip(points, points[1:]):
        if new != old:
            found.append((round((start + end) / 2, 6), new))
    return found


def _level_at(changes, time: float) -> int:
    return [level for at, level in changes if at <= time][-1]


def events(sequence: Sequence, edge_ns: float) -> list[tuple[float, str, str]]:
    """Each change of a word line or a bit-line driver as (time, net, 0, 1 or z), from the bench's sources"""
    points = arrays.sources(sequence, edge_ns)
    found = []
    for row in range(SIZE):
        found += [(time, f"wl[{row}]", str(level)) for time, level in _changes(points[f"wl{row}"])[1:]]

    # Drive each bit line to its data while the enable is high, and let go of it otherwise
    enable = _changes(points["enable"])
    for net in ("bl", "blb"):
        for column in range(SIZE):
            data = _changes(points[f"{net}{column}"])
            previous = "1"
            for time in sorted({at for at, _ in enable + data}):
                value = str(_level_at(data, time)) if _level_at(enable, time) else "z"
                if value != previous:
                    found.append((time, f"{net}_drive[{column}]", value))
                    previous = value
    return sorted(found)


def steps(sequence: Sequence, changes: list[tuple[float, str, str]], acceptance) -> list[tuple[float, list[str]]]:
    """The replay's statements grouped by time: drives, strobes and state prints"""
    grouped: dict[float, list[str]] = {}

    def add(time, statement):
        grouped.setdefault(plain(round(time, 6)), []).append(statement)

    for time, net, value in changes:
        add(time, f"{net} = 1'b{value};")

    # Print the start state, each read at its strobe and the stored bits at the end of each pattern
    for row in range(SIZE):
        add(START_NS - PROBE_LEAD_NS, f'show_row("start", {row});')
    reads = [cycle for cycle in sequence.cycles if cycle.kind == "read"]
    for index, cycle in enumerate(reads):
        add(cycle.at(WORD_LINE_FALL_NS - STROBE_BEFORE_NS), f"show_read({index}, {cycle.row});")
    ends = [cycle for cycle in reads if cycle.row == SIZE - 1]
    for index, cycle in enumerate(ends):
        for row in range(SIZE):
            add(cycle.at(acceptance.pattern_cycle_ns - PROBE_LEAD_NS), f'show_row("stored {index}", {row});')
    return sorted(grouped.items())


def testbench(specification, source: str, changes: list[tuple[float, str, str]] | None = None) -> str:
    """Render the replay of the pattern bench, or of the given changes on its cycles"""
    acceptance = specification.acceptance
    sequence = pattern_sequence(acceptance)
    if changes is None:
        changes = events(sequence, acceptance.word_line_edge_ps / 1000)
    return render.template("views/replay.v.j2").render(
        cell=CELL, size=SIZE, source=source, supply=plain(specification.corner("tt").vdd),
        start_label=sequence.start_label, start=sequence.start, preload_ns=PRELOAD_NS,
        steps=steps(sequence, changes, acceptance))


def simulate(model: Path | str, bench: str, folder: Path | str) -> str:
    """Compile the model with the replay in a run folder and return what the replay printed"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = Path(model).resolve()
    if not model.is_file():
        raise ViewError(f"{model} not found")
    (folder / "replay.v").write_text(bench)
    commands = ([IVERILOG, "-g2005", "-o", "replay.vvp", str(model), "replay.v"], [VVP, "-n", "replay.vvp"])
    output = ""
    for command in commands:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise ViewError(f"{command[0]} did not run in {folder}: {error}") from None
        output = result.stdout + result.stderr
        if result.returncode != 0:
            raise ViewError(f"{command[0]} exited with {result.returncode} in {folder}:\n{output.strip()}")
    (folder / "run.log").write_text(output)
    return output


def judge(output: str, specification) -> tuple[list[str], readout.Count]:
    """The pattern bench's read-out of a replay, and its count of bits read wrong"""
    sequence = pattern_sequence(specification.acceptance)
    try:
        found = readout.parse(output, "pattern")
        return readout.pattern(found, sequence), readout.count(found, sequence)
    except readout.ReadoutError as error:
        raise ViewError(f"replay: {error}") from None


def replay(root: Path | str, specification, model: Path | str | None = None) -> tuple[list[str], readout.Count]:
    """Replay the pattern bench on the model and read it out"""
    root = Path(root)
    bench = testbench(specification, "signoff/acceptance.toml")
    output = simulate(model or root / MODEL, bench, root / FOLDER / "pattern")
    return judge(output, specification)
