"""Bit-cell geometry tests"""

import dataclasses

import pytest

from kosmorad.layout import geometry
from kosmorad.layout.geometry import Box, GeometryError

# widths of the first drawn cell, before the sizing engine
FIRST_DRAWN = (0.42, 0.84, 0.42)


def largest():
    least = geometry.bitcell(*FIRST_DRAWN, 1.0, 1.0)
    return geometry.bitcell(*FIRST_DRAWN, *least.largest_capm_um)


def moved_capm(shape, dx=0, dy=0, grow_x=0, grow_y=0):
    capm = shape.capm
    return dataclasses.replace(shape, capm=Box(capm.x0 + dx, capm.y0 + dy, capm.x1 + dx + grow_x, capm.y1 + dy + grow_y))


def test_outline_of_the_first_drawn_widths():
    # flat ground 1 um tall over the pull-ups, where the first drawn cell was 3.765 um high
    shape = largest()
    print(f"kr_miller {shape.width} x {shape.height} nm")
    assert (shape.width, shape.height) == (3830, 4905)
    assert shape.area_um2 == pytest.approx(18.78615)
    assert shape.largest_capm_um == (2.35, 1.0)


def test_height_follows_the_pull_down_and_pull_up():
    # hand sum of the rows: hvi enclosure 0.18, p-tap 0.29, tap to ndiff 0.37, pull-down,
    # contact rows 0.935, pull-up, gate end cap 0.13, capm and its top inset 0.74
    shape = geometry.bitcell(0.42, 1.0, 0.6, 1.0, 1.0)
    assert shape.height == 180 + 290 + 370 + 1000 + 935 + 600 + 130 + 1000 + 740


def test_a_large_capacitor_grows_the_cell():
    shape = geometry.bitcell(*FIRST_DRAWN, 1.0, 2.0)
    insets, gap = geometry.capm_clearances(shape)
    assert shape.height == largest().height + 1000
    assert insets["top"] == 740 and gap == 1340


def test_largest_capm_keeps_every_inset():
    shape = largest()
    insets, gap = geometry.capm_clearances(shape)
    print(f"insets {insets}, landing gap {gap} nm")
    assert min(insets.values()) == 740
    assert gap == 1340
    assert geometry.capm_is_legal(shape)


@pytest.mark.parametrize("edge", ["left", "top", "right"])
def test_inset_just_past_the_limit_fails(edge):
    shape = largest()
    moves = {"left": {"dx": -5}, "top": {"grow_y": 5}, "right": {"grow_x": 5}}
    moved = moved_capm(shape, **moves[edge])
    insets, _ = geometry.capm_clearances(moved)
    assert insets[edge] == 735
    assert not geometry.capm_is_legal(moved)


def test_inset_just_inside_the_limit_passes():
    shape = moved_capm(largest(), dx=5, grow_x=-10)
    insets, _ = geometry.capm_clearances(shape)
    assert insets["left"] == 745
    assert geometry.capm_is_legal(shape)


def test_landing_gap_just_past_the_limit_fails():
    moved = moved_capm(largest(), dy=-5, grow_y=5)
    assert geometry.capm_clearances(moved)[1] == 1335
    assert not geometry.capm_is_legal(moved)


def test_landing_gap_just_inside_the_limit_passes():
    moved = moved_capm(largest(), dy=5, grow_y=-5)
    assert geometry.capm_clearances(moved)[1] == 1345
    assert geometry.capm_is_legal(moved)


def test_capm_wider_than_the_outline_is_refused():
    width, _ = largest().largest_capm_um
    with pytest.raises(GeometryError, match="largest legal"):
        geometry.bitcell(*FIRST_DRAWN, width + 0.005, 1.0)


def test_capm_under_the_least_side_is_refused():
    with pytest.raises(GeometryError, match="capm.1"):
        geometry.bitcell(*FIRST_DRAWN, 0.995, 1.0)


def test_length_other_than_half_a_micron_is_refused():
    with pytest.raises(GeometryError, match="drawn for 0.5 um"):
        geometry.bitcell(*FIRST_DRAWN, 1.0, 1.0, lengths_um=(0.5, 0.55, 0.5))


def test_off_grid_width_is_refused():
    with pytest.raises(GeometryError, match="grid"):
        geometry.bitcell(0.4225, 0.84, 0.42, 1.0, 1.0)


