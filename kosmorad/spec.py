"""Specification reader for the locked sign-off tables"""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Any, NoReturn

from .kit import pdk_root

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff") / "miller.limits.toml"
ACCEPTANCE = Path("signoff") / "acceptance.toml"

KIT_FOLDERS = {"sky130": "sky130A"}
RC_CORNERS = ("low", "nominal", "high")

POSITION = re.compile(r"at line (\d+)")


class SpecError(ValueError):
    """A specification file that does not read as the sign-off tables"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None
    cap: str | None


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    cell: str | None
    corners: tuple[str, ...]
    temps: tuple[float, ...]
    samples: int | None
    statistic: str | None
    stretch: bool
    about: str


@dataclass(frozen=True)
class Acceptance:
    vdd_nominal_v: float
    vdd_range_v: tuple[float, float]
    temp_range_c: tuple[float, float]
    qcrit_tau_rise_ps: float
    qcrit_tau_fall_ps: float
    qcrit_resolution_fc: float
    montecarlo_runs: int
    montecarlo_first_seed: int
    agreement_pct: float
    agreement_rows: tuple[str, ...]
    pattern_cycles_per_pattern: int
    pattern_cycle_ns: float
    word_line_edge_ps: float


@dataclass(frozen=True)
class Specification:
    kind: str
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    acceptance: Acceptance
    pdk_path: Path

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"no corner {name!r} in the specification")

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(f"no row {name!r} in the specification")


class Table:
    """Typed access to one TOML table, failing with the file and the key"""

    def __init__(self, path: Path, data: dict[str, Any], where: str = "", error: type[ValueError] = SpecError):
        self.path = path
        self.data = data
        self.where = where
        self.error = error

    def key(self, key: str) -> str:
        return f"{self.where}.{key}" if self.where else key

    def fail(self, key: str, problem: str) -> NoReturn:
        raise self.error(f"{self.path}: {self.key(key)}: {problem}")

    def value(self, key: str, kinds: tuple[type, ...], expected: str, required: bool = True) -> Any:
        if key not in self.data:
            if required:
                self.fail(key, "missing")
            return None
        value = self.data[key]
        is_flag = isinstance(value, bool)
        if not isinstance(value, kinds) or (is_flag and bool not in kinds):
            self.fail(key, f"expected {expected}, found {value!r}")
        return value

    def number(self, key: str, required: bool = True) -> float | None:
        value = self.value(key, (int, float), "a number", required)
        return None if value is None else float(value)

    def whole(self, key: str, required: bool = True) -> int | None:
        return self.value(key, (int,), "a whole number", required)

    def text(self, key: str, required: bool = True) -> str | None:
        return self.value(key, (str,), "a string", required)

    def flag(self, key: str) -> bool:
        return bool(self.value(key, (bool,), "true or false", required=False))

    def texts(self, key: str, required: bool = True) -> tuple[str, ...] | None:
        items = self.value(key, (list,), "a list of strings", required)
        if items is None:
            return None
        if not items or not all(isinstance(item, str) for item in items):
            self.fail(key, f"expected a list of strings, found {items!r}")
        return tuple(items)

    def numbers(self, key: str, count: int | None = None, required: bool = True) -> tuple[float, ...] | None:
        items = self.value(key, (list,), "a list of numbers", required)
        if items is None:
            return None
        numeric = all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in items)
        if not items or not numeric or (count is not None and len(items) != count):
            size = f"{count} numbers" if count else "a list of numbers"
            self.fail(key, f"expected {size}, found {items!r}")
        return tuple(float(item) for item in items)

    def table(self, key: str, required: bool = True) -> Table | None:
        data = self.value(key, (dict,), "a table", required)
        return None if data is None else Table(self.path, data, self.key(key), self.error)

    def tables(self, key: str) -> list[dict[str, Any]]:
        items = self.value(key, (list,), "an array of tables")
        if not items or not all(isinstance(item, dict) for item in items):
            self.fail(key, f"expected an array of tables [[{key}]], found {items!r}")
        return items


def read_text(path: Path, error: type[Exception] = SpecError, missing: str = "file not found") -> str:
    """The text of one file, or the given error naming the file"""
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except OSError as problem:
        raise error(f"{path}: cannot read: {problem}") from None


def read_toml(path: Path, error: type[ValueError] = SpecError) -> dict[str, Any]:
    """Parse one TOML file, naming the file and the offending line on failure"""
    text = read_text(path, error)

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML: {problem}{_quote_line(text, str(problem))}") from None


def load(root: Path | str | None = None, limits: Path | str = LIMITS) -> Specification:
    """Read a cell's locked limits, kr_miller's by default, and the acceptance table below a project root"""
    root = REPOSITORY if root is None else Path(root)
    limits_path = root / limits
    acceptance_path = root / ACCEPTANCE

    table = Table(limits_path, read_toml(limits_path))
    kind = table.text("kind")
    kit = table.text("kit")
    pdk_path = _kit_folder(table, kit)

    # Read corners before rows, rows refer to them
    corners = _corners(table)
    names = tuple(corner.name for corner in corners)
    rows = _rows(table, names)

    acceptance = _acceptance(Table(acceptance_path, read_toml(acceptance_path)), rows)
    return Specification(kind, kit, corners, rows, acceptance, pdk_path)


def _kit_folder(limits: Table, kit: str) -> Path:
    if kit not in KIT_FOLDERS:
        known = ", ".join(sorted(KIT_FOLDERS))
        limits.fail("kit", f"unknown kit {kit!r}, known kits are {known}")
    folder = pdk_root() / KIT_FOLDERS[kit]
    if not folder.is_dir():
        limits.fail("kit", f"kit {kit!r} is not installed, {folder} is missing (set $PDK_ROOT)")
    return folder


def _corners(limits: Table) -> tuple[Corner, ...]:
    corners = []
    for index, data in enumerate(limits.tables("corner")):
        table = Table(limits.path, data, f"corner[{index}]")
        name = table.text("name")
        table.where = f"corner.{name}"
        if name in (corner.name for corner in corners):
            table.fail("name", "corner named twice")

        res = table.text("res", required=False)
        cap = table.text("cap", required=False)
        for key, value in (("res", res), ("cap", cap)):
            if value is not None and value not in RC_CORNERS:
                table.fail(key, f"expected one of {', '.join(RC_CORNERS)}, found {value!r}")

        corner = Corner(name, table.text("process"), table.number("vdd"), table.number("temp"), res, cap)
        corners.append(corner)
    return tuple(corners)


def _rows(limits: Table, corner_names: tuple[str, ...]) -> tuple[Row, ...]:
    rows = []
    for index, data in enumerate(limits.tables("spec")):
        table = Table(limits.path, data, f"spec[{index}]")
        name = table.text("name")
        table.where = f"spec.{name}"
        if name in (row.name for row in rows):
            table.fail("name", "row named twice")

        # Check limits
        minimum = table.number("min", required=False)
        maximum = table.number("max", required=False)
        if minimum is None and maximum is None:
            table.fail("min", "row has neither min nor max")
        if minimum is not None and maximum is not None and minimum > maximum:
            table.fail("max", f"max {maximum:g} is below min {minimum:g}")

        # Check corners
        corners = table.texts("corners", required=False) or corner_names
        for corner in corners:
            if corner not in corner_names:
                table.fail("corners", f"unknown corner {corner!r}, known corners are {', '.join(corner_names)}")

        # Read temperatures
        temps: tuple[float, ...] = ()
        at = table.table("at", required=False)
        if at is not None:
            for key in at.data:
                if key != "temp":
                    at.fail(key, "unsupported condition, only temp is read")
            temps = at.numbers("temp")

        samples = table.whole("samples", required=False)
        if samples is not None and samples < 1:
            table.fail("samples", f"expected at least 1, found {samples}")

        row = Row(
            name=name,
            figure=table.text("figure"),
            unit=table.text("unit"),
            minimum=minimum,
            maximum=maximum,
            cell=table.text("cell", required=False),
            corners=corners,
            temps=temps,
            samples=samples,
            statistic=table.text("statistic", required=False),
            stretch=table.flag("stretch"),
            about=table.text("about", required=False) or "",
        )
        rows.append(row)
    return tuple(rows)


def _acceptance(table: Table, rows: tuple[Row, ...]) -> Acceptance:
    acceptance = Acceptance(
        vdd_nominal_v=table.number("vdd_nominal_v"),
        vdd_range_v=table.numbers("vdd_range_v", count=2),
        temp_range_c=table.numbers("temp_range_c", count=2),
        qcrit_tau_rise_ps=table.number("qcrit_tau_rise_ps"),
        qcrit_tau_fall_ps=table.number("qcrit_tau_fall_ps"),
        qcrit_resolution_fc=table.number("qcrit_resolution_fc"),
        montecarlo_runs=table.whole("montecarlo_runs"),
        montecarlo_first_seed=table.whole("montecarlo_first_seed"),
        agreement_pct=table.number("agreement_pct"),
        agreement_rows=table.texts("agreement_rows"),
        pattern_cycles_per_pattern=table.whole("pattern_cycles_per_pattern"),
        pattern_cycle_ns=table.number("pattern_cycle_ns"),
        word_line_edge_ps=table.number("word_line_edge_ps"),
    )

    # Check ranges and row names
    for key in ("vdd_range_v", "temp_range_c"):
        low, high = getattr(acceptance, key)
        if low > high:
            table.fail(key, f"range {low:g} to {high:g} is reversed")
    known = {row.name for row in rows}
    for name in acceptance.agreement_rows:
        if name not in known:
            table.fail("agreement_rows", f"row {name!r} is not in the limits table")
    return acceptance


def _quote_line(text: str, message: str) -> str:
    found = POSITION.search(message)
    if not found:
        return ""
    lines = text.splitlines()
    number = int(found.group(1))
    if not 1 <= number <= len(lines):
        return ""
    return f": {lines[number - 1].strip()!r}"
