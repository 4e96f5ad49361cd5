import math

import numpy as np
import pytest

from model import transfer as tr

NOMINAL = dict(r=15e3, c1=5e-12, c2=125e-15, icp=25e-6, kvco=3.6e9, n=16, fref=400e6, delay=175e-12)


def second_order(icp, **extra):
    # C2 = 0 and no delay: G(s) = wn^2 (1 + s a) / s^2, the classic type-II loop
    return tr.Loop(r=15e3, c1=5e-12, c2=0.0, icp=icp, kvco=3.6e9, n=16, fref=400e12, **extra)


def classic(loop):
    wn = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    zeta = loop.a * wn / 2
    w3 = wn * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1))
    wc = math.sqrt((wn**4 * loop.a**2 + math.sqrt(wn**8 * loop.a**4 + 4 * wn**4)) / 2)
    return w3 / (2 * math.pi), wc / (2 * math.pi), math.degrees(math.atan(wc * loop.a))


@pytest.mark.parametrize("icp", [5e-6, 25e-6, 47e-6])
def test_continuous_second_order(icp):
    loop = second_order(icp)
    f3, fc, pm = classic(loop)
    assert tr.bandwidth(loop) == pytest.approx(f3, rel=1e-4)
    assert tr.crossover(loop) == pytest.approx(fc, rel=1e-4)
    assert tr.phase_margin(loop) == pytest.approx(pm, abs=0.05)
    assert tr.continuous_phase_margin(loop) == pytest.approx(pm, abs=0.01)


def test_nominal_crossover_and_margin():
    # R icp kvco = 2 pi N 13.5 MHz; C1/C2 = 40 puts the crossover near 1/sqrt(ab): 72 degrees continuous
    loop = tr.Loop(**(NOMINAL | dict(fref=400e12, delay=0.0)))
    fc = tr.crossover(loop)
    assert fc == pytest.approx(13.5e6 * 41 / 40 * 0.95, rel=0.05)
    wc = 2 * math.pi * fc
    pm = math.degrees(math.atan(wc * loop.a) - math.atan(wc * loop.b))
    assert tr.phase_margin(loop) == pytest.approx(pm, abs=0.05)
    assert pm == pytest.approx(72.2, abs=0.3)


def test_sampled_open_loop_is_the_image_sum():
    loop = tr.Loop(**NOMINAL)
    m = np.arange(-100000, 100001)
    for f in (1e6, 13e6, 90e6, 190e6):
        images = tr.forward(loop, f - m * loop.fref).sum()
        assert tr.open_loop(loop, f) == pytest.approx(images, rel=1e-5)


def test_factor_two_in_pump_current_moves_bandwidth():
    low = tr.bandwidth(tr.Loop(**(NOMINAL | dict(icp=12.5e-6))))
    mid = tr.bandwidth(tr.Loop(**NOMINAL))
    high = tr.bandwidth(tr.Loop(**(NOMINAL | dict(icp=50e-6))))
    assert 15e6 < mid < 22e6
    assert mid / low > 1.6 and high / mid > 1.6


def test_delay_takes_phase():
    base = tr.Loop(**(NOMINAL | dict(delay=0.0)))
    late = tr.Loop(**(NOMINAL | dict(delay=500e-12)))
    fc = tr.crossover(base)
    continuous = tr.continuous_phase_margin(base) - tr.continuous_phase_margin(late)
    assert continuous == pytest.approx(360 * fc * 500e-12, rel=0.05)
    # the sampler sees the proportional path's step whole at the next edge, so only the
    # integral path's share of the delay is lost
    sampled = tr.phase_margin(base) - tr.phase_margin(late)
    assert 0.3 * continuous < sampled < continuous


def test_sampling_costs_margin_near_the_reference():
    # a crossover at fref / 8 loses phase to the sampler that the continuous loop does not see
    loop = tr.Loop(**(NOMINAL | dict(fref=100e6, delay=0.0)))
    assert tr.continuous_phase_margin(loop) - tr.phase_margin(loop) > 10
    assert abs(tr.closed_loop(loop, 1e3)) == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("change", [dict(delay=2.5e-9), dict(delay=-1e-12), dict(icp=0.0), dict(c2=-1e-15),
                                    dict(kvco=-3e9)])
def test_bad_loop_fails(change):
    with pytest.raises(ValueError):
        tr.Loop(**(NOMINAL | change))
