"""kr_ppass geometry and generator"""

from dataclasses import dataclass

from .geometry import (CONTACT_ROWS, DIFF_ENCLOSE_LICON, GATE_LENGTH, GATE_TO_LICON, GRID,
                       HVI_ENCLOSE, HVNTM_ENCLOSE, LICON, MV_DIFF_TO_TAP, MV_NDIFF_TO_PTAP, NDIFF_END, NDIFF_TO_NWELL,
                       NTAP_HEIGHT, NWELL_ENCLOSE_MV, POLY_LICON_TO_DIFF, POLY_TO_DIFF, PTAP_HEIGHT,
                       Box, GeometryError, nm)

CELL = "kr_ppass"

# gate lengths and widths that the floorplan draws, nm
PASS_GATE_LENGTHS = (500, 2000)
PULL_UP_LENGTHS = (500, 3000)
LEAST_WIDTH = 420             # difftap.2
FOLD_WIDTH = 2 * LEAST_WIDTH  # least pull-down drawn as two fingers

# rules of the rows, nm
# Repeat li.5 and licon.8 from tech.py, which loads laygo2 and so stays out of geometry()
LI_SPACE = 170                # li.3
LI_ENCLOSE_END = 80           # li.5
POLY_ENCLOSE_LICON = 50       # licon.8
POLY_SPACE = 210              # poly.2
BRIDGE_WIDTH = 150            # poly.1a
CONTACT_PIECE = GATE_TO_LICON + LICON + GATE_TO_LICON
# contact by the taller gate, its diffusion edge as the step, then the narrower gate, which also gives poly.7
STEP_PIECE = GATE_TO_LICON + LICON + DIFF_ENCLOSE_LICON + POLY_TO_DIFF

# drain and source diffusion pieces of each device, terminals as in cells/kr_ppass.spice
TERMINALS = {
    "XPG_L": ((("p", "BL"),), (("p", "Q"),)),
    "XPG_R": ((("p", "BLB"),), (("p", "QB"),)),
    "XPD_L": ((("n", "Q"),), (("n", "VSS"), ("n", "VSS_L"))),
    "XPD_R": ((("n", "QB"),), (("n", "VSS"), ("n", "VSS_R"))),
    "XPU_L": ((("p", "Q"),), (("p", "VDD"),)),
    "XPU_R": ((("p", "QB"),), (("p", "VDD"),)),
}


def _floor(value):
    return value - value % GRID


def _piece(profile, left, right):
    """Area (um2) and perimeter (um) of a diffusion row between two x, as evaluation._piece"""
    heights = [(max(x0, left), min(x1, right), height) for x0, x1, height in profile if x0 < right and x1 > left]
    area = sum((x1 - x0) * height for x0, x1, height in heights)
    steps = sum(abs(a[2] - b[2]) for a, b in zip(heights, heights[1:]))
    perimeter = 2 * (right - left) + heights[0][2] + heights[-1][2] + steps
    return area / 1e6, perimeter / 1e3


