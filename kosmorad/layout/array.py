"""Arrays of kr_miller mirrored on both axes, with supply spines at their sides"""

from dataclasses import dataclass, replace

import numpy as np
from laygo2.object.physical import Instance

from . import bitcell, tech
from .geometry import GRID, Box

SIZES = {"kr_miller_4x4": 4, "kr_miller_8x8": 8, "kr_miller_16x16": 16}

# spines on met2, nm
EDGE_MARGIN = 70              # half of met2.2, so that two arrays may abut
SPINE_WIDTH = 640             # two via cuts across, each 85 nm inside the spine
SPINE_SPACE = 140             # met2.2
CELL_GAP = 180                # puts the outer bit line 0.36 um from its spine, as inner ones are from their neighbours
VIA_SPACE = 170               # via.2

# spine order from the array's side inwards
SPINES = ("VSS", "VDD")

# mirror of a cell by the parity of its column and row
MIRRORS = {(0, 0): "R0", (1, 0): "MY", (0, 1): "MX", (1, 1): "R180"}


class ArrayError(ValueError):
    """An array that cannot be drawn."""


@dataclass(frozen=True)
class Plan:
    """Where the cells, spines and rails of an N x N array lie, nm."""

    size: int
    cell_width: int
    cell_height: int
    side: int
    spines: dict        # (side, net) -> Box, side 0 at the left and 1 at the right
    rails: dict         # (net, index) -> (y0, y1), rails from the bottom up

    @property
    def width(self):
        return 2 * self.side + self.size * self.cell_width

    @property
    def height(self):
        return self.size * self.cell_height

    def point(self, x, y, row, column):
        """Return where a point of the cell lies in the array once cell (row, column) is placed and mirrored."""
        x = self.cell_width - x if column % 2 else x
        y = self.cell_height - y if row % 2 else y
        return self.side + column * self.cell_width + x, row * self.cell_height + y

    def box(self, box, row, column):
        """Return a box of the cell as it lies in the array at cell (row, column)."""
        (x0, y0), (x1, y1) = self.point(box.x0, box.y0, row, column), self.point(box.x1, box.y1, row, column)
        return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def instance_name(row, column):
    return f"xr{row}c{column}"


def mirror(row, column):
    """Return the transform of cell (row, column): odd columns mirror in x, odd rows in y."""
    return MIRRORS[(column % 2, row % 2)]


def _rails(layout, ports):
    """Return the VDD and VSS rails of the array with pieces of abutting rows merged."""
    rails = {}
    for net in ("VDD", "VSS"):
        boxes = (layout.box(ports[net], row, 0) for row in range(layout.size))
        spans = sorted({(box.y0, box.y1) for box in boxes})
        merged = []
        for y0, y1 in spans:
            if merged and y0 <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(merged[-1][1], y1))
            else:
                merged.append((y0, y1))
        for index, span in enumerate(merged):
            rails[(net, index)] = span
    return rails


def plan(geometry, size, ports):
    """Return the plan of an N x N array of the cell geometry and its port boxes."""
    if size < 2 or size % 2:
        raise ArrayError(f"a mirrored array needs an even size of at least 2, not {size}")
    side = EDGE_MARGIN + len(SPINES) * SPINE_WIDTH + (len(SPINES) - 1) * SPINE_SPACE + CELL_GAP
    height = size * geometry.height
    width = 2 * side + size * geometry.width
    spines = {}
    for position, net in enumerate(SPINES):
        x0 = EDGE_MARGIN + position * (SPINE_WIDTH + SPINE_SPACE)
        spines[(0, net)] = Box(x0, 0, x0 + SPINE_WIDTH, height)
        spines[(1, net)] = Box(width - x0 - SPINE_WIDTH, 0, width - x0, height)
    layout = Plan(size, geometry.width, geometry.height, side, spines, {})
    return replace(layout, rails=_rails(layout, ports))


def via_cuts(x0, x1, y0, y1):
    """Return via1 cuts on the least pitch inside a crossing of a rail and a spine.

    The cuts keep via.5a's 85 nm from the spine's edges and via.4a's 55 nm from
    the rail's, so that both metals hold them on a rail of 0.29 um.
    """
    cuts = []
    x_start, x_count = _fit(x0 + tech.VIA_ENCLOSE_END, x1 - tech.VIA_ENCLOSE_END)
    y_start, y_count = _fit(y0 + tech.VIA_ENCLOSE, y1 - tech.VIA_ENCLOSE)
    pitch = tech.VIA + VIA_SPACE
    for i in range(x_count):
        for j in range(y_count):
            x, y = x_start + i * pitch, y_start + j * pitch
            cuts.append(Box(x, y, x + tech.VIA, y + tech.VIA))
    return cuts


def _fit(low, high):
    """Return the first cut position and the count of cuts that fit between low and high, centred."""
    count = (high - low + VIA_SPACE) // (tech.VIA + VIA_SPACE)
    if count < 1:
        raise ArrayError(f"no via fits between {low} and {high} nm")
    span = count * tech.VIA + (count - 1) * VIA_SPACE
    start = low + (high - low - span) // 2
    return start - start % GRID, count


def draw(name, layout, cell):
    """Return the laygo2 design of the array that a plan gives, of the cell design."""
    size = layout.size
    ports = bitcell.port_boxes(cell)
    drawing = bitcell.Drawing(name)
    add, pin = drawing.add, drawing.pin

    # outline
    add("prBoundary", 0, 0, layout.width, layout.height)

    # cells, each with its origin where the mirror puts it
    unit = np.array([layout.cell_width, layout.cell_height])
    for row in range(size):
        for column in range(size):
            origin = np.array(layout.point(0, 0, row, column))
            drawing.design.append(Instance(xy=origin, libname="kosmorad", cellname=bitcell.CELL,
                                           transform=mirror(row, column), unit_size=unit,
                                           name=instance_name(row, column)))

    # spines
    for box in layout.spines.values():
        drawing.add_box("met2", box)

    # rails out to their spines, with vias on every crossing
    cells_left, cells_right = layout.side, layout.width - layout.side
    for (net, _), (y0, y1) in layout.rails.items():
        left, right = layout.spines[(0, net)], layout.spines[(1, net)]
        add("met1", left.x0, y0, cells_left, y1)
        add("met1", cells_right, y0, right.x1, y1)
        for spine in (left, right):
            for cut in via_cuts(spine.x0, spine.x1, y0, y1):
                drawing.add_box("via", cut)

    # word lines out to both sides of the outline
    for row in range(size):
        line = layout.box(ports["WL"], row, 0)
        add("met1", 0, line.y0, cells_left, line.y1)
        add("met1", cells_right, line.y0, layout.width, line.y1)
        pin(f"WL{row}", "met1", 0, line.y0, cells_left, line.y1)

    # bit lines, labelled over the cells of row 0
    for column in range(size):
        for net in ("BL", "BLB"):
            line = layout.box(ports[net], 0, column)
            pin(f"{net}{column}", "met2", line.x0, line.y0, line.x1, line.y1)

    # supplies, labelled on the left spines only so that LVS proves the rails join the right ones
    for net in SPINES:
        box = layout.spines[(0, net)]
        pin(net, "met2", box.x0, box.y0, box.x1, box.y1)
    return drawing.design


def ports(size):
    """Return the ports of an N x N array in the schematic's order."""
    return ([f"BL{c}" for c in range(size)] + [f"BLB{c}" for c in range(size)]
            + [f"WL{r}" for r in range(size)] + ["VDD", "VSS"])
