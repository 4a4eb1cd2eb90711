"""Measurement functions on known ramps, both mode orders and cut records."""
import math

import numpy as np
import pytest

import measure as m

ROW = 8e-6                     # one row, 80 cycles of 100 ns
T_SHR, T_SHS = 3.9e-6, 7.0e-6  # sample instants in a row (shr falls at 39, shs at 70)
CG = {"hcg": 25e-6, "lcg": 6.25e-6}   # V/e- of the synthetic pixel


def column_waveform(reads, v_dark=2.0, dt=10e-9):
    """A synthetic column line: per row, the reset level until tx rises (cycle 40), then a ramp
    down to the signal level at a known slope, held to the row's end."""
    t = np.arange(0, ROW * len(reads), dt)
    v = np.full_like(t, np.nan)          # a point no row covers would show as NaN
    for k, (mode, n) in enumerate(reads):
        tr = t - k * ROW
        inrow = (tr >= 0) & (tr < ROW)
        drop = CG[mode] * n * np.clip((tr - 4.0e-6) / 1.0e-6, 0, 1)
        v[inrow] = (v_dark - drop)[inrow]
    return t, v


def reads_of(order):
    out = []
    for mode in order:
        out += [(mode, n) for n in (0, 1000, 2000, 5000)]
    return out


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_conversion_gain_both_orders(order):
    reads = reads_of(order)
    t, v = column_waveform(reads)
    rst = m.row_samples(t, v, [k * ROW + T_SHR for k in range(len(reads))])
    sig = m.row_samples(t, v, [k * ROW + T_SHS for k in range(len(reads))])
    modes = [r[0] for r in reads]
    by_n = m.split_by_mode(modes, [r[1] for r in reads])
    by_rst = m.split_by_mode(modes, list(rst))
    by_sig = m.split_by_mode(modes, list(sig))
    for mode in ("hcg", "lcg"):
        got = m.conversion_gain(by_n[mode], by_rst[mode], by_sig[mode])
        assert got == pytest.approx(CG[mode] * 1e6, rel=1e-6)


def test_conversion_gain_truncated_waveform_raises():
    reads = reads_of(("hcg", "lcg"))
    t, v = column_waveform(reads)
    cut = t < (len(reads) - 1) * ROW + 5e-6          # ends before the last SHS instant
    with pytest.raises(m.MeasureError):
        m.row_samples(t[cut], v[cut], [k * ROW + T_SHS for k in range(len(reads))])


def test_conversion_gain_needs_two_packets():
    with pytest.raises(m.MeasureError):
        m.conversion_gain([5000], [2.0], [1.9])


def lcg_sweep(packets, knee=30e3):
    """A CDS output linear at a known slope up to a knee, compressing past it."""
    p = np.asarray(packets, dtype=float)
    slope = 4 * CG["lcg"]
    return slope * p - slope * np.clip(p - knee, 0, None) ** 2 / 4e4


def test_linear_range_ramp_known_slope():
    packets = np.arange(0, 60001, 2500.0)
    out = 4 * CG["lcg"] * packets
    n, top = m.linear_range(packets, out)
    assert n == 60000 and top                        # a straight line never leaves 2 %
    assert np.max(m.inl(packets, out)) < 1e-9


def test_linear_range_finds_the_knee():
    packets = np.arange(0, 60001, 2500.0)
    n, top = m.linear_range(packets, lcg_sweep(packets))
    assert not top
    err = m.inl(packets, lcg_sweep(packets))
    k = list(packets).index(n)
    assert err[k] <= 0.02 and np.all(err[k + 1:] > 0.02)
    assert 30000 <= n < 60000


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_linear_range_both_orders(order):
    # LCG reads interleaved with HCG reads in either order give the same LCG range
    packets = np.arange(0, 60001, 2500.0)
    modes, vals, ns = [], [], []
    for p, y in zip(packets, lcg_sweep(packets)):
        for mode in order:
            modes.append(mode)
            ns.append(p)
            vals.append(y if mode == "lcg" else 4 * CG["hcg"] * min(p, 14000))
    lcg_n = m.split_by_mode(modes, ns)["lcg"]
    lcg_v = m.split_by_mode(modes, vals)["lcg"]
    assert m.linear_range(lcg_n, lcg_v) == m.linear_range(packets, lcg_sweep(packets))


