"""Thick-oxide device facts"""

from __future__ import annotations

import math
import re
import tempfile

from .kit import SimulationError, model_library, run, sections

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

GRID_UM = 0.005
MIN_WIDTH_UM = 0.42
LENGTH_UM = 0.5
MIN_CAPM_UM = 1.0

# saturation current per um at W 1 um, L 0.5 um, 3.3 V and 27 C, measured in the tt section
IDSAT_TT_UA_PER_UM = {NFET: 346.0, PFET: 158.0}

# thick-oxide gate capacitance, from toxe = 11.6 nm in the model cards
OXIDE_FF_PER_UM2 = 2.97

# MIM density (fF/um2) and the growth of each side (um) at the three corners
MIM_CORNERS = {"low": (1.78, 0.055), "nominal": (2.0, 0.15), "high": (2.23, 0.245)}

# Square-law fit of each device, keyed by kit section and temperature (C).
# Measured with ngspice on the combined library at W 1 um, L 0.5 um, bulk
# tied to source. The nfet's saturation k' sits a third under its linear one,
# because its electrons velocity-saturate at L 0.5 um, so each equation takes
# the k' of the region that its device works in.
SF_HOT = ("sf", 125)
FS_COLD = ("fs", -40)

# threshold magnitude, V, linear extrapolation at the peak transconductance, |Vds| 0.1 V
THRESHOLD_V = {
    SF_HOT: {NFET: 0.573, PFET: 0.798},
    FS_COLD: {NFET: 1.038, PFET: 0.872},
}

# k' in uA/V2 from Id = k' (W/L) (Vov |Vds| - Vds^2 / 2) at |Vgs| 3.3 V, |Vds| 0.1 V
LINEAR_K_UA_PER_V2 = {
    SF_HOT: {NFET: 63.33, PFET: 21.55},
    FS_COLD: {NFET: 118.9, PFET: 35.46},
}

# k' in uA/V2 from Id = k' / 2 (W/L) Vov^2 at |Vgs| = |Vds| = 3.3 V
SATURATION_K_UA_PER_V2 = {
    SF_HOT: {NFET: 42.42, PFET: 21.03},
    FS_COLD: {NFET: 69.80, PFET: 32.23},
}

# nfet body effect at sf and 125 C, fitted to the threshold at Vsb 0 to 1 V within 0.2 mV
BODY_GAMMA_SQRT_V = 0.465
SURFACE_POTENTIAL_V = 0.715       # 2 phi_F

# Junction capacitance at zero bias with its grading and built-in voltage, per
# part of a drain: area (fF/um2), isolation sidewall and gate-edge sidewall
# (fF/um). Read from libs.tech/combined/continuous/models_fet.spice (cjs,
# cjsws, cjswgs with mj and pb, the same in every bin) with the sf section's
# sw_nsd_pw_cj = 1.04e-3 and sw_psd_nw_cj = 8.081e-4. The benches load that
# library; the older cards that libs.tech/ngspice includes give a 9 % larger
# nfet area term at sf. The temperature terms (tcj, 0.07 %/K on the nfet area)
# are left out.
JUNCTION_SF = {
    NFET: {"area": (0.6402, 0.295, 0.7247), "side": (0.06659, 0.0376, 0.2907), "gate_side": (0.04220, 0.7869, 0.5496)},
    PFET: {"area": (0.8081, 0.3396, 0.6587), "side": (0.1091, 0.2468, 1.0), "gate_side": (0.1613, 0.81, 3.0)},
}

# pfet sizes where the combined library's drive per width jumps near its bin
# edges, as widths and lengths in um, both ends held. Measured with ngspice at
# tt, ff and sf at -40 C and at fs and ss at 125 C, on a 0.01 to 0.02 um width
# step, Idsat at 3.3 V: a size counts where its drive per width differs by more
# than 5 % from the mean of the widths 0.3 um either side, or by more than 3 %
# from the line between 1.9 and 4.1 um. At 3.05/0.5 um and ff, -40 C the drive
# per width is 12 times that at 4.1 um, and the peak has gone at 0.53 um.
PFET_MODEL_WINDOWS = (
    ((2.30, 3.70), (0.50, 0.525)),
    ((0.72, 1.36), (0.78, 3.00)),
    ((0.72, 3.20), (1.90, 2.10)),
)


