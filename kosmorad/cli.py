"""kosmorad command line"""

import argparse
import os
import sys
from pathlib import Path

from . import cells, design, netlist, spec
from .benches import arrays, cell, readout
from .kit import KitError, SimulationError
from .sizing import batch, evaluation, firstcut, montecarlo, optimiser, size
from .studies import agreement, benchmark, contest, crossings, narrow, schematic, step
from .layout import array, bitcell, gds, geometry, ppass
from .reduced import bench as reduced_bench, flip, model as reduced_model, place as reduced_place, wiring as reduced_wiring
from .views import datasheet, lef, symbol, verilog
from .views.plots import PlotError
from .views.ports import ViewError

FIRSTCUT = firstcut.FIRSTCUT
CELLS = Path("cells")
GDS = Path("build") / "gds"
BENCHES = Path("build") / "benches"
VIEWS = Path("build")


def _root(arguments):
    return Path(arguments.root)


def _cell(arguments) -> cells.Cell:
    return cells.named(getattr(arguments, "cell", None) or cells.DEFAULT)


def _specification(arguments):
    return spec.load(_root(arguments), _cell(arguments).limits)


def flush_lines():
    """Send each printed line at once, also when the output goes to a file or a pipe"""
    for stream in (sys.stdout, sys.stderr):
        if hasattr(stream, "reconfigure"):
            stream.reconfigure(line_buffering=True)


def run_firstcut(arguments):
    root = _root(arguments)
    specification = spec.load(root)
    cut = firstcut.write(specification, root / FIRSTCUT)
    print(f"firstcut: wrote {FIRSTCUT} (pass gate {cut.pass_gate} um, pull-down {cut.pull_down} um, "
          f"pull-up {cut.pull_up} um, capm {cut.capm_w} x {cut.capm_l} um)")


def run_netlist(arguments):
    root = _root(arguments)
    sized = _cell(arguments)
    point = design.load(root / sized.point)
    netlist.write(point, sized.point.as_posix(), root / sized.schematic)
    print(f"netlist: wrote {sized.schematic}")
    for name in sized.arrays:
        netlist.write_array(name, sized.point.as_posix(), root / CELLS)
        print(f"netlist: wrote {CELLS / name}.spice")


def run_benches(arguments):
    root = _root(arguments)
    sized = _cell(arguments)
    specification = _specification(arguments)
    point = design.load(root / sized.point)
    folder = Path(arguments.out) if arguments.out else sized.benches
    cell.write(specification, point, sized.point.as_posix(), root / folder)
    names = cell.NAMES
    if sized.arrays:
        arrays.write(specification, spec.ACCEPTANCE.as_posix(), root / folder)
        names += arrays.NAMES
    print(f"benches: wrote {', '.join(names)} into {folder}")


def run_narrow(arguments):
    narrow.run(_root(arguments), sized=_cell(arguments))


def run_schematic_row(arguments):
    misses = schematic.check(_root(arguments), arguments.row)
    for miss in misses:
        print(f"schematic-row: {miss}")
    if misses:
        raise schematic.RowError(f"{len(misses)} runs miss row {arguments.row} on {schematic.NETLIST}")
    print(f"schematic-row: {arguments.row} met at every corner on {schematic.NETLIST}")


def run_layout(arguments):
    root = _root(arguments)
    sized = _cell(arguments)
    point = design.load(root / sized.point)
    shape = sized.point_shape(point)
    if sized is cells.PPASS:
        cell = ppass.draw(shape)
    else:
        cell = bitcell.draw(shape) if sized.capacitor else bitcell.draw_base(shape)
    gds.write(cell, root / sized.layout)
    print(f"layout: wrote {sized.layout}, {shape.width / 1000:.3f} x {shape.height / 1000:.3f} um")

    # arrays, each file holding the cell it instantiates
    for name in sized.arrays:
        path = GDS / f"{name}.gds"
        outline = array.plan(shape, array.SIZES[name], bitcell.port_boxes(cell))
        gds.write(array.draw(name, outline, cell), root / path, cells=(cell,))
        print(f"layout: wrote {path}, {outline.width / 1000:.3f} x {outline.height / 1000:.3f} um")


