"""kr_ppass geometry and layout tests"""

import dataclasses

import klayout.db as kdb
import pytest

from kosmorad.layout import bitcell, gds, kitrules, ppass, tech
from kosmorad.layout.geometry import Box, GeometryError

# provisional point of design/kr_ppass.toml: widths, then pass-gate, pull-down and pull-up lengths, um
PROVISIONAL = (3.1, 2.45, 0.42)
PROVISIONAL_LENGTHS = (0.5, 0.5, 0.75)


def provisional():
    return ppass.geometry(*PROVISIONAL, PROVISIONAL_LENGTHS)


def read_back(design, path):
    gds.write(design, path)
    read = kdb.Layout()
    read.read(str(path))
    print(f"read back {path}")
    return read


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    shape = provisional()
    design = ppass.draw(shape)
    return shape, design, read_back(design, tmp_path_factory.mktemp("gds") / "kr_ppass.gds")


def labels(read):
    found = {}
    for metal, number in tech.LABELS.items():
        index = read.find_layer(kdb.LayerInfo(*number))
        if index is not None:
            for text in read.top_cell().shapes(index).each():
                found[text.text_string] = metal
    return found


def test_outline_at_the_provisional_point():
    # hand sum of the rows: hvi enclosure 0.18, p-tap 0.29, tap to ndiff 0.37, pull-down finger 1.225,
    # contact rows 0.935, pass gate 3.1, pass gate to n-tap 0.27, n-tap 0.29, n-well enclosure 0.33
    shape = provisional()
    print(f"kr_ppass {shape.width} x {shape.height} nm, {shape.area_um2:.3f} um2")
    assert shape.fingers == (1225, 1225)
    assert shape.height == 180 + 290 + 370 + 1225 + 935 + 3100 + 270 + 290 + 330
    assert shape.width == 4650
    assert shape.capm is None


def test_outline_is_the_bounding_box_and_the_geometry(layout):
    shape, _, read = layout
    assert read.top_cell().name == "kr_ppass"
    box = read.top_cell().dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert (box.right, box.top) == pytest.approx((shape.width / 1000, shape.height / 1000))
    assert box.width() * box.height() == pytest.approx(shape.area_um2)


def test_every_port_is_labelled_on_its_metal(layout):
    _, design, read = layout
    expected = {"BL": "met2", "BLB": "met2", "WLB": "met1", "VDD": "met1", "VSS": "met1", "Q": "met2", "QB": "met2"}
    assert labels(read) == expected
    assert set(bitcell.port_boxes(design)) == set(expected)


def test_every_column_keeps_its_own_bit_lines(layout):
    shape, design, _ = layout
    ports = bitcell.port_boxes(design)
    assert ports["BL"].x0 >= 70 and shape.width - ports["BLB"].x1 >= 70
    assert (ports["BL"].y0, ports["BL"].y1) == (0, shape.height)
    assert (ports["WLB"].x0, ports["WLB"].x1) == (0, shape.width)


@pytest.mark.parametrize("widths, lengths, grown", [
    ((3.1, 2.45, 0.42), (0.5, 0.5, 0.75), 0),
    ((3.1, 2.45, 0.42), (0.5, 0.5, 0.75), 1),
    ((0.42, 2.45, 1.0), (0.5, 0.5, 0.75), 2),
    ((0.42, 0.6, 0.42), (0.5, 0.5, 0.5), 1),
])
def test_area_grows_with_each_width(widths, lengths, grown):
    # grow the device that sets its row by one grid step
    larger = list(widths)
    larger[grown] = round(larger[grown] + 0.005, 3)
    assert ppass.geometry(*larger, lengths).area_um2 > ppass.geometry(*widths, lengths).area_um2


@pytest.mark.parametrize("grown", [0, 2])
def test_area_grows_with_each_searched_length(grown):
    longer = list(PROVISIONAL_LENGTHS)
    longer[grown] += 0.005
    assert ppass.geometry(*PROVISIONAL, longer).area_um2 > provisional().area_um2


def test_a_narrow_device_beside_a_taller_one_costs_nothing():
    assert ppass.geometry(3.1, 2.45, 0.6, PROVISIONAL_LENGTHS).area_um2 == provisional().area_um2


def test_pull_downs_fold_from_twice_the_least_width():
    assert ppass.geometry(0.42, 0.835, 0.42).fingers == (835,)
    assert ppass.geometry(0.42, 0.84, 0.42).fingers == (420, 420)
    odd = ppass.geometry(2.0, 1.535, 0.42, (0.5, 0.5, 2.0))
    assert odd.fingers == (765, 770)
    assert odd.ndiff_top - odd.ndiff_bottom == 770


