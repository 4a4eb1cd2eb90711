"""Post scripts of the cg, dcg_cv, pd_model and dcg_switch benches."""
import math

import numpy as np
import pytest

from test_posts import pd_counts, run_post, write_wave

Q = 1.602176634e-19
VDDA = 3.3


# ---------------------------------------------------------------- cg

CYCLE, ROW, T0 = 100e-9, 8e-6, 0.8e-6
CG = {"hcg": 27.5e-6, "lcg": 6.9e-6}          # V/e- at the column line
V_DARK = {"hcg": 1.39, "lcg": 1.365}          # column line's reset level in each mode
C_FD = {"hcg": 4.8e-15, "lcg": 19.0e-15}
PACKETS = [0, 5000, 0, 5000]
MOVED = [40.0, 4890.0, 40.0, 4890.0]          # electrons the photodiode moves in each row


def cg_run(folder, order, cut=None, dt=2e-9):
    """Rows of the deck's timing, the first two in mode order[0], the last two in order[1]: the
    column line falls from its reset level by CG x electrons moved over TX high (cycles 40-50), fd
    by the same charge on C_FD, and the DCG line sets the row's mode at cycle 1. The photodiode
    moves 2 % less than the packet plus 40 e-, so a post that divides by the packet is off."""
    modes = [order[0], order[0], order[1], order[1]]
    t = np.arange(0, T0 + 4 * ROW - 0.1e-6, dt)
    if cut is not None:
        t = t[t < cut]
    col = np.full_like(t, V_DARK[modes[0]])
    fd = np.full_like(t, 2.5)
    dcg = np.full_like(t, VDDA if modes[0] == "hcg" else 0.0)
    for k, (mode, n) in enumerate(zip(modes, MOVED)):
        s = T0 + k * ROW
        tr = t - s
        inrow = (tr >= 0) & (tr < ROW)
        share = np.clip((tr - 40 * CYCLE) / (8 * CYCLE), 0, 1)
        col[inrow] = (V_DARK[mode] - CG[mode] * n * share)[inrow]
        fd[inrow] = (2.5 - n * Q / C_FD[mode] * share)[inrow]
        dcg[inrow & (tr >= CYCLE)] = VDDA if mode == "hcg" else 0.0
    state, gathered = pd_counts(t, T0 + ROW * np.arange(4), MOVED, PACKETS)
    write_wave(folder / "cg_wave.txt", ["time", "v(xcol.col)", "v(xcol.xcore.fd)", "v(xcol.dcg)",
                                        "v(vdda)", "v(xpd.ne)", "v(xpd.gathered)"],
               [t, col, fd, dcg, np.full_like(t, VDDA), state, gathered])


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_cg_known_slopes_both_mode_orders(tmp_path, order):
    cg_run(tmp_path, order)
    code, fig, err = run_post("cg.py", tmp_path)
    assert code == 0, err
    assert fig["hcg_uv_per_e"][0] == pytest.approx(27.5, abs=1e-4)
    assert fig["lcg_uv_per_e"][0] == pytest.approx(6.9, abs=1e-4)
    assert fig["gain_ratio"][0] == pytest.approx(27.5 / 6.9, rel=1e-5)
    assert fig["col_dark_v"] == [pytest.approx(V_DARK["hcg"], abs=1e-6)]
    assert fig["fd_tx_hcg_v"][0] == pytest.approx(2.5 - MOVED[1] * Q / C_FD["hcg"], abs=1e-6)
    assert fig["hcg_moved_e"][0] == pytest.approx(MOVED[1], abs=1e-3)


