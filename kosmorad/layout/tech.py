"""laygo2 technology module for SKY130 thick-oxide bit cells

Layers, grids and templates. Coordinates are in nanometres, one database
unit each. The layer numbers were read from thick-oxide devices and a
cap_mim_m3_1 that Magic's device generator drew in a scratch folder.
"""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import NativeInstanceTemplate, UserDefinedTemplate

from . import geometry as rules

# GDS layer and datatype of each drawing layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvntm": (125, 20),
    "hvi": (75, 20),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "prBoundary": (235, 4),
}

# label and pin purposes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut sizes and the enclosures each metal needs around them, nm
MCON = 170
VIA = 150
VIA_ENCLOSE = 55                # via.4a and met2.4
VIA_ENCLOSE_END = 85            # via.5a and met2.5
MCON_ENCLOSE = 30               # met1.4
MCON_ENCLOSE_END = 60           # met1.5
VIA2_MET2_ENCLOSE = 40          # via2.4
VIA2_MET2_ENCLOSE_END = 85      # via2.4a
LI_ENCLOSE_END = 80             # li.5
POLY_ENCLOSE_LICON = 50         # licon.8
POLY_ENCLOSE_LICON_END = 80     # licon.8a
NPC_ENCLOSE = 100               # licon.15
IMPLANT_ENCLOSE = 125           # nsd.5a and psd.5a
TAP_ENCLOSE_LICON_END = 120     # licon.7
DIFF_ENCLOSE_LICON_END = 60     # licon.5c, in y because the outer contacts keep only 0.04 um in x
LICON_SPACE = 170               # licon.2
MIMCC_PITCH = 400               # via3.2 at 0.2 um cuts
CAPM_ENCLOSE_VIA3 = 140         # capm.4

# grids
PLACEMENT_PITCH = rules.GRID


def placement_grid():
    """Return the 5 nm grid on which every template is placed."""
    x = OneDimGrid(name="x", scope=[0, PLACEMENT_PITCH], elements=[0])
    y = OneDimGrid(name="y", scope=[0, PLACEMENT_PITCH], elements=[0])
    return PlacementGrid(name="placement", vgrid=x, hgrid=y)


def _mapping(values):
    return CircularMapping(elements=np.array(values, dtype=object), dtype=object)


def routing_grid(name, vertical, horizontal, period):
    """Return a routing grid of a cell: vertical met2 tracks over horizontal met1 tracks.

    vertical and horizontal list (centre, width) pairs in nm; the first track of
    each sits at 0 so that the next period starts on the far edge of the cell.
    period is the cell's (width, height).
    """
    x_centres, x_widths = zip(*vertical)
    y_centres, y_widths = zip(*horizontal)
    via = NativeInstanceTemplate(libname="kosmorad", cellname=f"{name}_via")
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, period[0]], elements=list(x_centres)),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, period[1]], elements=list(y_centres)),
        vwidth=CircularMapping(elements=list(x_widths)),
        hwidth=CircularMapping(elements=list(y_widths)),
        vextension=CircularMapping(elements=[0] * len(x_centres)),
        hextension=CircularMapping(elements=[0] * len(y_centres)),
        vlayer=_mapping([["met2", "drawing"]] * len(x_centres)),
        hlayer=_mapping([["met1", "drawing"]] * len(y_centres)),
        pin_vlayer=_mapping([["met2", "pin"]] * len(x_centres)),
        pin_hlayer=_mapping([["met1", "pin"]] * len(y_centres)),
        viamap=CircularMappingArray(elements=np.array([[via] * len(y_centres)] * len(x_centres), dtype=object),
                                    dtype=object),
        primary_grid="vertical",
    )


def rect(layer, x0, y0, x1, y1, name=None):
    """Return a laygo2 rectangle on a drawing layer."""
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} rectangle {x0},{y0} {x1},{y1}")
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], name=name)


