"""Measurements of the cg, dcg_cv and pd_model posts."""
import math

import numpy as np
import pytest

import measure as m

VDDA = 3.3
C_FD = {"hcg": 4.8e-15, "lcg": 19.0e-15}     # F, the synthetic pixel's fd in each mode
BIASES = np.array([1.9, 2.1, 2.3, 2.5, 2.7])


def dcg_line(modes, row=8e-6, rise=1e-7, dt=10e-9):
    """A DCG line that sets each row's mode 0.1 us into the row: VDDA for HCG, 0 for LCG."""
    t = np.arange(0, row * len(modes), dt)
    v = np.empty_like(t)
    level = {"hcg": VDDA, "lcg": 0.0}
    for k, mode in enumerate(modes):
        before = level[modes[k - 1]] if k else level[mode]
        inrow = (t >= k * row) & (t < (k + 1) * row)
        v[inrow] = np.where(t[inrow] < k * row + rise, before, level[mode])
    return t, v


# ---------------------------------------------------------------- modes_from_level

def test_modes_from_level_ramp_known_slope():
    # DCG ramps from 0 to VDDA at 3.3 V/us: 10 % of the rail is reached at 0.1 us, 90 % at 0.9 us
    t = np.linspace(0, 1e-6, 1001)
    v = 3.3e6 * t
    lv = m.row_samples(t, v, [0.05e-6, 0.09e-6, 0.91e-6, 1.0e-6])
    assert m.modes_from_level(lv, VDDA) == ["lcg", "lcg", "hcg", "hcg"]
    with pytest.raises(m.MeasureError):
        m.modes_from_level(m.row_samples(t, v, [0.5e-6]), VDDA)        # on the edge


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_modes_from_level_both_orders(order):
    modes = [order[0], order[0], order[1], order[1]]
    t, v = dcg_line(modes)
    at = [k * 8e-6 + 3.9e-6 for k in range(4)]
    assert m.modes_from_level(m.row_samples(t, v, at), np.full(4, VDDA)) == modes


def test_modes_from_level_truncated_raises():
    t, v = dcg_line(["hcg", "hcg", "lcg", "lcg"])
    cut = t < 3 * 8e-6 + 2e-6
    with pytest.raises(m.MeasureError):
        m.row_samples(t[cut], v[cut], [k * 8e-6 + 3.9e-6 for k in range(4)])
    with pytest.raises(m.MeasureError):
        m.modes_from_level([VDDA, 0.0, 0.0], [VDDA, VDDA])           # a rail missing


# ---------------------------------------------------------------- value_in_sweep

def test_value_in_sweep_ramp_known_slope():
    y = 0.5 + 2.0 * BIASES
    assert m.value_in_sweep(BIASES, y, 2.0) == pytest.approx(4.5, rel=1e-12)
    assert m.value_in_sweep(BIASES, y, 2.7) == pytest.approx(5.9, rel=1e-12)
    assert m.value_in_sweep([1e3], [7.0], 1e3) == 7.0                  # one point, at x_at


@pytest.mark.parametrize("direction", [1, -1])
def test_value_in_sweep_both_orders(direction):
    x = BIASES[::direction]
    assert m.value_in_sweep(x, 0.5 + 2.0 * x, 2.2) == pytest.approx(4.9, rel=1e-12)


def test_value_in_sweep_truncated_raises():
    x = BIASES[:3]                       # the sweep stops at 2.3 V
    with pytest.raises(m.MeasureError):
        m.value_in_sweep(x, 0.5 + 2.0 * x, 2.5)
    with pytest.raises(m.MeasureError):
        m.value_in_sweep([500.0], [7.0], 1e3)          # one point, not at x_at
    with pytest.raises(m.MeasureError):
        m.value_in_sweep(BIASES, (0.5 + 2.0 * BIASES)[:4], 2.5)


# ---------------------------------------------------------------- capacitance_from_current

def c_of_bias(v, c0, slope):
    return c0 + slope * (v - 1.9)


