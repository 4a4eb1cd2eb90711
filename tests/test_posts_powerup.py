"""Post script of the power-up bench."""
import math

import numpy as np
import pytest

from test_posts import run_post, write_wave

SLOTS = (0.1e-6, 2.3e-6, 4.5e-6)
RAMP = 2e-6
T_RELEASE = 40e-6
T_ROW = 40.25e-6          # the third edge after the release
CYCLE = 100e-9
T_END = T_ROW + 81 * CYCLE
LEVEL = {"vdda": 3.3, "vddd": 1.2, "vrst": 2.5}
ORDERS = {"kept": ("vdda", "vddd", "vrst"), "broken": ("vrst", "vddd", "vdda")}
# cycles in which each phase is high (rtl/powdcg_seq.sv); dcg high from cycle 1 of an HCG row
HIGH = {"rs": [(0, 77)], "rst_n": [(10, 70), (77, 79)], "dcg": [(1, 80)], "tx": [(40, 49), (72, 75)],
        "az": [(0, 18)], "shr": [(20, 38)], "shs": [(40, 69)]}
IDLE = {"rs": 0, "rst_n": 1, "dcg": 0, "tx": 0, "az": 0, "shr": 0, "shs": 0}
OUTPUTS = {"rs": "rs", "rst_n": "rst_n", "dcg": "dcg", "tx": "tx", "az": "az", "az_n": "az",
           "shr": "shr", "shr_n": "shr", "shs": "shs", "shs_n": "shs"}
VCM_DELAY, VCM_TAU = 8e-6, 2e-6


def ramp(t, start, level):
    return level * np.clip((t - start) / RAMP, 0, 1)


def phase_levels(t, slip_at=None, stray=None):
    """Each phase 0 or 1 on t: idle until T_ROW, then the row timing. slip_at: the counter misses
    the edge at that instant and lags one cycle from it; stray: (phase, t0, t1) flips a phase."""
    count = np.floor((t - T_ROW) / CYCLE)
    if slip_at is not None:
        count = np.where(t >= slip_at, count - 1, count)
    cycle = np.where(count >= 80, count - 80, count)
    out = {}
    for name, spans in HIGH.items():
        high = np.zeros_like(t, dtype=bool)
        for lo, hi in spans:
            high |= (cycle >= lo) & (cycle <= hi)
        if name == "dcg":
            high = count >= 1
        out[name] = np.where(t < T_ROW, IDLE[name], high.astype(int))
        if stray and stray[0] == name:
            inside = (t >= stray[1]) & (t < stray[2])
            out[name] = np.where(inside, 1 - out[name], out[name])
    return out


def powerup_run(folder, junction_ua, off_rail=None, wrong=None, cut=None, swap_order=None,
                slip_at=None, stray=None, no_row=False):
    """The shared sequencer on its own VDDD: every phase idle until T_ROW, then the row timing
    (HCG). Both copies: supplies in their slots, each driver output at its phase's level times its
    rail (the complement for the _n outputs), VCM an exponential that starts VCM_DELAY after
    VDDA is up, and the replica junction a pulse of junction_ua[order] at the end of the first
    slot. off_rail: (order, output, share) holds that output off its rail by share from 20 us to
    21 us; wrong: (order, output) puts it on the other rail from 30 us to 31 us; swap_order: ramps that
    copy's first two supplies the other way round; slip_at, stray: as phase_levels; no_row: the
    sequencer stays idle."""
    t = np.arange(0, T_END + 0.1e-6, 5e-9)
    if cut:
        t = t[t < cut]
    seq_vddd = ramp(t, SLOTS[1], LEVEL["vddd"])
    phases = phase_levels(t, slip_at, stray)
    if no_row:
        phases = {name: np.full_like(t, IDLE[name], dtype=int) for name in IDLE}
    names = ["time", "v(seq_vddd)", "v(reset_n)", "v(mode)"]
    cols = [t, seq_vddd, np.where(t >= T_RELEASE, 1.2, 0.0), seq_vddd]
    for name, level in phases.items():
        names.append(f"v({name}_in)")
        cols.append(level * seq_vddd)
    for order, slots in ORDERS.items():
        if swap_order == order:
            slots = (slots[1], slots[0], slots[2])
        supply = {name: ramp(t, SLOTS[k], LEVEL[name]) for k, name in enumerate(slots)}
        for name in ("vdda", "vddd", "vrst"):
            names.append(f"v({order}_{name})")
            cols.append(supply[name])
        for name, phase in OUTPUTS.items():
            rail = supply["vrst"] if name == "tx" else supply["vdda"]
            level = phases[phase] ^ (name != phase)
            v = level * rail
            if off_rail and off_rail[:2] == (order, name):
                inside = (t >= 20e-6) & (t < 21e-6)
                v = np.where(inside, rail * np.where(level == 0, off_rail[2], 1 - off_rail[2]), v)
            if wrong and wrong == (order, name):
                v = np.where((t >= 30e-6) & (t < 31e-6), (1 - level) * rail, v)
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
    assert fig["phases_wrong"] == [0]
    assert fig["first_row_us"][0] == pytest.approx(0.25, abs=0.006)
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


def test_powerup_counts_a_slipped_counter(tmp_path):
    # the counter misses the edge that starts cycle 60: every phase lags a cycle from there, and
    # each change in cycles 60-80 reads wrong once: shs at 70, rst_n at 71, 77 and 80, tx at 72
    # and 76, rs at 78 and 80, az at 80
    powerup_run(tmp_path, {"kept": 1e-6, "broken": 100.0}, slip_at=T_ROW + 60.2 * CYCLE)
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code == 0, err
    assert fig["phases_wrong"] == [9]
    # each driver output follows its phase: shs and az count twice with their complements
    assert fig["driver_wrong_kept"] == [11] and fig["driver_wrong_broken"] == [11]


def test_powerup_counts_a_phase_astray_in_reset(tmp_path):
    # shs high for 1 us while RESET_N holds the sequencer, after VDDD is up
    powerup_run(tmp_path, {"kept": 1e-6, "broken": 100.0}, stray=("shs", 10e-6, 11e-6))
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code == 0, err
    assert fig["phases_wrong"] == [1]
    assert fig["driver_wrong_kept"] == [2] and fig["driver_wrong_broken"] == [2]


def test_powerup_without_a_row_fails(tmp_path):
    powerup_run(tmp_path, {"kept": 1e-6, "broken": 100.0}, no_row=True)
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_powerup_truncated_fails(tmp_path):
    # the run stops in the first row's cycle 75
    powerup_run(tmp_path, {"kept": 1e-6, "broken": 100.0}, cut=T_ROW + 75.3 * CYCLE)
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_powerup_supplies_out_of_order_fail(tmp_path):
    powerup_run(tmp_path, {"kept": 1e-6, "broken": 100.0}, swap_order="kept")
    code, fig, err = run_post("powerup.py", tmp_path)
    assert code != 0 and not fig and "order" in err, (fig, err)
