#!/usr/bin/env python3
"""Post script of the noise benches: CDS-weighted read noise in electrons, and its parts."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

DT = 3.1e-6             # SHR instant (cycle 39) to SHS instant (cycle 70)
F_GAIN = 20e3           # charge gain read here: the fd anchor's shunt is 0.1 %, the amplifier flat
FLAT = (5e3, 80e3)      # the gain must agree within FLAT_TOL at these
FLAT_TOL = 0.02
GROUPS = ["g_ota", "g_vcm", "g_pixel", "g_load", "g_switch"]
T_RESET = 1.9e-6        # the reset-phase transient's end: 0.9 us after rst_n rises (as at c19)


def charge_gain(path):
    """Volts at OUTS per electron on fd: |V/I| * 2 pi f * q, read at F_GAIN (log interpolation)."""
    w = m.load_wrdata(path)
    f, g = w["frequency"], w["gain_mag"]

    def at(fx):
        # |V/I| interpolated in dB against log f by the measurement module (MeasureError where the
        # sweep does not reach fx)
        return 10 ** (m.gain_at(f, g, fx) / 20) * 2 * math.pi * fx * m.Q_E

    g0 = at(F_GAIN)
    for fx in FLAT:
        if abs(at(fx) / g0 - 1) > FLAT_TOL:
            raise m.MeasureError(f"{path}: charge gain not flat: {at(fx):.4g} at {fx:g} Hz, "
                                 f"{g0:.4g} V/e- at {F_GAIN:g} Hz")
    return g0


# reset-phase nets: the column, or its blocks one by one (parts)
TRAN_NETS = {False: {"fd": "v(xcolt.xcore.fd)", "col": "v(xcolt.col)", "vo": "v(xcolt.xcore.vo)",
                    "vcm": "v(xcolt.vcm)"},
             True: {"fd": "v(fdt)", "col": "v(colt)", "vo": "v(vot)", "vcm": "v(vcmt)"}}


def main(parts):
    figs = []
    run = os.environ.get("SIGNOFF_DIR", ".")
    res = {}
    for mode in ("hcg", "lcg"):
        w = m.load_wrdata(os.path.join(run, f"noise_groups_{mode}.txt"))
        f = w["frequency"]
        gain = charge_gain(os.path.join(run, f"noise_gain_{mode}.txt"))
        total = m.cds_weighted_noise(f, w["g_total"], DT) / gain
        shares = {}
        if parts:
            for g in GROUPS:
                psd = np.clip(w[g], 0.0, None)
                # a part of the total, whose spectrum cds_weighted_noise checked for truncation
                shares[g] = math.sqrt(np.trapezoid(psd * m.cds_weight(f, DT), f)) / gain
            rest2 = total ** 2 - sum(v ** 2 for v in shares.values())
            shares["rest"] = math.copysign(math.sqrt(abs(rest2)), rest2)
        res[mode] = (total, gain, shares)
    a = m.load_wrdata(os.path.join(run, "noise_psd_anchor.txt"))
    anchored = m.cds_weighted_noise(a["frequency"], a["onoise_spectrum"] ** 2, DT) / res["hcg"][1]

    hcg, g_h, p_h = res["hcg"]
    lcg, g_l, p_l = res["lcg"]
    figs.append(("hcg_e_rms", hcg, ".4f"))
    figs.append(("lcg_e_rms", lcg, ".4f"))
    figs.append(("hcg_out_uv_per_e", g_h * 1e6, ".3f"))
    figs.append(("lcg_out_uv_per_e", g_l * 1e6, ".3f"))
    names = {"g_ota": "ota", "g_vcm": "vcm_path", "g_pixel": "pixel", "g_load": "load",
             "g_switch": "switch", "rest": "rest"}
    for k, v in p_h.items():
        figs.append((f"hcg_{names[k]}_e_rms", v, ".4f"))
    for k, v in p_l.items():
        figs.append((f"lcg_{names[k]}_e_rms", v, ".4f"))
    figs.append(("anchor_change_pct", 100 * (anchored / hcg - 1), ".4f"))
    figs += operating_point(run, TRAN_NETS[parts])
    return figs


def operating_point(run, nets):
    """The levels behind the .noise operating point: the reset-phase transient's fd, COL, vo
    and VCM at T_RESET, against the amplify-phase copy's operating point (anchors as run, then 10x;
    the LCG run's fd)."""
    figs = []
    t = m.load_wrdata(os.path.join(run, "noise_tran_hcg.txt"))
    for name, vec in nets.items():
        figs.append((f"{name}_tran_v", m.value_at(t["time"], t[vec], T_RESET), ".6f"))
    t = m.load_wrdata(os.path.join(run, "noise_tran_lcg.txt"))
    figs.append(("fd_lcg_tran_v", m.value_at(t["time"], t[nets["fd"]], T_RESET), ".6f"))
    for part, names in (("hcg", ("fd_op_v", "col_op_v", "vo_op_v", "vcm_op_v")),
                        ("anchor", ("fd_anchor_op_v", "vo_anchor_op_v")),
                        ("lcg", ("fd_lcg_op_v",))):
        op = m.read_figures(os.path.join(run, f"noise_op_{part}.txt"))
        for name in names:
            if name not in op:
                raise m.MeasureError(f"noise_op_{part}.txt: no {name}")
            figs.append((name, op[name], ".6f"))
    return figs


if __name__ == "__main__":
    with_parts = sys.argv[1:] == ["parts"]
    m.run_post(lambda: main(with_parts), "noise_parts" if with_parts else "noise")
