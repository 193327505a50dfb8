"""kosmorad command line"""

import argparse
import sys
from pathlib import Path

from . import benches, design, firstcut, narrow, netlist, schematic, spec
from .devices import KitError, SimulationError
from .layout import bitcell, gds, geometry

DESIGN_POINT = Path("design") / "kr_miller.toml"
SCHEMATIC = Path("cells") / "kr_miller.spice"
LAYOUT = Path("build") / "gds" / "kr_miller.gds"
BENCHES = Path("build") / "benches"
COMMITTED_BENCHES = Path("tests") / "cases" / "benches"


def _root(arguments):
    return Path(arguments.root)


def run_firstcut(arguments):
    root = _root(arguments)
    specification = spec.load(root)
    cut = firstcut.write(specification, root / DESIGN_POINT)
    print(f"firstcut: wrote {DESIGN_POINT} (pass gate {cut.pass_gate} um, pull-down {cut.pull_down} um, "
          f"pull-up {cut.pull_up} um, capm {cut.capm_w} x {cut.capm_l} um)")


def run_netlist(arguments):
    root = _root(arguments)
    point = design.load(root / DESIGN_POINT)
    netlist.write(point, DESIGN_POINT.as_posix(), root / SCHEMATIC)
    print(f"netlist: wrote {SCHEMATIC}")


def run_benches(arguments):
    root = _root(arguments)
    specification = spec.load(root)
    point = design.load(root / DESIGN_POINT)
    folder = Path(arguments.out) if arguments.out else BENCHES
    benches.write(specification, point, DESIGN_POINT.as_posix(), root / folder)
    print(f"benches: wrote {', '.join(benches.NAMES)} into {folder}")


def run_narrow(arguments):
    narrow.run(_root(arguments))


def run_schematic_row(arguments):
    misses = schematic.check(_root(arguments), arguments.row)
    for miss in misses:
        print(f"schematic-row: {miss}")
    if misses:
        raise schematic.RowError(f"{len(misses)} runs miss row {arguments.row} on {schematic.NETLIST}")
    print(f"schematic-row: {arguments.row} met at every corner on {schematic.NETLIST}")


def cell_geometry(point):
    lengths = (point.pass_gate.l_um, point.pull_down.l_um, point.pull_up.l_um)
    return geometry.bitcell(point.pass_gate.w_um, point.pull_down.w_um, point.pull_up.w_um,
                            point.capacitor.w_um, point.capacitor.l_um, lengths)


def run_layout(arguments):
    root = _root(arguments)
    point = design.load(root / DESIGN_POINT)
    shape = cell_geometry(point)
    gds.write(bitcell.draw(shape), root / LAYOUT)
    print(f"layout: wrote {LAYOUT}, {shape.width / 1000:.3f} x {shape.height / 1000:.3f} um")


def run_size(arguments):
    # read every input before anything is written
    root = _root(arguments)
    spec.load(root)
    run_firstcut(arguments)
    run_netlist(arguments)
    run_layout(arguments)
    arguments.out = COMMITTED_BENCHES.as_posix()
    run_benches(arguments)
    shape = cell_geometry(design.load(root / DESIGN_POINT))
    capm = shape.capm
    print(f"size: kr_miller is {shape.width / 1000:.3f} x {shape.height / 1000:.3f} um, "
          f"{shape.area_um2:.3f} um2 a bit, capm {capm.width / 1000:.3f} x {capm.height / 1000:.3f} um")


COMMANDS = {
    "firstcut": (run_firstcut, "write the first-cut design point"),
    "netlist": (run_netlist, "write the schematic netlist from the design point"),
    "layout": (run_layout, "draw the bit cell from the design point"),
    "benches": (run_benches, "render the bit-cell bench decks"),
    "narrow-pulldown": (run_narrow, "find the pull-down width that fails the read row and write its fault patch"),
    "schematic-row": (run_schematic_row, "hold one bit-cell row on the schematic netlist"),
    "size": (run_size, "first cut, netlist, layout and benches, then print the cell size"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kosmorad", description=__doc__)
    parser.add_argument("--root", default=".", help="project folder (default: the current folder)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (function, text) in COMMANDS.items():
        command = commands.add_parser(name, help=text)
        command.set_defaults(function=function, out=None)
        if name == "benches":
            command.add_argument("--out", help=f"folder for the decks (default: {BENCHES})")
        if name == "schematic-row":
            command.add_argument("row", help="a row of the specification, such as hold_snm")
    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except (spec.SpecError, design.DesignError, geometry.GeometryError, KitError, SimulationError,
            narrow.SearchError, schematic.RowError) as error:
        print(f"kosmorad {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
