"""Bit-cell bench decks rendered from the design point and the acceptance table"""

from __future__ import annotations

import re
from pathlib import Path

from .. import render

NAMES = ("hold", "read", "write", "qcrit", "leakage")
SUFFIX = ".sp"

# DC sweep of a forced storage node
SWEEP_STEP_V = 0.005

# Word-line ramp of the write bench, slow against the cell's own time constants, in ns a vdd of swing
SETTLE_NS = 1
RAMP_NS = 1000
WRITE_STEP_PS = 200

# Strike timing of the critical-charge search
STRIKE_PS = 100
UPSET_NS = 3
QCRIT_STEP_PS = 2
FIRST_CHARGE_FC = 5
BRACKET_STEPS = 8


def context(specification, point, source: str) -> dict:
    """Values that the templates read"""
    acceptance = specification.acceptance
    word_line = point.word_line
    return {
        "source": source,
        "cell": point.cell,
        "step_v": SWEEP_STEP_V,
        "settle_ns": SETTLE_NS,
        "ramp_ns": ramp_ns(word_line),
        "wl_asserted": _plain(word_line.asserted),
        "wl_deasserted": _plain(word_line.deasserted),
        "wl_write_end": _plain(word_line.write_end),
        "tau_rise_ps": _plain(acceptance.qcrit_tau_rise_ps),
        "tau_fall_ps": _plain(acceptance.qcrit_tau_fall_ps),
        "resolution_fc": _plain(acceptance.qcrit_resolution_fc),
        "strike_ps": STRIKE_PS,
        "upset_ns": UPSET_NS,
        "first_fc": FIRST_CHARGE_FC,
        "bracket_steps": BRACKET_STEPS,
        "write_step_ps": WRITE_STEP_PS,
        "qcrit_step_ps": QCRIT_STEP_PS,
    }


def ramp_ns(word_line) -> float:
    """Length of the write ramp, at one slope whatever its swing"""
    return _plain(RAMP_NS * abs(word_line.write_end - word_line.deasserted))


def _plain(value: float) -> int | float:
    """Write whole numbers without a decimal point"""
    return int(value) if float(value).is_integer() else value


def deck(name: str, specification, point, source: str, **changes) -> str:
    """Render one bench deck, with some template values changed for a test"""
    if name not in NAMES:
        raise KeyError(f"no bench {name!r}, the benches are {', '.join(NAMES)}")
    values = context(specification, point, source)
    unknown = set(changes) - set(values)
    if unknown:
        raise KeyError(f"no template value {', '.join(sorted(unknown))}")
    values.update(changes)
    return tidy(render.template(f"benches/{name}.sp.j2").render(**values))


def tidy(text: str) -> str:
    """Drop the blank lines that the template macros leave, keeping one between steps"""
    lines = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line and (not lines or not lines[-1]):
            continue
        lines.append(line)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def uses_uic(text: str) -> bool:
    """True when a deck line, not a comment, holds uic, whose start state reaches one piece of an extracted net"""
    for line in text.splitlines():
        code = line.split(";", 1)[0].strip()
        if code.startswith("*"):
            continue
        if re.search(r"\buic\b", code, re.IGNORECASE):
            return True
    return False


def write(specification, point, source: str, folder: Path | str) -> list[Path]:
    """Render every bench deck into a folder"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in NAMES:
        path = folder / f"{name}{SUFFIX}"
        path.write_text(deck(name, specification, point, source))
        paths.append(path)
    return paths
