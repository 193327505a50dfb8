"""Datasheet tests"""

import dataclasses
import hashlib
import json
import shutil
from pathlib import Path

import numpy
import pytest

from kosmorad import results
from kosmorad.benches import butterfly
from kosmorad.views import datasheet, plots
from kosmorad.views.datasheet import DatasheetError, Line
from kosmorad.views.plots import PlotError, Waves

from helpers import assert_refused, copy_changed

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "tests" / "fixtures" / "signoff"
CASES = ROOT / "tests" / "cases" / "datasheet"
HOLD = SIGNOFF / "spec" / "hold" / "sf_hot_temp_125"
READ = SIGNOFF / "spec" / "read" / "sf_hot_temp_125_sample_23"
SUPPLY = 3.3


def signoff_copy(tmp_path, file=None, old=None, new=None):
    """Copy the sign-off fixture, changing one text in one of its files"""
    return copy_changed(SIGNOFF, tmp_path / "signoff", file, old, new)


def measure(folder, specification):
    report_path = folder / results.REPORT
    report = results.report(report_path, DatasheetError)
    return {line.row.name: line for line in
            datasheet.lines(specification, report, datasheet.places(folder, specification), report_path)}


def line_at(specification, name, value):
    return Line(specification.row(name), value, "tt temp=125", "tt", 125.0, None)


# worst figure of a row

def test_worst_of_a_lower_limit_is_the_least_in_both_orders(specification):
    row = specification.row("hold_snm")
    places = [("tt temp=-40", 1119.1), ("sf_hot temp=125", 903.6)]
    assert datasheet.worst(row, places) == ("sf_hot temp=125", 903.6)
    assert datasheet.worst(row, places[::-1]) == ("sf_hot temp=125", 903.6)


def test_worst_of_an_upper_limit_is_the_greatest_in_both_orders(specification):
    row = specification.row("reduced_bl_delay")
    places = [("tt", 2.979), ("sf_hot", 3.278)]
    assert datasheet.worst(row, places) == ("sf_hot", 3.278)
    assert datasheet.worst(row, places[::-1]) == ("sf_hot", 3.278)


def test_worst_of_equal_figures_is_the_first(specification):
    row = specification.row("pattern")
    assert datasheet.worst(row, [("tt", 0.0), ("ss_hot", 0.0)]) == ("tt", 0.0)


def test_fixture_rows_give_the_run_figures(specification):
    found = measure(SIGNOFF, specification)
    print({name: (line.value, line.where) for name, line in found.items()})
    assert found["hold_snm"].value == 903.6 and found["hold_snm"].corner == "sf_hot"
    assert found["hold_snm"].temp == 125
    assert found["write_margin"].where == "fs_cold temp=-40"
    assert found["read_snm"].value == pytest.approx(205.7165, abs=1e-4)
    assert found["write_time"].temp == 125, "the ss_hot corner's own temperature"
    assert found["cell_area"].corner is None and found["cell_area"].temp is None
    assert all(line.verdict.startswith("met") for line in found.values())


# limits and margins

def test_figure_just_under_a_lower_limit_is_not_met(specification):
    line = line_at(specification, "hold_snm", 599.9)
    assert line.verdict == "not met"
    assert line.margin == pytest.approx(-0.1)
    assert line_at(specification, "hold_snm", 600.0).verdict == "met"


def test_figure_just_over_an_upper_limit_is_not_met(specification):
    line = line_at(specification, "write_time", 1.5001)
    assert line.verdict == "not met"
    assert line.margin == pytest.approx(-0.0001)
    assert line_at(specification, "write_time", 1.5).verdict == "met"


def test_stretch_row_just_past_gates_nothing(specification):
    assert line_at(specification, "cell_area_stretch", 25.001).verdict == "not met (stretch goal, gates nothing)"
    assert line_at(specification, "cell_area_stretch", 24.999).verdict == "met (stretch goal)"


def test_failing_pending_row_says_so(specification):
    line = dataclasses.replace(line_at(specification, "read_snm", 199.0), status="open")
    assert line.verdict == "not met, open in signoff/pending"


def test_margin_text_gives_the_share_of_the_limit(specification):
    assert datasheet.margin_text(line_at(specification, "hold_snm", 900.0)) == "300 mV (50.0 %)"
    assert datasheet.margin_text(line_at(specification, "pattern", 0.0)) == "0 bits"


# rows missing or at odds

