"""Bit-cell geometry of kr_miller and kr_base

Every coordinate of the drawn cell is computed here, in nanometres, from the
three device widths and the capacitor size. The layout generator draws from
these numbers and the sizing engine takes the cell area from them, so the
area that is optimised is the area that is drawn.

The cell, from the bottom edge up: a p-tap strip under the VSS rail, held
0.18 um inside the thick-oxide marker, one horizontal n-diffusion holding
BL | PG_L | Q | PD_L | VSS | PD_R | QB | PG_R | BLB, two rows of poly
contacts, the p-diffusion Q | PU_L | VDD | PU_R | QB under the same gate
lines as the pull-downs, a zone of flat ground under the MIM, and an n-tap
strip with the VDD rail inside the capm's top inset. No edge of nwell, diff,
tap, poly, li or met1 lies in the zone (capm.10), so the pull-up sources reach
the n-tap on met2. BL and BLB run vertically on met2 inside the outline. The
QB landing of the MIM sits over the devices, 1.34 um below the capm.

kr_base keeps the same rows up to the pull-ups and puts the n-tap strip
directly above them, with no capacitor and no zone.
"""

from dataclasses import dataclass

# design rules used, nm
LICON = 170
GATE_TO_LICON = 55            # licon.11
DIFF_ENCLOSE_LICON = 40       # licon.5a
POLY_TO_DIFF = 75             # poly.4
DIFF_PAST_GATE = 250          # poly.7
POLY_PAST_DIFF = 130          # poly.8
POLY_LICON_TO_DIFF = 190      # licon.14
POLY_LICON_TO_PDIFF = 235     # licon.9 with psdm.5a
MV_DIFF_SPACE = 300           # diff/tap.15a
MV_NDIFF_TO_PTAP = 370        # diff/tap.15b
MV_DIFF_TO_TAP = 270          # diff/tap.3
NWELL_ENCLOSE_MV = 330        # diff/tap.17 and .19
NDIFF_TO_NWELL = 430          # hvdifftap.18 and .24
HVI_ENCLOSE = 180             # hvdifftap.22
HVNTM_ENCLOSE = 185           # hvntm.3
HVNTM_SPACE = 185             # hvntm.4 and hvntm.6a
NTAP_HEIGHT = 290
PTAP_HEIGHT = 290             # hvdifftap.14
CAPM_MIN = 1000               # capm.1
CAPM_INSET = 740              # half of 1.34 um (capm.11, Magic) plus the met3 enclosure
CAPM_TO_MET3 = 1340           # capm.11 in Magic's rules; also 1.2 um bottom plate spacing (capm.2b)
MET3_ENCLOSE_CAPM = 140       # capm.3
VIA2 = 200
VIA2_TO_CAPM = 140           # Magic draws via2 0.04 um larger each side, then asks 0.1 um to capm
MET3_ENCLOSE_VIA2 = 65        # met3.4
VIA3 = 200
MET3_ENCLOSE_VIA3_ADJACENT = 90  # via3.5
MET4_ENCLOSE_VIA3 = 65        # m4.3
MET3_SPACE = 300              # met3.2
LANDING_HEIGHT = VIA3 + MET3_ENCLOSE_VIA3_ADJACENT + MET4_ENCLOSE_VIA3
LANDING_LENGTH = 750          # met3.6 needs 0.24 um2
GRID = 5
CONTACT_ROWS = POLY_LICON_TO_DIFF + 3 * LICON + POLY_LICON_TO_PDIFF   # n-diffusion top to p-diffusion bottom

# floorplans compared by their stacks; the first is drawn
FLOORPLANS = ("over_pull_ups", "under_pull_downs")
FLOORPLAN = FLOORPLANS[0]

