"""kr_miller and kr_base bit-cell generators

Places the templates of the technology module on the 5 nm placement grid at
the coordinates of the geometry functions and adds the wires between them.
Both cells share the device stack from the p-tap up to the n-tap.
"""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from . import geometry as rules
from . import tech
from .geometry import Box
from .tech import rect

CELL = "kr_miller"
BASE_CELL = "kr_base"


class Drawing:
    """A laygo2 design with the helpers the generator uses."""

    def __init__(self, name):
        self.design = Design(name=name, libname="kosmorad")
        self.grid = tech.placement_grid()
        self.count = 0

    def place(self, template, x, y, **params):
        """Place a template instance with its origin at (x, y) nm."""
        if x % rules.GRID or y % rules.GRID:
            raise ValueError(f"{template} placed off the grid at {x},{y}")
        self.count += 1
        instance = tech.TEMPLATES[template].generate(name=f"{template}{self.count}", params=params)
        self.design.place(inst=instance, grid=self.grid, mn=[x // rules.GRID, y // rules.GRID])
        return instance

    def add(self, layer, x0, y0, x1, y1):
        """Add a wire or fill rectangle."""
        self.count += 1
        self.design.append(rect(layer, x0, y0, x1, y1, name=f"r{self.count}"))

    def add_box(self, layer, box):
        self.add(layer, box.x0, box.y0, box.x1, box.y1)

    def pin(self, net, layer, x0, y0, x1, y1):
        """Add a port: a pin rectangle on the metal's pin purpose, labelled with the net."""
        self.design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=net))


COLUMNS = ("BL", "Q", "QB", "BLB")

# half widths of the met2 bit lines and storage-node columns
BIT_HALF = tech.VIA // 2 + tech.VIA_ENCLOSE
NODE_HALF = rules.VIA2 // 2 + tech.VIA2_MET2_ENCLOSE


def _centre(x):
    return x + rules.LICON // 2


@dataclass(frozen=True)
class Stack:
    """Placed parts of the device stack that each cell wires on from, nm."""

    p_centre: int             # centre of the p-diffusion contacts
    ntap_licon: int           # bottom of the n-tap licon row
    nodes: dict               # Q and QB via stacks on the p-diffusion contacts


