"""Agreement of the predicted figures with the sign-off measurements"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .. import cells, results, spec
from ..results import REPORT, VALUES, WHERE
from ..spec import Specification, Table, read_toml

MEASURED = ("pass", "fail")

Place = tuple[str, float]
Figures = dict[str, dict[Place, float]]


class AgreementError(RuntimeError):
    """An input of the agreement study that is missing or garbled"""


@dataclass(frozen=True)
class Gap:
    row: str
    corner: str
    temp: float
    predicted: float | None
    measured: float | None
    gap_pct: float | None
    ok: bool

    @property
    def place(self) -> str:
        return f"{self.corner} {self.temp:g} C"

    @property
    def problem(self) -> str:
        """Why the place has no gap, or an empty string"""
        if self.predicted is None:
            return "not predicted"
        if self.measured is None:
            return "not measured"
        if self.measured == 0:
            return "measured zero"
        if self.predicted == 0:
            return "predicted zero"
        return ""


def predicted(path: Path | str) -> Figures:
    """Predicted figures of the design point, by row and place"""
    path = Path(path)
    top = Table(path, read_toml(path, AgreementError), error=AgreementError)
    section = top.table("predicted", required=False)
    if section is None:
        return {}

    figures: Figures = {}
    for row in section.data:
        table = section.table(row)
        places: dict[Place, float] = {}
        for key in table.data:
            place = _place_key(table, key)
            if place in places:
                table.fail(key, f"place {place[0]} {place[1]:g} is given twice")
            value = table.number(key)
            if not math.isfinite(value):
                table.fail(key, f"expected a finite number, found {value!r}")
            places[place] = value
        figures[row] = places
    return figures


def measured(signoff_dir: Path | str, specification: Specification) -> Figures:
    """Measured figures of the agreement rows in the sign-off values table"""
    path = Path(signoff_dir) / VALUES
    rows = specification.acceptance.agreement_rows
    lines = results.values_lines(path, AgreementError)

    # Collect the lines of each place
    found: dict[str, dict[Place, list[float]]] = {row: {} for row in rows}
    statistics: dict[tuple[str, Place], bool] = {}
    for number, (row, where, value, unit, _) in lines:
        if row not in found:
            continue
        place, statistic = _place_where(path, number, where)
        figure = _figure(path, number, value)
        expected_unit = specification.row(row).unit
        if unit != expected_unit:
            raise AgreementError(f"{path}: line {number}: {row} is in {unit!r}, the specification states {expected_unit!r}")
        found[row].setdefault(place, []).append(figure)
        statistics[(row, place)] = statistic

    # Take the figure that the row's limit judges
    figures: Figures = {}
    for row, places in found.items():
        if not places:
            raise AgreementError(f"{path}: no line for row {row}, sign-off did not measure it")
        limits = specification.row(row)
        figures[row] = {}
        for place, values in places.items():
            label = f"{row} at {place[0]} {place[1]:g} C"
            if not statistics[(row, place)]:
                if len(values) != 1:
                    raise AgreementError(f"{path}: {label} has {_lines(len(values))}, expected one")
                figures[row][place] = values[0]
                continue
            if len(values) != 2:
                raise AgreementError(f"{path}: {label} has {_lines(len(values))}, expected the two bounds of the statistic")
            if limits.minimum is not None and limits.maximum is not None:
                raise AgreementError(f"{path}: {label} is a statistic of a row with both limits, no one bound is judged")
            figures[row][place] = min(values) if limits.minimum is not None else max(values)
    return figures


def verdicts(signoff_dir: Path | str, rows) -> dict[str, str]:
    """Sign-off status of each row, which must be a measured pass or fail"""
    path = Path(signoff_dir) / REPORT
    by_name = results.check_items(results.report(path, AgreementError), "spec", path, AgreementError)

    # Judge each row's item
    found = {}
    for row in rows:
        item = by_name.get(row)
        if item is None:
            raise AgreementError(f"{path}: checks.spec has no item for row {row}")
        status = item.get("status")
        if status not in MEASURED:
            text = item.get("text", "")
            raise AgreementError(f"{path}: row {row} has status {status!r}, not a measured pass or fail: {text}")
        found[row] = status
    return found


def compare(predicted: Figures, measured: Figures, rows, limit_pct: float) -> list[Gap]:
    """Gap of every predicted or measured place of the rows"""
    gaps = []
    for row in rows:
        guesses = predicted.get(row, {})
        figures = measured.get(row, {})
        places = list(figures) + [place for place in guesses if place not in figures]
        if not places:
            raise AgreementError(f"row {row} has neither a predicted nor a measured place")

        for corner, temp in places:
            guess = guesses.get((corner, temp))
            figure = figures.get((corner, temp))

            # Leave a missing or zero figure without a gap
            if guess is None or figure is None or guess == 0 or figure == 0:
                gaps.append(Gap(row, corner, temp, guess, figure, None, False))
                continue
            gap_pct = abs(guess - figure) * 100 / abs(figure)
            gaps.append(Gap(row, corner, temp, guess, figure, gap_pct, gap_pct <= limit_pct))
    return gaps


def worst_gaps(gaps) -> dict[str, Gap]:
    """Largest gap of each row, a place without a gap counting as the largest"""
    worst: dict[str, Gap] = {}
    for gap in gaps:
        held = worst.get(gap.row)
        if held is None or _size(gap) > _size(held):
            worst[gap.row] = gap
    return worst


def run(root: Path | str, point_path: Path | str | None = None, signoff_dir: Path | str | None = None, log=print,
        guard_path: Path | str | None = None, cell: cells.Cell = cells.MILLER) -> int:
    """Hold the agreement rows of a cell to the agreement limit, 0 when every place is within it"""
    root = Path(root)
    point_path = root / cell.point if point_path is None else Path(point_path)
    signoff_dir = root / cell.signoff if signoff_dir is None else Path(signoff_dir)
    specification = spec.load(root, cell.limits)
    rows = specification.acceptance.agreement_rows
    limit = specification.acceptance.agreement_pct

    # Read every input before judging; sign-off judges no stretch row, so only its values stand
    judged = [row for row in rows if not specification.row(row).stretch]
    statuses = verdicts(signoff_dir, judged)
    listed = ", ".join(f"{row} {status}" for row, status in statuses.items())
    log(f"agree: sign-off measured every row ({listed})")
    stretch = [row for row in rows if row not in judged]
    if stretch:
        log(f"agree: {', '.join(stretch)} judged by no limit, compared from the values table")
    guesses = predicted(point_path)
    log(f"agree: {_count(guesses, rows)} predicted places in {_shown(point_path, root)}")
    figures = measured(signoff_dir, specification)
    log(f"agree: {_count(figures, rows)} measured places in {_shown(signoff_dir / VALUES, root)}")
    for row in rows:
        if row not in guesses:
            log(f"agree: {_shown(point_path, root)} has no [predicted.{row}] table")

    # Report the worst place of each row
    gaps = compare(guesses, figures, rows, limit)
    for row, gap in worst_gaps(gaps).items():
        unit = specification.row(row).unit
        places = [each for each in gaps if each.row == row]
        misses = sum(not each.ok for each in places)
        verdict = "OK" if misses == 0 else f"{misses} of {len(places)} places miss, MISS"
        if gap.gap_pct is None:
            log(f"agree: {row} worst at {gap.place}, {gap.problem}, {verdict}")
        else:
            log(f"agree: {row} worst gap {gap.gap_pct:.2f} % at {gap.place}, predicted {gap.predicted:g} {unit}, "
                f"measured {gap.measured:g} {unit}, {verdict}")

    # Print every place of a stretch row, since sign-off prints only its worst
    for row in stretch:
        limits = specification.row(row)
        for gap in (each for each in gaps if each.row == row):
            log(f"agree: {row} at {gap.place}, {_stretch_text(gap, limits)}")

    within = sum(gap.ok for gap in gaps)
    log(f"agree: {within} of {len(gaps)} places within {limit:g} %")
    if guard_path is not None:
        bands = guard_bands([gap for gap in gaps if gap.row in judged])
        write_guard(bands, guard_path)
        listed = ", ".join(f"{row} {value:g} %" for row, value in bands.items())
        log(f"agree: wrote the guard bands {listed} into {_shown(Path(guard_path), root)}")
    return 0 if within == len(gaps) else 1


def _stretch_text(gap: Gap, limits) -> str:
    """Measured and predicted figure of a stretch row's place, against its limit"""
    unit = limits.unit
    parts = ["measured " + ("nothing" if gap.measured is None else f"{gap.measured:g} {unit}"),
             "predicted " + ("nothing" if gap.predicted is None else f"{gap.predicted:g} {unit}")]
    if gap.measured is not None:
        low = limits.minimum is not None and gap.measured < limits.minimum
        high = limits.maximum is not None and gap.measured > limits.maximum
        parts.append("misses the stretch limit" if low or high else "meets the stretch limit")
    return ", ".join(parts)