def test_linear_range_truncated_sweep_raises():
    with pytest.raises(m.MeasureError):
        m.linear_range([0.0, 2500.0], [0.0, 0.1])
    with pytest.raises(m.MeasureError):
        m.linear_range([2500.0, 5000.0, 7500.0], [0.1, 0.2, 0.3])   # does not start at 0


def settle_wave(tau=0.1e-6, step=0.5, t_start=1e-6, t_end=4e-6, dt=1e-9):
    t = np.arange(0, t_end + 0.5e-6, dt)
    v = 1.0 + step * (1 - np.exp(-np.clip(t - t_start, 0, None) / tau))
    return t, v


def test_settling_known_exponential():
    tau, step = 0.1e-6, 0.5
    t, v = settle_wave(tau, step)
    tol = m.cds_tolerance(1.0, 1.0 + step)           # 1 mV: the 1 V floor governs a 0.5 V step
    assert tol == pytest.approx(1e-3)
    want = tau * math.log(step / tol)
    assert m.settling_time(t, v, 1e-6, 4e-6, tol) == pytest.approx(want, rel=1e-3)


def test_settling_ramp_known_slope():
    # a linear ramp of 1 V/us from 1 us to 2 us: settled to 1 mV 1 ns before the ramp ends
    t = np.arange(0, 5e-6, 1e-10)
    v = np.clip((t - 1e-6) / 1e-6, 0, 1)
    assert m.settling_time(t, v, 1e-6, 4e-6, 1e-3) == pytest.approx(0.999e-6, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_both_directions(sign):
    # an SHR sample falling and an SHS sample rising (the two mode orders of a step) settle alike
    t, v = settle_wave(step=0.5 * sign)
    assert m.settling_time(t, v, 1e-6, 4e-6, 1e-3) == pytest.approx(0.1e-6 * math.log(500), rel=1e-3)


def test_settling_truncated_raises():
    t, v = settle_wave()
    cut = t < 3e-6
    with pytest.raises(m.MeasureError):
        m.settling_time(t[cut], v[cut], 1e-6, 4e-6, 1e-3)


def test_drift_ramp_known_slope():
    # fd rising at 60 uV/us under a settled step: the fit over the tail reads the slope alone
    t, v = settle_wave()
    v = v + 60.0 * t
    assert m.drift(t, v, 3e-6, 4e-6) == pytest.approx(60.0, rel=1e-3)


@pytest.mark.parametrize("slope", [40.0, -25.0])
def test_drift_both_directions(slope):
    # a leak into fd (HCG) and out of it (LCG) keep their signs
    t = np.arange(0, 5e-6, 1e-9)
    assert m.drift(t, 2.5 + slope * t, 1e-6, 4e-6) == pytest.approx(slope, rel=1e-6)


def test_drift_truncated_raises():
    t, v = settle_wave()
    cut = t < 3e-6
    with pytest.raises(m.MeasureError):
        m.drift(t[cut], v[cut], 2e-6, 4e-6)


def test_cds_noise_white_spectrum_known_answer():
    # white noise S through 4 sin^2(pi f dt), band-limited by a one-pole filter at fc:
    # integral = 4 S * int sin^2/(1+(f/fc)^2) df = S * pi * fc * (1 - exp(-2 pi fc dt))
    s0, fc, dt = 1e-14, 5e6, 3.1e-6
    f = np.logspace(1, 11, 20001)
    psd = s0 / (1 + (f / fc) ** 2)
    want = math.sqrt(s0 * math.pi * fc * (1 - math.exp(-2 * math.pi * fc * dt)))
    assert m.cds_weighted_noise(f, psd, dt) == pytest.approx(want, rel=2e-3)


def test_cds_noise_rejects_slow_drift():
    # a spectrum below 1/dt is cancelled by CDS: f^-2 noise far below 1/dt adds almost nothing
    dt = 3.1e-6
    f = np.logspace(0, 11, 20001)
    low = 1e-10 / f ** 2 * (f < 1e3)
    white = 1e-14 / (1 + (f / 5e6) ** 2)
    a = m.cds_weighted_noise(f, white, dt)
    b = m.cds_weighted_noise(f, white + low, dt)
    assert b == pytest.approx(a, rel=1e-2)


def test_cds_noise_truncated_spectrum_raises():
    f = np.logspace(1, 6, 2001)                      # stops at 1 MHz, below the 5 MHz pole
    psd = 1e-14 / (1 + (f / 5e6) ** 2)
    with pytest.raises(m.MeasureError):
        m.cds_weighted_noise(f, psd, 3.1e-6)


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_mean_power_both_orders(order):
    # a supply whose current ramps linearly within each row; HCG rows draw 10 % more
    t = np.linspace(0, 2 * ROW, 16001)
    k = np.minimum((t // ROW).astype(int), 1)          # the row each point lies in
    tr = t - k * ROW
    scale = np.where(np.array(order)[k] == "hcg", 1.1, 1.0)
    i = scale * (40e-6 + 20e-6 * tr / ROW)
    total, parts = m.mean_power(t, {"vdda": (3.3, i)}, 0, 2 * ROW)
    assert total == pytest.approx(3.3 * 50e-6 * 1.05, rel=1e-4)


def test_mean_power_truncated_raises():
    t = np.arange(0, ROW, 1e-9)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, {"vdda": (3.3, np.full_like(t, 1e-5))}, 0, 2 * ROW)


def test_load_wrdata_and_truncated_file(tmp_path):
    good = tmp_path / "w.txt"
    good.write_text(" time v(col)\n 0 1.0\n 1e-9 1.1\n 2e-9 1.2\n")
    d = m.load_wrdata(good)
    assert list(d) == ["time", "v(col)"] and d["v(col)"][-1] == 1.2
    cut = tmp_path / "cut.txt"
    cut.write_text(" time v(col)\n 0 1.0\n 1e-9 1.1\n 2e-9\n")  # last line cut mid-write
    with pytest.raises(m.MeasureError):
        m.load_wrdata(cut)
    with pytest.raises(m.MeasureError):
        m.load_wrdata(tmp_path / "missing.txt")


def test_first_crossing_ramp_known_slope():
    # a ramp of 1.2 V/us from 0 at 2 us passes 0.6 V at 2.5 us
    t = np.linspace(0, 5e-6, 501)
    v = np.clip((t - 2e-6) * 1.2e6, 0, 1.2)
    assert m.first_crossing(t, v, 0.6, "rise", 0.5e-6) == pytest.approx(2.5e-6, rel=1e-9)


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_first_crossing_both_orders(order):
    # RS rises at each row's start whatever the row's mode; DCG (high for HCG) is set at cycle 1.
    # The first RS edge after 0.5 us is the first row's; DCG's first edge follows the mode order.
    t = np.arange(0, 2 * ROW + 1e-6, 1e-9)
    rs = np.zeros_like(t)
    dcg = np.zeros_like(t)
    for k, mode in enumerate(order):
        t0 = 0.3e-6 + k * ROW
        rs = np.where((t >= t0 + 0.1e-6) & (t < t0 + 7.9e-6), 1.2, rs)
        if mode == "hcg":
            dcg = np.where((t >= t0 + 0.2e-6) & (t < t0 + ROW), 1.2, dcg)
    assert m.first_crossing(t, rs, 0.6, "rise", 0.5e-6) == pytest.approx(0.3e-6 + ROW + 0.1e-6,
                                                                           abs=2e-9)
    # HCG first: DCG falls at the row's end; LCG first: DCG rises at the second row's cycle 1
    edge, t_dcg = ("fall", 0.3e-6 + ROW) if order[0] == "hcg" else ("rise", 0.5e-6 + ROW)
    assert m.first_crossing(t, dcg, 0.6, edge, 0.6e-6) == pytest.approx(t_dcg, abs=2e-9)


def test_first_crossing_truncated_raises():
    # cut before the ramp reaches the level: no crossing, no number
    t = np.linspace(0, 2.4e-6, 241)
    v = np.clip((t - 2e-6) * 1.2e6, 0, 1.2)
    with pytest.raises(m.MeasureError):
        m.first_crossing(t, v, 0.6, "rise", 0.5e-6)


def test_load_wrdata_repeated_name_raises(tmp_path):
    # a complex AC vector comes out as two columns under one name: refused, never half read
    f = tmp_path / "ac.txt"
    f.write_text(" frequency v(vo) v(vo)\n 10 1.0 0.1\n 100 0.9 0.2\n 1000 0.5 0.4\n")
    with pytest.raises(m.MeasureError):
        m.load_wrdata(f)
