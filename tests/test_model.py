"""The column's real-number model: its fits three ways each (a synthetic input with a known answer,
both mode orders where a fit picks a mode, and a truncated or garbled input, which must raise), the
command bench on a synthetic run, and the model itself in Icarus against its equations."""
import importlib.util
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

import measure as m
import model_fit as fit

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "powdcg_model.sv"
BENCH = ROOT / "benches" / "model" / "model_tb.sv"
Q = 1.602176634e-19


def load_command():
    spec = importlib.util.spec_from_file_location("model_command", ROOT / "benches" / "model.py")
    command = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(command)
    return command


# ---------------------------------------------------------------- fd and the follower

C_FD = {"hcg": 4.4e-15, "lcg": 16.5e-15}


def fd_reads(order, dark_shift=3e-3):
    """Reads of 0, 2 and 4 ke- in each mode, in the given order of modes: fd before and after."""
    modes, packets, before, after = [], [], [], []
    for mode in order:
        for n in (0, 2000, 4000):
            modes.append(mode)
            packets.append(n)
            before.append(2.55)
            after.append(2.55 - dark_shift - n * Q / C_FD[mode])
    return modes, packets, np.array(before), np.array(after)


def test_fd_capacitance_known_answer():
    _, packets, before, after = fd_reads(["hcg"])
    assert fit.fd_capacitance(packets, before, after) == pytest.approx(4.4e-15, rel=1e-9)


def test_fd_capacitance_rising_fd_raises():
    _, packets, before, after = fd_reads(["hcg"])
    with pytest.raises(m.MeasureError):
        fit.fd_capacitance(packets, after, before)


def test_fd_capacitance_one_read_raises():
    with pytest.raises(m.MeasureError):
        fit.fd_capacitance([4000], [2.55], [2.40])


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_fd_capacitances_both_mode_orders(order):
    got = fit.fd_capacitances(*fd_reads(order))
    assert got["hcg"] == pytest.approx(C_FD["hcg"], rel=1e-9)
    assert got["lcg"] == pytest.approx(C_FD["lcg"], rel=1e-9)


def test_fd_capacitances_missing_mode_raises():
    with pytest.raises(m.MeasureError):
        fit.fd_capacitances(*fd_reads(["hcg"]))


def test_fd_capacitances_truncated_raises():
    modes, packets, before, after = fd_reads(["hcg", "lcg"])
    with pytest.raises(m.MeasureError):
        fit.fd_capacitances(modes, packets, before, after[:-2])


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_dark_levels_both_mode_orders(order):
    modes = [order[0]] * 2 + [order[1]] * 2
    packets = [0, 4000, 0, 4000]
    levels = {"hcg": 2.557, "lcg": 2.519}
    values = [levels[md] - 0.1 * (n > 0) for md, n in zip(modes, packets)]
    got = fit.dark_levels(modes, packets, values)
    assert got == pytest.approx(levels, abs=1e-12)


def test_dark_levels_without_a_dark_read_raises():
    with pytest.raises(m.MeasureError):
        fit.dark_levels(["hcg", "hcg", "lcg"], [0, 4000, 4000], [2.5, 2.4, 2.4])


def test_dark_levels_truncated_raises():
    with pytest.raises(m.MeasureError):
        fit.dark_levels(["hcg", "lcg"], [0, 0], [2.5])


def follower_sweep(fd_reset=2.55, gain=0.82, bend=0.08, low=1.2, high=2.8, step=0.02):
    """COL against fd whose small-signal gain falls by `bend` a volt below fd_reset."""
    fd = np.arange(low, high + step / 2, step)
    col = 1.39 + gain * (fd - fd_reset) + 0.5 * gain * bend * (fd - fd_reset) ** 2
    return fd, col


@pytest.mark.parametrize("descending", [False, True])
def test_follower_known_level_and_gain(descending):
    fd, col = follower_sweep()
    if descending:
        fd, col = fd[::-1], col[::-1]
    level, gain = fit.follower(fd, col, 2.55)
    assert level == pytest.approx(1.39, abs=1e-9)
    assert gain == pytest.approx(0.82, rel=1e-9)


