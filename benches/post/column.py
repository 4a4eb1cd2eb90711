#!/usr/bin/env python3
"""Post script of the column bench."""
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
HELD_AT = 75             # held outputs read at cycle 75
EXPOSED, BEFORE_TX, AFTER_TX = 1, 39.5, 60     # photodiode counts, in cycles
SHS_AT = 69.5            # the SHS sample, half a cycle before shs falls
OVERDRIVE_MIN = 1.0      # V of DCG overdrive over the LCG swing
VCM_BAND = 0.01          # VCM within 1 % of its last row's level at every row
OTA_DEVICES = ["tail", "inp", "inn", "sinkd", "sinko", "casnd", "casno", "caspd", "caspo",
               "loadd", "loado"]
PMOS = {"tail", "inp", "inn", "caspd", "caspo", "loadd", "loado"}


def device_vector(device, quantity):
    kind = "p" if device in PMOS else "n"
    return f"@n.xrepota.xm{device}.nsg13_hv_{kind}mos[{quantity}]"


def read_run(run):
    """The run's waveforms, the row plan, each row's start, its CDS output OUTS - OUTR and the
    electrons it moved. MeasureError where a row's rs edge is not where the row list puts it or
    the run ends early."""
    w = m.load_wrdata(os.path.join(run, "column_wave.txt"))
    t = w["time"]
    t0_us, plan = read_plan()
    starts = t0_us * 1e-6 + ROW * np.arange(len(plan))
    rs = w["v(rs_in)"]
    thr = 0.5 * np.max(rs)
    rise = t[1:][(rs[1:] > thr) & (rs[:-1] <= thr)]
    for k, s in enumerate(starts):
        if not np.any((rise >= s) & (rise <= s + CYCLE)):
            raise m.MeasureError(f"row {k}: no rs edge within a cycle of {s * 1e6:.2f} us")
    at = starts + HELD_AT * CYCLE
    cds = m.row_samples(t, w["v(outs)"], at) - m.row_samples(t, w["v(outr)"], at)
    moved = m.electrons_moved(t, w["v(xpd.ne)"], w["v(xpd.gathered)"], starts + EXPOSED * CYCLE,
                              starts + BEFORE_TX * CYCLE, starts + AFTER_TX * CYCLE)
    return w, plan, starts, cds, moved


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


def vo_limit(run):
    """The highest OTA output at which every device of the replica OTA keeps |Vds| >= |Vdsat|,
    and the replica DCG's threshold against its fd."""
    r = m.load_wrdata(os.path.join(run, "column_replica.txt"))
    t = r["time"]
    margin = np.min([np.abs(r[device_vector(d, "vds")]) - np.abs(r[device_vector(d, "vdss")])
                     for d in OTA_DEVICES], axis=0)
    if margin[0] <= 0:
        raise m.MeasureError("the replica OTA is out of saturation at the ramp's start")
    t_edge = m.first_crossing(t, margin, 0.0, "fall", t[0])
    vo_max = m.value_at(t, r["v(repout)"], t_edge)

    def threshold(fd):
        t_fd = m.first_crossing(t, r["v(repfd)"], fd, "rise", t[0])
        return m.value_at(t, r["@n.xrepdcg.nsg13_hv_pmos[vth]"], t_fd)

    return vo_max, threshold


