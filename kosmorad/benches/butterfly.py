"""Static noise margin from the two transfer curves of a butterfly"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

CURVE_Q = "butterfly_q.txt"
CURVE_QB = "butterfly_qb.txt"

# Below this span along the rotated axis both curves lie on the diagonal
COLLAPSED_V = 1e-3

# Numerical noise that a sweep may show against its direction
NOISE_V = 1e-6

# Curves this close at an end of their common span meet there. A stable point
# sits within a sweep step of the rail, so the sampled curves may stop just
# short of it; the extracted kr_miller's lobes close within a tenth of this.
MEET_V = 1e-3


class CurveError(ValueError):
    """A transfer curve that is missing, empty, garbled or not a butterfly half"""


def read_curve(path: Path | str) -> list[tuple[float, float]]:
    """Read ngspice wrdata output: the forced voltage, then the voltage read"""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CurveError(f"{path}: curve file not found") from None
    except OSError as error:
        raise CurveError(f"{path}: cannot read: {error}") from None

    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two columns, found {line.strip()!r}")
        try:
            forced, read = (float(field) for field in fields)
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(forced) and math.isfinite(read)):
            raise CurveError(f"{path}:{number}: not a finite voltage in {line.strip()!r}")
        points.append((forced, read))

    if len(points) < 2:
        raise CurveError(f"{path}: {len(points)} points, a curve needs at least two")
    for (before, _), (after, _) in zip(points, points[1:]):
        if after <= before:
            raise CurveError(f"{path}: the forced voltage does not rise at {after:g} V")
    return points


def _rotated(points: list[tuple[float, float]], name: str) -> list[tuple[float, float]]:
    """Return (x - y, x + y) in ascending x - y for points (x, y) along a sweep

    A butterfly half must give each line x - y = u one point. A curve that
    turns back along u by more than noise is refused.
    """
    rotated = [(x - y, x + y) for x, y in points]
    if rotated[-1][0] < rotated[0][0]:
        rotated.reverse()
    kept = [rotated[0]]
    for u, s in rotated[1:]:
        if u < kept[-1][0] - NOISE_V:
            raise CurveError(f"{name}: the curve turns back at x - y = {u:.4g} V, it is no transfer curve")
        if u - kept[-1][0] > NOISE_V:
            kept.append((u, s))
    return kept


def _along(curve: list[tuple[float, float]], u: float) -> float:
    """Interpolate x + y at x - y on a rotated curve"""
    for (u0, s0), (u1, s1) in zip(curve, curve[1:]):
        if u0 <= u <= u1:
            return s0 + (s1 - s0) * (u - u0) / (u1 - u0)
    raise ValueError(f"{u} lies outside the curve")


def lobes(curve_q: list[tuple[float, float]], curve_qb: list[tuple[float, float]]) -> tuple[float, float]:
    """Largest square sides (V) of the lobe with Q high and the lobe with QB high

    curve_q holds (Q forced, QB read) and curve_qb holds (QB forced, Q read).
    Along each line x - y = u the two curves are one square diagonal apart,
    so the side is half the difference of x + y. A lobe counts only where the
    curves close it, between two crossings; a gap that stays open to an end
    of the span, as in a cell that the read or the hold upsets, gives 0.
    """
    # Put both halves on the axes (x = Q, y = QB) and rotate by 45 degrees
    a = _rotated([(q, qb) for q, qb in curve_q], "curve with Q forced")
    b = _rotated([(q, qb) for qb, q in curve_qb], "curve with QB forced")

    # Curves on the diagonal leave no lobe
    if len(a) < 2 or len(b) < 2 or a[-1][0] - a[0][0] < COLLAPSED_V or b[-1][0] - b[0][0] < COLLAPSED_V:
        return 0.0, 0.0

    # Compare on every breakpoint of the common span
    low = max(a[0][0], b[0][0])
    high = min(a[-1][0], b[-1][0])
    if high <= low:
        return 0.0, 0.0
    breakpoints = sorted({low, high} | {u for u, _ in a + b if low < u < high})
    differences = [_along(a, u) - _along(b, u) for u in breakpoints]
    return _closed_lobes(differences)


def _closed_lobes(differences: list[float]) -> tuple[float, float]:
    """Widest closed lobe on each side, from the difference of x + y at each breakpoint

    The difference is linear between breakpoints, so the curves cross where
    it is zero or changes sign, and a lobe's widest point is a breakpoint.
    An end of the span closes a lobe only where the curves meet there.
    """
    last = len(differences) - 1
    widest = {-1: 0.0, 1: 0.0}
    index = 0
    while index <= last:
        sign = _sign(differences[index])
        end = index
        while end < last and _sign(differences[end + 1]) == sign:
            end += 1

        # Keep a run of one sign that crossings or meetings close at both ends
        open_at_start = index == 0 and abs(differences[0]) > MEET_V
        open_at_end = end == last and abs(differences[last]) > MEET_V
        if sign != 0 and not open_at_start and not open_at_end:
            side = max(abs(difference) for difference in differences[index:end + 1]) / 2
            widest[sign] = max(widest[sign], side)
        index = end + 1
    return widest[-1], widest[1]


def _sign(value: float) -> int:
    return (value > 0) - (value < 0)


def snm(curve_q: list[tuple[float, float]], curve_qb: list[tuple[float, float]]) -> float:
    """Side (V) of the largest square in the smaller lobe"""
    return min(lobes(curve_q, curve_qb))


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print("usage: python3 -m kosmorad.benches.butterfly BENCH [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "."))

    # Read both halves
    try:
        curve_q = read_curve(folder / CURVE_Q)
        curve_qb = read_curve(folder / CURVE_QB)
        q_high, qb_high = lobes(curve_q, curve_qb)
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1

    # Print the lobes as notes and the margin as the figure
    print(f"{bench} butterfly: lobe with Q high {q_high * 1000:.1f} mV, lobe with QB high {qb_high * 1000:.1f} mV")
    print(f"snm_mv = {min(q_high, qb_high) * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
