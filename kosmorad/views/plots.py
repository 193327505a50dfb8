"""Plots of the datasheet from the runs of the last sign-off"""

from __future__ import annotations

import re
import shutil
import statistics
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402
import numpy  # noqa: E402

from .. import kit  # noqa: E402
from ..results import finite  # noqa: E402
from ..benches.butterfly import CURVE_Q, CURVE_QB, CurveError, read_curve  # noqa: E402
from ..benches.sequence import FAR_COLUMN, FAR_ROW, WORD_LINE_NS  # noqa: E402

# Sample the diagonal this finely when seeking the largest squares, V
SQUARE_STEP_V = 0.25e-3

# Curves this close at an end of their common span meet there, as in the bench's own margin
MEET_V = 1e-3

# A plotted square or flip time must give the figure that signoff printed within these
SQUARE_TOLERANCE_MV = 1.0
FLIP_TOLERANCE_NS = 0.002

# Keep the images small and free of the plotting library's version
DPI = 100
PNG_METADATA = {"Software": None}

# Leave room under the axes for the line that names the run
FRAME = (0, 0.03, 1, 1)

RUN_LOG = "run.log"
DECK = "run.sp"
CELLS = "cells.spice"
POST_LOG = "post.log"

BRACKET = re.compile(r"^qcrit (?:bracket|bisect) at (Q|QB): (\S+) fC (held|flipped)\s*$")
SNM = re.compile(r"^snm_mv = (\S+)\s*$")
TRAN = re.compile(r"^tran\s", re.IGNORECASE)


class PlotError(ValueError):
    """A run of the sign-off that cannot be plotted or does not give its figure"""


@dataclass(frozen=True)
class Square:
    """Largest square of one lobe of a butterfly, V"""

    lobe: str
    side: float
    x: float
    y: float


@dataclass(frozen=True)
class Bracket:
    """Largest charge that held and least charge that flipped in a critical-charge search, fC"""

    node: str
    held: float
    flipped: float


@dataclass(frozen=True)
class Waves:
    """Voltages against time from one wrdata file, s and V"""

    time: numpy.ndarray
    columns: tuple[numpy.ndarray, ...]


def folder_of(where: str) -> str:
    """Run folder of a place as signoff labels it, such as sf_hot_temp_125 for "sf_hot temp=125" """
    place = where.split(",")[0].strip()
    return place.replace(" temp=", "_temp_")


# Butterflies

def _rotated(points: list[tuple[float, float]], name: str) -> tuple[numpy.ndarray, numpy.ndarray]:
    """x - y and x + y of a transfer curve, in ascending x - y"""
    pairs = numpy.array(points, dtype=float)
    u = pairs[:, 0] - pairs[:, 1]
    s = pairs[:, 0] + pairs[:, 1]
    order = numpy.argsort(u, kind="stable")
    u, s = u[order], s[order]
    if numpy.any(numpy.diff(u) <= 0):
        keep = numpy.concatenate(([True], numpy.diff(u) > 0))
        u, s = u[keep], s[keep]
    if u.size < 2:
        raise PlotError(f"{name}: fewer than two points off the diagonal")
    return u, s


def squares(curve_q: list[tuple[float, float]], curve_qb: list[tuple[float, float]],
            step_v: float = SQUARE_STEP_V) -> dict[str, Square]:
    """Largest square of each closed lobe, keyed "Q high" and "QB high"

    curve_q holds (Q forced, QB read) and curve_qb holds (QB forced, Q read).
    Each line x - y = u across the plane (x = Q, y = QB) meets the two curves
    at the ends of one square's diagonal.
    """
    u_a, s_a = _rotated([(q, qb) for q, qb in curve_q], "curve with Q forced")
    u_b, s_b = _rotated([(q, qb) for qb, q in curve_qb], "curve with QB forced")
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high - low < step_v:
        return {}

    # Sample both curves along the diagonal
    grid = numpy.append(numpy.arange(low, high, step_v), high)
    on_a = numpy.interp(grid, u_a, s_a)
    on_b = numpy.interp(grid, u_b, s_b)
    difference = on_a - on_b

    # Split into runs of one sign, each closed by a crossing or by curves that meet at an end
    signs = numpy.sign(difference)
    found: dict[str, Square] = {}
    start = 0
    while start < grid.size:
        end = start
        while end + 1 < grid.size and signs[end + 1] == signs[start]:
            end += 1
        closed_start = start > 0 or abs(difference[0]) <= MEET_V
        closed_end = end < grid.size - 1 or abs(difference[-1]) <= MEET_V
        if signs[start] != 0 and closed_start and closed_end:
            index = start + int(numpy.argmax(numpy.abs(difference[start:end + 1])))
            square = _square(grid[index], on_a[index], on_b[index])
            if square.lobe not in found or square.side > found[square.lobe].side:
                found[square.lobe] = square
        start = end + 1
    return found


