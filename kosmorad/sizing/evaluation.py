"""Evaluation netlist of a bit cell for the sizing engine"""

from __future__ import annotations

import math
from dataclasses import dataclass, fields
from pathlib import Path

from .. import cells, devices, render
from ..layout import geometry as rules
from ..spec import Table, read_text, read_toml

EXTRACTION = cells.MILLER.extraction
WIRING = cells.MILLER.wiring
CELL = cells.MILLER.name

# nets lumped to VSS, and the pair whose wiring is kept as coupling
NETS = ("Q", "QB", "BL", "BLB", "WL")
COUPLED = frozenset(("Q", "QB"))

# round to 1 zF, so a fresh read equals the written file
DIGITS = 6

# drain and source diffusion piece of each device, terminals as in cells/kr_miller.spice
TERMINALS = {
    "XPG_L": (("n", "BL"), ("n", "Q")),
    "XPG_R": (("n", "BLB"), ("n", "QB")),
    "XPD_L": (("n", "Q"), ("n", "VSS")),
    "XPD_R": (("n", "QB"), ("n", "VSS")),
    "XPU_L": (("p", "Q"), ("p", "VDD")),
    "XPU_R": (("p", "QB"), ("p", "VDD")),
}


class EvaluationError(ValueError):
    """A wiring file or an extraction that gives no evaluation netlist"""


@dataclass(frozen=True)
class Wiring:
    """Lumped wiring capacitance of one bit cell, fF"""

    q_ff: float
    qb_ff: float
    coupling_ff: float
    bl_ff: float
    blb_ff: float
    wl_ff: float


def _piece(profile, left, right):
    """Area (um2) and perimeter (um) of a diffusion row between two x, nm

    The row is a list of (x0, x1, height) segments on a common bottom edge, so
    the outline is the two ends, the top and bottom runs and each step.
    """
    heights = [(max(x0, left), min(x1, right), height) for x0, x1, height in profile if x0 < right and x1 > left]
    area = sum((x1 - x0) * height for x0, x1, height in heights)
    steps = sum(abs(a[2] - b[2]) for a, b in zip(heights, heights[1:]))
    perimeter = 2 * (right - left) + heights[0][2] + heights[-1][2] + steps
    return area / 1e6, perimeter / 1e3


def diffusions(shape) -> dict[str, tuple[float, float, float, float]]:
    """(ad, as, pd, ps) in um2 and um of each device, from a CellGeometry"""
    gate, contact = shape.gate_x, shape.contact_x
    length = rules.GATE_LENGTH

    # n-row, widened past the pass-gate poly as bitcell.draw does
    step_left = gate["PG_L"] + length + rules.STEP_CLEARANCE
    step_right = gate["PG_R"] - rules.STEP_CLEARANCE
    n_row = [(rules.NDIFF_END, step_left, shape.pass_gate),
             (step_left, step_right, shape.pull_down),
             (step_right, shape.width - rules.NDIFF_END, shape.pass_gate)]
    n_pieces = {
        "BL": (rules.NDIFF_END, gate["PG_L"]),
        "Q": (gate["PG_L"] + length, gate["PD_L"]),
        "VSS": (gate["PD_L"] + length, gate["PD_R"]),
        "QB": (gate["PD_R"] + length, gate["PG_R"]),
        "BLB": (gate["PG_R"] + length, shape.width - rules.NDIFF_END),
    }

    # p-row, under the pull-down gate lines
    p_left = contact["Q"] - rules.DIFF_ENCLOSE_LICON
    p_right = contact["QB"] + rules.LICON + rules.DIFF_ENCLOSE_LICON
    p_row = [(p_left, p_right, shape.pull_up)]
    p_pieces = {
        "Q": (p_left, gate["PD_L"]),
        "VDD": (gate["PD_L"] + length, gate["PD_R"]),
        "QB": (gate["PD_R"] + length, p_right),
    }

    pieces = {("n", net): _piece(n_row, *span) for net, span in n_pieces.items()}
    pieces.update({("p", net): _piece(p_row, *span) for net, span in p_pieces.items()})

    # split a shared piece equally between its devices, as Magic's extraction does
    sharing = {}
    for terminals in TERMINALS.values():
        for piece in terminals:
            sharing[piece] = sharing.get(piece, 0) + 1
    found = {}
    for name, (drain, source) in TERMINALS.items():
        drain_area, drain_perimeter = (value / sharing[drain] for value in pieces[drain])
        source_area, source_perimeter = (value / sharing[source] for value in pieces[source])
        found[name] = (drain_area, source_area, drain_perimeter, source_perimeter)
    return found


def joined_lines(text: str) -> list[str]:
    """Lines of a SPICE text with continuation lines joined"""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _lines(path: Path) -> list[str]:
    return joined_lines(read_text(path, EvaluationError, "file not found; run `make extract` first"))


def piece_net(piece: str) -> str:
    """The net of a piece of an extracted net, NET__*"""
    return piece.split("__", 1)[0]


