"""First-cut equation tests, each against a hand calculation"""

import dataclasses
import math

import pytest

from kosmorad import devices
from kosmorad.benches import spice
from kosmorad.sizing import capacitor, equations
from kosmorad.devices import NFET, PFET, SF_HOT
from kosmorad.layout import geometry


def test_snap_rounds_up_to_the_grid():
    assert equations.snap(0.7596) == 0.76
    assert equations.snap(0.90324) == 0.905
    assert equations.snap(0.76) == 0.76


def test_saturation_current_by_hand():
    # 42.42 / 2 uA/V2 x 2 squares x (2 V)^2 = 169.68 uA
    assert equations.saturation_current_ua(42.42, 2.0, 2.0) == pytest.approx(169.68)
    assert equations.saturation_current_ua(42.42, 2.0, -0.1) == 0.0


def test_linear_current_by_hand():
    # 63.33 uA/V2 x (2.727 V x 0.373 V - 0.373^2 / 2) = 63.33 x (1.017171 - 0.069565) = 63.33 x 0.947607 = 60.012 uA
    assert equations.linear_current_ua(63.33, 1.0, 2.727, 0.373) == pytest.approx(60.012, abs=1e-3)


def test_linear_current_refuses_saturation():
    with pytest.raises(ValueError, match="linear region"):
        equations.linear_current_ua(63.33, 1.0, 1.0, 1.2)


def test_body_effect_by_hand():
    # 0.573 + 0.465 x (sqrt(0.715 + 0.373) - sqrt(0.715)) = 0.573 + 0.465 x (1.043072 - 0.845577) = 0.664835 V
    assert equations.body_threshold_v(0.573, 0.373) == pytest.approx(0.664835, abs=1e-6)
    assert equations.body_threshold_v(0.573, 0.0) == pytest.approx(0.573)


def test_read_bump_is_the_threshold_less_the_margin():
    # 0.573 V - 0.2 V = 0.373 V
    assert equations.read_bump_v(0.573, 0.2) == pytest.approx(0.373)
    with pytest.raises(ValueError, match="no bump"):
        equations.read_bump_v(0.15, 0.2)


def test_beta_ratio_by_hand():
    # pass gate, saturated: Vov = 3.3 - 0.373 - 0.664835 = 2.262165 V
    #   42.42 / 2 x 2.262165^2 = 21.21 x 5.117390 = 108.540 uA a square
    # pull-down, linear: 63.33 x (2.727 x 0.373 - 0.373^2 / 2) = 60.012 uA a square
    # beta = 108.540 / 60.012 = 1.8086
    beta = equations.beta_ratio(0.373, 3.3, 0.573, 63.33, 42.42)
    print(f"beta ratio {beta:.4f}")
    assert beta == pytest.approx(1.8086, abs=1e-4)


def test_a_smaller_bump_asks_a_wider_pull_down():
    assert equations.beta_ratio(0.3, 3.3, 0.573, 63.33, 42.42) > equations.beta_ratio(0.373, 3.3, 0.573, 63.33, 42.42)


def test_inverter_threshold_by_hand():
    # r = sqrt(10 x 1 / (40 x 1)) = 0.5, VM = (1.0 + 0.5 x (3.3 - 0.8)) / 1.5 = 2.25 / 1.5 = 1.5 V
    assert equations.inverter_threshold_v(3.3, 1.0, 0.8, 40, 10, 1, 1) == pytest.approx(1.5)
    # matched devices switch at half the supply
    assert equations.inverter_threshold_v(3.3, 0.8, 0.8, 30, 30, 1, 1) == pytest.approx(1.65)


def test_write_ratio_by_hand():
    # pass gate: 118.9 x (1.862 x 1.6 - 1.6^2 / 2) = 118.9 x 1.6992 = 202.035 uA a square
    # pull-up: 35.46 x (2.428 x 1.7 - 1.7^2 / 2) = 35.46 x 2.6826 = 95.125 uA a square
    # ratio = 202.035 / 95.125 = 2.1239
    assert equations.write_ratio_at(1.6, 2.9, 3.3, 1.038, 118.9, 0.872, 35.46) == pytest.approx(2.1239, abs=1e-4)