def _square(u: float, s_a: float, s_b: float) -> Square:
    """Square whose diagonal runs from curve a to curve b along x - y = u"""
    corners = [((s + u) / 2, (s - u) / 2) for s in (s_a, s_b)]
    side = abs(s_a - s_b) / 2
    x = min(corner[0] for corner in corners)
    y = min(corner[1] for corner in corners)
    return Square("Q high" if u > 0 else "QB high", float(side), float(x), float(y))


def margin_mv(found: dict[str, Square]) -> float:
    """Side of the smaller lobe's square, mV; a lobe that is missing gives 0"""
    if len(found) < 2:
        return 0.0
    return min(square.side for square in found.values()) * 1000


def curves(folder: Path) -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
    try:
        return read_curve(folder / CURVE_Q), read_curve(folder / CURVE_QB)
    except CurveError as error:
        raise PlotError(str(error)) from None


def printed_snm(folder: Path) -> float:
    """The figure that the butterfly script printed for one run"""
    path = folder / POST_LOG
    text = text_of(path)
    for line in text.splitlines():
        if match := SNM.match(line):
            return _finite(match.group(1), path, line)
    raise PlotError(f"{path}: no line snm_mv = ...")


def text_of(path: Path) -> str:
    """The text of one file of a run"""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: not found, run the sign-off first") from None
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error}") from None


def _finite(text: str, path: Path, line: str) -> float:
    return finite(text, f"{path}: in {line.strip()!r}", PlotError)


def hold_squares(folder: Path, figure_mv: float) -> dict[str, Square]:
    """Squares of the hold run at one place, held to the row's figure there"""
    found = squares(*curves(folder))
    _agree(margin_mv(found), figure_mv, folder, "hold")
    return found


def read_samples(spec_folder: Path, place: str, count: int) -> list[tuple[Path, dict[str, Square]]]:
    """Squares of every Monte Carlo sample of the read run at one place, each held to its printed figure"""
    found = []
    for sample in range(1, count + 1):
        folder = spec_folder / f"{place}_sample_{sample}"
        squares_found = squares(*curves(folder))
        _agree(margin_mv(squares_found), printed_snm(folder), folder, "read")
        found.append((folder, squares_found))
    return found


def least_sample(margins: list[float]) -> int:
    """Index of the sample with the least margin, the first of equals"""
    if not margins:
        raise PlotError("no sample to pick from")
    return min(range(len(margins)), key=lambda index: margins[index])


def three_sigma_mv(samples: list[tuple[Path, dict[str, Square]]]) -> float:
    """Mean less 3 sigma of the samples' margins, mV, with the sample deviation as signoff takes it"""
    margins = [margin_mv(found) for _, found in samples]
    if len(margins) < 2:
        raise PlotError(f"{len(margins)} samples, a deviation needs two")
    return statistics.mean(margins) - 3 * statistics.stdev(margins)


def _agree(plotted_mv: float, printed_mv: float, where: Path, bench: str) -> None:
    if abs(plotted_mv - printed_mv) > SQUARE_TOLERANCE_MV:
        raise PlotError(f"{where}: the plotted {bench} square is {plotted_mv:.1f} mV, signoff printed "
                        f"{printed_mv:.1f} mV")


# Critical charge

def bracket(run_log: Path, node: str) -> Bracket:
    """Last bracket of the critical-charge search at one node, from the run's log"""
    held, flipped = [], []
    for line in text_of(run_log).splitlines():
        match = BRACKET.match(line)
        if match and match.group(1) == node.upper():
            charge = _finite(match.group(2), run_log, line)
            (held if match.group(3) == "held" else flipped).append(charge)
    if not held or not flipped:
        raise PlotError(f"{run_log}: the search at {node.upper()} has no charge that held and one that flipped")
    found = Bracket(node, max(held), min(flipped))
    if found.held >= found.flipped:
        raise PlotError(f"{run_log}: at {node.upper()} {found.held:g} fC held and {found.flipped:g} fC flipped")
    return found


def control_block(deck: str, path: Path) -> tuple[int, int, list[str]]:
    """Line indices of .control and .endc in a deck, and its lines"""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise PlotError(f"{path}: expected one .control block")
    return starts[0], ends[0], lines


def _tran_line(lines: list[str], start: int, end: int, path: Path) -> int:
    for index in range(start + 1, end):
        if TRAN.match(lines[index].strip()):
            return index
    raise PlotError(f"{path}: no tran line in the control block")


