"""ota: folded-cascode OTA of the CDS amplifier."""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import (GATPOLY, METAL, NWELL, PSD, THICKGATEOX, finger, gate_contact, gate_pad, label,  # noqa: E402
                 no_fill, place, rect, ring, stack, strip, tap, wire)

EDGE = 1.25  # p+ ring and its space to the wells
INNER = 38.66
WIDTH = INNER + 2 * EDGE
MIDDLE = WIDTH / 2
RISE = 16.7  # what the sink rows add below the cascodes
HEIGHT = 53.7 + RISE
STRAPS = (EDGE + 1.2, EDGE + INNER - 1.2)  # VDDA on Metal3 between the two wells
SINK_ROWS = (20.6, 26.6, 32.6, 38.6)


def ota():
    cell = gdstk.Cell("ota")

    # wells, thick oxide, p+ ring around everything
    rect(cell, THICKGATEOX, -0.3, -0.3, WIDTH + 0.3, HEIGHT + 0.3)
    rect(cell, NWELL, EDGE + 0.05, 1.3, EDGE + INNER - 0.05, 20.1)
    rect(cell, NWELL, EDGE + 0.05, 37.2 + RISE, EDGE + INNER - 0.05, HEIGHT - EDGE - 0.05)
    ring(cell, 0.03, 0.03, WIDTH - 0.03, HEIGHT - 0.03, 0.6, p_type=True)
    label(cell, 1, "VSS", 0.3, 28.3 + RISE)

    # input pair, tail halves at both ends, n-well tie ring
    pair_x, pair_y = EDGE + 5.38, 4.6
    tail_left, tail_right, tail_y = EDGE + 2.1, EDGE + 33.88, 3.6
    place(cell, kit.device("pmosHV", w="240u", l="1u", ng="20"), pair_x, pair_y)
    tail = kit.device("pmosHV", w="14u", l="2u", ng="1")
    place(cell, tail, tail_left, tail_y)
    place(cell, tail, tail_right, tail_y)
    ring(cell, EDGE + 0.7, 1.95, EDGE + INNER - 0.7, 19.4, 0.6, p_type=False)
    rect(cell, PSD, EDGE + 1.92, 2.8, EDGE + INNER - 1.92, 18.4)
    blocked = [(EDGE, 1.3, EDGE + INNER, 20.1)]

    # Fingers 2-17 form the units ABBAABBA of two fingers around a shared drain (A on INP).
    # Every finger runs down past both gate buses, so INP and INN see the same poly and crossings.
    pattern = "ABBAABBA"
    finger_bus = {"A": 4.0, "B": 3.3}
    for k in range(2, 18):
        x = finger(pair_x, 1, k)
        rect(cell, GATPOLY, x - 0.5, finger_bus["B"] - 0.15, x + 0.5, pair_y - 0.18)
        gate_contact(cell, x, finger_bus[pattern[(k - 2) // 2]])
    first = {side: finger(pair_x, 1, 2 + 2 * pattern.index(side)) for side in "AB"}
    last = {side: finger(pair_x, 1, 3 + 2 * pattern.rindex(side)) for side in "AB"}
    for side, name, drop in (("A", "INP", MIDDLE - 0.7), ("B", "INN", MIDDLE + 0.7)):
        y = finger_bus[side]
        wire(cell, 1, [(first[side] - 0.15, y), (last[side] + 0.15, y)], 0.3)
        stack(cell, drop, y, 1, 2)
        wire(cell, 2, [(drop, y), (drop, 0.15)], 0.3)
        label(cell, 2, name, drop, 0.1)

    # The tail gates are contacted on top, which keeps VBP away from the INN bus.
    vbp_y = 18.2
    for x in (tail_left, tail_right):
        gate_pad(cell, finger(x, 2, 0), vbp_y, tail_y + 14.18, 2)
    wire(cell, 1, [(finger(tail_left, 2, 0) - 0.15, vbp_y), (finger(tail_right, 2, 0) + 0.15, vbp_y)], 0.3)
    stack(cell, finger(tail_left, 2, 0), vbp_y, 1, 2)
    wire(cell, 2, [(0.15, vbp_y), (finger(tail_left, 2, 0), vbp_y)], 0.3)
    label(cell, 2, "VBP", 0.1, vbp_y)

    # pair sources and tail drains
    tail_strips = [strip(pair_x, 1, k) for k in range(2, 19, 2)]
    tail_strips += [strip(tail_left, 2, 1), strip(tail_right, 2, 0)]
    wire(cell, 2, [(min(tail_strips), 5.6), (max(tail_strips), 5.6)], 0.4)
    for x in tail_strips:
        stack(cell, x, 5.6, 1, 2)

    # pair drains
    drains = {"A": [], "B": []}
    for unit, side in enumerate(pattern):
        drains[side].append(strip(pair_x, 1, 2 * unit + 3))
    fold_bus = {"A": 15.6, "B": 14.6}
    for side in "AB":
        y = fold_bus[side]
        wire(cell, 2, [(drains[side][0], y), (drains[side][-1], y)], 0.3)
        for x in drains[side]:
            stack(cell, x, y, 1, 2)

    # Fingers 0, 1, 18 and 19 are dummies, off, with their gates and outer strips on the well tie
    # (VDDA): dummy gates on tail would load the pair's common source.
    y = finger_bus["A"]
    for ends, outer, tie in (((0, 1), (0, 1), 0), ((18, 19), (19, 20), 20)):
        for k in ends:
            gate_pad(cell, finger(pair_x, 1, k), y, pair_y - 0.18, 1)
        for k in outer:
            x = strip(pair_x, 1, k)
            rect(cell, METAL[1], x - 0.08, y, x + 0.08, pair_y)
        xs = [strip(pair_x, 1, k) for k in outer] + [finger(pair_x, 1, k) for k in ends]
        rect(cell, METAL[1], min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
        x = strip(pair_x, 1, tie)
        rect(cell, METAL[1], x - 0.08, 2.25, x + 0.08, y)

    # n-well ties to the tails' sources
    rect(cell, METAL[1], EDGE + 1.2, tail_y, strip(tail_left, 2, 0) + 0.08, tail_y + 14.0)
    rect(cell, METAL[1], strip(tail_right, 2, 1) - 0.08, tail_y, EDGE + INNER - 1.2, tail_y + 14.0)

    # Folding sinks in four rows, ABBA from the bottom, each row a dummy, two fingers of its sink
    # around their drain, and a dummy. Every drain is an inner strip, so foldd and foldo carry the
    # same junction.
    sink = kit.device("nmosHV", w="16u", l="8u", ng="4")
    sink_x = MIDDLE - 16.91
    fold_x = {"A": MIDDLE - 1.25, "B": MIDDLE + 1.25}
    gate_x = EDGE + 0.9
    for row, bus in enumerate(SINK_ROWS):
        side = "ABBA"[row]
        bottom = bus + 0.7
        top = bottom + 4.0
        place(cell, sink, sink_x, bottom)
        for k in (1, 2):
            gate_pad(cell, finger(sink_x, 8, k), bus, bottom - 0.18, 8)
        wire(cell, 1, [(gate_x, bus), (finger(sink_x, 8, 2) + 0.15, bus)], 0.3)
        stack(cell, gate_x, bus, 1, 2)

        # sources and dummies to a VSS rail above the row, which meets the p+ ring
        rail = top + 0.6
        rect(cell, METAL[1], sink_x + 0.07, rail - 0.25, WIDTH - 0.1, rail + 0.25)
        for k in (0, 1, 3, 4):
            x = strip(sink_x, 8, k)
            rect(cell, METAL[1], x - 0.08, top - 0.2, x + 0.08, rail)
        for k in (0, 3):
            x = finger(sink_x, 8, k)
            gate_pad(cell, x, rail, top + 0.18, 8)

        # drain to its folding node
        x = strip(sink_x, 8, 2)
        stack(cell, x, bottom + 2.0, 1, 2)
        wire(cell, 2, [(x, bottom + 2.0), (fold_x[side], bottom + 2.0)], 0.3)
        stack(cell, fold_x[side], bottom + 2.0, 2, 3)
    wire(cell, 2, [(gate_x, SINK_ROWS[0]), (gate_x, SINK_ROWS[-1])], 0.3)
    wire(cell, 2, [(0.15, SINK_ROWS[0]), (gate_x, SINK_ROWS[0])], 0.3)
    label(cell, 2, "VBN", 0.1, SINK_ROWS[0])
    blocked.append((sink_x - 0.3, SINK_ROWS[0], sink_x + 34.1, SINK_ROWS[-1] + 5.6))

    # substrate tap row
    tap(cell, EDGE, 27.8 + RISE, WIDTH - EDGE, 28.8 + RISE, p_type=True)
    rect(cell, METAL[1], 0.3, 27.88 + RISE, WIDTH - 0.3, 28.72 + RISE)

    # NMOS cascodes, mirrored about the middle with their sources inside
    cascode_y = 29.6 + RISE
    nmos = kit.device("nmosHV", w="6u", l="0.7u", ng="1")
    casnd_x = fold_x["A"] - 1.23
    casno_x = fold_x["B"] - 0.15
    place(cell, nmos, casnd_x, cascode_y)
    place(cell, nmos, casno_x, cascode_y)
    vbnc_y = 36.3 + RISE
    for x in (casnd_x, casno_x):
        gate_pad(cell, finger(x, 0.7, 0), vbnc_y, cascode_y + 6.18, 0.7)
    wire(cell, 1, [(EDGE + 2.0, vbnc_y), (finger(casno_x, 0.7, 0) + 0.15, vbnc_y)], 0.3)
    stack(cell, EDGE + 2.0, vbnc_y, 1, 2)
    wire(cell, 2, [(0.15, vbnc_y), (EDGE + 2.0, vbnc_y)], 0.3)
    label(cell, 2, "VBNC", 0.1, vbnc_y)
    node_y = 32.6 + RISE
    mird_x = strip(casnd_x, 0.7, 0)
    out_x = strip(casno_x, 0.7, 1)
    for x in (mird_x, fold_x["A"], fold_x["B"], out_x):
        stack(cell, x, node_y, 1, 3)

    # folding nodes: pair drains up past the sinks to the cascodes' sources
    for side in "AB":
        wire(cell, 3, [(fold_x[side], fold_bus[side]), (fold_x[side], node_y)], 0.3)
        stack(cell, fold_x[side], fold_bus[side], 2, 3)

    # output to the right edge
    wire(cell, 2, [(out_x, node_y), (WIDTH - 0.15, node_y)], 0.3)
    label(cell, 2, "OUT", WIDTH - 0.1, node_y)

    # PMOS cascodes, drains above the NMOS cascodes' drains
    top_y = 38.0 + RISE
    pmos = kit.device("pmosHV", w="14u", l="0.7u", ng="2")
    caspd_x = mird_x - 1.23
    caspo_x = out_x - 1.23
    place(cell, pmos, caspd_x, top_y)
    place(cell, pmos, caspo_x, top_y)
    vbpc_y = 37.4 + RISE
    for x in (caspd_x, caspo_x):
        for k in range(2):
            gate_pad(cell, finger(x, 0.7, k), vbpc_y, top_y - 0.18, 0.7)
    vbpc_x = WIDTH - EDGE - 2.0
    wire(cell, 1, [(finger(caspd_x, 0.7, 0) - 0.15, vbpc_y), (vbpc_x, vbpc_y)], 0.3)
    stack(cell, vbpc_x, vbpc_y, 1, 2)
    wire(cell, 2, [(vbpc_x, vbpc_y), (WIDTH - 0.15, vbpc_y)], 0.3)
    label(cell, 2, "VBPC", WIDTH - 0.1, vbpc_y)
    stack(cell, mird_x, 41.5 + RISE, 1, 3)
    stack(cell, out_x, 41.5 + RISE, 1, 3)
    wire(cell, 3, [(out_x, node_y), (out_x, 41.5 + RISE)], 0.3)

    # Mirror load: two dummies, units ABBA of two fingers around a shared drain (A is XMLOADD),
    # two dummies. The strips beside the dummies are sources, so the dummies sit wholly on VDDA.
    load_x, load_y = MIDDLE - 8.43, 48.0 + RISE
    place(cell, kit.device("pmosHV", w="18u", l="1u", ng="12"), load_x, load_y)
    rect(cell, PSD, load_x - 0.18, 37.0 + RISE, load_x + 17.04, 50.3 + RISE)
    blocked.append((load_x - 0.62, load_y - 0.8, load_x + 17.48, load_y + 2.12))
    load_strips = [strip(load_x, 1, k) for k in range(13)]
    mirs = [load_strips[3], load_strips[9]]
    outs = [load_strips[5], load_strips[7]]
    caspd_sources = [strip(caspd_x, 0.7, k) for k in (0, 2)]
    caspo_sources = [strip(caspo_x, 0.7, k) for k in (0, 2)]

    # The outs bus lies above the mirs bus, so load drains reach down and cascode sources reach
    # up without crossing on Metal1. An outs drain and a CASPO source meet and share one via.
    for y, drains, sources in ((45.6 + RISE, mirs, caspd_sources), (46.6 + RISE, outs, caspo_sources)):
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
    rect(cell, GATPOLY, finger(load_x, 1, 2) - 0.5, 47.3 + RISE, finger(load_x, 1, 9) + 0.5, load_y - 0.18)
    gate_contact(cell, mird_x, 47.5 + RISE)
    stack(cell, mird_x, 47.5 + RISE, 1, 3)
    wire(cell, 3, [(mird_x, node_y), (mird_x, 47.5 + RISE)], 0.3)

    # load sources and dummies to the top tap row
    supply_y = 50.7 + RISE
    tap(cell, EDGE + 0.7, supply_y, WIDTH - EDGE - 0.7, supply_y + 1.0, p_type=False)
    label(cell, 1, "VDDA", MIDDLE, supply_y + 0.5)
    for k in (0, 1, 2, 4, 6, 8, 10, 11, 12):
        x = load_strips[k]
        rect(cell, METAL[1], x - 0.08, load_y + 1.5, x + 0.08, supply_y + 0.2)
    for k in (0, 1, 10, 11):
        x = finger(load_x, 1, k)
        gate_pad(cell, x, 50.0 + RISE, load_y + 1.68, 1)
        rect(cell, METAL[1], x - 0.15, 50.0 + RISE, x + 0.15, supply_y + 0.2)

    # VDDA between the two wells
    for x in STRAPS:
        rect(cell, METAL[3], x - 0.4, 2.5, x + 0.4, supply_y + 0.8)
        for y in (4.6, 10.6, 16.6, supply_y + 0.5):
            stack(cell, x, y, 1, 3)

    no_fill(cell, blocked)
    return cell


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "."
    path = out if out.endswith(".gds") else os.path.join(out, "ota.gds")
    kit.write(ota(), path)
