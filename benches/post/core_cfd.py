#!/usr/bin/env python3
"""Post script of the core_cfd bench: C_FD in HCG from the extracted core."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

F_AC = 1e3


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "core_cfd.txt")
    d = m.load_wrdata(path)
    cfd = m.capacitance_from_voltage(d["frequency"], d["frequency"], d["fd_im"], F_AC) * 1e15
    return [("cfd_hcg_ff", cfd, ".6g")]


if __name__ == "__main__":
    m.run_post(main, "core_cfd")
