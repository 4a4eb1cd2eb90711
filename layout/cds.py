"""CDS network: Cs/Cf array, C_P, hold capacitors, AZ switches and hold gates."""
import os
import sys

import gdstk

import kit

# unit cap_cmim and its Metal5 border
UNIT = 12.9
BORDER = 0.6
FOOT = UNIT + 2 * BORDER
GAP = 1.0
PITCH = FOOT + GAP
ARRAY = 3 * FOOT + 2 * GAP

# dummy border around the array: a strip of cap_cmim one gap from each side
STRIP = 2.5
BAND = GAP + STRIP + 2 * BORDER

# array origin, the lower-left corner of its Metal5
AX = 6.8 + BAND
AY = 31.2 + BAND
# VO line, also the mirror axis of the hold gates. We run it 4.5 um below the middle row's centre,
# clear of the vg straps, so that the Metal5 plates shield it from vg everywhere but in two gaps.
AXIS = AY + PITCH + FOOT / 2 - 4.5

HOLD_GAP = 1.9  # C_R and C_S from the axis, room for a shield between their plates
BRIDGE = 3.0  # across each gap of the TopMetal2 shield


def plate(child):
    """TopMetal1 plate of a cmim cell, in the cell's own coordinates."""
    for polygon in child.get_polygons():
        if (polygon.layer, polygon.datatype) == kit.METAL[6]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            return x0, y0, x1, y1
    raise SystemExit(f"{child.name}: no TopMetal1 plate")


def capacitor(cell, size, x, y):
    """A cmim of SIZE um with its Metal5 lower-left at (x, y); returns the top plate's box."""
    child = kit.device("cmim", w=f"{size}u", l=f"{size}u")
    kit.place(cell, child, x + BORDER, y + BORDER)
    x0, y0, x1, y1 = plate(child)
    return x + BORDER + x0, y + BORDER + y0, x + BORDER + x1, y + BORDER + y1


def capacitor_strip(cell, x, y, width, height):
    """A dummy cmim whose Metal5 covers the box from (x, y), WIDTH by HEIGHT."""
    child = kit.device("cmim", w=f"{kit.snap(width - 2 * BORDER):.3f}u", l=f"{kit.snap(height - 2 * BORDER):.3f}u")
    kit.place(cell, child, x + BORDER, y + BORDER)


def transistor(cell, kind, width, x, y):
    """An hv PCell with its Activ lower-left at (x, y), one finger, L 0.45 um."""
    kit.place(cell, kit.device(kind, w=f"{width}u", l="0.45u", ng="1"), x, y)


def gate(cell, x, y, width, above):
    """Contact for the gate of the one-finger device at (x, y), past its poly end above or below.

    Returns the contact's centre."""
    xc = kit.finger(x, 0.45, 0)
    edge = y + width if above else y
    yc = edge + 0.4 if above else edge - 0.4
    kit.gate_pad(cell, xc, yc, edge, 0.45)
    return xc, yc


def ptap(cell, x0, y0, x1, y1):
    """Substrate tie over the box, Metal1 over its whole width."""
    kit.tap(cell, x0, y0, x1, y1, p_type=True)
    kit.rect(cell, kit.METAL[1], x0, y0, x1, y1)


def hold_gate(cell, x, sign):
    """Transmission gate VO to OUTR (SIGN 1) or OUTS (SIGN -1), mirrored about the axis.

    Returns the gate contacts of its PMOS and NMOS."""
    def y(offset):
        return AXIS + sign * offset

    # PMOS next to the axis in the shared well, NMOS beyond it
    p_low = y(0.9) if sign > 0 else y(4.9)
    n_low = y(7.0) if sign > 0 else y(9.0)
    transistor(cell, "pmosHV", 4, x, p_low)
    transistor(cell, "nmosHV", 2, x, n_low)

    # pSD over the PMOS gate contact as well
    kit.rect(cell, kit.PSD, x - 0.18, p_low - 0.6, x + 1.31, p_low + 4.6)

    # gate contacts away from the axis
    p_gate = gate(cell, x, p_low, 4, above=sign > 0)
    n_gate = gate(cell, x, n_low, 2, above=sign > 0)

    # VO column from the axis through both sources, output column over both drains
    kit.rect(cell, kit.METAL[1], x + 0.07, AXIS, x + 0.23, y(9.0))
    kit.rect(cell, kit.METAL[1], x + 0.9, y(0.9), x + 1.06, y(9.0))
    return p_gate, n_gate


