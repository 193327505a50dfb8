"""Agreement study tests"""

import dataclasses
from pathlib import Path

import pytest

from kosmorad import cells, spec
from kosmorad.studies import agreement
from kosmorad.studies.agreement import AgreementError, Gap

import helpers
from helpers import copy_changed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "agreement"
POINT = CASES / "kr_miller.toml"
SIGNOFF = CASES / "signoff"
ROWS = ("hold_snm", "read_snm", "write_margin", "qcrit_q", "qcrit_qb")
LIMIT = 15


def signoff_copy(tmp_path, file, old=None, new=None):
    """Copy the sign-off fixture, changing one text in one of its files"""
    return copy_changed(SIGNOFF, tmp_path / "signoff", file if old is not None else None, old, new)


def point_copy(tmp_path, old, new):
    """Copy the design point fixture with one text changed"""
    text = POINT.read_text()
    assert old in text, f"{old!r} is not in the design point"
    path = tmp_path / "kr_miller.toml"
    path.write_text(text.replace(old, new))
    return path


def one_place(predicted, measured):
    """Compare one hold_snm place at tt -40 C"""
    guesses = {} if predicted is None else {"hold_snm": {("tt", -40.0): predicted}}
    figures = {} if measured is None else {"hold_snm": {("tt", -40.0): measured}}
    gaps = agreement.compare(guesses, figures, ["hold_snm"], LIMIT)
    assert len(gaps) == 1
    print(f"predicted {predicted}, measured {measured}: gap {gaps[0].gap_pct}, ok {gaps[0].ok}")
    return gaps[0]


def assert_refused(call, *fragments):
    helpers.assert_refused(AgreementError, call, *fragments)


def run_logged(**paths):
    lines = []
    code = agreement.run(ROOT, log=lines.append, **paths)
    print("\n".join(lines))
    assert all(line.startswith("agree: ") for line in lines)
    return code, lines


# Rule

@pytest.mark.parametrize("predicted, ok", [
    (114.9, True), (115.0, True), (115.1, False),
    (85.1, True), (85.0, True), (84.9, False),
])
def test_gap_limit_both_orders(predicted, ok):
    gap = one_place(predicted, 100.0)
    assert gap.gap_pct == pytest.approx(abs(predicted - 100.0))
    assert gap.ok is ok


def test_gap_is_relative_to_the_measurement():
    gap = one_place(50.0, 40.0)
    assert gap.gap_pct == pytest.approx(25.0)


def test_zero_measured_fails():
    gap = one_place(0.5, 0.0)
    assert not gap.ok and gap.gap_pct is None and gap.problem == "measured zero"


def test_zero_predicted_fails():
    gap = one_place(0.0, 0.5)
    assert not gap.ok and gap.gap_pct is None and gap.problem == "predicted zero"


def test_missing_predicted_place_fails():
    gap = one_place(None, 1000.0)
    assert not gap.ok and gap.problem == "not predicted"


def test_missing_measured_place_fails():
    gap = one_place(1000.0, None)
    assert not gap.ok and gap.problem == "not measured"


def test_row_without_any_place_is_refused():
    assert_refused(lambda: agreement.compare({}, {}, ["hold_snm"], LIMIT), "hold_snm")


# Worst gaps

def test_worst_gap_in_both_orders():
    small = Gap("hold_snm", "tt", -40.0, 105.0, 100.0, 5.0, True)
    large = Gap("hold_snm", "sf_hot", 125.0, 88.0, 100.0, 12.0, True)
    other = Gap("qcrit_q", "tt", -40.0, 50.0, 50.0, 0.0, True)
    assert agreement.worst_gaps([small, large, other]) == {"hold_snm": large, "qcrit_q": other}
    assert agreement.worst_gaps([large, small, other]) == {"hold_snm": large, "qcrit_q": other}


def test_place_without_gap_is_the_worst():
    large = Gap("hold_snm", "sf_hot", 125.0, 200.0, 100.0, 100.0, False)
    missing = Gap("hold_snm", "tt", -40.0, None, 100.0, None, False)
    assert agreement.worst_gaps([large, missing])["hold_snm"] is missing
    assert agreement.worst_gaps([missing, large])["hold_snm"] is missing


# Predicted figures

def test_predicted_figures_read():
    figures = agreement.predicted(POINT)
    assert set(figures) == set(ROWS)
    assert figures["hold_snm"] == {("tt", -40.0): 1080.0, ("sf_hot", 125.0): 940.0}


