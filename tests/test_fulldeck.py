"""Full-deck step tests"""

import re

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from kosmorad.layout import fulldeck, kitrules

SECTIONS = kitrules.DECK_SECTIONS


def report_of(path, items, cell="kr_miller", sections=SECTIONS):
    """Write a report database with a section for each rule and the given (rule, box in um) items."""
    database = rdb.ReportDatabase("SKY130 DRC runset")
    database.top_cell_name = cell
    top = database.create_cell(cell)
    categories = {rule: database.create_category(rule) for rule in sections}
    for rule, box in items:
        if rule not in categories:
            categories[rule] = database.create_category(rule)
        item = database.create_item(top.rdb_id(), categories[rule].rdb_id())
        if box is not None:
            item.add_value(kdb.DBox(*box))
        else:
            item.add_value("a note without a shape")
    database.save(str(path))
    return path


# reading a report


def test_a_foundry_hit_fails_beside_hits_of_wrong_rules(tmp_path, capsys):
    items = [("capm.11", (0.821, 2.915, 1.359, 2.97)), ("licon.15", (1.36, 1.615, 1.44, 1.905)),
             ("capm.2b", (1.785, 4.405, 2.045, 5.015)), ("hvntm.3", (0, 0, 1, 1))]
    hits = fulldeck.read(report_of(tmp_path / "a.lyrdb", items), "kr_miller", SECTIONS)
    report = fulldeck.Report("kr_miller", 1.0, hits)
    assert list(report.failing()) == ["licon.15"]
    assert report.wrong() == {"capm.11": 1, "capm.2b": 1, "hvntm.3": 1}

    assert kitrules.verdict([], {}, [report]) == 1
    out = capsys.readouterr().out
    assert ("kitrules: full deck licon.15 FAIL on kr_miller, 1 hit, "
            "first in kr_miller at (1.360, 1.615) to (1.440, 1.905) um\n") in out
    assert "kitrules:   capm.11 on kr_miller, 1 hit. The deck measures met2" in out
    assert out.endswith("kitrules: FAIL, 0 broken rules not listed as open, 0 stale rows "
                        "and 1 foundry rule broken in the full deck\n")


def test_hits_of_wrong_rules_alone_pass(tmp_path, capsys):
    items = [("capm.11", (0.821, 2.915, 1.359, 2.97)), ("capm.11", (2.0, 2.915, 2.5, 2.97))]
    report = fulldeck.Report("kr_miller", 1.0, fulldeck.read(report_of(tmp_path / "a.lyrdb", items), "kr_miller"))
    assert kitrules.verdict([], {}, [report]) == 0
    out = capsys.readouterr().out
    assert "kitrules:   capm.11 on kr_miller, 2 hits. " in out
    assert out.endswith("and the full deck breaks no foundry rule on 1 layout\n")


def test_each_foundry_rule_gives_its_count_and_first_box(tmp_path, capsys):
    items = [("m1.2", (0.1, 0.2, 0.3, 0.4)), ("m1.2", (1.1, 1.2, 1.3, 1.4)), ("npc.4", (2, 2, 3, 3))]
    report = fulldeck.Report("kr_miller", 1.0, fulldeck.read(report_of(tmp_path / "a.lyrdb", items), "kr_miller"))
    assert kitrules.verdict([], {}, [report]) == 1
    out = capsys.readouterr().out
    assert "full deck m1.2 FAIL on kr_miller, 2 hits, first in kr_miller at (0.100, 0.200) to (0.300, 0.400) um\n" in out
    assert "full deck npc.4 FAIL on kr_miller, 1 hit," in out
    assert "2 foundry rules broken in the full deck" in out


def test_wrong_rules_print_once_under_their_heading(tmp_path, capsys):
    reports = []
    for cell in ("kr_miller", "block"):
        path = report_of(tmp_path / f"{cell}.lyrdb", [("capm.11", (0, 0, 1, 1))], cell=cell)
        reports.append(fulldeck.Report(cell, 1.0, fulldeck.read(path, cell)))
    assert kitrules.verdict([], {}, reports) == 0
    out = capsys.readouterr().out
    assert out.count("kitrules: wrong rules of the full deck, which fail nothing\n") == 1
    assert "capm.11 on kr_miller, 1 hit." in out and "capm.11 on block, 1 hit." in out
    assert "no foundry rule on 2 layouts" in out


def test_missing_report_fails(tmp_path):
    with pytest.raises(fulldeck.DeckError, match="wrote no report"):
        fulldeck.read(tmp_path / "none.lyrdb", "kr_miller")


@pytest.mark.parametrize("text", ["this is not a report\n", "<?xml version=\"1.0\"?>\n<report-database>\n <categ"],
                         ids=["garbled", "cut short"])
