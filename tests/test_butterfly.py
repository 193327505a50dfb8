"""Butterfly margin tests"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kosmorad.benches import butterfly, cell, spice

VDD = 3.3


def sloped(threshold_low, threshold_high, low=0.0):
    """A falling curve, vdd below the first threshold and the low level above the second"""
    return [(0.0, VDD), (threshold_low, VDD), (threshold_high, low), (VDD, low)]


def step(threshold):
    return sloped(threshold, threshold + 1e-4)


def write(folder, name, points):
    path = folder / name
    path.write_text("".join(f" {x:.10e}  {y:.10e} \n" for x, y in points))
    return path


def test_gain_two_inverters_give_a_quarter_of_vdd():
    # Worked by hand: with slope -2 from vdd/4 to 3vdd/4 the square in each lobe has side vdd/4
    curve = sloped(VDD / 4, 3 * VDD / 4)
    q_high, qb_high = butterfly.lobes(curve, curve)
    assert q_high == pytest.approx(VDD / 4, abs=1e-9)
    assert qb_high == pytest.approx(VDD / 4, abs=1e-9)


def test_step_inverters_give_rectangles():
    # Q forced trips at 1.2 V and QB forced at 1.65 V: the lobe with QB high is 1.2 x 1.65 V,
    # the one with Q high is 2.1 x 1.65 V, so the squares are 1.2 and 1.65 V
    q_high, qb_high = butterfly.lobes(step(1.2), step(1.65))
    assert qb_high == pytest.approx(1.2, abs=1e-3)
    assert q_high == pytest.approx(1.65, abs=1e-3)


@pytest.mark.parametrize("first, second, smaller", [
    (1.2, 1.65, 1.2),
    (2.1, 1.65, 1.2),
    (1.65, 1.0, 1.0),
    (1.65, 2.3, 1.0),
])
def test_the_smaller_lobe_is_picked_in_either_order(first, second, smaller):
    assert butterfly.snm(step(first), step(second)) == pytest.approx(smaller, abs=1e-3)


def test_unequal_lobes_swapped_give_the_same_margin():
    one = butterfly.snm(sloped(0.9, 1.5), sloped(1.6, 2.0))
    other = butterfly.snm(sloped(1.6, 2.0), sloped(0.9, 1.5))
    assert one == pytest.approx(other, abs=1e-9)
    assert min(butterfly.lobes(sloped(0.9, 1.5), sloped(1.6, 2.0))) == pytest.approx(one)


def test_one_lobe_gone_gives_zero():
    # A shorted cell reads back what is forced, so both curves lie on the diagonal
    diagonal = [(v / 10, v / 10) for v in range(34)]
    assert butterfly.lobes(diagonal, diagonal) == (0.0, 0.0)


def test_curve_that_turns_back_fails():
    # QB read falls to 0 and comes back to 3 V, so two points share a line x - y = u
    with pytest.raises(butterfly.CurveError, match="turns back"):
        butterfly.lobes([(0.0, VDD), (1.0, VDD), (1.2, 0.0), (1.5, 3.0)], step(1.65))


def test_files_are_read_and_printed(tmp_path, capsys):
    write(tmp_path, butterfly.CURVE_Q, sloped(VDD / 4, 3 * VDD / 4))
    write(tmp_path, butterfly.CURVE_QB, sloped(VDD / 4, 3 * VDD / 4))
    assert butterfly.main(["hold", str(tmp_path)]) == 0
    assert "snm_mv = 825.0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    write(tmp_path, butterfly.CURVE_Q, step(1.65))
    assert butterfly.main(["hold", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_empty_file_fails(tmp_path, capsys):
    write(tmp_path, butterfly.CURVE_Q, step(1.65))
    (tmp_path / butterfly.CURVE_QB).write_text("")
    assert butterfly.main(["hold", str(tmp_path)]) == 1
    assert "0 points" in capsys.readouterr().err


@pytest.mark.parametrize("text, problem", [
    (" 0.0 3.3\n 0.1 nan\n", "not a finite"),
    (" 0.0 3.3\n 0.1 3.2 7\n", "two columns"),
    (" 0.0 3.3\n 0.1 volts\n", "not a number"),
    (" 0.1 3.3\n 0.0 3.2\n", "does not rise"),
])
def test_garbled_file_fails(tmp_path, capsys, text, problem):
    write(tmp_path, butterfly.CURVE_Q, step(1.65))
    (tmp_path / butterfly.CURVE_QB).write_text(text)
    assert butterfly.main(["hold", str(tmp_path)]) == 1
    assert problem in capsys.readouterr().err


def test_a_pair_that_crosses_once_gives_zero():
    # Each half falls only to 2.05 V, as in a read that pulls the low node up past the other's
    # trip: the curves cross once, at 2.05 V on the diagonal, and both gaps stay open to the ends
    curve = sloped(1.0, 2.0, low=2.05)
    assert butterfly.lobes(curve, curve) == (0.0, 0.0)
    assert butterfly.snm(curve, curve) == 0.0


def test_a_pair_just_bistable_keeps_its_small_lobes():
    # Worked by hand with the low level at 1.95 V: the curves cross at (1.95, 2.0175), at 1.9787 V
    # on the diagonal and at (2.0175, 1.95). On the line x - y = -0.05 through the corner (1.95, 2.0)
    # of one curve the other lies at (1.95745, 2.00745), so the side is (3.96489 - 3.95) / 2
    curve = sloped(1.0, 2.0, low=1.95)
    q_high, qb_high = butterfly.lobes(curve, curve)
    assert q_high == pytest.approx(0.0074468, abs=1e-6)
    assert qb_high == pytest.approx(0.0074468, abs=1e-6)


def test_a_pair_that_meets_only_at_a_corner_gives_zero():
    # The curve with QB forced falls only to 2.05 V, so the only crossing is the corner (3.3, 0):
    # the cell holds Q high alone and neither gap closes
    assert butterfly.lobes(sloped(1.0, 2.0), sloped(1.0, 2.0, low=2.05)) == (0.0, 0.0)
    assert butterfly.lobes(sloped(1.0, 2.0, low=2.05), sloped(1.0, 2.0)) == (0.0, 0.0)


def stopped_short(short_v):
    """The hand curves of a quarter of vdd, with the QB-forced sweep stopped short_v under the rail"""
    curve_qb = sloped(VDD / 4, 3 * VDD / 4)[:-1] + [(VDD - short_v, 0.0)]
    return sloped(VDD / 4, 3 * VDD / 4), curve_qb


@pytest.mark.parametrize("short_v, closed", [(0.45e-3, True), (0.55e-3, False)])
def test_curves_that_stop_short_of_their_corner_meet_within_a_millivolt(short_v, closed):
    # Stopped short by s at the corner (0, vdd), the curves end 2 s apart: 0.9 mV meets, 1.1 mV is open
    curve_q, curve_qb = stopped_short(short_v)
    q_high, qb_high = butterfly.lobes(curve_q, curve_qb)
    assert q_high == pytest.approx(VDD / 4, abs=1e-9)
    assert qb_high == (pytest.approx(VDD / 4, abs=1e-3) if closed else 0.0)

    # Swap the halves: the same gap then stands at the corner (vdd, 0)
    q_high, qb_high = butterfly.lobes(curve_qb, curve_q)
    assert q_high == (pytest.approx(VDD / 4, abs=1e-3) if closed else 0.0)
    assert qb_high == pytest.approx(VDD / 4, abs=1e-9)


def test_the_extracted_cell_closes_its_widest_gaps(specification, point, extracted, tmp_path, monkeypatch):
    # Hold and read at every corner and temperature of the hold row: each lobe is the widest gap
    # of its side over the whole span, so the closure rule moves no margin of the committed cell
    jobs = [(name, label, conditions) for name in spice.BUTTERFLY_BENCHES
            for label, conditions in spice.places(specification, specification.row("hold_snm"))]

    def run(index):
        name, label, conditions = jobs[index]
        folder = tmp_path / f"run{index}"
        spice.bench(name, cell.deck(name, specification, point, "test"), extracted, conditions, folder)
        return name, label, butterfly.read_curve(folder / butterfly.CURVE_Q), butterfly.read_curve(folder / butterfly.CURVE_QB)

    with ThreadPoolExecutor(max_workers=4) as workers:
        results = list(workers.map(run, range(len(jobs))))
    for name, label, curve_q, curve_qb in results:
        lobes = butterfly.lobes(curve_q, curve_qb)
        print(f"{name} at {label}: lobes {lobes[0] * 1000:.1f} and {lobes[1] * 1000:.1f} mV")
        assert lobes == pytest.approx(widest_gaps(curve_q, curve_qb), abs=1e-9), f"{name} at {label}"
        assert min(lobes) > 0.2

    # Tighten the meeting limit tenfold: a lobe closed at a span end keeps it well inside the limit
    monkeypatch.setattr(butterfly, "MEET_V", butterfly.MEET_V / 10)
    for name, label, curve_q, curve_qb in results:
        assert butterfly.lobes(curve_q, curve_qb) == pytest.approx(widest_gaps(curve_q, curve_qb), abs=1e-9), \
            f"{name} at {label} with a meeting limit of 0.1 mV"


def widest_gaps(curve_q, curve_qb):
    """The widest gap of each side over the whole common span, closed or not"""
    a = butterfly._rotated(curve_q, "a")
    b = butterfly._rotated([(q, qb) for qb, q in curve_qb], "b")
    low, high = max(a[0][0], b[0][0]), min(a[-1][0], b[-1][0])
    breakpoints = sorted({low, high} | {u for u, _ in a + b if low < u < high})
    differences = [butterfly._along(a, u) - butterfly._along(b, u) for u in breakpoints]
    return max(0.0, -min(differences) / 2), max(0.0, max(differences) / 2)