def test_row_missing_from_the_report_reads_not_measured(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.REPORT, '"spec.hold_snm": 903.6,', "")
    values = folder / results.VALUES
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("hold_snm,")))
    found = measure(folder, specification)
    line = found["hold_snm"]
    assert line.value is None and line.verdict == "not measured"
    assert datasheet.figure_text(line.value, "mV") == "not measured"

    # The table says so, and gives no zero
    text = datasheet.text(specification, list(found.values()), "a test run", [], [], "", [], [], [], [])
    row = next(each for each in text.splitlines() if each.startswith("| hold_snm |"))
    print(row)
    assert "not measured" in row and " 0 " not in row


def test_row_in_the_values_but_not_the_report_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.REPORT, '"spec.hold_snm": 903.6,', "")
    assert_refused(DatasheetError, lambda: measure(folder, specification), "no figure for row hold_snm")


def test_row_in_the_report_but_not_the_values_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path)
    values = folder / results.VALUES
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("qcrit_q,")))
    assert_refused(DatasheetError, lambda: measure(folder, specification), "qcrit_q", "no place")


def test_report_figure_at_odds_with_the_values_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.REPORT, '"spec.hold_snm": 903.6,', '"spec.hold_snm": 943.4,')
    assert_refused(DatasheetError, lambda: measure(folder, specification), "hold_snm", "903.6", "943.4")


def test_report_status_at_odds_with_the_limit_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.REPORT, '"name": "qcrit_q",\n     "status": "pass"',
                          '"name": "qcrit_q",\n     "status": "fail"')
    assert_refused(DatasheetError, lambda: measure(folder, specification), "qcrit_q", "the report says fail")


# missing and garbled inputs

def test_missing_report_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path)
    (folder / results.REPORT).unlink()
    assert_refused(DatasheetError, lambda: measure(folder, specification), "report.json", "not found")


def test_garbled_report_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.REPORT, '"verdict": "OPEN",', '"verdict": OPEN,')
    assert_refused(DatasheetError, lambda: measure(folder, specification), "report.json", "not valid JSON")


def test_report_without_figures_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.REPORT, '"figures": {\n  "kr_miller.area_um2"',
                          '"numbers": {\n  "kr_miller.area_um2"')
    assert_refused(DatasheetError, lambda: measure(folder, specification), "figures: missing")


def test_missing_values_fail(tmp_path, specification):
    folder = signoff_copy(tmp_path)
    (folder / results.VALUES).unlink()
    assert_refused(DatasheetError, lambda: measure(folder, specification), "values.csv", "not found")


def test_garbled_value_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.VALUES, "hold_snm,tt temp=-40,1119.1,", "hold_snm,tt temp=-40,11l9.1,")
    assert_refused(DatasheetError, lambda: measure(folder, specification), "line 2", "11l9.1")


def test_values_line_short_of_a_column_fails(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.VALUES, "hold_snm,tt temp=-40,1119.1,mV,layout",
                          "hold_snm,tt temp=-40,1119.1,mV")
    assert_refused(DatasheetError, lambda: measure(folder, specification), "line 2", "expected 5 columns")


def test_values_in_another_unit_fail(tmp_path, specification):
    folder = signoff_copy(tmp_path, results.VALUES, "1119.1,mV", "1.1191,V")
    assert_refused(DatasheetError, lambda: measure(folder, specification), "hold_snm is in 'V'")


# butterfly squares

def test_squares_of_ideal_inverters_match_the_hand_figures():
    # Curve with Q forced switches at 1.2 V, curve with QB forced at 1.65 V. By hand the lobe with
    # QB high is x in [0, 1.2] by y in [1.65, 3.3], a square of 1.2 V, and the lobe with Q high is
    # x in [1.2, 3.3] by y in [0, 1.65], a square of 1.65 V.
    curve_q = [(0.0, SUPPLY), (1.199, SUPPLY), (1.201, 0.0), (SUPPLY, 0.0)]
    curve_qb = [(0.0, SUPPLY), (1.649, SUPPLY), (1.651, 0.0), (SUPPLY, 0.0)]
    found = plots.squares(curve_q, curve_qb)
    print(found)
    assert found["QB high"].side == pytest.approx(1.2, abs=2e-3)
    assert found["Q high"].side == pytest.approx(1.65, abs=2e-3)

    # Each square lies inside its lobe
    square = found["QB high"]
    assert square.x >= 0 and square.x + square.side <= 1.2 + 2e-3
    assert square.y >= 1.65 - 2e-3 and square.y + square.side <= SUPPLY
    square = found["Q high"]
    assert square.x >= 1.2 - 2e-3 and square.x + square.side <= SUPPLY
    assert square.y >= 0 and square.y + square.side <= 1.65 + 2e-3
    assert plots.margin_mv(found) == pytest.approx(1200, abs=2)


