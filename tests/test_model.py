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


@pytest.mark.parametrize("descending", [False, True])
def test_resampled_known_line(descending):
    x = np.arange(1.2, 2.81, 0.05)
    y = 0.8 * x - 0.6
    if descending:
        x, y = x[::-1], y[::-1]
    grid = np.arange(1.3, 2.7, 0.02)
    assert fit.resampled(x, y, grid) == pytest.approx(0.8 * grid - 0.6, abs=1e-12)


def test_resampled_truncated_raises():
    x = np.arange(1.2, 2.5, 0.05)
    with pytest.raises(m.MeasureError):
        fit.resampled(x, x, np.arange(1.2, 2.81, 0.02))


def cap_curve(v):
    """A capacitance that rises as the node falls, F."""
    return 4.3e-15 + 0.2e-15 * (2.8 - v) ** 2


def ramp_record(first="down", rate=0.4e6, leak=3e-12, low=1.1, high=2.9, dt=2e-9, end=None):
    """A source ramps a node from one end to the other and back at rate, with an even 1 us flat
    at each end; its current is -C dv/dt plus a leak that depends on the level."""
    span = (high - low) / rate
    t = np.arange(0, 3e-6 + 2 * span + dt / 2, dt)
    x = np.clip(t - 1e-6, 0, None)
    down = np.clip(x, 0, span) - np.clip(x - span - 1e-6, 0, span)
    v = high - rate * down if first == "down" else low + rate * down
    slope = np.gradient(v, t)
    i = -cap_curve(v) * slope + leak * (v - 2.0)
    keep = t <= (end if end is not None else t[-1])
    return t[keep], v[keep], i[keep]


@pytest.mark.parametrize("first", ["down", "up"])
def test_ramp_capacitance_known_curve(first):
    levels = np.arange(1.2, 2.81, 0.1)
    caps = fit.ramp_capacitance(*ramp_record(first), levels)
    assert caps == pytest.approx(cap_curve(levels), rel=2e-3)


def test_ramp_capacitance_truncated_raises():
    t, v, i = ramp_record(end=6e-6)
    with pytest.raises(m.MeasureError):
        fit.ramp_capacitance(t, v, i, np.arange(1.2, 2.81, 0.1))


def test_ramp_capacitance_swapped_current_raises():
    t, v, i = ramp_record()
    with pytest.raises(m.MeasureError):
        fit.ramp_capacitance(t, v, -i, np.arange(1.2, 2.81, 0.1))


def test_charge_between_and_level_after_known_answer():
    levels = np.arange(1.2, 2.81, 0.02)
    caps = 4e-15 + 1e-15 * (2.8 - levels)
    # integral of 4f + 1f (2.8 - v) from 2.3 to 2.5: 0.8f + 1f * (0.5^2 - 0.3^2) / 2
    charge = 0.8e-15 + 0.08e-15
    assert fit.charge_between(levels, caps, 2.3, 2.5) == pytest.approx(charge, rel=1e-9)
    assert fit.mean_capacitance(levels, caps, 2.3, 2.5) == pytest.approx(charge / 0.2, rel=1e-9)
    assert fit.level_after(levels, caps, 2.5, charge / Q) == pytest.approx(2.3, abs=1e-6)


def test_level_after_past_the_curve_raises():
    levels = np.arange(1.2, 2.81, 0.02)
    with pytest.raises(m.MeasureError):
        fit.level_after(levels, np.full_like(levels, 4e-15), 2.5, 1e6)


def test_electrons_to_output_known_answer():
    levels = np.arange(1.2, 2.81, 0.02)
    caps = np.full_like(levels, 4.4e-15)
    col = 1.4 + 0.8 * (levels - 2.55)
    # 1.6 V at the output is 0.5 V on fd
    assert fit.electrons_to_output(levels, caps, col, 2.55, 1.6, 4.0) == \
        pytest.approx(0.5 * 4.4e-15 / Q, rel=1e-6)
    with pytest.raises(m.MeasureError):
        fit.electrons_to_output(levels, caps, col, 2.55, 8.0, 4.0)


def replica(gain_of, low=0.3, high=3.1, step=0.02):
    """An amplifier replica's output and input: dvo/dvin = -gain_of(vo)."""
    vo = np.arange(low, high + step / 2, step)
    vin = -np.concatenate(([0.0], np.cumsum(np.diff(vo) / gain_of(0.5 * (vo[1:] + vo[:-1])))))
    return vo, vin


