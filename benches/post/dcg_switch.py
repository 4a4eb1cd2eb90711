#!/usr/bin/env python3
"""Post script of the dcg_switch bench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

HCG_HELD, HCG_SWITCHED = 4.9e-6, 6.0e-6     # DCG falls at 5 us
LCG_HELD, LCG_SWITCHED = 8.9e-6, 10.0e-6    # DCG rises at 9 us


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    w = m.load_wrdata(os.path.join(run, "dcg_switch_wave.txt"))
    t, fd = w["time"], w["v(fd)"]
    vth = abs(m.value_at(t, w["@n.xpix.xmdcg.nsg13_hv_pmos[vth]"], HCG_SWITCHED))
    low = m.value_at(t, fd, HCG_SWITCHED)
    high = m.value_at(t, fd, LCG_SWITCHED)
    return [
        ("fd_hcg_held_v", m.value_at(t, fd, HCG_HELD), ".4f"),
        ("fd_after_dcg_low_v", low, ".4f"),
        ("dcg_overdrive_v", low - m.value_at(t, w["v(dcg)"], HCG_SWITCHED) - vth, ".4f"),
        ("fd_lcg_held_v", m.value_at(t, fd, LCG_HELD), ".4f"),
        ("fd_after_dcg_high_v", high, ".4f"),
        ("fd_over_vdda_v", high - m.value_at(t, w["v(vdda)"], LCG_SWITCHED), ".4f"),
    ]


if __name__ == "__main__":
    m.run_post(main, "dcg_switch")