def test_pull_up_ratio_by_hand():
    # at the ratio 2.1506 with the pull-down 0.76 / 0.42 = 1.809524 times the pass gate:
    #   r = sqrt(32.23 x 2.1506 / (69.80 x 1.809524)) = sqrt(0.548782) = 0.740798
    #   VM = (1.038 + 0.740798 x 2.428) / 1.740798 = 1.62952 V
    #   pass gate 118.9 x (1.862 x 1.62952 - 1.62952^2 / 2) = 118.9 x 1.706498 = 202.90 uA
    #   pull-up 35.46 x (2.428 x 1.67048 - 1.67048^2 / 2) = 35.46 x 2.660673 = 94.347 uA
    #   202.90 / 94.347 = 2.1506, the ratio it started from
    ratio = equations.pull_up_ratio(0.76 / 0.42, 2.9, 3.3, 1.038, 118.9, 69.80, 0.872, 35.46, 32.23)
    print(f"pull-up ratio {ratio:.4f}")
    assert ratio == pytest.approx(2.1506, abs=1e-4)


def test_gate_capacitance_by_hand():
    # 2.97 fF/um2 x 0.5 um x (0.76 + 0.42) um = 1.485 x 1.18 = 1.7523 fF
    assert equations.gate_ff(0.76 + 0.42, 0.5) == pytest.approx(1.7523)


def test_junction_factor_by_hand():
    # m 0.5, phi 1 V, reverse bias 0 to 3 V: 1 x (4^0.5 - 1^0.5) / (0.5 x 3) = 1 / 1.5 = 0.6667
    assert equations.junction_factor(0.5, 1.0, 0.0, 3.0) == pytest.approx(2 / 3)
    # the same swing downwards averages the same
    assert equations.junction_factor(0.5, 1.0, 3.0, 0.0) == pytest.approx(2 / 3)
    # held at 3 V: (1 + 3)^-0.5 = 0.5
    assert equations.junction_factor(0.5, 1.0, 3.0, 3.0) == pytest.approx(0.5)


def test_junction_capacitance_by_hand():
    # (0.25 um2 x 0.64 + 1.2 um x 0.1 + 1.4 um x 0.05) fF x 2/3 = (0.16 + 0.12 + 0.07) x 2/3 = 0.23333 fF
    card = {"area": (0.64, 0.5, 1.0), "side": (0.1, 0.5, 1.0), "gate_side": (0.05, 0.5, 1.0)}
    assert equations.junction_ff(0.25, 1.2, 1.4, card, 0.0, 3.0) == pytest.approx(0.233333, abs=1e-6)


def test_storage_diffusion_by_hand():
    # n piece on Q from the pass-gate poly at x 0.95 um to the pull-down poly at 1.275 um:
    #   0.075 um x 0.42 um + 0.25 um x 0.76 um = 0.0315 + 0.19 = 0.2215 um2
    #   isolation edges 2 x 0.325 um along the row and the 0.34 um step = 0.99 um
    #   gate edges 0.42 + 0.76 = 1.18 um
    # p piece from 0.965 um (the contact less its 0.04 um enclosure) to the pull-up poly at 1.275 um:
    #   0.31 um x 0.42 um = 0.1302 um2, isolation 2 x 0.31 + 0.42 = 1.04 um, gate edge 0.42 um
    shape = geometry.bitcell(0.42, 0.76, 0.42, 1.0, 1.0)
    found = equations.storage_diffusion(shape)
    assert found["n"] == pytest.approx((0.2215, 0.99, 1.18))
    assert found["p"] == pytest.approx((0.1302, 1.04, 0.42))


def test_node_capacitance_counts_the_coupling_twice():
    # 1.75 + 0.40 + 3.0 + 2 x 3.44 = 12.03 fF
    assert equations.node_ff(1.75, 0.40, 3.0, 3.44) == pytest.approx(12.03)


def test_restoring_current_by_hand():
    # 21.55 uA/V2 x 0.84 x (2.502 V x 1.65 V - 1.65^2 / 2) = 18.102 x 2.76705 = 50.089 uA
    assert equations.restoring_current_ua(21.55, 0.84, 3.3, 0.798) == pytest.approx(50.089, abs=1e-3)