def test_capacitance_from_current_ramp_known_slope():
    # C rises 1.5 fF/V over the bias sweep at 1 MHz; and a constant 5 fF over a frequency sweep,
    # whose current is a ramp in f of slope -2 pi C
    f = np.full(len(BIASES), 1e6)
    c = c_of_bias(BIASES, 14e-15, 1.5e-15)
    i_im = -2 * math.pi * f * c
    for v in (1.9, 2.0, 2.5, 2.7):
        assert m.capacitance_from_current(BIASES, f, i_im, v) == pytest.approx(
            c_of_bias(v, 14e-15, 1.5e-15), rel=1e-9)
    fs = np.linspace(1e5, 1e6, 10)
    assert m.capacitance_from_current(fs, fs, -2 * math.pi * 5e-15 * fs, 1e6) == pytest.approx(
        5e-15, rel=1e-12)
    assert m.capacitance_from_current(fs, fs, -2 * math.pi * 5e-15 * fs * 0.5, 1e6,
                                      v_ac=0.5) == pytest.approx(5e-15, rel=1e-12)


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_capacitance_from_current_both_orders(order):
    # one record holding both modes' sweeps, one mode after the other, the bias falling in the
    # second: each mode's capacitance follows its own rows
    slope = {"hcg": 0.2e-15, "lcg": 1.5e-15}
    c0 = {"hcg": 0.9e-15, "lcg": 14e-15}
    modes, bias, cs = [], [], []
    for k, mode in enumerate(order):
        b = BIASES if k == 0 else BIASES[::-1]
        modes += [mode] * len(b)
        bias += list(b)
        cs += list(c_of_bias(b, c0[mode], slope[mode]))
    f = np.full(len(cs), 1e6)
    i_im = -2 * math.pi * f * np.array(cs)
    rows = m.split_by_mode(modes, list(range(len(modes))))
    for mode, ks in rows.items():
        got = m.capacitance_from_current(np.array(bias)[ks], f[ks], i_im[ks], 2.5)
        assert got == pytest.approx(c_of_bias(2.5, c0[mode], slope[mode]), rel=1e-9)


def test_capacitance_from_current_truncated_raises():
    b = BIASES[:3]
    f = np.full(3, 1e6)
    i_im = -2 * math.pi * f * c_of_bias(b, 14e-15, 1.5e-15)
    assert m.capacitance_from_current(b, f, i_im, 2.3) > 0
    with pytest.raises(m.MeasureError):
        m.capacitance_from_current(b, f, i_im, 2.5)
    with pytest.raises(m.MeasureError):
        m.capacitance_from_current(b, f[:2], i_im, 2.1)          # a frequency missing


# ---------------------------------------------------------------- capacitance_from_voltage

def fd_response(c, f):
    """V(fd) for 1 A into a capacitance c: 1 / (j 2 pi f c)."""
    return 1 / (1j * 2 * math.pi * np.asarray(f) * c)


def test_capacitance_from_voltage_ramp_known_slope():
    # 1 / Im(V) is a ramp in f of slope -2 pi C
    fs = np.linspace(100.0, 1000.0, 10)
    v = fd_response(4.8e-15, fs)
    assert np.allclose(np.diff(1 / v.imag), -2 * math.pi * 4.8e-15 * np.diff(fs), rtol=1e-9)
    assert m.capacitance_from_voltage(fs, fs, v.imag, 1e3) == pytest.approx(4.8e-15, rel=1e-9)
    assert m.capacitance_from_voltage(fs, fs, 2 * v.imag, 550.0, i_ac=2.0) == pytest.approx(
        4.8e-15, rel=1e-9)


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_capacitance_from_voltage_both_orders(order):
    # the pixel record: one row a mode at 1 kHz, the mode read from the DCG gate level
    dcg = [VDDA if mode == "hcg" else 0.0 for mode in order]
    v_im = np.array([fd_response(C_FD[mode], 1e3).imag for mode in order])
    f = np.full(2, 1e3)
    rows = m.split_by_mode(m.modes_from_level(dcg, VDDA), [0, 1])
    for mode, ks in rows.items():
        assert m.capacitance_from_voltage(f[ks], f[ks], v_im[ks], 1e3) == pytest.approx(
            C_FD[mode], rel=1e-9)