def test_output_curve_flat_gain_is_identity():
    vo, vin = replica(lambda v: np.full_like(v, 1e4))
    target, out = fit.output_curve(vo, vin, 0.95, 4.0)
    assert out == pytest.approx(target, abs=1e-6)
    assert out[0] == pytest.approx(0.3, abs=1e-9) and out[-1] == pytest.approx(3.1, abs=1e-9)


@pytest.mark.parametrize("descending", [False, True])
def test_output_curve_known_compression(descending):
    # A = 1e4 / (1 + ((v - 1.9) / 0.5)^2), so the integral of dv / A is known
    def integral(v):
        return (v + (v - 1.9) ** 3 / 0.75) / 1e4

    vo = np.arange(0.3, 3.1 + 1e-9, 0.01)
    vin = -integral(vo)
    if descending:
        vo, vin = vo[::-1], vin[::-1]
    target, out = fit.output_curve(vo, vin, 0.95, 4.0)
    gain_vcm = 1e4 / (1 + (0.95 / 0.5) ** 2)
    expected = 0.95 + ((out - 0.95) + 5 * (integral(out) - integral(0.95))) / (1 + 5 / gain_vcm)
    assert target == pytest.approx(expected, rel=1e-4)
    assert np.all(np.diff(target) > 0)


def test_output_curve_truncated_raises():
    vo, vin = replica(lambda v: np.full_like(v, 1e4), low=1.0)
    with pytest.raises(m.MeasureError):
        fit.output_curve(vo, vin, 0.95, 4.0)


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


# ---------------------------------------------------------------- the row table

def test_pwl_overlapping_spans_raise():
    command = load_command()
    with pytest.raises(m.MeasureError):
        command.pwl([(1e-6, 2e-6, "1", 1e-9), (1.5e-6, 3e-6, "1", 1e-9)])


def test_stimulus_follows_the_row_table():
    command = load_command()
    text = command.stimulus(command.READ_ROWS, "pd")
    rows = len(command.READ_ROWS)
    assert f".csparam t_stop = {command.row_start(rows):.9g}" in text
    restore = re.search(r"^Vrestore restore 0 pwl\((.*)\)$", text, re.M).group(1).split()
    rises = [float(restore[k][:-1]) * 1e-6 for k in range(2, len(restore) - 2, 8)]
    assert rises == pytest.approx([command.at_cycles(r, command.RESTORE[0]) for r in range(rows)])
    light = re.search(r"^Iq 0 qin pwl\((.*)\)$", text, re.M).group(1).split()
    points = [(float(light[k][:-1]) * 1e-6, float(light[k + 1])) for k in range(0, len(light), 2)]
    charge = sum(0.5 * (i0 + i1) * (t1 - t0) for (t0, i0), (t1, i1) in zip(points, points[1:]))
    assert charge / Q == pytest.approx(sum(n for _, n in command.READ_ROWS), rel=1e-6)
    assert "Vrestore restore 0 0" in command.stimulus(command.CHARGE_ROWS, "fd")


# ---------------------------------------------------------------- the command on a synthetic run

KNOWN = {"fd_reset_hcg": 2.557, "fd_reset_lcg": 2.519, "sf_col": 1.395, "sf_gain": 0.8226,
         "cds_gain": 3.99, "vcm": 0.947, "tau": 170e-9, "cg_read": 29.6e-6, "noise": 466e-6,
         "cfd_ac": 4.30e-15, "dark_moved": (60.0, 110.0), "read_offset": 1e-3}


def write_wave(path, names, cols):
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")


