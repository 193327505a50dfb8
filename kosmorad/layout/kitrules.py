"""Kit rules of the thick-oxide bit cell that neither sign-off deck holds, and the kit's full deck"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..kit import KitError
from . import fulldeck
from .tech import LAYERS

# limits of the kit, nm, kept apart from the drawn values of the geometry
HVNTM_ENCLOSE = 185           # hvntm.3
HVNTM_SPACE = 185             # hvntm.4 and hvntm.6a
HV_NWELL_SPACE = 430          # hvdifftap.18, .20 and .24
HVI_MARGIN = 180              # hvdifftap.22 and .23
NPC_ENCLOSE_LICON = 100       # licon.15
NPC_GATE_SPACE = 90           # npc.4

FLAT_GROUND = ("nwell", "diff", "tap", "poly", "li", "met1")   # capm.10
MASKS = FLAT_GROUND + ("hvi", "hvntm", "capm", "npc", "licon")
RULES = ("hvntm.3", "hvntm.4", "hvntm.6a", "hvdifftap.18", "hvdifftap.20", "hvdifftap.21",
         "hvdifftap.22", "hvdifftap.23", "hvdifftap.24", "capm.10", "licon.15", "npc.4")

# sections of the full deck's report that show its front-end rules ran
DECK_SECTIONS = tuple(dict.fromkeys(RULES + tuple(fulldeck.WRONG_RULES)))

PENDING = "signoff/pending"
ROW = "kosmorad:rule:"


class KitRuleError(Exception):
    """An input that the check cannot read."""


@dataclass(frozen=True)
class Violation:
    rule: str
    text: str
    box: kdb.DBox

    def __str__(self):
        box = self.box
        return (f"{self.rule} {self.text} at ({box.left:.3f}, {box.bottom:.3f}) "
                f"to ({box.right:.3f}, {box.top:.3f}) um")


def row_of(rule):
    """Return the pending row that lists a rule as open."""
    return ROW + rule.replace(".", "_")


def load(path, cell_name):
    """Read a GDS and return its layout and the named cell."""
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"there is no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitRuleError(f"{path} holds no cell {cell_name}")
    return layout, cell


def masks(layout, cell):
    """Return each mask of the check as a flat merged region."""
    regions = {}
    for name in MASKS:
        index = layout.find_layer(kdb.LayerInfo(*LAYERS[name]))
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def open_rows(path):
    """Return the rules that the pending list holds open, with each row's reason."""
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"there is no pending list {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise KitRuleError(f"{path} line {number} has no reason: {line.strip()}")
        if fields[0].startswith(ROW):
            rows[fields[0]] = fields[1].strip()
    return rows


def _implant(region):
    """Tip implant over the thick-oxide n+ diffusion: hvntm.3, .4 and .6a."""
    outside_well = region["diff"] - region["nwell"]
    thick_ndiff = outside_well & region["hvi"]
    thin_ndiff = outside_well - region["hvi"]
    ptap = region["tap"] - region["nwell"]
    hvntm = region["hvntm"]
    if hvntm.is_empty():
        return [("hvntm.3", "no hvntm in a cell with thick-oxide n+ diffusion", kdb.Region(thick_ndiff.bbox()))]
    enclosure = f"enclosure of thick-oxide n+ diffusion under {HVNTM_ENCLOSE / 1000:.3f} um"
    spacing = f"under {HVNTM_SPACE / 1000:.3f} um"
    return [
        ("hvntm.3", "thick-oxide n+ diffusion outside hvntm", thick_ndiff - hvntm),
        ("hvntm.3", enclosure, hvntm.enclosing_check(thick_ndiff, HVNTM_ENCLOSE)),
        ("hvntm.4", "hvntm over n+ diffusion outside hvi", hvntm & thin_ndiff),
        ("hvntm.4", f"hvntm to n+ diffusion outside hvi {spacing}", hvntm.separation_check(thin_ndiff, HVNTM_SPACE)),
        ("hvntm.6a", "hvntm over p+ tap", hvntm & ptap),
        ("hvntm.6a", f"hvntm to p+ tap {spacing}", hvntm.separation_check(ptap, HVNTM_SPACE)),
    ]


def _wells(region):
    """Thick-oxide n-well spacings: hvdifftap.18, .20 and .24."""
    nwell, hvi = region["nwell"], region["hvi"]
    hv_nwell = nwell & hvi
    ndiff = region["diff"] - nwell
    ptap = region["tap"] - nwell
    spacing = f"under {HV_NWELL_SPACE / 1000:.3f} um"
    return [
        ("hvdifftap.18", f"n-well in hvi to n+ diffusion {spacing}", hv_nwell.separation_check(ndiff, HV_NWELL_SPACE)),
        ("hvdifftap.20", f"n-well in hvi to p+ tap {spacing}", hv_nwell.separation_check(ptap, HV_NWELL_SPACE)),
        ("hvdifftap.24", f"thick-oxide n+ diffusion to n-well {spacing}",
         (ndiff & hvi).separation_check(nwell, HV_NWELL_SPACE)),
    ]


def _marker(region):
    """Thick-oxide marker around diffusion and tap: hvdifftap.21, .22 and .23."""
    hvi = region["hvi"]
    difftap = (region["diff"] + region["tap"]).merged()
    margin = f"under {HVI_MARGIN / 1000:.3f} um"
    return [
        ("hvdifftap.21", "hvi edge across diffusion or tap", (hvi & difftap).edges() - difftap.edges()),
        ("hvdifftap.22", f"hvi enclosure of diffusion or tap {margin}", hvi.enclosing_check(difftap, HVI_MARGIN)),
        ("hvdifftap.23", f"hvi to diffusion or tap outside it {margin}", hvi.separation_check(difftap, HVI_MARGIN)),
    ]


