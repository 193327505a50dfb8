"""Read of the far-corner cell in the extracted 16x16 and in its dummy-matrix model"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import render, spec
from ..benches import timestep
from ..benches.arrays import DRIVER_OHM
from ..benches.cell import tidy
from ..benches.readout import number, stored
from ..benches.sequence import DRIVE_NS, PRECHARGE_NS, PROBE_LEAD_NS, START_NS, WORD_LINE_FALL_NS, WORD_LINE_NS, plain
from ..kit import KitError, SimulationError, run
from . import model, terminal, wiring
from .place import Place, PlaceError, from_signoff

FULL = "kr_miller_16x16"
LUMPED = "kr_miller_lumped"
SIZE = 16
EXTRACTED = Path("build") / "extracted"
LAYOUTS = Path("build") / "gds"

TIMEOUT_S = 1800

SUPPLY = re.compile(r"^reduced supply: (\S+)\s*$")
STATE = re.compile(r"^reduced (start|after) (xr(\d+)c(\d+)): (\S+)\s*$")
DELAY = re.compile(r"^reduced delay: word line (\S+) split (\S+)\s*$")


class BenchError(ValueError):
    """A reduced-bench run that gives no figure"""


@dataclass(frozen=True)
class Read:
    """What one read printed: the bit-line delay where asked, and the far cell's state after the read"""

    delay_ns: float | None
    after: int
    lines: tuple[str, ...]


@dataclass(frozen=True)
class Comparison:
    full: Read
    model: Read
    terminal: terminal.Terminal

    @property
    def error_pct(self) -> float:
        return abs(self.model.delay_ns - self.full.delay_ns) / self.full.delay_ns * 100


def far(rows: int, columns: int) -> tuple[int, int]:
    return rows - 1, columns - 1


def start_bit(row: int, column: int, rows: int, columns: int, bit: int) -> int:
    """A checkerboard that puts the given bit in the far-corner cell"""
    far_row, far_column = far(rows, columns)
    return bit ^ ((row + column + far_row + far_column) % 2)


def far_bit(mode: str) -> int:
    """The far cell reads through its inner line BLB: it stores 1 for the delay, 1 at QB for the flip (R19)"""
    return 1 if mode == "delay" else 0


def sides(side: str, rows: int, columns: int) -> tuple[str, list[str], list[tuple[int, int]]]:
    """Subcircuit, word lines and real cells of a side: the full extraction, the model, or one cell and two capacitors"""
    far_row, far_column = far(rows, columns)
    if side == "full":
        return (f"kr_miller_{rows}x{columns}", [f"wl{row}" for row in range(rows)],
                [(row, column) for row in range(rows) for column in range(columns)])
    if side == "model":
        return (model.name(rows, columns), ["wl0", f"wl{far_row}", "wlu"],
                [(row, column) for row in (0, far_row) for column in (0, far_column)])
    if side == "lumped" and rows == columns == 1:
        return LUMPED, ["wl0"], [(0, 0)]
    raise BenchError(f"no side {side!r} of {rows} x {columns}, the sides are full, model and lumped (1 x 1)")


