"""First cut of the kr_miller design point"""

from pathlib import Path

from .. import cells, devices, render
from . import equations

# Keep firstcut.snap, other modules call it
snap = equations.snap

# Q's own wiring in design/wiring.toml plus twice its wiring to QB, rounded up
WIRING_FF = 3.0

# Keep the first cut apart from design/kr_miller.toml, which the sizing run writes
FIRSTCUT = Path("design") / "firstcut.toml"


def compute(spec):
    """Return the first cut for a specification."""
    return equations.first_cut(spec, wiring_ff=WIRING_FF)


def write(spec, path):
    """Write the first-cut design point with its hand calculation."""
    cut = compute(spec)
    read = spec.corner(equations.READ_CORNER)
    write_corner = spec.corner(equations.WRITE_CORNER)
    strike = spec.corner(equations.QCRIT_CORNER)
    text = render.template("design_point.toml.j2").render(
        cut=cut, length=devices.LENGTH_UM, read=read, write=write_corner, strike=strike,
        read_margin_mv=spec.row("read_snm").minimum, write_margin_mv=spec.row("write_margin").minimum,
        qcrit_limit_fc=spec.row("qcrit_q").minimum, guard_pct=spec.acceptance.agreement_pct,
        tau_fall_ps=spec.acceptance.qcrit_tau_fall_ps, least_width=devices.MIN_WIDTH_UM,
        word_line=cells.MILLER.word_line,
    )
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return cut
