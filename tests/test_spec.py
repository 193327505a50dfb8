"""Specification reader tests"""

import shutil
from pathlib import Path

import pytest

from kosmorad import spec
from kosmorad.spec import SpecError

CASES = Path(__file__).parent / "cases" / "spec"
REAL_LIMITS = spec.REPOSITORY / spec.LIMITS
REAL_ACCEPTANCE = spec.REPOSITORY / spec.ACCEPTANCE


def make_root(tmp_path, limits=REAL_LIMITS, acceptance=REAL_ACCEPTANCE):
    """Build a project root holding the given limits and acceptance files"""
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    if limits is not None:
        shutil.copy(limits, signoff / "miller.limits.toml")
    if acceptance is not None:
        shutil.copy(acceptance, signoff / "acceptance.toml")
    return tmp_path


def assert_refused(root, *fragments):
    with pytest.raises(SpecError) as caught:
        spec.load(root)
    for fragment in fragments:
        assert fragment in str(caught.value)


def test_real_specification_loads():
    specification = spec.load()
    assert specification.kind == "analog"
    assert specification.kit == "sky130"
    assert len(specification.corners) == 5
    assert len(specification.rows) == 10
    assert specification.pdk_path.name == "sky130A"


def test_read_snm_runs_hot_with_forty_samples():
    specification = spec.load()
    row = specification.row("read_snm")
    assert row.temps == (125,)
    assert row.samples == 40
    assert row.statistic == "3sigma"
    assert row.corners == tuple(corner.name for corner in specification.corners)


def test_rows_default_to_every_corner_and_own_temperature():
    specification = spec.load()
    assert specification.row("pattern").corners == tuple(c.name for c in specification.corners)
    assert specification.row("pattern").temps == ()
    assert specification.row("write_time").corners == ("ss_hot",)
    assert specification.row("hold_snm").temps == (-40, 125)


def test_limits_and_flags():
    specification = spec.load()
    assert specification.row("hold_snm").minimum == 600
    assert specification.row("hold_snm").maximum is None
    assert specification.row("cell_area_stretch").stretch
    assert not specification.row("cell_area").stretch


def test_corner_facts():
    specification = spec.load()
    tt = specification.corner("tt")
    assert (tt.process, tt.vdd, tt.temp, tt.res, tt.cap) == ("tt", 3.3, 27, None, None)
    sf_hot = specification.corner("sf_hot")
    assert (sf_hot.process, sf_hot.temp, sf_hot.res, sf_hot.cap) == ("sf", 125, "low", "low")


def test_acceptance_fields():
    acceptance = spec.load().acceptance
    assert acceptance.vdd_range_v == (3.0, 3.6)
    assert acceptance.temp_range_c == (-40, 125)
    assert acceptance.montecarlo_runs == 40
    assert acceptance.agreement_rows[0] == "hold_snm"


def test_unknown_names_raise_key_error():
    specification = spec.load()
    with pytest.raises(KeyError):
        specification.corner("tt_warm")
    with pytest.raises(KeyError):
        specification.row("read_time")


def test_missing_limits_file(tmp_path):
    root = make_root(tmp_path, limits=None)
    assert_refused(root, "miller.limits.toml", "file not found")


def test_missing_acceptance_file(tmp_path):
    root = make_root(tmp_path, acceptance=None)
    assert_refused(root, "acceptance.toml", "file not found")


def test_garbled_limits(tmp_path):
    root = make_root(tmp_path, limits=CASES / "garbled.limits.toml")
    assert_refused(root, "miller.limits.toml", "not valid TOML", 'kit "sky130"')


def test_missing_row_key(tmp_path):
    root = make_root(tmp_path, limits=CASES / "missing_unit.limits.toml")
    assert_refused(root, "miller.limits.toml", "spec.hold_snm.unit")


def test_missing_acceptance_key(tmp_path):
    root = make_root(tmp_path, acceptance=CASES / "missing_runs.acceptance.toml")
    assert_refused(root, "acceptance.toml", "montecarlo_runs")


def test_wrongly_typed_key(tmp_path):
    root = make_root(tmp_path, limits=CASES / "text_vdd.limits.toml")
    assert_refused(root, "miller.limits.toml", "corner.tt.vdd")


def test_row_without_limit(tmp_path):
    root = make_root(tmp_path, limits=CASES / "no_limit.limits.toml")
    assert_refused(root, "miller.limits.toml", "spec.hold_snm.min")


def test_unknown_corner(tmp_path):
    root = make_root(tmp_path, limits=CASES / "unknown_corner.limits.toml")
    assert_refused(root, "miller.limits.toml", "spec.write_time.corners", "ss_warm")


def test_unknown_kit(tmp_path):
    root = make_root(tmp_path, limits=CASES / "nokit.limits.toml")
    assert_refused(root, "miller.limits.toml", "kit:", "nokit")


def test_kit_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    assert_refused(spec.REPOSITORY, "miller.limits.toml", "kit:", "not installed")


def test_reader_writes_nothing(tmp_path):
    root = make_root(tmp_path)
    before = sorted(path.name for path in root.rglob("*"))
    spec.load(root)
    assert sorted(path.name for path in root.rglob("*")) == before
