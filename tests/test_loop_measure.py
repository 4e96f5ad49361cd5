import numpy as np
import pytest

from indaq import measure as m

TREF = 2.5e-9
TRING = TREF / 16


def ramp_clock(t, rise, high, edge, hi=0.7):
    fall = rise + high
    x = np.stack([rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2], axis=1).ravel()
    return np.interp(t, x, np.tile([0.0, hi, hi, 0.0], rise.size))


def test_edges_per_cycle_counts_sixteen():
    ref = 0.3e-9 + np.arange(11) * TREF
    ring = 0.31e-9 + np.arange(170) * TRING
    assert list(m.edges_per_cycle(ref, ring)) == [16] * 10


def test_edges_per_cycle_sees_a_missing_and_an_extra_edge():
    ref = np.arange(4) * TREF
    ring = 0.01e-9 + np.arange(48) * TRING
    ring = np.sort(np.concatenate([np.delete(ring, 20), [TREF * 2.5 + 1e-13]]))
    assert list(m.edges_per_cycle(ref, ring)) == [16, 15, 17]


def test_edges_per_cycle_edge_on_ref_belongs_to_the_later_cycle():
    ref = np.array([0.0, 1.0, 2.0])
    assert list(m.edges_per_cycle(ref, [0.0, 0.5, 1.0, 1.5])) == [2, 2]


def test_edges_per_cycle_garbled():
    with pytest.raises(ValueError, match="strictly increasing"):
        m.edges_per_cycle([2.0, 1.0, 0.0], [0.5])
    with pytest.raises(ValueError, match="NaN"):
        m.edges_per_cycle([0.0, 1.0], [np.nan])
    with pytest.raises(ValueError, match="at least 2"):
        m.edges_per_cycle([0.0], [0.5])


def test_edge_delays_known_answer():
    ro = 0.1e-9 + np.arange(64) * TRING
    clk = ro[3::4] + 60e-12
    assert np.allclose(m.edge_delays(ro, clk), 60e-12, rtol=0, atol=1e-18)
    # reversed roles measure something else: 4 ring periods less 60 ps to the next clk edge
    back = m.edge_delays(clk, ro)
    assert back.max() == pytest.approx(4 * TRING - 60e-12, abs=1e-18)
    assert back.min() == pytest.approx(TRING - 60e-12, abs=1e-18)


def test_edge_delays_drops_effects_before_the_first_cause():
    assert list(m.edge_delays([1.0, 2.0], [0.5, 1.25, 2.5])) == pytest.approx([0.25, 0.5])
    with pytest.raises(ValueError, match="no effect edge"):
        m.edge_delays([3.0], [1.0, 2.0])


def test_rise_times_of_a_ramp():
    t = np.arange(0, 10e-9, 0.1e-12)
    v = ramp_clock(t, 1e-9 + np.arange(4) * TREF, TREF / 2, 20e-12)
    got = m.rise_times(t, v, 0.2 * 0.7, 0.8 * 0.7)
    assert got.size == 4
    assert np.allclose(got, 12e-12, rtol=0, atol=1e-15)


def test_rise_times_ignores_falling_edges():
    t = np.arange(0, 10e-9, 0.1e-12)
    rise = 1e-9 + np.arange(4) * TREF
    # slow falls of 60 ps must not enter
    x = np.stack([rise - 5e-12, rise + 5e-12, rise + 1e-9 - 30e-12, rise + 1e-9 + 30e-12], axis=1).ravel()
    v = np.interp(t, x, np.tile([0.0, 0.7, 0.7, 0.0], rise.size))
    assert np.allclose(m.rise_times(t, v, 0.14, 0.56), 6e-12, rtol=0, atol=1e-15)


def test_rise_times_garbled():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError, match="must lie above"):
        m.rise_times(t, np.zeros_like(t), 0.5, 0.2)
    with pytest.raises(ValueError, match="no rising edge"):
        m.rise_times(t, np.zeros_like(t), 0.2, 0.5)


def test_overlap_widths_known_answer():
    t = np.arange(0, 10e-9, 0.1e-12)
    rise = 1e-9 + np.arange(3) * TREF
    up = ramp_clock(t, rise, 150e-12, 2e-12)
    dn = ramp_clock(t, rise + 100e-12, 100e-12, 2e-12)
    assert np.allclose(m.overlap_widths(t, up, dn, 0.35), 50e-12, rtol=0, atol=1e-15)
    assert np.allclose(m.overlap_widths(t, dn, up, 0.35), 50e-12, rtol=0, atol=1e-15)


def test_overlap_widths_none_and_garbled():
    t = np.arange(0, 10e-9, 0.1e-12)
    up = ramp_clock(t, np.array([1e-9]), 100e-12, 2e-12)
    dn = ramp_clock(t, np.array([3e-9]), 100e-12, 2e-12)
    assert m.overlap_widths(t, up, dn, 0.35).size == 0
    with pytest.raises(ValueError, match="differ in length"):
        m.overlap_widths(t, up, dn[:-1], 0.35)