def _place_key(table: Table, key: str) -> Place:
    corner, _, temp = key.partition(" ")
    try:
        value = float(temp)
    except ValueError:
        value = math.nan
    if not corner or " " in temp or not math.isfinite(value):
        table.fail(key, "expected a corner and a temperature in C, such as \"tt 125\"")
    return corner, value


def _place_where(path: Path, number: int, where: str) -> tuple[Place, bool]:
    found = WHERE.fullmatch(where)
    if found is None:
        raise AgreementError(f"{path}: line {number}: cannot read the place {where!r}, expected such as \"tt temp=125\"")
    return (found["corner"], float(found["temp"])), found["statistic"] is not None


def _figure(path: Path, number: int, text: str) -> float:
    return results.finite(text, f"{path}: line {number}", AgreementError)


def _lines(count: int) -> str:
    return "1 line" if count == 1 else f"{count} lines"


def _size(gap: Gap) -> float:
    return math.inf if gap.gap_pct is None else gap.gap_pct


def _count(figures: Figures, rows) -> int:
    return sum(len(figures.get(row, {})) for row in rows)


def _shown(path: Path, root: Path) -> str:
    try:
        return path.relative_to(root).as_posix()
    except ValueError:
        return str(path)


# Least guard band that a sizing run takes from an agreement run, percent, and its step
GUARD_FLOOR_PCT = 2.0
GUARD_STEP_PCT = 0.5


def guard_bands(gaps) -> dict[str, float]:
    """Guard band of each row for the next sizing run: its worst gap rounded up, at least the floor"""
    bands = {}
    for row, gap in worst_gaps(gaps).items():
        if gap.gap_pct is None:
            raise AgreementError(f"{row} has no gap at {gap.place} ({gap.problem}), so it gives no guard band")
        steps = math.ceil(gap.gap_pct / GUARD_STEP_PCT - 1e-9)
        bands[row] = max(GUARD_FLOOR_PCT, steps * GUARD_STEP_PCT)
    return bands


def write_guard(bands: dict[str, float], path: Path | str) -> Path:
    """Write the guard bands that kosmorad size reads"""
    lines = [
        "# Generated by `kosmorad agree --guard` from the last agreement run; kosmorad size reads it",
        "# Guard band of each row that sizing guards, percent: its worst gap rounded up to "
        f"{GUARD_STEP_PCT:g} %, at least {GUARD_FLOOR_PCT:g} %",
        "",
    ]
    lines += [f"{row} = {value:g}" for row, value in bands.items()]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path
