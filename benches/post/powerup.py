#!/usr/bin/env python3
"""Post script of the power-up bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

ORDERS = {"kept": ("vdda", "vddd", "vrst"), "broken": ("vrst", "vddd", "vdda")}
T_RELEASE = 40e-6        # RESET_N released; the supplies and VCM are read as settled here
CYCLE = 100e-9
ROW_CYCLES = 80
UP = 0.9                 # a supply is up from 90 % of its settled level
MARGIN = 0.1             # a defined output lies within 10 % of a rail
VCM_BAND = 0.01          # VCM has started once within 1 % of its settled level

PHASES = ("rs", "rst_n", "dcg", "tx", "az", "shr", "shs")
# while RESET_N holds the sequencer: the levels of a row's last cycle
IDLE = {"rs": 0, "rst_n": 1, "dcg": 0, "tx": 0, "az": 0, "shr": 0, "shs": 0}
# the row timing: (cycle, phase, level from that cycle on)
EVENTS = [(0, "rs", 1), (0, "rst_n", 0), (0, "az", 1), (10, "rst_n", 1), (19, "az", 0),
          (20, "shr", 1), (39, "shr", 0), (40, "tx", 1), (40, "shs", 1), (50, "tx", 0),
          (70, "shs", 0), (71, "rst_n", 0), (72, "tx", 1), (76, "tx", 0), (77, "rst_n", 1),
          (78, "rs", 0)]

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


def row_levels(cycle, mode):
    """Each phase in a cycle of the first row after the release, from its idle levels; cycle 80
    is the next row's cycle 0. DCG takes the latched MODE at cycle 1 and holds it."""
    level = dict(IDLE)
    for when, name, value in EVENTS:
        if when <= cycle % ROW_CYCLES:
            level[name] = value
    level["dcg"] = mode if cycle >= 1 else IDLE["dcg"]
    return level


def supply_up(t, v):
    """The instant a supply passes UP of its settled level."""
    settled = m.value_at(t, v, T_RELEASE)
    if settled <= 0:
        raise m.MeasureError("a supply never came up")
    return m.first_crossing(t, v, UP * settled, "rise", t[0])


def sequencer(t, w):
    """The first row's start after the release, the instants read in it (the middle of each of
    its cycles and of the next row's cycle 0), each's expected levels, and the phases that
    stray: one for each phase that leaves its idle level while RESET_N holds the sequencer (from
    VDDD up), one for each phase and cycle read at the wrong level or between levels."""
    rail = w["v(seq_vddd)"]
    half = 0.5 * m.value_at(t, rail, T_RELEASE)
    t_row = m.first_crossing(t, w["v(rs_in)"], half, "rise", T_RELEASE)
    mode = int(m.value_at(t, w["v(mode)"], t_row) > half)
    hold = m.window_points(t, supply_up(t, rail), t_row - CYCLE / 2)
    mid = t_row + (np.arange(ROW_CYCLES + 1) + 0.5) * CYCLE
    want = [row_levels(k, mode) for k in range(ROW_CYCLES + 1)]
    wrong = 0
    for name in PHASES:
        v = w[f"v({name}_in)"]
        wrong += int(np.any(m.logic_levels(t, v, rail, hold, MARGIN) != IDLE[name]))
        wrong += int(np.count_nonzero(m.logic_levels(t, v, rail, mid, MARGIN)
                                      != [levels[name] for levels in want]))
    return t_row, mid, want, wrong


def drivers(t, w, order, supply, up, t_row, mid, want):
    """After their supplies are up: the worst share of its rail by which a driver output stands
    off the nearer rail (every point until the first row, the middle of each cycle in it), the
    outputs ever more than MARGIN off, and the outputs that stray as sequencer() counts phases."""
    worst, worst_at, undefined, wrong = 0.0, ("", 0.0), 0, 0
    for name, (rail, needs, phase, complement) in DRIVERS.items():
        v = w[f"v(x{order}.{name})"]
        hold = m.window_points(t, max(up[s] for s in needs), t_row - CYCLE / 2)
        at = np.concatenate((hold, mid))
        off = m.rail_offsets(t, v, supply[rail], at)
        k = int(off.argmax())
        undefined += int(off[k] > MARGIN)
        if off[k] >= worst:
            worst, worst_at = float(off[k]), (name, at[k])
        wrong += int(np.any(m.logic_levels(t, v, supply[rail], hold, MARGIN)
                            != IDLE[phase] ^ complement))
        wrong += int(np.count_nonzero(m.logic_levels(t, v, supply[rail], mid, MARGIN)
                                      != [levels[phase] ^ complement for levels in want]))
    return worst, worst_at, undefined, wrong


def ramp_levels(t, w, order, supply, up):
    """Each driver output midway between the first supply's coming up and the second's start
    (2 % of its level), where the first stands alone."""
    second = supply[ORDERS[order][1]]
    start = m.first_crossing(t, second, 0.02 * m.value_at(t, second, T_RELEASE), "rise", t[0])
    at = 0.5 * (up[ORDERS[order][0]] + start)
    return at, {name: m.value_at(t, w[f"v(x{order}.{name})"], at) for name in DRIVERS}


def order_figures(t, w, order, t_row, mid, want):
    supply = {name: w[f"v({order}_{name})"] for name in ("vdda", "vddd", "vrst")}
    up = {name: supply_up(t, v) for name, v in supply.items()}
    ramps = [up[name] for name in ORDERS[order]]
    if ramps != sorted(ramps):
        raise m.MeasureError(f"{order}: the supplies came up out of the order {ORDERS[order]}")

    junction, t_junction = m.window_max(t, w[f"@n.xjunc_{order}.nsg13_hv_pmos[ijs]"], t[0],
                                        mid[-1])
    over, t_over = m.window_max(t, supply["vrst"] - supply["vdda"], t[0], mid[-1])
    worst, worst_at, undefined, wrong = drivers(t, w, order, supply, up, t_row, mid, want)
    ramp_at, ramp = ramp_levels(t, w, order, supply, up)

    vcm = w[f"v(x{order}.vcm)"]
    vcm_settled = m.value_at(t, vcm, T_RELEASE)
    vcm_start = m.settling_time(t, vcm, up["vdda"], T_RELEASE, VCM_BAND * vcm_settled)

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
    t = w["time"]
    t_row, mid, want, wrong = sequencer(t, w)
    sys.stderr.write(f"first row from {t_row * 1e6:.4f} us, {(t_row - T_RELEASE) * 1e9:.1f} ns "
                     f"after the release, {'HCG' if want[1]['dcg'] else 'LCG'}\n")
    figs = [("phases_wrong", wrong, "d"), ("first_row_us", (t_row - T_RELEASE) * 1e6, ".4f")]
    for order in ORDERS:
        figs += order_figures(t, w, order, t_row, mid, want)
    return figs


if __name__ == "__main__":
    m.run_post(main, "powerup")