def test_missing_predicted_section_misses(tmp_path):
    point = point_copy(tmp_path, "[predicted.qcrit_qb]", "[predicted.qcrit_qb_spare]")
    code, lines = run_logged(point_path=point, signoff_dir=SIGNOFF)
    assert code == 1
    assert any("no [predicted.qcrit_qb] table" in line for line in lines)
    assert any(line.startswith("agree: qcrit_qb ") and "not predicted" in line and "MISS" in line for line in lines)


def test_missing_predicted_place_misses(tmp_path):
    point = point_copy(tmp_path, '"sf_hot 125" = 940.0', "")
    code, lines = run_logged(point_path=point, signoff_dir=SIGNOFF)
    assert code == 1
    assert lines[-1] == "agree: 9 of 10 places within 15 %"


def test_unmeasured_predicted_place_misses(tmp_path):
    point = point_copy(tmp_path, '"tt -40" = 1080.0', '"tt -40" = 1080.0\n"tt 27" = 1050.0')
    code, lines = run_logged(point_path=point, signoff_dir=SIGNOFF)
    assert code == 1
    assert any("hold_snm worst at tt 27 C, not measured" in line for line in lines)


def test_garbled_toml_is_refused():
    assert_refused(lambda: agreement.predicted(CASES / "garbled.toml"), "garbled.toml", "not valid TOML")


def test_garbled_place_key_is_refused(tmp_path):
    point = point_copy(tmp_path, '"tt -40" = 1080.0', '"tt" = 1080.0')
    assert_refused(lambda: agreement.predicted(point), "predicted.hold_snm.tt", "temperature")


def test_text_figure_is_refused(tmp_path):
    point = point_copy(tmp_path, '"tt -40" = 1080.0', '"tt -40" = "1080.0"')
    assert_refused(lambda: agreement.predicted(point), "predicted.hold_snm.tt -40", "number")


def test_missing_point_is_refused(tmp_path):
    assert_refused(lambda: agreement.predicted(tmp_path / "absent.toml"), "absent.toml", "not found")


# Measured figures

def test_measured_figures_read(specification):
    figures = agreement.measured(SIGNOFF, specification)
    assert set(figures) == set(ROWS)
    assert figures["hold_snm"] == {("tt", -40.0): 1116.8, ("sf_hot", 125.0): 889.1}


def test_statistic_pair_takes_the_lower_in_either_order(specification):
    # The fixture gives the upper bound first at tt and last at sf_hot
    figures = agreement.measured(SIGNOFF, specification)
    assert figures["read_snm"] == {("tt", 125.0): 403.7458726356484, ("sf_hot", 125.0): 290.0129731953535}


def test_statistic_pair_takes_the_higher_for_a_maximum(specification):
    rows = tuple(dataclasses.replace(row, minimum=None, maximum=600.0) if row.name == "read_snm" else row
                 for row in specification.rows)
    ceiling = dataclasses.replace(specification, rows=rows)
    figures = agreement.measured(SIGNOFF, ceiling)
    assert figures["read_snm"] == {("tt", 125.0): 459.54412736435154, ("sf_hot", 125.0): 347.1120268046465}


def test_values_without_a_row_are_refused(tmp_path, specification):
    folder = signoff_copy(tmp_path, agreement.VALUES, "write_margin,", "write_margin_spare,")
    assert_refused(lambda: agreement.measured(folder, specification), "values.csv", "write_margin")


def test_statistic_without_its_pair_is_refused(tmp_path, specification):
    line = 'read_snm,"tt temp=125, 3sigma of 40 samples",459.54412736435154,mV,layout\n'
    folder = signoff_copy(tmp_path, agreement.VALUES, line, "")
    assert_refused(lambda: agreement.measured(folder, specification), "read_snm at tt 125 C", "1 line,")


def test_place_measured_twice_is_refused(tmp_path, specification):
    line = "hold_snm,tt temp=-40,1116.8,mV,layout\n"
    folder = signoff_copy(tmp_path, agreement.VALUES, line, line + line)
    assert_refused(lambda: agreement.measured(folder, specification), "hold_snm at tt -40 C", "2 lines")


def test_wrong_unit_is_refused(tmp_path, specification):
    folder = signoff_copy(tmp_path, agreement.VALUES, "1116.8,mV", "1.1168,V")
    assert_refused(lambda: agreement.measured(folder, specification), "line 2", "'V'", "'mV'")