def qcrit_deck(deck: str, path: Path, found: Bracket) -> str:
    """The run's deck with its search swapped for one strike under and one over the critical charge"""
    start, end, lines = control_block(deck, path)
    tran = lines[_tran_line(lines, start, end, path)].strip()
    other = "qb" if found.node == "q" else "q"
    steps = ["set num_threads=1", "set wr_singlescale",
             f"alterparam start_q = {1 if found.node == 'q' else 0}", f"alterparam charge_{other} = 0"]
    for name, charge in (("under", found.held), ("over", found.flipped)):
        steps += [f"alterparam charge_{found.node} = {charge:g}", "reset", tran, f"wrdata {name}.txt v(q) v(qb)"]
    return "\n".join(lines[:start + 1] + steps + lines[end:]) + "\n"


def write_time_deck(deck: str, path: Path) -> str:
    """The run's deck with the word line and the far cell written out after its transient"""
    start, end, lines = control_block(deck, path)
    tran = _tran_line(lines, start, end, path)
    far = f"xdut.xr{FAR_ROW}c{FAR_COLUMN}"
    added = ["set wr_singlescale", f"wrdata waves.txt v(wl{FAR_ROW}) v({far}_q) v({far}_qb)"]
    return "\n".join(lines[:tran + 1] + added + lines[tran + 1:]) + "\n"


def replay(run_folder: Path, deck: str, work: Path) -> Path:
    """Run a changed copy of a sign-off deck beside a copy of its cells, as signoff ran it"""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cells = run_folder / CELLS
    if not cells.is_file():
        raise PlotError(f"{cells}: not found, run the sign-off first")
    shutil.copy(cells, work / CELLS)

    # Leave out .spiceinit and the time limit, as signoff runs its decks
    try:
        kit.run(deck, work, timeout_s=None, init=False)
    except kit.SimulationError as error:
        raise PlotError(str(error)) from None
    return work


def read_waves(path: Path, columns: int) -> Waves:
    """Time and the given number of voltages from a wrdata file with one time scale"""
    rows = []
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns + 1:
            raise PlotError(f"{path}:{number}: expected {columns + 1} columns, found {len(fields)}")
        rows.append([_finite(field, path, line) for field in fields])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} time points, a waveform needs two")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise PlotError(f"{path}: time runs backwards")
    return Waves(table[:, 0], tuple(table[:, index] for index in range(1, columns + 1)))


def flipped(waves: Waves, node: int, supply: float) -> bool:
    """Whether the struck node ends below half the supply"""
    return bool(waves.columns[node][-1] < supply / 2)


# Write time

