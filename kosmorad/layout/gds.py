"""GDS writer for laygo2 designs

laygo2's own GDS writers lose the database scale, put labels on layer 0 and
drop instance transforms, so the design is walked here and written with
klayout.db instead.
"""

from pathlib import Path

import klayout.db as kdb
import numpy as np

from .tech import LABELS, LAYERS, PINS

DBU_UM = 0.001

# laygo2 transform names as KLayout rotation codes and mirror flags
TRANSFORMS = {
    "R0": kdb.Trans.R0,
    "R90": kdb.Trans.R90,
    "R180": kdb.Trans.R180,
    "R270": kdb.Trans.R270,
    "MX": kdb.Trans.M0,
    "MY": kdb.Trans.M90,
}


def _layer(layout, number):
    return layout.layer(kdb.LayerInfo(*number))


def _box(xy):
    xy = np.asarray(xy, dtype=int)
    return kdb.Box(int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max()))


def _transform(name, xy):
    if name not in TRANSFORMS:
        raise ValueError(f"transform {name} is not handled")
    return kdb.Trans(TRANSFORMS[name], kdb.Vector(int(xy[0]), int(xy[1])))


def add_design(layout, design, cells=None):
    """Add a laygo2 design as a cell of a KLayout layout and return the cell.

    cells maps the names of designs already added to their KLayout cells, for
    instances of other cells.
    """
    cells = cells or {}
    top = layout.create_cell(design.cellname)

    # plain rectangles
    for rect in design.rects.values():
        top.shapes(_layer(layout, LAYERS[rect.layer[0]])).insert(_box(rect.bbox))

    # template instances, each shape moved by the instance transform
    for instance in design.virtual_instances.values():
        trans = _transform(instance.transform, instance.xy)
        for element in instance.native_elements.values():
            shape = _box(element.bbox).transformed(trans)
            top.shapes(_layer(layout, LAYERS[element.layer[0]])).insert(shape)

    # instances of other cells
    for instance in design.instances.values():
        child = cells[instance.cellname]
        top.insert(kdb.CellInstArray(child.cell_index(), _transform(instance.transform, instance.xy)))

    # ports: pin rectangle and a label at its centre
    for pin in design.pins.values():
        metal = pin.layer[0]
        box = _box(pin.xy)
        top.shapes(_layer(layout, PINS[metal])).insert(box)
        top.shapes(_layer(layout, LAYERS[metal])).insert(box)
        label = kdb.Text(pin.netname, kdb.Trans(box.center().x, box.center().y))
        top.shapes(_layer(layout, LABELS[metal])).insert(label)
    return top


def write(design, path, cells=()):
    """Write a laygo2 design, and the designs it instantiates, to a GDS file."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    added = {}
    for child in cells:
        added[child.cellname] = add_design(layout, child, added)
    add_design(layout, design, added)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Leave the time out of the header, so that an unchanged layout writes the same bytes
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