def test_restoring_time_by_hand():
    # I0 = 45 fC / 45 ps = 1000 uA against 100 uA: 50 ps x (1 + ln 10) = 50 x 3.302585 = 165.13 ps
    assert equations.restoring_time_ps(45, 100, 5, 50) == pytest.approx(165.129, abs=1e-3)
    # a strike that never outruns the pull-up: one fall time constant
    assert equations.restoring_time_ps(4.5, 200, 5, 50) == pytest.approx(50)


def test_critical_charge_by_hand():
    # 10 fF x 3.3 V / 2 = 16.5 fC, Ir tau_f = 100 uA x 50 ps = 5 fC, I0 / Ir = Q / 4.5 fC
    # Q = 16.5 + 5 x (1 + ln(Q / 4.5)) from 30 fC: 30.99, 31.15, 31.17, settling at 31.178 fC
    charge = equations.critical_charge_fc(10, 3.3, 100, 5, 50)
    assert charge == pytest.approx(31.178, abs=1e-3)
    assert charge - 16.5 == pytest.approx(100 * equations.restoring_time_ps(charge, 100, 5, 50) / 1000)


def test_no_restoring_current_leaves_the_node_charge():
    # 12 fF x 3.3 V / 2 = 19.8 fC
    assert equations.critical_charge_fc(12, 3.3, 1e-9, 5, 50) == pytest.approx(19.8, abs=1e-6)


def test_first_cut_is_drawable(specification):
    cut = equations.first_cut(specification, wiring_ff=3.0)
    print(f"first cut {cut.pass_gate} / {cut.pull_down} / {cut.pull_up} um, capm {cut.capm_w} x {cut.capm_l} um")
    for width in (cut.pass_gate, cut.pull_down, cut.pull_up, cut.capm_w, cut.capm_l):
        assert devices.on_grid(width)
    assert min(cut.pass_gate, cut.pull_down, cut.pull_up) >= devices.MIN_WIDTH_UM
    geometry.bitcell(cut.pass_gate, cut.pull_down, cut.pull_up, cut.capm_w, cut.capm_l)


def test_first_cut_takes_the_first_capacitor_that_meets_the_guard(specification):
    # 25 fC x (1 + 15 / 100) = 28.75 fC
    cut = equations.first_cut(specification, wiring_ff=3.0)
    assert cut.qcrit_target_fc == pytest.approx(28.75)
    assert cut.qcrit_fc >= cut.qcrit_target_fc
    found = capacitor.sequence(cut.pass_gate, cut.pull_down, cut.pull_up)
    index = found.index((cut.capm_w, cut.capm_l))
    assert cut.coupling_ff == pytest.approx(capacitor.mim_ff(cut.capm_w, cut.capm_l, "low"))
    if index:
        shorter = dataclasses.replace(cut, capm_w=found[index - 1][0], capm_l=found[index - 1][1])
        coupling = capacitor.mim_ff(shorter.capm_w, shorter.capm_l, "low")
        node = equations.node_ff(cut.gate_ff, cut.junction_ff, cut.wiring_ff, coupling)
        assert equations.critical_charge_fc(node, 3.3, cut.restore_ua, 5, 50) < cut.qcrit_target_fc


def test_a_higher_limit_takes_a_larger_capacitor(specification):
    rows = tuple(dataclasses.replace(row, minimum=40.0) if row.name == "qcrit_q" else row
                 for row in specification.rows)
    cut = equations.first_cut(dataclasses.replace(specification, rows=rows), wiring_ff=3.0)
    print(f"qcrit limit 40 fC: capm {cut.capm_w} x {cut.capm_l} um, estimate {cut.qcrit_fc:.1f} fC")
    # 40 fC x 1.15 = 46 fC
    assert cut.qcrit_target_fc == pytest.approx(46.0)
    assert cut.qcrit_fc >= cut.qcrit_target_fc
    assert (cut.capm_w, cut.capm_l) > (1.62, 1.1)