def test_pass_gate_wider_than_pull_down_is_refused():
    with pytest.raises(GeometryError, match="beta"):
        geometry.bitcell(0.9, 0.84, 0.42, 1.0, 1.0)


def test_every_column_keeps_its_own_bit_lines():
    # design review R1: BL and BLB lie inside the outline, half the met2 spacing clear of the edges
    from kosmorad.layout import bitcell

    shape = largest()
    ports = bitcell.port_boxes(bitcell.draw(shape))
    half_space = 70
    assert ports["BL"].x0 >= half_space
    assert shape.width - ports["BLB"].x1 >= half_space
    assert ports["BL"].x1 < ports["BLB"].x0


@pytest.mark.parametrize("sizes", [(0.42, 0.645, 0.42, 1.0), (0.42, 0.84, 0.42, 1.26), (0.5, 1.2, 0.8, 2.0)])
def test_the_drawn_floorplan_is_its_stack_and_the_smaller(sizes):
    pass_gate, pull_down, pull_up, capm_l = sizes
    shape = geometry.bitcell(pass_gate, pull_down, pull_up, 1.0, capm_l)
    heights = {name: sum(row for _, row in geometry.stack(name, shape.pull_down, shape.pull_up, shape.capm.height))
               for name in geometry.FLOORPLANS}
    print(f"stacks {heights} nm")
    assert heights[geometry.FLOORPLAN] == shape.height
    assert heights["under_pull_downs"] - heights["over_pull_ups"] == 50


def test_the_zone_is_the_capm_length_between_the_gate_ends_and_the_top_inset():
    shape = geometry.bitcell(*FIRST_DRAWN, 1.5, 1.3)
    assert shape.zone.y0 == shape.pdiff_top + geometry.POLY_PAST_DIFF
    assert shape.zone.height == shape.capm.height == 1300
    assert shape.height - shape.zone.y1 == geometry.CAPM_INSET
    assert shape.ntap.y0 >= shape.zone.y1 and shape.ntap.y0 - shape.pdiff_top >= geometry.MV_DIFF_TO_TAP


def test_an_unknown_floorplan_is_refused():
    with pytest.raises(GeometryError, match="no floorplan beside"):
        geometry.stack("beside", 645, 420, 1000)


# kr_base

def test_base_outline_at_the_miller_devices():
    # hand sum of the rows: hvi enclosure 0.18, p-tap 0.29, tap to ndiff 0.37, pull-down 0.645,
    # contact rows 0.935, pull-up 0.42, pull-up to n-tap 0.27, n-tap 0.29, n-well enclosure 0.33
    shape = geometry.base_cell(0.42, 0.645, 0.42)
    print(f"kr_base {shape.width} x {shape.height} nm")
    assert (shape.width, shape.height) == (3830, 180 + 290 + 370 + 645 + 935 + 420 + 270 + 290 + 330)
    assert shape.area_um2 == pytest.approx(14.2859)
    assert shape.capm is None and shape.zone is None


def test_base_is_the_miller_stack_without_the_zone():
    base = geometry.base_cell(0.42, 0.645, 0.42)
    miller = geometry.bitcell(0.42, 0.645, 0.42, 2.35, 1.0)
    assert base.width == miller.width and base.contact_x == miller.contact_x
    assert base.pdiff_top == miller.pdiff_top
    assert miller.height - base.height == geometry.POLY_PAST_DIFF + 1000 + geometry.CAPM_INSET - (
        geometry.MV_DIFF_TO_TAP + geometry.NTAP_HEIGHT + geometry.NWELL_ENCLOSE_MV)


def test_base_n_tap_keeps_the_diffusion_spacing_just_at_the_limit():
    shape = geometry.base_cell(0.42, 0.645, 0.42)
    assert shape.ntap.y0 - shape.pdiff_top == geometry.MV_DIFF_TO_TAP
    assert shape.height - shape.ntap.y1 == geometry.NWELL_ENCLOSE_MV


def test_base_height_follows_the_pull_down_and_pull_up():
    small = geometry.base_cell(0.42, 0.645, 0.42)
    large = geometry.base_cell(0.42, 0.845, 0.52)
    assert large.height - small.height == 200 + 100


def test_base_length_other_than_half_a_micron_is_refused():
    with pytest.raises(GeometryError):
        geometry.base_cell(0.42, 0.645, 0.42, (0.5, 0.6, 0.5))
