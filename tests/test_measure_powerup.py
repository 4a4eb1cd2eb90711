"""Power-up measurements."""
import numpy as np
import pytest

import measure as m


def ramp(slope=2.0, t_end=1.0, n=1001):
    t = np.linspace(0, t_end, n)
    return t, slope * t


def test_window_points_ends_and_inside():
    t = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    at = m.window_points(t, 0.15, 0.35)
    assert at.tolist() == pytest.approx([0.15, 0.2, 0.3, 0.35])


def test_window_points_truncated_raises():
    t, _ = ramp()
    with pytest.raises(m.MeasureError):
        m.window_points(t, 0.5, 1.2)
    with pytest.raises(m.MeasureError):
        m.window_points(t, 0.5, 0.5)


def test_window_max_ramp_known_slope():
    t, v = ramp(slope=2.0)
    peak, at = m.window_max(t, v, 0.2, 0.7005)
    assert peak == pytest.approx(1.401, rel=1e-9) and at == pytest.approx(0.7005)
    peak, at = m.window_max(t, -v, 0.2, 0.7)
    assert peak == pytest.approx(-0.4) and at == pytest.approx(0.2)


@pytest.mark.parametrize("heights", [(1.0, 3.0), (3.0, 1.0)])
def test_window_max_both_orders(heights):
    t = np.linspace(0, 2, 2001)
    v = heights[0] * np.exp(-((t - 0.5) / 0.05) ** 2) + heights[1] * np.exp(-((t - 1.5) / 0.05) ** 2)
    peak, at = m.window_max(t, v, 0, 2)
    assert peak == pytest.approx(3.0, rel=1e-6)
    assert at == pytest.approx(1.5 if heights[1] > heights[0] else 0.5)


def test_window_max_truncated_raises():
    t, v = ramp()
    cut = t < 0.6
    with pytest.raises(m.MeasureError):
        m.window_max(t[cut], v[cut], 0.2, 0.7)


def test_rail_offsets_ramp_known_slope():
    # v rises from 0 to the rail (2 V) over the record: the distance from the nearer rail is
    # v/2 below the middle and (2 - v)/2 above it
    t, v = ramp(slope=2.0)
    at = [0.0, 0.1, 0.25, 0.5, 0.8, 1.0]
    off = m.rail_offsets(t, v, 2.0, at)
    assert off == pytest.approx([0.0, 0.1, 0.25, 0.5, 0.2, 0.0], abs=1e-12)


def test_rail_offsets_follow_a_ramping_rail():
    # an output that follows its supply up is on its rail all along; half the supply is not
    t = np.linspace(0, 1, 1001)
    supply = 3.0 * np.clip(t / 0.5, 0, 1) + 1e-3
    assert np.max(m.rail_offsets(t, supply, supply, t)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(m.rail_offsets(t, supply / 2, supply, t)) == pytest.approx(0.5)


@pytest.mark.parametrize("order", ["rise", "fall"])
def test_rail_offsets_both_orders(order):
    t, v = ramp(slope=3.3)
    v = v if order == "rise" else 3.3 - v
    off = m.rail_offsets(t, v, 3.3, [0.05, 0.95])
    assert off == pytest.approx([0.05, 0.05])


def test_rail_offsets_truncated_or_rail_down_raises():
    t, v = ramp()
    with pytest.raises(m.MeasureError):
        m.rail_offsets(t, v, 2.0, [0.5, 1.5])
    with pytest.raises(m.MeasureError):
        m.rail_offsets(t, v, v, [0.0, 0.5])


@pytest.mark.parametrize("order", ["rise", "fall"])
def test_logic_levels_both_edges(order):
    # a 0-to-1.2 V ramp over 1 s: low below 0.12 V, high above 1.08 V, undefined between
    t, v = ramp(slope=1.2)
    if order == "fall":
        v = 1.2 - v
    at = [0.05, 0.5, 0.95]
    levels = m.logic_levels(t, v, 1.2, at)
    assert levels.tolist() == ([0, -1, 1] if order == "rise" else [1, -1, 0])
    edge = m.logic_levels(t, v, 1.2, [0.0999, 0.1001])
    assert edge.tolist() == ([0, -1] if order == "rise" else [1, -1])


def test_logic_levels_truncated_raises():
    t, v = ramp(slope=1.2)
    cut = t < 0.5
    with pytest.raises(m.MeasureError):
        m.logic_levels(t[cut], v[cut], 1.2, [0.25, 0.75])
