"""Crossings study tests"""

import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from kosmorad import cells, cli, results, spec
from kosmorad.studies import crossings
from kosmorad.studies.crossings import CrossingsError

import helpers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
RUN = {"command": "signoff run", "date": "2026-12-24", "commit": "aaaaaaa", "seconds": 1}


@pytest.fixture(scope="module")
def corners():
    return crossings.corners_of(ROOT)


@pytest.fixture(scope="module")
def base_specification():
    return spec.load(ROOT, cells.BASE.limits)


@pytest.fixture(scope="module")
def ppass_specification():
    return spec.load(ROOT, cells.PPASS.limits)


def expected(specification, row, corners):
    return crossings.expected(row, corners, tuple(corner.name for corner in specification.corners))


def assert_refused(call, *fragments):
    helpers.assert_refused(CrossingsError, call, *fragments)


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


def test_wiring_without_a_mim_scales_every_capacitor():
    text = (CASES / "wiring_base.spice").read_text()
    scaled = crossings.scale_wiring(text, 1.15)
    print(scaled.count, scaled.before_ff, scaled.after_ff)
    assert scaled.count == 3
    assert scaled.before_ff == pytest.approx(6.0) and scaled.after_ff == pytest.approx(6.9)
    lines = scaled.text.splitlines()
    assert "X0 QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.645 l=0.5" in lines
    assert "Rw0 Q Q__n1 47.998" in lines
    assert "Cw2 Q__n1 VSS 3.450000e-15" in lines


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
    assert found.miss and found.verdict == "1 place not measured, a miss"
    found = worst_hold(specification, corners, [])
    assert found.miss and found.line.value is None and found.verdict == "not measured, a miss"


def test_figures_off_the_crossings_are_left_out(specification, corners):
    lines = every_place(specification, corners, "hold_snm", 1000.0)
    lines.append(("sf_hot temp=125", 500.0, "run"))
    found = worst_hold(specification, corners, lines)
    assert found.line.value == 1000.0 and not found.miss


# the study's files

def study_copy(tmp_path, specification, corners, study=None, cell="kr_miller"):
    """A complete study folder with one figure at every expected place of the parts of its table"""
    study = study or tmp_path / "crossings"
    parts = crossings.parts_of(specification)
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
            run_lines.append(f"{row.name},the bounding box of {cell},18.0393,{row.unit},layout")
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
    if "write_time" in parts:
        for name in crossings.WRITE_TIME_CORNERS:
            write(study / "write_time" / name / results.VALUES, [f"write_time,{name},0.6,ns,layout"])
    write(study / "wiring" / results.VALUES,
          [f'{row},"sf_hot temp=125, wiring {scale:g}",{40 * scale},fC,layout'
           for row in ("qcrit_q", "qcrit_qb") for scale in crossings.WIRING_SCALES])
    (study / crossings.RUNS).write_text(json.dumps({part: RUN for part in parts}))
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


# kr_base

def test_each_table_has_its_parts(specification, base_specification):
    assert crossings.parts_of(specification) == crossings.PARTS
    assert crossings.parts_of(base_specification) == ("run", "read", "wiring"), "kr_base has no write_time row"


def test_base_study_adds_the_crossings_of_kr_miller(corners):
    study = crossings.STUDIES["kr_base"]
    assert crossings.corners_of(ROOT, study.config) == corners
    assert study.folder == crossings.STUDY / "kr_base"
    assert study.output.as_posix() == "build/signoff/base_crossings"


def project_copy(tmp_path):
    """A project root with the tables and the study configurations"""
    root = tmp_path / "project"
    for name in ("miller.limits.toml", "base.limits.toml", "ppass.limits.toml", "acceptance.toml", "crossings.toml",
                 "base_crossings.toml", "ppass_crossings.toml"):
        (root / "signoff").mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    (root / "doc").mkdir()
    return root


def every_study(tmp_path, specification, base_specification, ppass_specification, corners):
    root = project_copy(tmp_path)
    study_copy(tmp_path, specification, corners, root / crossings.STUDY)
    study_copy(tmp_path, base_specification, corners, root / crossings.STUDIES["kr_base"].folder, "kr_base")
    study_copy(tmp_path, ppass_specification, corners, root / crossings.STUDIES["kr_ppass"].folder, "kr_ppass")
    return root


