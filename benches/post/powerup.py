#!/usr/bin/env python3
"""Post script of the power-up bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

ORDERS = {"kept": ("vdda", "vddd", "vrst"), "broken": ("vrst", "vddd", "vdda")}
T_HOLD_END = 40e-6       # phases idle to here; the supplies are read as settled here
UP = 0.9                 # a supply is up from 90 % of its settled level
MARGIN = 0.1             # a defined output lies within 10 % of a rail
VCM_BAND = 0.01          # VCM has started once within 1 % of its settled level

# each driver output: its high rail, the supplies it needs, the phase it follows and whether it
# is that phase's complement
DRIVERS = {"rs": ("vdda", ("vdda", "vddd"), "rs", False),
           "rst_n": ("vdda", ("vdda", "vddd"), "rst_n", False),
           "dcg": ("vdda", ("vdda", "vddd"), "dcg", False),
           "tx": ("vrst", ("vdda", "vddd", "vrst"), "tx", False),
           "az": ("vdda", ("vdda", "vddd"), "az", False),
           "az_n": ("vdda", ("vdda", "vddd"), "az", True),
           "shr": ("vdda", ("vdda", "vddd"), "shr", False),
           "shr_n": ("vdda", ("vdda", "vddd"), "shr", True),
           "shs": ("vdda", ("vdda", "vddd"), "shs", False),
           "shs_n": ("vdda", ("vdda", "vddd"), "shs", True)}
# the phases while the sequencer is held: the levels of a row's last cycle
IDLE = {"rs": 0, "rst_n": 1, "dcg": 0, "tx": 0, "az": 0, "shr": 0, "shs": 0}


def supply_up(t, v):
    """The instant a supply passes UP of its settled level, and that level."""
    settled = m.value_at(t, v, T_HOLD_END)
    if settled <= 0:
        raise m.MeasureError("a supply never came up")
    return m.first_crossing(t, v, UP * settled, "rise", t[0]), settled


def drivers(t, w, order, supply, up):
    """After their supplies are up: the worst share of its rail by which a driver output stands
    off the nearer rail, the outputs ever more than MARGIN off, and the outputs that leave their
    phase's idle level."""
    worst, worst_at, undefined, wrong = 0.0, ("", 0.0), 0, 0
    for name, (rail, needs, phase, complement) in DRIVERS.items():
        v = w[f"v(x{order}.{name})"]
        at = m.window_points(t, max(up[s] for s in needs), T_HOLD_END)
        off = m.rail_offsets(t, v, supply[rail], at)
        k = int(off.argmax())
        undefined += int(off[k] > MARGIN)
        if off[k] >= worst:
            worst, worst_at = float(off[k]), (name, at[k])
        want = IDLE[phase] ^ complement
        wrong += int(np.any(m.logic_levels(t, v, supply[rail], at, MARGIN) != want))
    return worst, worst_at, undefined, wrong


def ramp_levels(t, w, order, supply, up):
    """Each driver output midway between the first supply's coming up and the second's start
    (2 % of its level), where the first stands alone."""
    second = supply[ORDERS[order][1]]
    start = m.first_crossing(t, second, 0.02 * m.value_at(t, second, T_HOLD_END), "rise", t[0])
    at = 0.5 * (up[ORDERS[order][0]] + start)
    return at, {name: m.value_at(t, w[f"v(x{order}.{name})"], at) for name in DRIVERS}


def order_figures(w, order):
    t = w["time"]
    supply = {name: w[f"v({order}_{name})"] for name in ("vdda", "vddd", "vrst")}
    up = {name: supply_up(t, v)[0] for name, v in supply.items()}
    ramps = [up[name] for name in ORDERS[order]]
    if ramps != sorted(ramps):
        raise m.MeasureError(f"{order}: the supplies came up out of the order {ORDERS[order]}")

    junction, t_junction = m.window_max(t, w[f"@n.xjunc_{order}.nsg13_hv_pmos[ijs]"], t[0],
                                        T_HOLD_END)
    over, t_over = m.window_max(t, supply["vrst"] - supply["vdda"], t[0], T_HOLD_END)
    worst, worst_at, undefined, wrong = drivers(t, w, order, supply, up)
    ramp_at, ramp = ramp_levels(t, w, order, supply, up)

    vcm = w[f"v(x{order}.vcm)"]
    vcm_settled = m.value_at(t, vcm, T_HOLD_END)
    vcm_start = m.settling_time(t, vcm, up["vdda"], T_HOLD_END, VCM_BAND * vcm_settled)

    sys.stderr.write(f"{order}: supplies up at " + ", ".join(f"{n} {up[n] * 1e6:.3f} us"
                                                             for n in ORDERS[order])
                     + f"; junction {junction * 1e6:.4g} uA at {t_junction * 1e6:.3f} us; VRST - VDDA "
                     f"{over:.4f} V at {t_over * 1e6:.3f} us; worst driver output {worst_at[0]} "
                     f"{100 * worst:.2f} % off its rail at {worst_at[1] * 1e6:.3f} us; VCM "
                     f"{vcm_settled:.4f} V, within 1 % {vcm_start * 1e6:.2f} us after VDDA\n"
                     f"{order}: at {ramp_at * 1e6:.2f} us, with {ORDERS[order][0]} alone up: "
                     + ", ".join(f"{n} {v:.2f} V" for n, v in ramp.items()) + "\n")
    return [(f"junction_ua_{order}", junction * 1e6, ".6g"),
            (f"vrst_over_vdda_v_{order}", over, ".4f"),
            (f"driver_undefined_{order}", undefined, "d"),
            (f"driver_worst_pct_{order}", 100 * worst, ".3f"),
            (f"driver_wrong_{order}", wrong, "d"),
            (f"vcm_v_{order}", vcm_settled, ".4f"),
            (f"vcm_start_us_{order}", vcm_start * 1e6, ".3f")]


def main():
    w = m.load_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "powerup_wave.txt"))
    figs = []
    for order in ORDERS:
        figs += order_figures(w, order)
    return figs


if __name__ == "__main__":
    m.run_post(main, "powerup")
