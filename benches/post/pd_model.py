#!/usr/bin/env python3
"""Post script of the pd_model bench: charge conservation of the photodiode model behind the real
pixel's transfer gate (architecture, "pd model"; design review R7).

Reads pd_model_wave.txt (the deck's wrdata of v(xpix.fd) and v(xpd.ne), in $SIGNOFF_DIR). Rows are
the deck's: row r starts at T = 1 us + 4 us * r; dV_r = V_fd(T+1.9 us) - V_fd(T+3.9 us), fd before
TX rises minus fd after it falls. Prints
  transfer_err_{1,5,20,60}ke_pct = ((dV_packet - dV_dark) / (dV_reference - dV_dark) - 1) * 100,
      the packet rows 2, 4, 6, 8 against their reference rows 1, 3, 5, 7 and the dark row 0;
  residual_e   (dV_9 - dV_0) / (dV_1 - dV_0) * 1000: the dark row 9 after the 60 ke- row, in
      electrons of the 1 ke- reference (what TX left in the photodiode);
  pd_state_e   the model's electron count at T+3.9 us of the 60 ke- row (0 or below is empty);
  pd_held_ke   the model's count at T+2.9 us of the spill row 10 (its capacity);
  spill_ke     50 ke- x the spill row's fd drop over its reference row 11's, each from T+1.08 us
      (before the packet) to T+2.9 us.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

T0 = 1e-6
ROW = 4e-6
BEFORE_TX, AFTER_TX = 1.9e-6, 3.9e-6      # fd read before TX rises and after it falls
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
    t, fd, ne = w["time"], w["v(xpix.fd)"], w["v(xpd.ne)"]
    rows = range(10)
    dv = (m.row_samples(t, fd, [start(r) + BEFORE_TX for r in rows])
          - m.row_samples(t, fd, [start(r) + AFTER_TX for r in rows]))
    for r in rows:
        sys.stderr.write(f"row {r}: dV {dv[r] * 1e3:9.4f} mV\n")
    figs = []
    for name, (ref, pkt) in TRANSFER.items():
        err = ((dv[pkt] - dv[DARK]) / (dv[ref] - dv[DARK]) - 1) * 100
        figs.append((f"transfer_err_{name}_pct", err, ".6g"))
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
