"""Helpers shared by the test files"""

import shutil

import pytest


def assert_refused(error, call, *fragments):
    """Call and expect the error, its text holding every fragment"""
    with pytest.raises(error) as caught:
        call()
    print(f"refused: {caught.value}")
    for fragment in fragments:
        assert fragment in str(caught.value)


def copy_changed(source, folder, file=None, old=None, new=None):
    """Copy a fixture folder, changing one text in one of its files"""
    shutil.copytree(source, folder)
    if file is not None:
        path = folder / file
        text = path.read_text()
        assert old in text, f"{old!r} is not in {file}"
        path.write_text(text.replace(old, new))
    return folder