def _template(name, draw):
    """Wrap a drawing function into a laygo2 user-defined template.

    draw(params) returns a dict of rectangles placed about the origin.
    """

    def elements(params):
        return draw(params or {})

    def bbox(params=None):
        boxes = np.array([r.bbox for r in elements(params).values()])
        return np.array([boxes[:, 0].min(axis=0), boxes[:, 1].max(axis=0)])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        native = elements(params)
        return VirtualInstance(
            name=name, libname="kosmorad", cellname=draw.__name__, xy=np.array([0, 0]),
            native_elements=native, shape=shape, pitch=pitch,
            unit_size=bbox(params)[1] - bbox(params)[0], pins=pins(params),
            transform=transform, params=params,
        )

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


def centred(span, size):
    """Return the offset, on the grid, that centres size within span."""
    offset = (span - size) // 2
    return offset - offset % rules.GRID


def _licon_column(x, y0, y1):
    """Return licon cuts stacked at the least pitch, centred between y0 and y1."""
    count = max(1, (y1 - y0 + LICON_SPACE) // (rules.LICON + LICON_SPACE))
    span = count * rules.LICON + (count - 1) * LICON_SPACE
    start = y0 + (y1 - y0 - span) // 2
    start -= start % rules.GRID
    return [
        rect("licon", x, start + k * (rules.LICON + LICON_SPACE), x + rules.LICON,
             start + k * (rules.LICON + LICON_SPACE) + rules.LICON)
        for k in range(count)
    ]


def _gate(params, implant, marker=None):
    """Draw a gate: poly over a channel of width w and length l, origin at the channel corner."""
    w, l = params["w"], params["l"]
    below = params.get("poly_below", rules.POLY_PAST_DIFF)
    above = params.get("poly_above", rules.POLY_PAST_DIFF)
    elements = {
        "poly": rect("poly", 0, -below, l, w + above),
        "channel": rect("diff", 0, 0, l, w),
        "implant": rect(implant, -IMPLANT_ENCLOSE, -IMPLANT_ENCLOSE, l + IMPLANT_ENCLOSE, w + IMPLANT_ENCLOSE),
    }
    if marker:
        elements["marker"] = rect(marker, -rules.HVNTM_ENCLOSE, -rules.HVNTM_ENCLOSE, l + rules.HVNTM_ENCLOSE, w + rules.HVNTM_ENCLOSE)
    return elements


def nmos(params):
    """Draw a thick-oxide nMOS gate with its n+ implant and hvntm."""
    return _gate(params, "nsdm", "hvntm")


def pmos(params):
    """Draw a thick-oxide pMOS gate with its p+ implant; the n-well is the cell's."""
    return _gate(params, "psdm")


def diff_contact(params):
    """Draw a source or drain contact: diffusion, licon column and li strip."""
    height = params["h"]
    li_below = params.get("li_below", LI_ENCLOSE_END)
    li_above = params.get("li_above", LI_ENCLOSE_END)
    elements = {"diff": rect("diff", -rules.DIFF_ENCLOSE_LICON, 0,
                             rules.LICON + rules.DIFF_ENCLOSE_LICON, height)}
    cuts = _licon_column(0, DIFF_ENCLOSE_LICON_END, height - DIFF_ENCLOSE_LICON_END)
    for index, cut in enumerate(cuts):
        elements[f"licon{index}"] = cut
    bottom = cuts[0].bbox[0][1] - li_below
    top = cuts[-1].bbox[1][1] + li_above
    elements["li"] = rect("li", 0, bottom, rules.LICON, top)
    return elements


def poly_contact(params):
    """Draw a poly contact: licon, npc and an li pad that runs along y."""
    extend = params.get("li_extend", LI_ENCLOSE_END)
    return {
        "licon": rect("licon", 0, 0, rules.LICON, rules.LICON),
        "poly": rect("poly", -POLY_ENCLOSE_LICON, -POLY_ENCLOSE_LICON_END,
                     rules.LICON + POLY_ENCLOSE_LICON, rules.LICON + POLY_ENCLOSE_LICON_END),
        "npc": rect("npc", -NPC_ENCLOSE, -NPC_ENCLOSE, rules.LICON + NPC_ENCLOSE, rules.LICON + NPC_ENCLOSE),
        "li": rect("li", 0, -extend, rules.LICON, rules.LICON + extend),
    }


def tap(params):
    """Draw a tap strip: tap diffusion, implant, and a row of licons with mcons over them.

    The cuts are centred in the strip unless licon_y and mcon_y place them.
    """
    width, height, kind = params["width"], params["height"], params["kind"]
    implant = "psdm" if kind == "p" else "nsdm"
    enclose = params.get("implant", (IMPLANT_ENCLOSE,) * 4)
    licon_y = params.get("licon_y", centred(height, rules.LICON))
    mcon_y = params.get("mcon_y", centred(height, MCON))
    elements = {
        "tap": rect("tap", 0, 0, width, height),
        "implant": rect(implant, -enclose[0], -enclose[1], width + enclose[2], height + enclose[3]),
    }
    pitch = 2 * (rules.LICON + LICON_SPACE)
    usable = width - 2 * TAP_ENCLOSE_LICON_END
    count = max(1, (usable - rules.LICON) // pitch + 1)
    start = (width - (count - 1) * pitch - rules.LICON) // 2
    start -= start % rules.GRID
    for k in range(count):
        x = start + k * pitch
        elements[f"licon{k}"] = rect("licon", x, licon_y, x + rules.LICON, licon_y + rules.LICON)
        elements[f"mcon{k}"] = rect("mcon", x, mcon_y, x + MCON, mcon_y + MCON)
    return elements


def via_stack(params):
    """Draw cuts and pads from li up to the named metal, centred on the origin.

    The pads are sized by the cuts they carry; met1 and met2 pads are made
    tall enough for the least metal area.
    """
    top = params["top"]
    elements = {}
    half = MCON // 2
    elements["mcon"] = rect("mcon", -half, -half, half, half)
    pad_x = max(half + MCON_ENCLOSE, VIA // 2 + VIA_ENCLOSE)
    pad_y = max(half + MCON_ENCLOSE_END, VIA // 2 + VIA_ENCLOSE_END, 170)
    elements["met1"] = rect("met1", -pad_x, -pad_y, pad_x, pad_y)
    if top == "met1":
        return elements
    elements["via"] = rect("via", -VIA // 2, -VIA // 2, VIA // 2, VIA // 2)
    elements["met2"] = rect("met2", -pad_x, -pad_y, pad_x, pad_y)
    return elements


def mim(params):
    """Draw the MIM: capm, the met3 bottom plate, the via3 array and the met4 top plate.

    The origin is the capm's lower left corner.
    """
    w, l = params["w"], params["l"]
    plate = rules.MET3_ENCLOSE_CAPM
    elements = {
        "capm": rect("capm", 0, 0, w, l),
        "bottom": rect("met3", -plate, -plate, w + plate, l + plate),
    }
    inner = CAPM_ENCLOSE_VIA3
    columns = (w - 2 * inner - rules.VIA3) // MIMCC_PITCH + 1
    rows = (l - 2 * inner - rules.VIA3) // MIMCC_PITCH + 1
    x_start = (w - (columns - 1) * MIMCC_PITCH - rules.VIA3) // 2
    y_start = (l - (rows - 1) * MIMCC_PITCH - rules.VIA3) // 2
    x_start -= x_start % rules.GRID
    y_start -= y_start % rules.GRID
    for i in range(columns):
        for j in range(rows):
            x = x_start + i * MIMCC_PITCH
            y = y_start + j * MIMCC_PITCH
            elements[f"mimcc{i}_{j}"] = rect("via3", x, y, x + rules.VIA3, y + rules.VIA3)
    cover = rules.MET4_ENCLOSE_VIA3
    elements["top"] = rect("met4", x_start - cover, y_start - cover,
                           x_start + (columns - 1) * MIMCC_PITCH + rules.VIA3 + cover,
                           y_start + (rows - 1) * MIMCC_PITCH + rules.VIA3 + cover)
    return elements


TEMPLATES = {
    "nmos": _template("nmos", nmos),
    "pmos": _template("pmos", pmos),
    "diff_contact": _template("diff_contact", diff_contact),
    "poly_contact": _template("poly_contact", poly_contact),
    "tap": _template("tap", tap),
    "via_stack": _template("via_stack", via_stack),
    "mim": _template("mim", mim),
}
