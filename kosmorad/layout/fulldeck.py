"""The kit's full KLayout deck on a built layout"""

import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb  # binds the shape types that klayout.rdb returns
import klayout.rdb as rdb

from ..kit import PDK_FOLDER, pdk_root

KLAYOUT = "klayout"
DECK = "sky130A.lydrc"
FOLDER = Path("build") / "kitrules"

# front-end switch of the deck, off as the kit ships it
SWITCH = re.compile(r"^FEOL(\s*)=(\s*)false\b", re.MULTILINE)

# rules of the deck that measure the wrong layers, each with the check that holds the right rule
PLATE = "The deck measures met2 where the bottom plate is met3, and signoff's sky130A_mr.drc holds the rule on met3."
CONTACT = "The deck measures via2 where the plate contact is via3, and signoff's sky130A_mr.drc holds the rule on via3."
WRONG_RULES = {
    "capm.2b": PLATE,
    "capm.3": PLATE,
    "capm.4": CONTACT,
    "capm.5": CONTACT,
    "capm.11": PLATE,
    "hvntm.3": "The deck measures p+ diffusion in the n-well, and the kit-rule check holds hvntm.3 "
               "on the thick-oxide n+ diffusion.",
}


class DeckError(Exception):
    """A deck run that gave no report that can be judged."""


@dataclass(frozen=True)
class Hit:
    rule: str
    cell: str
    box: kdb.DBox

    @property
    def place(self):
        box = self.box
        return f"{self.cell} at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"

    def __str__(self):
        return f"{self.rule} in {self.place}"


@dataclass
class Report:
    """The hits of one layout, split into those of foundry rules and those of the deck's wrong rules."""

    cell: str
    seconds: float
    hits: list = field(default_factory=list)

    def failing(self):
        """Return the hits of foundry rules by rule."""
        found = {}
        for hit in self.hits:
            if hit.rule not in WRONG_RULES:
                found.setdefault(hit.rule, []).append(hit)
        return found

    def wrong(self):
        """Return the count of each wrong rule's hits."""
        counts = {}
        for hit in self.hits:
            if hit.rule in WRONG_RULES:
                counts[hit.rule] = counts.get(hit.rule, 0) + 1
        return counts


def source():
    return pdk_root() / PDK_FOLDER / "libs.tech" / "klayout" / "drc" / DECK


def write_copy(folder, deck=None):
    """Write a copy of the kit's deck with its front-end rules on, and return its path."""
    deck = Path(deck) if deck else source()
    if not deck.is_file():
        raise DeckError(f"there is no deck {deck}")
    text, count = SWITCH.subn(r"FEOL\1=\2true", deck.read_text())
    if count != 1:
        raise DeckError(f"{deck} holds {count} front-end switches 'FEOL = false', where one was expected")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / DECK
    copy.write_text(text)
    return copy


def _box(value):
    """Return the bounding box in um of one value of a report item."""
    for test, shape in ((value.is_box, value.box), (value.is_polygon, value.polygon),
                        (value.is_edge_pair, value.edge_pair), (value.is_edge, value.edge)):
        if test():
            return shape().bbox()
    return None


def read(path, cell, required=()):
    """Read a report database of the deck on a cell and return its hits.

    required names rules whose sections the report must hold, which shows that
    the front-end rules ran.
    """
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"the deck wrote no report {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise DeckError(f"the report {path} cannot be read: {error}") from None
    if database.top_cell_name != cell:
        raise DeckError(f"the report {path} is of cell {database.top_cell_name or 'none'}, not {cell}")

    # every rule that the run must have checked has its section
    sections = {category.name() for category in database.each_category()}
    missing = [rule for rule in required if rule not in sections]
    if missing:
        raise DeckError(f"the report {path} holds no section for {', '.join(missing)}, "
                        "so the deck's front-end rules did not run")

    # one hit an item, placed by the box of its first shape
    hits = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        where = database.cell_by_id(item.cell_id()).name()
        boxes = [box for box in map(_box, item.each_value()) if box is not None]
        if not boxes:
            raise DeckError(f"the report {path} holds a {rule} item with no shape")
        hits.append(Hit(rule, where, boxes[0]))
    return hits


def run(gds, cell, deck, folder, required=()):
    """Run the deck copy on one layout and return its report."""
    gds = Path(gds)
    if not gds.is_file():
        raise DeckError(f"there is no layout {gds}")
    folder = Path(folder)
    report = folder / f"{cell}.lyrdb"
    log = folder / f"{cell}.log"
    report.unlink(missing_ok=True)

    # run klayout in batch mode, its long log to a file
    command = [KLAYOUT, "-b", "-r", str(Path(deck).resolve()),
               "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise DeckError(f"{KLAYOUT} did not run: {error}") from None
    seconds = time.monotonic() - start
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise DeckError(f"the deck exited with {result.returncode} on {gds}, log in {log}:\n{tail}")
    return Report(cell, seconds, read(report, cell, required))
