"""Fits of the column's real-number model to its block runs, and figures of the model's reads."""
import math

import numpy as np

import measure as m


# ---------------------------------------------------------------- fd and the source follower

def fd_capacitance(packets, fd_before, fd_after):
    """fd's capacitance in F as a transfer sees it: N q over fd's fall, the least-squares slope over
    reads of one mode (a dark read and one or more packets)."""
    volts_per_e = m.conversion_gain(packets, fd_before, fd_after) * 1e-6
    if volts_per_e <= 0:
        raise m.MeasureError("fd does not fall with the packet")
    return m.Q_E / volts_per_e


def fd_capacitances(modes, packets, fd_before, fd_after):
    """fd_capacitance of each mode, {'hcg': F, 'lcg': F}, from reads in any order of modes."""
    if not (len(modes) == len(packets) == len(fd_before) == len(fd_after)):
        raise m.MeasureError("one mode, packet and pair of fd levels a read")
    rows = m.split_by_mode(modes, list(range(len(modes))))
    out = {}
    for mode, ks in rows.items():
        if not ks:
            raise m.MeasureError(f"no {mode} read")
        out[mode] = fd_capacitance([packets[k] for k in ks], np.asarray(fd_before)[ks],
                                   np.asarray(fd_after)[ks])
    return out


def dark_levels(modes, packets, levels):
    """The level of the first dark read of each mode, {'hcg': V, 'lcg': V}, in any order of modes."""
    if not (len(modes) == len(packets) == len(levels)):
        raise m.MeasureError("one mode, packet and level a read")
    reads = m.split_by_mode(modes, list(zip(packets, levels)))
    out = {}
    for mode, group in reads.items():
        dark = [v for n, v in group if n == 0]
        if not dark:
            raise m.MeasureError(f"no dark {mode} read")
        out[mode] = float(dark[0])
    return out


def follower(fd, col, fd_at, half_span=0.05):
    """The source follower's level and small-signal gain at fd = fd_at from a DC sweep of fd: the
    value and the slope there of a parabola fitted to the points within half_span of fd_at.
    MeasureError when the sweep does not cover fd_at +- half_span or holds fewer than five points
    there."""
    fd = np.asarray(fd, dtype=float)
    col = np.asarray(col, dtype=float)
    m.value_in_sweep(fd, col, fd_at)
    if not (fd.min() <= fd_at - half_span and fd_at + half_span <= fd.max()):
        raise m.MeasureError(f"sweep spans {fd.min():.4g}-{fd.max():.4g} V, needs "
                             f"{fd_at - half_span:.4g}-{fd_at + half_span:.4g} V (truncated?)")
    near = np.abs(fd - fd_at) <= half_span
    if np.count_nonzero(near) < 5:
        raise m.MeasureError("fewer than five sweep points around the operating point")
    curve = np.polyfit(fd[near] - fd_at, col[near], 2)
    return float(curve[2]), float(curve[1])


def sorted_sweep(x, y, least=2, name="y"):
    """x and y of a sweep as arrays sorted by x; MeasureError for fewer than least points, unequal
    lengths or a repeated x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < least:
        raise m.MeasureError(f"a sweep needs {least} or more points, one {name} a point")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise m.MeasureError("the sweep repeats a level")
    return x, y


def level_where(x, y, y_at):
    """The x at which y, rising with x over the sweep, passes y_at (linear interpolation); a
    MeasureError when the sweep does not reach y_at on both sides or y does not rise."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise m.MeasureError("a sweep needs two or more points, one y a point")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise m.MeasureError("non-finite point in the sweep")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(y) <= 0):
        raise m.MeasureError("y does not rise with x over the sweep")
    if not (y[0] <= y_at <= y[-1]):
        raise m.MeasureError(f"the sweep gives {y[0]:.4g}-{y[-1]:.4g}, never {y_at:.4g} "
                             "(truncated?)")
    return float(np.interp(y_at, y, x))


def saturated_range(vo, margin, inside):
    """The output range around vo = inside over which margin (the least Vds - Vdsat of the
    amplifier's devices) stays at or above 0: (low, high), each interpolated at its crossing.
    MeasureError when the margin is negative at inside, or the sweep ends before it falls on
    either side (truncated?)."""
    vo, margin = sorted_sweep(vo, margin, 3, "margin")
    if m.value_in_sweep(vo, margin, inside) < 0:
        raise m.MeasureError(f"the amplifier is out of saturation at {inside:.4g} V")
    below = np.nonzero((vo < inside) & (margin < 0))[0]
    above = np.nonzero((vo > inside) & (margin < 0))[0]
    if len(below) == 0 or len(above) == 0:
        raise m.MeasureError("the sweep ends before the amplifier leaves saturation (truncated?)")

    def crossing(j, k):
        return float(vo[j] + (vo[k] - vo[j]) * margin[j] / (margin[j] - margin[k]))

    return crossing(int(below[-1]), int(below[-1]) + 1), crossing(int(above[0]), int(above[0]) - 1)


