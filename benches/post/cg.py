#!/usr/bin/env python3
"""Post script of the cg bench: conversion gain at the column line in each mode, and their ratio."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

CYCLE = 100e-9
T0 = 0.8e-6
ROW = 80 * CYCLE
PACKETS = [0, 5000, 0, 5000]          # electrons into the photodiode, row by row
SHR, SHS = 39, 70                     # sample instants, in cycles from the row's start
EXPOSED, BEFORE_TX, AFTER_TX = 1, 39.5, 60     # photodiode counts, in cycles from the row's start
TX_END = 50 * CYCLE - 10e-9           # fd read 10 ns before TX falls


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    w = m.load_wrdata(os.path.join(run, "cg_wave.txt"))
    t, col, fd = w["time"], w["v(xcol.col)"], w["v(xcol.xcore.fd)"]
    starts = [T0 + r * ROW for r in range(len(PACKETS))]
    shr_at = [s + SHR * CYCLE for s in starts]
    rst = m.row_samples(t, col, shr_at)
    sig = m.row_samples(t, col, [s + SHS * CYCLE for s in starts])
    modes = m.modes_from_level(m.row_samples(t, w["v(xcol.dcg)"], shr_at),
                               m.row_samples(t, w["v(vdda)"], shr_at))
    moved = m.electrons_moved(t, w["v(xpd.ne)"], w["v(xpd.gathered)"],
                              [s + EXPOSED * CYCLE for s in starts],
                              [s + BEFORE_TX * CYCLE for s in starts],
                              [s + AFTER_TX * CYCLE for s in starts])
    rows = m.split_by_mode(modes, list(range(len(PACKETS))))
    cg = {}
    for mode, ks in rows.items():
        cg[mode] = m.conversion_gain(moved[ks], rst[ks], sig[ks])
        for k in ks:
            sys.stderr.write(f"row {k} {mode} {PACKETS[k]:5d} e- set, {moved[k]:9.2f} e- moved: "
                             f"V_SHR {rst[k]:.6f} V, V_SHS {sig[k]:.6f} V\n")
    dark = [k for k in rows["hcg"] if PACKETS[k] == 0]
    lit = [k for k in rows["hcg"] if PACKETS[k] == max(PACKETS)]
    if not dark or not lit:
        raise m.MeasureError("the run has no dark or no 5 ke- HCG row")
    return [
        ("hcg_uv_per_e", cg["hcg"], ".4f"),
        ("lcg_uv_per_e", cg["lcg"], ".4f"),
        ("gain_ratio", cg["hcg"] / cg["lcg"], ".6f"),
        ("hcg_moved_e", moved[lit[0]], ".2f"),
        ("col_dark_v", rst[dark[0]], ".6f"),
        ("fd_tx_hcg_v", m.value_at(t, fd, starts[lit[0]] + TX_END), ".6f"),
    ]


if __name__ == "__main__":
    m.run_post(main, "cg")
