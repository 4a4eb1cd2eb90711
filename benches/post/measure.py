"""powdcg measurements that a deck cannot make, per the specification's definitions.

Every function here raises MeasureError on input it cannot measure (a waveform that ends before
the instant asked for, a spectrum cut off before its weighted integrand has fallen, an unparsed
or empty file): it never returns a number then.
"""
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
    """The specification's settling band: 0.1 % of the larger of |V_SHS - V_SHR| and 1 V."""
    return share * max(abs(v_shs - v_shr), span)


def row_samples(t, v, instants):
    """Values of v at each of the given instants; MeasureError if any lies past the waveform."""
    return np.array([value_at(t, v, ti) for ti in instants])


# ---------------------------------------------------------------- gains and linearity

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
    grid = np.linspace(t0, t1, 20001)
    parts = {}
    for name, (vv, ii) in supplies.items():
        v = np.interp(grid, t, vv) if np.ndim(vv) else np.full_like(grid, float(vv))
        i = np.interp(grid, t, ii) if np.ndim(ii) else np.full_like(grid, float(ii))
        parts[name] = float(np.trapezoid(v * i, grid) / (t1 - t0))
    return sum(parts.values()), parts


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
