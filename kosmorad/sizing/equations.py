"""Hand equations for the first cut of kr_miller"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .. import devices
from ..devices import NFET, PFET
from ..layout import geometry
from . import capacitor, evaluation

READ_CORNER = "sf_hot"
WRITE_CORNER = "fs_cold"
QCRIT_CORNER = "sf_hot"

# fixed-point iterations of the pull-up ratio and the critical charge
ITERATIONS = 100
TOLERANCE = 1e-9


@dataclass(frozen=True)
class FirstCut:
    """Widths and capacitor of the first cut with the figures that set them

    Widths and sides are in um, voltages in V, capacitances in fF, charges in
    fC, currents in uA and times in ps. The node capacitance is that of Q
    storing 1 at the critical-charge corner, with the coupling capacitor
    counted twice in node_ff.
    """

    pass_gate: float
    pull_down: float
    pull_up: float
    capm_w: float
    capm_l: float
    beta_ratio: float
    pull_up_ratio: float
    used_ratio: float
    read_threshold_v: float
    read_bump_v: float
    word_line_v: float
    write_node_v: float
    gate_ff: float
    junction_ff: float
    wiring_ff: float
    coupling_ff: float
    node_ff: float
    node_charge_fc: float
    restore_ua: float
    restore_time_ps: float
    restore_fc: float
    qcrit_fc: float
    qcrit_target_fc: float


def snap(value_um: float) -> float:
    """Round a width up to the 5 nm grid"""
    steps = -(-round(value_um * 1e6) // round(devices.GRID_UM * 1e6))
    return round(steps * devices.GRID_UM, 6)


def saturation_current_ua(k_ua_per_v2: float, aspect: float, overdrive_v: float) -> float:
    """Long-channel square law in saturation, Id = k'/2 (W/L) Vov^2

    CMOS VLSI Design (Weste and Harris), Section 2.2. A device under its
    threshold carries no current.
    """
    if overdrive_v <= 0:
        return 0.0
    return k_ua_per_v2 / 2 * aspect * overdrive_v ** 2


def linear_current_ua(k_ua_per_v2: float, aspect: float, overdrive_v: float, drain_v: float) -> float:
    """Long-channel square law in the linear region, Id = k' (W/L) (Vov Vds - Vds^2 / 2)

    CMOS VLSI Design (Weste and Harris), Section 2.2. Refuses a bias outside
    the linear region, 0 <= Vds <= Vov.
    """
    if not 0 <= drain_v <= overdrive_v:
        raise ValueError(f"Vds {drain_v:.3f} V is outside the linear region of Vov {overdrive_v:.3f} V")
    return k_ua_per_v2 * aspect * (overdrive_v * drain_v - drain_v ** 2 / 2)


def body_threshold_v(threshold_v: float, source_body_v: float,
                     gamma_sqrt_v: float = devices.BODY_GAMMA_SQRT_V,
                     surface_v: float = devices.SURFACE_POTENTIAL_V) -> float:
    """Threshold with the source above the body, Vt = Vt0 + gamma (sqrt(2 phi_F + Vsb) - sqrt(2 phi_F))

    CMOS VLSI Design (Weste and Harris), Section 2.4, body effect.
    """
    return threshold_v + gamma_sqrt_v * (math.sqrt(surface_v + source_body_v) - math.sqrt(surface_v))


def read_bump_v(threshold_v: float, read_margin_v: float) -> float:
    """Highest read bump on the node storing 0, dV = Vt - SNM

    The node must stay below the opposite pull-down's threshold by the read
    margin. A transfer curve that fell as a step at that threshold would give
    exactly this margin; the real curve falls more slowly, so the bound is
    safe.
    """
    bump = threshold_v - read_margin_v
    if bump <= 0:
        raise ValueError(f"a {read_margin_v:.3f} V read margin leaves no bump under a {threshold_v:.3f} V threshold")
    return bump


def beta_ratio(bump_v: float, vdd: float, threshold_v: float, linear_k: float, saturation_k: float,
               gamma_sqrt_v: float = devices.BODY_GAMMA_SQRT_V,
               surface_v: float = devices.SURFACE_POTENTIAL_V) -> float:
    """Cell ratio (W/L)pd / (W/L)pg that holds the read bump at dV

    Read disturb of CMOS VLSI Design (Weste and Harris), Section 12.2.1, long-
    channel square law. The pass gate is saturated, gate and drain at vdd and
    source at dV, its threshold raised by the body effect. The pull-down is
    linear, gate at vdd and drain at dV. Equal currents give

        beta = k'sat / 2 (vdd - dV - Vt(dV))^2 / (k'lin ((vdd - Vt) dV - dV^2 / 2))
    """
    pass_threshold = body_threshold_v(threshold_v, bump_v, gamma_sqrt_v, surface_v)
    pass_gate = saturation_current_ua(saturation_k, 1.0, vdd - bump_v - pass_threshold)
    pull_down = linear_current_ua(linear_k, 1.0, vdd - threshold_v, bump_v)
    return pass_gate / pull_down


def inverter_threshold_v(vdd: float, nfet_threshold_v: float, pfet_threshold_v: float,
                         nfet_k: float, pfet_k: float, nfet_aspect: float, pfet_aspect: float) -> float:
    """Switching threshold of a CMOS inverter, both devices saturated

    CMOS VLSI Design (Weste and Harris), Section 2.5, long-channel form

        VM = (Vtn + r (vdd - |Vtp|)) / (1 + r),  r = sqrt(k'p (W/L)p / (k'n (W/L)n))
    """
    r = math.sqrt(pfet_k * pfet_aspect / (nfet_k * nfet_aspect))
    return (nfet_threshold_v + r * (vdd - pfet_threshold_v)) / (1 + r)


def write_ratio_at(node_v: float, word_line_v: float, vdd: float,
                   nfet_threshold_v: float, nfet_linear_k: float,
                   pfet_threshold_v: float, pfet_linear_k: float) -> float:
    """Pull-up ratio (W/L)pu / (W/L)pg at which the pass gate holds the node storing 1 at a voltage

    Write of CMOS VLSI Design (Weste and Harris), Section 12.2.1, long-
    channel square law. The pass gate has its gate at the word line, source
    on the bit line at 0 and drain at the node. The pull-up has its gate at
    0 and drain at the node. Both are linear at the opposite inverter's
    threshold, so

        ratio = k'n ((Vwl - Vtn) V - V^2 / 2) / (k'p ((vdd - |Vtp|)(vdd - V) - (vdd - V)^2 / 2))
    """
    pass_gate = linear_current_ua(nfet_linear_k, 1.0, word_line_v - nfet_threshold_v, node_v)
    pull_up = linear_current_ua(pfet_linear_k, 1.0, vdd - pfet_threshold_v, vdd - node_v)
    return pass_gate / pull_up


def pull_up_ratio(beta: float, word_line_v: float, vdd: float,
                  nfet_threshold_v: float, nfet_linear_k: float, nfet_saturation_k: float,
                  pfet_threshold_v: float, pfet_linear_k: float, pfet_saturation_k: float) -> float:
    """Largest pull-up ratio that lets the pass gate pull the node below the opposite inverter's threshold

    The threshold rises with the pull-up, so the ratio is the fixed point of
    write_ratio_at at inverter_threshold_v, with the pull-down at beta times
    the pass gate.
    """
    ratio = 1.0
    for _ in range(ITERATIONS):
        node = inverter_threshold_v(vdd, nfet_threshold_v, pfet_threshold_v,
                                    nfet_saturation_k, pfet_saturation_k, beta, ratio)
        found = write_ratio_at(node, word_line_v, vdd, nfet_threshold_v, nfet_linear_k,
                               pfet_threshold_v, pfet_linear_k)
        if abs(found - ratio) < TOLERANCE:
            return found
        ratio = found
    raise ArithmeticError(f"the pull-up ratio did not settle in {ITERATIONS} iterations")


def gate_ff(widths_um: float, length_um: float, oxide_ff_per_um2: float = devices.OXIDE_FF_PER_UM2) -> float:
    """Gate capacitance of the opposite inverter, Cox L (Wpd + Wpu)"""
    return oxide_ff_per_um2 * length_um * widths_um


def junction_factor(grading: float, built_in_v: float, start_v: float, end_v: float) -> float:
    """Average of C/C0 of a junction while its reverse bias moves from start to end

    Large-signal equivalent of Digital Integrated Circuits (Rabaey), Section
    3.2, for C = C0 / (1 + V / phi)^m at reverse bias V:

        Keq = phi ((1 + V2 / phi)^(1 - m) - (1 + V1 / phi)^(1 - m)) / ((1 - m)(V2 - V1))
    """
    if math.isclose(start_v, end_v):
        return (1 + start_v / built_in_v) ** -grading
    rise = (1 + end_v / built_in_v) ** (1 - grading) - (1 + start_v / built_in_v) ** (1 - grading)
    return built_in_v * rise / ((1 - grading) * (end_v - start_v))


def junction_ff(area_um2: float, side_um: float, gate_side_um: float, card: dict,
                start_v: float, end_v: float) -> float:
    """Junction capacitance of a diffusion over a swing of its reverse bias

    Sums the area, the isolation sidewall and the gate-edge sidewall, each
    with its own zero-bias value, grading and built-in voltage from card.
    """
    total = 0.0
    for size, part in ((area_um2, "area"), (side_um, "side"), (gate_side_um, "gate_side")):
        zero_bias, grading, built_in_v = card[part]
        total += size * zero_bias * junction_factor(grading, built_in_v, start_v, end_v)
    return total


def storage_diffusion(shape: geometry.CellGeometry) -> dict[str, tuple[float, float, float]]:
    """Area (um2), isolation sidewall and gate-edge sidewall (um) of the n and p drains on Q

    Read from the diffusion plan that the evaluation netlist uses. The pass
    gate and the pull-down share one n piece, which that plan splits between
    them, so the shares of every terminal on Q are added back.
    """
    shares = evaluation.diffusions(shape)
    found = {"n": [0.0, 0.0], "p": [0.0, 0.0]}
    for name, terminals in evaluation.TERMINALS.items():
        for index, (kind, net) in enumerate(terminals):
            if net == "Q":
                found[kind][0] += shares[name][index]
                found[kind][1] += shares[name][2 + index]

    # take the gate edges out of the perimeter
    edges = {"n": (shape.pass_gate + shape.pull_down) / 1000, "p": shape.pull_up / 1000}
    return {kind: (area, perimeter - edges[kind], edges[kind]) for kind, (area, perimeter) in found.items()}


def node_ff(gate: float, junction: float, wiring: float, coupling: float) -> float:
    """Capacitance of a storage node, the coupling capacitor counted twice

    The coupling capacitor sees the full differential swing of Q and QB.
    """
    return gate + junction + wiring + 2 * coupling


def restoring_current_ua(linear_k: float, aspect: float, vdd: float, threshold_v: float) -> float:
    """Current of the pull-up with its node at vdd / 2, gate at 0, linear region"""
    return linear_current_ua(linear_k, aspect, vdd - threshold_v, vdd / 2)


def restoring_time_ps(charge_fc: float, restore_ua: float, tau_rise_ps: float, tau_fall_ps: float) -> float:
    """Time over which the pull-up restores against a strike, tau_f (1 + ln(I0 / Ir))

    The node falls furthest when the strike current I0 e^(-t / tau_f) has
    decayed to the restoring current Ir, at t = tau_f ln(I0 / Ir). By then the
    strike has delivered its charge less Ir tau_f, so the pull-up has
    restored Ir tau_f (1 + ln(I0 / Ir)). I0 = Q / (tau_f - tau_r) is the
    peak-scale current of the double exponential.
    """
    peak_ua = charge_fc / (tau_fall_ps - tau_rise_ps) * 1000
    return tau_fall_ps * (1 + math.log(max(1.0, peak_ua / restore_ua)))


def critical_charge_fc(node: float, vdd: float, restore_ua: float, tau_rise_ps: float, tau_fall_ps: float) -> float:
    """Critical charge, Qcrit = C vdd / 2 + Ir t_r, solved for its own restoring time

    Charge balance on the struck node: the strike must take C vdd / 2 off the
    node on top of what the pull-up restores over restoring_time_ps.
    """
    charge = node * vdd / 2
    for _ in range(ITERATIONS):
        found = node * vdd / 2 + restore_ua * restoring_time_ps(charge, restore_ua, tau_rise_ps, tau_fall_ps) / 1000
        if abs(found - charge) < TOLERANCE:
            return found
        charge = found
    raise ArithmeticError(f"the critical charge did not settle in {ITERATIONS} iterations")


def _device_cut(spec) -> dict:
    """Widths from the read and write rows, with the figures that set them"""
    read = spec.corner(READ_CORNER)
    write = spec.corner(WRITE_CORNER)
    read_key = (read.process, read.temp)
    write_key = (write.process, write.temp)
    threshold, linear_k, saturation_k = (devices.THRESHOLD_V, devices.LINEAR_K_UA_PER_V2,
                                         devices.SATURATION_K_UA_PER_V2)

    # pull-down from the read bump
    read_threshold = threshold[read_key][NFET]
    bump = read_bump_v(read_threshold, spec.row("read_snm").minimum / 1000)
    beta = beta_ratio(bump, read.vdd, read_threshold, linear_k[read_key][NFET], saturation_k[read_key][NFET])
    pass_gate = devices.MIN_WIDTH_UM
    pull_down = snap(beta * pass_gate)

    # largest pull-up ratio that still writes
    word_line = write.vdd - spec.row("write_margin").minimum / 1000
    n_threshold, p_threshold = threshold[write_key][NFET], threshold[write_key][PFET]
    n_saturation, p_saturation = saturation_k[write_key][NFET], saturation_k[write_key][PFET]
    ratio = pull_up_ratio(pull_down / pass_gate, word_line, write.vdd,
                          n_threshold, linear_k[write_key][NFET], n_saturation,
                          p_threshold, linear_k[write_key][PFET], p_saturation)

    # pull-up at the least width
    pull_up = devices.MIN_WIDTH_UM
    if ratio * pass_gate < pull_up:
        # widen the pass gate, a least-width pull-up would be too strong to write
        pass_gate = snap(pull_up / ratio)
        pull_down = snap(beta * pass_gate)
    used_ratio = pull_up / pass_gate

    # trip point at the largest ratio
    write_node = inverter_threshold_v(write.vdd, n_threshold, p_threshold, n_saturation, p_saturation,
                                      pull_down / pass_gate, ratio)
    return dict(pass_gate=pass_gate, pull_down=pull_down, pull_up=pull_up, beta_ratio=beta, pull_up_ratio=ratio,
                used_ratio=used_ratio, read_threshold_v=read_threshold, read_bump_v=bump, word_line_v=word_line,
                write_node_v=write_node)


def widths(spec) -> tuple[float, float, float]:
    """Pass-gate, pull-down and pull-up widths of the first cut, um, for a cell with or without a capacitor"""
    cut = _device_cut(spec)
    return cut["pass_gate"], cut["pull_down"], cut["pull_up"]


def first_cut(spec, wiring_ff: float) -> FirstCut:
    """First cut of kr_miller from the specification

    wiring_ff is the wiring on Q, with any part of it that runs to QB
    counted twice.
    """
    cut = _device_cut(spec)
    pass_gate, pull_down, pull_up = cut["pass_gate"], cut["pull_down"], cut["pull_up"]
    strike = spec.corner(QCRIT_CORNER)
    strike_key = (strike.process, strike.temp)
    threshold, linear_k = devices.THRESHOLD_V, devices.LINEAR_K_UA_PER_V2

    # node capacitance without the coupling capacitor
    vdd = strike.vdd
    length = devices.LENGTH_UM
    gates = gate_ff(pull_down + pull_up, length)
    shape = geometry.bitcell(pass_gate, pull_down, pull_up, devices.MIN_CAPM_UM, devices.MIN_CAPM_UM)
    drains = storage_diffusion(shape)
    junction = (junction_ff(*drains["n"], devices.JUNCTION_SF[NFET], vdd, vdd / 2)
                + junction_ff(*drains["p"], devices.JUNCTION_SF[PFET], 0.0, vdd / 2))
    restore = restoring_current_ua(linear_k[strike_key][PFET], pull_up / length, vdd, threshold[strike_key][PFET])

    # smallest drawable capacitor that meets the limit with the agreement guard
    acceptance = spec.acceptance
    target = spec.row("qcrit_q").minimum * (1 + acceptance.agreement_pct / 100)
    for capm_w, capm_l in capacitor.sequence(pass_gate, pull_down, pull_up):
        coupling = capacitor.mim_ff(capm_w, capm_l, strike.cap)
        node = node_ff(gates, junction, wiring_ff, coupling)
        qcrit = critical_charge_fc(node, vdd, restore, acceptance.qcrit_tau_rise_ps, acceptance.qcrit_tau_fall_ps)
        if qcrit >= target:
            break
    else:
        raise ValueError(f"no drawable capacitor gives {target:.1f} fC at {QCRIT_CORNER}; "
                         f"the largest gives {qcrit:.1f} fC")

    charge = node * vdd / 2
    restore_time = restoring_time_ps(qcrit, restore, acceptance.qcrit_tau_rise_ps, acceptance.qcrit_tau_fall_ps)
    return FirstCut(
        capm_w=capm_w, capm_l=capm_l, **cut,
        gate_ff=gates, junction_ff=junction, wiring_ff=wiring_ff, coupling_ff=coupling, node_ff=node,
        node_charge_fc=charge, restore_ua=restore, restore_time_ps=restore_time,
        restore_fc=qcrit - charge, qcrit_fc=qcrit, qcrit_target_fc=target,
    )
