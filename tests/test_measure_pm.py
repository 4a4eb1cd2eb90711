"""Loop-gain, delay and energy measurements."""
import math

import numpy as np
import pytest

import measure as m

F = np.logspace(1, 9, 8 * 40 + 1)          # the bench's sweep: 40 points a decade, 10 Hz to 1 GHz


def integrator(f, f_u, extra_deg=0.0):
    """A loop of magnitude f_u / f (-20 dB a decade, unity gain at f_u) and phase
    -90 - extra_deg degrees at every frequency: margin 90 - extra_deg."""
    return f_u / f * np.exp(-1j * math.radians(90 + extra_deg))


def two_pole(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_answer(a0, p1, p2):
    """Unity-gain frequency and margin of a0 / ((1 + s/w1)(1 + s/w2)), from
    (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = f^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2)), fu


RESET = (1e4, 2e3, 60e6)         # a0, p1, p2: the reset phase's shape (about 76 degrees)
AMPLIFY = (600.0, 3e3, 200e6)    # the amplify phase's (about 90 degrees)


# ---------------------------------------------------------------- phase_margin

def test_phase_margin_known_slope():
    # |T| falls at exactly -20 dB a decade: the crossing is exact in log f, the phase flat
    pm, fu = m.phase_margin(F, integrator(F, 2.345e6, extra_deg=17.0))
    assert fu == pytest.approx(2.345e6, rel=1e-9)
    assert pm == pytest.approx(73.0, abs=1e-9)


@pytest.mark.parametrize("shape", [RESET, AMPLIFY])
def test_phase_margin_two_pole_loop(shape):
    want_pm, want_fu = two_pole_answer(*shape)
    pm, fu = m.phase_margin(F, two_pole(F, *shape))
    assert fu == pytest.approx(want_fu, rel=1e-4)
    assert pm == pytest.approx(want_pm, abs=0.01)


def test_phase_margin_unwraps_past_180():
    # three coincident poles: the phase passes -180 before the crossing, the margin is negative
    p, a0 = 1e5, 30.0
    t = a0 / (1 + 1j * F / p) ** 3
    fu = p * math.sqrt(a0 ** (2 / 3) - 1)
    pm, got = m.phase_margin(F, t)
    assert got == pytest.approx(fu, rel=1e-3)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(fu / p)), abs=0.05)


def test_phase_margin_takes_the_first_crossing():
    # |T| falls through 1, comes back above it (a resonance) and falls again: the first counts
    t = integrator(F, 1e6) * (1 + 20 * np.exp(-((np.log10(F) - 7) / 0.05) ** 2))
    assert abs(t[np.argmin(abs(F - 1e7))]) > 2          # back above 1 at 10 MHz
    pm, fu = m.phase_margin(F, t)
    assert fu == pytest.approx(1e6, rel=1e-6) and pm == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("order", [("reset", "amplify"), ("amplify", "reset")])
def test_phase_margin_both_phase_orders(order):
    loops = {"reset": two_pole(F, *RESET), "amplify": two_pole(F, *AMPLIFY)}
    got = {phase: m.phase_margin(F, loops[phase]) for phase in order}
    for phase, shape in (("reset", RESET), ("amplify", AMPLIFY)):
        want_pm, want_fu = two_pole_answer(*shape)
        assert got[phase][0] == pytest.approx(want_pm, abs=0.01)
        assert got[phase][1] == pytest.approx(want_fu, rel=1e-4)


def test_phase_margin_truncated_sweep_raises():
    cut = F < 1e6                                  # stops before |T| reaches 1 (at 2.345 MHz)
    with pytest.raises(m.MeasureError):
        m.phase_margin(F[cut], integrator(F[cut], 2.345e6))


def test_phase_margin_sweep_that_starts_below_unity_raises():
    cut = F > 1e7
    with pytest.raises(m.MeasureError):
        m.phase_margin(F[cut], integrator(F[cut], 2.345e6))


def test_phase_margin_falling_sweep_raises():
    with pytest.raises(m.MeasureError):
        m.phase_margin(F[::-1], integrator(F[::-1], 2.345e6))


# ---------------------------------------------------------------- gain_at

def test_gain_at_known_slope():
    # flat at 80 dB below the pole, -20 dB a decade far above it: exact between grid points
    t = integrator(F, 1e10)                        # 1e10 / f: 180 dB at 1 Hz, -20 dB a decade
    for f0 in (13.7, 4.56e3, 7.77e8):
        assert m.gain_at(F, t, f0) == pytest.approx(20 * math.log10(1e10 / f0), abs=1e-9)
    flat = np.full(len(F), 1e4 + 0j)
    assert m.gain_at(F, flat, 10.0) == pytest.approx(80.0, abs=1e-12)


@pytest.mark.parametrize("order", [("reset", "amplify"), ("amplify", "reset")])
def test_gain_at_both_phase_orders(order):
    loops = {"reset": two_pole(F, *RESET), "amplify": two_pole(F, *AMPLIFY)}
    got = {phase: m.gain_at(F, loops[phase], 10.0) for phase in order}
    for phase, (a0, p1, p2) in (("reset", RESET), ("amplify", AMPLIFY)):
        want = 20 * math.log10(abs(two_pole(10.0, a0, p1, p2)))
        assert got[phase] == pytest.approx(want, abs=1e-9)


def test_gain_at_truncated_sweep_raises():
    cut = F > 100.0                                # the sweep starts above the 10 Hz asked for
    with pytest.raises(m.MeasureError):
        m.gain_at(F[cut], two_pole(F[cut], *RESET), 10.0)
    with pytest.raises(m.MeasureError):
        m.gain_at(F[F < 1e6], two_pole(F[F < 1e6], *RESET), 2e6)


# ---------------------------------------------------------------- crossing_delay

DT = 0.1e-9


def edges(order, delay, slope_out, vhi=3.3, t_first=200e-9, t_second=1200e-9, t_end=2.2e-6):
    """IN (0 to 1.2 V, 1 ns edges) moving at t_first and t_second; OUT follows after `delay`
    (each edge its own, from IN's half level) as a ramp of slope_out V/s from rail to rail.
    order ('rise', 'fall') starts IN low; ('fall', 'rise') starts it high."""
    t = np.arange(0, t_end + DT / 2, DT)
    vin = np.zeros_like(t)
    vout = np.zeros_like(t)
    lo_first = order[0] == "rise"
    level = 0.0 if lo_first else 1.2
    out_level = 0.0 if lo_first else vhi
    vin[:] = level
    vout[:] = out_level
    for edge, t0 in zip(order, (t_first, t_second)):
        up = edge == "rise"
        ramp = np.clip((t - t0) / 1e-9, 0, 1)
        after = t >= t0
        vin[after] = (ramp if up else 1 - ramp)[after] * 1.2
        # the output's half level is crossed `delay[edge]` after IN's (at t0 + 0.5 ns)
        t_half = t0 + 0.5e-9 + delay[edge]
        t_start = t_half - (vhi / 2) / slope_out
        r = np.clip((t - t_start) * slope_out / vhi, 0, 1)
        vout[after] = (r if up else 1 - r)[after] * vhi
    return t, vin, vout


def test_crossing_delay_ramp_known_slope():
    delay = {"rise": 4.6e-9, "fall": 3.7e-9}
    t, vin, vout = edges(("rise", "fall"), delay, slope_out=3.3 / 7e-9)
    for edge in ("rise", "fall"):
        got = m.crossing_delay(t, vin, vout, 0.6, 1.65, edge)
        assert got == pytest.approx(delay[edge], abs=1e-15)
    # an inverting output: OUT_N falls as IN rises
    got = m.crossing_delay(t, vin, 3.3 - vout, 0.6, 1.65, "rise", "fall")
    assert got == pytest.approx(delay["rise"], abs=1e-15)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_crossing_delay_both_edge_orders(order):
    delay = {"rise": 2.7e-9, "fall": 0.97e-9}
    t, vin, vout = edges(order, delay, slope_out=2.5 / 3e-9, vhi=2.5)
    for edge in ("rise", "fall"):
        got = m.crossing_delay(t, vin, vout, 0.6, 1.25, edge)
        assert got == pytest.approx(delay[edge], abs=1e-15)


def test_crossing_delay_truncated_waveform_raises():
    delay = {"rise": 4.6e-9, "fall": 3.7e-9}
    t, vin, vout = edges(("rise", "fall"), delay, slope_out=3.3 / 7e-9)
    cut = t < 1203e-9                              # ends after IN fell, before OUT crosses half
    with pytest.raises(m.MeasureError):
        m.crossing_delay(t[cut], vin[cut], vout[cut], 0.6, 1.65, "fall")
    cut = t < 150e-9                               # ends before IN moves at all
    with pytest.raises(m.MeasureError):
        m.crossing_delay(t[cut], vin[cut], vout[cut], 0.6, 1.65, "rise")


# ---------------------------------------------------------------- energy

def pulses(order, charge, v=3.3, leak=1e-9, t_end=2.2e-6):
    """Power drawn: leak * v all along, plus a triangle of charge[edge] * v joules on each edge
    (5 ns wide, starting 2 ns after 200 ns and 1200 ns), the edges in the given order."""
    t = np.arange(0, t_end + DT / 2, DT)
    p = np.full_like(t, leak * v)
    for edge, t0 in zip(order, (202e-9, 1202e-9)):
        tri = np.clip(1 - np.abs(t - t0 - 2.5e-9) / 2.5e-9, 0, None)
        p += tri * charge[edge] * v / 2.5e-9
    return t, p


def test_energy_known_charge():
    charge = {"rise": 10e-12, "fall": 0.1e-12}
    t, p = pulses(("rise", "fall"), charge)
    got = m.energy(t, p, 190e-9, 1190e-9)
    assert got == pytest.approx(3.3 * (10e-12 + 1e-9 * 1e-6), rel=1e-9)
    # a ramp of known slope: p = k t integrates to k (t1^2 - t0^2) / 2, exactly in trapezoids
    k = 1e6
    assert m.energy(t, k * t, 0.33e-6, 1.0e-6) == pytest.approx(k * (1.0 - 0.33 ** 2) * 1e-12 / 2,
                                                                 rel=1e-9)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_energy_both_edge_orders(order):
    charge = {"rise": 10e-12, "fall": 0.1e-12}
    t, p = pulses(order, charge)
    windows = dict(zip(order, ((190e-9, 1190e-9), (1190e-9, 2190e-9))))
    for edge in ("rise", "fall"):
        got = m.energy(t, p, *windows[edge])
        assert got == pytest.approx(3.3 * (charge[edge] + 1e-9 * 1e-6), rel=1e-9)


def test_energy_truncated_waveform_raises():
    t, p = pulses(("rise", "fall"), {"rise": 10e-12, "fall": 0.1e-12})
    cut = t < 2.0e-6                               # ends before the fall's window closes
    with pytest.raises(m.MeasureError):
        m.energy(t[cut], p[cut], 1190e-9, 2190e-9)