def test_write_allows_the_least_pull_up(specification):
    # largest ratio 2.1506 x 0.42 um = 0.9033 um, above 0.42 um, so both stay at the least width
    cut = equations.first_cut(specification, wiring_ff=3.0)
    print(f"largest pull-up ratio {cut.pull_up_ratio:.4f}, used {cut.used_ratio:.4f}")
    assert cut.pull_up_ratio == pytest.approx(2.1506, abs=1e-4)
    assert (cut.pass_gate, cut.pull_up) == (devices.MIN_WIDTH_UM, devices.MIN_WIDTH_UM)
    assert cut.used_ratio == pytest.approx(1.0)


def test_a_ratio_under_one_widens_the_pass_gate(specification, monkeypatch):
    # pass gate 0.42 / 0.8 = 0.525 um, already on the grid
    # pull-down 1.8086 x 0.525 = 0.94953 um, up to the grid 0.95 um
    # pull-up stays 0.42 um, used ratio 0.42 / 0.525 = 0.8
    monkeypatch.setattr(equations, "pull_up_ratio", lambda *arguments: 0.8)
    cut = equations.first_cut(specification, wiring_ff=3.0)
    print(f"ratio 0.8: {cut.pass_gate} / {cut.pull_down} / {cut.pull_up} um, capm {cut.capm_w} x {cut.capm_l} um")
    assert (cut.pass_gate, cut.pull_down, cut.pull_up) == (0.525, 0.95, 0.42)
    assert cut.pull_up_ratio == 0.8
    assert cut.used_ratio == pytest.approx(0.8)
    assert cut.qcrit_fc >= cut.qcrit_target_fc
    geometry.bitcell(cut.pass_gate, cut.pull_down, cut.pull_up, cut.capm_w, cut.capm_l)


def test_an_unreachable_limit_is_refused(specification):
    rows = tuple(dataclasses.replace(row, minimum=500.0) if row.name == "qcrit_q" else row
                 for row in specification.rows)
    with pytest.raises(ValueError, match="no drawable capacitor"):
        equations.first_cut(dataclasses.replace(specification, rows=rows), wiring_ff=3.0)


def _threshold_deck(process, temp):
    lines = [
        "* nfet threshold by linear extrapolation",
        *spice.corner_lines(process),
        f".temp {temp:g}",
        "vd d 0 0.1",
        "vg g 0 0",
        f"xn d g 0 0 {NFET} w=1 l=0.5",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "dc vg 0 3.3 0.005",
        "let id = -vd#branch",
        "wrdata sweep.txt id",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_nfet_threshold_at_sf_hot_matches_ngspice(tmp_path):
    process, temp = SF_HOT
    print(f"measuring the nfet threshold at {process}, {temp} C")
    spice.run(_threshold_deck(process, temp), tmp_path)
    rows = [tuple(map(float, line.split())) for line in (tmp_path / "sweep.txt").read_text().splitlines() if line.strip()]

    # extrapolate the peak transconductance to zero current, less half of Vds
    slopes = [((b[1] - a[1]) / (b[0] - a[0]), a, b) for a, b in zip(rows, rows[1:])]
    slope, a, b = max(slopes)
    gate = (a[0] + b[0]) / 2
    current = (a[1] + b[1]) / 2
    threshold = gate - current / slope - 0.1 / 2
    print(f"nfet threshold {threshold:.4f} V, constant {devices.THRESHOLD_V[SF_HOT][NFET]} V")
    assert threshold == pytest.approx(devices.THRESHOLD_V[SF_HOT][NFET], abs=0.003)


def test_constants_cover_the_corners_of_the_equations(specification):
    for name in (equations.READ_CORNER, equations.WRITE_CORNER, equations.QCRIT_CORNER):
        corner = specification.corner(name)
        key = (corner.process, corner.temp)
        for table in (devices.THRESHOLD_V, devices.LINEAR_K_UA_PER_V2, devices.SATURATION_K_UA_PER_V2):
            assert set(table[key]) == {NFET, PFET}
    assert specification.corner(equations.QCRIT_CORNER).process == "sf"
    assert math.isclose(devices.OXIDE_FF_PER_UM2, 2.97)
