"""Engine runs of kr_ppass on model tables that no size within the area row meets"""

import re
import shutil
from concurrent.futures import Future
from pathlib import Path

import pytest

from kosmorad import cells, design
from kosmorad.sizing import batch, montecarlo, optimiser, size

from helpers import assert_refused

ROOT = Path(__file__).resolve().parents[1]
BUDGET = 120


def widths_of(netlist):
    """Width and length of each left-hand device in an evaluation netlist"""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XPG_L", "XPD_L", "XPU_L"):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (float(values["w"]), float(values["l"]))
    return found


class ContestPool:
    """Answers each deck from a model of the pass gate against pull-down contest, at once

    The read margin rises with the pull-down over the pass gate and the write
    margin with the pass gate over the pull-down, as in a pMOS-pass cell. The
    write also needs a pass gate of at least write_gate_um.
    """

    def __init__(self, read_ratio, write_ratio, write_gate_um=0.0):
        self.read_ratio = read_ratio
        self.write_ratio = write_ratio
        self.write_gate_um = write_gate_um

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def figures(self, netlist):
        devices = widths_of(netlist)
        gate, down = devices["XPG_L"][0], devices["XPD_L"][0]
        write = 400.0 + 1000 * (gate / down - self.write_ratio)
        if gate < self.write_gate_um:
            write = 100.0 * gate / self.write_gate_um
        return {"hold.snm_mv": 900.0, "read.snm_mv": 250.0 + 1000 * (down / gate - self.read_ratio),
                "write.margin_mv": write, "qcrit.q_fc": 30.0, "qcrit.qb_fc": 30.0, "leakage.cell_pa": 1.0}

    def submit(self, function, deck_text, netlist, deck, check):
        values = self.figures(netlist)
        done = Future()
        done.set_result({place.label: {key: value for key, value in values.items()
                                       if key.split(".")[0] in place.benches} for place in deck.places})
        return done


def model_spreads(pool):
    """Read Monte Carlo from the model's nominal margin, 2 mV either side"""
    def run(specification, point, netlist, pool_given, count=None, step_v=None, log=print):
        read = pool.figures(netlist)["read.snm_mv"]
        row = specification.row("read_snm")
        return {(corner, temp): montecarlo.Spread(corner, temp, (read - 2.0, read + 2.0))
                for corner in row.corners for temp in row.temps}
    return run


def project(folder):
    """The files that a kr_ppass sizing run reads"""
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    (folder / "design").mkdir()
    for path in (cells.PPASS.wiring, cells.PPASS.guard):
        shutil.copy(ROOT / path, folder / path)
    return folder


def sized(tmp_path, monkeypatch, pool):
    monkeypatch.setattr(size, "ATTEMPT_BUDGET", BUDGET)
    monkeypatch.setattr(size, "LIFTED_BUDGET", BUDGET)
    monkeypatch.setattr(batch, "Pool", lambda folder, workers: pool)
    monkeypatch.setattr(montecarlo, "run", model_spreads(pool))
    lines = []
    outcome = size.run(project(tmp_path / "project"), workers=1, cell=cells.PPASS, log=lines.append)
    print("\n".join(line for line in lines if "attempt" in line or "chose" in line or "case" in line))
    return outcome, lines


def test_a_contest_that_no_size_meets_writes_the_least_violating_point_with_its_misses(tmp_path, monkeypatch):
    # read needs the pull-down at 1.2 times the pass gate and write needs it under 0.67 times, never both
    outcome, lines = sized(tmp_path, monkeypatch, ContestPool(read_ratio=1.2, write_ratio=1.5))
    assert outcome.case == optimiser.LEAST_VIOLATING
    assert [record.space for record in outcome.records] == [name for name, _ in size.ATTEMPTS["kr_ppass"]]
    for record in outcome.records:
        assert 0 < record.evaluations <= BUDGET
        assert record.shortfalls, f"{record.space} names no shortfall"
        assert record.area_um2 > 0
    assert set(outcome.out_of_reach) & {"read_snm", "write_margin"}
    assert "hold_snm" not in outcome.out_of_reach
    assert outcome.point.word_line == cells.ACTIVE_LOW
    assert any(line.startswith("size: wrote the case 'least violating', out of reach on ") for line in lines)