def test_cg_truncated_fails(tmp_path):
    cg_run(tmp_path, ("hcg", "lcg"), cut=T0 + 3 * ROW + 5e-6)      # before the last SHS instant
    code, fig, err = run_post("cg.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_cg_dcg_on_an_edge_fails(tmp_path):
    # a DCG line half-way between the rails at an SHR instant: no mode, no figure
    cg_run(tmp_path, ("hcg", "lcg"))
    path = tmp_path / "cg_wave.txt"
    lines = path.read_text().splitlines()
    out = [lines[0]]
    for ln in lines[1:]:
        p = ln.split()
        if float(p[0]) > 20e-6:
            p[3] = "1.65"
        out.append(" " + " ".join(p))
    path.write_text("\n".join(out) + "\n")
    code, fig, err = run_post("cg.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


# ---------------------------------------------------------------- dcg_cv

BIASES = [1.9, 2.1, 2.3, 2.5, 2.7]
CV = {"lcg": (14.3e-15, 1.5e-15), "hcg": (0.89e-15, 0.11e-15)}     # C at 1.9 V and its slope
SF = 0.823


def c_dev(mode, v):
    c0, slope = CV[mode]
    return c0 + slope * (v - 1.9)


def dcg_cv_run(folder, order, biases=BIASES, modes_written=None):
    f = np.full(len(biases), 1e6)
    write_wave(folder / "dcg_cv_device.txt", ["frequency", "fd_bias", "il_im", "ih_im"],
               [f, np.array(biases)]
               + [np.array([-2 * math.pi * 1e6 * c_dev(mode, v) for v in biases])
                  for mode in ("lcg", "hcg")])
    rows = order if modes_written is None else modes_written
    v_fd = np.array([1 / (1j * 2 * math.pi * 1e3 * C_FD[mode]) for mode in rows])
    write_wave(folder / "dcg_cv_pixel.txt",
               ["frequency", "dcg_dc", "vdda_dc", "fd_dc", "fd_re", "fd_im", "col_re", "col_im"],
               [np.full(len(rows), 1e3),
                np.array([VDDA if mode == "hcg" else 0.0 for mode in rows]),
                np.full(len(rows), VDDA),
                np.array([2.48 if mode == "hcg" else 2.47 for mode in rows]),
                v_fd.real, v_fd.imag, (SF * v_fd).real, (SF * v_fd).imag])


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_dcg_cv_known_ramps_both_mode_orders(tmp_path, order):
    dcg_cv_run(tmp_path, order)
    code, fig, err = run_post("dcg_cv.py", tmp_path)
    assert code == 0, err
    for v in BIASES:
        for mode in ("lcg", "hcg"):
            got = fig[f"c_{mode}_fd{round(v * 10)}_ff"][0]
            assert got == pytest.approx(c_dev(mode, v) * 1e15, rel=1e-5)
    assert fig["c_lcg_ff"][0] == pytest.approx(c_dev("lcg", 2.5) * 1e15, rel=1e-5)
    assert fig["c_hcg_ff"][0] == pytest.approx(c_dev("hcg", 2.5) * 1e15, rel=1e-5)
    assert fig["fd_op"] == [2.48]
    assert fig["cfd_hcg_ff"][0] == pytest.approx(4.8, rel=1e-5)
    assert fig["cfd_lcg_ff"][0] == pytest.approx(19.0, rel=1e-5)
    assert fig["cfd_ratio"][0] == pytest.approx(19.0 / 4.8, rel=1e-5)
    assert fig["sf_gain"][0] == pytest.approx(SF, rel=1e-5)


def test_dcg_cv_truncated_sweep_fails(tmp_path):
    dcg_cv_run(tmp_path, ("hcg", "lcg"), biases=BIASES[:3])          # stops at 2.3 V
    code, fig, err = run_post("dcg_cv.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_dcg_cv_missing_mode_fails(tmp_path):
    dcg_cv_run(tmp_path, ("hcg", "lcg"), modes_written=["hcg"])       # the LCG row never written
    code, fig, err = run_post("dcg_cv.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


# ---------------------------------------------------------------- pd_model

PD_T0, PD_ROW = 1e-6, 4e-6
K = 8.3e-6                    # V/e- at fd in LCG (0.5 V at 60 ke-)
DARK_DV = 0.2e-3
ERR = {1000: -0.03, 5000: -0.006, 20000: -0.0016, 60000: -0.0002}
RESIDUAL_E = -5.0
NE_EMPTY, NE_HELD = -6.2, 99.0
MOVED_DARK_E = 45.0                # a dark read drains the photodiode's rest by this much
SPILL_V, SPILL_REF_V = 0.36, 0.42


def pd_run(folder, cut=None, dt=2e-9):
    """fd resets to 2.52 V at each row's start and falls by the row's dV over TX high
    (T+2.0..3.0 us); the spill rows fall over T+1.1..1.9 us; the model's count sits at its empty
    rest and holds NE_HELD from the spill row's packet on."""
    t = np.arange(0, 48e-6 + dt / 2, dt)
    if cut is not None:
        t = t[t < cut]
    dv = {0: DARK_DV, 9: DARK_DV + RESIDUAL_E * K}
    for k, n in enumerate(ERR):
        dv[2 * k + 1] = DARK_DV + n * K
        dv[2 * k + 2] = DARK_DV + n * K * (1 + ERR[n])
    fd = np.full_like(t, 2.52)
    for r in range(12):
        tr = t - (PD_T0 + r * PD_ROW)
        inrow = (tr >= 0) & (tr < PD_ROW)
        if r in dv:
            drop = dv[r] * np.clip((tr - 2.0e-6) / 1.0e-6, 0, 1)
        else:
            drop = (SPILL_V if r == 10 else SPILL_REF_V) * np.clip((tr - 1.1e-6) / 0.8e-6, 0, 1)
        fd[inrow] = (2.52 - drop)[inrow]
    spill_start = PD_T0 + 10 * PD_ROW + 1.1e-6
    ne = np.where(t < spill_start, NE_EMPTY,
                  NE_EMPTY + (NE_HELD - NE_EMPTY) * np.clip((t - spill_start) / 0.8e-6, 0, 1))
    gathered = np.zeros_like(t)
    for k, n in enumerate(ERR):
        tr = t - (PD_T0 + (2 * k + 2) * PD_ROW)
        grow = np.clip((tr - 0.2e-6) / 0.5e-6, 0, 1) * n / 1e3
        gathered += grow
        inrow = (tr >= 0) & (tr < PD_ROW)
        drain = np.clip((tr - 2.0e-6) / 1.0e-6, 0, 1)
        ne[inrow] = (NE_EMPTY + 0.6 * grow - (0.6 * n + MOVED_DARK_E) / 1e3 * drain)[inrow]
    dark = np.clip((t - PD_T0 - 2.0e-6) / 1.0e-6, 0, 1) * (t < PD_T0 + PD_ROW)
    ne -= MOVED_DARK_E / 1e3 * dark
    write_wave(folder / "pd_model_wave.txt", ["time", "v(fd)", "v(xpd.ne)", "v(xpd.gathered)"],
               [t, fd, ne, gathered])


def test_pd_model_known_transfer(tmp_path):
    pd_run(tmp_path)
    code, fig, err = run_post("pd_model.py", tmp_path)
    assert code == 0, err
    for n, name in zip(ERR, ("1ke", "5ke", "20ke", "60ke")):
        assert fig[f"transfer_err_{name}_pct"][0] == pytest.approx(ERR[n] * 100, rel=1e-4)
    assert fig["residual_e"][0] == pytest.approx(RESIDUAL_E, rel=1e-4)
    assert fig["moved_dark_e"][0] == pytest.approx(MOVED_DARK_E, abs=1e-3)
    for n, name in zip(ERR, ("1ke", "5ke", "20ke", "60ke")):
        assert fig[f"moved_{name}_e"][0] == pytest.approx(n + MOVED_DARK_E, abs=1e-3)
    assert fig["pd_state_e"][0] == pytest.approx((NE_EMPTY - MOVED_DARK_E / 1e3) * 1000, rel=1e-6)
    assert fig["pd_held_ke"][0] == pytest.approx(NE_HELD, rel=1e-6)
    assert fig["spill_ke"][0] == pytest.approx(50 * SPILL_V / SPILL_REF_V, rel=1e-5)


def test_pd_model_truncated_fails(tmp_path):
    pd_run(tmp_path, cut=47.5e-6)            # before the spill reference's last read at 47.9 us
    code, fig, err = run_post("pd_model.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


# ---------------------------------------------------------------- dcg_switch

def dcg_switch_run(folder, end=10.5e-6, dt=2e-9):
    """fd ramps from 2.3 V down to 1.55 V over 5.0-5.5 us as DCG falls, and from 2.52 V up to 3.5 V
    over 9.0-9.5 us as DCG rises; the DCG device's threshold is -1.1 V."""
    t = np.arange(0, end, dt)
    fd = np.where(t < 7e-6, 2.3 - 0.75 * np.clip((t - 5e-6) / 0.5e-6, 0, 1),
                  2.52 + 0.98 * np.clip((t - 9e-6) / 0.5e-6, 0, 1))
    dcg = np.where((t >= 5e-6) & (t < 9e-6), 0.0, VDDA)
    write_wave(folder / "dcg_switch_wave.txt",
               ["time", "v(fd)", "v(dcg)", "v(vdda)", "@n.xpix.xmdcg.nsg13_hv_pmos[vth]"],
               [t, fd, dcg, np.full_like(t, VDDA), np.full_like(t, -1.1)])


def test_dcg_switch_known_levels(tmp_path):
    dcg_switch_run(tmp_path)
    code, fig, err = run_post("dcg_switch.py", tmp_path)
    assert code == 0, err
    assert fig["fd_hcg_held_v"] == [2.3] and fig["fd_after_dcg_low_v"] == [1.55]
    assert fig["dcg_overdrive_v"][0] == pytest.approx(0.45, abs=1e-4)
    assert fig["fd_lcg_held_v"] == [2.52] and fig["fd_after_dcg_high_v"] == [3.5]
    assert fig["fd_over_vdda_v"][0] == pytest.approx(0.2, abs=1e-4)


def test_dcg_switch_truncated_fails(tmp_path):
    dcg_switch_run(tmp_path, end=9.5e-6)             # before the read after DCG rises
    code, fig, err = run_post("dcg_switch.py", tmp_path)
    assert code != 0 and not fig, (fig, err)