def fake_study(monkeypatch, root, cell, workers=1):
    """Run a cell's study with signoff, the wiring runs and the report stood in for, and return the commands and log"""
    commands = []
    logged = []

    # Stand in for signoff, writing what each of its commands leaves
    def fake_signoff(root_, arguments, log=print):
        commands.append(arguments)
        log(f"fake signoff {' '.join(arguments)}")
        stem = Path(arguments[1]).stem
        name = stem if arguments[0] == "run" else f"{stem}.sim.{arguments[2]}"
        folder = root_ / "build" / "signoff" / name
        (folder / "spec").mkdir(parents=True, exist_ok=True)
        (folder / "report.json").write_text("{}")
        (folder / results.VALUES).write_text(",".join(results.HEADER) + "\n")
        return 1.0

    monkeypatch.setattr(crossings, "signoff", fake_signoff)
    monkeypatch.setattr(crossings, "wiring_runs", lambda *arguments, **keywords: [])
    monkeypatch.setattr(crossings, "write", lambda root_, log=print: root_ / crossings.REPORT)
    crossings.run(root, workers=workers, cell=cell, log=lambda line: (print(line), logged.append(line)))
    return commands, logged


def test_write_time_is_skipped_for_a_table_without_its_row(tmp_path, monkeypatch):
    root = project_copy(tmp_path)
    commands, logged = fake_study(monkeypatch, root, cells.BASE)

    assert commands, "the study ran no signoff command"
    assert all(arguments[1] == "signoff/base_crossings.toml" for arguments in commands)
    assert all(arguments[-2:] == ["-j", "1"] for arguments in commands), "signoff holds to the workers asked for"
    assert not any("write_time" in arguments for arguments in commands)
    assert any("skipping the part write_time" in line for line in logged)
    folder = root / crossings.STUDIES["kr_base"].folder
    assert set(json.loads((folder / crossings.RUNS).read_text())) == {"run", "read", "wiring"}
    assert len([path for path in (folder / "read").iterdir() if path.is_dir()]) == 22
    assert not (folder / "write_time").exists()


def test_write_time_asked_of_kr_base_fails():
    assert_refused(lambda: crossings.run(ROOT, parts=("write_time",), cell=cells.BASE),
                   "base.limits.toml", "no write_time row")