def cds_network():
    cell = gdstk.Cell("cds_network")
    units = {}

    # Cs/Cf array with Cf in the centre, Cs on its sides and dummies in the corners
    for column in range(3):
        for row in range(3):
            x = AX + column * PITCH
            y = AY + row * PITCH
            units[column, row] = (x, y, capacitor(cell, UNIT, x, y))
    middle = AX + PITCH + FOOT / 2
    centre = AY + PITCH + FOOT / 2
    top_edge = AY + ARRAY
    right_edge = AX + ARRAY

    # vg straps from Cf to each Cs, TopMetal1 only
    cf = units[1, 1][2]
    kit.rect(cell, kit.METAL[6], middle - 1.5, cf[3] - 0.1, middle + 1.5, units[1, 2][2][1] + 0.1)
    kit.rect(cell, kit.METAL[6], middle - 1.5, cf[1] + 0.1, middle + 1.5, units[1, 0][2][3] - 0.1)
    kit.rect(cell, kit.METAL[6], cf[0] + 0.1, centre - 1.5, units[0, 1][2][2] - 0.1, centre + 1.5)
    kit.rect(cell, kit.METAL[6], cf[2] - 0.1, centre - 1.5, units[2, 1][2][0] + 0.1, centre + 1.5)

    # COL ring under the array's outer border, one stack to each Cs bottom plate
    inner, outer = 0.45, 0.15
    kit.rect(cell, kit.METAL[3], AX + outer, AY + outer, right_edge - outer, AY + inner)
    kit.rect(cell, kit.METAL[3], AX + outer, top_edge - inner, right_edge - outer, top_edge - outer)
    kit.rect(cell, kit.METAL[3], AX + outer, AY + outer, AX + inner, top_edge - outer)
    kit.rect(cell, kit.METAL[3], right_edge - inner, AY + outer, right_edge - outer, top_edge - outer)
    for x, y in ((middle, AY + 0.3), (middle, top_edge - 0.3), (AX + 0.3, centre), (right_edge - 0.3, centre)):
        kit.stack(cell, x, y, 3, 5)

    # Border strips give every Cs and Cf unit a plate one gap away on each side.
    for y in (AY - BAND, top_edge + GAP):
        capacitor_strip(cell, AX, y, ARRAY, STRIP + 2 * BORDER)
    for x in (AX - BAND, right_edge + GAP):
        capacitor_strip(cell, x, AY, STRIP + 2 * BORDER, ARRAY)

    # Dummy plates to VSS: the corner units through tabs across the border to ties beyond it, the
    # side strips through tabs from the corner units.
    ties = []
    for column, row in ((0, 0), (2, 0), (0, 2), (2, 2)):
        x, y, top = units[column, row]
        xm = x + FOOT / 2
        ym = y + FOOT / 2
        if row == 2:
            tie = top_edge + BAND + 2.5
            kit.rect(cell, kit.METAL[5], xm - 0.82, top_edge - 0.1, xm + 0.82, tie)
            kit.rect(cell, kit.METAL[6], xm - 0.82, top[3] - 0.1, xm + 0.82, tie)
        else:
            tie = AY - BAND - 2.5
            kit.rect(cell, kit.METAL[5], xm - 0.82, AY + 0.1, xm + 0.82, tie)
            kit.rect(cell, kit.METAL[6], xm - 0.82, top[1] + 0.1, xm + 0.82, tie)
        kit.stack(cell, xm, tie, 1, 6)
        kit.via(cell, xm, tie, 6, 7)
        ties.append((xm, tie))
        if column == 0:
            kit.rect(cell, kit.METAL[5], AX - BAND + 0.1, ym - 0.82, AX + 0.1, ym + 0.82)
            kit.rect(cell, kit.METAL[6], AX - BAND + 0.7, ym - 0.82, top[0] + 0.1, ym + 0.82)
        else:
            kit.rect(cell, kit.METAL[5], right_edge - 0.1, ym - 0.82, right_edge + BAND - 0.1, ym + 0.82)
            kit.rect(cell, kit.METAL[6], top[2] - 0.1, ym - 0.82, right_edge + BAND - 0.7, ym + 0.82)

    # C_P below the array, hold capacitors to the right of the hold gates
    cp_top = AY - BAND - 5.2
    cp = capacitor(cell, 26, AX, cp_top - 27.2)
    gates_x = right_edge + 5.1
    caps_x = gates_x + 3.8
    cr = capacitor(cell, 31.6, caps_x, AXIS + HOLD_GAP)
    cs = capacitor(cell, 31.6, caps_x, AXIS - HOLD_GAP - 32.8)

    # bottom plates of C_P, C_R and C_S to VSS
    kit.stack(cell, AX + 13.6, cp_top - 0.3, 1, 5)
    kit.wire(cell, 1, [(AX + 13.6, cp_top - 0.3), (AX + 13.6, ties[0][1])], 0.4)
    for sign in (1, -1):
        for x in (caps_x + 0.3, caps_x + 32.5):
            kit.stack(cell, x, AXIS + sign * 10.5, 1, 5)

    # frame of substrate ties (VSS)
    left, bottom = 0.3, cp_top - 27.2 - 1.2
    right, top = caps_x + 32.8 + 1.5, AXIS + HOLD_GAP + 32.8 + 1.5
    ptap(cell, left, bottom, right, bottom + 0.5)
    ptap(cell, left, top - 0.5, right, top)
    ptap(cell, left, bottom + 0.8, left + 0.5, top - 0.8)
    ptap(cell, right - 0.5, bottom + 0.8, right, top - 0.8)
    for x in (left, right - 0.5):
        kit.rect(cell, kit.METAL[1], x, bottom, x + 0.5, top)
        kit.rect(cell, kit.PSD, x - 0.03, bottom, x + 0.53, top)

    # dummy ties: top ones to the frame, bottom ones and C_P to a line under the array
    for column in (0, 2):
        xm = AX + column * PITCH + FOOT / 2
        kit.wire(cell, 1, [(xm, ties[-1][1]), (xm, top - 0.25)], 0.4)
    kit.wire(cell, 1, [(left + 0.25, ties[0][1]), (ties[1][0], ties[0][1])], 0.4)

    # amplifier reset XMAZ, vg to VO, beside the vg exit of the west Cs
    switch_x = 2.2
    vg_y = centre
    az_x = switch_x + 0.565
    transistor(cell, "nmosHV", 0.5, switch_x, vg_y - 1.55)
    kit.rect(cell, kit.THICKGATEOX, switch_x - 0.27, vg_y - 2.3, switch_x + 1.4, vg_y - 0.53)
    xc, yc = gate(cell, switch_x, vg_y - 1.55, 0.5, above=False)
    kit.stack(cell, xc, yc, 1, 3)

    # vg from the west plate over the border on TopMetal2, then down to XMAZ and the port
    west = units[0, 1][2]
    stack_x = AX - BAND - 2.0
    jumper = west[0] + 1.2
    kit.stack(cell, stack_x, vg_y, 1, 6)
    kit.via(cell, stack_x, vg_y, 6, 7)
    kit.via(cell, jumper, vg_y, 6, 7)
    kit.wire(cell, 7, [(stack_x, vg_y), (jumper, vg_y)], 2.0)
    kit.wire(cell, 1, [(switch_x + 0.98, vg_y - 1.3), (switch_x + 0.98, vg_y), (stack_x, vg_y)], 0.2)
    kit.wire(cell, 2, [(0.15, vg_y), (stack_x, vg_y)], 0.3)

    # VO line from the port past XMAZ and Cf to both hold gates
    kit.wire(cell, 1, [(switch_x + 0.15, vg_y - 1.05), (switch_x + 0.15, AXIS)], 0.16)
    kit.stack(cell, switch_x + 0.15, AXIS, 1, 2)
    kit.wire(cell, 2, [(0.15, AXIS), (gates_x + 0.15, AXIS)], 0.3)
    kit.stack(cell, AX + PITCH + 0.3, AXIS, 2, 5)
    kit.stack(cell, gates_x + 0.15, AXIS, 1, 2)

    # second AZ switch XMAZP, vp to VCM, beside the vp exit of C_P
    vp_y = cp[3] - 0.82
    transistor(cell, "nmosHV", 0.5, switch_x, vp_y + 0.52)
    kit.rect(cell, kit.THICKGATEOX, switch_x - 0.27, vp_y, switch_x + 1.4, vp_y + 1.92)
    xc, yc = gate(cell, switch_x, vp_y + 0.52, 0.5, above=True)
    kit.stack(cell, xc, yc, 1, 3)

    # AZ up the left strip to both switch gates
    kit.wire(cell, 3, [(az_x, bottom + 0.15), (az_x, vg_y - 1.95)], 0.3)

    # vp from the C_P plate down to XMAZP and the port
    kit.rect(cell, kit.METAL[6], stack_x - 0.82, vp_y - 0.82, cp[0] + 0.1, vp_y + 0.82)
    kit.stack(cell, stack_x, vp_y, 2, 6)
    kit.wire(cell, 1, [(switch_x + 0.98, vp_y + 0.52), (switch_x + 0.98, vp_y)], 0.16)
    kit.stack(cell, switch_x + 0.98, vp_y, 1, 2)
    kit.wire(cell, 2, [(0.15, vp_y), (stack_x, vp_y)], 0.3)

    # VCM to the port below vp
    vcm_y = vp_y - 1.0
    kit.wire(cell, 1, [(switch_x + 0.15, vp_y + 0.52), (switch_x + 0.15, vcm_y)], 0.16)
    kit.stack(cell, switch_x + 0.15, vcm_y, 1, 2)
    kit.wire(cell, 2, [(0.15, vcm_y), (switch_x + 0.15, vcm_y)], 0.3)

    # hold gates, mirrored about the VO line; one n-well with its tie between them
    tie_x = gates_x - 1.9
    kit.tap(cell, tie_x, AXIS - 4.9, tie_x + 1.0, AXIS + 4.9, p_type=False)
    kit.rect(cell, kit.NWELL, tie_x - 0.62, AXIS - 5.52, gates_x + 1.75, AXIS + 5.52)
    kit.rect(cell, kit.THICKGATEOX, tie_x - 0.62, AXIS - 9.8, gates_x + 1.75, AXIS + 9.8)
    lines = {1: ("SHR", "SHR_N", "OUTR", top), -1: ("SHS", "SHS_N", "OUTS", bottom)}
    n_line_x = right_edge + 1.5
    p_line_x = right_edge + 2.3
    supply_x = tie_x + 0.5
    outputs = {"OUTR": cr[1] + 0.82, "OUTS": cs[3] - 0.82}
    for sign, (n_name, p_name, out_name, edge) in lines.items():
        p_gate, n_gate = hold_gate(cell, gates_x, sign)
        out_y = outputs[out_name]

        # gate lines to the edge on Metal3
        for (xc, yc), line_x, name in ((p_gate, p_line_x, p_name), (n_gate, n_line_x, n_name)):
            kit.stack(cell, xc, yc, 1, 2)
            kit.wire(cell, 2, [(xc, yc), (line_x, yc)], 0.3)
            kit.cuts(cell, 2, line_x - 0.095, yc - 0.095, line_x + 0.095, yc + 0.095)
            kit.wire(cell, 3, [(line_x, yc), (line_x, edge - sign * 0.15)], 0.3)
            kit.label(cell, 3, name, line_x, edge - sign * 0.2)

        # VDDA from the well tie to the edge
        kit.stack(cell, supply_x, AXIS + sign * 4.4, 1, 3)
        kit.wire(cell, 3, [(supply_x, AXIS + sign * 4.4), (supply_x, edge - sign * 0.2)], 0.4)
        kit.label(cell, 3, "VDDA", supply_x, edge - sign * 0.2)

        # output to its hold capacitor and the right edge, under the capacitor's VSS plate
        kit.stack(cell, gates_x + 0.98, out_y, 1, 2)
        kit.wire(cell, 2, [(gates_x + 0.98, out_y), (right - 0.15, out_y)], 0.3)
        kit.label(cell, 2, out_name, right - 0.2, out_y)

        # substrate tie beyond the NMOS, out to the frame under the capacitor
        ptap(cell, n_line_x - 0.8, AXIS + sign * 10.5 - 0.25, right - 0.8, AXIS + sign * 10.5 + 0.25)
        kit.rect(cell, kit.METAL[1], right - 1.0, AXIS + sign * 10.5 - 0.25, right, AXIS + sign * 10.5 + 0.25)
        kit.rect(cell, kit.PSD, right - 1.0, AXIS + sign * 10.5 - 0.28, right, AXIS + sign * 10.5 + 0.28)

    # hold capacitor plates out on TopMetal1 to stacks beside them
    for box, out_y in ((cr, outputs["OUTR"]), (cs, outputs["OUTS"])):
        kit.rect(cell, kit.METAL[6], caps_x - 1.82, out_y - 0.82, box[0] + 0.1, out_y + 0.82)
        kit.stack(cell, caps_x - 1.0, out_y, 2, 6)

    # VSS shield on TopMetal1 between the two held plates, on Metal5 that joins their bottom plates
    kit.rect(cell, kit.METAL[5], caps_x, AXIS - HOLD_GAP, caps_x + 32.8, AXIS + HOLD_GAP)
    kit.rect(cell, kit.METAL[6], caps_x - 1.82, AXIS - 0.82, caps_x + 32.8, AXIS + 0.82)
    kit.cuts(cell, 5, caps_x + 0.5, AXIS - 0.21, caps_x + 32.3, AXIS + 0.21)

    # COL port from the ring's top side
    kit.wire(cell, 3, [(middle, top_edge - 0.3), (middle, top - 0.15)], 0.3)
    kit.label(cell, 3, "COL", middle, top - 0.2)

    # AZ_N stub, as no device here uses it
    kit.wire(cell, 3, [(az_x - 0.9, bottom + 0.15), (az_x - 0.9, bottom + 2.0)], 0.3)

    # port labels on the left and bottom edges
    kit.label(cell, 2, "vg", 0.15, vg_y)
    kit.label(cell, 2, "VO", 0.15, AXIS)
    kit.label(cell, 2, "vp", 0.15, vp_y)
    kit.label(cell, 2, "VCM", 0.15, vcm_y)
    kit.label(cell, 3, "AZ", az_x, bottom + 0.2)
    kit.label(cell, 3, "AZ_N", az_x - 0.9, bottom + 0.2)
    kit.label(cell, 1, "VSS", left + 0.25, bottom + 0.25)
    # VSS shield on TopMetal2 over vg, vp, OUTR and OUTS, held by the dummy ties, parted around
    # the vg jumper. It is slotted
    # because TopMetal2 wider than 30 um needs slits: its gaps lie over the gaps between units,
    # between the array and the hold gates, and down the middle of the hold capacitors.
    # A bridge halves each gap: a 2 um space beside a strip wider than 5 um may run 50 um at most.
    sheet = gdstk.rectangle((stack_x - 1.2, bottom + 0.8), (right - 0.8, top - 0.8))
    low, high = bottom + 3.3, top - 0.8
    middle_y = (low + high) / 2
    gaps = [gdstk.rectangle((x - 1.0, y0), (x + 1.0, y1)) for x in
            (AX + FOOT + GAP / 2, AX + PITCH + FOOT + GAP / 2, caps_x - 1.5, caps_x + 16.4)
            for y0, y1 in ((low, middle_y - BRIDGE / 2), (middle_y + BRIDGE / 2, top))]
    gaps.append(gdstk.rectangle((stack_x - 3.0, vg_y - 3.0), (jumper + 3.0, vg_y + 3.0)))
    cell.add(*gdstk.boolean(sheet, gaps, "not", layer=kit.METAL[7][0], datatype=kit.METAL[7][1]))

    # no fill in or beside the array
    kit.no_fill(cell, [(AX - BAND - 0.6, AY - BAND - 0.6, right_edge + BAND + 0.6, top_edge + BAND + 0.6)])
    return kit.at_origin(cell)


if __name__ == "__main__":
    kit.write(cds_network(), os.path.join(sys.argv[1], "cds_network.gds"))