def deck(mode: str, side: str, place: Place, rows: int, columns: int, includes: list[str], edge_ns: float,
         source: str, print_ps: int | None = None, largest_ps: int | None = None) -> str:
    """Render one read deck, on the full extraction or on the model, both sides at the same steps"""
    if mode not in ("delay", "flip"):
        raise BenchError(f"no reduced mode {mode!r}")
    far_row, far_column = far(rows, columns)
    bit = far_bit(mode)
    bit_lines = [f"bl{column}" for column in range(columns)] + [f"blb{column}" for column in range(columns)]
    subckt, word_lines, cells = sides(side, rows, columns)

    # the flip precharges the far cell's inner line to the opposite of the 1 behind it
    levels = {line: 1 for line in bit_lines}
    if mode == "flip":
        levels[f"blb{far_column}"] = 0

    start = [(f"xr{row}c{column}", start_bit(row, column, rows, columns, bit)) for row, column in cells]
    return tidy(render.template("reduced/read.sp.j2").render(
        mode=mode, side=side, place=place, includes=includes, subckt=subckt, source=source,
        instance_ports=bit_lines + word_lines + ["vdd", "vss"], word_lines=word_lines, bit_lines=bit_lines,
        far=f"xr{far_row}c{far_column}", far_word_line=f"wl{far_row}", levels=levels, start=start,
        split=(f"bl{far_column}", f"blb{far_column}"), driver_ohm=DRIVER_OHM, edge_ns=edge_ns,
        release_ns=plain(START_NS + DRIVE_NS), word_line_ns=plain(START_NS + WORD_LINE_NS),
        word_line_fall_ns=plain(START_NS + WORD_LINE_FALL_NS), stop_ns=plain(START_NS + PRECHARGE_NS),
        start_probe_ns=plain(round(START_NS + WORD_LINE_NS - PROBE_LEAD_NS, 6)),
        after_probe_ns=plain(round(START_NS + PRECHARGE_NS - PROBE_LEAD_NS, 6)),
        **timestep.tran("reduced", print_ps, largest_ps)))


def _number(text: str, line: str) -> float:
    return number(text, line, BenchError)


def parse(text: str, mode: str, side: str, rows: int, columns: int) -> Read:
    """The read from what a deck printed; a cell off its start state or a missing line gives no figure"""
    supply = None
    states = {"start": {}, "after": {}}
    delay = None
    for line in text.splitlines():
        if not line.startswith("reduced "):
            continue
        if match := SUPPLY.match(line):
            supply = _number(match.group(1), line)
        elif match := STATE.match(line):
            states[match.group(1)][(int(match.group(3)), int(match.group(4)))] = _number(match.group(5), line)
        elif match := DELAY.match(line):
            delay = tuple(_number(field, line) for field in match.groups())
        else:
            raise BenchError(f"unparsed line {line.strip()!r}")
    if supply is None or supply <= 0:
        raise BenchError(f"{side}: no supply line, the run printed nothing of its own")

    # every cell at its stated start
    far_row, far_column = far(rows, columns)
    bit = far_bit(mode)
    expected = sides(side, rows, columns)[2]
    missing = [cell for cell in expected if cell not in states["start"]]
    if missing:
        raise BenchError(f"{side}: {len(missing)} cells printed no start state, the first row {missing[0][0]} "
                         f"column {missing[0][1]}")
    off = [(cell, value) for cell, value in states["start"].items()
           if stored(value, supply) != start_bit(*cell, rows, columns, bit)]
    if off:
        (row, column), value = off[0]
        raise BenchError(f"{side}: {len(off)} cells did not start in the checkerboard, the first row {row} "
                         f"column {column} at {value:+.3f} V, no figure")
    if (far_row, far_column) not in states["after"]:
        raise BenchError(f"{side}: no state of the far cell after the read")
    after = stored(states["after"][(far_row, far_column)], supply)
    if after is None:
        raise BenchError(f"{side}: the far cell settled in neither state after the read "
                         f"({states['after'][(far_row, far_column)]:+.3f} V), undecided")
    lines = [f"reduced {side}: started in the checkerboard, {len(expected)} of {len(expected)} cells"]

    # bit-line delay, and a read that must leave the cell as it was
    if mode == "delay":
        if delay is None:
            raise BenchError(f"{side}: no bit-line delay, the split never reached 10 % of the supply")
        word_line, split = delay
        if split <= word_line:
            raise BenchError(f"{side}: the split reached 10 % {(word_line - split) * 1e9:g} ns before the word line "
                             "reached 50 %, no figure")
        if after != bit:
            raise BenchError(f"{side}: the read flipped the far cell, no figure")
        delay_ns = (split - word_line) * 1e9
        lines.append(f"reduced {side}: word line at 50 % to a 10 % split, {delay_ns:.4f} ns")
        return Read(delay_ns, after, tuple(lines))
    lines.append(f"reduced {side}: far cell {'flipped' if after != bit else 'held'}")
    return Read(None, after, tuple(lines))


