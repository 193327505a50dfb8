"""Kit-rule check tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kosmorad import cells, design
from kosmorad.layout import bitcell, fulldeck, gds, kitrules, tech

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
    layout, top = kitrules.load(path, cell)
    found = kitrules.check(layout, top)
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


def layout_of(path, shapes, cell="probe"):
    """Write a one-cell GDS of (layer, box) shapes in nm."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(kdb.LayerInfo(*tech.LAYERS[name]))).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


# thick-oxide n+ diffusion with its hvntm, inside hvi from (0, 0) to (3000, 2500)
BASE = [("hvi", (0, 0, 3000, 2500)), ("diff", (1000, 1000, 2000, 1500)), ("hvntm", (815, 815, 2185, 1685))]


def with_base(path, *shapes, hvi=(0, 0, 3000, 2500)):
    return layout_of(path, [("hvi", hvi)] + BASE[1:] + list(shapes))


# n-well spacings of the thick-oxide devices


@pytest.mark.parametrize("space, rules", [(430, []), (425, ["hvdifftap.24"])], ids=["limit", "short"])
def test_thick_ndiff_to_a_thin_well(tmp_path, space, rules):
    # hvi stops past the hvntm, so the n-well beyond is no thick-oxide well
    path = with_base(tmp_path / "a.gds", ("nwell", (2000 + space, 0, 3500, 2500)), hvi=(0, 0, 2200, 2500))
    assert rules_of(run(path)) == rules


@pytest.mark.parametrize("space, rules", [(430, []), (425, ["hvdifftap.18", "hvdifftap.24"])], ids=["limit", "short"])
def test_thick_ndiff_to_a_thick_well(tmp_path, space, rules):
    path = with_base(tmp_path / "a.gds", ("nwell", (0, 1500 + space, 3000, 2500)))
    assert rules_of(run(path)) == rules


@pytest.mark.parametrize("space, rules", [(430, []), (425, ["hvdifftap.18"])], ids=["limit", "short"])
def test_thick_well_to_a_thin_ndiff(tmp_path, space, rules):
    well = [("hvi", (0, 3000, 3000, 4000)), ("nwell", (0, 3000, 3000, 4000))]
    thin = ("diff", (3000 + space, 3000, 3500 + space, 4000))
    assert rules_of(run(with_base(tmp_path / "a.gds", *well, thin))) == rules


@pytest.mark.parametrize("space, rules", [(430, []), (425, ["hvdifftap.20"])], ids=["limit", "short"])
def test_thick_well_to_a_ptap(tmp_path, space, rules):
    shapes = [("hvi", (0, 3000, 3000, 5000)), ("tap", (1000, 3200, 2000, 3500)),
              ("nwell", (0, 3500 + space, 3000, 5000))]
    assert rules_of(run(with_base(tmp_path / "a.gds", *shapes))) == rules


# thick-oxide marker around diffusion and tap


@pytest.mark.parametrize("margin, rules", [(180, []), (175, ["hvdifftap.22"])], ids=["limit", "short"])
def test_tap_inside_hvi(tmp_path, margin, rules):
    shapes = [("hvi", (0, 3000, 3000, 4000)), ("tap", (1000, 3000 + margin, 2000, 3500))]
    assert rules_of(run(with_base(tmp_path / "a.gds", *shapes))) == rules


@pytest.mark.parametrize("space, rules", [(180, []), (175, ["hvdifftap.23"])], ids=["limit", "short"])
def test_tap_outside_hvi(tmp_path, space, rules):
    tap = ("tap", (1000, 2500 + space, 2000, 2800 + space))
    assert rules_of(run(with_base(tmp_path / "a.gds", tap))) == rules


def test_tap_across_the_hvi_edge_fails(tmp_path):
    found = run(with_base(tmp_path / "a.gds", ("tap", (1000, 2400, 2000, 2700))))
    assert "hvdifftap.21" in rules_of(found)


# flat ground under the MIM

CAPM = (4000, 0, 6000, 2000)


@pytest.mark.parametrize("layer", kitrules.FLAT_GROUND)
def test_island_under_capm_fails(tmp_path, layer):
    found = run(with_base(tmp_path / "a.gds", ("capm", CAPM), (layer, (4500, 500, 4700, 700))))
    assert [v.rule for v in found] == ["capm.10"] * 4
    assert {v.text for v in found} == {f"{layer} edge inside capm"}


def test_poly_line_across_capm_fails_on_its_two_sides(tmp_path):
    found = run(with_base(tmp_path / "a.gds", ("capm", CAPM), ("poly", (4500, -500, 4700, 2500))))
    assert sorted((v.box.left, v.box.right) for v in found) == [(4.5, 4.5), (4.7, 4.7)]
    assert rules_of(found) == ["capm.10"]


