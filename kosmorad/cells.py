"""Bit cells that the engine sizes, draws and signs off"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .layout import geometry, ppass


class CellError(ValueError):
    """A cell that kosmorad does not know"""


@dataclass(frozen=True)
class WordLine:
    """Word-line levels of a cell as shares of vdd, and the level where the write bench's ramp ends"""

    asserted: float
    deasserted: float
    write_end: float

    @property
    def active_low(self) -> bool:
        return self.asserted < self.deasserted


ACTIVE_HIGH = WordLine(asserted=1.0, deasserted=0.0, write_end=1.0)

# Run the write ramp on to -vdd/2, since a pMOS pass gate may flip the cell only below 0 V (design review R28)
ACTIVE_LOW = WordLine(asserted=0.0, deasserted=1.0, write_end=-0.5)


@dataclass(frozen=True)
class Cell:
    """One bit cell with the files that belong to it"""

    name: str
    short: str
    capacitor: bool
    arrays: tuple[str, ...]
    wiring: Path
    guard: Path
    word_line: WordLine = ACTIVE_HIGH
    pass_device: str = "nfet"

    @property
    def word_line_port(self) -> str:
        return "WLB" if self.word_line.active_low else "WL"

    @property
    def limits(self) -> Path:
        return Path("signoff") / f"{self.short}.limits.toml"

    @property
    def config(self) -> Path:
        return Path("signoff") / f"{self.short}.toml"

    @property
    def point(self) -> Path:
        return Path("design") / f"{self.name}.toml"

    @property
    def schematic(self) -> Path:
        return Path("cells") / f"{self.name}.spice"

    @property
    def layout(self) -> Path:
        return Path("build") / "gds" / f"{self.name}.gds"

    @property
    def extraction(self) -> Path:
        return Path("build") / "extracted" / f"{self.name}.spice"

    @property
    def signoff(self) -> Path:
        return Path("build") / "signoff" / self.short

    @property
    def benches(self) -> Path:
        """Bench decks that sign-off runs, kr_miller's at the top of the folder"""
        top = Path("build") / "benches"
        return top if self is MILLER else top / self.name

    @property
    def size_folder(self) -> Path:
        """Run folder of the sizing engine, kr_miller's at the top"""
        top = Path("build") / "size"
        return top if self is MILLER else top / self.name

    @property
    def committed_benches(self) -> Path:
        top = Path("tests") / "cases" / "benches"
        return top if self is MILLER else top / self.name

    def shape(self, widths: tuple[float, float, float], capm: tuple[float, float] | None,
              lengths: tuple[float, float, float] = (0.5, 0.5, 0.5)) -> geometry.CellGeometry:
        """Drawn geometry of the cell at these widths, capm and gate lengths, um"""
        if self.capacitor:
            if capm is None:
                raise geometry.GeometryError(f"{self.name} is drawn with a capm, and none is given")
            return geometry.bitcell(*widths, *capm, lengths)
        if capm is not None:
            raise geometry.GeometryError(f"{self.name} has no capacitor, and a capm is given")
        if self is PPASS:
            return ppass.geometry(*widths, lengths)
        return geometry.base_cell(*widths, lengths)

    def point_shape(self, point) -> geometry.CellGeometry:
        """Drawn geometry of a design point"""
        widths = (point.pass_gate.w_um, point.pull_down.w_um, point.pull_up.w_um)
        lengths = (point.pass_gate.l_um, point.pull_down.l_um, point.pull_up.l_um)
        capm = None if point.capacitor is None else (point.capacitor.w_um, point.capacitor.l_um)
        return self.shape(widths, capm, lengths)


MILLER = Cell("kr_miller", "miller", capacitor=True,
              arrays=("kr_miller_4x4", "kr_miller_8x8", "kr_miller_16x16"), wiring=Path("design") / "wiring.toml",
              guard=Path("design") / "guard_band.toml")
BASE = Cell("kr_base", "base", capacitor=False, arrays=(), wiring=Path("design") / "kr_base.wiring.toml",
            guard=Path("design") / "kr_base.guard_band.toml")
PPASS = Cell("kr_ppass", "ppass", capacitor=False, arrays=(), wiring=Path("design") / "kr_ppass.wiring.toml",
             guard=Path("design") / "kr_ppass.guard_band.toml", word_line=ACTIVE_LOW, pass_device="pfet")
CELLS = {cell.name: cell for cell in (MILLER, BASE, PPASS)}
DEFAULT = MILLER.name


def named(name: str) -> Cell:
    if name not in CELLS:
        raise CellError(f"no cell {name!r}, the cells are {', '.join(CELLS)}")
    return CELLS[name]