def test_hold_square_gives_the_run_figure():
    found = plots.hold_squares(HOLD, 903.6)
    assert plots.margin_mv(found) == pytest.approx(903.6, abs=plots.SQUARE_TOLERANCE_MV)
    assert plots.margin_mv(found) == pytest.approx(min(butterfly.lobes(*plots.curves(HOLD))) * 1000, abs=0.5)


def test_read_square_gives_the_figure_signoff_printed():
    # read.snm_mv that the butterfly script printed for the least sample at sf_hot and 125 C
    printed = plots.printed_snm(READ)
    assert printed == 210.5
    plotted = plots.margin_mv(plots.squares(*plots.curves(READ)))
    print(f"plotted {plotted:.2f} mV, printed {printed} mV")
    assert abs(plotted - printed) <= plots.SQUARE_TOLERANCE_MV
    assert abs(plotted / 2 - printed) > 50 and abs(plotted * 2 - printed) > 50


def test_hold_square_off_the_figure_fails():
    assert_refused(PlotError, lambda: plots.hold_squares(HOLD, 903.6 + 1.1), "plotted hold square", "904.7")


def test_read_samples_hold_each_square_to_its_printed_figure(tmp_path):
    spec_folder = tmp_path / "read"
    for sample in (1, 2):
        shutil.copytree(READ, spec_folder / f"sf_hot_temp_125_sample_{sample}")
    (spec_folder / "sf_hot_temp_125_sample_2" / "post.log").write_text("snm_mv = 105.2\n")
    assert_refused(PlotError, lambda: plots.read_samples(spec_folder, "sf_hot_temp_125", 2), "sample_2",
                   "105.2")


def test_missing_sample_fails(tmp_path):
    shutil.copytree(READ, tmp_path / "read" / "sf_hot_temp_125_sample_1")
    assert_refused(PlotError, lambda: plots.read_samples(tmp_path / "read", "sf_hot_temp_125", 2), "sample_2",
                   "not found")


def test_garbled_printed_figure_fails(tmp_path):
    folder = tmp_path / "sample"
    shutil.copytree(READ, folder)
    (folder / "post.log").write_text("snm_mv = nan\n")
    assert_refused(PlotError, lambda: plots.printed_snm(folder), "expected a finite number")


def test_least_sample_in_both_orders():
    assert plots.least_sample([240.0, 210.5, 230.0]) == 1
    assert plots.least_sample([230.0, 210.5, 240.0][::-1]) == 1
    assert plots.least_sample([210.5, 210.5]) == 0


def test_three_sigma_matches_a_hand_figure():
    # margins 200, 210 and 220 mV: mean 210, sample deviation 10, mean less 3 sigma 180
    samples = [(Path(f"s{side}"), {"Q high": plots.Square("Q high", side / 1000, 0, 0),
                                   "QB high": plots.Square("QB high", 1.0, 0, 0)}) for side in (200, 210, 220)]
    assert plots.three_sigma_mv(samples) == pytest.approx(180.0)


def test_folder_of_a_place():
    assert plots.folder_of("sf_hot temp=125") == "sf_hot_temp_125"
    assert plots.folder_of("sf_hot temp=125, 3sigma of 40 samples") == "sf_hot_temp_125"
    assert plots.folder_of("fs_cold temp=-40") == "fs_cold_temp_-40"
    assert plots.folder_of("ss_hot") == "ss_hot"


# critical charge

def test_bracket_takes_the_largest_hold_and_the_least_flip():
    found = plots.bracket(CASES / "qcrit_search.txt", "q")
    assert (found.held, found.flipped) == (40.3906, 40.4688)
    found = plots.bracket(CASES / "qcrit_search.txt", "qb")
    assert (found.held, found.flipped) == (40.2344, 40.3125)


def test_bracket_in_reverse_order(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join((CASES / "qcrit_search.txt").read_text().splitlines()[::-1]) + "\n")
    found = plots.bracket(path, "q")
    assert (found.held, found.flipped) == (40.3906, 40.4688)


def test_bracket_without_a_flip_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("qcrit bracket at Q: 5 fC held\nqcrit bracket at Q: 10 fC held\n")
    assert_refused(PlotError, lambda: plots.bracket(path, "q"), "no charge that held and one that flipped")