def run_views(arguments):
    root = _root(arguments)
    out = Path(arguments.out) if arguments.out else VIEWS
    sized = _cell(arguments)
    for name in (sized.name, *sized.arrays):
        schematic = CELLS / f"{name}.spice"
        for path in symbol.write(name, root / schematic, schematic.as_posix(), root / out / symbol.FOLDER):
            print(f"views: wrote {path.relative_to(root)}")
        layout = GDS / f"{name}.gds"
        path = lef.write(name, root / layout, root / schematic, layout.as_posix(), root / out / lef.FOLDER)
        print(f"views: wrote {path.relative_to(root)}, read back and held to {layout}")


def run_verilog(arguments):
    root = _root(arguments)
    lines, count = verilog.replay(root, spec.load(root))
    for line in lines:
        print(f"verilog: {line}")
    if count.errors or count.stored_errors:
        raise ViewError(f"{verilog.MODEL}: {count.errors} bits read wrong and {count.stored_errors} cells off "
                        "their pattern in the replay of the pattern bench")


def run_datasheet(arguments):
    root = _root(arguments)
    out = root / (Path(arguments.out) if arguments.out else datasheet.DATASHEET.parent)
    path = datasheet.build(root, out)
    if arguments.against is None:
        return

    # Hold the new datasheet to the committed one
    found = datasheet.held_to(path, root / arguments.against)
    for line in found:
        print(f"datasheet: {line}")
    if found:
        raise datasheet.DatasheetError(f"{len(found)} lines of {path.relative_to(root)} differ from "
                                       f"{arguments.against}; run `make datasheet` after `make signoff` and commit it")
    print(f"datasheet: {path.relative_to(root)} gives the figures of {arguments.against}")


def run_size(arguments):
    # read every input before anything is written
    root = _root(arguments)
    sized = _cell(arguments)
    specification = _specification(arguments)
    outcome = size.run(root, seed=arguments.seed, budget=arguments.budget, workers=arguments.workers, cell=sized)
    size.replace(outcome, specification, root / sized.point)
    print(f"size: wrote {sized.point}, case {outcome.case!r}")
    _rebuild(arguments)


def run_predict(arguments):
    root = _root(arguments)
    sized = _cell(arguments)
    specification = _specification(arguments)
    outcome = size.replay(root, workers=arguments.workers, cell=sized)
    size.write(outcome, specification, root / sized.point)
    print(f"predict: wrote {sized.point} again from its own sizes")
    _rebuild(arguments)


def _rebuild(arguments):
    """Write the netlist, the layout and both sets of bench decks of the design point"""
    root = _root(arguments)
    run_netlist(arguments)
    run_layout(arguments)
    run_benches(arguments)
    sized = _cell(arguments)
    arguments.out = sized.committed_benches.as_posix()
    run_benches(arguments)
    arguments.out = None
    run_views(arguments)
    arguments.out = "."
    run_views(arguments)
    shape = sized.point_shape(design.load(root / sized.point))
    capm = "" if shape.capm is None else f", capm {shape.capm.width / 1000:.3f} x {shape.capm.height / 1000:.3f} um"
    print(f"size: {sized.name} is {shape.width / 1000:.3f} x {shape.height / 1000:.3f} um, "
          f"{shape.area_um2:.3f} um2 a bit{capm}")


def run_mc(arguments):
    root = _root(arguments)
    sized = _cell(arguments)
    specification = _specification(arguments)
    point = design.load(root / sized.point)
    wiring = evaluation.load_wiring(root / sized.wiring)
    folder = root / sized.size_folder
    path = folder / "netlists" / "committed.spice"
    evaluation.write(point, wiring, sized.point.as_posix(), path)
    workers = arguments.workers or os.cpu_count() or 1
    with batch.Pool(folder, workers) as pool:
        spreads = montecarlo.run(specification, point, path, pool, count=arguments.samples)
    least = montecarlo.worst(spreads)
    row = specification.row(montecarlo.ROW)
    verdict = "meets" if least.margin >= row.minimum else "misses"
    print(f"mc: worst {least.corner} at {least.temp:g} C, mean less 3 sigma {least.margin:.1f} mV over "
          f"{len(least.values)} samples, {verdict} the {row.minimum:g} mV limit")


