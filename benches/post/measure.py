"""Measurements of the powdcg benches; each refuses data it cannot measure."""
import math
import re
import sys

import numpy as np

Q_E = 1.602176634e-19          # elementary charge, C


class MeasureError(RuntimeError):
    """A measurement that cannot be made from the data given."""


# ---------------------------------------------------------------- reading ngspice output

def load_wrdata(path):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict of numpy arrays keyed by vector name (the scale's name too, e.g. 'time').
    Raises MeasureError on a missing or empty file, a ragged or unparsed line, or a NaN.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if len(set(names)) != len(names):
        # ngspice writes a complex vector as two columns under one name: write real() and imag()
        raise MeasureError(f"{path}: repeated column names {names}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{k}: {len(parts)} fields, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise MeasureError(f"{path}:{k}: unparsed line: {ln[:80]!r}") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, j] for j, name in enumerate(names)}


def read_figures(path):
    """Read `name = number` lines a deck wrote to a file; MeasureError on any other line."""
    out = {}
    with open(path) as f:
        for k, ln in enumerate(f, start=1):
            if not ln.strip():
                continue
            m = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", ln)
            if not m:
                raise MeasureError(f"{path}:{k}: unparsed line {ln.strip()[:80]!r}")
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise MeasureError(f"{path}:{k}: {m.group(1)} is not a number") from exc
    return out


# ---------------------------------------------------------------- waveform sampling

def _check_time(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time must be a rising vector of two or more points")
    return t


def value_at(t, v, t_at):
    """The waveform's value at t_at, linearly interpolated; MeasureError outside its span."""
    t = _check_time(t)
    if not (t[0] <= t_at <= t[-1]):
        raise MeasureError(f"waveform spans {t[0]:.4g}-{t[-1]:.4g} s, asked at {t_at:.4g} s "
                           "(truncated?)")
    return float(np.interp(t_at, t, v))


def drift(t, v, t0, t1):
    """The least-squares slope of v over [t0, t1], in units of v per second; MeasureError where
    the record does not cover the span or holds fewer than three points in it."""
    t = _check_time(t)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"waveform spans {t[0]:.4g}-{t[-1]:.4g} s, asked for {t0:.4g}-{t1:.4g} s "
                           "(truncated?)")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points in {t0:.4g}-{t1:.4g} s")
    return float(np.polyfit(t[inside], np.asarray(v)[inside], 1)[0])


def settling_time(t, v, t_start, t_end, tol):
    """Time from t_start after which v stays within tol of its value at t_end.

    The final value is taken at t_end, the end of a window held long; the waveform must reach
    t_end. Returns 0 when v is within tol from t_start on.
    """
    t = _check_time(t)
    v = np.asarray(v, dtype=float)
    if tol <= 0:
        raise MeasureError("tolerance must be positive")
    if t_end <= t_start:
        raise MeasureError("window must end after it starts")
    final = value_at(t, v, t_end)
    value_at(t, v, t_start)
    inside = (t >= t_start) & (t <= t_end)
    tw, vw = t[inside], v[inside]
    out = np.abs(vw - final) > tol
    if not np.any(out):
        return 0.0
    last = int(np.nonzero(out)[0][-1])
    if last + 1 >= len(tw):
        raise MeasureError("waveform never settles within the window")
    # the crossing into the band, between the last point out and the next one in
    e0, e1 = abs(vw[last] - final) - tol, abs(vw[last + 1] - final) - tol
    frac = e0 / (e0 - e1) if e0 != e1 else 1.0
    return float(tw[last] + frac * (tw[last + 1] - tw[last]) - t_start)


def cds_tolerance(v_shr, v_shs, span=1.0, share=1e-3):
    """The settling band: 0.1 % of the larger of |V_SHS - V_SHR| and 1 V."""
    return share * max(abs(v_shs - v_shr), span)


def row_samples(t, v, instants):
    """Values of v at each of the given instants; MeasureError if any lies past the waveform."""
    return np.array([value_at(t, v, ti) for ti in instants])


# ---------------------------------------------------------------- gains and linearity

def electrons_moved(t, state, gathered, start, before, after):
    """Electrons moved through TX in each read, from the photodiode model's state and gathered
    counts in ke-: the state at the exposure's start plus what was gathered until TX opens, less
    the state after TX closes (one instant of each a read, in that order)."""
    start, before, after = (np.asarray(x, dtype=float) for x in (start, before, after))
    if not (start.shape == before.shape == after.shape) or start.size == 0 \
            or np.any(before <= start) or np.any(after <= before):
        raise MeasureError("each read needs its exposure start, an instant before TX opens and "
                           "one after it closes, in that order")
    held = row_samples(t, state, start) + row_samples(t, gathered, before) - row_samples(t, gathered, start)
    return 1000.0 * (held - row_samples(t, state, after))


def conversion_gain(n_e, v_rst, v_sig):
    """Conversion gain in uV/e-: least-squares slope of (V_RST - V_SIG) against electrons moved.

    n_e, v_rst, v_sig are sequences of one read each (two or more distinct packets).
    """
    n = np.asarray(n_e, dtype=float)
    d = np.asarray(v_rst, dtype=float) - np.asarray(v_sig, dtype=float)
    if n.shape != d.shape or len(n) < 2 or np.ptp(n) <= 0:
        raise MeasureError("conversion gain needs two or more reads of distinct packets")
    if not np.all(np.isfinite(d)):
        raise MeasureError("non-finite sample")
    slope = np.polyfit(n, d, 1)[0]
    return float(slope * 1e6)


def inl(packets, out):
    """Integral nonlinearity over packets 0..N for each N: the largest deviation of out from its
    least-squares line over those packets, as a share of the line's span at N."""
    p = np.asarray(packets, dtype=float)
    y = np.asarray(out, dtype=float)
    if p.shape != y.shape or len(p) < 3:
        raise MeasureError("INL needs three or more packets")
    if np.any(np.diff(p) <= 0) or p[0] != 0:
        raise MeasureError("packets must rise from 0")
    res = [0.0, 0.0]
    for k in range(2, len(p)):
        slope, icpt = np.polyfit(p[:k + 1], y[:k + 1], 1)
        span = abs(slope * p[k])
        if span == 0:
            raise MeasureError("flat transfer: no span")
        res.append(float(np.max(np.abs(y[:k + 1] - (slope * p[:k + 1] + icpt))) / span))
    return np.array(res)


def linear_range(packets, out, limit=0.02):
    """The largest packet N of the sweep at which INL over 0..N is within limit.

    Returns (N, reached_top): reached_top says the sweep never left the limit, so N is its top
    packet and the true range is larger.
    """
    err = inl(packets, out)
    ok = np.nonzero(err <= limit)[0]
    k = int(ok[-1])
    return float(np.asarray(packets, dtype=float)[k]), bool(k == len(err) - 1)


def split_by_mode(modes, values):
    """Reads grouped by mode: {'hcg': [...], 'lcg': [...]} in their order, whatever the order of
    the modes in the run (1 or 'hcg' is HCG, 0 or 'lcg' is LCG)."""
    out = {"hcg": [], "lcg": []}
    if len(modes) != len(values):
        raise MeasureError("one mode per read")
    for m, v in zip(modes, values):
        key = {1: "hcg", 0: "lcg", "hcg": "hcg", "lcg": "lcg"}.get(m)
        if key is None:
            raise MeasureError(f"unknown mode {m!r}")
        out[key].append(v)
    return out


# ---------------------------------------------------------------- noise

def cds_weighted_noise(f, psd, dt, tail_share=0.01):
    """RMS of a noise spectrum through the CDS transfer 4 sin^2(pi f dt).

    f in Hz (rising), psd in V^2/Hz (one-sided). The integral is trapezoidal on the given grid
    (use a log grid with many points a decade). MeasureError if the top decade of the spectrum
    still holds more than tail_share of the weighted power: the spectrum was cut off too early.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.shape != s.shape or len(f) < 10 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("spectrum needs ten or more rising, positive frequencies")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise MeasureError("spectrum has negative or non-finite density")
    if dt <= 0:
        raise MeasureError("dt must be positive")
    w = s * cds_weight(f, dt)
    total = np.trapezoid(w, f)
    if total <= 0:
        raise MeasureError("no weighted noise")
    top = f >= f[-1] / 10
    if np.trapezoid(w[top], f[top]) > tail_share * total:
        raise MeasureError("spectrum cut off before the weighted noise has fallen (truncated?)")
    return float(math.sqrt(total))


def cds_weight(f, dt):
    """The CDS transfer 4 sin^2(pi f dt) of two samples dt apart."""
    return 4.0 * np.sin(math.pi * np.asarray(f, dtype=float) * dt) ** 2


# ---------------------------------------------------------------- power

def mean_power(t, supplies, t0, t1):
    """Mean power over [t0, t1] of supplies {name: (volts, current_in)}: each volts and current a
    scalar or a waveform on t; current is what the supply delivers into the circuit.
    Returns (total_W, {name: W})."""
    t = _check_time(t)
    if t1 <= t0:
        raise MeasureError("averaging window must end after it starts")
    value_at(t, t, t0)
    value_at(t, t, t1)
    # the simulator's own time points inside the window (every edge it resolved), plus both ends
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    parts = {}
    for name, (vv, ii) in supplies.items():
        p = np.broadcast_to(np.asarray(vv, dtype=float) * np.asarray(ii, dtype=float), t.shape)
        pw = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
        parts[name] = float(np.trapezoid(pw, grid) / (t1 - t0))
    return sum(parts.values()), parts


def first_crossing(t, v, level, edge, after):
    """The first time after `after` at which v crosses level on a rising ('rise') or falling
    ('fall') edge, linearly interpolated; MeasureError if the waveform has none (truncated?)."""
    t = _check_time(t)
    v = np.asarray(v, dtype=float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    value_at(t, v, after)
    s = (v - level) if edge == "rise" else (level - v)
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    if len(k) == 0:
        raise MeasureError(f"no {edge} through {level:.4g} after {after:.4g} s (truncated?)")
    j = int(k[0])
    tc = t[j] + (t[j + 1] - t[j]) * (-s[j]) / (s[j + 1] - s[j])
    return float(max(tc, after))


# ---------------------------------------------------------------- modes, sweeps, small-signal C

def modes_from_level(levels, rails, margin=0.1):
    """The mode each DCG gate level sets: 'hcg' at the high rail (the DCG PMOS off), 'lcg' at 0
    (its channel on fd). levels and rails (the high rail at each read, or one number) in volts; a
    level more than margin x the rail from both rails is no mode (a read taken on an edge) and
    raises MeasureError, as do a rail list of another length and non-finite values."""
    lv = np.atleast_1d(np.asarray(levels, dtype=float))
    rl = np.asarray(rails, dtype=float)
    rl = np.full_like(lv, float(rl)) if rl.ndim == 0 else rl
    if lv.ndim != 1 or rl.shape != lv.shape or len(lv) == 0:
        raise MeasureError("one rail per DCG level")
    if not (np.all(np.isfinite(lv)) and np.all(np.isfinite(rl))) or np.any(rl <= 0):
        raise MeasureError("DCG levels and rails must be finite, rails positive")
    out = []
    for k, (v, r) in enumerate(zip(lv, rl)):
        if abs(v - r) <= margin * r:
            out.append("hcg")
        elif abs(v) <= margin * r:
            out.append("lcg")
        else:
            raise MeasureError(f"read {k}: DCG at {v:.4g} V is at neither rail (0, {r:.4g} V)")
    return out


def value_in_sweep(x, y, x_at, rel=1e-6):
    """y at x = x_at of a record swept in x (a bias or a frequency) in either direction, linearly
    interpolated; a record of one point must lie at x_at (within rel). MeasureError when x_at lies
    outside the record (a sweep that stops short: truncated?), on repeated x and on non-finite
    values."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    y = np.atleast_1d(np.asarray(y, dtype=float))
    if x.ndim != 1 or x.shape != y.shape or len(x) == 0:
        raise MeasureError("a sweep needs one value a point and at least one point")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite point in the sweep")
    order = np.argsort(x)
    xs, ys = x[order], y[order]
    if np.any(np.diff(xs) <= 0):
        raise MeasureError("the sweep repeats a point")
    tol = rel * max(abs(x_at), abs(xs[0]), abs(xs[-1]))
    if not (xs[0] - tol <= x_at <= xs[-1] + tol):
        raise MeasureError(f"sweep spans {xs[0]:.6g}-{xs[-1]:.6g}, asked at {x_at:.6g} "
                           "(truncated?)")
    if len(xs) == 1:
        return float(ys[0])
    return float(np.interp(x_at, xs, ys))


def _check_freq(f, n):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.shape != (n,) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("one positive frequency a point")
    return f


def capacitance_from_current(x, f, i_imag, x_at, v_ac=1.0):
    """Capacitance in F at x = x_at of a node driven by an AC voltage source of amplitude v_ac:
    C = -Im(I) / (2 pi f v_ac), I the current ngspice gives through the source (into its plus
    node, so a capacitor on the node gives -j 2 pi f C v_ac). x is the record's swept variable
    (the node's bias at one frequency, or the frequency itself), f each point's frequency;
    MeasureError as value_in_sweep when x_at lies outside the record."""
    i_imag = np.atleast_1d(np.asarray(i_imag, dtype=float))
    f = _check_freq(f, len(i_imag))
    if v_ac == 0:
        raise MeasureError("the AC drive must not be zero")
    return value_in_sweep(x, -i_imag / (2 * math.pi * f * v_ac), x_at)


def capacitance_from_voltage(x, f, v_imag, x_at, i_ac=1.0):
    """Capacitance in F at x = x_at of a node driven by an AC current i_ac into it:
    C = -i_ac / (2 pi f Im(V)), exact while the node's conductance is small beside 2 pi f C.
    Im(V) must be negative (a capacitive node); x and MeasureError as capacitance_from_current."""
    v_imag = np.atleast_1d(np.asarray(v_imag, dtype=float))
    f = _check_freq(f, len(v_imag))
    if np.any(v_imag >= 0):
        raise MeasureError("the node's AC voltage does not lag its current: not capacitive")
    return value_in_sweep(x, -i_ac / (2 * math.pi * f * v_imag), x_at)


def ac_ratio(x, num, den, x_at):
    """The complex ratio num / den of two AC responses (e.g. a gain V(COL)/V(fd)) at x = x_at of
    a record swept in x, its real and imaginary parts each interpolated; MeasureError on a zero
    denominator and as value_in_sweep when x_at lies outside the record."""
    num = np.atleast_1d(np.asarray(num, dtype=complex))
    den = np.atleast_1d(np.asarray(den, dtype=complex))
    if num.shape != den.shape or np.any(den == 0):
        raise MeasureError("one non-zero denominator a numerator")
    r = num / den
    return complex(value_in_sweep(x, r.real, x_at), value_in_sweep(x, r.imag, x_at))


# ---------------------------------------------------------------- loop gain, delays, energy

def _check_sweep(f, h):
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 2:
        raise MeasureError("a sweep needs two or more points, one response a frequency")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("the sweep must rise over positive frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(h == 0):
        raise MeasureError("the response has zero or non-finite points")
    return f, h


def gain_at(f, T, f0):
    """|T| at f0 in dB, interpolated linearly in dB against log f; MeasureError if f0 lies outside
    the sweep (truncated?)."""
    f, h = _check_sweep(f, T)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"sweep spans {f[0]:.4g}-{f[-1]:.4g} Hz, asked at {f0:.4g} Hz "
                           "(truncated?)")
    return float(np.interp(math.log(f0), np.log(f), 20 * np.log10(np.abs(h))))


def phase_margin(f, T):
    """Phase margin and unity-gain frequency of a complex loop gain T (negative feedback: T > 0 at
    low frequency). The crossing is the first where |T| falls through 1, interpolated linearly in
    dB against log f; the phase is unwrapped from the sweep's first point and interpolated there;
    the margin is 180 degrees plus it. Returns (pm_deg, ugf_hz). MeasureError when |T| never
    falls through 1 within the sweep (a sweep that starts below unity gain or stops before it:
    truncated?)."""
    f, h = _check_sweep(f, T)
    db = 20 * np.log10(np.abs(h))
    k = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if len(k) == 0:
        raise MeasureError(f"|T| does not fall through 1 within {f[0]:.4g}-{f[-1]:.4g} Hz "
                           "(truncated?)")
    j = int(k[0])
    lf = np.log(f[j:j + 2])
    x = lf[0] + (lf[1] - lf[0]) * db[j] / (db[j] - db[j + 1])
    phase = np.degrees(np.unwrap(np.angle(h)))
    ph = float(np.interp(x, lf, phase[j:j + 2]))
    return 180.0 + ph, float(math.exp(x))


def crossing_delay(t, v_in, v_out, level_in, level_out, edge, out_edge=None, after=None):
    """Delay from the input's first `edge` ('rise' or 'fall') through level_in after `after`
    (default: the record's start) to the output's first `out_edge` (default: the same edge; the
    opposite one for an inverting output) through level_out after it, each instant linearly
    interpolated. MeasureError when either crossing is missing (truncated?)."""
    t = _check_time(t)
    t_in = first_crossing(t, v_in, level_in, edge, t[0] if after is None else after)
    t_out = first_crossing(t, v_out, level_out, edge if out_edge is None else out_edge, t_in)
    return t_out - t_in


def energy(t, p, t0, t1):
    """Energy in J of the power waveform p (W, on t) over [t0, t1]: the trapezoidal integral of
    mean_power on the simulator's own points; MeasureError if the record does not span the
    window (truncated?)."""
    total, _ = mean_power(t, {"p": (p, 1.0)}, t0, t1)
    return total * (t1 - t0)


# ---------------------------------------------------------------- post scripts

def run_post(main, bench):
    """Run a post script's main(), which returns its figures as (name, value, fmt) tuples, and
    print them as `name = value` only when every one was measured: a MeasureError prints none,
    says why on stderr and exits 1."""
    try:
        figures = main()
    except MeasureError as exc:
        sys.stderr.write(f"{bench}: {exc}\n")
        sys.exit(1)
    for name, value, fmt in figures:
        print(f"{name} = {value:{fmt}}")


# ---------------------------------------------------------------- power-up

def window_points(t, t0, t1):
    """The instants of [t0, t1] on the record: both ends and the simulator's own points between;
    MeasureError if the record does not span the window (truncated?)."""
    t = _check_time(t)
    if t1 <= t0:
        raise MeasureError("window must end after it starts")
    value_at(t, t, t0)
    value_at(t, t, t1)
    return np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))