def test_follower_truncated_sweep_raises():
    fd, col = follower_sweep(high=2.56)
    with pytest.raises(m.MeasureError):
        fit.follower(fd, col, 2.55)


def test_follower_floor_known_level():
    # the gain is 2 % down at 0.02 / 0.08 = 0.25 V below the reset level
    fd, col = follower_sweep()
    assert fit.follower_floor(fd, col, 2.55) == pytest.approx(2.30, abs=1e-6)


def test_follower_floor_truncated_sweep_raises():
    fd, col = follower_sweep(low=2.36)
    with pytest.raises(m.MeasureError):
        fit.follower_floor(fd, col, 2.55)


@pytest.mark.parametrize("descending", [False, True])
def test_level_where_known_crossing(descending):
    fd = np.arange(1.2, 2.81, 0.02)
    overdrive = fd - 1.14
    if descending:
        fd, overdrive = fd[::-1], overdrive[::-1]
    assert fit.level_where(fd, overdrive, 1.0) == pytest.approx(2.14, abs=1e-9)


def test_level_where_truncated_raises():
    fd = np.arange(2.2, 2.81, 0.02)
    with pytest.raises(m.MeasureError):
        fit.level_where(fd, fd - 1.14, 1.0)


def test_level_where_falling_raises():
    fd = np.arange(1.2, 2.81, 0.02)
    with pytest.raises(m.MeasureError):
        fit.level_where(fd, 3.0 - fd, 1.0)


def ota_margin(vo, low=0.6, high=2.85):
    return np.minimum(vo - low, high - vo)


@pytest.mark.parametrize("descending", [False, True])
def test_saturated_range_known_ends(descending):
    vo = np.arange(0.2, 3.6, 0.02)
    margin = ota_margin(vo)
    if descending:
        vo, margin = vo[::-1], margin[::-1]
    low, high = fit.saturated_range(vo, margin, 0.95)
    assert low == pytest.approx(0.6, abs=1e-9)
    assert high == pytest.approx(2.85, abs=1e-9)


def test_saturated_range_truncated_raises():
    vo = np.arange(0.2, 2.5, 0.02)
    with pytest.raises(m.MeasureError):
        fit.saturated_range(vo, ota_margin(vo), 0.95)


def test_saturated_range_out_at_inside_raises():
    vo = np.arange(0.2, 3.6, 0.02)
    with pytest.raises(m.MeasureError):
        fit.saturated_range(vo, ota_margin(vo, low=1.0), 0.95)


# ---------------------------------------------------------------- CDS stage

def test_cds_gain_known_slope():
    fall = np.array([0.0, 0.05, 0.12, 0.2])
    assert fit.cds_gain(fall, 3.99 * fall + 0.002) == pytest.approx(3.99, rel=1e-9)


def test_cds_gain_swapped_sign_reads_negative():
    fall = np.array([0.0, 0.05, 0.12, 0.2])
    assert fit.cds_gain(fall, -3.99 * fall) == pytest.approx(-3.99, rel=1e-9)


def test_cds_gain_one_read_raises():
    with pytest.raises(m.MeasureError):
        fit.cds_gain([0.1], [0.4])


def settling_record(tau=160e-9, slew=None, size=0.8, t_step=1e-6, t_end=3e-6, dt=2e-9,
                    falling=False):
    """A step of `size` at t_step: slewing at `slew` (if given) down to slew * tau of error, then
    first-order with tau."""
    t = np.arange(0, t_end + dt / 2, dt)
    x = np.clip(t - t_step, 0, None)
    if slew is None or size <= slew * tau:
        lag = size * np.exp(-x / tau)
    else:
        t_slew = (size - slew * tau) / slew
        lag = np.where(x < t_slew, size - slew * x, slew * tau * np.exp(-(x - t_slew) / tau))
    v = 0.95 + (size - lag) * (-1 if falling else 1)
    return t, v


@pytest.mark.parametrize("falling", [False, True])
def test_time_constant_known_exponential(falling):
    t, v = settling_record(falling=falling)
    assert fit.time_constant(t, v, 1e-6, 2.9e-6) == pytest.approx(160e-9, rel=1e-3)


