#!/usr/bin/env python3
"""Post script of the dcg_cv bench: the DCG device's C-V and C_FD of the pixel in each mode."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

BIASES = [1.9, 2.1, 2.3, 2.5, 2.7]      # fd over the LCG range, V
V_RESET = 2.5
F_DEVICE = 1e6
F_PIXEL = 1e3


def at_frequency(f, f_want, path):
    if not np.allclose(f, f_want, rtol=1e-6, atol=0):
        raise m.MeasureError(f"{path}: not all at {f_want:g} Hz")


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    figs = []
    path = os.path.join(run, "dcg_cv_device.txt")
    d = m.load_wrdata(path)
    at_frequency(d["frequency"], F_DEVICE, path)

    def c_dev(col, v):
        return m.capacitance_from_current(d["fd_bias"], d["frequency"], d[col], v) * 1e15

    for v in BIASES:
        figs.append((f"c_lcg_fd{round(v * 10)}_ff", c_dev("il_im", v), ".6g"))
        figs.append((f"c_hcg_fd{round(v * 10)}_ff", c_dev("ih_im", v), ".6g"))
    figs.append(("c_lcg_ff", c_dev("il_im", V_RESET), ".6g"))
    figs.append(("c_hcg_ff", c_dev("ih_im", V_RESET), ".6g"))

    path = os.path.join(run, "dcg_cv_pixel.txt")
    p = m.load_wrdata(path)
    at_frequency(p["frequency"], F_PIXEL, path)
    modes = m.modes_from_level(p["dcg_dc"], p["vdda_dc"])
    rows = m.split_by_mode(modes, list(range(len(modes))))
    cfd = {}
    for mode, ks in rows.items():
        f = p["frequency"][ks]
        cfd[mode] = m.capacitance_from_voltage(f, f, p["fd_im"][ks], F_PIXEL) * 1e15
    h = rows["hcg"]
    fd_op = m.value_in_sweep(p["frequency"][h], p["fd_dc"][h], F_PIXEL)
    sf = m.ac_ratio(p["frequency"][h], p["col_re"][h] + 1j * p["col_im"][h],
                    p["fd_re"][h] + 1j * p["fd_im"][h], F_PIXEL).real
    figs.append(("fd_op", fd_op, ".6g"))
    figs.append(("cfd_hcg_ff", cfd["hcg"], ".6g"))
    figs.append(("sf_gain", sf, ".6g"))
    figs.append(("cfd_lcg_ff", cfd["lcg"], ".6g"))
    figs.append(("cfd_ratio", cfd["lcg"] / cfd["hcg"], ".6g"))
    return figs


if __name__ == "__main__":
    m.run_post(main, "dcg_cv")
