"""Schematic netlists written from the design point"""

from pathlib import Path

from . import devices, render
from .layout import array


def bitcell(point, source):
    """Return the subcircuit of the design point's cell."""
    return render.template(f"{point.cell}.spice.j2").render(
        source=source, nfet=devices.NFET, pfet=devices.PFET, mim=devices.MIM,
        pass_gate=point.pass_gate, pull_down=point.pull_down, pull_up=point.pull_up,
        capacitor=point.capacitor,
    )


def cell_array(name, source):
    """Return the subcircuit of an N x N array of kr_miller, every cell an instance of its own."""
    size = array.SIZES[name]
    return render.template("kr_miller_array.spice.j2").render(
        source=source, name=name, size=size, ports=array.ports(size))


def _write(text, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write(point, source, path):
    return _write(bitcell(point, source), path)


def write_array(name, source, folder):
    """Write the schematic of an array into the folder as NAME.spice."""
    return _write(cell_array(name, source), Path(folder) / f"{name}.spice")