def resampled(x, y, grid):
    """y of a sweep over x at each point of grid (linear interpolation), in any order of x;
    MeasureError when the sweep does not cover the grid (truncated?) or repeats an x."""
    x, y = sorted_sweep(x, y)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < x[0] - 1e-9 or grid.max() > x[-1] + 1e-9:
        raise m.MeasureError(f"the sweep spans {x[0]:.4g}-{x[-1]:.4g}, the grid "
                             f"{grid.min():.4g}-{grid.max():.4g} (truncated?)")
    return np.interp(grid, x, y)


def ramp_capacitance(t, v, i, levels):
    """A node's capacitance at each of levels from a source that ramps it down and back up: the
    source's current is i = -C dv/dt + I_dc, so at one level C = (i_down - i_up) / (s_up - s_down)
    with s the ramps' slopes there. MeasureError when the record holds no falling and rising ramp
    that both cross every level (truncated?), or a capacitance is not positive."""
    t = m._check_time(t)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if v.shape != t.shape or i.shape != t.shape:
        raise m.MeasureError("one level and one current a time point")
    slope = np.gradient(v, t)
    steep = 0.5 * np.max(np.abs(slope))
    if steep <= 0:
        raise m.MeasureError("the node is never ramped")

    def ramp(sign):
        inside = np.nonzero(sign * slope > steep)[0]
        if len(inside) == 0:
            raise m.MeasureError("no falling or no rising ramp (truncated?)")
        gaps = np.nonzero(np.diff(inside) > 1)[0]
        first = inside[:gaps[0] + 1] if len(gaps) else inside
        # one point in from each end, where the gradient mixes the ramp with its flat ends
        part = slice(first[0] + 1, first[-1])
        vx, ix, sx = v[part], i[part], slope[part]
        order = np.argsort(vx)
        vx, ix, sx = vx[order], ix[order], sx[order]
        if len(vx) < 2 or levels.min() < vx[0] or levels.max() > vx[-1]:
            raise m.MeasureError(f"a ramp spans {vx[0] if len(vx) else 0:.4g}-"
                                 f"{vx[-1] if len(vx) else 0:.4g} V, short of the levels (truncated?)")
        return np.interp(levels, vx, ix), np.interp(levels, vx, sx)

    i_down, s_down = ramp(-1)
    i_up, s_up = ramp(1)
    caps = (i_down - i_up) / (s_up - s_down)
    if np.any(caps <= 0):
        raise m.MeasureError("a capacitance from the ramps is not positive")
    return caps


def charge_between(levels, caps, low, high):
    """The charge in C that takes a node from high down to low over its capacitance curve."""
    levels = np.asarray(levels, dtype=float)
    caps = np.asarray(caps, dtype=float)
    if not (levels[0] <= low < high <= levels[-1]):
        raise m.MeasureError(f"{low:.4g}-{high:.4g} V lies outside the curve's "
                             f"{levels[0]:.4g}-{levels[-1]:.4g} V")
    inside = (levels > low) & (levels < high)
    x = np.concatenate(([low], levels[inside], [high]))
    return float(np.trapezoid(np.interp(x, levels, caps), x))


def mean_capacitance(levels, caps, low, high):
    """The capacitance curve's mean between low and high."""
    return charge_between(levels, caps, low, high) / (high - low)


def level_after(levels, caps, start, electrons):
    """The level a node falls to from start when the electrons are put on it; MeasureError when
    it would leave the curve."""
    levels = np.asarray(levels, dtype=float)
    inside = levels[levels < start]
    charges = np.array([charge_between(levels, caps, x, start) for x in inside[::-1]])
    target = electrons * m.Q_E
    if len(charges) == 0 or target > charges[-1]:
        raise m.MeasureError(f"{electrons:.0f} e- take the node below its curve")
    x = np.concatenate(([start], inside[::-1]))
    return float(np.interp(target, np.concatenate(([0.0], charges)), x))


