"""Drawing primitives on IHP SG13G2: the kit's PCells, rectangles, via stacks, wires and labels."""
import os
import sys
import tempfile

import gdstk

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
MIM = (36, 0)
VMIM = (129, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
# Fill blockage: datatype 23 for Activ and GatPoly, NoMetFiller (160/0) for every metal. The kit's
# Magic reads the metals' own blockage (8/23 to 134/23) as obstructions and drops the wiring
# capacitance under them, while its fill scripts honour 160/0 on every metal as well.
NO_FILL_FRONT = [(1, 23), (5, 23)]
NO_METAL_FILL = (160, 0)
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

# cut size, cut space, enclosure by the metal below and above
CUT = {
    0: (0.16, 0.18, 0.07, 0.05),
    1: (0.19, 0.22, 0.05, 0.05),
    2: (0.19, 0.22, 0.05, 0.05),
    3: (0.19, 0.22, 0.05, 0.05),
    4: (0.19, 0.22, 0.05, 0.05),
    5: (0.42, 0.42, 0.1, 0.42),
    6: (0.9, 1.06, 0.5, 0.5),
}
# least width of each metal (6 is TopMetal1)
MIN_WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}
MIN_SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64, 7: 2.0}

GRID = 0.005

_devices = {}


def snap(value):
    return round(value / GRID) * GRID


def _pcell_layout():
    klayout = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    for path in (klayout + "/python", klayout + "/python/pycell4klayout-api/source/python"):
        if path not in sys.path:
            sys.path.insert(0, path)
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    return pya, layout


def device(kind, name=None, **params):
    """The kit's PCell KIND (nmosHV, pmosHV, cmim, ptap1, ntap1, ...) as a gdstk cell.

    Parameters are given as the PCell takes them, as strings ("0.3u"). One cell is made for each
    set of parameters; NAME defaults to the kind and its parameters."""
    key = (kind, tuple(sorted(params.items())))
    if key in _devices:
        return _devices[key]
    pya, layout = _pcell_layout()
    made = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    if made is None:
        raise SystemExit(f"kit: no PCell {kind} with {params}")
    if name is None:
        name = kind + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
        name = name.replace(".", "p").replace("-", "m")
    made.name = name
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path)
        cells = {c.name: c for c in gdstk.read_gds(path).cells}
    cell = cells[name]
    _devices[key] = cell
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *layer))


def wire(cell, metal, points, width=None):
    """A Manhattan path on metal METAL (1-6) through POINTS, square ends half its width past them."""
    width = width or MIN_WIDTH[metal]
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire: ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
        half = width / 2
        rect(cell, METAL[metal], min(xa, xb) - half, min(ya, yb) - half,
             max(xa, xb) + half, max(ya, yb) + half)