def test_time_constant_after_slewing():
    t, v = settling_record(slew=2.5e6)
    assert fit.time_constant(t, v, 1e-6, 2.9e-6) == pytest.approx(160e-9, rel=1e-3)


def test_time_constant_truncated_raises():
    t, v = settling_record(t_end=2.0e-6)
    with pytest.raises(m.MeasureError):
        fit.time_constant(t, v, 1e-6, 2.9e-6)


def test_time_constant_unsettled_raises():
    t, v = settling_record(tau=2e-6)
    with pytest.raises(m.MeasureError):
        fit.time_constant(t, v, 1e-6, 2.9e-6)


@pytest.mark.parametrize("falling", [False, True])
def test_slew_rate_known_ramp(falling):
    t, v = settling_record(slew=2.5e6, tau=20e-9, falling=falling)
    assert fit.slew_rate(t, v, 1e-6, 2.9e-6) == pytest.approx(2.5e6, rel=1e-3)


def test_slew_rate_truncated_raises():
    t, v = settling_record(slew=2.5e6, t_end=2.0e-6)
    with pytest.raises(m.MeasureError):
        fit.slew_rate(t, v, 1e-6, 2.9e-6)


# ---------------------------------------------------------------- the model's reads

def write_rows(path, rows):
    path.write_text("".join(f"{md} {n:.3f} {r:.9e} {s:.9e}\n" for md, n, r, s in rows))


def test_read_model_rows_known_rows(tmp_path):
    rows = [(1, 0.0, 0.95, 0.951), (0, 5000.0, 0.949, 1.1)]
    write_rows(tmp_path / "rows.txt", rows)
    mode, packet, outr, outs = fit.read_model_rows(tmp_path / "rows.txt", 2)
    assert list(mode) == [1, 0]
    assert list(packet) == [0.0, 5000.0]
    assert outs - outr == pytest.approx([0.001, 0.151])


def test_read_model_rows_truncated_raises(tmp_path):
    write_rows(tmp_path / "rows.txt", [(1, 0.0, 0.95, 0.951)])
    with pytest.raises(m.MeasureError):
        fit.read_model_rows(tmp_path / "rows.txt", 2)


@pytest.mark.parametrize("line", ["1 0.0 0.95\n", "1 0.0 0.95 nan\n", "2 0.0 0.95 0.96\n",
                                  "1 0.0 0.95 x\n"])
def test_read_model_rows_garbled_raises(tmp_path, line):
    (tmp_path / "rows.txt").write_text("1 0.0 0.95 0.951\n" + line)
    with pytest.raises(m.MeasureError):
        fit.read_model_rows(tmp_path / "rows.txt", 2)


def test_level_statistics_known_groups():
    levels = [100, 10, 100, 10, 100]
    values = [1.0, 5.0, 3.0, 7.0, 5.0]
    keys, means, variances, counts = fit.level_statistics(levels, values)
    assert list(keys) == [10, 100]
    assert list(means) == pytest.approx([6.0, 3.0])
    assert list(variances) == pytest.approx([2.0, 4.0])
    assert list(counts) == [2, 3]


def test_level_statistics_single_read_raises():
    with pytest.raises(m.MeasureError):
        fit.level_statistics([10, 10, 100], [1.0, 2.0, 3.0])


def test_photon_transfer_gain_known_line():
    gain = 120e-6
    means = gain * np.array([100.0, 1000.0, 5000.0, 10000.0])
    slope, intercept = fit.photon_transfer_gain(means, gain * means + (466e-6) ** 2)
    assert slope == pytest.approx(gain, rel=1e-9)
    assert intercept == pytest.approx((466e-6) ** 2, rel=1e-6)


def test_photon_transfer_gain_falling_raises():
    means = np.array([0.01, 0.1, 0.5])
    with pytest.raises(m.MeasureError):
        fit.photon_transfer_gain(means, 1e-3 - 1e-3 * means)


