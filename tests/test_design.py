"""Design point reader tests"""

from pathlib import Path

import pytest

from kosmorad import design
from kosmorad.design import DesignError

CASES = Path(__file__).parent / "cases" / "design"
VALID = CASES / "kr_miller.toml"


def variant(tmp_path, table, key, value):
    """Write the valid design point with one size changed"""
    lines = VALID.read_text().splitlines()
    inside = False
    for index, line in enumerate(lines):
        if line.startswith("["):
            inside = line.strip() == f"[{table}]"
        elif inside and line.split("=")[0].strip() == key:
            lines[index] = f"{key} = {value}"
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def assert_refused(path, *fragments):
    with pytest.raises(DesignError) as caught:
        design.load(path)
    for fragment in fragments:
        assert fragment in str(caught.value)


def test_valid_design_point_loads():
    point = design.load(VALID)
    assert point.cell == "kr_miller"
    assert point.pass_gate == design.Device(0.42, 0.5)
    assert point.pull_down == design.Device(0.84, 0.5)
    assert point.pull_up == design.Device(0.42, 0.5)
    assert point.capacitor == design.Capacitor(1.2, 2.0)


def test_further_tables_are_kept():
    point = design.load(VALID)
    assert point.extra == {"predicted": {"unchecked": "kept as read"}}


def test_minimum_width_passes(tmp_path):
    point = design.load(variant(tmp_path, "pull_down", "w_um", 0.42))
    assert point.pull_down.w_um == 0.42


def test_width_under_minimum_fails(tmp_path):
    path = variant(tmp_path, "pull_down", "w_um", 0.415)
    assert_refused(path, "design.toml", "pull_down.w_um", "minimum")


def test_width_off_grid_fails(tmp_path):
    path = variant(tmp_path, "pass_gate", "w_um", 0.4225)
    assert_refused(path, "design.toml", "pass_gate.w_um", "grid")


def test_length_under_minimum_fails(tmp_path):
    path = variant(tmp_path, "pull_up", "l_um", 0.495)
    assert_refused(path, "design.toml", "pull_up.l_um", "minimum")


def test_capacitor_minimum_side_passes(tmp_path):
    point = design.load(variant(tmp_path, "capacitor", "w_um", 1.0))
    assert point.capacitor.w_um == 1.0


def test_capacitor_under_minimum_fails(tmp_path):
    path = variant(tmp_path, "capacitor", "w_um", 0.995)
    assert_refused(path, "design.toml", "capacitor.w_um", "minimum")


def test_text_size_fails(tmp_path):
    path = variant(tmp_path, "pull_up", "w_um", '"0.42"')
    assert_refused(path, "design.toml", "pull_up.w_um", "number")


def test_missing_table_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(VALID.read_text().replace("[pull_up]", "[pull_up_spare]"))
    assert_refused(path, "design.toml", "pull_up", "missing")


def test_missing_file_fails(tmp_path):
    assert_refused(tmp_path / "absent.toml", "absent.toml", "not found")


def test_garbled_file_fails():
    assert_refused(CASES / "garbled.toml", "garbled.toml", "not valid TOML", "[pull_down")


def without_capacitor(tmp_path, cell):
    """The valid design point of another cell, its [capacitor] table left out"""
    lines = VALID.read_text().splitlines()
    start = lines.index("[capacitor]")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    kept = lines[:start] + lines[end:]
    kept = [f'cell = "{cell}"' if line.startswith("cell =") else line for line in kept]
    path = tmp_path / "design.toml"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_a_base_point_without_a_capacitor_loads(tmp_path):
    point = design.load(without_capacitor(tmp_path, "kr_base"))
    assert point.cell == "kr_base" and point.capacitor is None


def test_a_miller_point_without_a_capacitor_fails(tmp_path):
    assert_refused(without_capacitor(tmp_path, "kr_miller"), "design.toml", "capacitor", "missing")


def test_a_base_point_with_a_capacitor_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(VALID.read_text().replace('cell = "kr_miller"', 'cell = "kr_base"'))
    assert_refused(path, "design.toml", "capacitor", "kr_base has no capacitor")


def test_an_unknown_cell_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(VALID.read_text().replace('cell = "kr_miller"', 'cell = "kr_nothing"'))
    assert_refused(path, "design.toml", "cell", "no cell 'kr_nothing'")