def synthetic_run(folder, cut_charge=False, cut_read=False, cut_ramp=False, dcg_stuck_low=False):
    """Every file the decks write, built from KNOWN and C_FD."""
    command = load_command()
    cycle, t0, row = command.CYCLE, command.T0, command.ROW
    k = KNOWN

    def col_of(fd):
        return k["sf_col"] + k["sf_gain"] * (fd - k["fd_reset_hcg"])

    # charge deck: its rows, the last one a step at STEP_AT
    rows = command.CHARGE_ROWS
    last = len(rows) - 1
    dt = 2e-9
    t = np.arange(0, t0 + len(rows) * row + dt / 2, dt)
    fd = np.full_like(t, 2.5)
    outr = np.full_like(t, k["vcm"])
    outs = np.full_like(t, k["vcm"])
    dcg = np.full_like(t, 3.3)
    for r, (mode, n) in enumerate(rows):
        s = t0 + r * row
        inrow = (t >= s) & (t < s + row)
        reset = k[f"fd_reset_{mode}"]
        at = s + (command.STEP_AT if r == last else 45) * cycle
        fd[inrow] = np.where(t[inrow] < at, reset, reset - n * Q / C_FD[mode])
        if mode == "lcg" or dcg_stuck_low:
            dcg[inrow] = 0.0
        rise = k["cds_gain"] * (col_of(reset) - col_of(reset - n * Q / C_FD[mode]))
        window = inrow & (t >= at) & (t < s + 70 * cycle)
        outs[window] = k["vcm"] + rise * (1 - np.exp(-(t[window] - at) / k["tau"]))
        outs[inrow & (t >= s + 70 * cycle)] = k["vcm"] + rise
    col = col_of(fd)
    keep = t < (t0 + (last + 0.5) * row if cut_charge else t[-1] + 1)
    write_wave(folder / "charge_wave.txt",
               ["time", "v(xcol.xcore.fd)", "v(xcol.col)", "v(xcol.dcg)", "v(vdda)", "v(outr)",
                "v(outs)"],
               [c[keep] for c in (t, fd, col, dcg, np.full_like(t, 3.3), outr, outs)])

    # fd_sf deck: a straight follower; the LCG overdrive is fd - 1.14 V
    for mode in ("hcg", "lcg"):
        sweep = np.arange(1.2, 2.8 + 0.01, 0.02)
        line = np.full_like(sweep, 3.3 if mode == "hcg" else 0.0)
        write_wave(folder / f"fd_sf_{mode}.txt",
                   ["v-sweep", "v(xcol.xcore.fd)", "v(xcol.col)", "v(xcol.dcg)", "v(vdda)",
                    "@n.xrepdcg.nsg13_hv_pmos[vth]"],
                   [sweep, sweep, col_of(sweep), line, np.full_like(sweep, 3.3), 1.14 - line])
        f = np.array([1e4, 1e5])
        write_wave(folder / f"fd_ac_{mode}.txt", ["frequency", "fd_im"],
                   [f, -1 / (2 * math.pi * f * k["cfd_ac"])])
    # the OTA replica: a flat gain of 1e4 between its rails
    vo, vin = replica(lambda v: np.full_like(v, 1e4), low=0.2, high=3.3)
    names = ["v-sweep", "v(repout)", "v(repvcm)"]
    cols = [vo - vin / command.REPLICA_LOOP, vo, np.full_like(vo, 0.95)]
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

    # fd_cap deck: flat capacitances with the transfer gate off, a tenth below C_FD
    for mode in ("hcg", "lcg"):
        t, v, _ = ramp_record(end=6e-6 if cut_ramp else None)
        i = -0.9 * C_FD[mode] * np.gradient(v, t)
        line = np.full_like(t, 3.3 if mode == "hcg" else 0.0)
        write_wave(folder / f"fd_cap_{mode}.txt",
                   ["time", "v(xcol.xcore.fd)", "i(vfd)", "v(xcol.dcg)", "v(vdda)"],
                   [t, v, i, line, np.full_like(t, 3.3)])

    # noise deck: a white output spectrum with a 1 MHz pole, and a flat charge gain
    f = np.logspace(0, 9, 361)
    for mode in ("hcg", "lcg"):
        psd = k["noise"] ** 2 * 1e-6 / (1 + (f / 1e6) ** 2)
        write_wave(folder / f"noise_psd_{mode}.txt", ["frequency", "psd"], [f, psd])
        fa = np.logspace(3, 6, 61)
        gain = 4 * 0.8226 * Q / C_FD[mode] / (2 * math.pi * fa * Q)
        write_wave(folder / f"noise_gain_{mode}.txt", ["frequency", "gain_mag"], [fa, gain])

    # read deck: the photodiode's counts in ke-, the column line and the held pair
    t = np.arange(0, t0 + len(command.READ_ROWS) * row + dt / 2, 10e-9)
    col = np.full_like(t, k["sf_col"])
    state = np.zeros_like(t)
    gathered = np.zeros_like(t)
    cds = np.zeros_like(t)
    darks = iter(k["dark_moved"])
    for r, (_, n) in enumerate(command.READ_ROWS):
        s = t0 + r * row
        moved = n if n > 0 else next(darks)
        gathered[t >= s + 5 * cycle] += moved / 1e3
        state[(t >= s + 5 * cycle) & (t < s + 45 * cycle)] = moved / 1e3
        fall = k["read_offset"] + k["cg_read"] * moved
        col[(t >= s + 45 * cycle) & (t < s + row)] -= fall
        cds[(t >= s + 70 * cycle) & (t < s + row)] = k["cds_gain"] * fall
    keep = t < (t0 + (len(command.READ_ROWS) - 0.5) * row if cut_read else t[-1] + 1)
    write_wave(folder / "read_wave.txt",
               ["time", "v(xcol.col)", "v(xcol.dcg)", "v(vdda)", "v(outr)", "v(outs)", "v(xpd.ne)",
                "v(xpd.gathered)"],
               [c[keep] for c in (t, col, np.full_like(t, 3.3), np.full_like(t, 3.3),
                                  np.full_like(t, 0.95), 0.95 + cds, state, gathered)])
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt core VDDA VSS\n.ends\n")
    header = folder / "header.spice"
    header.write_text("* synthetic\n")
    return command


