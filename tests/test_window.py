import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from indaq.window import kick, spread, threshold  # noqa: E402

VDD = 0.7


def step(v, at, rising=True, width=1e-3):
    out = VDD / (1 + np.exp(-(v - at) / width))
    return out if rising else VDD - out


# threshold


def test_threshold_on_a_rising_sweep():
    v = np.arange(0.15, 0.35, 0.5e-3)
    assert threshold(v, step(v, 0.2437, rising=False), VDD / 2, "fall") == pytest.approx(0.2437, abs=2e-5)


def test_threshold_on_a_falling_sweep():
    v = np.arange(0.35, 0.15, -0.5e-3)
    assert threshold(v, step(v, 0.2437, rising=False), VDD / 2, "rise") == pytest.approx(0.2437, abs=2e-5)


def test_threshold_interpolates_between_two_points():
    v = np.array([0.20, 0.21, 0.22])
    assert threshold(v, np.array([0.0, 0.0, VDD]), VDD / 2, "rise") == pytest.approx(0.215, abs=1e-12)


def test_threshold_of_the_other_edge_is_refused():
    v = np.arange(0.15, 0.35, 0.5e-3)
    with pytest.raises(ValueError, match="0 times"):
        threshold(v, step(v, 0.25), VDD / 2, "fall")


def test_threshold_refuses_two_crossings():
    v = np.arange(0.15, 0.35, 0.5e-3)
    out = step(v, 0.2, rising=True) - step(v, 0.25, rising=True) + step(v, 0.3, rising=True)
    with pytest.raises(ValueError, match="2 times"):
        threshold(v, out, VDD / 2, "rise")


@pytest.mark.parametrize("sweep, out", [
    ([0.2, 0.2, 0.3], [0, 0, 0.7]),
    ([0.2, 0.3, 0.25], [0, 0.7, 0.7]),
    ([0.2, 0.3], [0, np.nan]),
    ([0.2, 0.3, 0.4], [0, 0.7]),
    ([0.2], [0]),
])
def test_threshold_refuses_a_garbled_sweep(sweep, out):
    with pytest.raises(ValueError):
        threshold(sweep, out, VDD / 2, "rise")


def test_threshold_refuses_an_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        threshold([0.2, 0.3], [0, 0.7], VDD / 2, "up")


# spread


def test_spread_takes_three_sigma_where_it_lies_further_out():
    values = np.array([0.24, 0.25, 0.26])
    lo, hi = spread(values)
    assert lo == pytest.approx(0.25 - 0.03, abs=1e-12)
    assert hi == pytest.approx(0.25 + 0.03, abs=1e-12)


def test_spread_takes_the_outlier_where_it_lies_further_out():
    values = np.array([0.25] * 29 + [0.20])
    lo, hi = spread(values)
    assert lo == pytest.approx(0.20, abs=1e-12)
    assert hi == pytest.approx(values.mean() + 3 * values.std(ddof=1), abs=1e-12)
    assert spread(values[::-1]) == (lo, hi)


def test_spread_is_the_same_in_either_order():
    values = np.array([0.231, 0.245, 0.238, 0.226, 0.252])
    assert spread(values) == spread(values[::-1])
    lo, hi = spread(values)
    assert lo < values.min() and hi > values.max()


@pytest.mark.parametrize("values", [[0.25], [], [0.25, np.nan]])
def test_spread_refuses_too_few_or_garbled_values(values):
    with pytest.raises(ValueError):
        spread(values)


# kick


def kicked(t, at, height, slope=2e-5 / 1e-6):
    d = slope * t
    d = d + np.where(t >= at, height * np.exp(-(t - at) / 2e-9), 0.0)
    return d


def test_kick_reads_a_known_disturbance_over_the_trend():
    t = np.arange(0, 400e-9, 50e-12)
    d = kicked(t, 200e-9 + 5e-9, 0.1e-3)
    assert kick(t, d, [200e-9]) == pytest.approx(0.1e-3, rel=0.01)


def test_kick_reads_a_negative_disturbance_as_its_size():
    t = np.arange(0, 400e-9, 50e-12)
    d = kicked(t, 205e-9, -0.15e-3)
    assert kick(t, d, [200e-9]) == pytest.approx(0.15e-3, rel=0.01)


def test_kick_takes_the_larger_of_two_switches_in_either_order():
    t = np.arange(0, 700e-9, 50e-12)
    d = kicked(t, 105e-9, 0.05e-3) + kicked(t, 455e-9, 0.12e-3, slope=0)
    assert kick(t, d, [100e-9, 450e-9]) == pytest.approx(0.12e-3, rel=0.01)
    d = kicked(t, 105e-9, 0.12e-3) + kicked(t, 455e-9, 0.05e-3, slope=0)
    assert kick(t, d, [450e-9, 100e-9]) == pytest.approx(0.12e-3, rel=0.01)


def test_kick_ignores_a_disturbance_outside_the_window():
    t = np.arange(0, 700e-9, 50e-12)
    d = kicked(t, 500e-9, 1e-3)
    assert kick(t, d, [200e-9]) == pytest.approx(0.0, abs=1e-9)


def test_kick_refuses_a_window_outside_the_run():
    t = np.arange(0, 200e-9, 50e-12)
    with pytest.raises(ValueError, match="outside"):
        kick(t, np.zeros_like(t), [150e-9])
    with pytest.raises(ValueError, match="outside"):
        kick(t, np.zeros_like(t), [30e-9])


@pytest.mark.parametrize("switches", [[], [np.nan]])
def test_kick_refuses_missing_switches(switches):
    t = np.arange(0, 400e-9, 50e-12)
    with pytest.raises(ValueError):
        kick(t, np.zeros_like(t), switches)


def test_kick_refuses_garbled_waveforms():
    t = np.arange(0, 400e-9, 50e-12)
    with pytest.raises(ValueError, match="length"):
        kick(t, np.zeros(t.size - 1), [200e-9])
    with pytest.raises(ValueError, match="monotonic"):
        kick(t[::-1], np.zeros_like(t), [200e-9])
