"""Figures that signoff run leaves in build/signoff"""

from __future__ import annotations

import csv
import json
import math
import re
from pathlib import Path
from typing import Any

from .spec import read_text

SIGNOFF = Path("build") / "signoff" / "miller"
VALUES = Path("spec") / "values.csv"
REPORT = Path("report.json")

HEADER = ["row", "where", "value", "unit", "netlist"]

# Sign-off labels a place as "tt temp=125", a statistic adds ", 3sigma of 40 samples"
WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+) temp=(?P<temp>[-+]?\d+(?:\.\d+)?)(?P<statistic>, .+)?")


def values_lines(path: Path, error: type[Exception]) -> list[tuple[int, list[str]]]:
    """Numbered lines of a values table, each with the five columns of its header"""
    text = read_text(path, error, "file not found, run the sign-off first")

    # Check the header and the column count of every line
    lines = []
    reader = csv.reader(text.splitlines(), strict=True)
    try:
        for fields in reader:
            number = reader.line_num
            if number == 1:
                if fields != HEADER:
                    raise error(f"{path}: line 1: expected the header {','.join(HEADER)}, found {','.join(fields)}")
                continue
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise error(f"{path}: line {number}: expected {len(HEADER)} columns, found {len(fields)}")
            lines.append((number, fields))
    except csv.Error as problem:
        raise error(f"{path}: line {reader.line_num}: not valid CSV: {problem}") from None
    if reader.line_num == 0:
        raise error(f"{path}: empty, expected the header {','.join(HEADER)}")
    return lines


def finite(text: str, where: str, error: type[Exception]) -> float:
    """A finite number, or the given error naming where it was read"""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise error(f"{where}: expected a finite number, found {text!r}")
    return value


def row_values(path: Path, specification, error: type[Exception]) -> list[tuple[str, str, float]]:
    """Row, place and figure of each line of a values table, each row known and in its unit"""
    found = []
    for number, (row, where, value, unit, _) in values_lines(path, error):
        try:
            limits = specification.row(row)
        except KeyError:
            raise error(f"{path}: line {number}: row {row!r} is not in the specification") from None
        if unit != limits.unit:
            raise error(f"{path}: line {number}: {row} is in {unit!r}, the specification states {limits.unit!r}")
        found.append((row, where, finite(value, f"{path}: line {number}", error)))
    return found


def report(path: Path, error: type[Exception]) -> dict[str, Any]:
    """The report of a sign-off run as one JSON object"""
    text = read_text(path, error, "file not found, run the sign-off first")
    try:
        found = json.loads(text)
    except json.JSONDecodeError as problem:
        raise error(f"{path}: not valid JSON: {problem}") from None
    if not isinstance(found, dict):
        raise error(f"{path}: expected a JSON object, found {type(found).__name__}")
    return found


def check_items(found: dict[str, Any], check: str, path: Path, error: type[Exception]) -> dict[str, dict[str, Any]]:
    """Items of one check of a report by name, the first of each name"""
    checks = found.get("checks")
    section = checks.get(check) if isinstance(checks, dict) else None
    if not isinstance(section, dict):
        raise error(f"{path}: checks.{check}: missing, the sign-off ran no {check} check")
    items = section.get("items")
    if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
        raise error(f"{path}: checks.{check}.items: expected a list of objects, found {items!r}")

    by_name: dict[str, dict[str, Any]] = {}
    for item in items:
        by_name.setdefault(item.get("name"), item)
    return by_name
