"""Pixel and column load of powdcg."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import gate_pad, label, place, rect, stack, tap, wire  # noqa: E402


# pixel's edges before it is moved to the origin, and the photodiode's open area
TOP, BOTTOM, LEFT, RIGHT = 2.55, -6.05, -5.4, 9.72
OPEN_AREA = (LEFT + 0.3, -3.6, -0.7, -1.0)


def pixel():
    cell = gdstk.Cell("pixel")
    top, bottom, left, right = TOP, BOTTOM, LEFT, RIGHT
    open_area = OPEN_AREA

    # reset and DCG PMOS on one p+ strip; the well runs edge to edge, so neighbours share it
    # MDCG's left diffusion is MRST's drain, so fd has one shared p+ region and MDCG's far end.
    place(cell, kit.device("pmosHV", w="0.3u", l="0.4u", ng="1"), 0, 0)
    place(cell, kit.device("pmosHV", w="0.3u", l="6.4u", ng="1"), 0.78, 0)
    tap(cell, 8.1, 0, 9.1, 0.3, p_type=False)
    rect(cell, kit.NWELL, left, -0.62, right, 0.92)

    # transfer gate beside the photodiode's open area, source follower, row select
    place(cell, kit.device("nmosHV", w="0.3u", l="0.5u", ng="1"), -0.1, -1.54)
    place(cell, kit.device("nmosHV", w="2u", l="1u", ng="1"), 5.5, -3.24)
    place(cell, kit.device("nmosHV", w="1u", l="0.45u", ng="1"), 4.1, -3.24)
    tap(cell, 1.6, -3.4, 2.6, -3.1, p_type=True)
    rect(cell, kit.THICKGATEOX, left, bottom, right, top)

    # gate contacts
    gate_pad(cell, 0.54, 0.6, 0.48)
    gate_pad(cell, 4.3, 0.6, 0.48)
    gate_pad(cell, 0.49, -1.8, -1.72)
    gate_pad(cell, 6.34, -1.02, -1.06)
    gate_pad(cell, 4.665, -3.55, -3.42)

    # fd
    # MDCG's two ends are 6.8 um apart, so one Metal2 run below the strip joins them, with the
    # transfer gate's drain under the shared end and the follower's gate pad on the run. Metal1
    # stays at the contacts: Magic gives MDCG, whose source and drain are both fd, a source
    # junction as large as fd's Metal1.
    for x, y in ((0.93, -1.3), (0.93, 0.05), (7.71, 0.05), (6.34, -1.02)):
        stack(cell, x, y, 1, 2)
    wire(cell, 2, [(0.93, -1.3), (0.93, 0.05)], 0.3)
    wire(cell, 2, [(7.71, -0.9), (7.71, 0.05)], 0.3)
    wire(cell, 2, [(0.93, -0.9), (7.71, -0.9)])

    # src
    wire(cell, 1, [(5.08, -2.74), (5.65, -2.74)])

    # Row lines across on Metal2, DCG and RST_N above the well, VSS, RS and TX below the devices.
    # RST_N and TX switch in every row, so they run farthest from fd: their kicks on fd lengthen
    # the signal sample's settling.
    rows = {"RST_N": 2.05, "DCG": 1.35, "TX": -5.6, "RS": -4.9, "VSS": -4.2}
    for name, y in rows.items():
        wire(cell, 2, [(left + 0.15, y), (right - 0.15, y)], 0.3)
        label(cell, 2, name, left + 0.1, y)
    for x, y0, name in ((0.54, 0.6, "RST_N"), (4.3, 0.6, "DCG"), (0.49, -1.8, "TX"),
                        (4.665, -3.55, "RS"), (2.1, -3.25, "VSS")):
        wire(cell, 1, [(x, y0), (x, rows[name])])
        stack(cell, x, rows[name], 1, 2)

    # Column lines along on Metal3: VRST, COL and VDDA. VRST steps right from the reset device, so
    # that it runs clear of the photodiode's node.
    columns = {"VRST": (2.4, 0.05), "COL": (3.6, -2.74), "VDDA": (8.9, -1.0)}
    wire(cell, 1, [(4.25, -2.74), (3.6, -2.74)])
    wire(cell, 1, [(7.03, -2.24), (8.9, -2.24), (8.9, 0.15)])
    stack(cell, 0.15, 0.05, 1, 3)
    wire(cell, 3, [(0.15, 0.05), (2.4, 0.05)], 0.3)
    for name, (x, y) in columns.items():
        if name != "VRST":
            stack(cell, x, y, 1, 3)
        wire(cell, 3, [(x, bottom + 0.15), (x, top - 0.15)], 0.3)
        label(cell, 3, name, x, top - 0.1 if name != "COL" else bottom + 0.1)

    # Photodiode at the edge of its open area. The bench's model needs the transfer gate's coupling
    # when TX falls to bring the flushed photodiode back under its step, so its wire runs beside
    # TX's gate line. In an array this wire is not there.
    wire(cell, 1, [(0.05, -1.39), (open_area[2] + 0.1, -1.39)])
    wire(cell, 1, [(0.05, -1.39), (0.05, rows["TX"]), (-2.5, rows["TX"])])
    label(cell, 1, "PD", open_area[2] + 0.15, -1.39)
    return kit.at_origin(cell)


def col_load():
    cell = gdstk.Cell("col_load")
    top, bottom, left, right = 6.52, -0.52, -0.27, 5.52

    place(cell, kit.device("nmosHV", w="6u", l="4u", ng="1"), 0, 0)
    tap(cell, 4.95, 2.5, 5.25, 3.5, p_type=True)
    rect(cell, kit.THICKGATEOX, left, bottom, right, top)
    gate_pad(cell, 2.34, -0.26, -0.18)

    # ports at the edges
    wire(cell, 1, [(4.53, 3.0), (right - 0.08, 3.0)])
    wire(cell, 1, [(0.15, 3.0), (left + 0.08, 3.0)])
    wire(cell, 1, [(2.34, -0.26), (2.34, bottom + 0.08)])

    label(cell, 1, "COL", left + 0.1, 3.0)
    label(cell, 1, "VBN_LOAD", 2.34, bottom + 0.1)
    label(cell, 1, "VSS", right - 0.1, 3.0)
    return kit.at_origin(cell)


if __name__ == "__main__":
    folder = sys.argv[1]
    kit.write(pixel(), os.path.join(folder, "pixel.gds"))
    kit.write(col_load(), os.path.join(folder, "col_load.gds"))