def _flat_ground(region):
    """Edges under the MIM: capm.10, which allows an edge on the capm's own boundary."""
    capm = region["capm"]
    return [("capm.10", f"{name} edge inside capm", (capm & region[name]).edges() - capm.edges())
            for name in FLAT_GROUND]


def _nitride(region):
    """Nitride poly cut around the poly contacts and clear of the gates: licon.15 and npc.4."""
    npc = region["npc"]
    poly_licon = region["licon"] & region["poly"]
    gate = region["diff"] & region["poly"]
    return [
        ("licon.15", "poly licon outside npc", poly_licon - npc),
        ("licon.15", f"npc enclosure of poly licon under {NPC_ENCLOSE_LICON / 1000:.3f} um",
         npc.enclosing_check(poly_licon, NPC_ENCLOSE_LICON)),
        ("npc.4", "npc over a gate", npc & gate),
        ("npc.4", f"npc to gate under {NPC_GATE_SPACE / 1000:.3f} um", npc.separation_check(gate, NPC_GATE_SPACE)),
    ]


def check(layout, cell):
    """Return every violation of the kit rules in a cell, or raise when there is nothing to check."""
    region = masks(layout, cell)
    thick_ndiff = (region["diff"] - region["nwell"]) & region["hvi"]
    if thick_ndiff.is_empty():
        raise KitRuleError(f"{cell.name} holds no thick-oxide n+ diffusion, so there is nothing to check")

    # run each group and turn its shapes into boxes in um
    found = []
    for group in (_implant, _wells, _marker, _flat_ground, _nitride):
        for rule, text, shapes in group(region):
            found.extend(Violation(rule, text, item.bbox().to_dtype(layout.dbu)) for item in shapes.each())
    return found


def judge(found, rows):
    """Split the broken rules into open ones, listed in the pending list, and failing ones.

    Return the count of each broken rule, the rules that fail and the listed
    rows under which nothing breaks.
    """
    counts = {}
    for violation in found:
        counts[violation.rule] = counts.get(violation.rule, 0) + 1
    failing = sorted(rule for rule in counts if row_of(rule) not in rows)
    broken_rows = {row_of(rule) for rule in counts}
    stale = sorted(row for row in rows if row not in broken_rows)
    return counts, failing, stale


def _plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def verdict(found, rows, reports, pending=PENDING):
    """Print the verdict of the own rules and the full deck, and return the exit status."""

    # own rules, each broken one open or failing
    counts, failing, stale = judge(found, rows)
    for rule, count in sorted(counts.items()):
        state = "FAIL" if rule in failing else f"open as {row_of(rule)}"
        print(f"kitrules: {rule} {state}, {_plural(count, 'violation')}")
    for row in stale:
        print(f"kitrules: {row} is listed in {pending}, but nothing breaks under it; remove the row")

    # full deck, where every hit of a foundry rule fails
    broken = 0
    for report in reports:
        for rule, hits in report.failing().items():
            broken += 1
            print(f"kitrules: full deck {rule} FAIL on {report.cell}, {_plural(len(hits), 'hit')}, "
                  f"first in {hits[0].place}")
    wrong = [(report.cell, rule, count) for report in reports for rule, count in report.wrong().items()]
    if wrong:
        print("kitrules: wrong rules of the full deck, which fail nothing")
        for cell, rule, count in wrong:
            print(f"kitrules:   {rule} on {cell}, {_plural(count, 'hit')}. {fulldeck.WRONG_RULES[rule]}")

    if failing or stale or broken:
        print(f"kitrules: FAIL, {_plural(len(failing), 'broken rule')} not listed as open, "
              f"{_plural(len(stale), 'stale row')} and {_plural(broken, 'foundry rule')} broken in the full deck")
        return 1
    held = [rule for rule in RULES if rule not in counts]
    print(f"kitrules: pass, {len(held)} of {len(RULES)} rules hold"
          + (f", {', '.join(sorted(counts))} open in {pending}" if counts else "")
          + f", and the full deck breaks no foundry rule on {_plural(len(reports), 'layout')}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kitrules", description=__doc__)
    parser.add_argument("layouts", nargs="+", metavar="GDS", help="layout to check, on the cell named as its file")
    parser.add_argument("--pending", default=PENDING, help=f"pending list of open rows (default {PENDING})")
    parser.add_argument("--folder", default=str(fulldeck.FOLDER),
                        help=f"folder of the deck copy, its reports and logs (default {fulldeck.FOLDER})")
    arguments = parser.parse_args(argv)

    # read the open rows, copy the deck, then check each layout both ways
    found, reports = [], []
    try:
        rows = open_rows(arguments.pending)
        deck = fulldeck.write_copy(arguments.folder)
        for path in arguments.layouts:
            name = Path(path).stem
            print(f"kitrules: checking {name} in {path}")
            layout, cell = load(path, name)
            violations = check(layout, cell)
            for violation in violations:
                print(f"kitrules: {name}: {violation}")
            found.extend(violations)

            print(f"kitrules: running the kit's full deck {fulldeck.DECK} on {name}")
            report = fulldeck.run(path, name, deck, arguments.folder, DECK_SECTIONS)
            print(f"kitrules: full deck on {name} took {report.seconds:.1f} s, "
                  f"{_plural(sum(map(len, report.failing().values())), 'hit')} of foundry rules and "
                  f"{_plural(sum(report.wrong().values()), 'hit')} of its wrong rules")
            reports.append(report)
    except (KitRuleError, fulldeck.DeckError, KitError) as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2
    return verdict(found, rows, reports, arguments.pending)


if __name__ == "__main__":
    sys.exit(main())