@pytest.mark.parametrize("sizes, lengths, match", [
    ((3.1, 2.45, 0.42), (0.5, 0.55, 0.75), "pull-down length"),
    ((3.1, 2.45, 0.42), (2.05, 0.5, 0.75), "pass-gate length"),
    ((3.1, 2.45, 0.42), (0.5, 0.5, 3.05), "pull-up length"),
    ((3.1, 2.45, 0.415), (0.5, 0.5, 0.75), "difftap.2"),
    ((0.4225, 2.45, 0.42), (0.5, 0.5, 0.75), "grid"),
])
def test_a_size_the_floorplan_does_not_draw_is_refused(sizes, lengths, match):
    with pytest.raises(GeometryError, match=match):
        ppass.geometry(*sizes, lengths)


def test_the_drawn_spacings_hold_at_their_limits():
    shape = provisional()
    found = ppass.clearances(shape)
    for rule, (drawn, least) in found.items():
        print(f"{rule}: {drawn} nm, least {least} nm")
    assert ppass.is_legal(shape)
    slack = {rule for rule, (drawn, least) in found.items() if drawn != least}
    assert slack == {"poly.2 bridge to word-line poly"}


def moved(shape, rule):
    """Return the geometry with one spacing 5 nm past its limit"""
    drawn, least = ppass.clearances(shape)[rule]
    past = drawn - least + 5
    ntap, ptap, bridge = shape.ntap, shape.ptap, shape.bridge
    changes = {
        "hvdifftap.18": {"nwell_bottom": shape.nwell_bottom - past},
        "diff/tap.17": {"p_row": ((shape.p_row[0][0] - past, *shape.p_row[0][1:]), *shape.p_row[1:])},
        "diff/tap.19": {"ntap": Box(ntap.x0, ntap.y0 + past, ntap.x1, ntap.y1 + past)},
        "diff/tap.3": {"ntap": Box(ntap.x0, ntap.y0 - past, ntap.x1, ntap.y1 - past)},
        "diff/tap.15b": {"ndiff_bottom": shape.ndiff_bottom - past},
        "hvdifftap.22": {"ptap": Box(ptap.x0, ptap.y0 - past, ptap.x1, ptap.y1)},
        "hvntm.6a": {"ptap": Box(ptap.x0, ptap.y0, ptap.x1, ptap.y1 + past)},
        "licon.14": {"row_a": shape.row_a - past},
        "poly.2": {"bridge": Box(bridge.x0, bridge.y0, bridge.x1, bridge.y1 + past)},
        "poly.4": {"bridge": Box(bridge.x0, bridge.y0 - past, bridge.x1, bridge.y1)},
    }
    return dataclasses.replace(shape, **changes[rule.split()[0]])


@pytest.mark.parametrize("rule", list(ppass.clearances(provisional())))
def test_a_spacing_just_past_its_limit_fails(rule):
    shape = moved(provisional(), rule)
    drawn, least = ppass.clearances(shape)[rule]
    assert drawn == least - 5
    assert not ppass.is_legal(shape)


def test_the_kit_rules_see_the_n_well_just_past_its_limit(tmp_path):
    # draw the n-well 5 nm nearer the pull-downs than hvdifftap.18 and .24 allow
    nearer = moved(provisional(), "hvdifftap.18 n-well to n-diffusion")
    for shape, expected in ((provisional(), set()), (nearer, {"hvdifftap.18", "hvdifftap.24"})):
        path = tmp_path / "kr_ppass.gds"
        read_back(ppass.draw(shape), path)
        found = kitrules.check(*kitrules.load(path, "kr_ppass"))
        print(f"n-well {shape.nwell_bottom - shape.ndiff_top} nm over the n-diffusion: {[str(v) for v in found]}")
        assert {violation.rule for violation in found} == expected


@pytest.mark.parametrize("sizes, lengths", [
    (PROVISIONAL, PROVISIONAL_LENGTHS),
    ((0.42, 0.42, 0.42), (0.5, 0.5, 0.5)),
    ((2.0, 1.535, 0.42), (0.5, 0.5, 2.0)),
    ((0.42, 1.0, 1.0), (1.0, 0.5, 0.5)),
])
def test_junctions_are_positive_and_mirrored(sizes, lengths):
    found = ppass.geometry(*sizes, lengths).junctions()
    assert set(found) == {"XPG_L", "XPG_R", "XPD_L", "XPD_R", "XPU_L", "XPU_R"}
    assert all(value > 0 for values in found.values() for value in values)
    for left in ("XPG_L", "XPD_L", "XPU_L"):
        assert found[left] == pytest.approx(found[left.replace("_L", "_R")])


def test_junctions_split_the_shared_pieces():
    # the pass gate and pull-up share the storage piece of the p-diffusion, the pull-ups their VDD piece
    shape = provisional()
    found = shape.junctions()
    q_area = sum((min(x1, shape.gate_x["PU_L"]) - max(x0, shape.gate_x["PG_L"] + 500)) * height
                 for x0, x1, height in shape.p_row
                 if x0 < shape.gate_x["PU_L"] and x1 > shape.gate_x["PG_L"] + 500) / 1e6
    assert found["XPG_L"][1] == pytest.approx(q_area / 2)
    assert found["XPU_L"][0] == pytest.approx(q_area / 2)
    assert found["XPU_L"][1] == found["XPU_R"][1]