def test_garbled_bracket_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("qcrit bracket at Q: 5 fC held\nqcrit bracket at Q: 1O fC flipped\n")
    assert_refused(PlotError, lambda: plots.bracket(path, "q"), "expected a finite number")


def test_qcrit_deck_swaps_the_search_for_two_strikes():
    deck = "title\n.param a=1\n.control\nset num_threads=1\nlet x = 1\ntran 1p $&stop 0 1p\nwhile 1\nend\n.endc\n.end\n"
    found = plots.qcrit_deck(deck, Path("run.sp"), plots.Bracket("qb", 40.2344, 40.3125))
    print(found)
    control = found.split(".control\n")[1].split(".endc")[0]
    assert "while" not in control
    assert control.count("tran 1p $&stop 0 1p") == 2
    assert "alterparam start_q = 0" in control and "alterparam charge_q = 0" in control
    assert control.index("charge_qb = 40.2344") < control.index("under.txt") < control.index("charge_qb = 40.3125")
    assert found.startswith("title\n.param a=1\n") and found.endswith(".endc\n.end\n")


def test_deck_without_a_control_block_fails():
    assert_refused(PlotError, lambda: plots.write_time_deck("title\n.end\n", Path("run.sp")), "one .control block")
    deck = "title\n.control\necho\n.endc\n"
    assert_refused(PlotError, lambda: plots.write_time_deck(deck, Path("run.sp")), "no tran line")


def test_write_time_deck_writes_the_far_cell_after_its_transient():
    deck = "title\n.control\nset num_threads=1\ntran 50p 32n 0 1000p\nmeas tran a find v(x) at=1n\n.endc\n.end\n"
    found = plots.write_time_deck(deck, Path("run.sp")).splitlines()
    tran = found.index("tran 50p 32n 0 1000p")
    assert found[tran + 2] == "wrdata waves.txt v(wl0) v(xdut.xr0c7_q) v(xdut.xr0c7_qb)"
    assert found[tran + 3].startswith("meas tran a")


def test_flipped_reads_the_struck_node_at_the_end():
    time = numpy.array([0.0, 1e-9, 2e-9])
    held = Waves(time, (numpy.array([3.3, 1.2, 3.2]), numpy.array([0.0, 1.1, 0.1])))
    flip = Waves(time, (numpy.array([3.3, 1.2, 0.1]), numpy.array([0.0, 1.1, 3.2])))
    assert not plots.flipped(held, 0, SUPPLY) and plots.flipped(flip, 0, SUPPLY)


# write time

def synthetic_write(rise_ns=13.05, cross_ns=13.55):
    """Word line through half supply and Q and QB crossing at the given moments

    Q rises on one straight line from 13.1 ns, so the points at 13.3 and 13.8 ns bracket the crossing
    on that line and linear interpolation between them gives it exactly.
    """
    time = numpy.array([12.0, 13.0, 13.1, 13.3, 13.8, 14.5]) * 1e-9
    word_line = numpy.interp(time * 1e9, [12.0, rise_ns - 0.05, rise_ns + 0.05, 14.5], [0, 0, SUPPLY, SUPPLY])
    q = numpy.interp(time * 1e9, [12.0, 13.1, 2 * cross_ns - 13.1, 14.5], [0.0, 0.0, SUPPLY, SUPPLY])
    qb = SUPPLY - q
    return Waves(time, (word_line, q, qb))


def test_flip_time_matches_the_hand_figure():
    rise, cross, flip = plots.flip_ns(synthetic_write(), 12.0, SUPPLY)
    print(rise, cross, flip)
    assert rise == pytest.approx(13.05, abs=1e-6)
    assert cross == pytest.approx(13.55, abs=1e-6)
    assert flip == pytest.approx(0.5, abs=1e-6)
    assert flip == pytest.approx(cross - rise)


def test_flip_of_a_cell_that_never_crosses_fails():
    waves = synthetic_write()
    stuck = Waves(waves.time, (waves.columns[0], numpy.zeros_like(waves.time), numpy.full_like(waves.time, SUPPLY)))
    assert_refused(PlotError, lambda: plots.flip_ns(stuck, 12.0, SUPPLY), "do not cross")


def test_slowest_write_in_both_orders():
    assert plots.slowest([0.5077, 0.5075]) == 0.5077
    assert plots.slowest([0.5075, 0.5077]) == 0.5077


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 3.3 0\n1e-10 0.1 3.3\n")
    assert_refused(PlotError, lambda: plots.read_waves(path, 3), "expected 4 columns")
    path.write_text("0 0 3.3 0\n1e-10 x 3.3 0\n")
    assert_refused(PlotError, lambda: plots.read_waves(path, 3), "expected a finite number")
    assert_refused(PlotError, lambda: plots.read_waves(tmp_path / "none.txt", 3), "not found")


