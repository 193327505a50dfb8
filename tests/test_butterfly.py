"""Butterfly margin tests"""

import pytest

from kosmorad.benches import butterfly

VDD = 3.3


def sloped(threshold_low, threshold_high):
    """A falling curve, vdd below the first threshold and 0 above the second"""
    return [(0.0, VDD), (threshold_low, VDD), (threshold_high, 0.0), (VDD, 0.0)]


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