def cuts(cell, level, x0, y0, x1, y1):
    """As many cuts of LEVEL (0 contact, 1-4 via, 5 TopVia1) as fit in the box, centred."""
    size, space, _, _ = CUT[level]
    layer = CONT if level == 0 else VIA[level]
    nx = max(1, int((x1 - x0 + space) // (size + space)))
    ny = max(1, int((y1 - y0 + space) // (size + space)))
    width = nx * size + (nx - 1) * space
    height = ny * size + (ny - 1) * space
    left = snap((x0 + x1 - width) / 2)
    bottom = snap((y0 + y1 - height) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, x, y, bottom, top, width=0.0, height=0.0):
    """A stack of vias from metal BOTTOM up to metal TOP, centred at (x, y), with pads on every
    metal between. WIDTH and HEIGHT set the cut field (one cut when left at zero)."""
    for level in range(bottom, top):
        size, _, below, above = CUT[level]
        w = max(width, size)
        h = max(height, size)
        cuts(cell, level, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        for metal, margin in ((level, below), (level + 1, above)):
            if metal == 0:
                continue
            pad_w = max(w + 2 * margin, MIN_WIDTH[metal])
            pad_h = max(h + 2 * margin, MIN_WIDTH[metal])
            rect(cell, METAL[metal], x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)


def gate_contact(cell, x, y):
    """A poly pad with one contact and its Metal1, centred at (x, y), for a PCell's gate end."""
    rect(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_pad(cell, x, y, poly_end, length=0.3):
    """A gate contact at (x, y) on a gate of LENGTH whose poly ends at POLY_END, the poly drawn out
    to it."""
    reach = y - 0.15 if y > poly_end else y + 0.15
    rect(cell, GATPOLY, x - length / 2, poly_end, x + length / 2, reach)
    gate_contact(cell, x, y)


def strip(x, length, k):
    """Centre of source/drain strip K of an hv PCell placed at X with gate length LENGTH."""
    return x + 0.15 + (length + 0.38) * k


def finger(x, length, k):
    """Centre of gate finger K of an hv PCell placed at X with gate length LENGTH."""
    return x + 0.34 + length / 2 + (length + 0.38) * k


def stack(cell, x, y, bottom, top):
    """One cut on each level from metal BOTTOM up to metal TOP at (x, y), with pads of each metal's
    least area, narrow enough to sit on a PCell's source/drain strip."""
    below_top = min(top, 5)
    for level in range(bottom, below_top):
        cuts(cell, level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in range(bottom, below_top + 1):
        half = 0.18 if metal == 1 else 0.26
        rect(cell, METAL[metal], x - 0.145, y - half, x + 0.145, y + half)
    if top == 6:
        via(cell, x, y, 5, 6)


def tap(cell, x0, y0, x1, y1, p_type):
    """A substrate (P_TYPE) or n-well tie over the box: Activ, contacts and Metal1.

    Drawn rather than placed as the kit's ptap1 or ntap1: the kit's LVS deck reads those PCells'
    text as a device to a separate body net, which the schematics do not carry. An n-well tie
    needs its well drawn around it."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    if p_type:
        rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    cuts(cell, 0, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    rect(cell, METAL[1], x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)


def ring(cell, x0, y0, x1, y1, width, p_type):
    """A closed tie ring of WIDTH whose outer edge is the box: Activ, contacts and Metal1.

    The rows' contacts stop short of the columns, so that no two cuts meet at a corner."""
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    sides = [(x0, y0, inner[0], y1), (inner[2], y0, x1, y1),
             (inner[0], y0, inner[2], inner[1]), (inner[0], inner[3], inner[2], y1)]
    for index, (a, b, c, d) in enumerate(sides):
        rect(cell, ACTIV, a, b, c, d)
        rect(cell, METAL[1], a, b, c, d)
        if p_type:
            rect(cell, PSD, a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        if index < 2:
            cuts(cell, 0, a + 0.07, b + 0.07, c - 0.07, d - 0.07)
        else:
            cuts(cell, 0, a + 0.3, b + 0.07, c - 0.3, d - 0.07)


def no_fill(cell, boxes):
    """Fill blockage over the boxes, for Activ and GatPoly and for every metal.

    Activ's and GatPoly's blockage keeps 1 um from the cell's own Activ, GatPoly and metal. Magic
    reads those two as obstructions on its active plane: painted over poly and diffusion they cut
    every gate off its contact, and beside a wire they take its fringe capacitance."""
    areas = [gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1))) for x0, y0, x1, y1 in boxes]
    drawn = []
    for layer, datatype in [ACTIV, GATPOLY] + list(METAL.values()):
        drawn += cell.get_polygons(layer=layer, datatype=datatype)
    kept = gdstk.offset(drawn, 1.0)
    for layer, datatype in NO_FILL_FRONT:
        cell.add(*gdstk.boolean(areas, kept, "not", layer=layer, datatype=datatype))
    for x0, y0, x1, y1 in boxes:
        rect(cell, NO_METAL_FILL, x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    """A port label on metal METAL's text layer, at a point on that metal."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[metal][0], texttype=TEXT[metal][1]))


def place(cell, child, x=0.0, y=0.0, rotation=0.0, x_reflection=False):
    reference = gdstk.Reference(child, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection)
    cell.add(reference)
    return reference


def at_origin(cell):
    """Moves every shape of CELL so that its bounding box starts at (0, 0); returns CELL."""
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for item in cell.references + cell.labels:
        item.origin = (item.origin[0] + dx, item.origin[1] + dy)
    return cell


def write(top, path):
    """Writes TOP and every cell under it to the GDS file PATH."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