@dataclass(frozen=True)
class PpassGeometry:
    """All coordinates of one kr_ppass, nm, origin at the lower left corner"""

    width: int
    height: int
    pass_gate: int
    pull_down: int
    pull_up: int
    pass_gate_length: int
    pull_up_length: int
    fingers: tuple            # pull-down finger widths, outer then inner; one finger below FOLD_WIDTH
    gate_x: dict              # left edges of the gates
    contact_x: dict           # left edges of the diffusion contacts, the n-row's named N_*
    poly_contact_x: dict      # left edges of the poly licons
    n_row: tuple              # (x0, x1, height) segments on ndiff_bottom
    p_row: tuple              # (x0, x1, height) segments on pdiff_bottom
    ptap: Box
    ndiff_bottom: int
    ndiff_top: int
    bridge: Box | None        # poly joining the fingers of PD_L; PD_R's is its mirror
    row_a: int
    row_b: int
    pdiff_bottom: int
    pdiff_top: int
    nwell_bottom: int
    ntap: Box

    capm = None

    @property
    def area_um2(self):
        return self.width * self.height / 1e6

    @property
    def folded(self):
        return len(self.fingers) == 2

    def n_pieces(self):
        """Span of each n-diffusion piece between gates, nm"""
        gate, length = self.gate_x, GATE_LENGTH
        left, right = self.n_row[0][0], self.n_row[-1][1]
        pieces = {"VSS": (gate["PD_L"] + length, gate["PD_R"])}
        if self.folded:
            pieces.update({
                "VSS_L": (left, gate["PD_L_OUTER"]),
                "Q": (gate["PD_L_OUTER"] + length, gate["PD_L"]),
                "QB": (gate["PD_R"] + length, gate["PD_R_OUTER"]),
                "VSS_R": (gate["PD_R_OUTER"] + length, right),
            })
        else:
            pieces.update({"Q": (left, gate["PD_L"]), "QB": (gate["PD_R"] + length, right)})
        return pieces

    def p_pieces(self):
        """Span of each p-diffusion piece between gates, nm"""
        gate, pass_length, pull_length = self.gate_x, self.pass_gate_length, self.pull_up_length
        return {
            "BL": (self.p_row[0][0], gate["PG_L"]),
            "Q": (gate["PG_L"] + pass_length, gate["PU_L"]),
            "VDD": (gate["PU_L"] + pull_length, gate["PU_R"]),
            "QB": (gate["PU_R"] + pull_length, gate["PG_R"]),
            "BLB": (gate["PG_R"] + pass_length, self.p_row[-1][1]),
        }

    def junctions(self):
        """(ad, as, pd, ps) in um2 and um of each device, a piece shared by two devices split equally"""
        pieces = {("n", net): _piece(self.n_row, *span) for net, span in self.n_pieces().items()}
        pieces.update({("p", net): _piece(self.p_row, *span) for net, span in self.p_pieces().items()})

        # count the devices on each piece
        sharing = {}
        for terminals in TERMINALS.values():
            for piece in {piece for side in terminals for piece in side if piece in pieces}:
                sharing[piece] = sharing.get(piece, 0) + 1

        found = {}
        for name, (drain, source) in TERMINALS.items():
            sides = []
            for side in (drain, source):
                area = sum(pieces[piece][0] / sharing[piece] for piece in side if piece in pieces)
                perimeter = sum(pieces[piece][1] / sharing[piece] for piece in side if piece in pieces)
                sides.append((area, perimeter))
            found[name] = (sides[0][0], sides[1][0], sides[0][1], sides[1][1])
        return found


def _lengths(lengths_um):
    """Gate lengths in nm, refusing those that the floorplan does not draw"""
    pass_length, pull_down_length, pull_up_length = (nm(length) for length in lengths_um)
    if pull_down_length != GATE_LENGTH:
        raise GeometryError(f"pull-down length {lengths_um[1]} um; the pull-downs are drawn for "
                            f"{GATE_LENGTH / 1000} um only")
    for name, length, (least, most) in (("pass-gate", pass_length, PASS_GATE_LENGTHS),
                                        ("pull-up", pull_up_length, PULL_UP_LENGTHS)):
        if not least <= length <= most:
            raise GeometryError(f"{name} length {length / 1000} um outside {least / 1000} to {most / 1000} um")
    return pass_length, pull_up_length


