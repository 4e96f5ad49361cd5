import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from indaq.monitor import step_settle, worst_settle  # noqa: E402

VDD = 0.7
LSB = VDD / 256


def one_pole(tau, v0, v1, t_step=1e-9, stop=200e-9, dt=10e-12):
    t = np.arange(0, stop, dt)
    v = np.where(t < t_step, v0, v1 + (v0 - v1) * np.exp(-(t - t_step) / tau))
    return t, v


@pytest.mark.parametrize("step_lsb", [64, 128, 256])
def test_one_pole_rising_step_settles_at_tau_ln_4n(step_lsb):
    t, v = one_pole(5e-9, 0.0, VDD)
    # a full-swing step scaled to step_lsb: the error falls to a quarter LSB of a step_lsb step
    assert step_settle(t, v, 1e-9, step_lsb, VDD, 20e-9) == pytest.approx(5e-9 * math.log(4 * step_lsb), rel=2e-3)


def test_falling_step_reads_as_the_rising_one():
    t, v = one_pole(5e-9, VDD, 0.0)
    assert step_settle(t, v, 1e-9, 64, VDD, 20e-9) == pytest.approx(5e-9 * math.log(256), rel=2e-3)


def test_a_step_of_its_own_size_needs_no_scaling():
    t, v = one_pole(4e-9, 0.30, 0.30 + 64 * LSB)
    assert step_settle(t, v, 1e-9, 64, VDD, 20e-9) == pytest.approx(4e-9 * math.log(256), rel=2e-3)


def test_twice_the_time_constant_reads_twice_the_time():
    t, v = one_pole(2.5e-9, 0.0, VDD)
    t2, v2 = one_pole(5e-9, 0.0, VDD)
    a, b = step_settle(t, v, 1e-9, 64, VDD, 20e-9), step_settle(t2, v2, 1e-9, 64, VDD, 20e-9)
    assert b / a == pytest.approx(2.0, rel=5e-3)


def test_the_step_time_is_taken_off():
    t, v = one_pole(5e-9, 0.0, VDD, t_step=11e-9)
    assert step_settle(t, v, 11e-9, 64, VDD, 20e-9) == pytest.approx(5e-9 * math.log(256), rel=2e-3)


def test_a_run_too_short_to_settle_fails():
    t, v = one_pole(5e-9, 0.0, VDD, stop=40e-9)
    with pytest.raises(ValueError, match="never settled|too short"):
        step_settle(t, v, 1e-9, 64, VDD, 10e-9)


def test_no_step_fails():
    t = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(ValueError, match="steps by"):
        step_settle(t, np.full(t.size, 0.35), 1e-9, 64, VDD, 20e-9)


@pytest.mark.parametrize("garble", ["nan", "length", "order"])
def test_garbled_waveform_fails(garble):
    t, v = one_pole(5e-9, 0.0, VDD)
    if garble == "nan":
        v[500] = np.nan
    elif garble == "length":
        v = v[:-1]
    else:
        t = t[::-1]
    with pytest.raises(ValueError):
        step_settle(t, v, 1e-9, 64, VDD, 20e-9)


def test_a_step_outside_the_waveform_fails():
    t, v = one_pole(5e-9, 0.0, VDD)
    with pytest.raises(ValueError, match="not before"):
        step_settle(t, v, 190e-9, 64, VDD, 20e-9)
    with pytest.raises(ValueError, match="not before"):
        step_settle(t, v, -1e-9, 64, VDD, 20e-9)


def test_worst_settle_takes_the_longest_in_either_order():
    assert worst_settle({"rise": 40e-9, "fall": 30e-9}) == ("rise", 40e-9)
    assert worst_settle({"fall": 30e-9, "rise": 40e-9}) == ("rise", 40e-9)


@pytest.mark.parametrize("results", [{}, {"rise": float("nan")}, {"rise": -1e-9}])
def test_worst_settle_refuses_bad_input(results):
    with pytest.raises(ValueError):
        worst_settle(results)