def main():
    figs = []
    run = os.environ.get("SIGNOFF_DIR", ".")
    w, plan, starts, cds, moved = read_run(run)
    t = w["time"]
    modes = [p[0] for p in plan]
    packets = [p[1] for p in plan]
    for k, (mode, n, _) in enumerate(plan):
        figs.append(("cds_v", cds[k], ".6f"))
        figs.append(("moved_e", moved[k], ".2f"))
        sys.stderr.write(f"row {k:2d} {mode} {n:7.0f} e- set, {moved[k]:9.1f} e- moved: "
                         f"CDS {cds[k] * 1e3:9.3f} mV\n")

    def row(mode, n, after_mode, after_n):
        """The row with this mode and packet that follows a row of after_mode and after_n."""
        for k in range(1, len(plan)):
            if (modes[k], packets[k], modes[k - 1], packets[k - 1]) == (mode, n, after_mode, after_n) \
                    and k not in used:
                used.add(k)
                return k
        raise m.MeasureError(f"the row list has no {mode} {n:.0f} e- row after {after_mode} {after_n:.0f} e-")

    # linear range
    sweep_k = lcg_sweep(plan)
    used = {0, *sweep_k}
    sweep_n = [packets[k] for k in sweep_k]
    n_lcg, top = m.linear_range(moved[sweep_k] - moved[sweep_k[0]], cds[sweep_k])
    figs.append(("lcg_range_ke", n_lcg / 1e3, ".2f"))
    figs.append(("lcg_range_at_sweep_top", int(top), "d"))
    if top:
        sys.stderr.write("lcg_range_ke: the sweep never left 2 % INL, so the range is its top packet or more\n")

    # full well: DCG overdrive and OTA headroom at each LCG packet's SHS sample
    vo_max, threshold = vo_limit(run)
    figs.append(("vo_max_v", vo_max, ".4f"))
    full_well = None
    for k, n in zip(sweep_k, sweep_n):
        at = starts[k] + SHS_AT * CYCLE
        fd = m.value_at(t, w["v(xcol.xcore.fd)"], at)
        overdrive = fd - m.value_at(t, w["v(xcol.dcg)"], at) - threshold(fd)
        headroom = vo_max - m.value_at(t, w["v(xcol.xcore.vo)"], at)
        figs.append(("lcg_fd_v", fd, ".4f"))
        figs.append(("lcg_overdrive_v", overdrive, ".4f"))
        figs.append(("lcg_vo_headroom_v", headroom, ".4f"))
        sys.stderr.write(f"LCG {n:7.0f} e-: fd {fd:.4f} V, DCG overdrive {overdrive:.4f} V, "
                         f"vo headroom {headroom * 1e3:7.1f} mV\n")
        if overdrive < OVERDRIVE_MIN or headroom < 0:
            break
        full_well = n
    if full_well is None:
        raise m.MeasureError("the dark LCG row already misses the overdrive or the OTA headroom")
    figs.append(("lcg_full_well_ke", full_well / 1e3, ".2f"))

    # output gains in V/e-
    low = [k for k in sweep_k if packets[k] <= 10000]
    lcg_gain = m.conversion_gain(moved[low], cds[low], np.zeros(len(low))) * 1e-6
    lag_row = row("hcg", 0, "lcg", max(sweep_n))
    ref_hcg = row("hcg", 0, "hcg", 0)
    h5_after_dark = row("hcg", 5000, "hcg", 0)
    h5 = row("hcg", 5000, "hcg", 5000)
    l5_after_h = row("lcg", 5000, "hcg", 5000)
    l5_after_l = row("lcg", 5000, "lcg", 5000)
    h5_after_l = row("hcg", 5000, "lcg", 5000)
    hcg_gain = m.conversion_gain(moved[[ref_hcg, h5]], cds[[ref_hcg, h5]], np.zeros(2)) * 1e-6
    full = [k for k in range(len(plan)) if modes[k] == "hcg" and packets[k] > 60000]
    if not full or full[0] + 1 >= len(plan) or modes[full[0] + 1] != "lcg" or packets[full[0] + 1] != 0:
        raise m.MeasureError("the row list has no over-full HCG row followed by a dark LCG row")
    flush_row = full[0] + 1
    figs.append(("hcg_out_uv_per_e", hcg_gain * 1e6, ".3f"))
    figs.append(("lcg_out_uv_per_e", lcg_gain * 1e6, ".3f"))
    figs.append(("lag_e", (cds[lag_row] - cds[ref_hcg]) / hcg_gain, ".2f"))
    figs.append(("flush_e", (cds[flush_row] - cds[sweep_k[0]]) / lcg_gain, ".2f"))
    figs.append(("history_e", (cds[h5_after_dark] - cds[h5]) / hcg_gain, ".2f"))
    figs.append(("hcg_history_pct", (cds[h5_after_dark] / cds[h5] - 1) * 100, ".4f"))
    figs.append(("hcg_order_e", (cds[h5_after_l] - cds[h5]) / hcg_gain, ".2f"))
    figs.append(("lcg_order_e", (cds[l5_after_h] - cds[l5_after_l]) / lcg_gain, ".2f"))
    # A bias block that starts late leaves VCM rising through the first rows.
    vcm = m.row_samples(t, w["v(xcol.vcm)"], starts + 19 * CYCLE)
    drift = np.abs(vcm - vcm[-1])
    if drift.max() > VCM_BAND * vcm[-1]:
        k = int(drift.argmax())
        raise m.MeasureError(f"VCM {vcm[k]:.4f} V at row {k}, {vcm[-1]:.4f} V at the last row: "
                             "the bias had not settled")
    figs.append(("vcm_v", vcm[1], ".4f"))
    return figs


if __name__ == "__main__":
    m.run_post(main, "column")
