"""First cut of the kr_miller design point

Widths from the beta ratio and the pull-up ratio, the capacitor from the
largest capm that the cell outline holds, and a critical-charge estimate that
is written beside the numbers in the design point.
"""

from dataclasses import dataclass
from pathlib import Path

from . import devices, render
from .layout import geometry

BETA = 2.0
PULL_UP_RATIO = 1.0
RESTORE_DERATE = 0.7          # pfet current at 125 C against 27 C, about


@dataclass(frozen=True)
class FirstCut:
    pass_gate: float
    pull_down: float
    pull_up: float
    capm_w: float
    capm_l: float
    coupling_ff: float
    gate_ff: float
    node_charge_fc: float
    restore_ua: float
    restore_fc: float

    @property
    def qcrit_fc(self):
        return self.node_charge_fc + self.restore_fc


def snap(value_um):
    """Round a width up to the 5 nm grid."""
    steps = -(-round(value_um * 1e6) // round(devices.GRID_UM * 1e6))
    return round(steps * devices.GRID_UM, 6)


def mim_ff(w_um, l_um, corner="low"):
    """Return the MIM capacitance at a corner, fF."""
    density, delta = devices.MIM_CORNERS[corner]
    return density * (w_um + delta) * (l_um + delta)


def compute(spec):
    """Return the first cut for a specification."""
    pass_gate = devices.MIN_WIDTH_UM
    pull_down = snap(BETA * pass_gate)
    pull_up = snap(max(devices.MIN_WIDTH_UM, PULL_UP_RATIO * pass_gate))

    # largest capm of an outline drawn for the least capm
    least = geometry.bitcell(pass_gate, pull_down, pull_up, devices.MIN_CAPM_UM, devices.MIN_CAPM_UM)
    capm_w, capm_l = least.largest_capm_um
    coupling = mim_ff(capm_w, capm_l, "low")

    # charge to the trip point and the pull-up's restoring charge
    vdd = spec.acceptance.vdd_nominal_v
    tau_fall_ps = spec.acceptance.qcrit_tau_fall_ps
    gate = devices.OXIDE_FF_PER_UM2 * devices.LENGTH_UM * (pull_down + pull_up)
    node_charge = (gate + 2 * coupling) * vdd / 2
    restore_ua = devices.IDSAT_TT_UA_PER_UM[devices.PFET] * pull_up * RESTORE_DERATE
    restore_fc = restore_ua * 2 * tau_fall_ps * 1e-3
    return FirstCut(pass_gate, pull_down, pull_up, capm_w, capm_l, coupling, gate,
                    node_charge, restore_ua, restore_fc)


def write(spec, path):
    """Write the first-cut design point with its hand calculation."""
    cut = compute(spec)
    density, delta = devices.MIM_CORNERS["low"]
    nfet = devices.IDSAT_TT_UA_PER_UM[devices.NFET]
    pfet = devices.IDSAT_TT_UA_PER_UM[devices.PFET]
    text = render.template("design_point.toml.j2").render(
        pass_gate=cut.pass_gate, pull_down=cut.pull_down, pull_up=cut.pull_up,
        length=devices.LENGTH_UM, beta=BETA, pfet_share=pfet / nfet, pfet_ua=pfet, nfet_ua=nfet,
        capm_w=cut.capm_w, capm_l=cut.capm_l, mim_low_density=density, mim_low_delta=delta,
        coupling_ff=cut.coupling_ff, gate_ff=cut.gate_ff, oxide_ff_um2=devices.OXIDE_FF_PER_UM2,
        node_charge_fc=cut.node_charge_fc, restore_ua=cut.restore_ua, restore_fc=cut.restore_fc,
        qcrit_fc=cut.qcrit_fc, qcrit_limit_fc=spec.row("qcrit_q").minimum,
    )
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return cut
