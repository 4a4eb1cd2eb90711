#!/usr/bin/env python3
"""Post script of the pd_model bench: charge transfer, residue and spill of the photodiode model."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

T0 = 1e-6
ROW = 4e-6
BEFORE_TX, AFTER_TX = 1.9e-6, 3.9e-6      # fd read before TX rises and after it falls
EXPOSED = 0.18e-6                         # exposure start, after the flush
TRANSFER = {"1ke": (1, 2), "5ke": (3, 4), "20ke": (5, 6), "60ke": (7, 8)}   # (reference, packet)
DARK, DARK_AFTER_60K, ROW_60K = 0, 9, 8
REF_1K = 1
SPILL, SPILL_REF = 10, 11
SPILL_BEFORE, SPILL_AFTER = 1.08e-6, 2.9e-6
SPILL_REF_KE = 50.0


def start(r):
    return T0 + r * ROW


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    w = m.load_wrdata(os.path.join(run, "pd_model_wave.txt"))
    t, fd, ne = w["time"], w["v(fd)"], w["v(xpd.ne)"]
    moved = m.electrons_moved(t, ne, w["v(xpd.gathered)"],
                              [start(r) + EXPOSED for r in range(10)],
                              [start(r) + BEFORE_TX for r in range(10)],
                              [start(r) + AFTER_TX for r in range(10)])
    rows = range(10)
    dv = (m.row_samples(t, fd, [start(r) + BEFORE_TX for r in rows])
          - m.row_samples(t, fd, [start(r) + AFTER_TX for r in rows]))
    for r in rows:
        sys.stderr.write(f"row {r}: dV {dv[r] * 1e3:9.4f} mV\n")
    figs = []
    for name, (ref, pkt) in TRANSFER.items():
        err = ((dv[pkt] - dv[DARK]) / (dv[ref] - dv[DARK]) - 1) * 100
        figs.append((f"transfer_err_{name}_pct", err, ".6g"))
    figs.append(("moved_dark_e", moved[DARK], ".6g"))
    for name, (_, pkt) in TRANSFER.items():
        figs.append((f"moved_{name}_e", moved[pkt], ".6g"))
    figs.append(("residual_e", (dv[DARK_AFTER_60K] - dv[DARK]) / (dv[REF_1K] - dv[DARK]) * 1000,
                 ".6g"))
    figs.append(("pd_state_e", m.value_at(t, ne, start(ROW_60K) + AFTER_TX) * 1000, ".6g"))
    figs.append(("pd_held_ke", m.value_at(t, ne, start(SPILL) + SPILL_AFTER), ".6g"))
    drop = (m.row_samples(t, fd, [start(r) + SPILL_BEFORE for r in (SPILL, SPILL_REF)])
            - m.row_samples(t, fd, [start(r) + SPILL_AFTER for r in (SPILL, SPILL_REF)]))
    figs.append(("spill_ke", SPILL_REF_KE * drop[0] / drop[1], ".6g"))
    return figs


if __name__ == "__main__":
    m.run_post(main, "pd_model")