def test_photon_transfer_gain_too_few_points_raises():
    with pytest.raises(m.MeasureError):
        fit.photon_transfer_gain([0.01, 0.1], [1e-6, 1e-5])


def test_read_noise_known_spread():
    n = 50
    dark = np.tile([466e-6, -466e-6], n)
    expected = 466e-6 * math.sqrt(2 * n / (2 * n - 1)) / 120e-6
    assert fit.read_noise_e(dark, 120e-6) == pytest.approx(expected, rel=1e-9)


def test_read_noise_too_few_reads_raises():
    with pytest.raises(m.MeasureError):
        fit.read_noise_e([1e-4, -1e-4, 2e-4], 120e-6)


def test_dynamic_range_known_answer():
    assert fit.dynamic_range_db(40000, 4) == pytest.approx(80.0, abs=1e-12)
    with pytest.raises(m.MeasureError):
        fit.dynamic_range_db(40000, 0)


# ---------------------------------------------------------------- the decks' own lines

def test_replica_dcg_is_the_pixels():
    pixel = (ROOT / "cells" / "pixel.spice").read_text()
    deck = (ROOT / "benches" / "model" / "fd_sf.sp").read_text()
    size = re.compile(r"(sg13_hv_pmos w=\S+ l=\S+ ng=\S+)")
    device = [ln for ln in pixel.splitlines() if ln.startswith("XMDCG")]
    replica = [ln for ln in deck.splitlines() if ln.startswith("XREPDCG")]
    assert len(device) == 1 and len(replica) == 1
    assert size.search(device[0]).group(1) == size.search(replica[0]).group(1)


def test_ota_devices_cover_the_ota():
    command = load_command()
    devices = {}
    for ln in (ROOT / "cells" / "ota.spice").read_text().splitlines():
        found = re.match(r"(XM\w+)\s.*\bsg13_hv_(nmos|pmos)\b", ln)
        if found and not found.group(1).startswith("XMDUM"):
            devices[found.group(1).lower()] = found.group(2)
    assert devices == command.OTA_DEVICES
    deck = (ROOT / "benches" / "model" / "fd_sf.sp").read_text()
    for name, kind in devices.items():
        for quantity in ("vds", "vdss"):
            assert deck.count(f"@n.xrepota.{name}.nsg13_hv_{kind}[{quantity}]") == 2


# ---------------------------------------------------------------- the command on a synthetic run

KNOWN = {"fd_reset_hcg": 2.557, "fd_reset_lcg": 2.519, "sf_col": 1.395, "sf_gain": 0.8226,
         "cds_gain": 3.99, "vcm": 0.947, "tau": 170e-9, "cg_read": 29.6e-6, "noise": 466e-6,
         "cfd_ac": 4.30e-15}


def write_wave(path, names, cols):
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")