def wiring_from_extraction(path: Path | str, cell: str = CELL) -> Wiring:
    """Lump the wiring capacitors of Magic's extraction of a bit cell, fF, its word line into wl_ff"""
    path = Path(path)
    lines = _lines(path)
    word_line = cells.named(cell).word_line_port
    nets = tuple(word_line if net == "WL" else net for net in NETS)

    # keep the cell's own lines
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if not starts:
        raise EvaluationError(f"{path}: no subcircuit {cell}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split()[:1] == [".ends"]:
            break
        body.append(line)

    # sum each capacitor into its nets, the MIM is an X device
    # Skip the Rw resistors, shorting them all moves the extraction's tt qcrit at Q by 0.08 fC of 53 fC
    totals = {net: 0.0 for net in nets}
    coupling = 0.0
    seen = set()
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise EvaluationError(f"{path}: capacitor line {line.strip()!r} has no value")
        first, second = piece_net(words[1]), piece_net(words[2])
        try:
            farads = float(words[3])
        except ValueError:
            raise EvaluationError(f"{path}: capacitor {words[0]} has the value {words[3]!r}, "
                                  "expected a plain number in farads") from None
        seen.update((first, second))
        if first == second:
            continue
        if {first, second} == COUPLED:
            coupling += farads * 1e15
            continue
        for net in (first, second):
            if net in totals:
                totals[net] += farads * 1e15

    missing = [net for net in nets if net not in seen]
    if missing:
        raise EvaluationError(f"{path}: no wiring capacitor on net {', '.join(missing)}")
    lumped = {f"{net.lower()}_ff": round(totals[word_line if net == "WL" else net], DIGITS) for net in NETS}
    return Wiring(coupling_ff=round(coupling, DIGITS), **lumped)


def wiring_text(wiring: Wiring, source: str, cell: str = CELL) -> str:
    """The wiring file for an extraction"""
    lines = [
        f"# Generated by `kosmorad wiring` from {source}; extract again and rerun it after a layout change",
        f"# {cell} wiring capacitance in fF, lumped from Magic's R-C extraction for the evaluation netlist.",
        "# Each net's value holds its wiring to every other net except the Q to QB wiring, which is coupling_ff.",
        "",
    ]
    lines += [f"{field.name} = {getattr(wiring, field.name)!r}" for field in fields(Wiring)]
    return "\n".join(lines) + "\n"


def write_wiring(wiring: Wiring, source: str, path: Path | str, cell: str = CELL) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(wiring_text(wiring, source, cell))
    return path


def load_wiring(path: Path | str) -> Wiring:
    """Read and check a wiring file"""
    path = Path(path)
    table = Table(path, read_toml(path, EvaluationError), error=EvaluationError)
    names = [field.name for field in fields(Wiring)]
    for key in table.data:
        if key not in names:
            table.fail(key, f"unknown key, a wiring file holds {', '.join(names)}")

    values = {}
    for name in names:
        value = table.number(name)
        if not math.isfinite(value) or value < 0:
            table.fail(name, f"expected a capacitance of 0 fF or more, found {value!r}")
        values[name] = value
    return Wiring(**values)


def netlist(point, wiring: Wiring, source: str) -> str:
    """The subcircuit of the point's cell with junction geometry and lumped wiring"""
    cell = cells.named(point.cell)
    shape = cell.point_shape(point)
    junction = shape.junctions() if hasattr(shape, "junctions") else diffusions(shape)
    pass_model, pass_bulk = (devices.PFET, "VDD") if cell.pass_device == "pfet" else (devices.NFET, "VSS")
    return render.template("bitcell_eval.spice.j2").render(
        source=source, cell=point.cell, nfet=devices.NFET, pfet=devices.PFET, mim=devices.MIM,
        pass_gate=point.pass_gate, pull_down=point.pull_down, pull_up=point.pull_up,
        capacitor=point.capacitor, junction=junction, wiring=wiring, word_line=cell.word_line_port,
        pass_model=pass_model, pass_bulk=pass_bulk,
    )


def write(point, wiring: Wiring, source: str, path: Path | str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(point, wiring, source))
    return path


def run_wiring(root: Path | str, cell: cells.Cell = cells.MILLER, log=print) -> Wiring:
    """Lump the last extraction of a bit cell into its committed wiring file"""
    root = Path(root)
    wiring = wiring_from_extraction(root / cell.extraction, cell.name)
    write_wiring(wiring, cell.extraction.as_posix(), root / cell.wiring, cell.name)
    log(f"wiring: wrote {cell.wiring.as_posix()} from {cell.extraction.as_posix()}, Q {wiring.q_ff:.3f} fF, "
        f"QB {wiring.qb_ff:.3f} fF, Q to QB {wiring.coupling_ff:.3f} fF, BL {wiring.bl_ff:.3f} fF, "
        f"BLB {wiring.blb_ff:.3f} fF, WL {wiring.wl_ff:.3f} fF")
    return wiring
