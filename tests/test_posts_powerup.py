"""The power-up post on synthetic runs: figures as built in, each order's figures from its own
copy whichever copy carries the larger one, and a truncated or out-of-order run that prints no
figure."""
import math

import numpy as np
import pytest

from test_posts import run_post, write_wave

SLOTS = (0.1e-6, 2.3e-6, 4.5e-6)
RAMP = 2e-6
T_END = 40.5e-6
LEVEL = {"vdda": 3.3, "vddd": 1.2, "vrst": 2.5}
ORDERS = {"kept": ("vdda", "vddd", "vrst"), "broken": ("vrst", "vddd", "vdda")}
IDLE = {"rs": 0, "rst_n": 1, "dcg": 0, "tx": 0, "az": 0, "az_n": 1, "shr": 0, "shr_n": 1,
        "shs": 0, "shs_n": 1}
VCM_DELAY, VCM_TAU = 8e-6, 2e-6


def ramp(t, start, level):
    return level * np.clip((t - start) / RAMP, 0, 1)


def powerup_run(folder, junction_ua, off_rail=None, wrong=None, cut=None, swap_order=None):
    """Both copies: supplies in their slots, each driver output at its idle level times its rail
    from the start, VCM an exponential that starts VCM_DELAY after VDDA is up, and the replica
    junction a pulse of junction_ua[order] at the end of the first slot.
    off_rail: (order, output, share) holds that output off its rail by share from 20 us to 21 us;
    wrong: (order, output) puts it on the other rail from 30 us on; swap_order: (order) ramps
    that copy's first two supplies the other way round."""
    t = np.arange(0, T_END, 10e-9)
    if cut:
        t = t[t < cut]
    names, cols = ["time"], [t]
    for order, slots in ORDERS.items():
        if swap_order == order:
            slots = (slots[1], slots[0], slots[2])
        supply = {name: ramp(t, SLOTS[k], LEVEL[name]) for k, name in enumerate(slots)}
        for name in ("vdda", "vddd", "vrst"):
            names.append(f"v({order}_{name})")
            cols.append(supply[name])
        for name, level in IDLE.items():
            rail = supply["vrst"] if name == "tx" else supply["vdda"]
            v = level * rail
            if off_rail and off_rail[:2] == (order, name):
                inside = (t >= 20e-6) & (t < 21e-6)
                v = np.where(inside, rail * (off_rail[2] if level == 0 else 1 - off_rail[2]), v)
            if wrong and wrong == (order, name):
                v = np.where(t >= 30e-6, (1 - level) * rail, v)
            names.append(f"v(x{order}.{name})")
            cols.append(v)
        t_vdda_up = SLOTS[slots.index("vdda")] + 0.9 * RAMP
        t0 = t_vdda_up + VCM_DELAY
        names.append(f"v(x{order}.vcm)")
        cols.append(np.where(t > t0, 0.95 * (1 - np.exp(-(t - t0) / VCM_TAU)), 0.0))
        pulse = np.exp(-((t - SLOTS[0] - RAMP) / 0.2e-6) ** 2)
        names.append(f"@n.xjunc_{order}.nsg13_hv_pmos[ijs]")
        cols.append(junction_ua[order] * 1e-6 * pulse)
    write_wave(folder / "powerup_wave.txt", names, cols)


def vcm_start_us():
    return (VCM_DELAY + VCM_TAU * math.log(100)) * 1e6


@pytest.mark.parametrize("larger", ["kept", "broken"])
def test_powerup_known_figures_both_orders(tmp_path, larger):
    junction = {"kept": 1e-6, "broken": 1e-6}
    junction[larger] = 120.0
    powerup_run(tmp_path, junction, off_rail=(larger, "shr_n", 0.05))
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code == 0, err
    other = "kept" if larger == "broken" else "broken"
    assert fig[f"junction_ua_{larger}"][0] == pytest.approx(120.0, rel=1e-3)
    assert fig[f"junction_ua_{other}"][0] == pytest.approx(1e-6, rel=1e-3)
    # VRST alone up in the broken order; never above VDDA in the kept one
    assert fig["vrst_over_vdda_v_broken"][0] == pytest.approx(2.5, abs=1e-6)
    assert fig["vrst_over_vdda_v_kept"][0] == pytest.approx(0.0, abs=1e-6)
    assert fig[f"driver_worst_pct_{larger}"][0] == pytest.approx(5.0, abs=1e-3)
    assert fig[f"driver_worst_pct_{other}"][0] == pytest.approx(0.0, abs=1e-3)
    for order in ORDERS:
        assert fig[f"driver_undefined_{order}"] == [0]
        assert fig[f"driver_wrong_{order}"] == [0]
        assert fig[f"vcm_v_{order}"][0] == pytest.approx(0.95, abs=1e-4)
        assert fig[f"vcm_start_us_{order}"][0] == pytest.approx(vcm_start_us(), abs=0.02)


@pytest.mark.parametrize("order", ["kept", "broken"])
def test_powerup_counts_undefined_and_wrong_outputs(tmp_path, order):
    powerup_run(tmp_path, {"kept": 1e-6, "broken": 100.0}, off_rail=(order, "az", 0.4),
                wrong=(order, "rst_n"))
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code == 0, err
    other = "kept" if order == "broken" else "broken"
    assert fig[f"driver_undefined_{order}"] == [1] and fig[f"driver_undefined_{other}"] == [0]
    assert fig[f"driver_worst_pct_{order}"][0] == pytest.approx(40.0, abs=1e-3)
    # rst_n on the wrong rail, and az in the middle, leave their idle levels
    assert fig[f"driver_wrong_{order}"] == [2] and fig[f"driver_wrong_{other}"] == [0]


def test_powerup_truncated_fails(tmp_path):
    powerup_run(tmp_path, {"kept": 1e-6, "broken": 100.0}, cut=30e-6)
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_powerup_supplies_out_of_order_fail(tmp_path):
    powerup_run(tmp_path, {"kept": 1e-6, "broken": 100.0}, swap_order="kept")
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code != 0 and not fig and "order" in err, (fig, err)