def run_command(folder, monkeypatch, model=None, short=False, **cuts):
    command = synthetic_run(folder, **cuts)
    if short:
        for name, count in (("DARK_READS", 200), ("PTC_READS", 200), ("READS_PER_PACKET", 2)):
            monkeypatch.setattr(command, name, count)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(command, "simulate", lambda run, deck: None)
    if model is not None:
        monkeypatch.setattr(command, "MODEL_SOURCE", str(model))
    return {name: value for name, value, _ in command.main()}


@pytest.fixture(scope="module")
def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH: the model cannot run"


@pytest.fixture(scope="module")
def known_run(tmp_path_factory, icarus):
    folder = tmp_path_factory.mktemp("known")
    with pytest.MonkeyPatch.context() as patch:
        figures = run_command(folder, patch)
    return folder, figures


def test_command_known_fits(known_run):
    folder, figures = known_run
    k = KNOWN
    assert figures["cfd_hcg_ff"] == pytest.approx(4.4, rel=1e-6)
    assert figures["cfd_lcg_ff"] == pytest.approx(16.5, rel=1e-6)
    assert figures["cfd_tx_off_hcg_ff"] == pytest.approx(4.30, rel=1e-6)
    assert figures["cfd_table_scale_hcg"] == pytest.approx(1 / 0.9, rel=2e-3)
    assert figures["cfd_table_scale_lcg"] == pytest.approx(1 / 0.9, rel=2e-3)
    assert figures["sf_gain"] == pytest.approx(k["sf_gain"], rel=1e-6)
    assert figures["sf_chord_gain"] == pytest.approx(k["sf_gain"], rel=1e-6)
    assert figures["col_reset_v"] == pytest.approx(k["sf_col"], abs=1e-6)
    assert figures["fd_overdrive_lcg_v"] == pytest.approx(2.14, abs=1e-6)
    assert figures["vo_low_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["vo_high_v"] == pytest.approx(2.85, abs=1e-6)
    assert figures["cds_gain"] == pytest.approx(k["cds_gain"], rel=1e-6)
    assert figures["tau_ns"] == pytest.approx(170, rel=1e-2)
    assert figures["fitted_hcg_uv_per_e"] == pytest.approx(Q * k["sf_gain"] / C_FD["hcg"] * 1e6, rel=1e-6)
    assert figures["fitted_lcg_uv_per_e"] == pytest.approx(Q * k["sf_gain"] / C_FD["lcg"] * 1e6, rel=1e-6)
    assert figures["noise_hcg_uv"] == pytest.approx(
        m.cds_weighted_noise(np.logspace(0, 9, 361), k["noise"] ** 2 * 1e-6 /
                             (1 + (np.logspace(0, 9, 361) / 1e6) ** 2), 3.1e-6) * 1e6, rel=1e-6)
    for name in ("model_transfer.csv", "model_ptc.csv", "model_parameters.csv", "model_tables.txt"):
        assert (folder / name).stat().st_size > 100


def test_command_reads_in_both_orders(known_run):
    _, figures = known_run
    k = KNOWN
    dark_first, lit_first = k["dark_moved"]
    assert figures["transistor_moved_5ke_e"] == pytest.approx(5000, abs=0.01)
    assert figures["transistor_hcg_dark_first_uv_per_e"] == pytest.approx(k["cg_read"] * 1e6, rel=1e-6)
    assert figures["transistor_hcg_lit_first_uv_per_e"] == pytest.approx(k["cg_read"] * 1e6, rel=1e-6)
    assert figures["transistor_hcg_out_lit_first_uv_per_e"] == \
        pytest.approx(k["cds_gain"] * k["cg_read"] * 1e6, rel=1e-6)
    # the model's own read: its noise moves each order's gain by well under 0.1 %
    cg = Q * k["sf_gain"] / C_FD["hcg"] * 1e6
    for order in ("dark_first", "lit_first"):
        assert figures[f"hcg_{order}_uv_per_e"] == pytest.approx(cg, rel=1e-3)
        error = (figures[f"hcg_{order}_uv_per_e"] / (k["cg_read"] * 1e6) - 1) * 100
        assert figures[f"hcg_cg_{order}_error_pct"] == pytest.approx(error, abs=1e-3)
    assert figures["hcg_uv_per_e"] == min(figures["hcg_dark_first_uv_per_e"],
                                          figures["hcg_lit_first_uv_per_e"])
    assert figures["hcg_cg_error_pct"] == max(abs(figures["hcg_cg_dark_first_error_pct"]),
                                              abs(figures["hcg_cg_lit_first_error_pct"]))


def test_command_model_figures(known_run):
    _, figures = known_run
    k = KNOWN
    out_gain = k["cds_gain"] * Q * k["sf_gain"] / C_FD["hcg"]
    assert figures["hcg_out_uv_per_e"] == pytest.approx(out_gain * 1e6, rel=2e-3)
    assert figures["hcg_ptc_uv_per_e"] == pytest.approx(out_gain * 1e6, rel=0.05)
    assert figures["hcg_e_rms"] == pytest.approx(figures["noise_hcg_uv"] * 1e-6 / out_gain, rel=0.03)
    assert figures["gain_ratio"] == pytest.approx(C_FD["lcg"] / C_FD["hcg"], rel=3e-3)
    # the full well where the LCG overdrive falls to 1 V, at fd = 2.14 V
    well = (k["fd_reset_lcg"] - 2.14) * C_FD["lcg"] / Q / 1e3
    assert figures["lcg_full_well_overdrive_ke"] == pytest.approx(well, rel=1e-3)
    # the replica's flat gain leaves the model linear up to its rail at 3.3 V
    rail = (3.3 - k["vcm"]) / (k["cds_gain"] * k["sf_gain"]) * C_FD["lcg"] / Q / 1e3
    assert rail * 0.97 <= figures["lcg_linear_range_ke"] <= rail * 1.05
    assert figures["lcg_range_column_sweep_ke"] == 60
    assert figures["lcg_range_column_sweep_at_top"] == 1
    assert figures["lcg_inl_column_top_pct"] < 0.1
    stated = min(figures["lcg_full_well_overdrive_ke"], figures["lcg_full_well_output_ke"])
    assert figures["dr_db"] == pytest.approx(
        20 * math.log10(stated * 1e3 / figures["hcg_e_rms"]), abs=1e-2)
    assert figures["dr_linear_db"] == pytest.approx(
        20 * math.log10(figures["lcg_linear_range_ke"] * 1e3 / figures["hcg_e_rms"]), abs=1e-2)


def test_command_reads_the_model_itself(tmp_path, monkeypatch, icarus):
    # a copy of the model whose follower gives half the column line's fall
    source = MODEL.read_text()
    line = "    col = rs ? col_of(fd) : COL_IDLE;"
    assert source.count(line) == 1
    slipped = tmp_path / "powdcg_model.sv"
    slipped.write_text(source.replace(line, "    col = rs ? col_of(fd) / 2.0 + col_of(VRST) / 2.0 : COL_IDLE;"))
    figures = run_command(tmp_path, monkeypatch, model=slipped, short=True)
    cg = Q * KNOWN["sf_gain"] / C_FD["hcg"] * 1e6
    assert figures["hcg_uv_per_e"] == pytest.approx(cg / 2, rel=2e-3)
    assert figures["fitted_hcg_uv_per_e"] == pytest.approx(cg, rel=1e-6)


@pytest.mark.parametrize("cut", ["cut_charge", "cut_read", "cut_ramp"])
def test_command_truncated_run_raises(tmp_path, monkeypatch, cut):
    with pytest.raises(m.MeasureError):
        run_command(tmp_path, monkeypatch, **{cut: True})


def test_command_dcg_line_stuck_low_raises(tmp_path, monkeypatch):
    with pytest.raises(m.MeasureError):
        run_command(tmp_path, monkeypatch, dcg_stuck_low=True)


# ---------------------------------------------------------------- the model in Icarus

def run_model(folder, parameters, reads):
    command = load_command()
    (folder / "model_row.svh").write_text(command.row_header())
    (folder / "model_parameters.svh").write_text(
        ",\n".join(f'.{k}("{v}")' if isinstance(v, str) else f".{k}({v})"
                   for k, v in parameters.items()) + "\n")
    (folder / "reads.txt").write_text("".join(f"{md} {n}\n" for md, n in reads))
    image = folder / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image),
                           str(MODEL), str(BENCH)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(image), "+reads=reads.txt", "+out=rows.txt"],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise m.MeasureError(done.stdout + done.stderr)
    return fit.read_model_rows(folder / "rows.txt", len(reads))