def synthetic_run(folder, cut_charge=False, cut_read=False, dcg_stuck_low=False):
    """Every file the decks write, built from KNOWN and C_FD."""
    command = load_command()
    cycle, t0, row = command.CYCLE, command.T0, command.ROW
    k = KNOWN

    def col_of(fd):
        return k["sf_col"] + k["sf_gain"] * (fd - k["fd_reset_hcg"])

    # charge deck: rows HCG 0, HCG 4 ke-, LCG 0, LCG 16 ke-, HCG step at cycle 52
    modes = ["hcg", "hcg", "lcg", "lcg", "hcg"]
    dt = 2e-9
    t = np.arange(0, t0 + 5 * row + dt / 2, dt)
    fd = np.full_like(t, 2.5)
    outr = np.full_like(t, k["vcm"])
    outs = np.full_like(t, k["vcm"])
    dcg = np.full_like(t, 3.3)
    for r, (mode, n) in enumerate(zip(modes, command.CHARGE_PACKETS)):
        s = t0 + r * row
        inrow = (t >= s) & (t < s + row)
        reset = k[f"fd_reset_{mode}"]
        at = s + (52 if r == 4 else 45) * cycle
        fd[inrow] = np.where(t[inrow] < at, reset, reset - n * Q / C_FD[mode])
        if mode == "lcg" or dcg_stuck_low:
            dcg[inrow] = 0.0
        rise = k["cds_gain"] * (col_of(reset) - col_of(reset - n * Q / C_FD[mode]))
        window = inrow & (t >= at) & (t < s + 70 * cycle)
        outs[window] = k["vcm"] + rise * (1 - np.exp(-(t[window] - at) / k["tau"]))
        outs[inrow & (t >= s + 70 * cycle)] = k["vcm"] + rise
    col = col_of(fd)
    keep = t < (t0 + 4.5 * row if cut_charge else t[-1] + 1)
    write_wave(folder / "charge_wave.txt",
               ["time", "v(xcol.xcore.fd)", "v(xcol.col)", "v(xcol.dcg)", "v(vdda)", "v(outr)",
                "v(outs)"],
               [c[keep] for c in (t, fd, col, dcg, np.full_like(t, 3.3), outr, outs)])

    # fd_sf deck: the follower bends below the HCG reset level; the LCG overdrive is fd - 1.14 V
    for mode in ("hcg", "lcg"):
        sweep, col_s = follower_sweep(fd_reset=k["fd_reset_hcg"], gain=k["sf_gain"])
        col_s = col_s - 1.39 + k["sf_col"]
        line = np.full_like(sweep, 3.3 if mode == "hcg" else 0.0)
        write_wave(folder / f"fd_sf_{mode}.txt",
                   ["v-sweep", "v(xcol.xcore.fd)", "v(xcol.col)", "v(xcol.dcg)", "v(vdda)",
                    "@n.xrepdcg.nsg13_hv_pmos[vth]"],
                   [sweep, sweep, col_s, line, np.full_like(sweep, 3.3), 1.14 - line])
        f = np.array([1e4, 1e5])
        write_wave(folder / f"fd_ac_{mode}.txt", ["frequency", "fd_im"],
                   [f, -1 / (2 * math.pi * f * k["cfd_ac"])])
    vo = np.arange(0.2, 3.6, 0.02)
    names, cols = ["v-sweep", "v(repout)", "v(repvcm)"], [vo, vo, np.full_like(vo, 0.95)]
    for name, kind in command.OTA_DEVICES.items():
        sign = -1 if kind == "pmos" else 1
        if name == "xmsinko":
            vds, vdss = vo - 0.1, np.full_like(vo, 0.5)
        elif name == "xmcaspo":
            vds, vdss = sign * (3.35 - vo), np.full_like(vo, sign * 0.5)
        else:
            vds, vdss = np.full_like(vo, sign * 2.0), np.full_like(vo, sign * 0.1)
        names += [f"@n.xrepota.{name}.nsg13_hv_{kind}[vds]", f"@n.xrepota.{name}.nsg13_hv_{kind}[vdss]"]
        cols += [vds, vdss]
    write_wave(folder / "ota_range.txt", names, cols)

    # noise deck: a white output spectrum with a 1 MHz pole, and a flat charge gain
    f = np.logspace(0, 9, 361)
    for mode in ("hcg", "lcg"):
        psd = k["noise"] ** 2 * 1e-6 / (1 + (f / 1e6) ** 2)
        write_wave(folder / f"noise_psd_{mode}.txt", ["frequency", "psd"], [f, psd])
        fa = np.logspace(3, 6, 61)
        gain = 4 * 0.8226 * Q / C_FD[mode] / (2 * math.pi * fa * Q)
        write_wave(folder / f"noise_gain_{mode}.txt", ["frequency", "gain_mag"], [fa, gain])

    # read deck: HCG 0, 0, 5 ke-, 5 ke- through the column line
    t = np.arange(0, t0 + 4 * row + dt / 2, 10e-9)
    col = np.full_like(t, k["sf_col"])
    for r, n in enumerate(command.READ_PACKETS):
        s = t0 + r * row
        col[(t >= s + 45 * cycle) & (t < s + row)] -= 1e-3 + k["cg_read"] * n
    keep = t < (t0 + 3.5 * row if cut_read else t[-1] + 1)
    write_wave(folder / "read_wave.txt", ["time", "v(xcol.col)", "v(xcol.dcg)", "v(vdda)"],
               [c[keep] for c in (t, col, np.full_like(t, 3.3), np.full_like(t, 3.3))])
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt core VDDA VSS\n.ends\n")
    header = folder / "header.spice"
    header.write_text("* synthetic\n")
    return command