def test_capacitance_from_voltage_truncated_raises():
    fs = np.linspace(100.0, 500.0, 5)                 # stops before 1 kHz
    with pytest.raises(m.MeasureError):
        m.capacitance_from_voltage(fs, fs, fd_response(4.8e-15, fs).imag, 1e3)
    with pytest.raises(m.MeasureError):               # the LCG row missing: an empty record
        m.capacitance_from_voltage([], [], [], 1e3)
    with pytest.raises(m.MeasureError):               # an inductive node
        m.capacitance_from_voltage([1e3], [1e3], [1e9], 1e3)


# ---------------------------------------------------------------- ac_ratio

def test_ac_ratio_ramp_known_slope():
    fs = np.linspace(100.0, 2000.0, 20)
    den = fd_response(4.8e-15, fs)
    gain = 0.8 + 1e-5 * fs - 1j * 2e-6 * fs           # a known ramp in f, real and imaginary
    got = m.ac_ratio(fs, gain * den, den, 1e3)
    assert got.real == pytest.approx(0.81, rel=1e-12)
    assert got.imag == pytest.approx(-2e-3, rel=1e-9)


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_ac_ratio_both_orders(order):
    sf = {"hcg": 0.82, "lcg": 0.79}
    den = np.array([fd_response(C_FD[mode], 1e3) for mode in order])
    num = np.array([sf[mode] for mode in order]) * den
    f = np.full(2, 1e3)
    rows = m.split_by_mode(list(order), [0, 1])
    for mode, ks in rows.items():
        assert m.ac_ratio(f[ks], num[ks], den[ks], 1e3).real == pytest.approx(sf[mode], rel=1e-12)


def test_ac_ratio_truncated_raises():
    fs = np.linspace(100.0, 500.0, 5)
    den = fd_response(4.8e-15, fs)
    with pytest.raises(m.MeasureError):
        m.ac_ratio(fs, 0.8 * den, den, 1e3)
    with pytest.raises(m.MeasureError):
        m.ac_ratio(fs[:4], 0.8 * den[:4], den, 300.0)


# ---------------------------------------------------------------- electrons_moved

def pd_record(packets, dt=1e-9):
    """Rows of 8 us: the state rests at -4.5 ke-, gathers each packet at 1 ke-/us from 0.2 us with
    40 % of it outside the state, and TX (4.0-4.8 us) drains it to 30 e- below its rest and 2 %
    of the packet above it."""
    t = np.arange(0, 8e-6 * len(packets), dt)
    state = np.full_like(t, -4.5)
    gathered = np.zeros_like(t)
    total = 0.0
    for k, n in enumerate(packets):
        tr = t - k * 8e-6
        grow = np.clip((tr - 0.2e-6) * 1e9, 0, n) / 1e3                 # 1 ke- a us
        drain = np.clip((tr - 4.0e-6) / 0.8e-6, 0, 1)
        after = -4.5 - 0.03 + 0.02 * n / 1e3
        inrow = (tr >= 0) & (tr < 8e-6)
        state[inrow] = (-4.5 + 0.6 * grow + (after - (-4.5 + 0.6 * grow)) * drain)[inrow]
        gathered[tr >= 0] = (total + grow)[tr >= 0]
        total += n / 1e3
    return t, state, gathered


@pytest.mark.parametrize("packets", [[0, 3000], [3000, 0]])
def test_electrons_moved_known_ramp_both_orders(packets):
    t, state, gathered = pd_record(packets)
    starts = 8e-6 * np.arange(len(packets))
    moved = m.electrons_moved(t, state, gathered, starts + 0.1e-6, starts + 3.9e-6, starts + 6e-6)
    assert moved == pytest.approx([0.98 * n + 30 for n in packets], abs=1e-6)


def test_electrons_moved_truncated_fails():
    t, state, gathered = pd_record([0, 3000])
    cut = t < 13e-6                                   # before the second row's TX closes
    with pytest.raises(m.MeasureError):
        m.electrons_moved(t[cut], state[cut], gathered[cut], [0.1e-6, 8.1e-6], [3.9e-6, 11.9e-6],
                          [6e-6, 14e-6])


def test_electrons_moved_instants_out_of_order_fail():
    t, state, gathered = pd_record([3000])
    with pytest.raises(m.MeasureError):
        m.electrons_moved(t, state, gathered, [0.1e-6], [6e-6], [3.9e-6])
