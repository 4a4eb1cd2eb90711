#!/usr/bin/env python3
"""Post script of the core_cfd bench: C_FD in HCG and the Cs/Cf ratio from the extracted core."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

F_AC = 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    d = m.load_wrdata(os.path.join(folder, "core_cfd.txt"))
    cfd = m.capacitance_from_voltage(d["frequency"], d["frequency"], d["fd_im"], F_AC) * 1e15

    # Cs from a volt on COL, Cf from a volt on vo, each as the current into vg's source
    d = m.load_wrdata(os.path.join(folder, "core_cs.txt"))
    cs = m.capacitance_from_current(d["frequency"], d["frequency"], d["cs_im"], F_AC) * 1e15
    d = m.load_wrdata(os.path.join(folder, "core_cf.txt"))
    cf = m.capacitance_from_current(d["frequency"], d["frequency"], d["cf_im"], F_AC) * 1e15
    if cs <= 0 or cf <= 0:
        raise m.MeasureError(f"Cs {cs:.4g} fF and Cf {cf:.4g} fF must both be positive")
    return [("cfd_hcg_ff", cfd, ".6g"), ("cs_ff", cs, ".6g"), ("cf_ff", cf, ".6g"),
            ("cs_over_cf", cs / cf, ".5f")]


if __name__ == "__main__":
    m.run_post(main, "core_cfd")
