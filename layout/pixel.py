"""Pixel and column load of powdcg."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import gate_pad, label, place, rect, stack, tap, wire  # noqa: E402


def pixel():
    cell = gdstk.Cell("pixel")
    top, bottom, left, right = 0.92, -3.8, -0.62, 9.72

    # reset and DCG PMOS on one p+ strip
    # MDCG's left diffusion is MRST's drain, so fd has one shared p+ region and MDCG's far end.
    place(cell, kit.device("pmosHV", w="0.3u", l="0.4u", ng="1"), 0, 0)
    place(cell, kit.device("pmosHV", w="0.3u", l="6.4u", ng="1"), 0.78, 0)
    tap(cell, 8.1, 0, 9.1, 0.3, p_type=False)
    rect(cell, kit.NWELL, left, -0.62, right, top)

    # transfer gate, source follower, row select
    place(cell, kit.device("nmosHV", w="0.3u", l="0.5u", ng="1"), -0.1, -1.54)
    place(cell, kit.device("nmosHV", w="2u", l="1u", ng="1"), 5.5, -3.24)
    place(cell, kit.device("nmosHV", w="1u", l="0.45u", ng="1"), 4.1, -3.24)
    tap(cell, 0.5, -3.4, 1.5, -3.1, p_type=True)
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
    # junction as large as fd's Metal1. Every gate line leaves from the far side of its device.
    for x, y in ((0.93, -1.3), (0.93, 0.05), (7.71, 0.05), (6.34, -1.02)):
        stack(cell, x, y, 1, 2)
    wire(cell, 2, [(0.93, -1.3), (0.93, 0.05)], 0.3)
    wire(cell, 2, [(7.71, -0.9), (7.71, 0.05)], 0.3)
    wire(cell, 2, [(0.93, -0.9), (7.71, -0.9)])

    # src
    wire(cell, 1, [(5.08, -2.74), (5.65, -2.74)])

    # ports at the edges
    wire(cell, 1, [(0.15, 0.15), (left + 0.08, 0.15)])
    wire(cell, 1, [(0.54, 0.6), (0.54, top - 0.08)])
    wire(cell, 1, [(4.3, 0.6), (4.3, top - 0.08)])
    wire(cell, 1, [(7.03, -2.24), (8.9, -2.24), (8.9, top - 0.08)])
    wire(cell, 1, [(0.05, -1.39), (left + 0.08, -1.39)])
    wire(cell, 1, [(0.49, -1.8), (0.49, -2.3), (left + 0.08, -2.3)])
    wire(cell, 1, [(4.665, -3.55), (4.665, bottom + 0.08)])
    wire(cell, 1, [(4.25, -2.74), (3.6, -2.74), (3.6, bottom + 0.08)])
    wire(cell, 1, [(1.0, -3.25), (1.0, bottom + 0.08)])

    ports = {
        "VRST": (left + 0.1, 0.15),
        "RST_N": (0.54, top - 0.1),
        "DCG": (4.3, top - 0.1),
        "VDDA": (8.9, top - 0.1),
        "PD": (left + 0.1, -1.39),
        "TX": (left + 0.1, -2.3),
        "RS": (4.665, bottom + 0.1),
        "COL": (3.6, bottom + 0.1),
        "VSS": (1.0, bottom + 0.1),
    }
    for text, (x, y) in ports.items():
        label(cell, 1, text, x, y)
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
