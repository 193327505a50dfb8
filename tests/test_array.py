"""Array layout and schematic tests"""

from pathlib import Path

import klayout.db as kdb
import pytest

from kosmorad import cells, design, netlist
from kosmorad.layout import array, bitcell, gds, tech
from kosmorad.layout.geometry import Box

ROOT = Path(__file__).resolve().parents[1]
NAMES = list(array.SIZES)


@pytest.fixture(scope="module")
def cell():
    shape = cells.MILLER.point_shape(design.load(ROOT / cells.MILLER.point))
    return shape, bitcell.draw(shape)


def draw(name, shape, drawn):
    return array.draw(name, array.plan(shape, array.SIZES[name], bitcell.port_boxes(drawn)), drawn)


@pytest.fixture(scope="module")
def written(cell, tmp_path_factory):
    shape, drawn = cell
    folder = tmp_path_factory.mktemp("arrays")
    layouts = {}
    for name in NAMES:
        path = gds.write(draw(name, shape, drawn), folder / f"{name}.gds", cells=(drawn,))
        layout = kdb.Layout()
        layout.read(str(path))
        print(f"wrote and read back {path}")
        layouts[name] = layout
    return layouts


def layer(layout, name):
    return layout.layer(kdb.LayerInfo(*tech.LAYERS[name]))


def flat(layout, name):
    """Return the merged shapes of a layer over the whole hierarchy, nm."""
    return kdb.Region(layout.top_cell().begin_shapes_rec(layer(layout, name))).merged()


def region(box):
    return kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1))


# pitch and mirrors

@pytest.mark.parametrize("name", NAMES)
def test_cells_take_exactly_n_pitches(name, cell, written):
    shape, _ = cell
    size = array.SIZES[name]
    top = written[name].top_cell()
    boxes = [instance.bbox() for instance in top.each_inst()]
    assert len(boxes) == size * size
    left = min(box.left for box in boxes)
    assert max(box.right for box in boxes) - left == size * shape.width
    assert max(box.top for box in boxes) - min(box.bottom for box in boxes) == size * shape.height
    slots = {(box.bottom // shape.height, (box.left - left) // shape.width) for box in boxes}
    assert len(slots) == size * size
    for box in boxes:
        assert (box.width(), box.height()) == (shape.width, shape.height)
        assert (box.left - left) % shape.width == 0 and box.bottom % shape.height == 0


@pytest.mark.parametrize("name", NAMES)
def test_mirror_follows_the_parity_of_row_and_column(name, cell, written):
    shape, _ = cell
    top = written[name].top_cell()
    left = min(instance.bbox().left for instance in top.each_inst())
    for instance in top.each_inst():
        box = instance.bbox()
        row, column = box.bottom // shape.height, (box.left - left) // shape.width
        across, up = instance.trans * kdb.Vector(1, 0), instance.trans * kdb.Vector(0, 1)
        assert across.y == 0 and up.x == 0, f"cell ({row}, {column}) is turned by 90 degrees"
        assert (across.x < 0, up.y < 0) == (column % 2 == 1, row % 2 == 1), (row, column, str(instance.trans))


def test_instance_names_give_row_and_column(cell):
    shape, drawn = cell
    block = draw("kr_miller_4x4", shape, drawn)
    assert set(block.instances) == {f"xr{r}c{c}" for r in range(4) for c in range(4)}
    assert block.instances["xr0c0"].transform == "R0"
    assert block.instances["xr0c1"].transform == "MY"
    assert block.instances["xr1c0"].transform == "MX"
    assert block.instances["xr3c3"].transform == "R180"


# supplies

def rail_spans(shape, ports, size, net):
    """Return the y span of the net's rail in each row, merged where mirrored rows abut."""
    box = ports[net]
    spans = set()
    for row in range(size):
        if row % 2:
            spans.add(((row + 1) * shape.height - box.y1, (row + 1) * shape.height - box.y0))
        else:
            spans.add((row * shape.height + box.y0, row * shape.height + box.y1))
    merged = []
    for y0, y1 in sorted(spans):
        if merged and y0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], y1)
        else:
            merged.append((y0, y1))
    return merged