def run_command(folder, monkeypatch, **cuts):
    command = synthetic_run(folder, **cuts)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(command, "simulate", lambda run, deck: None)
    return {name: value for name, value, _ in command.main()}


@pytest.fixture(scope="module")
def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH: the model cannot run"


def test_command_known_run(tmp_path, monkeypatch, icarus):
    figures = run_command(tmp_path, monkeypatch)
    k = KNOWN
    cg = Q * k["sf_gain"] / C_FD["hcg"]
    assert figures["cfd_hcg_ff"] == pytest.approx(4.4, rel=1e-6)
    assert figures["cfd_lcg_ff"] == pytest.approx(16.5, rel=1e-6)
    assert figures["cfd_tx_off_hcg_ff"] == pytest.approx(4.30, rel=1e-6)
    assert figures["sf_gain"] == pytest.approx(k["sf_gain"], rel=1e-6)
    assert figures["col_reset_v"] == pytest.approx(k["sf_col"], abs=1e-6)
    assert figures["fd_min_hcg_v"] == pytest.approx(k["fd_reset_hcg"] - 0.25, abs=1e-3)
    assert figures["fd_min_lcg_v"] == pytest.approx(2.14, abs=1e-6)
    assert figures["vo_low_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["vo_high_v"] == pytest.approx(2.85, abs=1e-6)
    assert figures["cds_gain"] == pytest.approx(k["cds_gain"], rel=1e-6)
    assert figures["tau_ns"] == pytest.approx(170, rel=1e-2)
    assert figures["hcg_uv_per_e"] == pytest.approx(cg * 1e6, rel=1e-6)
    assert figures["lcg_uv_per_e"] == pytest.approx(Q * k["sf_gain"] / C_FD["lcg"] * 1e6, rel=1e-6)
    assert figures["transistor_hcg_uv_per_e"] == pytest.approx(29.6, rel=1e-6)
    error = (cg / k["cg_read"] - 1) * 100
    assert figures["hcg_cg_signed_error_pct"] == pytest.approx(error, rel=1e-5)
    assert figures["hcg_cg_error_pct"] == pytest.approx(abs(error), rel=1e-5)
    assert figures["noise_hcg_uv"] == pytest.approx(
        m.cds_weighted_noise(np.logspace(0, 9, 361), k["noise"] ** 2 * 1e-6 /
                             (1 + (np.logspace(0, 9, 361) / 1e6) ** 2), 3.1e-6) * 1e6, rel=1e-6)
    # the model's own reads: its output gain, noise and full well follow its parameters
    out_gain = k["cds_gain"] * cg
    assert figures["hcg_out_uv_per_e"] == pytest.approx(out_gain * 1e6, rel=2e-3)
    assert figures["hcg_ptc_uv_per_e"] == pytest.approx(out_gain * 1e6, rel=0.05)
    assert figures["hcg_e_rms"] == pytest.approx(figures["noise_hcg_uv"] * 1e-6 / out_gain, rel=0.03)
    lcg_well = (k["fd_reset_lcg"] - 2.14) * C_FD["lcg"] / Q / 1e3
    assert lcg_well <= figures["lcg_full_well_ke"] <= 1.05 * lcg_well
    assert figures["dr_db"] == pytest.approx(
        20 * math.log10(figures["lcg_full_well_ke"] * 1e3 / figures["hcg_e_rms"]), abs=1e-2)
    for name in ("model_transfer.csv", "model_ptc.csv", "model_parameters.csv"):
        assert (tmp_path / name).stat().st_size > 100


@pytest.mark.parametrize("cut", ["cut_charge", "cut_read"])
def test_command_truncated_run_raises(tmp_path, monkeypatch, cut):
    with pytest.raises(m.MeasureError):
        run_command(tmp_path, monkeypatch, **{cut: True})


def test_command_dcg_line_stuck_low_raises(tmp_path, monkeypatch):
    with pytest.raises(m.MeasureError):
        run_command(tmp_path, monkeypatch, dcg_stuck_low=True)


# ---------------------------------------------------------------- the model in Icarus

def run_model(folder, parameters, reads):
    (folder / "model_parameters.svh").write_text(
        ",\n".join(f".{k}({v})" for k, v in parameters.items()) + "\n")
    (folder / "reads.txt").write_text("".join(f"{md} {n}\n" for md, n in reads))
    image = folder / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image),
                           str(MODEL), str(BENCH)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(image), "+reads=reads.txt", "+out=rows.txt"],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return fit.read_model_rows(folder / "rows.txt", len(reads))


