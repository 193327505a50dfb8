"""ngspice runner tests"""

import pytest

from kosmorad import kit
from kosmorad.benches import spice
from kosmorad.kit import SimulationError

TT = spice.Conditions("tt", 27, 3.3)


def test_a_section_points_at_the_kit():
    lines = spice.corner_lines("tt")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert any(path.endswith("corners/tt.spice") for path in includes)
    assert all(path.startswith("/") for path in includes)
    assert ".param MC_MM_SWITCH=0" in lines


def test_the_r_and_c_corner_replaces_the_nominal_files():
    lines = "\n".join(spice.corner_lines("sf", "low", "low"))
    assert "parameters_res_low.spice" in lines and "parameters_cap_low.spice" in lines
    assert "res_low__cap_low.spice" in lines
    assert "_nom.spice" not in lines and "typical" not in lines


@pytest.mark.parametrize("process, res, cap, problem", [
    ("nokit", None, None, "not a section"),
    ("tt", "medium", "medium", "low or high"),
    ("tt", "high", None, "both"),
])
def test_a_wrong_corner_is_refused(process, res, cap, problem):
    with pytest.raises(ValueError, match=problem):
        spice.corner_lines(process, res, cap)


def test_a_sample_switches_mismatch_on():
    text = spice.deck("* title\nV1 a 0 1\n.end\n", "cells/kr_miller.spice", spice.Conditions("tt", 27, 3.3, seed=7))
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=7" in lines
    assert ".temp 27" in lines and ".param vdd=3.3" in lines


def test_a_sample_without_a_mismatch_switch_fails(monkeypatch):
    monkeypatch.setattr(spice, "corner_lines", lambda *corner: [".include /models.spice"])
    with pytest.raises(SimulationError, match="no MC_MM_SWITCH"):
        spice.deck("* title\n.end\n", "cells/kr_miller.spice", spice.Conditions("tt", 27, 3.3, seed=7))


def test_figures_are_read():
    output = "start_q             =  3.300000e+00\nDoing analysis at TEMP = 27.0 and TNOM = 27.0\nmargin_mv = 1457.34\n"
    assert spice.figures(output) == {"start_q": 3.3, "margin_mv": 1457.34}


@pytest.mark.parametrize("line", ["margin_mv = 1457,3", "margin_mv = nan", "q_fc = inf"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(SimulationError):
        spice.figures(f"start_q = 3.3\n{line}\n")


def test_a_missing_figure_fails():
    with pytest.raises(SimulationError, match="no figure margin_mv"):
        spice.require({"start_q": 3.3}, "margin_mv")


def test_an_ngspice_error_fails(tmp_path):
    text = spice.deck("* broken\nV1 a 0 1\nR1 a 0 {nosuchparameter}\n.control\nop\n.endc\n.end\n",
                      "cells/kr_miller.spice", TT)
    with pytest.raises(SimulationError):
        spice.run(text, tmp_path)


def test_a_crash_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "NGSPICE", "false")
    with pytest.raises(SimulationError, match="exited with 1"):
        spice.run("* any\n.end\n", tmp_path)


def test_workers_keep_the_order():
    assert spice.run_all([lambda n=n: n * n for n in range(10)], 4) == [n * n for n in range(10)]


def test_a_row_holds_at_each_corner_and_temperature():
    from kosmorad import spec

    specification = spec.load()
    labels = [label for label, _ in spice.places(specification, specification.row("hold_snm"))]
    assert len(labels) == 10 and labels[:2] == ["tt at -40 C", "tt at 125 C"]
    (label, conditions), = [place for place in spice.places(specification, specification.row("read_snm"))
                            if place[0].startswith("sf_hot")]
    assert label == "sf_hot at 125 C" and (conditions.process, conditions.res, conditions.cap) == ("sf", "low", "low")