def test_capm_inside_a_met1_plate_passes(tmp_path):
    assert run(with_base(tmp_path / "a.gds", ("capm", CAPM), ("met1", (3500, -500, 6500, 2500)))) == []


@pytest.mark.parametrize("plate", [(3500, -500, 6000, 2500), (6000, -500, 6500, 2500)], ids=["under", "beside"])
def test_capm_edge_on_a_met1_edge_passes(tmp_path, plate):
    assert run(with_base(tmp_path / "a.gds", ("capm", CAPM), ("met1", plate))) == []


# nitride poly cut around the poly contacts

LICON = (4000, 4000, 4170, 4170)


def poly_contact(enclose):
    """Return a poly contact away from the diffusion, its npc enclosing the licon by the given sides, nm."""
    left, bottom, right, top = enclose
    return [("poly", (3950, 3920, 4220, 4250)), ("licon", LICON),
            ("npc", (LICON[0] - left, LICON[1] - bottom, LICON[2] + right, LICON[3] + top))]


def test_npc_enclosure_at_the_limit_passes(tmp_path):
    assert run(with_base(tmp_path / "a.gds", *poly_contact((100, 100, 100, 100)))) == []


@pytest.mark.parametrize("side", range(4), ids=["left", "bottom", "right", "top"])
def test_npc_enclosure_just_under_the_limit_fails(tmp_path, side):
    enclose = [100] * 4
    enclose[side] = 95
    found = run(with_base(tmp_path / "a.gds", *poly_contact(tuple(enclose))))
    assert rules_of(found) == ["licon.15"]
    assert {v.text for v in found} == {"npc enclosure of poly licon under 0.100 um"}


def test_poly_licon_without_npc_fails(tmp_path):
    shapes = [shape for shape in poly_contact((100,) * 4) if shape[0] != "npc"]
    (violation,) = run(with_base(tmp_path / "a.gds", *shapes))
    assert (violation.rule, violation.text) == ("licon.15", "poly licon outside npc")


# gate of a poly line across the base diffusion, from x 1400 to 1900 nm
GATE_POLY = ("poly", (1400, 800, 1900, 1700))


@pytest.mark.parametrize("space, rules", [(90, []), (85, ["npc.4"])], ids=["limit", "short"])
def test_npc_beside_a_gate(tmp_path, space, rules):
    npc = ("npc", (1900 + space, 1000, 2300 + space, 1500))
    assert rules_of(run(with_base(tmp_path / "a.gds", GATE_POLY, npc))) == rules


def test_npc_over_a_gate_fails(tmp_path):
    found = run(with_base(tmp_path / "a.gds", GATE_POLY, ("npc", (1700, 1000, 2100, 1500))))
    assert "npc over a gate" in {v.text for v in found}
    assert rules_of(found) == ["npc.4"]


# inputs that cannot be checked


def test_cell_without_thick_ndiff_is_refused(tmp_path):
    path = layout_of(tmp_path / "empty.gds", [("met1", (0, 0, 500, 500))], cell="empty")
    with pytest.raises(kitrules.KitRuleError, match="nothing to check"):
        run(path, "empty")


@pytest.fixture
def pending(tmp_path):
    """Write a pending list with the capm.10 row open and another project's row."""
    path = tmp_path / "pending"
    path.write_text("kosmorad:view:symbol   the symbols are not drawn yet\n"
                    "kosmorad:rule:capm_10  the MIM lies over edges\n")
    return path


@pytest.fixture
def unlisted(tmp_path):
    """Write a pending list with no row of the check."""
    path = tmp_path / "unlisted"
    path.write_text("kosmorad:view:symbol   the symbols are not drawn yet\n")
    return path


@pytest.fixture
def folder(tmp_path):
    """Return a folder for the deck copy and its reports, apart from the project's build."""
    return tmp_path / "deck"


def cli(*arguments):
    return kitrules.main([str(argument) for argument in arguments])


def test_missing_file_fails(tmp_path, pending, folder, capsys):
    assert cli(tmp_path / "probe.gds", "--pending", pending, "--folder", folder) == 2
    assert "there is no layout" in capsys.readouterr().err


def test_file_without_the_cell_fails(tmp_path, pending, folder, capsys):
    path = probe(tmp_path / "kr_miller.gds")
    assert cli(path, "--pending", pending, "--folder", folder) == 2
    assert "holds no cell kr_miller" in capsys.readouterr().err