def test_unreadable_report_fails(tmp_path, text):
    path = tmp_path / "bad.lyrdb"
    path.write_text(text)
    with pytest.raises(fulldeck.DeckError, match="cannot be read"):
        fulldeck.read(path, "kr_miller")


def test_report_of_another_cell_fails(tmp_path):
    path = report_of(tmp_path / "a.lyrdb", [], cell="block")
    with pytest.raises(fulldeck.DeckError, match="is of cell block, not kr_miller"):
        fulldeck.read(path, "kr_miller", SECTIONS)


def test_report_without_front_end_sections_fails(tmp_path):
    path = report_of(tmp_path / "a.lyrdb", [], sections=("m1.1", "m1.2"))
    with pytest.raises(fulldeck.DeckError, match="holds no section for hvntm.3, .*front-end rules did not run"):
        fulldeck.read(path, "kr_miller", SECTIONS)


def test_item_without_a_shape_fails(tmp_path):
    path = report_of(tmp_path / "a.lyrdb", [("licon.15", None)])
    with pytest.raises(fulldeck.DeckError, match="licon.15 item with no shape"):
        fulldeck.read(path, "kr_miller", SECTIONS)


# the deck copy


def test_copy_turns_the_front_end_rules_on(tmp_path):
    # only the front-end switch may differ, so BEOL and OFFGRID stay as the kit ships them
    copy = fulldeck.write_copy(tmp_path).read_text().splitlines()
    kit = fulldeck.source().read_text().splitlines()
    assert len(copy) == len(kit)
    changed = [(ours, theirs) for ours, theirs in zip(copy, kit) if ours != theirs]
    assert len(changed) == 1
    ours, theirs = changed[0]
    assert re.match(r"FEOL\s*=\s*true\b", ours) and re.match(r"FEOL\s*=\s*false\b", theirs)


@pytest.mark.parametrize("text, count", [("BEOL = true\n", 0), ("FEOL = false\nFEOL = false\n", 2)],
                         ids=["none", "two"])
def test_deck_without_one_switch_fails(tmp_path, text, count):
    deck = tmp_path / "odd.lydrc"
    deck.write_text(text)
    with pytest.raises(fulldeck.DeckError, match=f"holds {count} front-end switches"):
        fulldeck.write_copy(tmp_path / "out", deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(fulldeck.DeckError, match="there is no deck"):
        fulldeck.write_copy(tmp_path, tmp_path / "none.lydrc")


# the wrong rules, held to the kit's deck itself


def deck_lines(rule):
    text = fulldeck.source().read_text()
    return [line for line in text.splitlines() if f'.output("{rule}"' in line]


@pytest.mark.parametrize("rule", sorted(fulldeck.WRONG_RULES))
def test_each_wrong_rule_measures_the_layer_it_is_listed_for(rule):
    lines = deck_lines(rule)
    assert lines, f"the kit's deck has no rule {rule}"
    for line in lines:
        measured = line.split(".output(")[0]
        if rule.startswith("capm."):
            # the MIM of this kit sits on met3 with via3, so a capm rule on met2 or via2 is wrong
            assert re.search(r"\b(m2|via2)\b", measured) and not re.search(r"\b(m3|via3)\b", measured), line
        else:
            assert "diff.and(nwell)" in measured, line


# running the deck


def test_missing_layout_fails(tmp_path):
    deck = fulldeck.write_copy(tmp_path)
    with pytest.raises(fulldeck.DeckError, match="there is no layout"):
        fulldeck.run(tmp_path / "none.gds", "none", deck, tmp_path)


def probe_layout(path):
    layout = kdb.Layout()
    layout.create_cell("probe")
    layout.write(str(path))
    return path


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fulldeck, "KLAYOUT", "klayout-that-is-not-installed")
    deck = fulldeck.write_copy(tmp_path)
    with pytest.raises(fulldeck.DeckError, match="klayout-that-is-not-installed did not run"):
        fulldeck.run(probe_layout(tmp_path / "probe.gds"), "probe", deck, tmp_path)


def test_deck_that_breaks_fails(tmp_path):
    deck = tmp_path / "broken.drc"
    deck.write_text('raise "this deck breaks"\n')
    with pytest.raises(fulldeck.DeckError, match="the deck exited with"):
        fulldeck.run(probe_layout(tmp_path / "probe.gds"), "probe", deck, tmp_path)


def test_deck_that_writes_no_report_fails(tmp_path):
    deck = tmp_path / "silent.drc"
    deck.write_text("# a deck that checks nothing and reports nothing\n")
    with pytest.raises(fulldeck.DeckError, match="wrote no report"):
        fulldeck.run(probe_layout(tmp_path / "probe.gds"), "probe", deck, tmp_path)