def test_a_contest_met_only_above_the_area_row_writes_the_lifted_point_marked_on_area(tmp_path, monkeypatch):
    # write needs a pass gate wider than any that fits 35 um2 at the least other sizes
    widest = dict(zip(size.spaces(cells.PPASS, 35.0)[0].variables, size.spaces(cells.PPASS, 35.0)[0].bounds_um))
    gate = widest["pass_gate"][1] + 0.5
    outcome, lines = sized(tmp_path, monkeypatch, ContestPool(read_ratio=0.0, write_ratio=1.0, write_gate_um=gate))
    assert outcome.case == optimiser.AREA_LIFTED
    assert outcome.out_of_reach == ("cell_area",)
    assert 35.0 < outcome.area_um2 <= optimiser.LIFTED_AREA_UM2
    assert outcome.point.pass_gate.w_um >= gate
    assert len(outcome.records) == 3
    assert all("write" in " ".join(record.shortfalls) or "area" in record.shortfalls for record in outcome.records)


def test_the_written_point_gives_back_its_case_marks_and_attempts(tmp_path, monkeypatch):
    outcome, _ = sized(tmp_path, monkeypatch, ContestPool(read_ratio=1.2, write_ratio=1.5))
    specification = size.spec.load(tmp_path / "project", cells.PPASS.limits)
    path = size.write(outcome, specification, tmp_path / "kr_ppass.toml")
    text = path.read_text()
    assert f'case = "{optimiser.LEAST_VIOLATING}"' in text
    assert text.count("[[attempt]]") == 3
    case, marked, records = size.recorded(design.load(path), path)
    assert case == outcome.case
    assert marked == outcome.out_of_reach
    assert [(record.space, record.nearest, record.shortfalls) for record in records] == \
        [(record.space, record.nearest, pytest.approx(record.shortfalls, abs=1e-4)) for record in outcome.records]


def test_a_marked_point_never_replaces_a_feasible_one(tmp_path, monkeypatch):
    outcome, _ = sized(tmp_path, monkeypatch, ContestPool(read_ratio=1.2, write_ratio=1.5))
    specification = size.spec.load(tmp_path / "project", cells.PPASS.limits)
    committed = tmp_path / "kr_ppass.toml"
    feasible = re.sub(r'case = "least violating"\nout_of_reach = \[[^\]]*\]', 'case = "feasible"\nout_of_reach = []',
                      (ROOT / "design" / "kr_ppass.toml").read_text())
    assert 'case = "feasible"' in feasible
    committed.write_text(feasible)
    assert_refused(optimiser.SizingError, lambda: size.replace(outcome, specification, committed),
                   "holds a feasible point", "least violating")
    assert committed.read_text() == feasible


def test_a_feasible_point_replaces_a_marked_one(tmp_path):
    committed = tmp_path / "kr_ppass.toml"
    shutil.copy(ROOT / "design" / "kr_ppass.toml", committed)
    size.keeps_feasible(committed, optimiser.FEASIBLE)
    size.keeps_feasible(committed, optimiser.LEAST_VIOLATING)


@pytest.mark.parametrize("old, new, says", [
    (r'case = "least violating"', 'case = "nearly"', "expected one of"),
    (r'case = "least violating"\n', "", "case"),
    (r'"write sf_hot -40 C 3 V" = [\d.]+', '"write sf_hot -40 C 3 V" = "some"', "write sf_hot"),
])
def test_a_garbled_record_is_refused(tmp_path, old, new, says):
    path = tmp_path / "kr_ppass.toml"
    text = (ROOT / "design" / "kr_ppass.toml").read_text()
    assert re.search(old, text)
    path.write_text(re.sub(old, new, text, count=1))
    assert_refused((design.DesignError, ValueError), lambda: size.recorded(design.load(path), path), says)


def test_each_attempt_space_stays_inside_the_area_at_its_bounds():
    for space in size.spaces(cells.PPASS, 35.0):
        for name, (low, high) in zip(space.variables, space.bounds_um):
            smallest = optimiser.Candidate(0.42, 0.42, 0.42)
            least = {variable: getattr(smallest, variable) for variable in optimiser.VARIABLES}
            trial = optimiser.Candidate(**{**least, name: high})
            shape = cells.PPASS.shape((trial.pass_gate, trial.pull_down, trial.pull_up), None, trial.lengths)
            assert shape.area_um2 <= 35.0, f"{space.name}: {name} at {high} um draws {shape.area_um2:.2f} um2"
            wider = optimiser.Candidate(**{**least, name: round(high + 0.005, 6)})
            if high + 0.005 <= size.LARGEST_UM[name]:
                shape = cells.PPASS.shape((wider.pass_gate, wider.pull_down, wider.pull_up), None, wider.lengths)
                assert shape.area_um2 > 35.0, f"{space.name}: {name} one step past {high} um still fits"