# fixed x plan of the diffusion row, for L = 0.5 um
GATE_LENGTH = 500
NDIFF_END = max(MV_DIFF_SPACE // 2, HVNTM_ENCLOSE)   # hvntm drawn to the edge must still enclose the row
STEP_CLEARANCE = POLY_TO_DIFF          # pass gate poly to the wider pull-down diffusion


class GeometryError(ValueError):
    """A size the cell cannot be drawn with."""


def nm(value_um):
    """Convert um to whole nm on the 5 nm grid, refusing off-grid values."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID:
        raise GeometryError(f"{value_um} um is off the {GRID} nm grid")
    return value


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class CellGeometry:
    """All coordinates of one kr_miller, nm, origin at the lower left corner."""

    width: int
    height: int
    pass_gate: int
    pull_down: int
    pull_up: int
    # x of gate left edges and contact left edges
    gate_x: dict
    contact_x: dict
    # y levels
    ptap: Box
    ndiff_bottom: int
    ndiff_top: int
    row_a: int            # bottom of the lower poly-contact row
    row_b: int            # bottom of the upper poly-contact row
    pdiff_bottom: int
    pdiff_top: int
    ntap: Box
    nwell_bottom: int
    # flat ground, capacitor and its met3 landing, kr_miller only
    zone: Box | None = None
    capm: Box | None = None
    capm_limit: Box | None = None
    landing: Box | None = None
    landing_via2: Box | None = None
    landing_via3: Box | None = None
    tab_via2: Box | None = None

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    @property
    def largest_capm_um(self):
        return self.capm_limit.width / 1000, self.capm_limit.height / 1000


def _x_plan():
    """Place gates and contacts along the diffusion row, left to right."""
    left_diff = NDIFF_END
    contact = {}
    gate = {}
    contact["BL"] = left_diff + DIFF_ENCLOSE_LICON
    gate["PG_L"] = contact["BL"] + LICON + GATE_TO_LICON
    contact["Q"] = gate["PG_L"] + GATE_LENGTH + GATE_TO_LICON

    # widen the diffusion only past the pass-gate poly end cap clearance
    step_left = gate["PG_L"] + GATE_LENGTH + STEP_CLEARANCE
    gate["PD_L"] = max(step_left + DIFF_PAST_GATE,
                       contact["Q"] + LICON + GATE_TO_LICON)
    contact["VSS"] = gate["PD_L"] + GATE_LENGTH + GATE_TO_LICON
    gate["PD_R"] = contact["VSS"] + LICON + GATE_TO_LICON

    # mirror the right half about the VSS contact centre
    centre2 = 2 * contact["VSS"] + LICON
    gate["PG_R"] = centre2 - gate["PG_L"] - GATE_LENGTH
    contact["QB"] = centre2 - contact["Q"] - LICON
    contact["BLB"] = centre2 - contact["BL"] - LICON
    width = contact["BLB"] + LICON + DIFF_ENCLOSE_LICON + NDIFF_END
    return width, gate, contact


def stack(floorplan, pull_down, pull_up, capm_l):
    """Return the rows of a floorplan from the bottom edge up, as (row, nm) pairs.

    The widths and the capm length are in nm. The pass gate is no wider than
    the pull-down, so it sets no row.
    """
    devices = [("pull-down", pull_down), ("contact rows", CONTACT_ROWS), ("pull-up", pull_up)]
    if floorplan == "over_pull_ups":
        return [("p-tap inside hvi", HVI_ENCLOSE + PTAP_HEIGHT), ("p-tap to n-diffusion", MV_NDIFF_TO_PTAP),
                *devices, ("gate end cap", POLY_PAST_DIFF), ("capm", capm_l), ("capm inset over the n-tap", CAPM_INSET)]
    if floorplan == "under_pull_downs":
        return [("capm inset over the p-tap", CAPM_INSET), ("capm", capm_l), ("gate end cap", POLY_PAST_DIFF),
                *devices, ("pull-up to n-tap", MV_DIFF_TO_TAP), ("n-tap", NTAP_HEIGHT),
                ("n-well past the n-tap", NWELL_ENCLOSE_MV)]
    raise GeometryError(f"there is no floorplan {floorplan}; the floorplans are {', '.join(FLOORPLANS)}")


def capm_limit(width, zone):
    """Largest legal capm box for a cell outline: the zone, inset from the vertical edges."""
    return Box(CAPM_INSET, zone.y0, width - CAPM_INSET, zone.y1)


def _devices(pass_gate_um, pull_down_um, pull_up_um, lengths_um):
    """Widths in nm and the rows from the p-tap to the pull-ups, shared by both cells"""
    if any(nm(length) != GATE_LENGTH for length in lengths_um):
        raise GeometryError(f"gate lengths {lengths_um} um; the cell is drawn for {GATE_LENGTH / 1000} um only")
    pass_gate, pull_down, pull_up = nm(pass_gate_um), nm(pull_down_um), nm(pull_up_um)
    if pass_gate > pull_down:
        raise GeometryError("the pass gate is wider than the pull-down; the row is drawn for a beta ratio of 1 or more")
    width, gate_x, contact_x = _x_plan()

    # stack the rows bottom to top
    ptap = Box(HVI_ENCLOSE, HVI_ENCLOSE, width - HVI_ENCLOSE, HVI_ENCLOSE + PTAP_HEIGHT)
    ndiff_bottom = ptap.y1 + MV_NDIFF_TO_PTAP
    ndiff_top = ndiff_bottom + pull_down
    row_a = ndiff_top + POLY_LICON_TO_DIFF
    row_b = row_a + 2 * LICON
    pdiff_bottom = row_b + LICON + POLY_LICON_TO_PDIFF
    pdiff_top = pdiff_bottom + pull_up
    return dict(
        width=width, pass_gate=pass_gate, pull_down=pull_down, pull_up=pull_up,
        gate_x=gate_x, contact_x=contact_x, ptap=ptap, ndiff_bottom=ndiff_bottom, ndiff_top=ndiff_top,
        row_a=row_a, row_b=row_b, pdiff_bottom=pdiff_bottom, pdiff_top=pdiff_top,
        nwell_bottom=ndiff_top + NDIFF_TO_NWELL,
    )


def base_cell(pass_gate_um, pull_down_um, pull_up_um, lengths_um=(0.5, 0.5, 0.5)):
    """Return the geometry of kr_base for the given widths, the n-tap strip over the pull-ups

    The row is drawn for 0.5 um gates only, so any other length is refused.
    """
    rows = _devices(pass_gate_um, pull_down_um, pull_up_um, lengths_um)
    width = rows["width"]
    ntap_y0 = rows["pdiff_top"] + MV_DIFF_TO_TAP
    height = ntap_y0 + NTAP_HEIGHT + NWELL_ENCLOSE_MV
    ntap = Box(NWELL_ENCLOSE_MV, ntap_y0, width - NWELL_ENCLOSE_MV, ntap_y0 + NTAP_HEIGHT)
    return CellGeometry(height=height, ntap=ntap, **rows)


def bitcell(pass_gate_um, pull_down_um, pull_up_um, capm_w_um, capm_l_um, lengths_um=(0.5, 0.5, 0.5)):
    """Return the geometry of kr_miller for the given sizes.

    capm_w_um is the capacitor side along x and capm_l_um along y. The row is
    drawn for 0.5 um gates only, so any other length is refused.
    """
    capm_w, capm_l = nm(capm_w_um), nm(capm_l_um)
    rows = _devices(pass_gate_um, pull_down_um, pull_up_um, lengths_um)
    if min(capm_w, capm_l) < CAPM_MIN:
        raise GeometryError(f"capm side under {CAPM_MIN / 1000} um (capm.1)")
    width, contact_x, pdiff_top = rows["width"], rows["contact_x"], rows["pdiff_top"]

    # flat ground past the gate end caps, as tall as the capm, then the top inset holding the n-tap
    zone = Box(0, pdiff_top + POLY_PAST_DIFF, width, pdiff_top + POLY_PAST_DIFF + capm_l)
    height = zone.y1 + CAPM_INSET
    ntap = Box(NWELL_ENCLOSE_MV, height - NWELL_ENCLOSE_MV - NTAP_HEIGHT,
               width - NWELL_ENCLOSE_MV, height - NWELL_ENCLOSE_MV)

    # place the capacitor at the left of the zone
    limit = capm_limit(width, zone)
    if capm_w > limit.width:
        raise GeometryError(f"capm side {capm_w_um} um along x exceeds the largest legal {limit.width / 1000} um")
    capm = Box(limit.x0, zone.y0, limit.x0 + capm_w, zone.y1)

    # land QB below the capm over its own contact column, via3 beside via2
    landing_y0 = capm.y0 - CAPM_TO_MET3 - LANDING_HEIGHT
    via_y0 = landing_y0 + MET3_ENCLOSE_VIA3_ADJACENT
    qb_centre = contact_x["QB"] + LICON // 2
    landing_via2 = Box(qb_centre - VIA2 // 2, via_y0, qb_centre + VIA2 // 2, via_y0 + VIA2)
    landing_via3 = Box(landing_via2.x1, via_y0, landing_via2.x1 + VIA3, via_y0 + VIA3)
    landing_x1 = landing_via3.x1 + MET3_ENCLOSE_VIA3_ADJACENT
    landing = Box(landing_x1 - LANDING_LENGTH, landing_y0, landing_x1, landing_y0 + LANDING_HEIGHT)
    if min(landing.x0, landing.y0, width - landing.x1) < MET3_SPACE // 2:
        raise GeometryError("the QB landing comes within half the met3 spacing of an edge")

    # reach Q through a tab on the bottom plate below the capm
    q_centre = contact_x["Q"] + LICON // 2
    tab_via2 = Box(q_centre - VIA2 // 2, capm.y0 - VIA2_TO_CAPM - VIA2,
                   q_centre + VIA2 // 2, capm.y0 - VIA2_TO_CAPM)

    return CellGeometry(
        height=height, ntap=ntap, zone=zone, capm=capm, capm_limit=limit, landing=landing,
        landing_via2=landing_via2, landing_via3=landing_via3, tab_via2=tab_via2, **rows,
    )


def capm_clearances(geometry):
    """Return the capm inset from each cell edge and the capm to landing gap, nm."""
    capm, landing = geometry.capm, geometry.landing
    insets = {
        "left": capm.x0,
        "bottom": capm.y0,
        "right": geometry.width - capm.x1,
        "top": geometry.height - capm.y1,
    }
    return insets, capm.y0 - landing.y1


def capm_is_legal(geometry):
    """True when the capm keeps 0.74 um from every edge and 1.34 um from other met3."""
    insets, landing_gap = capm_clearances(geometry)
    return min(insets.values()) >= CAPM_INSET and landing_gap >= CAPM_TO_MET3