# holding a datasheet to the committed one

BUILT = """<!-- Generated -->
The figures come from `signoff run signoff/miller.toml` on commit aaaaaaa, 2026-12-24, verdict SIGNOFF OPEN.
| hold_snm | kr_miller | at least 600 mV | 903.6 mV | sf_hot | 125 | 303.6 mV (50.6 %) | met |
| reduced_bl_delay | kr_miller_16x16 | at most 10 % | 3.278 % | sf_hot | 125 | 6.722 % (67.2 %) | met |
"""


def test_only_the_run_line_may_differ():
    other = BUILT.replace("aaaaaaa, 2026-12-24", "bbbbbbb, 2026-12-25")
    assert datasheet.differences(BUILT, other) == []


def test_the_lock_verdict_may_differ_but_not_its_line():
    # a clone with no lock beside it gives n/a, where the committed run compared the lock
    built = BUILT + "| lock | n/a | 0 of 0 |\n| drc | pass | 4 of 4 |\n"
    committed = BUILT + "| lock | pass | 3 of 3 |\n| drc | pass | 4 of 4 |\n"
    assert datasheet.differences(built, committed) == []
    assert len(datasheet.differences(built, committed.replace("| drc | pass", "| drc | fail"))) == 1
    assert datasheet.differences(built, BUILT + "| drc | pass | 4 of 4 |\n") != []


def test_a_changed_figure_differs():
    found = datasheet.differences(BUILT, BUILT.replace("903.6 mV", "903.7 mV"))
    print(found)
    assert len(found) == 1 and "line 2" in found[0]


def test_reduced_figure_within_its_spread_agrees():
    other = BUILT.replace("3.278 % | sf_hot | 125 | 6.722 % (67.2 %)", "3.265 % | sf_hot | 125 | 6.735 % (67.3 %)")
    assert datasheet.differences(BUILT, other) == []


def test_reduced_figure_past_its_spread_differs():
    other = BUILT.replace("3.278 % | sf_hot | 125 | 6.722 % (67.2 %)", "3.318 % | sf_hot | 125 | 6.682 % (66.8 %)")
    assert len(datasheet.differences(BUILT, other)) == 1
    other = BUILT.replace("3.278 % | sf_hot | 125", "3.278 % | ss_hot | 125")
    assert len(datasheet.differences(BUILT, other)) == 1


def test_a_missing_line_differs():
    shorter = "\n".join(BUILT.splitlines()[:-1]) + "\n"
    found = datasheet.differences(BUILT, shorter)
    assert found == ["the built datasheet has 3 lines, the committed one 2"]


def test_missing_committed_datasheet_fails(tmp_path):
    built = tmp_path / "datasheet.md"
    built.write_text(BUILT)
    assert_refused(DatasheetError, lambda: datasheet.held_to(built, tmp_path / "doc" / "datasheet.md"), "not found")
    committed = tmp_path / "committed.md"
    committed.write_text(BUILT.replace("met |\n", "not met |\n", 1))
    assert len(datasheet.held_to(built, committed)) == 1


def test_run_must_have_read_the_files_as_they_are(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "kr_miller.spice").write_text(".subckt kr_miller\n")
    digest = "8f0cc14e9eb1fd6b41d8b41e0d5c1b6c2c4c1b4ba4d4d3b1b31b1b1b1b1b1b1b"
    report = {"inputs": {"cells/kr_miller.spice": digest}}
    assert_refused(DatasheetError, lambda: datasheet.fresh(tmp_path, report, Path("report.json")),
                   "cells/kr_miller.spice", "changed since the run")
    report["inputs"]["cells/kr_miller.spice"] = hashlib.sha256(b".subckt kr_miller\n").hexdigest()
    assert datasheet.fresh(tmp_path, report, Path("report.json")) == 1
    report["inputs"]["cells/gone.spice"] = digest
    assert_refused(DatasheetError, lambda: datasheet.fresh(tmp_path, report, Path("report.json")), "gone since")
    assert_refused(DatasheetError, lambda: datasheet.fresh(tmp_path, {}, Path("report.json")), "inputs: missing")


def test_checks_need_every_section():
    report = json.loads((SIGNOFF / results.REPORT).read_text())
    del report["checks"]["lvs"]
    assert_refused(DatasheetError, lambda: datasheet.checks(report, Path("report.json")), "checks.lvs: missing")