def fresh(root: Path, cells=(wiring.LONE, wiring.SOURCE)) -> Path:
    """The folder of signoff extract, refused where a layout is newer than its extraction"""
    folder = root / EXTRACTED
    for cell in cells:
        netlist, layout = folder / f"{cell}.spice", root / LAYOUTS / f"{cell}.gds"
        if not netlist.is_file():
            raise BenchError(f"{netlist} not found; run `make extract` first")
        if layout.is_file() and layout.stat().st_mtime > netlist.stat().st_mtime:
            raise BenchError(f"{layout} is newer than {netlist}; run `make extract` again")
    return folder


@dataclass(frozen=True)
class Setup:
    """What every read at one place starts from"""

    edge_ns: float
    lone: Path
    wiring: wiring.ArrayWiring
    terminal: terminal.Terminal


def setup(root: Path, place: Place, bias: float, folder: Path) -> Setup:
    """The locked edge, the extracted lone cell, the dummy wiring and the pass-gate terminals at a bias"""
    specification = spec.load(root)
    extracted = fresh(root)
    lone = (extracted / f"{wiring.LONE}.spice").resolve()
    measured = terminal.measure(place, terminal.pass_gate(lone), bias, Path(folder) / "terminal")
    return Setup(specification.acceptance.word_line_edge_ps / 1000, lone, wiring.load(extracted), measured)


def compare(root: Path, place: Place, full_netlist: Path, folder: Path, rows: int = SIZE,
            columns: int = SIZE, print_ps: int | None = None, largest_ps: int | None = None,
            timeout_s: float = TIMEOUT_S) -> Comparison:
    """Read the far cell in the full extraction and in the model at one corner"""
    root, folder = Path(root), Path(folder)

    # pass-gate terminals at the read's bias, then the model
    start = setup(root, place, place.vdd, folder)
    source = f"{EXTRACTED / wiring.SOURCE}.spice at {place.name}"
    model_path = model.write(rows, columns, start.wiring, start.terminal, source,
                             folder / "model" / f"{model.name(rows, columns)}.spice")

    # both reads, one after the other
    reads = {}
    for side, includes in (("full", [str(Path(full_netlist).resolve())]),
                           ("model", [str(start.lone), str(model_path.resolve())])):
        print(f"reduced: reading the far cell of the {side} {rows}x{columns} at {place.name}")
        text = deck("delay", side, place, rows, columns, includes, start.edge_ns, "signoff/acceptance.toml",
                    print_ps, largest_ps)
        output = run(text, folder / side, timeout_s)
        reads[side] = parse(output, "delay", side, rows, columns)
    return Comparison(reads["full"], reads["model"], start.terminal)


def report(comparison: Comparison) -> list[str]:
    """Lines of the bench, its figure last"""
    lines = [f"reduced: pass-gate terminal {comparison.terminal.line_ff:.4f} fF at the bit line, "
             f"gate {comparison.terminal.gate_ff:.4f} fF"]
    lines += [*comparison.full.lines, *comparison.model.lines]
    lines.append(f"reduced: model against full, {comparison.model.delay_ns:.4f} against {comparison.full.delay_ns:.4f} ns")
    lines.append(f"bl_delay_error_pct = {comparison.error_pct:.3f}")
    return lines


def main() -> int:
    """The reduced bench as a signoff command, at the corner that signoff gives"""
    for stream in (sys.stdout, sys.stderr):
        stream.reconfigure(line_buffering=True)
    try:
        place = from_signoff()
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        comparison = compare(Path.cwd(), place, netlist, folder)
    except KeyError as error:
        print(f"reduced: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    except (BenchError, PlaceError, SimulationError, KitError, wiring.WiringError, model.ModelError,
            spec.SpecError) as error:
        print(f"reduced: {error}", file=sys.stderr)
        return 1
    for line in report(comparison):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