def geometry(pass_gate_um, pull_down_um, pull_up_um, lengths_um=(0.5, 0.5, 0.5)):
    """Return the geometry of kr_ppass for the given widths and (pass gate, pull-down, pull-up) lengths, um

    From the bottom edge up, the p-tap strip under the VSS rail, the
    n-diffusion VSS | PD_L | Q | PD_L | VSS | PD_R | QB | PD_R | VSS, kr_base's
    two poly-contact rows, one stepped p-diffusion BL | PG_L | Q | PU_L | VDD |
    PU_R | QB | PG_R | BLB in the n-well, and the n-tap strip under the VDD
    rail. The inner pull-down fingers share their gate lines with the
    pull-ups. A pull-down of 0.84 um or more is folded in two, which fills the
    n-row under the pass gates and halves its height. The pass-gate lines end
    on the upper contact row, where WLB runs on met1.
    """
    pass_gate, pull_down, pull_up = (nm(width) for width in (pass_gate_um, pull_down_um, pull_up_um))
    pass_length, pull_length = _lengths(lengths_um)
    if min(pass_gate, pull_down, pull_up) < LEAST_WIDTH:
        raise GeometryError(f"a width under {LEAST_WIDTH / 1000} um (difftap.2)")

    # p-row left half: the storage contact sits by the taller gate, the step by the narrower
    gate, contact = {}, {}
    p_left = NWELL_ENCLOSE_MV
    contact["BL"] = p_left + DIFF_ENCLOSE_LICON
    gate["PG_L"] = contact["BL"] + LICON + GATE_TO_LICON
    pass_right = gate["PG_L"] + pass_length
    if pass_gate > pull_up:
        contact["Q"] = pass_right + GATE_TO_LICON
        step_left = contact["Q"] + LICON + DIFF_ENCLOSE_LICON
        gate["PU_L"] = pass_right + STEP_PIECE
    elif pull_up > pass_gate:
        step_left = pass_right + POLY_TO_DIFF
        contact["Q"] = step_left + DIFF_ENCLOSE_LICON
        gate["PU_L"] = pass_right + STEP_PIECE
    else:
        contact["Q"] = pass_right + GATE_TO_LICON
        step_left = None
        gate["PU_L"] = pass_right + CONTACT_PIECE
    contact["VDD"] = gate["PU_L"] + pull_length + GATE_TO_LICON

    # mirror the right half about the VDD contact centre
    centre2 = 2 * contact["VDD"] + LICON
    gate["PU_R"] = centre2 - gate["PU_L"] - pull_length
    gate["PG_R"] = centre2 - gate["PG_L"] - pass_length
    contact["QB"] = centre2 - contact["Q"] - LICON
    contact["BLB"] = centre2 - contact["BL"] - LICON
    width = centre2
    p_right = width - NWELL_ENCLOSE_MV
    tall = max(pass_gate, pull_up)
    if step_left is None:
        p_row = ((p_left, p_right, tall),)
    else:
        step_right = width - step_left
        p_row = ((p_left, step_left, pass_gate), (step_left, step_right, pull_up), (step_right, p_right, pass_gate))

    # inner pull-down fingers on the pull-up gate lines, the outer ones beyond the storage contacts
    gate["PD_L"] = gate["PU_L"]
    gate["PD_R"] = gate["PU_R"] + pull_length - GATE_LENGTH
    contact["N_Q"], contact["N_VSS"], contact["N_QB"] = contact["Q"], contact["VDD"], contact["QB"]
    if pull_down >= FOLD_WIDTH:
        outer = _floor(pull_down // 2)
        inner = pull_down - outer
        fingers = (outer, inner)

        # step down to the narrower outer finger at the storage contact's far edge
        outer_right = contact["Q"] - (GATE_TO_LICON if inner == outer else DIFF_ENCLOSE_LICON + POLY_TO_DIFF)
        gate["PD_L_OUTER"] = outer_right - GATE_LENGTH
        gate["PD_R_OUTER"] = width - outer_right
        contact["N_VSS_L"] = gate["PD_L_OUTER"] - GATE_TO_LICON - LICON
        contact["N_VSS_R"] = width - contact["N_VSS_L"] - LICON
        n_left = contact["N_VSS_L"] - DIFF_ENCLOSE_LICON
        step = contact["Q"] - DIFF_ENCLOSE_LICON
        n_row = ((n_left, step, outer), (step, width - step, inner), (width - step, width - n_left, outer))
    else:
        fingers = (pull_down,)
        inner = pull_down
        n_left = contact["Q"] - DIFF_ENCLOSE_LICON
        n_row = ((n_left, width - n_left, pull_down),)
    if n_left < NDIFF_END:
        raise GeometryError("the folded pull-downs do not fit under the pass gates")

    # stack the rows bottom to top
    ptap = Box(HVI_ENCLOSE, HVI_ENCLOSE, width - HVI_ENCLOSE, HVI_ENCLOSE + PTAP_HEIGHT)
    ndiff_bottom = ptap.y1 + MV_NDIFF_TO_PTAP
    ndiff_top = ndiff_bottom + inner
    row_a = ndiff_top + POLY_LICON_TO_DIFF
    row_b = row_a + 2 * LICON
    pdiff_bottom = ndiff_top + CONTACT_ROWS
    pdiff_top = pdiff_bottom + tall
    ntap_y0 = pdiff_top + MV_DIFF_TO_TAP
    height = ntap_y0 + NTAP_HEIGHT + NWELL_ENCLOSE_MV
    ntap = Box(NWELL_ENCLOSE_MV, ntap_y0, width - NWELL_ENCLOSE_MV, ntap_y0 + NTAP_HEIGHT)

    # poly bridge over the storage contact, clear of the n-diffusion and of the word-line poly
    bridge = None
    if len(fingers) == 2:
        bridge = Box(gate["PD_L_OUTER"], ndiff_top + POLY_TO_DIFF, gate["PD_L"] + GATE_LENGTH,
                     ndiff_top + POLY_TO_DIFF + BRIDGE_WIDTH)
        if row_b - LI_ENCLOSE_END - bridge.y1 < POLY_SPACE:
            raise GeometryError("the pull-down bridge comes within the poly spacing of the word-line poly")

    # poly licons: word line centred on the pass gates, cross-coupling kept a li space off the storage columns
    poly = {
        "PG_L": _floor(gate["PG_L"] + (pass_length - LICON) // 2),
        "PD_L": max(gate["PD_L"] + (GATE_LENGTH - LICON) // 2,
                    contact["Q"] + LICON + LI_SPACE + LI_ENCLOSE_END),
    }
    poly["PG_R"] = width - poly["PG_L"] - LICON
    poly["PD_R"] = width - poly["PD_L"] - LICON
    if poly["PD_L"] + LICON + POLY_ENCLOSE_LICON > gate["PD_L"] + GATE_LENGTH:
        raise GeometryError("the cross-coupling licon leaves its gate line")

    return PpassGeometry(
        width=width, height=height, pass_gate=pass_gate, pull_down=pull_down, pull_up=pull_up,
        pass_gate_length=pass_length, pull_up_length=pull_length, fingers=fingers, gate_x=gate,
        contact_x=contact, poly_contact_x=poly, n_row=n_row, p_row=p_row, ptap=ptap,
        ndiff_bottom=ndiff_bottom, ndiff_top=ndiff_top, bridge=bridge, row_a=row_a, row_b=row_b,
        pdiff_bottom=pdiff_bottom, pdiff_top=pdiff_top, nwell_bottom=ndiff_top + NDIFF_TO_NWELL, ntap=ntap,
    )


def clearances(geometry):
    """Return each spacing that the geometry holds itself, as rule: (drawn, least) in nm"""
    g = geometry
    found = {
        "hvdifftap.18 n-well to n-diffusion": (g.nwell_bottom - g.ndiff_top, NDIFF_TO_NWELL),
        "diff/tap.17 n-well enclosure of p-diffusion at the edge": (g.p_row[0][0], NWELL_ENCLOSE_MV),
        "diff/tap.19 n-well enclosure of n-tap": (min(g.ntap.x0, g.height - g.ntap.y1), NWELL_ENCLOSE_MV),
        "diff/tap.3 p-diffusion to n-tap": (g.ntap.y0 - g.pdiff_top, MV_DIFF_TO_TAP),
        "diff/tap.15b n-diffusion to p-tap": (g.ndiff_bottom - g.ptap.y1, MV_NDIFF_TO_PTAP),
        "hvdifftap.22 hvi enclosure of p-tap": (min(g.ptap.x0, g.ptap.y0), HVI_ENCLOSE),
        "hvntm.6a hvntm to p-tap": (g.ndiff_bottom - HVNTM_ENCLOSE - g.ptap.y1, HVNTM_ENCLOSE),
        "licon.14 poly licon to n-diffusion": (g.row_a - g.ndiff_top, POLY_LICON_TO_DIFF),
    }
    if g.bridge is not None:
        found["poly.2 bridge to word-line poly"] = (g.row_b - LI_ENCLOSE_END - g.bridge.y1, POLY_SPACE)
        found["poly.4 bridge to n-diffusion"] = (g.bridge.y0 - g.ndiff_top, POLY_TO_DIFF)
    return found


def is_legal(geometry):
    """True when every spacing of clearances() holds"""
    return all(drawn >= least for drawn, least in clearances(geometry).values())


def _row_height(row, x):
    """Height of a diffusion row at x"""
    for x0, x1, height in row:
        if x0 <= x < x1:
            return height
    raise ValueError(f"no diffusion at x {x}")


def draw(geometry):
    """Return the laygo2 design of kr_ppass for a PpassGeometry"""

    # import laygo2 only to draw, the sizing engine calls geometry() alone
    import numpy as np

    from . import tech
    from .bitcell import BIT_HALF, NODE_HALF, Drawing

    g = geometry
    width, height = g.width, g.height
    gx, cx, px = g.gate_x, g.contact_x, g.poly_contact_x
    drawing = Drawing(CELL)
    add, place = drawing.add, drawing.place

    # outline and thick-oxide marker
    add("prBoundary", 0, 0, width, height)
    add("hvi", 0, 0, width, height)

    # p-tap strip inside the marker, its implant out to the edges for the mirrored neighbour
    ptap = g.ptap
    edge = HVI_ENCLOSE
    place("tap", ptap.x0, ptap.y0, kind="p", width=ptap.width, height=ptap.height,
          implant=(edge, edge, edge, tech.IMPLANT_ENCLOSE))
    ptap_licon = ptap.y0 + tech.centred(ptap.height, LICON)
    add("li", 0, ptap_licon, width, ptap_licon + LICON)

    # n-diffusion row
    bottom = g.ndiff_bottom
    for x0, x1, row in g.n_row:
        add("diff", x0, bottom, x1, bottom + row)

    # pull-downs: inner fingers run on as the pull-up gate lines, outer ones end on the bridge
    inner = g.fingers[-1]
    for name in ("PD_L", "PD_R"):
        place("nmos", gx[name], bottom, w=inner, l=GATE_LENGTH, poly_above=g.pdiff_bottom - g.ndiff_top)
    if g.folded:
        outer = g.fingers[0]
        for name in ("PD_L_OUTER", "PD_R_OUTER"):
            place("nmos", gx[name], bottom, w=outer, l=GATE_LENGTH, poly_above=g.bridge.y1 - bottom - outer)
        add("poly", g.bridge.x0, g.bridge.y0, g.bridge.x1, g.bridge.y1)
        add("poly", width - g.bridge.x1, g.bridge.y0, width - g.bridge.x0, g.bridge.y1)

    # n-diffusion contacts
    n_contacts = {name: place("diff_contact", cx[name], bottom, h=_row_height(g.n_row, cx[name]))
                  for name in cx if name.startswith("N_")}

    # stepped p-diffusion row
    p_bottom = g.pdiff_bottom
    for x0, x1, row in g.p_row:
        add("diff", x0, p_bottom, x1, p_bottom + row)

    # pass gates down to the word-line contacts, pull-ups on the pull-down gate lines
    for name in ("PG_L", "PG_R"):
        place("pmos", gx[name], p_bottom, w=g.pass_gate, l=g.pass_gate_length,
              poly_below=p_bottom - g.row_b + LI_ENCLOSE_END)
    for name in ("PU_L", "PU_R"):
        place("pmos", gx[name], p_bottom, w=g.pull_up, l=g.pull_up_length)

    # p-diffusion contacts
    p_contacts = {name: place("diff_contact", cx[name], p_bottom, h=_row_height(g.p_row, cx[name]))
                  for name in ("BL", "Q", "VDD", "QB", "BLB")}

    # poly contacts: word line on both pass gates, QB on PD_L, Q on PD_R
    for name in ("PG_L", "PG_R"):
        place("poly_contact", px[name], g.row_b)
    place("poly_contact", px["PD_L"], g.row_a, li_extend=0)
    place("poly_contact", px["PD_R"], g.row_b, li_extend=0)

    # n-tap strip along the top
    ntap = g.ntap
    place("tap", ntap.x0, ntap.y0, kind="n", width=ntap.width, height=ntap.height)
    ntap_licon = ntap.y0 + tech.centred(ntap.height, LICON)
    add("li", 0, ntap_licon, width, ntap_licon + LICON)

    # wells and implants
    add("nwell", 0, g.nwell_bottom, width, height)
    add("hvntm", 0, bottom - HVNTM_ENCLOSE, width, g.ndiff_top + HVNTM_ENCLOSE)
    add("nsdm", 0, bottom - tech.IMPLANT_ENCLOSE, width, g.ndiff_top + tech.IMPLANT_ENCLOSE)
    p_left, p_right = g.p_row[0][0], g.p_row[-1][1]
    add("psdm", p_left - tech.IMPLANT_ENCLOSE, p_bottom - tech.IMPLANT_ENCLOSE,
        p_right + tech.IMPLANT_ENCLOSE, g.pdiff_top + tech.IMPLANT_ENCLOSE)

    def li_span(instance):
        box = instance.native_elements["li"].bbox + np.array(instance.xy)
        return int(box[0][1]), int(box[1][1])

    # storage columns from the n-diffusion up to the p-diffusion
    for name in ("Q", "QB"):
        add("li", cx[name], li_span(n_contacts[f"N_{name}"])[0], cx[name] + LICON, li_span(p_contacts[name])[1])

    # cross-coupling rows
    add("li", px["PD_L"] - LI_ENCLOSE_END, g.row_a, cx["QB"] + LICON, g.row_a + LICON)
    add("li", cx["Q"], g.row_b, px["PD_R"] + LICON + LI_ENCLOSE_END, g.row_b + LICON)

    # VSS straps down to the p-tap, VDD strap up to the n-tap
    for name in ("N_VSS", "N_VSS_L", "N_VSS_R"):
        if name in n_contacts:
            add("li", cx[name], ptap_licon, cx[name] + LICON, li_span(n_contacts[name])[1])
    add("li", cx["VDD"], li_span(p_contacts["VDD"])[0], cx["VDD"] + LICON, ntap_licon + LICON)

    # rails, word line and bit lines on their tracks, edge to edge
    bit = tech.VIA + 2 * tech.VIA_ENCLOSE
    word = LICON + 2 * tech.MCON_ENCLOSE
    vertical = [(0, bit), (cx["BL"] + LICON // 2, bit), (cx["BLB"] + LICON // 2, bit)]
    horizontal = [(0, 0), (ptap.y1 // 2, ptap.y1), (g.row_b + LICON // 2, word),
                  ((ntap.y0 + ntap.y1) // 2, NTAP_HEIGHT)]
    tracks = tech.routing_grid(CELL, vertical, horizontal, (width, height))
    for row in range(1, 4):
        drawing.design.route(grid=tracks, mn=np.array([[0, row], [len(vertical), row]]))
    for column in range(1, len(vertical)):
        drawing.design.route(grid=tracks, mn=np.array([[column, 0], [column, len(horizontal)]]))

    # word-line contacts
    for name in ("PG_L", "PG_R"):
        add("mcon", px[name], g.row_b, px[name] + tech.MCON, g.row_b + tech.MCON)

    # bit lines and storage nodes up to met2 on the lowest licon of their contacts
    def lowest_licon_centre(instance):
        return int(instance.xy[1] + instance.native_elements["licon0"].bbox[0][1]) + LICON // 2

    for name in ("BL", "BLB"):
        place("via_stack", cx[name] + LICON // 2, lowest_licon_centre(p_contacts[name]), top="met2")
    pads = {}
    for name in ("Q", "QB"):
        centre = cx[name] + LICON // 2
        node = place("via_stack", centre, lowest_licon_centre(p_contacts[name]), top="met2")
        pad = node.native_elements["met2"].bbox + np.array(node.xy)
        pads[name] = (centre - NODE_HALF, int(pad[0][1]), centre + NODE_HALF, int(pad[1][1]))
        add("met2", *pads[name])

    # ports
    for name in ("BL", "BLB"):
        centre = cx[name] + LICON // 2
        drawing.pin(name, "met2", centre - BIT_HALF, 0, centre + BIT_HALF, height)
    drawing.pin("WLB", "met1", 0, g.row_b - tech.MCON_ENCLOSE, width, g.row_b + LICON + tech.MCON_ENCLOSE)
    drawing.pin("VSS", "met1", 0, 0, width, ptap.y1)
    drawing.pin("VDD", "met1", 0, ntap.y0, width, ntap.y1)
    for name, pad in pads.items():
        drawing.pin(name, "met2", *pad)
    return drawing.design