@pytest.mark.parametrize("old, new, fragment", [
    ("1116.8,mV,layout", "1116.8,mV", "expected 5 columns, found 4"),
    ("1116.8,mV,layout", "1116.8,mV,layout,extra", "expected 5 columns, found 6"),
    ("1116.8", "11l6.8", "'11l6.8'"),
    ("1116.8", "nan", "'nan'"),
    ("tt temp=-40", "tt at -40 C", "cannot read the place"),
])
def test_garbled_values_line_is_refused(tmp_path, specification, old, new, fragment):
    folder = signoff_copy(tmp_path, agreement.VALUES, old, new)
    assert_refused(lambda: agreement.measured(folder, specification), "values.csv", "line 2", fragment)


def test_values_without_header_are_refused(tmp_path, specification):
    folder = signoff_copy(tmp_path, agreement.VALUES, "row,where,value,unit,netlist\n", "")
    assert_refused(lambda: agreement.measured(folder, specification), "line 1", "header")


def test_missing_values_are_refused(tmp_path, specification):
    folder = signoff_copy(tmp_path, agreement.VALUES)
    (folder / agreement.VALUES).unlink()
    assert_refused(lambda: agreement.measured(folder, specification), "values.csv", "not found")


# Sign-off verdicts

def test_measured_rows_are_accepted(tmp_path):
    folder = signoff_copy(tmp_path, agreement.REPORT, '"name": "qcrit_q", "status": "pass"',
                          '"name": "qcrit_q", "status": "fail"')
    statuses = agreement.verdicts(folder, ROWS)
    assert statuses == {"hold_snm": "pass", "read_snm": "pass", "write_margin": "pass",
                        "qcrit_q": "fail", "qcrit_qb": "pass"}


def test_row_in_error_is_refused(tmp_path):
    folder = signoff_copy(tmp_path, agreement.REPORT, '"name": "write_margin", "status": "pass"',
                          '"name": "write_margin", "status": "error"')
    assert_refused(lambda: agreement.verdicts(folder, ROWS), "write_margin", "'error'", "1245.2 mV")


def test_row_without_item_is_refused(tmp_path):
    folder = signoff_copy(tmp_path, agreement.REPORT, '"name": "qcrit_qb"', '"name": "qcrit_qb_spare"')
    assert_refused(lambda: agreement.verdicts(folder, ROWS), "no item for row qcrit_qb")


def test_report_without_spec_check_is_refused(tmp_path):
    folder = signoff_copy(tmp_path, agreement.REPORT, '"spec": {', '"drc": {')
    assert_refused(lambda: agreement.verdicts(folder, ROWS), "report.json", "checks.spec", "missing")


def test_garbled_report_is_refused(tmp_path):
    folder = signoff_copy(tmp_path, agreement.REPORT, '"verdict": "FAIL",', '"verdict": FAIL,')
    assert_refused(lambda: agreement.verdicts(folder, ROWS), "report.json", "not valid JSON")


def test_missing_report_is_refused(tmp_path):
    assert_refused(lambda: agreement.verdicts(tmp_path, ROWS), "report.json", "not found")


# Whole study

def test_fixture_agrees():
    code, lines = run_logged(point_path=POINT, signoff_dir=SIGNOFF)
    assert code == 0
    assert lines[-1] == "agree: 10 of 10 places within 15 %"
    for row in ROWS:
        assert any(line.startswith(f"agree: {row} worst gap ") and line.endswith(", OK") for line in lines)


def test_gap_past_the_limit_misses(tmp_path):
    point = point_copy(tmp_path, '"sf_hot 125" = 41.5', '"sf_hot 125" = 38.0')
    code, lines = run_logged(point_path=point, signoff_dir=SIGNOFF)
    assert code == 1
    assert "agree: qcrit_q worst gap 15.99 % at sf_hot 125 C" in "\n".join(lines)
    assert lines[-1] == "agree: 9 of 10 places within 15 %"


def test_unreadable_input_stops_the_study(tmp_path):
    folder = signoff_copy(tmp_path, agreement.VALUES, "1116.8", "garbled")
    with pytest.raises(AgreementError):
        agreement.run(ROOT, point_path=POINT, signoff_dir=folder, log=print)


