"""ota: folded-cascode OTA of the CDS amplifier."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import (GATPOLY, METAL, NWELL, PSD, THICKGATEOX, finger, gate_contact, gate_pad, label,  # noqa: E402
                 place, rect, stack, strip, tap, wire)

WIDTH = 35.9
HEIGHT = 52.35
MIDDLE = WIDTH / 2


def ota():
    cell = gdstk.Cell("ota")

    # wells, thick oxide
    rect(cell, THICKGATEOX, 0.0, 0.0, WIDTH, HEIGHT)
    rect(cell, NWELL, 0.05, 0.3, WIDTH - 0.05, 17.0)
    rect(cell, NWELL, 0.05, 37.2, WIDTH - 0.05, HEIGHT)

    # input pair, tail halves at both ends, n-well taps
    pair_x, pair_y = 5.38, 3.0
    tail_left, tail_right, tail_y = 2.1, 31.12, 2.0
    place(cell, kit.device("pmosHV", w="216u", l="1u", ng="18"), pair_x, pair_y)
    tail = kit.device("pmosHV", w="14u", l="2u", ng="1")
    place(cell, tail, tail_left, tail_y)
    place(cell, tail, tail_right, tail_y)
    tap(cell, 0.7, 2.0, 1.7, 16.0, p_type=False)
    tap(cell, WIDTH - 1.7, 2.0, WIDTH - 0.7, 16.0, p_type=False)
    rect(cell, PSD, 1.92, 1.2, WIDTH - 1.92, 16.8)

    # Fingers 1-16 form the units ABBAABBA of two fingers around a shared drain (A on INP).
    # Every finger runs down past both gate buses, so INP and INN see the same poly and crossings.
    pattern = "ABBAABBA"
    finger_bus = {"A": 2.4, "B": 1.7}
    for k in range(1, 17):
        x = finger(pair_x, 1, k)
        rect(cell, GATPOLY, x - 0.5, finger_bus["B"] - 0.15, x + 0.5, pair_y - 0.18)
        gate_contact(cell, x, finger_bus[pattern[(k - 1) // 2]])
    first = {side: finger(pair_x, 1, 1 + 2 * pattern.index(side)) for side in "AB"}
    last = {side: finger(pair_x, 1, 2 + 2 * pattern.rindex(side)) for side in "AB"}
    for side, name, drop in (("A", "INP", MIDDLE - 0.7), ("B", "INN", MIDDLE + 0.7)):
        y = finger_bus[side]
        wire(cell, 1, [(first[side] - 0.15, y), (last[side] + 0.15, y)], 0.3)
        stack(cell, drop, y, 1, 2)
        wire(cell, 2, [(drop, y), (drop, 0.15)], 0.3)
        label(cell, 2, name, drop, 0.1)

    # The tail gates are contacted on top, which keeps VBP away from the INN bus.
    for x in (tail_left, tail_right):
        gate_pad(cell, finger(x, 2, 0), 16.6, tail_y + 14.18, 2)
    wire(cell, 1, [(0.15, 16.6), (finger(tail_right, 2, 0) + 0.15, 16.6)], 0.3)
    label(cell, 1, "VBP", 0.1, 16.6)

    # pair sources and tail drains
    tail_strips = [strip(pair_x, 1, k) for k in (0, 18)] + [strip(pair_x, 1, k) for k in range(1, 18, 2)]
    tail_strips += [strip(tail_left, 2, 1), strip(tail_right, 2, 0)]
    wire(cell, 2, [(min(tail_strips), 4.0), (max(tail_strips), 4.0)], 0.4)
    for x in tail_strips:
        stack(cell, x, 4.0, 1, 2)

    # pair drains
    drains = {"A": [], "B": []}
    for unit, side in enumerate(pattern):
        drains[side].append(strip(pair_x, 1, 2 * unit + 2))
    fold_bus = {"A": 14.0, "B": 13.0}
    for side in "AB":
        y = fold_bus[side]
        wire(cell, 2, [(drains[side][0], y), (drains[side][-1], y)], 0.3)
        for x in drains[side]:
            stack(cell, x, y, 1, 2)

    # Fingers 0 and 17 are dummies with gate, source and drain on tail. Signoff's LVS drops them,
    # and the kit's deck finds them in the schematic's dummies.
    y = finger_bus["A"]
    for k in (0, 17):
        gate_pad(cell, finger(pair_x, 1, k), y, pair_y - 0.18, 1)
        left, right = strip(pair_x, 1, k), strip(pair_x, 1, k + 1)
        wire(cell, 1, [(left, pair_y), (left, y), (right, y), (right, pair_y)], 0.16)
        rect(cell, METAL[1], left - 0.08, y - 0.15, right + 0.08, y + 0.15)

    # n-well taps to the tails' sources
    rect(cell, METAL[1], 1.2, 2.0, strip(tail_left, 2, 0) + 0.08, 16.0)
    rect(cell, METAL[1], strip(tail_right, 2, 1) - 0.08, 2.0, WIDTH - 1.2, 16.0)

    # folding sinks, ABBA: strips foldd, VSS, foldo, VSS, foldd
    sink_x, sink_y = 1.04, 19.0
    place(cell, kit.device("nmosHV", w="32u", l="8u", ng="4"), sink_x, sink_y)
    for k in range(4):
        gate_pad(cell, finger(sink_x, 8, k), 18.3, sink_y - 0.18, 8)
    wire(cell, 1, [(0.15, 18.3), (finger(sink_x, 8, 3) + 0.15, 18.3)], 0.3)
    label(cell, 1, "VBN", 0.1, 18.3)
    sink_strips = [strip(sink_x, 8, k) for k in range(5)]
    wire(cell, 2, [(sink_strips[0], 26.0), (sink_strips[4], 26.0)], 0.3)
    stack(cell, sink_strips[0], 26.0, 1, 2)
    stack(cell, sink_strips[4], 26.0, 1, 2)
    for x in (sink_strips[1], sink_strips[3]):
        rect(cell, METAL[1], x - 0.08, sink_y + 8.0, x + 0.08, 28.0)

    # substrate tap row
    tap(cell, 0.5, 27.8, WIDTH - 0.5, 28.8, p_type=True)
    rect(cell, METAL[1], 0.0, 27.88, WIDTH - 0.5, 28.72)
    label(cell, 1, "VSS", 0.1, 28.3)

    # NMOS cascodes, mirrored about the middle with their sources inside
    fold_x = {"A": MIDDLE - 1.25, "B": MIDDLE + 1.25}
    cascode_y = 29.6
    nmos = kit.device("nmosHV", w="6u", l="0.7u", ng="1")
    casnd_x = fold_x["A"] - 1.23
    casno_x = fold_x["B"] - 0.15
    place(cell, nmos, casnd_x, cascode_y)
    place(cell, nmos, casno_x, cascode_y)
    for x in (casnd_x, casno_x):
        gate_pad(cell, finger(x, 0.7, 0), 36.3, cascode_y + 6.18, 0.7)
    wire(cell, 1, [(0.15, 36.3), (finger(casno_x, 0.7, 0) + 0.15, 36.3)], 0.3)
    label(cell, 1, "VBNC", 0.1, 36.3)
    mird_x = strip(casnd_x, 0.7, 0)
    out_x = strip(casno_x, 0.7, 1)
    for x in (mird_x, fold_x["A"], fold_x["B"], out_x):
        stack(cell, x, 32.6, 1, 3)

    # folding nodes: pair drains up to the sinks and the cascodes' sources
    wire(cell, 3, [(fold_x["A"], fold_bus["A"]), (fold_x["A"], 32.6)], 0.3)
    wire(cell, 3, [(fold_x["B"], fold_bus["B"]), (fold_x["B"], 32.6)], 0.3)
    stack(cell, fold_x["A"], fold_bus["A"], 2, 3)
    stack(cell, fold_x["B"], fold_bus["B"], 2, 3)
    stack(cell, fold_x["A"], 26.0, 2, 3)
    stack(cell, sink_strips[2], 21.0, 1, 2)
    stack(cell, fold_x["B"], 21.0, 2, 3)
    wire(cell, 2, [(sink_strips[2], 21.0), (fold_x["B"], 21.0)], 0.3)

    # output to the right edge
    wire(cell, 2, [(out_x, 32.6), (WIDTH - 0.15, 32.6)], 0.3)
    label(cell, 2, "OUT", WIDTH - 0.1, 32.6)

    # PMOS cascodes, drains above the NMOS cascodes' drains
    top_y = 38.0
    pmos = kit.device("pmosHV", w="14u", l="0.7u", ng="2")
    caspd_x = mird_x - 1.23
    caspo_x = out_x - 1.23
    place(cell, pmos, caspd_x, top_y)
    place(cell, pmos, caspo_x, top_y)
    for x in (caspd_x, caspo_x):
        for k in range(2):
            gate_pad(cell, finger(x, 0.7, k), 37.4, top_y - 0.18, 0.7)
    wire(cell, 1, [(finger(caspd_x, 0.7, 0) - 0.15, 37.4), (WIDTH - 0.15, 37.4)], 0.3)
    label(cell, 1, "VBPC", WIDTH - 0.1, 37.4)
    stack(cell, mird_x, 41.5, 1, 3)
    stack(cell, out_x, 41.5, 1, 3)
    wire(cell, 3, [(out_x, 32.6), (out_x, 41.5)], 0.3)

    # Mirror load: dummy, units ABBA of two fingers around a shared drain (A is XMLOADD), dummy.
    # The end strips are sources, so the dummies sit wholly on VDDA and mirs and outs see none.
    load_x, load_y = MIDDLE - 7.05, 48.0
    place(cell, kit.device("pmosHV", w="15u", l="1u", ng="10"), load_x, load_y)
    rect(cell, PSD, load_x - 0.18, 37.0, load_x + 14.28, 50.3)
    load_strips = [strip(load_x, 1, k) for k in range(11)]
    mirs = [load_strips[2], load_strips[8]]
    outs = [load_strips[4], load_strips[6]]
    caspd_sources = [strip(caspd_x, 0.7, k) for k in (0, 2)]
    caspo_sources = [strip(caspo_x, 0.7, k) for k in (0, 2)]

    # The outs bus lies above the mirs bus, so load drains reach down and cascode sources reach
    # up without crossing on Metal1. An outs drain and a CASPO source meet and share one via.
    for y, drains, sources in ((45.6, mirs, caspd_sources), (46.6, outs, caspo_sources)):
        for x in drains:
            rect(cell, METAL[1], x - 0.08, y, x + 0.08, load_y)
        for x in sources:
            rect(cell, METAL[1], x - 0.08, top_y + 7.0, x + 0.08, y)
        placed = []
        for x in drains + sources:
            if all(abs(x - other) > 0.5 for other in placed):
                stack(cell, x, y, 1, 2)
                placed.append(x)
        wire(cell, 2, [(min(drains + sources), y), (max(drains + sources), y)], 0.3)

    # load gates: one poly bar below the fingers, crossed by the drains on Metal1
    rect(cell, GATPOLY, finger(load_x, 1, 1) - 0.5, 47.3, finger(load_x, 1, 8) + 0.5, load_y - 0.18)
    gate_contact(cell, mird_x, 47.5)
    stack(cell, mird_x, 47.5, 1, 3)
    wire(cell, 3, [(mird_x, 32.6), (mird_x, 47.5)], 0.3)

    # load sources and dummies to the top tap row
    tap(cell, 0.7, 50.7, WIDTH - 0.7, 51.7, p_type=False)
    rect(cell, METAL[1], 0.7, 50.78, WIDTH - 0.7, HEIGHT)
    label(cell, 1, "VDDA", MIDDLE, HEIGHT - 0.1)
    for k in (0, 1, 3, 5, 7, 9, 10):
        x = load_strips[k]
        rect(cell, METAL[1], x - 0.08, load_y + 1.5, x + 0.08, 50.9)
    for k in (0, 9):
        x = finger(load_x, 1, k)
        gate_pad(cell, x, 50.0, load_y + 1.68, 1)
        rect(cell, METAL[1], x - 0.15, 50.0, x + 0.15, 50.9)

    # VDDA between the two wells
    for x in (1.2, WIDTH - 1.2):
        rect(cell, METAL[3], x - 0.4, 2.5, x + 0.4, 51.5)
        for y in (3.0, 9.0, 15.0, 51.2):
            stack(cell, x, y, 1, 3)

    return cell


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "."
    path = out if out.endswith(".gds") else os.path.join(out, "ota.gds")
    kit.write(ota(), path)