def model_window(device: str, w_um: float, l_um: float) -> tuple | None:
    """The window of PFET_MODEL_WINDOWS that holds a size, None for a size the models hold smoothly"""
    if device != PFET:
        return None
    for widths, lengths in PFET_MODEL_WINDOWS:
        inside = [low - 1e-9 <= value <= high + 1e-9 for value, (low, high) in ((w_um, widths), (l_um, lengths))]
        if all(inside):
            return widths, lengths
    return None


FIGURE = re.compile(r"^idsat(\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def on_grid(value_um: float) -> bool:
    steps = round(value_um / GRID_UM)
    return abs(value_um - steps * GRID_UM) <= 1e-9


def idsat_ua(
    device: str,
    process: str,
    w_um: float = 1.0,
    l_um: float = LENGTH_UM,
    vdd: float = 3.3,
    temp: float = 27,
) -> float:
    """Saturation current magnitude in uA at Vgs = Vds = vdd, bulk tied to source"""
    return idsat_table_ua(process, (device,), w_um, l_um, vdd, temp)[device]


def idsat_table_ua(
    process: str,
    devices: tuple[str, ...] = (NFET, PFET),
    w_um: float = 1.0,
    l_um: float = LENGTH_UM,
    vdd: float = 3.3,
    temp: float = 27,
) -> dict[str, float]:
    """Idsat in uA of several devices from one ngspice run of one kit section"""
    devices = tuple(dict.fromkeys(devices))
    deck = _idsat_deck(process, devices, w_um, l_um, vdd, temp)
    output = _run(deck)
    figures = _idsat_figures(output, len(devices))
    return dict(zip(devices, figures))


def _polarity(device: str) -> str:
    if "__nfet" in device:
        return "n"
    if "__pfet" in device:
        return "p"
    raise ValueError(f"device {device!r} is neither an nfet nor a pfet")


def _idsat_deck(
    process: str,
    devices: tuple[str, ...],
    w_um: float,
    l_um: float,
    vdd: float,
    temp: float,
) -> str:
    library = model_library()
    if not library.is_file():
        raise SimulationError(f"model library {library} not found, check $PDK_ROOT")

    # Refuse an unknown section here, ngspice takes seconds to say so
    if process not in sections():
        raise ValueError(f"process {process!r} is not a section of {library.name}")

    # Size instances in um, the library sets scale=1u
    lines = [
        "* idsat of thick-oxide devices",
        f".lib {library} {process}",
        f".temp {temp:g}",
    ]
    for index, device in enumerate(devices):
        size = f"w={w_um:g} l={l_um:g}"
        if _polarity(device) == "n":
            lines.append(f"v{index} d{index} 0 {vdd:g}")
            lines.append(f"x{index} d{index} d{index} 0 0 {device} {size}")
        else:
            lines.append(f"v{index} s{index} 0 {vdd:g}")
            lines.append(f"x{index} 0 0 s{index} s{index} {device} {size}")

    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(devices)):
        lines.append(f"let idsat{index} = abs(v{index}#branch) * 1e6")
    for index in range(len(devices)):
        lines.append(f"print idsat{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _run(deck: str) -> str:
    with tempfile.TemporaryDirectory(prefix="kosmorad-") as folder:
        return run(deck, folder)


def _idsat_figures(output: str, count: int) -> list[float]:
    found = {int(index): text for index, text in FIGURE.findall(output)}
    figures = []
    for index in range(count):
        if index not in found:
            raise SimulationError(f"ngspice printed no idsat{index}:\n{_tail(output)}")
        try:
            value = float(found[index])
        except ValueError:
            raise SimulationError(f"unreadable idsat{index} {found[index]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise SimulationError(f"idsat{index} is {value}, expected a positive current")
        figures.append(value)
    return figures


def _tail(output: str, lines: int = 20) -> str:
    return "\n".join(output.strip().splitlines()[-lines:])
