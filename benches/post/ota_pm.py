#!/usr/bin/env python3
"""Post script of the ota_pm bench: loop gain and phase margin in each phase."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

F_A0 = 10.0             # the sweep's first frequency: the OTA's gain before its first pole
PHASES = [("reset", "tr"), ("amplify", "ta")]


def main():
    figs = []
    run = os.environ.get("SIGNOFF_DIR", ".")
    op = m.read_figures(os.path.join(run, "ota_pm_op.txt"))
    if "vcm_v" not in op:
        raise m.MeasureError("ota_pm_op.txt: no vcm_v")
    w = m.load_wrdata(os.path.join(run, "ota_pm_loop.txt"))
    f = w["frequency"]
    loops = {}
    for phase, key in PHASES:
        if f"{key}_re" not in w or f"{key}_im" not in w:
            raise m.MeasureError(f"ota_pm_loop.txt: no {key}_re and {key}_im")
        loops[phase] = w[f"{key}_re"] + 1j * w[f"{key}_im"]
    figs.append(("vcm_v", op["vcm_v"], ".6g"))
    figs.append(("a0_db", m.gain_at(f, loops["reset"], F_A0), ".6g"))
    for phase, _ in PHASES:
        pm, ugf = m.phase_margin(f, loops[phase])
        figs.append(("pm_deg", pm, ".6g"))
        figs.append(("ugf_mhz", ugf / 1e6, ".6g"))
        sys.stderr.write(f"{phase:7s} phase: pm {pm:.3f} deg at {ugf / 1e6:.4f} MHz\n")
    return figs


if __name__ == "__main__":
    m.run_post(main, "ota_pm")