def electrons_to_output(levels, caps, col, reset, swing, cds_gain):
    """Electrons that move the CDS output by swing, from fd's reset level, through fd's
    capacitance and the column line's curve (col on levels); MeasureError when fd would leave
    the curves first."""
    levels = np.asarray(levels, dtype=float)
    col = np.asarray(col, dtype=float)
    fall = cds_gain * (np.interp(reset, levels, col) - col)
    below = (levels < reset) & (fall >= swing)
    if not np.any(below):
        raise m.MeasureError(f"fd's curves end before the output moves {swing:.4g} V")
    order = np.argsort(fall[levels < reset])
    at = float(np.interp(swing, fall[levels < reset][order], levels[levels < reset][order]))
    return charge_between(levels, caps, at, reset) / m.Q_E


def output_curve(vo, vin, vcm, cds_gain):
    """The CDS stage's settled output against its unlimited target, from an amplifier replica's
    static transfer (its output vo against its input vin, falling): with the feedback factor
    beta = 1 / (1 + cds_gain), the amplify phase settles where the input is beta (target - vo),
    so target = vo - (vin(vo) - vin(vcm)) / beta, scaled by the gain at vcm so that the fitted
    CDS gain holds there. Returns (target, vo) over the stretch around vcm where vin falls;
    MeasureError when vcm lies outside the sweep or the stretch is too short (truncated?)."""
    vo = np.asarray(vo, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if vo.ndim != 1 or vo.shape != vin.shape or len(vo) < 5:
        raise m.MeasureError("the replica's sweep needs five or more points")
    order = np.argsort(vo)
    vo, vin = vo[order], vin[order]
    if np.any(np.diff(vo) <= 0) or not (vo[0] < vcm < vo[-1]):
        raise m.MeasureError(f"the replica's output spans {vo[0]:.4g}-{vo[-1]:.4g} V, not "
                             f"around {vcm:.4g} V, or repeats a level (truncated?)")
    falling = np.diff(vin) < 0
    k = int(np.searchsorted(vo, vcm)) - 1
    first, last = k, k
    if not falling[k]:
        raise m.MeasureError("the replica's gain is not positive at vcm")
    while first > 0 and falling[first - 1]:
        first -= 1
    while last < len(falling) - 1 and falling[last + 1]:
        last += 1
    if last - first < 4:
        raise m.MeasureError("the replica's gain is positive over too short a stretch")
    vo, vin = vo[first:last + 2], vin[first:last + 2]
    beta = 1.0 / (1.0 + cds_gain)
    # the slope at vcm from a parabola through the five points nearest to it
    near = np.argsort(np.abs(vo - vcm))[:5]
    curve = np.polyfit(vo[near] - vcm, vin[near], 2)
    gain_vcm = -1.0 / curve[1]
    target = vo - (vin - np.interp(vcm, vo, vin)) / beta
    return vcm + (target - vcm) / (1.0 + 1.0 / (beta * gain_vcm)), vo


# ---------------------------------------------------------------- CDS stage

def cds_gain(col_fall, out_rise):
    """The CDS stage's gain: the least-squares slope of the held CDS output (OUTS - OUTR) against
    the column line's fall between the SHR and SHS instants, over two or more reads."""
    x = np.asarray(col_fall, dtype=float)
    y = np.asarray(out_rise, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2 or np.ptp(x) <= 0:
        raise m.MeasureError("the CDS gain needs two or more reads of distinct column falls")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise m.MeasureError("non-finite sample")
    return float(np.polyfit(x, y, 1)[0])


def time_constant(t, v, t_step, t_end, upper=0.1, lower=0.01):
    """The first-order time constant of v's approach to its value at t_end after a step at
    t_step: a straight line fitted to log|v - final| over the part where the error lies between
    upper and lower shares of the step. MeasureError when the record does not span the window,
    fewer than five points lie in the band, or the fitted decay leaves more than a tenth of lower
    at t_end (not settled)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    final = m.value_at(t, v, t_end)
    start = m.value_at(t, v, t_step)
    step = final - start
    if step == 0:
        raise m.MeasureError("no step")
    inside = (t >= t_step) & (t <= t_end)
    tw, err = t[inside], np.abs(v[inside] - final) / abs(step)
    above = np.nonzero(err > upper)[0]
    first = int(above[-1]) + 1 if len(above) else 0
    below = np.nonzero(err[first:] < lower)[0]
    if len(below) == 0:
        raise m.MeasureError("the error never falls below the band's floor before the window ends")
    last = first + int(below[0])
    band = slice(first, last)
    if last - first < 5:
        raise m.MeasureError("fewer than five points between the band's edges")
    slope = np.polyfit(tw[band], np.log(err[band]), 1)[0]
    if slope >= 0:
        raise m.MeasureError("the error does not decay")
    tau = -1.0 / slope
    # The final value is read at t_end, so a slow approach also ends in the band there; the fit
    # must put t_end well past it.
    if upper * math.exp(-(tw[-1] - tw[first]) / tau) > lower / 10:
        raise m.MeasureError(f"not settled within the window (tau {tau:.3g} s)")
    return float(tau)


def slew_rate(t, v, t0, t1, span=20e-9):
    """The largest |dv/dt| over [t0, t1], each taken as the change over span on a uniform grid of
    span / 4; MeasureError when the record does not span the window or the window is shorter than
    two spans."""
    if t1 - t0 < 2 * span or span <= 0:
        raise m.MeasureError("the window must hold two spans")
    m.value_at(t, v, t0)
    m.value_at(t, v, t1)
    grid = np.arange(t0, t1 + span / 8, span / 4)
    grid = grid[grid <= t1]
    vg = np.interp(grid, np.asarray(t, dtype=float), np.asarray(v, dtype=float))
    return float(np.max(np.abs(vg[4:] - vg[:-4])) / span)


# ---------------------------------------------------------------- the model's reads

def read_model_rows(path, expected):
    """The model bench's output rows "mode packet outr outs" as arrays (mode, packet, outr, outs);
    MeasureError on a missing file, an unparsed line, a mode other than 0 or 1, or a row count
    other than expected."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise m.MeasureError(f"{path}: cannot read: {exc}") from exc
    rows = []
    for k, ln in enumerate(lines, start=1):
        parts = ln.split()
        if len(parts) != 4:
            raise m.MeasureError(f"{path}:{k}: {len(parts)} fields, expected 4")
        try:
            mode, packet, outr, outs = int(parts[0]), float(parts[1]), float(parts[2]), float(parts[3])
        except ValueError as exc:
            raise m.MeasureError(f"{path}:{k}: unparsed line {ln[:80]!r}") from exc
        if mode not in (0, 1) or not all(math.isfinite(x) for x in (packet, outr, outs)):
            raise m.MeasureError(f"{path}:{k}: bad row {ln[:80]!r}")
        rows.append((mode, packet, outr, outs))
    if len(rows) != expected:
        raise m.MeasureError(f"{path}: {len(rows)} rows, expected {expected} (truncated?)")
    data = np.array(rows)
    return data[:, 0].astype(int), data[:, 1], data[:, 2], data[:, 3]


def level_statistics(levels, values):
    """Mean and sample variance of values grouped by level, in rising order of level:
    (levels, means, variances, counts); MeasureError when a level has fewer than two values."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.ndim != 1 or len(levels) == 0:
        raise m.MeasureError("one level a value")
    keys = np.unique(levels)
    means, variances, counts = [], [], []
    for key in keys:
        group = values[levels == key]
        if len(group) < 2:
            raise m.MeasureError(f"level {key:g} has fewer than two reads")
        means.append(group.mean())
        variances.append(group.var(ddof=1))
        counts.append(len(group))
    return keys, np.array(means), np.array(variances), np.array(counts)


def photon_transfer_gain(means, variances):
    """Conversion gain in V/e- from a photon-transfer curve: the slope of a straight line through
    variance against mean over its unclipped points, and the line's intercept in V^2 (the read
    noise's variance, within the fit's scatter). Each point is weighted by the inverse of its
    variance, since a sample variance scatters in proportion to itself. MeasureError with fewer
    than three points, a variance that is not positive, or a slope that is not positive."""
    x = np.asarray(means, dtype=float)
    y = np.asarray(variances, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3 or np.ptp(x) <= 0:
        raise m.MeasureError("the photon-transfer fit needs three or more distinct levels")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(y <= 0):
        raise m.MeasureError("non-finite point or a variance that is not positive")
    slope, intercept = np.polyfit(x, y, 1, w=1.0 / y)
    if slope <= 0:
        raise m.MeasureError("the variance does not rise with the signal")
    return float(slope), float(intercept)


def read_noise_e(dark_cds, gain):
    """Read noise in e- rms: the sample standard deviation of dark CDS outputs over the output's
    conversion gain (V/e-); MeasureError with fewer than ten reads or a gain that is not positive."""
    d = np.asarray(dark_cds, dtype=float)
    if d.ndim != 1 or len(d) < 10 or not np.all(np.isfinite(d)):
        raise m.MeasureError("read noise needs ten or more finite dark reads")
    if gain <= 0:
        raise m.MeasureError("the conversion gain must be positive")
    return float(d.std(ddof=1) / gain)


def dynamic_range_db(full_well_e, noise_e):
    """20 log10 of full well over read noise, both in electrons."""
    if full_well_e <= 0 or noise_e <= 0:
        raise m.MeasureError("full well and read noise must be positive")
    return 20.0 * math.log10(full_well_e / noise_e)
