"""GDS writer and bit-cell layout tests"""

import klayout.db as kdb
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance

from kosmorad.layout import bitcell, gds, geometry, tech


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    shape = geometry.bitcell(0.42, 0.84, 0.42, 2.35, 1.18)
    path = gds.write(bitcell.draw(shape), tmp_path_factory.mktemp("gds") / "kr_miller.gds")
    read = kdb.Layout()
    read.read(str(path))
    print(f"read back {path}")
    return shape, read


def shapes_on(layout, number):
    index = layout.find_layer(kdb.LayerInfo(*number))
    if index is None:
        return []
    return [s for s in layout.top_cell().shapes(index).each()]


def test_outline_is_the_bounding_box_in_um(layout):
    shape, read = layout
    assert read.dbu == pytest.approx(0.001)
    box = read.top_cell().dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert (box.right, box.top) == pytest.approx((shape.width / 1000, shape.height / 1000))


def test_every_port_is_labelled_on_its_metal(layout):
    _, read = layout
    expected = {"BL": "met2", "BLB": "met2", "WL": "met1", "VDD": "met1", "VSS": "met1", "Q": "met2", "QB": "met2"}
    found = {}
    for metal, number in tech.LABELS.items():
        for text in shapes_on(read, number):
            found[text.text_string] = metal
    assert found == expected


def test_thick_oxide_and_mim_layers_are_drawn(layout):
    _, read = layout
    for name in ("hvi", "hvntm", "nwell", "nsdm", "psdm", "capm", "met3", "via3", "met4"):
        assert shapes_on(read, tech.LAYERS[name]), name


def test_capm_has_the_design_point_size(layout):
    _, read = layout
    (capm,) = shapes_on(read, tech.LAYERS["capm"])
    assert (capm.box.width(), capm.box.height()) == (2350, 1180)


def test_mirrored_template_is_written_mirrored(tmp_path):
    design = Design(name="mirror", libname="kosmorad")
    instance = tech.TEMPLATES["nmos"].generate(name="m0", transform="MX", params={"w": 400, "l": 500})
    design.place(inst=instance, grid=tech.placement_grid(), mn=[200, 200])
    read = kdb.Layout()
    read.read(str(gds.write(design, tmp_path / "mirror.gds")))
    (channel,) = shapes_on(read, tech.LAYERS["diff"])
    assert (channel.box.left, channel.box.bottom, channel.box.right, channel.box.top) == (1000, 600, 1500, 1000)


def test_mirrored_cell_instance_keeps_its_transform(tmp_path):
    child = Design(name="child", libname="kosmorad")
    child.append(tech.rect("met1", 0, 0, 100, 300))
    parent = Design(name="parent", libname="kosmorad")
    parent.append(Instance(libname="kosmorad", cellname="child", name="i0", xy=[1000, 2000], transform="MY"))
    read = kdb.Layout()
    read.read(str(gds.write(parent, tmp_path / "parent.gds", cells=[child])))
    top = read.cell("parent")
    (placed,) = list(top.each_inst())
    assert placed.trans == kdb.Trans(kdb.Trans.M90, kdb.Vector(1000, 2000))
    flat = kdb.Region(top.begin_shapes_rec(read.find_layer(kdb.LayerInfo(68, 20))))
    assert flat.bbox() == kdb.Box(900, 2000, 1000, 2300)


def test_unknown_transform_is_refused(tmp_path):
    design = Design(name="odd", libname="kosmorad")
    instance = tech.TEMPLATES["nmos"].generate(name="m0", transform="MXY", params={"w": 400, "l": 500})
    design.place(inst=instance, grid=tech.placement_grid(), mn=[0, 0])
    with pytest.raises(ValueError, match="MXY"):
        gds.write(design, tmp_path / "odd.gds")


# kr_base

@pytest.fixture(scope="module")
def base_layout(tmp_path_factory):
    shape = geometry.base_cell(0.42, 0.645, 0.42)
    path = gds.write(bitcell.draw_base(shape), tmp_path_factory.mktemp("gds") / "kr_base.gds")
    read = kdb.Layout()
    read.read(str(path))
    print(f"read back {path}")
    return shape, read


def test_base_outline_is_the_bounding_box_in_um(base_layout):
    shape, read = base_layout
    box = read.top_cell().dbbox()
    assert read.top_cell().name == "kr_base"
    assert (box.left, box.bottom) == (0, 0)
    assert (box.right, box.top) == pytest.approx((3.83, 3.73))


def test_base_ports_are_those_of_kr_miller(base_layout):
    _, read = base_layout
    found = {}
    for metal, number in tech.LABELS.items():
        for text in shapes_on(read, number):
            found[text.text_string] = metal
    assert found == {"BL": "met2", "BLB": "met2", "WL": "met1", "VDD": "met1", "VSS": "met1", "Q": "met2", "QB": "met2"}


def test_base_draws_no_capacitor_or_upper_metal(base_layout):
    _, read = base_layout
    for name in ("hvi", "hvntm", "nwell", "nsdm", "psdm"):
        assert shapes_on(read, tech.LAYERS[name]), name
    for name in ("capm", "met3", "via3", "met4"):
        assert not shapes_on(read, tech.LAYERS[name]), name


def test_base_refuses_a_miller_geometry():
    with pytest.raises(ValueError, match="without a capacitor"):
        bitcell.draw_base(geometry.bitcell(0.42, 0.645, 0.42, 2.35, 1.0))
