"""Crossings study tests"""

import json
import shutil
from pathlib import Path

import pytest

from kosmorad import results
from kosmorad.studies import crossings
from kosmorad.studies.crossings import CrossingsError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
RUN = {"command": "signoff run", "date": "2026-12-24", "commit": "aaaaaaa", "seconds": 1}


@pytest.fixture(scope="module")
def corners():
    return crossings.corners_of(ROOT)


def expected(specification, row, corners):
    return crossings.expected(row, corners, tuple(corner.name for corner in specification.corners))


def assert_refused(call, *fragments):
    with pytest.raises(CrossingsError) as caught:
        call()
    print(f"refused: {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


# wiring

def test_wiring_scales_both_ways_and_leaves_the_mim():
    text = (CASES / "wiring.spice").read_text()
    for scale, total in ((0.85, 5.1), (1.15, 6.9)):
        scaled = crossings.scale_wiring(text, scale)
        print(scaled.count, scaled.before_ff, scaled.after_ff)
        assert scaled.count == 3
        assert scaled.before_ff == pytest.approx(6.0)
        assert scaled.after_ff == pytest.approx(total)
        assert "XC QB Q sky130_fd_pr__cap_mim_m3_1 w=2.35 l=1.0" in scaled.text.splitlines()
        assert "Cw2 Q VSS 3.000000e-15" not in scaled.text


def test_wiring_scale_one_keeps_every_value():
    text = (CASES / "wiring.spice").read_text()
    scaled = crossings.scale_wiring(text, 1.0)
    assert "Cw2 Q VSS 3.000000e-15" in scaled.text.splitlines()


def test_netlist_without_capacitors_fails():
    assert_refused(lambda: crossings.scale_wiring(".subckt a b\nR1 a b 10\n.ends\n", 0.85), "no extracted capacitor")


def test_garbled_capacitance_fails():
    text = (CASES / "wiring.spice").read_text().replace("2e-15", "2f")
    assert_refused(lambda: crossings.scale_wiring(text, 0.85, "wiring.spice"), "wiring.spice", "line 5")


def test_missing_netlist_fails(tmp_path, specification, corners):
    assert_refused(lambda: crossings.wiring_runs(tmp_path, specification, corners, tmp_path / "out", 1),
                   "kr_miller.spice", "not found")


# places

def test_place_of_a_crossing(corners):
    assert crossings.place("sf_3v0_hot temp=125", corners) == ("sf_3v0_hot", 125.0)
    assert crossings.place("sf_3v0_hot temp=-40", corners) == ("sf_3v0_hot", -40.0)
    assert crossings.place("ss_3v0_cold", corners) == ("ss_3v0_cold", -40.0)
    assert crossings.place("sf_3v0_hot temp=125, 3sigma of 40 samples", corners) == ("sf_3v0_hot", 125.0)
    assert crossings.place("sf_hot temp=125", corners) is None, "a corner of the table is no crossing"


def test_every_crossing_is_expected(specification, corners):
    assert len(corners) == 22
    assert len(expected(specification, specification.row("hold_snm"), corners)) == 44
    assert len(expected(specification, specification.row("read_snm"), corners)) == 22
    assert expected(specification, specification.row("write_time"), corners) == {("ss_3v0_hot", 125.0),
                                                                              ("ss_3v0_cold", -40.0)}
    assert expected(specification, specification.row("cell_area"), corners) is None


# worst over the crossings

def worst_hold(specification, corners, lines):
    rows = crossings.crossed(specification, corners, {"hold_snm": lines})
    return next(each for each in rows if each.line.row.name == "hold_snm")


def every_place(specification, corners, name, value):
    return [(f"{corner} temp={temp:g}", value, "run")
            for corner, temp in sorted(expected(specification, specification.row(name), corners))]


def test_worst_over_the_crossings_in_both_orders(specification, corners):
    lines = every_place(specification, corners, "hold_snm", 1000.0)
    lines[3] = (lines[3][0], 850.0, "run")
    lines[7] = (lines[7][0], 820.0, "run")
    found = worst_hold(specification, corners, lines)
    assert found.line.value == 820.0 and found.line.where == lines[7][0]
    found = worst_hold(specification, corners, lines[::-1])
    assert found.line.value == 820.0 and found.line.where == lines[7][0]
    assert found.measured == 44 and not found.miss


def test_figure_just_past_its_limit_misses(specification, corners):
    lines = every_place(specification, corners, "hold_snm", 1000.0)
    lines[5] = (lines[5][0], 599.9, "run")
    found = worst_hold(specification, corners, lines)
    assert found.miss and found.verdict == "not met"
    lines[5] = (lines[5][0], 600.0, "run")
    assert not worst_hold(specification, corners, lines).miss


def test_place_without_a_figure_is_not_measured_and_a_miss(specification, corners):
    lines = every_place(specification, corners, "hold_snm", 1000.0)[1:]
    found = worst_hold(specification, corners, lines)
    assert found.miss and found.verdict == "1 places not measured, a miss"
    found = worst_hold(specification, corners, [])
    assert found.miss and found.line.value is None and found.verdict == "not measured, a miss"


def test_figures_off_the_crossings_are_left_out(specification, corners):
    lines = every_place(specification, corners, "hold_snm", 1000.0)
    lines.append(("sf_hot temp=125", 500.0, "run"))
    found = worst_hold(specification, corners, lines)
    assert found.line.value == 1000.0 and not found.miss


# the study's files

def study_copy(tmp_path, specification, corners):
    """A complete study folder with one figure at every expected place"""
    study = tmp_path / "crossings"
    header = ",".join(results.HEADER)

    def write(path, lines):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join([header, *lines]) + "\n")

    run_lines = []
    for row in specification.rows:
        wanted = expected(specification, row, corners)
        if row.name in ("read_snm", "write_time"):
            continue
        if wanted is None:
            run_lines.append(f"{row.name},the bounding box of kr_miller,18.0393,{row.unit},layout")
            continue
        for name, temp in sorted(wanted):
            where = name if row.temps == () else f"{name} temp={temp:g}"
            figure = 1 if row.unit == "ns" else 0 if row.unit == "bits" else 3 if row.unit == "%" else 1000
            run_lines.append(f"{row.name},{where},{figure},{row.unit},layout")
    write(study / "run" / results.VALUES, run_lines)
    for name, corner in corners.items():
        write(study / "read" / name / results.VALUES,
              [f'read_snm,"{name} temp={corner.temp:g}, 3sigma of 40 samples",{value},mV,layout'
               for value in (210.0, 300.0)])
    for name in crossings.WRITE_TIME_CORNERS:
        write(study / "write_time" / name / results.VALUES, [f"write_time,{name},0.6,ns,layout"])
    write(study / "wiring" / results.VALUES,
          [f'{row},"sf_hot temp=125, wiring {scale:g}",{40 * scale},fC,layout'
           for row in ("qcrit_q", "qcrit_qb") for scale in crossings.WIRING_SCALES])
    (study / crossings.RUNS).write_text(json.dumps({part: RUN for part in ("run", "read", "write_time", "wiring")}))
    return study