QUIET = {"NOISE_HCG": 0.0, "NOISE_LCG": 0.0, "CFD_HCG": 4.4e-15, "CFD_LCG": 16.5e-15,
         "SF_GAIN": 0.82, "CDS_GAIN": 3.99, "VCM": 0.947, "TAU": 20e-9, "SLEW": 1e9,
         "VO_HIGH": 2.85, "FD_LOW": 1.5, "FD_RESET_LCG": 2.52, "SEED": 3}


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


def test_model_clips_output_and_stops_fd(tmp_path, icarus):
    # no reset noise, so that fd's floor is an exact distance from its reset level
    wide = dict(QUIET, TEMPERATURE=0.0, VO_HIGH=10.0, FD_LOW=1.9)
    _, _, outr, outs = run_model(tmp_path, dict(QUIET, TEMPERATURE=0.0), [(1, 50000)])
    assert outs[0] == pytest.approx(QUIET["VO_HIGH"], abs=1e-9)
    _, _, outr, outs = run_model(tmp_path, wide, [(0, 90000)])
    lcg_top = QUIET["CDS_GAIN"] * QUIET["SF_GAIN"] * (QUIET["FD_RESET_LCG"] - wide["FD_LOW"])
    assert outs[0] - outr[0] == pytest.approx(lcg_top, rel=1e-6)


