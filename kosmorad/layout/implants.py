"""Tip implant check of the thick-oxide nMOS"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .geometry import HVNTM_ENCLOSE, HVNTM_SPACE
from .tech import LAYERS

MASKS = ("diff", "tap", "nwell", "hvi", "hvntm")


class ImplantError(Exception):
    """A layout that the check cannot read."""


@dataclass(frozen=True)
class Violation:
    rule: str
    text: str
    box: kdb.DBox

    def __str__(self):
        box = self.box
        return (f"{self.rule} {self.text} at ({box.left:.3f}, {box.bottom:.3f}) "
                f"to ({box.right:.3f}, {box.top:.3f}) um")


def load(path, cell_name):
    """Read a GDS and return its layout and the named cell."""
    path = Path(path)
    if not path.is_file():
        raise ImplantError(f"there is no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ImplantError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ImplantError(f"{path} holds no cell {cell_name}")
    return layout, cell


def masks(layout, cell):
    """Return each mask of the check as a flat merged region."""
    regions = {}
    for name in MASKS:
        index = layout.find_layer(kdb.LayerInfo(*LAYERS[name]))
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def _boxes(shapes, dbu):
    """Yield the bounding box of each polygon or edge pair in um."""
    for shape in shapes.each():
        yield shape.bbox().to_dtype(dbu)


def check(layout, cell):
    """Return every tip implant violation of a cell, or raise when there is nothing to check."""
    region = masks(layout, cell)
    dbu = layout.dbu
    outside_well = region["diff"] - region["nwell"]
    thick_ndiff = outside_well & region["hvi"]
    thin_ndiff = outside_well - region["hvi"]
    ptap = region["tap"] - region["nwell"]
    hvntm = region["hvntm"]

    # refuse a cell with nothing to check
    if thick_ndiff.is_empty():
        raise ImplantError(f"{cell.name} holds no thick-oxide n+ diffusion, so there is nothing to check")
    if hvntm.is_empty():
        return [Violation("hvntm.3", "no hvntm in a cell with thick-oxide n+ diffusion", thick_ndiff.bbox().to_dtype(dbu))]

    found = []
    enclosure = f"enclosure of thick-oxide n+ diffusion under {HVNTM_ENCLOSE / 1000:.3f} um"
    spacing = f"under {HVNTM_SPACE / 1000:.3f} um"
    tests = [
        ("hvntm.3", "thick-oxide n+ diffusion outside hvntm", thick_ndiff - hvntm),
        ("hvntm.3", enclosure, hvntm.enclosing_check(thick_ndiff, HVNTM_ENCLOSE)),
        ("hvntm.4", "hvntm over n+ diffusion outside hvi", hvntm & thin_ndiff),
        ("hvntm.4", f"hvntm to n+ diffusion outside hvi {spacing}", hvntm.separation_check(thin_ndiff, HVNTM_SPACE)),
        ("hvntm.6a", "hvntm over p+ tap", hvntm & ptap),
        ("hvntm.6a", f"hvntm to p+ tap {spacing}", hvntm.separation_check(ptap, HVNTM_SPACE)),
    ]
    for rule, text, shapes in tests:
        found.extend(Violation(rule, text, box) for box in _boxes(shapes, dbu))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="implants", description=__doc__)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("cell", help="cell to check, flattened")
    arguments = parser.parse_args(argv)
    print(f"implants: checking {arguments.cell} in {arguments.gds}")

    # read and check
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        violations = check(layout, cell)
    except ImplantError as error:
        print(f"implants: {error}", file=sys.stderr)
        return 2

    # report
    for violation in violations:
        print(f"implants: {arguments.cell}: {violation}")
    if violations:
        count = len(violations)
        print(f"implants: {arguments.cell} FAIL, {count} violation{'s' if count > 1 else ''}")
        return 1
    print(f"implants: {arguments.cell} clean: hvntm encloses the thick-oxide n+ diffusion by "
          f"{HVNTM_ENCLOSE / 1000:.3f} um and keeps {HVNTM_SPACE / 1000:.3f} um from n+ diffusion "
          f"outside hvi and from p+ tap")
    return 0


if __name__ == "__main__":
    sys.exit(main())
