#!/usr/bin/env python3
"""Post script of the power bench: mean power over one row in each mode, and its parts."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

CYCLE = 100e-9
CYCLES = 80
ROW = CYCLES * CYCLE
AFTER = 0.0
I_BIAS = 5e-6

PHASES = ("rs_in", "rst_n_in", "az_in", "shr_in", "shs_in", "tx_in")


def supplies(w):
    """{name: (volts, current delivered)}: an ngspice source's current flows into its + node."""
    return {
        "vdda": (w["v(vdda)"], -w["i(vdda)"]),
        "vddd": (w["v(vddd)"], -w["i(vddd)"]),
        "seq": (w["v(vddd_seq)"], -w["i(vddd_seq)"]),
        "vrst": (w["v(vrst)"], -w["i(vrst)"]),
        "ibias": (w["v(ibias)"], I_BIAS),
    }


def check_rows(w, t_a, half):
    """Each measured row's mode (True for HCG). MeasureError unless RS_IN rises again exactly one
    and two rows after t_a (no clock edge lost or gained by the counter), every phase reads alike in
    each cycle of both rows (read in the middle of the cycle), and DCG_IN holds one level from cycle
    1 to the row's end."""
    t = w["time"]
    for k in (1, 2):
        t_rs = m.first_crossing(t, w["v(rs_in)"], half, "rise", t_a + (k - 0.5) * ROW)
        if abs(t_rs - (t_a + k * ROW)) > CYCLE / 4:
            raise m.MeasureError(f"rs_in rises {(t_rs - t_a) / CYCLE - k * CYCLES:+.2f} cycles off "
                                 f"the start of row {k}: the sequencer left the row timing")
    mid = (np.arange(CYCLES) + 0.5) * CYCLE
    for name in PHASES:
        v = w[f"v({name})"]
        differ = np.nonzero((m.row_samples(t, v, t_a + mid) > half)
                            != (m.row_samples(t, v, t_a + ROW + mid) > half))[0]
        if len(differ):
            raise m.MeasureError(f"{name} differs between the measured rows in cycle {differ[0]}: "
                                 f"the sequencer left the row timing")
    hcg = []
    for row in (0, 1):
        levels = set(m.row_samples(t, w["v(dcg_in)"], t_a + row * ROW + mid[1:]) > half)
        if len(levels) != 1:
            raise m.MeasureError(f"dcg_in changes after cycle 1 of measured row {row}")
        hcg.append(bool(levels.pop()))
    return hcg


def main():
    w = m.load_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "power_wave.txt"))
    t = w["time"]
    half = w["v(vddd)"][0] / 2
    t_a = m.first_crossing(t, w["v(rs_in)"], half, "rise", AFTER)
    t_b, t_end = t_a + ROW, t_a + 2 * ROW
    hcg = check_rows(w, t_a, half)
    if hcg[0] == hcg[1]:
        raise m.MeasureError("the two measured rows were read in one mode")
    src = supplies(w)
    total, parts = m.mean_power(t, src, t_a, t_end)
    rows = [m.mean_power(t, src, t0, t0 + ROW)[0] for t0 in (t_a, t_b)]
    row_hcg, row_lcg = (rows[0], rows[1]) if hcg[0] else (rows[1], rows[0])
    sys.stderr.write(f"rows from {t_a * 1e6:.4f} us, first row {'HCG' if hcg[0] else 'LCG'}\n")
    uw = 1e6
    return [("column_uw", total * uw, ".4f"),
            ("row_hcg_uw", row_hcg * uw, ".4f"),
            ("row_lcg_uw", row_lcg * uw, ".4f"),
            ("vdda_uw", parts["vdda"] * uw, ".4f"),
            ("vddd_uw", (parts["vddd"] + parts["seq"]) * uw, ".4f"),
            ("seq_uw", parts["seq"] * uw, ".4f"),
            ("vrst_uw", parts["vrst"] * uw, ".4f"),
            ("ibias_uw", parts["ibias"] * uw, ".4f")]


if __name__ == "__main__":
    m.run_post(main, "power")