def window_max(t, v, t0, t1):
    """The largest value of v over [t0, t1] and its instant; MeasureError if the record does not
    span the window (truncated?)."""
    at = window_points(t, t0, t1)
    vw = np.interp(at, t, v)
    k = int(np.argmax(vw))
    return float(vw[k]), float(at[k])


def rail_offsets(t, v, rail, instants):
    """At each instant, the distance of v from the nearer of 0 and rail, as a share of rail; rail
    is a number or a waveform on t (a supply as simulated). MeasureError for an instant outside
    the record (truncated?) and for a rail that is not positive there (a supply still down)."""
    t = _check_time(t)
    at = np.atleast_1d(np.asarray(instants, dtype=float))
    if len(at) == 0:
        raise MeasureError("no instants to read")
    if at.min() < t[0] or at.max() > t[-1]:
        raise MeasureError(f"waveform spans {t[0]:.4g}-{t[-1]:.4g} s, asked at {at.min():.4g}-"
                           f"{at.max():.4g} s (truncated?)")
    r = np.broadcast_to(np.asarray(rail, dtype=float), t.shape)
    va, ra = np.interp(at, t, v), np.interp(at, t, r)
    if np.any(ra <= 0):
        raise MeasureError("the rail is not up at every instant asked")
    return np.minimum(np.abs(va), np.abs(va - ra)) / ra


def logic_levels(t, v, rail, instants, margin=0.1):
    """The logic level of v at each instant: 1 within margin x rail of the rail, 0 within it of
    0, and -1 (undefined) between; rail and MeasureError as rail_offsets."""
    at = np.atleast_1d(np.asarray(instants, dtype=float))
    off = rail_offsets(t, v, rail, at)
    r = np.broadcast_to(np.asarray(rail, dtype=float), np.shape(t))
    high = np.interp(at, t, v) > 0.5 * np.interp(at, t, r)
    return np.where(off > margin, -1, high.astype(int))
