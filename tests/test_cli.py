"""Command line tests"""

import shutil
from pathlib import Path

from kosmorad import cli

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def project(tmp_path, limits=None):
    """Copy the specification into a scratch project, with another limits file if given."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "acceptance.toml", tmp_path / "signoff")
    shutil.copy(limits or ROOT / "signoff" / "miller.limits.toml", tmp_path / "signoff" / "miller.limits.toml")
    return tmp_path


def written(root):
    return sorted(p.relative_to(root).as_posix() for p in root.rglob("*") if p.is_file())


def test_size_writes_design_netlist_and_layout(tmp_path, capsys):
    root = project(tmp_path)
    assert cli.main(["--root", str(root), "size"]) == 0
    assert {"design/kr_miller.toml", "cells/kr_miller.spice", "build/gds/kr_miller.gds"} <= set(written(root))
    assert {f"tests/cases/benches/{name}.sp" for name in ("hold", "read", "write", "qcrit", "leakage")} <= set(written(root))
    assert "14.420 um2" in capsys.readouterr().out


def test_benches_are_rendered_into_the_build(tmp_path, capsys):
    root = project(tmp_path)
    (root / "design").mkdir()
    shutil.copy(ROOT / "design" / "kr_miller.toml", root / "design")
    assert cli.main(["--root", str(root), "benches"]) == 0
    assert written(root) == sorted([f"build/benches/{name}.sp" for name in ("hold", "read", "write", "qcrit", "leakage")]
                                   + ["design/kr_miller.toml", "signoff/acceptance.toml", "signoff/miller.limits.toml"])
    assert "wrote hold, read, write, qcrit, leakage" in capsys.readouterr().out


def test_size_with_a_kit_not_installed_writes_nothing(tmp_path, capsys):
    root = project(tmp_path, CASES / "spec" / "nokit.limits.toml")
    before = written(root)
    assert cli.main(["--root", str(root), "size"]) == 1
    assert written(root) == before
    message = capsys.readouterr().err
    assert "kit" in message and "nokit" in message


def test_layout_of_a_garbled_design_point_writes_nothing(tmp_path, capsys):
    root = project(tmp_path)
    (root / "design").mkdir()
    (root / "design" / "kr_miller.toml").write_text("cell = \n")
    assert cli.main(["--root", str(root), "layout"]) == 1
    assert not (root / "build").exists()
    assert "kr_miller.toml" in capsys.readouterr().err


def test_layout_of_a_longer_gate_writes_nothing(tmp_path, capsys):
    root = project(tmp_path)
    (root / "design").mkdir()
    text = (ROOT / "design" / "kr_miller.toml").read_text()
    (root / "design" / "kr_miller.toml").write_text(text.replace("[pull_up]\nw_um = 0.42\nl_um = 0.5", "[pull_up]\nw_um = 0.42\nl_um = 0.6"))
    assert cli.main(["--root", str(root), "layout"]) == 1
    assert not (root / "build").exists()
    assert "drawn for 0.5 um" in capsys.readouterr().err


def test_missing_design_point_fails(tmp_path, capsys):
    root = project(tmp_path)
    assert cli.main(["--root", str(root), "netlist"]) == 1
    assert "kr_miller.toml" in capsys.readouterr().err