def write_tables(path, levels, col, cap_hcg, cap_lcg, target, out):
    with open(path, "w") as f:
        f.write(f"{len(levels)} {len(target)}\n")
        for row in zip(levels, col, cap_hcg, cap_lcg):
            f.write("%.6f %.9f %.6e %.6e\n" % row)
        for row in zip(target, out):
            f.write("%.9f %.9f\n" % row)


def curved_tables(path):
    levels = np.arange(1.2, 2.8 + 1e-9, 0.02)
    col = 1.4 + 0.82 * (levels - 2.55) - 0.03 * (levels - 2.55) ** 2
    caps = {"hcg": cap_curve(levels), "lcg": 4 * cap_curve(levels)}
    target = np.array([0.2, QUIET["VCM"], 2.5, 4.0])
    out = np.array([0.3, QUIET["VCM"], 2.5, 3.0])
    write_tables(path, levels, col, caps["hcg"], caps["lcg"], target, out)
    return levels, col, caps, target, out


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_model_follows_its_tables(tmp_path, icarus, order):
    levels, col, caps, target, out = curved_tables(tmp_path / "tables.txt")
    parameters = dict(QUIET, TEMPERATURE=0.0, FD_RESET_HCG=2.55, FD_RESET_LCG=2.52,
                      TABLES="tables.txt")
    packets = {1: 6000, 0: 24000}
    _, _, outr, outs = run_model(tmp_path, parameters, [(mode, packets[mode]) for mode in order])
    for k, mode in enumerate(order):
        name = "hcg" if mode else "lcg"
        reset = parameters[f"FD_RESET_{name.upper()}"]
        after = fit.level_after(levels, caps[name], reset, packets[mode])
        fall = np.interp(reset, levels, col) - np.interp(after, levels, col)
        ideal = QUIET["VCM"] + QUIET["CDS_GAIN"] * fall
        assert outr[k] == pytest.approx(QUIET["VCM"], abs=1e-9)
        assert outs[k] == pytest.approx(np.interp(ideal, target, out), rel=2e-4)


@pytest.mark.parametrize("cut", [3, 84])
def test_model_truncated_tables_fail(tmp_path, icarus, cut):
    curved_tables(tmp_path / "full.txt")
    lines = (tmp_path / "full.txt").read_text().splitlines()
    (tmp_path / "tables.txt").write_text("\n".join(lines[:cut]) + "\n")
    with pytest.raises(m.MeasureError):
        run_model(tmp_path, dict(QUIET, TABLES="tables.txt"), [(1, 3000)])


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