def routing_grid(g, name=CELL):
    """Return the cell's met2 and met1 tracks.

    Vertical met2 tracks lie on the BL, Q, QB and BLB contact columns and
    horizontal met1 tracks on the VSS rail, the word line and the VDD rail.
    """
    bit = tech.VIA + 2 * tech.VIA_ENCLOSE
    node = rules.VIA2 + 2 * tech.VIA2_MET2_ENCLOSE
    vertical = [(0, bit)] + [(_centre(g.contact_x[name]), bit if name in ("BL", "BLB") else node) for name in COLUMNS]
    word = rules.LICON + 2 * tech.MCON_ENCLOSE
    horizontal = [(0, 0), (g.ptap.y1 // 2, g.ptap.y1),
                  (g.row_a + rules.LICON // 2, word), ((g.ntap.y0 + g.ntap.y1) // 2, rules.NTAP_HEIGHT)]
    return tech.routing_grid(name, vertical, horizontal, (g.width, g.height))


def _draw_devices(drawing, g):
    """Draw the device stack, its rails, word line and bit lines, and the storage nodes up to met2."""
    width, height = g.width, g.height
    gx, cx = g.gate_x, g.contact_x
    add, place = drawing.add, drawing.place

    # outline and thick-oxide marker
    add("prBoundary", 0, 0, width, height)
    add("hvi", 0, 0, width, height)

    # p-tap strip inside the marker, its implant out to the edges for the mirrored neighbour
    ptap = g.ptap
    edge = rules.HVI_ENCLOSE
    place("tap", ptap.x0, ptap.y0, kind="p", width=ptap.width, height=ptap.height,
          implant=(edge, edge, edge, tech.IMPLANT_ENCLOSE))
    ptap_licon = ptap.y0 + tech.centred(ptap.height, rules.LICON)
    add("li", 0, ptap_licon, width, ptap_licon + rules.LICON)

    # n-diffusion row, narrow at the pass gates
    bottom = g.ndiff_bottom
    narrow_top = bottom + g.pass_gate
    step_left = gx["PG_L"] + rules.GATE_LENGTH + rules.STEP_CLEARANCE
    step_right = gx["PG_R"] - rules.STEP_CLEARANCE
    add("diff", rules.NDIFF_END, bottom, step_left, narrow_top)
    add("diff", step_left, bottom, step_right, g.ndiff_top)
    add("diff", step_right, bottom, width - rules.NDIFF_END, narrow_top)

    # gates: pass gates end at their poly contact, pull-downs run on as pull-ups
    pass_top = g.row_a + rules.LICON + tech.POLY_ENCLOSE_LICON_END
    pull_top = g.pdiff_top + rules.POLY_PAST_DIFF
    for name in ("PG_L", "PG_R"):
        place("nmos", gx[name], bottom, w=g.pass_gate, l=rules.GATE_LENGTH,
              poly_above=pass_top - narrow_top)
    for name in ("PD_L", "PD_R"):
        place("nmos", gx[name], bottom, w=g.pull_down, l=rules.GATE_LENGTH,
              poly_above=pull_top - g.ndiff_top)
        place("pmos", gx[name], g.pdiff_bottom, w=g.pull_up, l=rules.GATE_LENGTH)

    # n-diffusion contacts
    for name in ("BL", "Q", "QB", "BLB"):
        place("diff_contact", cx[name], bottom, h=g.pass_gate)
    vss = place("diff_contact", cx["VSS"], bottom, h=g.pull_down)

    # poly contacts: word line on both pass gates, QB on PD_L, Q on PD_R
    poly_contact_x = {name: gx[name] + (rules.GATE_LENGTH - rules.LICON) // 2
                      for name in ("PG_L", "PD_L", "PD_R", "PG_R")}
    # keep the storage-node pads flat, the li bands past them give the li.5 enclosure
    for name in ("PG_L", "PG_R"):
        place("poly_contact", poly_contact_x[name], g.row_a)
    place("poly_contact", poly_contact_x["PD_L"], g.row_a, li_extend=0)
    place("poly_contact", poly_contact_x["PD_R"], g.row_b, li_extend=0)

    # p-diffusion row under the pull-down gate lines
    p_left = cx["Q"] - rules.DIFF_ENCLOSE_LICON
    p_right = cx["QB"] + rules.LICON + rules.DIFF_ENCLOSE_LICON
    add("diff", p_left, g.pdiff_bottom, p_right, g.pdiff_top)
    for name in ("Q", "QB"):
        place("diff_contact", cx[name], g.pdiff_bottom, h=g.pull_up)
    place("diff_contact", cx["VSS"], g.pdiff_bottom, h=g.pull_up)

    # n-tap strip and VDD rail along the top
    ntap = g.ntap
    place("tap", ntap.x0, ntap.y0, kind="n", width=ntap.width, height=ntap.height)
    ntap_licon = ntap.y0 + tech.centred(ntap.height, rules.LICON)
    add("li", 0, ntap_licon, width, ntap_licon + rules.LICON)

    # wells and implants
    add("nwell", 0, g.nwell_bottom, width, height)
    add("hvntm", 0, bottom - rules.HVNTM_ENCLOSE, width, g.ndiff_top + rules.HVNTM_ENCLOSE)
    add("nsdm", 0, bottom - tech.IMPLANT_ENCLOSE, width, g.ndiff_top + tech.IMPLANT_ENCLOSE)
    add("psdm", p_left - tech.IMPLANT_ENCLOSE, g.pdiff_bottom - tech.IMPLANT_ENCLOSE,
        p_right + tech.IMPLANT_ENCLOSE, g.pdiff_top + tech.IMPLANT_ENCLOSE)

    # local interconnect of the storage nodes
    n_licon = bottom + (g.pass_gate - rules.LICON) // 2
    n_licon -= n_licon % rules.GRID
    p_licon = g.pdiff_bottom + (g.pull_up - rules.LICON) // 2
    p_licon -= p_licon % rules.GRID
    li_bottom = n_licon - tech.LI_ENCLOSE_END
    li_top = p_licon + rules.LICON + tech.LI_ENCLOSE_END
    for name in ("Q", "QB"):
        add("li", cx[name], li_bottom, cx[name] + rules.LICON, li_top)
    add("li", cx["Q"], g.row_b, poly_contact_x["PD_R"] + rules.LICON + tech.LI_ENCLOSE_END,
        g.row_b + rules.LICON)
    add("li", poly_contact_x["PD_L"] - tech.LI_ENCLOSE_END, g.row_a, cx["QB"] + rules.LICON,
        g.row_a + rules.LICON)

    # VSS strap from the middle contact to the p-tap on li
    vss_top = int(vss.xy[1]) + max(r.bbox[1][1] for k, r in vss.native_elements.items() if k.startswith("licon"))
    add("li", cx["VSS"], ptap_licon, cx["VSS"] + rules.LICON, vss_top + tech.LI_ENCLOSE_END)

    # rails and word line on met1 tracks, bit lines on met2 tracks, edge to edge
    tracks = routing_grid(g, drawing.design.cellname)
    for row in range(1, 4):
        drawing.design.route(grid=tracks, mn=np.array([[0, row], [len(COLUMNS) + 1, row]]))
    for column in (1, len(COLUMNS)):
        drawing.design.route(grid=tracks, mn=np.array([[column, 0], [column, 4]]))

    # word-line contacts
    for name in ("PG_L", "PG_R"):
        x = poly_contact_x[name]
        add("mcon", x, g.row_a, x + tech.MCON, g.row_a + tech.MCON)

    # bit-line contacts up to met2
    n_centre = n_licon + rules.LICON // 2
    for name in ("BL", "BLB"):
        place("via_stack", _centre(cx[name]), n_centre, top="met2")

    # storage nodes up to met2
    p_centre = p_licon + rules.LICON // 2
    nodes = {name: place("via_stack", _centre(cx[name]), p_centre, top="met2") for name in ("Q", "QB")}
    return Stack(p_centre=p_centre, ntap_licon=ntap_licon, nodes=nodes)


def _supply_and_word_pins(drawing, g):
    """Add the ports that both cells share: bit lines, word line and rails."""
    for name in ("BL", "BLB"):
        centre = _centre(g.contact_x[name])
        drawing.pin(name, "met2", centre - BIT_HALF, 0, centre + BIT_HALF, g.height)
    drawing.pin("WL", "met1", 0, g.row_a - tech.MCON_ENCLOSE, g.width, g.row_a + rules.LICON + tech.MCON_ENCLOSE)
    drawing.pin("VSS", "met1", 0, 0, g.width, g.ptap.y1)
    drawing.pin("VDD", "met1", 0, g.ntap.y0, g.width, g.ntap.y1)


def draw(geometry):
    """Return the laygo2 design of kr_miller for a CellGeometry."""
    g = geometry
    cx = g.contact_x
    drawing = Drawing(CELL)
    add, place = drawing.add, drawing.place
    stack = _draw_devices(drawing, g)
    p_centre, ntap_licon = stack.p_centre, stack.ntap_licon

    # storage-node pads out to the capacitor's vias
    q = _centre(cx["Q"])
    pad_reach = tech.VIA // 2 + tech.VIA_ENCLOSE_END
    add("met2", q - NODE_HALF, min(p_centre - pad_reach, g.tab_via2.y0 - tech.VIA2_MET2_ENCLOSE_END),
        q + NODE_HALF, max(p_centre + pad_reach, g.tab_via2.y1 + tech.VIA2_MET2_ENCLOSE_END))
    qb = _centre(cx["QB"])
    add("met2", qb - NODE_HALF, g.landing_via2.y0 - tech.VIA2_MET2_ENCLOSE_END,
        qb + NODE_HALF, p_centre + pad_reach)

    # VDD strap from the pull-up sources across the flat ground to the n-tap, on met2
    vdd = _centre(cx["VSS"])
    ntap_centre = ntap_licon + rules.LICON // 2
    place("via_stack", vdd, p_centre, top="met2")
    place("via_stack", vdd, ntap_centre, top="met2")
    strap_half = tech.VIA // 2 + tech.VIA_ENCLOSE
    add("met2", vdd - strap_half, p_centre, vdd + strap_half, ntap_centre)

    # coupling capacitor: Q on the met3 bottom plate, QB on capm and met4
    capm = g.capm
    mim = place("mim", capm.x0, capm.y0, w=capm.width, l=capm.height)
    drawing.add_box("via2", g.tab_via2)
    enclose = rules.MET3_ENCLOSE_VIA2
    add("met3", g.tab_via2.x0 - enclose, g.tab_via2.y0 - enclose, g.tab_via2.x1 + enclose, capm.y0)
    drawing.add_box("met3", g.landing)
    drawing.add_box("via2", g.landing_via2)
    drawing.add_box("via3", g.landing_via3)

    # carry the top plate down to the landing on met4
    top_plate = mim.native_elements["top"].bbox + np.array(mim.xy)
    plate_x0, plate_y0 = int(top_plate[0][0]), int(top_plate[0][1])
    cover = rules.MET4_ENCLOSE_VIA3
    strip_x0, strip_x1 = g.landing_via3.x0 - cover, g.landing_via3.x1 + cover
    band = 2 * cover + rules.VIA3
    add("met4", strip_x0, g.landing_via3.y0 - cover, strip_x1, plate_y0 + band)
    add("met4", plate_x0, plate_y0, strip_x1, plate_y0 + band)

    # ports
    _supply_and_word_pins(drawing, g)
    drawing.pin("Q", "met2", q - NODE_HALF, g.tab_via2.y0, q + NODE_HALF, g.tab_via2.y1)
    drawing.pin("QB", "met2", qb - NODE_HALF, g.landing_via2.y0, qb + NODE_HALF, g.landing_via2.y1)
    return drawing.design


def draw_base(geometry):
    """Return the laygo2 design of kr_base for a CellGeometry of geometry.base_cell."""
    g = geometry
    if g.capm is not None:
        raise ValueError("kr_base is drawn without a capacitor; pass the geometry of geometry.base_cell")
    cx = g.contact_x
    drawing = Drawing(BASE_CELL)
    stack = _draw_devices(drawing, g)

    # VDD strap from the pull-up sources up to the n-tap rail, on li over the bare gap
    vdd = cx["VSS"]
    drawing.add("li", vdd, stack.p_centre - rules.LICON // 2, vdd + rules.LICON, stack.ntap_licon + rules.LICON)

    # ports, the storage nodes on pads as wide as their met2 columns
    _supply_and_word_pins(drawing, g)
    for name, node in stack.nodes.items():
        centre = _centre(cx[name])
        pad = node.native_elements["met2"].bbox + np.array(node.xy)
        y0, y1 = int(pad[0][1]), int(pad[1][1])
        drawing.add("met2", centre - NODE_HALF, y0, centre + NODE_HALF, y1)
        drawing.pin(name, "met2", centre - NODE_HALF, y0, centre + NODE_HALF, y1)
    return drawing.design


def port_boxes(design):
    """Return the pin rectangle of every port, nm."""
    return {pin.netname: Box(*(int(v) for v in np.asarray(pin.xy).flatten())) for pin in design.pins.values()}