QUIET = {"NOISE_HCG": 0.0, "NOISE_LCG": 0.0, "CFD_HCG": 4.4e-15, "CFD_LCG": 16.5e-15,
         "SF_GAIN": 0.82, "CDS_GAIN": 3.99, "VCM": 0.947, "TAU": 20e-9, "SLEW": 1e9,
         "VO_HIGH": 2.85, "FD_MIN_HCG": 1.5, "FD_MIN_LCG": 2.14, "FD_RESET_LCG": 2.52,
         "SEED": 3}


@pytest.mark.parametrize("mode", [1, 0])
def test_model_read_follows_its_equations(tmp_path, icarus, mode):
    _, _, outr, outs = run_model(tmp_path, QUIET, [(mode, 3000)])
    cfd = QUIET["CFD_HCG"] if mode else QUIET["CFD_LCG"]
    expected = QUIET["CDS_GAIN"] * QUIET["SF_GAIN"] * 3000 * Q / cfd
    assert outr[0] == pytest.approx(QUIET["VCM"], abs=1e-9)
    assert outs[0] - outr[0] == pytest.approx(expected, rel=1e-6)


def test_model_short_window_shows_settling(tmp_path, icarus):
    # a 1 us time constant leaves exp(-2) of the step at the SHS sample, 2 us after TX falls
    slow = dict(QUIET, TAU=1e-6)
    _, _, outr, outs = run_model(tmp_path, slow, [(1, 3000)])
    step = QUIET["CDS_GAIN"] * QUIET["SF_GAIN"] * 3000 * Q / QUIET["CFD_HCG"]
    assert outs[0] - outr[0] == pytest.approx(step * (1 - math.exp(-2)), rel=1e-4)


def test_model_clips_and_keeps_fd_linear_limit(tmp_path, icarus):
    # no reset noise, so that fd's floor is an exact distance from its reset level
    _, _, outr, outs = run_model(tmp_path, dict(QUIET, TEMPERATURE=0.0), [(1, 50000), (0, 60000)])
    assert outs[0] == pytest.approx(QUIET["VO_HIGH"], abs=1e-9)
    lcg_top = QUIET["CDS_GAIN"] * QUIET["SF_GAIN"] * (QUIET["FD_RESET_LCG"] - QUIET["FD_MIN_LCG"])
    assert outs[1] - outr[1] == pytest.approx(lcg_top, rel=1e-6)


def test_model_outputs_start_at_vcm(tmp_path, icarus):
    bench = tmp_path / "start_tb.sv"
    bench.write_text("""`timescale 1ns / 1ps
module start_tb;
  logic rs = 1'bx, rst_n = 1'bx, dcg = 1'bx, tx = 1'bx, az = 1'bx, shr = 1'bx, shs = 1'bx;
  real packet_e = 0.0;
  real outr, outs;
  powdcg_model #(.VCM(0.947)) dut (.*);
  initial begin
    #5 {rs, rst_n, dcg, tx, az, shr, shs} = 7'b0100000;
    #100 $display("outputs %.6f %.6f", outr, outs);
    $finish;
  end
endmodule
""")
    image = tmp_path / "start.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(bench)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    found = re.search(r"outputs (\S+) (\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    assert float(found.group(1)) == pytest.approx(0.947, abs=1e-9)
    assert float(found.group(2)) == pytest.approx(0.947, abs=1e-9)
