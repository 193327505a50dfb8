"""Tip implant check tests"""

from pathlib import Path

import klayout.db as kdb
import pytest

from kosmorad import design
from kosmorad.cli import DESIGN_POINT, cell_geometry
from kosmorad.layout import bitcell, gds, implants, tech

ROOT = Path(__file__).resolve().parents[1]

# n+ diffusion of the probe layouts, nm
DIFF = kdb.Box(1000, 1000, 2000, 1500)


def probe(path, enclose=(185, 185, 185, 185), hvntm=True, ptap_space=None, thin_space=None, pdiff=False):
    """Write a one-cell GDS: thick-oxide n+ diffusion, its hvntm and an optional neighbour.

    enclose is the hvntm enclosure on the left, bottom, right and top. A p+ tap or an
    n+ diffusion outside hvi sits to the right of the hvntm at the given spacing.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def add(name, box):
        cell.shapes(layout.layer(kdb.LayerInfo(*tech.LAYERS[name]))).insert(box)

    left, bottom, right, top = enclose
    marker = kdb.Box(DIFF.left - left, DIFF.bottom - bottom, DIFF.right + right, DIFF.top + top)
    add("hvi", kdb.Box(0, 0, 3000 if thin_space is None else marker.right + min(thin_space, 0), 2500))
    add("diff", DIFF)
    add("nsdm", DIFF.enlarged(125, 125))
    if hvntm:
        add("hvntm", marker)

    # neighbours to the right of the hvntm
    if ptap_space is not None:
        tap = kdb.Box(marker.right + ptap_space, 1000, marker.right + ptap_space + 300, 1500)
        add("tap", tap)
        add("psdm", tap.enlarged(125, 125))
    if thin_space is not None:
        add("diff", kdb.Box(marker.right + thin_space, 1000, marker.right + thin_space + 500, 1500))

    # p+ diffusion in an n-well, which needs no hvntm
    if pdiff:
        add("nwell", kdb.Box(0, 2000, 3000, 4000))
        add("diff", kdb.Box(1000, 2700, 2000, 3200))
        add("hvi", kdb.Box(0, 2000, 3000, 4000))
    layout.write(str(path))
    return path


def run(path, cell="probe"):
    """Run the check on a file and return its violations."""
    layout, top = implants.load(path, cell)
    found = implants.check(layout, top)
    for violation in found:
        print(violation)
    return found


def rules_of(found):
    return sorted({violation.rule for violation in found})


def test_enclosure_at_the_limit_passes(tmp_path):
    assert run(probe(tmp_path / "a.gds")) == []


@pytest.mark.parametrize("side", range(4), ids=["left", "bottom", "right", "top"])
def test_enclosure_just_under_the_limit_fails(tmp_path, side):
    enclose = [185] * 4
    enclose[side] = 180
    found = run(probe(tmp_path / "a.gds", enclose=tuple(enclose)))
    assert rules_of(found) == ["hvntm.3"]


def test_violation_gives_its_place_in_um(tmp_path):
    (violation,) = run(probe(tmp_path / "a.gds", enclose=(180, 185, 185, 185)))
    assert str(violation).startswith("hvntm.3 enclosure of thick-oxide n+ diffusion under 0.185 um at (0.820, ")
    assert violation.box.left == pytest.approx(0.82) and violation.box.right == pytest.approx(1.0)


def test_hvntm_cut_to_half_height_fails(tmp_path):
    found = run(probe(tmp_path / "a.gds", enclose=(185, 185, 185, -250)))
    assert any(v.text == "thick-oxide n+ diffusion outside hvntm" for v in found)
    assert rules_of(found) == ["hvntm.3"]


def test_missing_hvntm_fails(tmp_path):
    (violation,) = run(probe(tmp_path / "a.gds", hvntm=False))
    assert violation.text == "no hvntm in a cell with thick-oxide n+ diffusion"


def test_ptap_at_the_spacing_passes(tmp_path):
    assert run(probe(tmp_path / "a.gds", ptap_space=185)) == []


@pytest.mark.parametrize("space", [180, -100], ids=["close", "overlapping"])
def test_ptap_under_the_spacing_fails(tmp_path, space):
    found = run(probe(tmp_path / "a.gds", ptap_space=space))
    assert rules_of(found) == ["hvntm.6a"]


def test_thin_oxide_ndiff_at_the_spacing_passes(tmp_path):
    assert run(probe(tmp_path / "a.gds", thin_space=185)) == []


@pytest.mark.parametrize("space", [180, -100], ids=["close", "overlapping"])
def test_thin_oxide_ndiff_under_the_spacing_fails(tmp_path, space):
    found = run(probe(tmp_path / "a.gds", thin_space=space))
    assert "hvntm.4" in rules_of(found)


def test_pdiff_in_the_well_needs_no_hvntm(tmp_path):
    assert run(probe(tmp_path / "a.gds", pdiff=True)) == []


def test_cell_without_thick_ndiff_is_refused(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("empty").shapes(layout.layer(kdb.LayerInfo(*tech.LAYERS["met1"]))).insert(kdb.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(implants.ImplantError, match="nothing to check"):
        run(tmp_path / "empty.gds", "empty")


def test_missing_file_fails(tmp_path, capsys):
    assert implants.main([str(tmp_path / "none.gds"), "probe"]) == 2
    assert "there is no layout" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    path = probe(tmp_path / "a.gds")
    assert implants.main([str(path), "kr_miller"]) == 2
    assert "holds no cell kr_miller" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout")
    assert implants.main([str(path), "probe"]) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_command_fails_on_a_violation_and_passes_a_clean_cell(tmp_path, capsys):
    assert implants.main([str(probe(tmp_path / "bad.gds", enclose=(180, 185, 185, 185))), "probe"]) == 1
    assert "probe FAIL, 1 violation\n" in capsys.readouterr().out
    assert implants.main([str(probe(tmp_path / "good.gds")), "probe"]) == 0
    assert "probe clean" in capsys.readouterr().out


@pytest.fixture(scope="module")
def committed_cell(tmp_path_factory):
    shape = cell_geometry(design.load(ROOT / DESIGN_POINT))
    path = gds.write(bitcell.draw(shape), tmp_path_factory.mktemp("gds") / "kr_miller.gds")
    return shape, path


def test_committed_cell_is_clean(committed_cell):
    _, path = committed_cell
    assert run(path, "kr_miller") == []


def test_block_mirrored_on_both_axes_is_clean(committed_cell, tmp_path):
    # the outer columns and rows of an array keep the lone cell's enclosure
    shape, path = committed_cell
    layout = kdb.Layout()
    layout.read(str(path))
    child = layout.cell("kr_miller").cell_index()
    block = layout.create_cell("block")
    width, height = shape.width, shape.height
    for code, x, y in ((kdb.Trans.R0, 0, 0), (kdb.Trans.M90, 2 * width, 0),
                       (kdb.Trans.M0, 0, 2 * height), (kdb.Trans.R180, 2 * width, 2 * height)):
        block.insert(kdb.CellInstArray(child, kdb.Trans(code, kdb.Vector(x, y))))
    layout.write(str(tmp_path / "block.gds"))
    assert run(tmp_path / "block.gds", "block") == []
