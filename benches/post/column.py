#!/usr/bin/env python3
"""Post script of the column bench: reads column_wave.txt (the deck's wrdata, in $SIGNOFF_DIR)
and the row plan, and prints, by the specification's definitions:
  lcg_range_ke  the largest LCG packet N at which INL of the CDS output over 0..N is <= 2 %
  lcg_range_at_sweep_top  1 where the sweep never left 2 % (the range is then its top or more)
  lag_e         the dark HCG read after the brightest LCG row, less the next dark HCG read (R5)
  flush_e       the dark LCG read after an over-full HCG row, less the sweep's dark LCG read (R6)
  hcg_order_e, lcg_order_e   a 5 ke- read after the other mode, less the same after its own
  cds_v         the CDS output OUTS - OUTR of every row, in order; vcm_v (R10)
Rows are found from the sequencer's rs edges, which must fall where the plan puts them.
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
import measure as m                                   # noqa: E402
from column_stimulus import read_plan, ROW_US         # noqa: E402

CYCLE = 100e-9
ROW = ROW_US * 1e-6


def read_run(run):
    """The run's waveforms, the row plan, each row's start and its CDS output OUTS - OUTR.
    MeasureError where a row's rs edge is not where the plan puts it or the run ends early."""
    w = m.load_wrdata(os.path.join(run, "column_wave.txt"))
    t = w["time"]
    t0_us, plan = read_plan()
    starts = t0_us * 1e-6 + ROW * np.arange(len(plan))
    # the sequencer's rs must rise within a cycle after each planned row start
    rs = w["v(rs_in)"]
    thr = 0.5 * np.max(rs)
    rise = t[1:][(rs[1:] > thr) & (rs[:-1] <= thr)]
    for k, s in enumerate(starts):
        if not np.any((rise >= s) & (rise <= s + CYCLE)):
            raise m.MeasureError(f"row {k}: no rs edge within a cycle of {s * 1e6:.2f} us")
    # held outputs valid from cycle 70 to the next row's cycle 19: read at cycle 75
    at = starts + 75 * CYCLE
    cds = m.row_samples(t, w["v(outs)"], at) - m.row_samples(t, w["v(outr)"], at)
    return w, plan, starts, cds


def lcg_sweep(plan):
    """Rows of the LCG sweep: the LCG rows after the warm-up row, while the packet rises from 0."""
    rows = []
    for k in range(1, len(plan)):
        if plan[k][0] != "lcg":
            continue
        if rows and plan[k][1] <= plan[rows[-1]][1]:
            break
        rows.append(k)
    return rows


def main():
    figs = []
    w, plan, starts, cds = read_run(os.environ.get("SIGNOFF_DIR", "."))
    t = w["time"]
    modes = [p[0] for p in plan]
    packets = [p[1] for p in plan]
    for k, (mode, n, _) in enumerate(plan):
        figs.append(("cds_v", cds[k], ".6f"))          # row k: mode, packet in the plan
        sys.stderr.write(f"row {k:2d} {mode} {n:7.0f} e-: CDS {cds[k] * 1e3:9.3f} mV\n")

    def row(mode, n, after):
        """Index of the row with this mode and packet whose previous row had mode `after`."""
        for k in range(1, len(plan)):
            if modes[k] == mode and packets[k] == n and modes[k - 1] == after and k not in used:
                used.add(k)
                return k
        raise m.MeasureError(f"the plan has no {mode} {n:.0f} e- row after {after}")

    sweep_k = lcg_sweep(plan)
    used = {0, *sweep_k}
    n_lcg, top = m.linear_range([packets[k] for k in sweep_k], cds[sweep_k])
    figs.append(("lcg_range_ke", n_lcg / 1e3, ".2f"))
    # 1: the sweep never left 2 % INL, so the range is its top packet or more (specification)
    figs.append(("lcg_range_at_sweep_top", int(top), "d"))
    if top:
        sys.stderr.write("lcg_range_ke: the sweep never left 2 % INL: the range is its top packet or more\n")
    # output gains in V/e-: least-squares slope of the CDS output against the packet
    low = [k for k in sweep_k if packets[k] <= 10000]  # LCG 0-10 ke-
    lcg_gain = m.conversion_gain([packets[k] for k in low], cds[low], np.zeros(len(low))) * 1e-6
    lag_row = row("hcg", 0, "lcg")
    ref_hcg = row("hcg", 0, "hcg")
    h5 = row("hcg", 5000, "hcg")
    hcg_gain = m.conversion_gain([0, 5000], cds[[ref_hcg, h5]], np.zeros(2)) * 1e-6
    l5_after_h = row("lcg", 5000, "hcg")
    l5_after_l = row("lcg", 5000, "lcg")
    h5_after_l = row("hcg", 5000, "lcg")
    full = [k for k in range(len(plan)) if modes[k] == "hcg" and packets[k] > 60000]
    if not full or full[0] + 1 >= len(plan) or modes[full[0] + 1] != "lcg" or packets[full[0] + 1] != 0:
        raise m.MeasureError("the plan has no over-full HCG row followed by a dark LCG row")
    flush_row = full[0] + 1
    figs.append(("hcg_out_uv_per_e", hcg_gain * 1e6, ".3f"))
    figs.append(("lcg_out_uv_per_e", lcg_gain * 1e6, ".3f"))
    figs.append(("lag_e", (cds[lag_row] - cds[ref_hcg]) / hcg_gain, ".2f"))
    figs.append(("flush_e", (cds[flush_row] - cds[sweep_k[0]]) / lcg_gain, ".2f"))
    figs.append(("hcg_order_e", (cds[h5_after_l] - cds[h5]) / hcg_gain, ".2f"))
    figs.append(("lcg_order_e", (cds[l5_after_h] - cds[l5_after_l]) / lcg_gain, ".2f"))
    figs.append(("vcm_v", m.value_at(t, w['v(xcol.vcm)'], starts[1] + 19 * CYCLE), ".4f"))
    return figs


if __name__ == "__main__":
    m.run_post(main, "column")