def ring_points(volts, v0=0.35, f0=6.4e9, k=4.9e9, c=2e9):
    d = np.asarray(volts) - v0
    return f0 + k * d + c * d * d


def test_fit_ring_known_answer():
    volts = np.array([0.31, 0.33, 0.35, 0.37, 0.39])
    fit = m.fit_ring(volts, ring_points(volts))
    assert fit.v0 == pytest.approx(0.35)
    assert fit.coef == pytest.approx((6.4e9, 4.9e9, 2e9), rel=1e-9)
    assert fit.residual < 1e-12
    assert fit.solve(6.4e9) == pytest.approx(0.35, abs=1e-12)
    assert fit.gain(0.37) == pytest.approx(4.9e9 + 2 * 2e9 * 0.02, rel=1e-9)
    assert fit.solve(float(ring_points(0.362))) == pytest.approx(0.362, abs=1e-12)


def test_fit_ring_either_order():
    volts = np.array([0.39, 0.31, 0.37, 0.33, 0.35])
    hz = ring_points(volts) * (1 + 1e-4 * np.array([1, -1, 1, -1, 1]))
    a = m.fit_ring(volts, hz)
    b = m.fit_ring(volts[::-1], hz[::-1])
    assert a.coef == pytest.approx(b.coef, rel=1e-12)
    assert a.residual == pytest.approx(b.residual, rel=1e-9)
    assert 5e-5 < a.residual < 2e-4


def test_fit_ring_solve_outside_span():
    volts = np.array([0.31, 0.33, 0.35, 0.37, 0.39])
    fit = m.fit_ring(volts, ring_points(volts))
    with pytest.raises(ValueError, match="not reached"):
        fit.solve(8e9)


@pytest.mark.parametrize("volts, hz, match", [
    ([0.31, 0.33, 0.35], [6.2e9, 6.3e9, 6.4e9], "at least 4"),
    ([0.31, 0.33, 0.33, 0.35], [6.2e9, 6.3e9, 6.31e9, 6.4e9], "repeat"),
    ([0.31, 0.33, 0.35, 0.37], [6.4e9, 6.3e9, 6.2e9, 6.1e9], "does not rise"),
    ([0.31, 0.33, 0.35, 0.37], [6.2e9, np.nan, 6.4e9, 6.5e9], "NaN"),
    ([0.31, 0.33, 0.35, 0.37, 0.39], [6.2e9, 6.3e9, 6.4e9, 6.5e9], "differ in length"),
    ([0.31, 0.33, 0.35, 0.37], [-1.0, 6.3e9, 6.4e9, 6.5e9], "positive"),
])
def test_fit_ring_garbled(volts, hz, match):
    with pytest.raises(ValueError, match=match):
        m.fit_ring(volts, hz)


def test_pair_check_correct_loop():
    late = np.array([20, 15, 11, 8, 6]) * 1e-12
    early = -late
    res = m.pair_check(late, early, 0.3512, 0.3490)
    assert res.sign and res.converged
    assert res.gap_start == pytest.approx(40e-12)
    assert res.gap_end == pytest.approx(12e-12)
    assert res.vctrl_difference == pytest.approx(2.2e-3)


def test_pair_check_swapped_pump():
    # up and dn swapped: the late run pulls vctrl down and the gap grows
    late = np.array([20, 24, 29, 35, 42]) * 1e-12
    early = -late
    res = m.pair_check(late, early, 0.3490, 0.3512)
    assert not res.sign and not res.converged


def test_pair_check_runs_swapped_fail():
    late = np.array([20, 15, 11, 8, 6]) * 1e-12
    with pytest.raises(ValueError, match="not later"):
        m.pair_check(-late, late, 0.3490, 0.3512)


def test_pair_check_common_drift_cancels():
    # a fit error drifts both runs alike; the difference still converges
    drift = np.arange(5) * 6e-12
    late = np.array([20, 15, 11, 8, 6]) * 1e-12 + drift
    early = -np.array([20, 15, 11, 8, 6]) * 1e-12 + drift
    res = m.pair_check(late, early, 0.3479, 0.3460)
    assert res.sign and res.converged


def test_pair_check_garbled():
    with pytest.raises(ValueError, match="cycles"):
        m.pair_check([20e-12, 10e-12, 5e-12], [-20e-12, -10e-12], 0.35, 0.34)
    with pytest.raises(ValueError, match="NaN"):
        m.pair_check([20e-12, np.nan], [-20e-12, -10e-12], 0.35, 0.34)
    with pytest.raises(ValueError, match="expected a number"):
        m.pair_check([20e-12, 10e-12], [-20e-12, -10e-12], None, 0.34)