def run_agree(arguments):
    root = _root(arguments)
    sized = _cell(arguments)
    guard = root / sized.guard if arguments.guard else None
    if agreement.run(root, guard_path=guard, cell=sized) != 0:
        raise agreement.AgreementError("a predicted figure lies outside the agreement limit")


def run_benchmark(arguments):
    root = _root(arguments)
    result = benchmark.run(root)
    benchmark.write(result, root / benchmark.REPORT)
    print(f"benchmark: sizing decks {result['sizing_s']:.1f} s, bench decks {result['single_s']:.1f} s, "
          f"ratio {result['ratio']:.2f}; wrote {benchmark.REPORT}")


def run_wiring(arguments):
    evaluation.run_wiring(_root(arguments), _cell(arguments))


def run_step_check(arguments):
    if step.run(_root(arguments), corner=arguments.corner) != 0:
        raise SimulationError("the array benches' time step does not hold against the fine step")


def run_reduced(arguments):
    root = _root(arguments)
    specification = spec.load(root)
    where = next((found for found in reduced_place.corners(specification) if found.name.split()[0] == arguments.corner),
                 None)
    if where is None:
        raise spec.SpecError(f"no corner {arguments.corner!r} in the specification")
    folder = root / "build" / "reduced" / arguments.corner
    netlist = root / reduced_bench.EXTRACTED / f"{reduced_bench.FULL}.spice"
    for line in reduced_bench.report(reduced_bench.compare(root, where, netlist, folder)):
        print(line)


def run_crossings(arguments):
    root = _root(arguments)
    if arguments.report:
        crossings.write(root)
    else:
        crossings.run(root, workers=arguments.workers, parts=tuple(arguments.part) if arguments.part else None,
                      cell=_cell(arguments))


def run_flip_rows(arguments):
    flip.write(_root(arguments), workers=arguments.workers)


def run_contest(arguments):
    contest.run(_root(arguments), workers=arguments.workers, sized=_cell(arguments))


COMMANDS = {
    "firstcut": (run_firstcut, "write the first-cut design point"),
    "netlist": (run_netlist, "write the schematic netlists of the cell and its arrays from the design point"),
    "layout": (run_layout, "draw the bit cell and its arrays from the design point"),
    "benches": (run_benches, "render the bench decks of the bit cell and of the 8x8 array"),
    "narrow-pulldown": (run_narrow, "find the pull-down width that fails the read row and write its fault patch"),
    "contest": (run_contest, "read and write margins of the point and its pass-gate and pull-down neighbours, "
                "into doc/ppass_contest.md"),
    "schematic-row": (run_schematic_row, "hold one bit-cell row on the schematic netlist"),
    "size": (run_size, "size the cell from the first cut, write the design point, then rebuild its views"),
    "predict": (run_predict, "predict the figures of the committed design point again and rebuild its views"),
    "mc": (run_mc, "Monte Carlo of the read margin of the committed design point"),
    "agree": (run_agree, "hold the predicted figures to those of the last signoff run"),
    "benchmark": (run_benchmark, "time the sizing decks against one deck a bench and write doc/benchmark.md"),
    "wiring": (run_wiring, "write design/wiring.toml from the last signoff extract of kr_miller"),
    "views": (run_views, "write the symbols, their test schematics and the LEFs of the cell and its arrays"),
    "verilog": (run_verilog, "replay the pattern bench on the behavioural model of kr_miller_8x8"),
    "datasheet": (run_datasheet, "write the datasheet and its plots from the last signoff run"),
    "step-check": (run_step_check, "hold the array benches' time step against a run at 10 ps, about 20 min"),
    "reduced": (run_reduced, "read the far cell of the extracted 16x16 and of its dummy-matrix model at one corner"),
    "crossings": (run_crossings, "run the crossings study outside CI and write doc/crossings.md, about an hour"),
    "flip-rows": (run_flip_rows, "find the row count at which an opposite bit line flips a read, into doc/flip_rows.md"),
}