def test_report_gives_kr_base_after_kr_miller(tmp_path, specification, base_specification, ppass_specification,
                                               corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    text = crossings.write(root).read_text()
    miller, _, base = text.partition("\n## kr_base\n")
    assert base, "the report has no kr_base part"

    # kr_miller's part keeps its verdicts
    assert "| cell_area_stretch | at most 25 um2 | 18.04 um2 |" in miller and "met (stretch goal)" in miller
    assert "No row misses at any crossing." in miller

    # kr_base's part, its stretch rows measured and no write_time row
    print(base)
    assert "| qcrit_q | at least 25 fC | 1000 fC | ff_3v0_cold | 3.0 | -40 | 975 fC (3900.0 %) | 44 of 44 | " \
           "met (stretch goal) | run |" in base
    assert "The table of kr_base has no write_time row, so its study runs no timed write." in base
    assert "| write_time |" not in base
    assert "| sf_3v0_hot | 3.0 | 125 | 210 mV | 10 mV (5.0 %) | met |" in base, "the read row at each crossing"
    assert "| qcrit_qb | sf_hot temp=125 | 1.15 | 46 fC | 21 fC | +15.0 % |" in base
    assert "every extracted capacitor of kr_base by 0.85 and 1.15" in base
    assert "No row of kr_base misses at any crossing." in base


def test_stretch_row_past_its_limit_is_not_met_and_no_miss(base_specification, corners):
    lines = every_place(base_specification, corners, "qcrit_q", 40.0)
    lines[2] = (lines[2][0], 12.0, "run")
    rows = crossings.crossed(base_specification, corners, {"qcrit_q": lines})
    found = next(each for each in rows if each.line.row.name == "qcrit_q")
    table = "\n".join(crossings._rows_table([found]))
    print(table)
    assert found.line.value == 12.0 and not found.miss
    assert "| not met (stretch goal, gates nothing) |" in table


def test_stretch_row_without_a_place_is_a_miss(base_specification, corners):
    lines = every_place(base_specification, corners, "qcrit_qb", 40.0)[1:]
    rows = crossings.crossed(base_specification, corners, {"qcrit_qb": lines})
    found = next(each for each in rows if each.line.row.name == "qcrit_qb")
    table = "\n".join(crossings._rows_table([found]))
    assert found.miss and "| 1 place not measured, a miss |" in table


def test_missing_base_study_fails(tmp_path, specification, base_specification, ppass_specification, corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    shutil.rmtree(root / crossings.STUDIES["kr_base"].folder)
    assert_refused(lambda: crossings.write(root), "kr_base", "runs.json", "make crossings CELL=kr_base")
    assert not (root / crossings.REPORT).exists(), "no report without the kr_base study"


def test_garbled_base_study_fails(tmp_path, specification, base_specification, ppass_specification, corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    folder = root / crossings.STUDIES["kr_base"].folder
    path = folder / "read" / "ss_3v0_hot" / results.VALUES
    path.write_text(path.read_text().replace("210.0,mV", "21O.0,mV"))
    assert_refused(lambda: crossings.write(root), "kr_base", "ss_3v0_hot", "21O.0")
    (folder / crossings.RUNS).write_text(json.dumps({"run": RUN, "read": RUN}))
    assert_refused(lambda: crossings.write(root), "kr_base", "no complete record", "wiring")


def test_base_study_without_its_read_runs_fails(tmp_path, specification, base_specification, ppass_specification,
                                                corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    shutil.rmtree(root / crossings.STUDIES["kr_base"].folder / "read")
    assert_refused(lambda: crossings.write(root), "kr_base", "no run of the part 'read'")


def test_crossings_that_differ_between_studies_fail(tmp_path, specification, base_specification, ppass_specification,
                                                    corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    path = root / "signoff" / "base_crossings.toml"
    path.write_text(path.read_text().replace('name = "tt_3v6_hot"\nprocess = "tt"\nvdd = 3.6',
                                             'name = "tt_3v6_hot"\nprocess = "tt"\nvdd = 3.5'))
    assert_refused(lambda: crossings.write(root), "different crossing corners")


# kr_ppass

def test_ppass_study_adds_the_crossings_of_kr_miller(corners, ppass_specification):
    study = crossings.STUDIES["kr_ppass"]
    assert crossings.corners_of(ROOT, study.config) == corners
    assert study.folder == crossings.STUDY / "kr_ppass"
    assert study.output.as_posix() == "build/signoff/ppass_crossings"
    assert crossings.parts_of(ppass_specification) == ("run", "read", "wiring"), "kr_ppass has no write_time row"


def test_ppass_configuration_takes_its_word_line_from_its_benches():
    base = (ROOT / "signoff" / "base_crossings.toml").read_text().splitlines()
    ppass = (ROOT / "signoff" / "ppass_crossings.toml").read_text().splitlines()
    changed = [(old, new) for old, new in zip(base, ppass) if old != new]
    print(changed)
    assert len(base) == len(ppass)
    assert ('include = "signoff/base.toml"', 'include = "signoff/ppass.toml"') in changed
    assert all(line.startswith(("#", "include = ")) for pair in changed for line in pair)
    assert not any(line.startswith("params") for line in ppass), "no corner sets a level of its own"


def test_ppass_study_runs_its_own_configuration_and_keeps_its_command(tmp_path, monkeypatch):
    root = project_copy(tmp_path)
    commands, logged = fake_study(monkeypatch, root, cells.PPASS, workers=3)

    assert commands, "the study ran no signoff command"
    assert all(arguments[1] == "signoff/ppass_crossings.toml" for arguments in commands)
    assert all(arguments[-2:] == ["-j", "3"] for arguments in commands), "signoff holds to the workers asked for"
    assert any("kr_ppass: skipping the part write_time" in line for line in logged)
    runs = json.loads((root / crossings.STUDIES["kr_ppass"].folder / crossings.RUNS).read_text())
    assert list(runs) == ["run", "read", "wiring"]
    assert {entry["study"] for entry in runs.values()} == {"kosmorad crossings --cell kr_ppass --workers 3"}
    assert runs["wiring"]["command"] == "kosmorad crossings --cell kr_ppass --part wiring --workers 3"


def test_report_gives_kr_ppass_after_kr_base(tmp_path, specification, base_specification, ppass_specification,
                                              corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    text = crossings.write(root).read_text()

    # The title and the opening name every cell
    assert text.splitlines()[1] == "# Crossings study of kr_miller, its arrays, kr_base and kr_ppass"
    assert "each row of kr_base and kr_ppass once at the crossings" in text
    assert "The parts of kr_base and kr_ppass follow, each with its own." in text

    # kr_ppass's part, after kr_base's
    before, _, ppass = text.partition("\n## kr_ppass\n")
    assert ppass and "\n## kr_base\n" in before, "kr_ppass's part follows kr_base's"
    print(ppass)
    assert "runs from signoff/ppass_crossings.toml" in ppass and "keeps its runs in build/crossings/kr_ppass" in ppass
    assert "Its benches assert the word line WLB at 0 V and hold it at vdd otherwise, as its sign-off does." in ppass
    assert "Its benches assert" not in before, "an active-high cell's part says nothing of its word line"
    assert "The table of kr_ppass has no write_time row, so its study runs no timed write." in ppass
    assert "| sf_3v0_hot | 3.0 | 125 | 210 mV | 10 mV (5.0 %) | met |" in ppass, "the read row at each crossing"
    assert "every extracted capacitor of kr_ppass by 0.85 and 1.15" in ppass
    assert "No row of kr_ppass misses at any crossing." in ppass
    assert " ran every part" not in text, "records from before the study command was kept name none"


def test_report_names_the_command_that_ran_each_part(tmp_path, specification, base_specification,
                                                     ppass_specification, corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    path = root / crossings.STUDIES["kr_ppass"].folder / crossings.RUNS
    whole = "kosmorad crossings --cell kr_ppass --workers 3"
    path.write_text(json.dumps({part: {**RUN, "study": whole} for part in ("run", "read", "wiring")}))
    assert f"`{whole}` ran every part of the study of kr_ppass." in crossings.write(root).read_text()

    # One part run again by itself
    read = "kosmorad crossings --cell kr_ppass --part read --workers 3"
    runs = json.loads(path.read_text())
    runs["read"]["study"] = read
    path.write_text(json.dumps(runs))
    assert f"`{whole}` ran the parts run and wiring. `{read}` ran the part read." in crossings.write(root).read_text()


def test_area_past_its_limit_is_the_one_miss_of_kr_ppass(tmp_path, specification, base_specification,
                                                         ppass_specification, corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    path = root / crossings.STUDIES["kr_ppass"].folder / "run" / results.VALUES
    path.write_text(path.read_text().replace("kr_ppass,18.0393", "kr_ppass,37.978"))
    logged = []
    text = crossings.write(root, log=lambda line: (print(line), logged.append(line))).read_text()
    _, _, ppass = text.partition("\n## kr_ppass\n")
    assert "1 row of the table of kr_ppass misses at the crossings." in ppass
    assert "| cell_area | 37.98 um2 | the bounding box of kr_ppass | not met |" in ppass
    assert "crossings: kr_ppass, 6 rows, 1 missed" in logged
    assert "No row of kr_base misses at any crossing." in text, "kr_base's part keeps its verdicts"


def test_missing_ppass_study_fails(tmp_path, specification, base_specification, ppass_specification, corners):
    root = every_study(tmp_path, specification, base_specification, ppass_specification, corners)
    shutil.rmtree(root / crossings.STUDIES["kr_ppass"].folder)
    assert_refused(lambda: crossings.write(root), "kr_ppass", "runs.json", "make crossings CELL=kr_ppass")
    assert not (root / crossings.REPORT).exists(), "no report without the kr_ppass study"


def test_unknown_cell_is_refused(tmp_path, capsys):
    other = dataclasses.replace(cells.PPASS, name="kr_other")
    assert_refused(lambda: crossings.run(tmp_path, cell=other), "no crossings study of kr_other",
                   "kr_miller, kr_base, kr_ppass")
    with pytest.raises(SystemExit):
        cli.main(["--root", str(tmp_path), "crossings", "--cell", "kr_other"])
    assert "invalid choice: 'kr_other'" in capsys.readouterr().err