def test_guard_bands_round_the_worst_gap_up_with_a_floor(tmp_path):
    # 2.3 % rounds up to 2.5 %, 0.4 % rises to the 2 % floor, 5 % stays
    gaps = [
        Gap("hold_snm", "tt", -40.0, 102.3, 100.0, 2.3, True),
        Gap("hold_snm", "sf_hot", 125.0, 101.0, 100.0, 1.0, True),
        Gap("read_snm", "tt", 125.0, 100.4, 100.0, 0.4, True),
        Gap("qcrit_q", "tt", -40.0, 95.0, 100.0, 5.0, True),
    ]
    bands = agreement.guard_bands(gaps)
    assert bands == {"hold_snm": 2.5, "read_snm": 2.0, "qcrit_q": 5.0}
    assert agreement.guard_bands(list(reversed(gaps))) == bands

    path = agreement.write_guard(bands, tmp_path / "guard_band.toml")
    assert path.read_text().startswith("# Generated by `kosmorad agree --guard`")
    assert "hold_snm = 2.5\n" in path.read_text()


def test_a_place_without_a_gap_gives_no_guard_band():
    with pytest.raises(AgreementError, match="gives no guard band"):
        agreement.guard_bands([Gap("hold_snm", "tt", -40.0, None, 100.0, None, False)])


# kr_base, whose critical charge is a stretch row

BASE_CASES = CASES / "base"


def run_base(point=BASE_CASES / "kr_base.toml", signoff_dir=BASE_CASES / "signoff", log=print, **options):
    return agreement.run(ROOT, point_path=point, signoff_dir=signoff_dir, log=log, cell=cells.BASE, **options)


def test_stretch_rows_are_compared_without_a_sign_off_item():
    lines = []
    code = run_base(log=lines.append)
    print("\n".join(lines))
    assert code == 0
    assert "agree: qcrit_q, qcrit_qb judged by no limit, compared from the values table" in lines
    assert lines[-1] == "agree: 10 of 10 places within 15 %"


def test_stretch_row_past_the_limit_misses(tmp_path):
    text = (BASE_CASES / "kr_base.toml").read_text()
    point = tmp_path / "kr_base.toml"
    point.write_text(text.replace('[predicted.qcrit_qb]\n"tt -40" = 20.0', '[predicted.qcrit_qb]\n"tt -40" = 22.2'))
    lines = []
    code = run_base(point, log=lines.append)
    print("\n".join(lines))
    assert code == 1
    assert "agree: qcrit_qb worst gap 15.51 % at tt -40 C" in "\n".join(lines)


def test_stretch_row_without_values_is_refused(tmp_path):
    folder = copy_changed(BASE_CASES / "signoff", tmp_path / "signoff")
    values = folder / agreement.VALUES
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("qcrit_qb,")))
    with pytest.raises(AgreementError, match="no line for row qcrit_qb"):
        run_base(signoff_dir=folder)


def test_binding_row_without_item_is_still_refused(tmp_path):
    folder = copy_changed(BASE_CASES / "signoff", tmp_path / "signoff")
    report = folder / agreement.REPORT
    report.write_text("".join(line for line in report.read_text().splitlines(keepends=True)
                              if '"name": "read_snm"' not in line))
    with pytest.raises(AgreementError, match="no item for row read_snm"):
        run_base(signoff_dir=folder)


def test_guard_bands_leave_out_the_stretch_rows(tmp_path):
    guard = tmp_path / "kr_base.guard_band.toml"
    code = run_base(guard_path=guard)
    assert code == 0
    names = [line.split(" = ")[0] for line in guard.read_text().splitlines() if " = " in line]
    assert names == ["hold_snm", "read_snm", "write_margin"]


@pytest.mark.parametrize("figure, says", [("25.0", "meets"), ("24.99", "misses")])
def test_every_place_of_a_stretch_row_is_printed_against_its_limit(tmp_path, figure, says):
    folder = copy_changed(BASE_CASES / "signoff", tmp_path / "signoff", agreement.VALUES,
                          "qcrit_q,tt temp=-40,19.2188", f"qcrit_q,tt temp=-40,{figure}")
    lines = []
    run_base(signoff_dir=folder, log=lines.append)
    print("\n".join(lines))
    printed = [line for line in lines if line.startswith(("agree: qcrit_q at ", "agree: qcrit_qb at "))]
    assert len(printed) == 4
    assert f"agree: qcrit_q at tt -40 C, measured {float(figure):g} fC, predicted 20 fC, {says} the stretch limit" in lines
    assert "agree: qcrit_qb at sf_hot 125 C, measured 17.6562 fC, predicted 18.5 fC, misses the stretch limit" in lines