# Commands that act on one bit cell, kr_miller unless --cell names another
CELL_COMMANDS = ("netlist", "layout", "benches", "size", "predict", "mc", "agree", "wiring", "views", "narrow-pulldown")


def main(argv=None):
    flush_lines()
    parser = argparse.ArgumentParser(prog="kosmorad", description=__doc__)
    parser.add_argument("--root", default=".", help="project folder (default: the current folder)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (function, text) in COMMANDS.items():
        command = commands.add_parser(name, help=text)
        command.set_defaults(function=function, out=None)
        if name == "benches":
            command.add_argument("--out", help=f"folder for the decks (default: {BENCHES})")
        if name == "views":
            command.add_argument("--out", help=f"folder that takes xschem/ and lef/ (default: {VIEWS})")
        if name == "datasheet":
            command.add_argument("--out", help=f"folder for the datasheet and img/ "
                                 f"(default: {datasheet.DATASHEET.parent})")
            command.add_argument("--against", help="a committed datasheet that the new one must equal, "
                                 "its run line aside")
        if name == "schematic-row":
            command.add_argument("row", help="a row of the specification, such as hold_snm")
        if name == "crossings":
            command.add_argument("--report", action="store_true",
                                 help="only write the report from every cell's study in build/crossings")
            command.add_argument("--part", action="append", choices=crossings.PARTS,
                                 help="run only this part again, keeping the others (may repeat)")
            command.add_argument("--cell", default=cells.DEFAULT, choices=tuple(crossings.STUDIES),
                                 help=f"bit cell whose study runs (default: {cells.DEFAULT})")
        if name == "contest":
            pmos = tuple(known.name for known in cells.CELLS.values() if known.pass_device == "pfet")
            command.add_argument("--cell", default=cells.PPASS.name, choices=pmos,
                                 help=f"bit cell with pMOS pass gates (default: {cells.PPASS.name})")
        if name in CELL_COMMANDS:
            command.add_argument("--cell", default=cells.DEFAULT, choices=tuple(cells.CELLS),
                                 help=f"bit cell (default: {cells.DEFAULT})")
        if name in ("size", "predict", "mc", "flip-rows", "crossings", "contest"):
            command.add_argument("--workers", type=int, help="ngspice workers (default: one a core)")
        if name == "step-check":
            command.add_argument("--corner", default=step.CORNER, help=f"corner (default: {step.CORNER})")
        if name == "reduced":
            command.add_argument("--corner", default="tt", help="corner of the specification (default: tt)")
        if name == "size":
            command.add_argument("--seed", type=int, default=optimiser.SEED, help="seed of the evolution")
            command.add_argument("--budget", type=int, default=optimiser.BUDGET, help="most evaluations")
        if name == "mc":
            command.add_argument("--samples", type=int, help="samples a corner (default: the locked count)")
        if name == "agree":
            command.add_argument("--guard", action="store_true", help="also write the guard bands that kosmorad size reads for the cell")
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except (spec.SpecError, design.DesignError, geometry.GeometryError, KitError, SimulationError,
            narrow.SearchError, schematic.RowError, optimiser.SizingError, agreement.AgreementError,
            evaluation.EvaluationError, benchmark.BenchmarkError, array.ArrayError, readout.ReadoutError,
            reduced_bench.BenchError, reduced_model.ModelError, reduced_wiring.WiringError, flip.FlipError,
            reduced_place.PlaceError, ViewError, datasheet.DatasheetError, PlotError,
            crossings.CrossingsError, cells.CellError, contest.ContestError) as error:
        print(f"kosmorad {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
