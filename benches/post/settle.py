#!/usr/bin/env python3
"""Post script of the settle bench: settling time of each CDS sample and fd's drift."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

CYCLE = 100e-9
T0 = 0.8e-6
ROW = 160 * CYCLE
READS = ["hcg 0 e-", "hcg 1 ke-", "hcg 10 ke-", "lcg 1 ke-", "lcg 40 ke-"]
SHR_OPEN, SHR_SAMPLE = 19, 79
SHS_OPEN, SHS_SAMPLE = 90, 150
BEFORE_EDGE = 50e-9
DRIFT_FROM = 2e-6          # fd's drift is fitted from 2 us into the SHS window


def main():
    figs = []
    run = os.environ.get("SIGNOFF_DIR", ".")
    w = m.load_wrdata(os.path.join(run, "settle_wave.txt"))
    t, outr, outs, fd = w["time"], w["v(outr)"], w["v(outs)"], w["v(xcol.xcore.fd)"]
    for r, name in enumerate(READS):
        start = T0 + r * ROW
        r0, r1 = start + SHR_OPEN * CYCLE, start + SHR_SAMPLE * CYCLE - BEFORE_EDGE
        s0, s1 = start + SHS_OPEN * CYCLE, start + SHS_SAMPLE * CYCLE - BEFORE_EDGE
        v_shr, v_shs = m.value_at(t, outr, r1), m.value_at(t, outs, s1)
        tol = m.cds_tolerance(v_shr, v_shs)
        t_shr = m.settling_time(t, outr, r0, r1, tol)
        t_shs = m.settling_time(t, outs, s0, s1, tol)
        figs.append(("settle_us", t_shr * 1e6, ".4f"))
        figs.append(("settle_us", t_shs * 1e6, ".4f"))
        figs.append(("cds_v", v_shs - v_shr, ".6f"))
        # fd's drift over the settled part of the SHS window, in uV/us
        fd_drift = m.drift(t, fd, s0 + DRIFT_FROM, s1)          # V/s is uV/us
        figs.append(("fd_drift_uv_per_us", fd_drift, ".4g"))
        sys.stderr.write(f"{name:11s}: SHR {t_shr * 1e6:6.3f} us, SHS {t_shs * 1e6:6.3f} us, "
                         f"V_SHR {v_shr:.4f} V, V_SHS {v_shs:.4f} V, tol {tol * 1e3:.2f} mV, "
                         f"fd drift {fd_drift:.2f} uV/us\n")
    return figs


if __name__ == "__main__":
    m.run_post(main, "settle")