def test_complete_study_has_no_miss(tmp_path, specification, corners):
    study = study_copy(tmp_path, specification, corners)
    found, wiring, runs = crossings.collect(study, specification)
    rows = crossings.crossed(specification, corners, found)
    for each in rows:
        print(each.line.row.name, each.line.value, each.line.where, each.measured, each.expected, each.verdict)
    assert not any(each.miss for each in rows)
    read = next(each for each in rows if each.line.row.name == "read_snm")
    assert read.line.value == 210.0 and read.measured == 22 and read.run == "read"

    # The report gives every block and the wiring table
    text = crossings.text(specification, corners, rows, wiring, runs, found)
    assert text.splitlines()[0] == crossings.GENERATED
    assert "kr_miller_4x4 has no bench of its own" in text
    assert "| qcrit_q | sf_hot temp=125 | 0.85 | 34 fC | 9 fC | -15.0 % |" in text
    assert "No row misses at any crossing." in text
    assert "| sf_3v0_hot | 3.0 | 125 | 210 mV | 10 mV (5.0 %) | met |" in text, "the read row at each crossing"


def test_each_place_takes_the_worse_bound_in_both_orders(specification, corners):
    row = specification.row("read_snm")
    lines = [("sf_3v0_hot temp=125, 3sigma of 40 samples", 204.9, "read"),
             ("sf_3v0_hot temp=125, 3sigma of 40 samples", 263.6, "read")]
    for order in (lines, lines[::-1]):
        assert crossings.each_place(row, order, corners) == {
            ("sf_3v0_hot", 125.0): ("sf_3v0_hot temp=125, 3sigma of 40 samples", 204.9)}


def test_missing_read_corner_is_a_miss(tmp_path, specification, corners):
    study = study_copy(tmp_path, specification, corners)
    shutil.rmtree(study / "read" / "sf_3v0_hot")
    rows = crossings.crossed(specification, corners, crossings.collect(study, specification)[0])
    read = next(each for each in rows if each.line.row.name == "read_snm")
    assert read.miss and read.measured == 21


def test_missing_runs_record_fails(tmp_path, specification, corners):
    study = study_copy(tmp_path, specification, corners)
    (study / crossings.RUNS).unlink()
    assert_refused(lambda: crossings.collect(study, specification), "runs.json", "not found")


def test_garbled_runs_record_fails(tmp_path, specification, corners):
    study = study_copy(tmp_path, specification, corners)
    (study / crossings.RUNS).write_text('{"run": ')
    assert_refused(lambda: crossings.collect(study, specification), "not valid JSON")
    (study / crossings.RUNS).write_text(json.dumps({"run": RUN}))
    assert_refused(lambda: crossings.collect(study, specification), "no complete record", "read")


def test_missing_values_fail(tmp_path, specification, corners):
    study = study_copy(tmp_path, specification, corners)
    (study / "run" / results.VALUES).unlink()
    assert_refused(lambda: crossings.collect(study, specification), "values.csv", "not found")


def test_garbled_values_fail(tmp_path, specification, corners):
    study = study_copy(tmp_path, specification, corners)
    path = study / "write_time" / "ss_3v0_hot" / results.VALUES
    path.write_text(path.read_text().replace("0.6,ns", "O.6,ns"))
    assert_refused(lambda: crossings.collect(study, specification), "ss_3v0_hot", "line 2", "O.6")


def test_wiring_line_without_a_scale_fails(tmp_path, specification, corners):
    study = study_copy(tmp_path, specification, corners)
    path = study / "wiring" / results.VALUES
    path.write_text(path.read_text().replace(", wiring 0.85", ""))
    assert_refused(lambda: crossings.collect(study, specification), "names no wiring scale")


def test_unknown_part_fails(tmp_path):
    assert_refused(lambda: crossings.run(tmp_path, parts=("read", "hold")), "no part hold")