def test_file_without_any_cell_fails(tmp_path, pending, folder, capsys):
    kdb.Layout().write(str(tmp_path / "probe.gds"))
    assert cli(tmp_path / "probe.gds", "--pending", pending, "--folder", folder) == 2
    assert "holds no cell probe" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, pending, folder, capsys):
    path = tmp_path / "probe.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout")
    assert cli(path, "--pending", pending, "--folder", folder) == 2
    assert "cannot be read" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, folder, capsys):
    assert cli(probe(tmp_path / "probe.gds"), "--pending", tmp_path / "none", "--folder", folder) == 2
    assert "there is no pending list" in capsys.readouterr().err


def test_pending_row_without_a_reason_fails(tmp_path, folder, capsys):
    path = tmp_path / "pending"
    path.write_text("kosmorad:view:symbol   the symbols are not drawn yet\nkosmorad:rule:capm_10\n")
    assert cli(probe(tmp_path / "probe.gds"), "--pending", path, "--folder", folder) == 2
    assert "line 2 has no reason" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, unlisted, folder, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli(probe(tmp_path / "probe.gds"), "--pending", unlisted, "--folder", folder) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# open rows of the pending list, judged with a clean report of the full deck

CLEAN_DECK = fulldeck.Report("probe", 0.0)


def judge_file(path, rows_path):
    layout, top = kitrules.load(path, "probe")
    return kitrules.verdict(kitrules.check(layout, top), kitrules.open_rows(rows_path), [CLEAN_DECK], rows_path)


def test_listed_rule_prints_as_open_and_passes(tmp_path, pending, capsys):
    path = with_base(tmp_path / "probe.gds", ("capm", CAPM), ("poly", (4500, 500, 4700, 700)))
    assert judge_file(path, pending) == 0
    out = capsys.readouterr().out
    assert "capm.10 open as kosmorad:rule:capm_10, 4 violations\n" in out
    assert "kitrules: pass, 11 of 12 rules hold, capm.10 open in" in out


def test_unlisted_rule_fails(tmp_path, unlisted, capsys):
    path = with_base(tmp_path / "probe.gds", ("capm", CAPM), ("poly", (4500, 500, 4700, 700)))
    assert judge_file(path, unlisted) == 1
    out = capsys.readouterr().out
    assert "capm.10 FAIL, 4 violations\n" in out and "kitrules: FAIL, 1 broken rule not listed" in out


def test_other_rule_fails_beside_a_listed_one(tmp_path, pending, capsys):
    shapes = [("capm", CAPM), ("poly", (4500, 500, 4700, 700)), ("nwell", (0, 1925, 3000, 2500))]
    assert judge_file(with_base(tmp_path / "probe.gds", *shapes), pending) == 1
    out = capsys.readouterr().out
    assert "capm.10 open as kosmorad:rule:capm_10" in out
    assert "hvdifftap.24 FAIL, 1 violation\n" in out


def test_listed_row_of_a_rule_that_holds_fails(tmp_path, pending, capsys):
    assert judge_file(probe(tmp_path / "probe.gds"), pending) == 1
    assert "kosmorad:rule:capm_10 is listed in" in capsys.readouterr().out


def test_open_row_does_not_open_the_deck(tmp_path, pending, capsys):
    # the full deck knows no open rows, so its capm.10 hit fails under a listed row
    path = with_base(tmp_path / "probe.gds", ("capm", CAPM), ("poly", (4500, 500, 4700, 700)))
    layout, top = kitrules.load(path, "probe")
    deck = fulldeck.Report("probe", 0.0, [fulldeck.Hit("capm.10", "probe", kdb.DBox(4.5, 0.5, 4.7, 0.7))])
    assert kitrules.verdict(kitrules.check(layout, top), kitrules.open_rows(pending), [deck], pending) == 1
    out = capsys.readouterr().out
    assert "capm.10 open as kosmorad:rule:capm_10" in out
    assert "full deck capm.10 FAIL on probe, 1 hit, first in probe at (4.500, 0.500) to (4.700, 0.700) um" in out


# the whole command with the kit's full deck


def test_clean_cell_passes_without_rows(tmp_path, unlisted, folder, capsys):
    assert cli(probe(tmp_path / "probe.gds"), "--pending", unlisted, "--folder", folder) == 0
    out = capsys.readouterr().out
    assert "kitrules: running the kit's full deck sky130A.lydrc on probe\n" in out
    assert "kitrules: pass, 12 of 12 rules hold, and the full deck breaks no foundry rule on 1 layout\n" in out


def test_command_fails_on_a_violation(tmp_path, unlisted, folder, capsys):
    assert cli(probe(tmp_path / "probe.gds", enclose=(180, 185, 185, 185)), "--pending", unlisted, "--folder", folder) == 1
    assert "hvntm.3 FAIL, 1 violation\n" in capsys.readouterr().out


# the committed cell


