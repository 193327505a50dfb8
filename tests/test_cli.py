"""Command line tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kosmorad import cli, design
from kosmorad.sizing import optimiser, size
from kosmorad.studies import agreement

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ("hold", "read", "write", "qcrit", "leakage", "write_time", "pattern")


def project(tmp_path, limits=None):
    """Copy the specification into a scratch project, with another limits file if given."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "acceptance.toml", tmp_path / "signoff")
    shutil.copy(limits or ROOT / "signoff" / "miller.limits.toml", tmp_path / "signoff" / "miller.limits.toml")
    return tmp_path


def written(root):
    return sorted(p.relative_to(root).as_posix() for p in root.rglob("*") if p.is_file())


def test_size_writes_design_netlist_layout_and_benches(tmp_path, capsys, monkeypatch):
    # Stand a canned outcome in for the sizing run, which takes minutes
    root = project(tmp_path)
    (root / "design").mkdir()
    shutil.copy(ROOT / "design" / "kr_miller.toml", root / "design")
    committed = design.load(ROOT / "design" / "kr_miller.toml")
    predicted = agreement.predicted(ROOT / "design" / "kr_miller.toml")
    outcome = size.Outcome(
        committed, 13.5, {row: {f"{corner} {temp:g}": value for (corner, temp), value in places.items()}
                          for row, places in predicted.items()},
        40, 0.4, optimiser.Candidate(0.42, 0.76, 0.42), (1.62, 1.1), {row: 15.0 for row in predicted},
        "the 15 % agreement limit")
    monkeypatch.setattr(size, "run", lambda root, **settings: outcome)
    assert cli.main(["--root", str(root), "size"]) == 0
    assert {"design/kr_miller.toml", "cells/kr_miller.spice", "build/gds/kr_miller.gds"} <= set(written(root))
    assert {f"tests/cases/benches/{name}.sp" for name in BENCHES} <= set(written(root))
    written_point = design.load(root / "design" / "kr_miller.toml")
    assert (written_point.pull_down, written_point.capacitor) == (committed.pull_down, committed.capacitor)
    assert "um2 a bit" in capsys.readouterr().out


def test_firstcut_writes_its_own_file(tmp_path, capsys):
    root = project(tmp_path)
    assert cli.main(["--root", str(root), "firstcut"]) == 0
    assert written(root) == ["design/firstcut.toml", "signoff/acceptance.toml", "signoff/miller.limits.toml"]
    assert (root / "design" / "firstcut.toml").read_text() == (ROOT / "design" / "firstcut.toml").read_text()


def test_benches_are_rendered_into_the_build(tmp_path, capsys):
    root = project(tmp_path)
    (root / "design").mkdir()
    shutil.copy(ROOT / "design" / "kr_miller.toml", root / "design")
    assert cli.main(["--root", str(root), "benches"]) == 0
    assert written(root) == sorted([f"build/benches/{name}.sp" for name in BENCHES]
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
    longer = re.sub(r"(\[pull_up\]\nw_um = \S+\nl_um = )0.5", r"\g<1>0.6", text)
    assert longer != text
    (root / "design" / "kr_miller.toml").write_text(longer)
    assert cli.main(["--root", str(root), "layout"]) == 1
    assert not (root / "build").exists()
    assert "drawn for 0.5 um" in capsys.readouterr().err


def test_missing_design_point_fails(tmp_path, capsys):
    root = project(tmp_path)
    assert cli.main(["--root", str(root), "netlist"]) == 1
    assert "kr_miller.toml" in capsys.readouterr().err



# A child that prints one progress line and dies before Python would flush a buffer
CHILD = """
import os, signal
from kosmorad import cli
{call}
print("size: generation 1")
os.kill(os.getpid(), signal.SIGKILL)
"""


def printed_before_a_kill(tmp_path, call):
    # Drop PYTHONUNBUFFERED, which some shells set, to see Python's default buffering
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONUNBUFFERED"}
    out = tmp_path / "out.txt"
    with out.open("w") as stream:
        subprocess.run([sys.executable, "-c", CHILD.format(call=call)], cwd=ROOT, stdout=stream, env=environment,
                       check=False)
    return out.read_text()


def test_a_progress_line_reaches_a_file_at_once(tmp_path):
    assert printed_before_a_kill(tmp_path, "cli.flush_lines()") == "size: generation 1\n"


def test_without_the_flush_the_line_is_lost(tmp_path):
    # Show that the case above can fail, since a file is block-buffered by default
    assert printed_before_a_kill(tmp_path, "pass") == ""
