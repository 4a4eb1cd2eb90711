"""Post scripts on synthetic runs: column, settle, noise and power."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from column_stimulus import read_plan, ROW_US      # noqa: E402

Q = 1.602176634e-19


def run_post(script, folder, *args):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / script), *args],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for ln in done.stdout.splitlines():
        mt = re.fullmatch(r"(\w+) = (\S+)", ln.strip())
        assert mt, f"unparsed line {ln!r}"
        figures.setdefault(mt.group(1), []).append(float(mt.group(2)))
    return done.returncode, figures, done.stderr


def pd_counts(t, starts, moved, packets, cycle=100e-9, pkt=(2, 7)):
    """The photodiode model's state and gathered counts in ke- for rows starting at starts: each
    packet is gathered over the cycles pkt with 40 % of it outside the state (on the gate's
    overlap), TX (cycles 40-48) leaves the state moved below what it held, and the flush puts
    it back at rest by cycle 77."""
    rest = -4.5
    state = np.full_like(t, rest)
    gathered = np.zeros_like(t)
    total = 0.0
    for s, n, mv in zip(starts, packets, moved):
        tr = t - s
        grow = np.clip((tr - pkt[0] * cycle) / ((pkt[1] - pkt[0]) * cycle), 0, 1) * n / 1e3
        drain = np.clip((tr - 40 * cycle) / (8 * cycle), 0, 1)
        held = rest + 0.6 * grow
        after = rest + n / 1e3 - mv / 1e3
        inrow = (tr >= 0) & (tr < 77 * cycle)
        state[inrow] = (held + (after - held) * drain)[inrow]
        gathered[tr >= 0] = (total + grow)[tr >= 0]
        total += n / 1e3
    return state, gathered


def write_wave(path, names, cols):
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" " + " ".join(f"{x:.9e}" for x in row) + "\n")


# ---------------------------------------------------------------- column

GAIN = {"hcg": 108e-6, "lcg": 27e-6}     # V/e- at the CDS output
SHARE, DARK_E = 0.97, 40.0                # electrons moved: SHARE of the packet plus DARK_E
FD_PER_E = 10e-6                          # V/e- at fd in LCG
OTA_DEVICES = ["tail", "inp", "inn", "sinkd", "sinko", "casnd", "casno", "caspd", "caspo",
               "loadd", "loado"]
PMOS = {"tail", "inp", "inn", "caspd", "caspo", "loadd", "loado"}


def column_run(folder, lag_after_lcg_e=0.0, knee_e=None, cut_rows=0, vo_max=2.5, dt=20e-9,
               vcm_tau=0.0):
    """A synthetic column run on the bench's own row plan: the CDS output is a ramp of known slope
    in the electrons moved, each mode its own gain; the photodiode moves SHARE of each packet plus
    DARK_E, so a post that divides by the packet is 3 % off; a read after an LCG row gains
    lag_after_lcg_e. fd falls
    FD_PER_E a electron in LCG, and the replicas give a DCG threshold of 1 V + 0.3 (2.5 V - fd)
    and an OTA whose output cascode leaves saturation at vo_max. VCM rises to 0.95 V with time
    constant vcm_tau."""
    t0_us, plan = read_plan()
    t0, row = t0_us * 1e-6, ROW_US * 1e-6
    n_rows = len(plan) - cut_rows
    t = np.arange(0, t0 + n_rows * row - (0.6 * row if cut_rows else 0), dt)
    outr = np.full_like(t, 0.95)
    outs = np.full_like(t, 0.95)
    vo = np.full_like(t, 0.95)
    fd = np.full_like(t, 2.5)
    dcg = np.full_like(t, 3.3)
    rs = np.zeros_like(t)
    moved = []
    for k, (mode, n, _) in enumerate(plan[:n_rows]):
        s = t0 + k * row
        inrow = (t >= s) & (t < s + row)
        rs[inrow & (t >= s + 5e-9) & (t < s + 7.8e-6)] = 1.2
        eff = n
        if knee_e is not None and mode == "lcg":
            eff = n - max(n - knee_e, 0) ** 2 / 4e4
        moved.append(SHARE * n + DARK_E)
        if k > 0 and plan[k - 1][0] == "lcg" and mode == "hcg":
            moved[-1] += lag_after_lcg_e
        held = inrow & (t >= s + 7.0e-6)
        outs[held] = 0.95 + GAIN[mode] * (moved[-1] - SHARE * (n - eff))
        signal = inrow & (t >= s + 5.0e-6) & (t < s + 7.0e-6)
        vo[signal] = 0.95 + GAIN[mode] * eff
        if mode == "lcg":
            dcg[inrow] = 0.0
            fd[signal] = 2.5 - FD_PER_E * n
    state, gathered = pd_counts(t, t0 + row * np.arange(n_rows), moved,
                                [n for _, n, _ in plan[:n_rows]], pkt=(2, 22))
    write_wave(folder / "column_wave.txt",
               ["time", "v(outr)", "v(outs)", "v(xcol.col)", "v(xcol.vcm)", "v(rs_in)", "v(xcol.dcg)",
                "v(xcol.xcore.fd)", "v(xcol.xcore.vo)", "v(xpd.ne)", "v(xpd.gathered)"],
               [t, outr, outs, np.full_like(t, 1.4), 0.95 * (1 - np.exp(-t / vcm_tau)) if vcm_tau
                else np.full_like(t, 0.95), rs, dcg, fd, vo, state, gathered])
    span = t[-1] + 1e-6
    rep_fd = 1.6 + 1.2 * t / span
    rep_out = 1.2 + 2.1 * t / span
    names, cols = ["time", "v(repfd)", "@n.xrepdcg.nsg13_hv_pmos[vth]", "v(repout)"], \
        [t, rep_fd, 1.0 + 0.3 * (2.5 - rep_fd), rep_out]
    for device in OTA_DEVICES:
        kind = "p" if device in PMOS else "n"
        vds = (vo_max - rep_out + 0.2) if device == "caspo" else np.full_like(t, 1.0)
        names += [f"@n.xrepota.xm{device}.nsg13_hv_{kind}mos[{q}]" for q in ("vds", "vdss")]
        cols += [-vds if kind == "p" else vds, np.full_like(t, 0.2)]
    write_wave(folder / "column_replica.txt", names, cols)


def test_column_ramp_known_slopes(tmp_path):
    column_run(tmp_path)
    code, fig, err = run_post("column.py", tmp_path)
    assert code == 0, err
    assert fig["lcg_out_uv_per_e"][0] == pytest.approx(27.0, rel=1e-3)
    assert fig["hcg_out_uv_per_e"][0] == pytest.approx(108.0, rel=1e-3)
    assert fig["lcg_range_ke"] == [pytest.approx(SHARE * 60.0)] and fig["lcg_range_at_sweep_top"] == [1.0]
    for name in ("lag_e", "flush_e", "history_e", "hcg_order_e", "lcg_order_e", "hcg_history_pct"):
        assert abs(fig[name][0]) < 0.05, name
    _, plan = read_plan()
    assert fig["moved_e"] == pytest.approx([SHARE * n + DARK_E for _, n, _ in plan], abs=0.01)
    assert fig["vcm_v"] == [0.95]


@pytest.mark.parametrize("vo_max, full_well_ke", [(2.5, 35.0), (1.8, 30.0)])
def test_column_full_well_either_limit(tmp_path, vo_max, full_well_ke):
    # the DCG overdrive falls through 1 V at fd 2.1154 V (38.5 ke-); the OTA's headroom runs out
    # at (vo_max - 0.95 V) / 27 uV: 57.4 ke- for 2.5 V, 31.5 ke- for 1.8 V; whichever comes first
    column_run(tmp_path, vo_max=vo_max)
    code, fig, err = run_post("column.py", tmp_path)
    assert code == 0, err
    assert fig["vo_max_v"][0] == pytest.approx(vo_max, abs=2e-3)
    assert fig["lcg_full_well_ke"] == [full_well_ke]
    assert fig["lcg_fd_v"][:3] == pytest.approx([2.5, 2.45, 2.4], abs=1e-4)
    assert fig["lcg_overdrive_v"][0] == pytest.approx(1.3 * 2.5 - 1.75, abs=1e-3)
    assert fig["lcg_vo_headroom_v"][1] == pytest.approx(vo_max - 0.95 - 27e-6 * 5000, abs=2e-3)


def test_column_finds_the_knee(tmp_path):
    column_run(tmp_path, knee_e=30e3)
    code, fig, err = run_post("column.py", tmp_path)
    assert code == 0, err
    assert 30.0 <= fig["lcg_range_ke"][0] < 60.0 and fig["lcg_range_at_sweep_top"] == [0.0]


def test_column_both_mode_orders(tmp_path):
    # 40 e- more on every HCG read that follows an LCG row: the lag row and the HCG read in the
    # other order show it, the LCG reads in either order and the history row do not
    column_run(tmp_path, lag_after_lcg_e=40.0)
    code, fig, err = run_post("column.py", tmp_path)
    assert code == 0, err
    assert fig["lag_e"][0] == pytest.approx(40.0, abs=0.1)
    assert fig["hcg_order_e"][0] == pytest.approx(40.0, abs=0.1)
    assert abs(fig["lcg_order_e"][0]) < 0.05
    assert abs(fig["history_e"][0]) < 0.05
    assert abs(fig["hcg_history_pct"][0]) < 1e-3


@pytest.mark.parametrize("vcm_tau, settled", [(1e-6, True), (5e-6, False)])
def test_column_refuses_unsettled_vcm(tmp_path, vcm_tau, settled):
    """VCM still rising at the first listed rows (tau 5 us) is refused; settled (1 us) it reads."""
    column_run(tmp_path, vcm_tau=vcm_tau)
    code, fig, err = run_post("column.py", tmp_path)
    if settled:
        assert code == 0, err
        assert fig["vcm_v"][0] == pytest.approx(0.95, abs=1e-3)
    else:
        assert code != 0 and "bias had not settled" in err and "vcm_v" not in fig


def test_column_truncated_fails(tmp_path):
    column_run(tmp_path, cut_rows=2)
    code, fig, err = run_post("column.py", tmp_path)
    assert code != 0 and not fig.get("lag_e") and not fig.get("lcg_range_ke"), (fig, err)


def test_column_truncated_replica_fails(tmp_path):
    column_run(tmp_path, vo_max=9.0)          # the replica OTA never leaves saturation
    code, fig, err = run_post("column.py", tmp_path)
    assert code != 0 and not fig.get("lcg_full_well_ke"), (fig, err)


# ---------------------------------------------------------------- settle

CYCLE, T0, ROW16 = 100e-9, 0.8e-6, 16e-6
FD_DRIFT = 60.0                 # V/s, that is uV/us


def settle_run(folder, tau, steps, cut=False):
    """OUTR and OUTS as exponentials of known tau from each window's start (SHR: cycle 19,
    SHS: cycle 90), for the five reads the bench makes."""
    t = np.arange(0, T0 + 5 * ROW16, 2e-9)
    if cut:
        t = t[t < T0 + 4 * ROW16 + 120 * CYCLE]
    outr = np.full_like(t, 0.95)
    outs = np.full_like(t, 0.95)
    for r, (shr_step, shs_step) in enumerate(steps):
        s = T0 + r * ROW16
        a, b = s + 19 * CYCLE, s + 90 * CYCLE
        w = (t >= a) & (t < s + 79 * CYCLE)
        outr[w] = 0.95 + shr_step * np.exp(-(t[w] - a) / tau)
        outr[t >= s + 79 * CYCLE] = 0.95
        w = (t >= b) & (t < s + 150 * CYCLE)
        outs[w] = 0.95 + shs_step * (1 - np.exp(-(t[w] - b) / tau))
        outs[t >= s + 150 * CYCLE] = 0.95 + shs_step
    fd = 2.5 + FD_DRIFT * t
    write_wave(folder / "settle_wave.txt", ["time", "v(outr)", "v(outs)", "v(xcol.xcore.fd)"],
               [t, outr, outs, fd])


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_known_exponentials(tmp_path, sign):
    # both directions of each step: an SHS rising (HCG, vo up) or falling, an SHR kicked either way
    tau = 0.1e-6
    steps = [(sign * 0.05, sign * 0.5)] * 5
    settle_run(tmp_path, tau, steps)
    code, fig, err = run_post("settle.py", tmp_path)
    assert code == 0, err
    assert len(fig["settle_us"]) == 10
    want_shr = tau * math.log(0.05 / 1e-3) * 1e6          # tolerance 1 mV: the 1 V floor
    want_shs = tau * math.log(0.5 / 1e-3) * 1e6
    for k, got in enumerate(fig["settle_us"]):
        assert got == pytest.approx(want_shr if k % 2 == 0 else want_shs, rel=2e-2)
    assert fig["fd_drift_uv_per_us"] == pytest.approx([FD_DRIFT] * 5, rel=1e-6)


def test_settle_truncated_fails(tmp_path):
    settle_run(tmp_path, 0.1e-6, [(0.05, 0.5)] * 5, cut=True)
    code, fig, err = run_post("settle.py", tmp_path)
    assert code != 0, err


# ---------------------------------------------------------------- noise

DT = 3.1e-6


def noise_run(folder, s0, fc, gains, f_top=1e11, t_tran=1.9e-6, parts=False):
    """White noise s0 (V^2/Hz) under a pole at fc in each mode, with a flat charge gain per mode
    (V/e-); with parts, device groups split the total in fixed shares; the reset-phase transient
    to t_tran, on the core's nets or the separate blocks' (parts)."""
    f = np.logspace(0, math.log10(f_top), 4001)
    for mode, g in gains.items():
        psd = s0[mode] / (1 + (f / fc) ** 2)
        shares = [0.4, 0.0, 0.3, 0.2, 0.1] if parts else []
        groups = ["g_ota", "g_vcm", "g_pixel", "g_load", "g_switch"] if parts else []
        write_wave(folder / f"noise_groups_{mode}.txt", ["frequency", "g_total"] + groups,
                   [f, psd] + [psd * s for s in shares])
        fa = np.logspace(3, 6, 61)
        write_wave(folder / f"noise_gain_{mode}.txt", ["frequency", "gain_mag"],
                   [fa, g / (2 * math.pi * fa * Q)])
    psd = s0["hcg"] / (1 + (f / fc) ** 2)
    write_wave(folder / "noise_psd_anchor.txt", ["frequency", "onoise_spectrum"], [f, np.sqrt(psd)])
    # the reset-phase transient: each level a ramp of known slope, read at its end (1.9 us)
    t = np.arange(0, t_tran + 1e-12, 1e-9)
    fd, col, vo, vcm = (("v(fdt)", "v(colt)", "v(vot)", "v(vcmt)") if parts else
                        ("v(xcolt.xcore.fd)", "v(xcolt.col)", "v(xcolt.xcore.vo)", "v(xcolt.vcm)"))
    ramps = {fd: (2.4, 0.1e6), col: (1.5, 0.05e6), vo: (0.9, 0.02e6), vcm: (0.95, 0.0)}
    write_wave(folder / "noise_tran_hcg.txt", ["time"] + list(ramps),
               [t] + [v0 + k * t for v0, k in ramps.values()])
    write_wave(folder / "noise_tran_lcg.txt", ["time", fd], [t, 2.3 + 0.1e6 * t])
    (folder / "noise_op_hcg.txt").write_text(
        "fd_op_v = 2.59\ncol_op_v = 1.595\nvo_op_v = 0.938\nvcm_op_v = 0.95\n")
    (folder / "noise_op_anchor.txt").write_text("fd_anchor_op_v = 2.589\nvo_anchor_op_v = 0.937\n")
    (folder / "noise_op_lcg.txt").write_text("fd_lcg_op_v = 2.49\n")


def electrons(s0, fc, g):
    return math.sqrt(s0 * math.pi * fc * (1 - math.exp(-2 * math.pi * fc * DT))) / g


@pytest.mark.parametrize("parts", [False, True])
@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_noise_known_answer_both_mode_orders(tmp_path, order, parts):
    # the quieter, higher-gain spectrum in either mode's files: each figure follows its own files
    quiet, loud = order
    s0 = {quiet: 1e-14, loud: 2e-14}
    g = {quiet: 110e-6, loud: 27.5e-6}
    noise_run(tmp_path, s0, 5e6, g, parts=parts)
    code, fig, err = run_post("noise.py", tmp_path, *(["parts"] if parts else []))
    assert code == 0, err
    assert fig[f"{quiet}_e_rms"][0] == pytest.approx(electrons(1e-14, 5e6, 110e-6), rel=5e-3)
    assert fig[f"{loud}_e_rms"][0] == pytest.approx(electrons(2e-14, 5e6, 27.5e-6), rel=5e-3)
    if parts:
        assert fig["hcg_ota_e_rms"][0] == pytest.approx(math.sqrt(0.4) * fig["hcg_e_rms"][0], rel=5e-3)
    else:
        assert "hcg_ota_e_rms" not in fig
    assert abs(fig["anchor_change_pct"][0]) < 0.01
    # the reset-phase levels at 1.9 us on ramps of known slope; the operating point as written
    assert fig["fd_tran_v"][0] == pytest.approx(2.4 + 0.19, abs=1e-6)
    assert fig["col_tran_v"][0] == pytest.approx(1.5 + 0.095, abs=1e-6)
    assert fig["vo_tran_v"][0] == pytest.approx(0.9 + 0.038, abs=1e-6)
    assert fig["fd_lcg_tran_v"][0] == pytest.approx(2.3 + 0.19, abs=1e-6)
    assert fig["fd_op_v"] == [2.59] and fig["fd_lcg_op_v"] == [2.49]


def test_noise_truncated_transient_fails(tmp_path):
    # the reset-phase transient cut at 1.5 us: no level at 1.9 us, so no figure at all
    noise_run(tmp_path, {"hcg": 1e-14, "lcg": 1e-14}, 5e6, {"hcg": 1e-4, "lcg": 2.5e-5},
              t_tran=1.5e-6)
    code, fig, err = run_post("noise.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_noise_truncated_spectrum_fails(tmp_path):
    noise_run(tmp_path, {"hcg": 1e-14, "lcg": 1e-14}, 5e6, {"hcg": 1e-4, "lcg": 2.5e-5}, f_top=1e6)
    code, fig, err = run_post("noise.py", tmp_path)
    assert code != 0 and "hcg_e_rms" not in fig, (fig, err)


# ---------------------------------------------------------------- power

ROW8 = 8e-6
CYCLE = 100e-9
# cycles in which each sequencer phase is high (rtl/powdcg_seq.sv)
PHASE_CYCLES = {"rs_in": [(0, 77)], "rst_n_in": [(10, 70), (77, 79)], "az_in": [(0, 18)],
                "shr_in": [(20, 38)], "shs_in": [(40, 69)], "tx_in": [(40, 49), (72, 75)]}


def power_run(folder, order, t_first=0.05e-6, cut=False, slip_at=None, dcg_glitch=False):
    """Supplies whose currents ramp at a known slope within each row (VDDA from 40 to 60 uA, HCG
    rows drawing 10 % more), a warm-up row before the first whole row; every phase follows the row
    timing and DCG_IN is high from cycle 1 in HCG rows; the first whole row starts at t_first.
    slip_at: from this instant on, the phases lag one cycle (a counter that missed an edge);
    dcg_glitch: DCG_IN drops for one cycle in the middle of the second measured row."""
    t_end = t_first + 2 * ROW8 + 2e-6
    t = np.arange(0, t_end, 1e-9)
    if cut:
        t = t[t < t_first + 1.5 * ROW8]
    starts = [t_first - ROW8, t_first, t_first + ROW8, t_first + 2 * ROW8]
    modes = ["lcg", order[0], order[1], "lcg"]
    # the cycle each instant falls in, counted from the warm-up row's start
    count = np.floor((t - starts[0]) / CYCLE)
    if slip_at is not None:
        count = np.where(t >= slip_at, count - 1, count)
    cycle = np.mod(count, 80)
    row = np.floor_divide(count, 80).astype(int)
    phases = {}
    for name, spans in PHASE_CYCLES.items():
        high = np.zeros_like(t, dtype=bool)
        for lo, hi in spans:
            high |= (cycle >= lo) & (cycle <= hi)
        phases[name] = 1.2 * high
    # RS_IN passes half of VDDD exactly at each row's start, on a 5 ns edge
    edge = np.clip((t - starts[0] - count * CYCLE) / 5e-9 + 0.5, 0, 1)
    phases["rs_in"] = np.where((cycle == 0) & (edge < 1), 1.2 * edge, phases["rs_in"])
    hcg_row = np.array([m == "hcg" for m in modes])[np.clip(row, 0, 3)]
    dcg = 1.2 * (hcg_row & (cycle >= 1))
    if dcg_glitch:
        mid = starts[2] + ROW8 / 2
        dcg = np.where((t >= mid) & (t < mid + CYCLE), 1.2 - dcg, dcg)
    i_a = np.zeros_like(t)
    for s, mode in zip(starts, modes):
        w = (t >= s) & (t < s + ROW8)
        i_a[w] = (1.1 if mode == "hcg" else 1.0) * (40e-6 + 20e-6 * (t[w] - s) / ROW8)
    i_a[t < starts[0]] = 40e-6
    ones = np.ones_like(t)
    # ngspice's source currents flow into the + node: a supply delivering I reads -I
    cols = [t, phases["rs_in"], dcg] + [phases[n] for n in PHASE_CYCLES if n != "rs_in"] + [
        3.3 * ones, 1.2 * ones, 1.2 * ones, 2.5 * ones, 0.9 * ones,
        -i_a, -1e-6 * ones, -4e-6 * ones, -0.2e-6 * ones]
    write_wave(folder / "power_wave.txt",
               ["time", "v(rs_in)", "v(dcg_in)"] + [f"v({n})" for n in PHASE_CYCLES if n != "rs_in"]
               + ["v(vdda)", "v(vddd)", "v(vddd_seq)", "v(vrst)", "v(ibias)",
                  "i(vdda)", "i(vddd)", "i(vddd_seq)", "i(vrst)"], cols)


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_power_known_ramp_both_orders(tmp_path, order):
    power_run(tmp_path, order)
    code, fig, err = run_post("power.py", tmp_path)
    assert code == 0, err
    fixed = 1.2 * 1e-6 + 1.2 * 4e-6 + 2.5 * 0.2e-6 + 0.9 * 5e-6      # W, every row
    row_lcg = 3.3 * 50e-6 + fixed
    row_hcg = 3.3 * 55e-6 + fixed
    assert fig["row_hcg_uw"][0] == pytest.approx(row_hcg * 1e6, rel=1e-4)
    assert fig["row_lcg_uw"][0] == pytest.approx(row_lcg * 1e6, rel=1e-4)
    assert fig["column_uw"][0] == pytest.approx((row_hcg + row_lcg) / 2 * 1e6, rel=1e-4)
    assert fig["seq_uw"][0] == pytest.approx(4.8, rel=1e-6)
    assert fig["vddd_uw"][0] == pytest.approx(6.0, rel=1e-6)
    assert fig["ibias_uw"][0] == pytest.approx(4.5, rel=1e-6)


def test_power_one_mode_fails(tmp_path):
    power_run(tmp_path, ("lcg", "lcg"))
    code, fig, err = run_post("power.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_power_truncated_fails(tmp_path):
    power_run(tmp_path, ("hcg", "lcg"), cut=True)
    code, fig, err = run_post("power.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_power_slipped_counter_fails(tmp_path):
    # the counter misses one edge in the second measured row: its phases lag a cycle from then on
    power_run(tmp_path, ("hcg", "lcg"), slip_at=0.05e-6 + 1.3 * ROW8)
    code, fig, err = run_post("power.py", tmp_path)
    assert code != 0 and not fig and "row timing" in err, (fig, err)


def test_power_dcg_change_within_row_fails(tmp_path):
    power_run(tmp_path, ("lcg", "hcg"), dcg_glitch=True)
    code, fig, err = run_post("power.py", tmp_path)
    assert code != 0 and not fig and "dcg_in" in err, (fig, err)