def mirrored_block(path, name, shape, folder):
    """Write a 2x2 block of the cell, mirrored on both axes, and return its GDS"""
    layout = kdb.Layout()
    layout.read(str(path))
    child = layout.cell(name).cell_index()
    block = layout.create_cell("block")
    width, height = shape.width, shape.height
    for code, x, y in ((kdb.Trans.R0, 0, 0), (kdb.Trans.M90, 2 * width, 0),
                       (kdb.Trans.M0, 0, 2 * height), (kdb.Trans.R180, 2 * width, 2 * height)):
        block.insert(kdb.CellInstArray(child, kdb.Trans(code, kdb.Vector(x, y))))
    layout.write(str(folder / "block.gds"))
    return folder / "block.gds"


@pytest.fixture(scope="module")
def committed_cell(tmp_path_factory):
    shape = cells.MILLER.point_shape(design.load(ROOT / cells.MILLER.point))
    path = gds.write(bitcell.draw(shape), tmp_path_factory.mktemp("gds") / "kr_miller.gds")
    return shape, path


def test_committed_cell_is_clean(committed_cell, folder, capsys):
    _, path = committed_cell
    assert run(path, "kr_miller") == []
    assert cli(path, "--pending", ROOT / "signoff" / "pending", "--folder", folder) == 0
    out = capsys.readouterr().out
    assert "kitrules: pass, 12 of 12 rules hold, and the full deck breaks no foundry rule on 1 layout\n" in out
    assert "kitrules: wrong rules of the full deck, which fail nothing\n" in out


def test_npc_enclosure_copy_fails_on_licon_15(tmp_path, folder, capsys):
    # plant the fault in a copy of the package and draw the cell there
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "kosmorad", copy / "kosmorad", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", copy / "design")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "npc_enclosure.patch")],
                   cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "kosmorad", "layout"], cwd=copy, check=True,
                   env={**os.environ, "PYTHONPATH": str(copy)})

    # both the own rule and the full deck find the pulled-back side
    layout = copy / "build" / "gds" / "kr_miller.gds"
    assert cli(layout, "--pending", ROOT / "signoff" / "pending", "--folder", folder) == 1
    out = capsys.readouterr().out
    box = "(1.360, 1.615) to (1.440, 1.905) um"
    assert f"kitrules: kr_miller: licon.15 npc enclosure of poly licon under 0.100 um at {box}\n" in out
    assert "kitrules: licon.15 FAIL, 1 violation\n" in out
    assert f"kitrules: full deck licon.15 FAIL on kr_miller, 1 hit, first in kr_miller at {box}\n" in out


def test_committed_cell_holds_no_edge_in_its_zone(committed_cell):
    # the widest capm that the zone holds would still sit on flat ground
    shape, path = committed_cell
    layout, top = kitrules.load(path, "kr_miller")
    region = kitrules.masks(layout, top)
    zone = kdb.Region(kdb.Box(shape.zone.x0, shape.zone.y0, shape.zone.x1, shape.zone.y1))
    for name in kitrules.FLAT_GROUND:
        inside = (zone & region[name]).edges() - zone.edges()
        assert inside.is_empty(), f"{name} edges in the zone: {[str(edge) for edge in inside.each()]}"


def test_block_mirrored_on_both_axes_is_clean(committed_cell, tmp_path):
    # the outer columns and rows of an array keep the lone cell's enclosures
    shape, path = committed_cell
    assert run(mirrored_block(path, "kr_miller", shape, tmp_path), "block") == []

    # the full deck finds only its wrong rules where mirrored plates meet
    deck = fulldeck.write_copy(tmp_path / "deck")
    report = fulldeck.run(tmp_path / "block.gds", "block", deck, tmp_path / "deck", kitrules.DECK_SECTIONS)
    assert report.failing() == {}
    assert "capm.2b" in report.wrong() and set(report.wrong()) <= set(fulldeck.WRONG_RULES)


@pytest.fixture(scope="module")
def committed_base(tmp_path_factory):
    point = design.load(ROOT / cells.BASE.point)
    shape = cells.BASE.point_shape(point)
    path = gds.write(bitcell.draw_base(shape), tmp_path_factory.mktemp("gds") / "kr_base.gds")
    return shape, path


def test_committed_base_mirrored_on_both_axes_is_clean(committed_base, tmp_path):
    # the mirrored neighbours share the n-tap rows, the p-tap rows and the vertical edges
    shape, path = committed_base
    assert run(path, "kr_base") == []
    assert run(mirrored_block(path, "kr_base", shape, tmp_path), "block") == []

    # without a MIM the full deck finds not even its wrong rules
    deck = fulldeck.write_copy(tmp_path / "deck")
    report = fulldeck.run(tmp_path / "block.gds", "block", deck, tmp_path / "deck", kitrules.DECK_SECTIONS)
    assert report.failing() == {}
    assert report.wrong() == {}