def rising(time: numpy.ndarray, values: numpy.ndarray, level: float, after: float) -> float:
    """First time after a moment at which a waveform rises through a level"""
    for index in range(1, time.size):
        if time[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            return _between(time, values - level, index)
    raise PlotError(f"the waveform does not rise through {level:g} V after {after * 1e9:g} ns")


def crossing(time: numpy.ndarray, difference: numpy.ndarray, after: float) -> float:
    """First time after a moment at which a difference changes sign"""
    for index in range(1, time.size):
        if time[index] <= after:
            continue
        if difference[index - 1] == 0 or difference[index - 1] * difference[index] < 0:
            return _between(time, difference, index)
    raise PlotError(f"Q and QB do not cross after {after * 1e9:g} ns")


def _between(time: numpy.ndarray, values: numpy.ndarray, index: int) -> float:
    """Zero of a waveform between two points, linearly"""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    if v1 == v0:
        return float(t0)
    return float(t0 + (t1 - t0) * (0 - v0) / (v1 - v0))


def flip_ns(waves: Waves, cycle_ns: float, supply: float) -> tuple[float, float, float]:
    """Word line at half supply, Q and QB crossing, and the flip time between them, in ns, for a cycle"""
    word_line, q, qb = waves.columns
    start = cycle_ns * 1e-9
    rise = rising(waves.time, word_line, supply / 2, start)
    cross = crossing(waves.time, q - qb, start + WORD_LINE_NS * 1e-9)
    return rise * 1e9, cross * 1e9, (cross - rise) * 1e9


def slowest(flips: list[float]) -> float:
    """The slower of the timed writes, ns"""
    if not flips:
        raise PlotError("no timed write")
    return max(flips)


# Drawing

def _footer(figure, run: str) -> None:
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")


def _save(figure, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata=PNG_METADATA)
    pyplot.close(figure)
    return path


def _butterfly_axes(axes, supply: float) -> None:
    axes.set_xlim(0, supply)
    axes.set_ylim(0, supply)
    axes.set_aspect("equal")
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("V(QB) (V)")
    axes.grid(True, linewidth=0.3)


def _draw_curves(axes, curve_q, curve_qb, **style) -> None:
    axes.plot([q for q, _ in curve_q], [qb for _, qb in curve_q], **style)
    axes.plot([q for _, q in curve_qb], [qb for qb, _ in curve_qb], **style)


def _draw_squares(axes, found: dict[str, Square]) -> None:
    """Draw each square with its side written beside it, towards the middle of the plot"""
    for square in found.values():
        axes.add_patch(Rectangle((square.x, square.y), square.side, square.side, fill=False, edgecolor="tab:red",
                                 linewidth=1.2))
        beside = square.lobe == "QB high"
        x = square.x + square.side + 0.05 if beside else square.x - 0.05
        axes.annotate(f"{square.side * 1000:.1f} mV", (x, square.y + square.side / 2), ha="left" if beside else "right",
                      va="center", fontsize=8, color="tab:red",
                      bbox={"boxstyle": "square,pad=0.1", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})


def _finish_butterfly(figure, axes, folder: Path, found: dict[str, Square], supply: float, title: str, run: str,
                      path: Path) -> Path:
    """Draw the plotted run's curves and squares over any drawn before, then label and save"""
    _draw_curves(axes, *curves(folder), color="tab:blue", linewidth=1.2)
    _draw_squares(axes, found)
    _butterfly_axes(axes, supply)
    axes.set_title(title, fontsize=9)
    figure.tight_layout(rect=FRAME)
    _footer(figure, run)
    return _save(figure, path)


def draw_hold(folder: Path, found: dict[str, Square], supply: float, title: str, run: str, path: Path) -> Path:
    figure, axes = pyplot.subplots(figsize=(4.6, 4.6))
    return _finish_butterfly(figure, axes, folder, found, supply, title, run, path)


def draw_read(samples: list[tuple[Path, dict[str, Square]]], least: int, supply: float, title: str, run: str,
              path: Path) -> Path:
    figure, axes = pyplot.subplots(figsize=(4.6, 4.6))
    for index, (folder, _) in enumerate(samples):
        if index != least:
            _draw_curves(axes, *curves(folder), color="0.75", linewidth=0.5)
    folder, found = samples[least]
    return _finish_butterfly(figure, axes, folder, found, supply, title, run, path)


def _panels(count: int):
    """A figure of panels side by side on one voltage axis"""
    figure, axes_row = pyplot.subplots(1, count, figsize=(7.6, 3.4), sharey=True)
    return figure, list(numpy.atleast_1d(axes_row))


def _finish_panels(figure, panels, title: str, run: str, path: Path) -> Path:
    for axes in panels:
        axes.set_xlabel("time (ns)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6, loc="center right")
    panels[0].set_ylabel("voltage (V)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=FRAME)
    _footer(figure, run)
    return _save(figure, path)


def draw_qcrit(panels: list[tuple[Bracket, Waves, Waves]], title: str, run: str, path: Path) -> Path:
    figure, axes_row = _panels(len(panels))
    for axes, (found, under, over) in zip(axes_row, panels):
        for waves, style, label in ((under, "--", f"{found.held:g} fC, held"),
                                    (over, "-", f"{found.flipped:g} fC, flipped")):
            time_ns = waves.time * 1e9
            axes.plot(time_ns, waves.columns[0], style, color="tab:blue", linewidth=1, label=f"V(Q), {label}")
            axes.plot(time_ns, waves.columns[1], style, color="tab:orange", linewidth=1, label=f"V(QB), {label}")
        axes.set_title(f"strike at {found.node.upper()}", fontsize=9)
    return _finish_panels(figure, axes_row, title, run, path)


def draw_write_time(waves: Waves, cycles: list[tuple[float, tuple[float, float, float], str]], title: str, run: str,
                    path: Path) -> Path:
    figure, axes_row = _panels(len(cycles))
    for axes, (start_ns, (rise, cross, flip), label) in zip(axes_row, cycles):
        time_ns = waves.time * 1e9
        window = (time_ns >= start_ns + WORD_LINE_NS - 0.5) & (time_ns <= start_ns + WORD_LINE_NS + 2.5)
        names = (f"V(WL{FAR_ROW})", "V(Q)", "V(QB)")
        for values, name, color in zip(waves.columns, names, ("0.3", "tab:blue", "tab:orange")):
            axes.plot(time_ns[window], values[window], color=color, linewidth=1, marker=".", markersize=3,
                      label=name)
        for moment in (rise, cross):
            axes.axvline(moment, color="tab:red", linewidth=0.6, linestyle=":")
        axes.set_title(f"{label}, {flip:.4f} ns", fontsize=9)
    return _finish_panels(figure, axes_row, title, run, path)
