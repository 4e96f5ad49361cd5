import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from indaq.quadrature import Quadrature, quadrature, worst  # noqa: E402

VDD = 0.7
PERIOD = 625e-12
EDGE = 10e-12


def square(delay, duty, cycles=5, period=PERIOD):
    """Corners of a trapezoid clock starting low, first rise centred on delay."""
    corners = [(0.0, 0.0)]
    for k in range(-1, cycles):
        rise = delay + k * period
        fall = rise + duty * period
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return [(t, v) for t, v in corners if t >= 0]


def sampled(*waves, stop=4.5 * PERIOD):
    t = np.union1d(np.arange(0, stop, 2.5e-12), [c[0] for w in waves for c in w if c[0] <= stop])
    return t, [np.interp(t, *zip(*w)) for w in waves]


def measure(skew=0.0, clk_duty=0.5, clkq_duty=0.5, cycles=2):
    t, (clk, clkq) = sampled(square(50e-12, clk_duty), square(50e-12 + PERIOD / 4 + skew, clkq_duty))
    return quadrature(t, clk, clkq, VDD / 2, 0.5 * PERIOD, cycles)


def test_known_skew_and_duty():
    result = measure(skew=3e-12, clk_duty=0.51, clkq_duty=0.49)
    assert result.period == pytest.approx([PERIOD] * 2, abs=1e-16)
    assert result.rise_deg == pytest.approx([3 / 625 * 360] * 2, abs=0.01)
    # clkq falls 3 ps late and 2% of a period early against clk's fall
    assert result.fall_deg == pytest.approx([(3 - 12.5) / 625 * 360] * 2, abs=0.01)
    assert result.clk_duty * 100 == pytest.approx([51] * 2, abs=0.01)
    assert result.clkq_duty * 100 == pytest.approx([49] * 2, abs=0.01)


def test_measures_from_start():
    result = measure(cycles=3)
    assert result.start == pytest.approx([50e-12 + k * PERIOD for k in (1, 2, 3)], abs=1e-16)


def test_late_clkq_is_positive():
    assert measure(skew=5e-12).rise_deg[0] > 2.5
    assert measure(skew=-5e-12).rise_deg[0] < -2.5
    assert measure(skew=5e-12).fall_deg[0] > 2.5


def test_period_comes_from_the_same_cycle():
    t, (clk, clkq) = sampled(square(50e-12, 0.5, period=500e-12), square(50e-12 + 125e-12, 0.5, period=500e-12))
    result = quadrature(t, clk, clkq, VDD / 2, 0.1e-9, 2)
    assert result.rise_deg == pytest.approx([0, 0], abs=0.01)


def one_cycle(rise, fall, clk_duty, clkq_duty):
    size = len(rise)
    return Quadrature(np.arange(size) * PERIOD, np.full(size, PERIOD), np.array(rise), np.array(fall),
                      np.array(clk_duty), np.array(clkq_duty))


def test_worst_in_both_orders():
    a = one_cycle([0.5, -1.5], [0.2, 0.1], [0.50, 0.49], [0.51, 0.50])
    b = one_cycle([1.0, 0.3], [-2.5, 0.4], [0.505, 0.50], [0.50, 0.515])
    for order in ({"a": a, "b": b}, {"b": b, "a": a}):
        found = worst(order)
        assert found.error_deg == -2.5 and found.error_at == ("b", "fall", 0)
        assert found.duty_min == 0.49 and found.duty_min_at == ("a", "clk", 1)
        assert found.duty_max == 0.515 and found.duty_max_at == ("b", "clkq", 1)


def test_worst_takes_the_larger_magnitude_of_either_sign():
    a = one_cycle([3.0], [0.0], [0.5], [0.5])
    b = one_cycle([-3.5], [0.0], [0.5], [0.5])
    assert worst({"a": a, "b": b}).error_deg == -3.5
    assert worst({"b": b, "a": a}).error_deg == -3.5


def test_worst_needs_results():
    with pytest.raises(ValueError):
        worst({})


def test_missing_clkq_fails():
    t, (clk,) = sampled(square(50e-12, 0.5))
    with pytest.raises(ValueError, match="clkq rises"):
        quadrature(t, clk, np.zeros_like(t), VDD / 2, 0.5 * PERIOD, 2)


def test_too_few_cycles_fail():
    with pytest.raises(ValueError, match="clk rises"):
        measure(cycles=5)


def test_run_ending_inside_clkq_cycle_fails():
    t, (clk, clkq) = sampled(square(50e-12, 0.5), square(50e-12 + PERIOD / 4, 0.5), stop=3.2 * PERIOD)
    with pytest.raises(ValueError, match="ends before"):
        quadrature(t, clk, clkq, VDD / 2, 0.5 * PERIOD, 2)


def test_glitch_fails():
    t, (clk, clkq) = sampled(square(50e-12, 0.5), square(50e-12 + PERIOD / 4, 0.5))
    clk = clk.copy()
    clk[(t > 1.2 * PERIOD) & (t < 1.22 * PERIOD)] = 0
    with pytest.raises(ValueError, match="in clk cycle"):
        quadrature(t, clk, clkq, VDD / 2, 0.5 * PERIOD, 2)


def test_garbled_waveform_fails():
    t, (clk, clkq) = sampled(square(50e-12, 0.5), square(50e-12 + PERIOD / 4, 0.5))
    with pytest.raises(ValueError):
        quadrature(t, clk, clkq[:-1], VDD / 2, 0.5 * PERIOD, 2)
    clkq = clkq.copy()
    clkq[100] = np.nan
    with pytest.raises(ValueError):
        quadrature(t, clk, clkq, VDD / 2, 0.5 * PERIOD, 2)


def test_cycles_must_be_whole():
    with pytest.raises(ValueError):
        measure(cycles=1.5)