@pytest.mark.parametrize("name", NAMES)
def test_every_rail_is_on_its_spine(name, cell, written):
    shape, drawn = cell
    size = array.SIZES[name]
    layout = written[name]
    ports = bitcell.port_boxes(drawn)
    plan = array.plan(shape, size, ports)
    met1, via, met2 = flat(layout, "met1"), flat(layout, "via"), flat(layout, "met2")
    counts = {}
    for net in ("VDD", "VSS"):
        spans = rail_spans(shape, ports, size, net)
        counts[net] = len(spans)
        for side in (0, 1):
            spine = plan.spines[(side, net)]
            assert not (met2 & region(spine)).is_empty()
            for y0, y1 in spans:
                crossing = region(Box(spine.x0, y0, spine.x1, y1))
                cuts = via & crossing
                assert not cuts.is_empty(), f"{net} rail at {y0}..{y1} nm has no via on spine {side}"
                assert (cuts - met1).is_empty() and (cuts - met2).is_empty()
    assert counts == {"VDD": size, "VSS": size // 2 + 1}


@pytest.mark.parametrize("name", NAMES)
def test_no_via_on_a_spine_lies_outside_a_rail_of_its_net(name, cell, written):
    shape, drawn = cell
    size = array.SIZES[name]
    ports = bitcell.port_boxes(drawn)
    plan = array.plan(shape, size, ports)
    via = flat(written[name], "via")
    for (side, net), spine in plan.spines.items():
        rails = kdb.Region()
        for y0, y1 in rail_spans(shape, ports, size, net):
            rails.insert(kdb.Box(spine.x0, y0, spine.x1, y1))
        stray = (via & region(spine)) - rails
        assert stray.is_empty(), f"via on the {net} spine {side} off its rails: {stray}"


def test_a_via_that_does_not_fit_the_rail_is_refused():
    with pytest.raises(array.ArrayError, match="no via fits"):
        array.via_cuts(0, 640, 0, 255)
    assert len(array.via_cuts(0, 640, 0, 260)) == 2


def test_via_cuts_keep_their_enclosures():
    for cut in array.via_cuts(0, 640, 1000, 1290):
        assert cut.x0 >= 85 and cut.x1 <= 640 - 85
        assert cut.y0 >= 1055 and cut.y1 <= 1290 - 55


def test_odd_or_lone_size_is_refused(cell):
    shape, drawn = cell
    ports = bitcell.port_boxes(drawn)
    for size in (0, 3):
        with pytest.raises(array.ArrayError, match="even size"):
            array.plan(shape, size, ports)


# ports

METALS = {"BL": "met2", "BLB": "met2", "WL": "met1", "VDD": "met2", "VSS": "met2"}


@pytest.mark.parametrize("name", NAMES)
def test_every_port_is_labelled_on_its_metal_in_the_top_cell(name, written):
    layout = written[name]
    size = array.SIZES[name]
    found = {}
    for metal, number in tech.LABELS.items():
        index = layout.find_layer(kdb.LayerInfo(*number))
        if index is None:
            continue
        for text in layout.top_cell().shapes(index).each():
            found[text.text_string] = metal
    assert found == {port: METALS[port.rstrip("0123456789")] for port in array.ports(size)}


@pytest.mark.parametrize("name", NAMES)
def test_bit_line_labels_lie_on_separate_columns(name, cell, written):
    layout = written[name]
    met2 = flat(layout, "met2")
    index = layout.find_layer(kdb.LayerInfo(*tech.LABELS["met2"]))
    pieces = {}
    for text in layout.top_cell().shapes(index).each():
        if text.text_string.startswith("BL"):
            point = text.text.trans.disp
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            (piece,) = [p for p in met2.each() if not (kdb.Region(p) & probe).is_empty()]
            pieces[text.text_string] = piece.bbox()
    assert len(set(map(str, pieces.values()))) == 2 * array.SIZES[name]


# schematics

@pytest.mark.parametrize("name", NAMES)
def test_committed_schematic_equals_a_fresh_one(name):
    committed = (ROOT / "cells" / f"{name}.spice").read_text()
    assert committed == netlist.cell_array(name, "design/kr_miller.toml")
    assert committed.splitlines()[0].startswith("* Generated by `kosmorad netlist`")


@pytest.mark.parametrize("name", NAMES)
def test_schematic_writes_every_cell_with_its_row_and_column(name):
    size = array.SIZES[name]
    lines = netlist.cell_array(name, "design/kr_miller.toml").splitlines()
    (header,) = [line for line in lines if line.startswith(".subckt")]
    assert header.split()[2:] == array.ports(size)
    cells = [line.split() for line in lines if line.startswith("xr")]
    assert len(cells) == size * size
    for row in range(size):
        for column in range(size):
            instance = f"xr{row}c{column}"
            (found,) = [c for c in cells if c[0] == instance]
            assert found[1:] == [f"BL{column}", f"BLB{column}", f"WL{row}", "VDD", "VSS",
                                 f"{instance}_q", f"{instance}_qb", "kr_miller"]
    assert "m=" not in "\n".join(lines)
