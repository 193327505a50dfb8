"""Schematic netlists written from the design point"""

from pathlib import Path

from . import devices, render


def bitcell(point, source):
    """Return the kr_miller subcircuit for a design point."""
    return render.template("kr_miller.spice.j2").render(
        source=source, nfet=devices.NFET, pfet=devices.PFET, mim=devices.MIM,
        pass_gate=point.pass_gate, pull_down=point.pull_down, pull_up=point.pull_up,
        capacitor=point.capacitor,
    )


def write(point, source, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bitcell(point, source))
    return path
