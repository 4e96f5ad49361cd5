import math

import numpy as np
import pytest

from model import calibration as cal
from model import transfer as tr
from model.params import Params


def table(kvco=3.6e9, curve=0.0, vdd=0.7):
    grid = vdd * np.array([0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75])
    mids = 4.0e9 * 1.05 ** np.arange(32)
    # each band: f = mid + kvco (v - vdd/2) + curve (v - vdd/2)^2, kvco scaled with the band
    ring = np.array([m + m / 6e9 * (kvco * (grid - vdd / 2) + curve * (grid - vdd / 2) ** 2) for m in mids])
    pump_grid = np.linspace(0.18, vdd - 0.18, 5)
    return Params(vdd=vdd, rscale=1.0, cscale=1.0, ring_vctrl=grid, ring_hz=ring, pump_vctrl=pump_grid,
                  pump_up={0: np.full(5, 16e-6), 31: np.full(5, 47e-6)},
                  pump_dn={0: np.full(5, 16e-6), 31: np.full(5, 47e-6)},
                  filter_r=15e3, filter_c1=5e-12, filter_c2=125e-15, pfd_reset=60e-12, quad_delay=30e-12,
                  fb_delay=40e-12)


@pytest.mark.parametrize("d, mhz, want", [(161, 400, 14), (161, 300, 25), (215, 300, 14), (297, 400, 0),
                                          (100, 400, 31), (120, 400, 25), (60, 300, 31), (0, 350, 31),
                                          (4095, 300, 0)])
def test_icp_rule(d, mhz, want):
    assert cal.icp_code(d, cal.fref_code(mhz)) == want


def test_icp_rule_rounds_like_the_quotient():
    for d in range(120, 260, 7):
        for code in range(21):
            x = cal.K_ICP / (d * cal.fref_mhz(code))
            assert cal.icp_code(d, code) == min(31, max(0, math.floor(x + 0.5) - 16))


def test_reference_codes():
    assert [cal.fref_code(m) for m in cal.REFERENCES_MHZ] == [0, 5, 10, 15, 20]
    for bad in (295, 302, 405):
        with pytest.raises(ValueError):
            cal.fref_code(bad)


def test_gain_count_of_a_linear_band():
    p = table()
    fref = 400e6
    for band in (10, 11):
        k = p.ring_hz[band, 3] / 6e9 * 3.6e9
        d = cal.gain_count(p, band, fref)
        # twice the half window is the whole window's difference, within the doubled count step
        assert abs(d - k * 0.4 * 0.7 * 64 / fref) <= 2
    mid = math.floor(p.ring(10, 0.35) * 64 / fref)
    assert cal.gain_count(p, 10, fref) == 2 * (math.floor(p.ring(10, 0.49) * 64 / fref) - mid)


def test_gain_count_takes_the_half_that_holds_the_lock_point():
    p = table(curve=6e9)
    band = 12
    mid = p.ring_hz[band, 3]
    counts = {}
    # the band 2% above and 2% below the target at mid control, in both orders
    for fref, low in ((mid / 16 / 1.02, True), (mid / 16 / 0.98, False), (mid / 16 / 1.02, True)):
        assert cal.band_count(p, band, fref) == math.floor(mid * 16 / fref)
        assert cal.lower_half(p, band, fref) is low
        tap = cal.TAP_LOW if low else cal.TAP_HIGH
        half = cal.ring_count(p, band, 0.35, fref) - cal.ring_count(p, band, tap * 0.7, fref)
        counts[low] = cal.gain_count(p, band, fref)
        assert counts[low] == 2 * abs(half)
    # a curve that steepens with vctrl counts less below mid than above
    assert counts[True] < 0.9 * counts[False]


def test_gain_count_at_target_takes_the_upper_half():
    p = table()
    band = 9
    fref = p.ring(band, 0.35) * 16 / 256
    assert cal.band_count(p, band, fref) == 256
    assert not cal.lower_half(p, band, fref)


def test_gain_count_of_a_flat_band_is_below_the_floor():
    p = table()
    p.ring_hz[5] = p.ring_hz[5, 3]
    assert cal.gain_count(p, 5, 400e6) == 0 < cal.D_MIN
    assert cal.icp_code(0, 20) == 31


def test_lock_point_on_a_curved_band():
    p = table(curve=4e9)
    band = 12
    mid = p.ring_hz[band, 3]
    for dv in (-0.12, -0.03, 0.0, 0.08):
        want = mid + mid / 6e9 * (3.6e9 * dv + 4e9 * dv**2)
        v = cal.lock_point(p, band, want)
        assert v == pytest.approx(0.35 + dv, abs=1e-6)
        _, slope = cal._local(p, band, v)
        assert slope == pytest.approx(mid / 6e9 * (3.6e9 + 8e9 * dv), rel=1e-6)
    assert cal.lock_point(p, band, p.ring_hz[band, -1] * 1.01) is None


def test_lock_point_fails_on_a_falling_band():
    p = table()
    p.ring_hz[7] = p.ring_hz[7][::-1]
    with pytest.raises(ValueError, match="does not rise"):
        cal.lock_point(p, 7, p.ring_hz[7].mean())


def test_operating_points_hold_the_crossover():
    p = table(kvco=3.6e9 * 6e9 / 6.4e9)
    points = cal.operating_points(p, delay=150e-12)
    assert {pt.fref for pt in points} == {m * 1e6 for m in cal.REFERENCES_MHZ}
    for pt in points:
        assert 0.2 <= pt.vctrl <= 0.5
        assert p.ring(pt.band, pt.vctrl) == pytest.approx(16 * pt.fref, rel=1e-3)
        assert pt.icp_a == pytest.approx((16 + pt.icp) * 1e-6, rel=1e-9)
        # the rule aims R icp kvco at 2 pi N 16.3 MHz, within the icp step and count; on the lower half the
        # correction expects the V-to-I's curve, which this straight band lacks, and aims by its own shape
        target = 2 * math.pi * 16 * cal.CROSSOVER / (15e3 * pt.kvco)
        aim = 1.0
        if pt.low:
            x = (cal.ring_count(p, pt.band, 0.35, pt.fref) - cal.MID_TARGET) / (pt.d / 2)
            aim = 1 / (1.25 - 0.5 * x)
        assert pt.icp_a / target == pytest.approx(aim, abs=0.08) or pt.icp in (0, 31)
        assert pt.bw == pytest.approx(tr.bandwidth(pt.loop))
    assert {pt.low for pt in points} == {True, False}
    bands_400 = sorted(pt.band for pt in points if pt.fref == 400e6)
    assert bands_400 == list(range(bands_400[0], bands_400[-1] + 1)) and len(bands_400) >= 3


def test_operating_points_follow_the_pump():
    p = table()
    half = table()
    half.pump_up = {c: v / 2 for c, v in p.pump_up.items()}
    half.pump_dn = {c: v / 2 for c, v in p.pump_dn.items()}
    full = min(pt.bw for pt in cal.operating_points(p, delay=150e-12))
    low = min(pt.bw for pt in cal.operating_points(half, delay=150e-12))
    assert low < 0.7 * full


def test_both_halves_within_one_count_of_the_threshold():
    p = table()
    band = 9
    mid = p.ring(band, 0.35)
    for count, want in ((255, (False,)), (256, (True, False)), (257, (True, False)), (258, (True,))):
        fref = mid * 16 / (count + 0.5)
        assert cal.band_count(p, band, fref) == count
        assert cal.halves(p, band, fref) == want
    fref = mid * 16 / 256.5
    assert {cal.gain_count(p, band, fref, low) for low in (True, False)} == {
        2 * (cal.ring_count(p, band, 0.35, fref) - cal.ring_count(p, band, 0.21, fref)),
        2 * (cal.ring_count(p, band, 0.49, fref) - cal.ring_count(p, band, 0.35, fref))}


def test_operating_points_with_both_halves_add_points_only_at_the_threshold():
    p = table(curve=6e9)
    one = cal.operating_points(p, delay=150e-12)
    both = cal.operating_points(p, delay=150e-12, both=True)
    assert {(pt.band, pt.fref, pt.low) for pt in one} <= {(pt.band, pt.fref, pt.low) for pt in both}
    for pt in both:
        if (pt.band, pt.fref) not in {(q.band, q.fref) for q in one if q.low == pt.low}:
            assert cal.band_count(p, pt.band, pt.fref) in (256, 257)


@pytest.mark.parametrize("d, mid, low, want", [
    (200, 1024, True, 250), (200, 1124, True, 150), (200, 974, True, 300), (201, 1024, True, 251),
    (200, 1124, False, 200), (176, 1100, True, 144), (100, 2000, True, 0), (4095, 0, True, 4095), (0, 1024, False, 0)])
def test_corrected_gain(d, mid, low, want):
    assert cal.corrected_gain(d, mid, low) == want


def test_corrected_gain_follows_the_lock_point():
    # a lock point further below mid (larger mid count) is on the flatter part: a smaller count, more pump current
    counts = [cal.corrected_gain(200, mid, True) for mid in (1000, 1050, 1100, 1050, 1000)]
    assert counts == [274, 224, 174, 224, 274]
    assert cal.icp_code(counts[2], 20) > cal.icp_code(counts[0], 20)


def test_secant_ratio_of_a_linear_band():
    p = table()
    fref = 400e6
    points = [pt for pt in cal.operating_points(p, 150e-12, references=(400,)) if not pt.low]
    assert points
    for pt in points:
        # on the upper half the count passes, and a straight band's gain equals its secant within the count's step
        assert pt.d_eff == pt.d
        assert cal.secant_ratio(p, pt) == pytest.approx(1.0, abs=0.02)
    half = points[0]
    # twice the count stands for twice the gain: the ratio halves
    doubled = cal.Point(**{**half.__dict__, "d_eff": 2 * half.d_eff})
    assert cal.secant_ratio(p, doubled) == pytest.approx(cal.secant_ratio(p, half) / 2)
    with pytest.raises(ValueError):
        cal.secant_ratio(p, cal.Point(**{**half.__dict__, "d_eff": 0}))


def test_correction_meets_the_curve_it_expects():
    # the gain falls by 0.4 of its mid value from mid to 0.3 vdd, near the curve that the correction's shape assumes;
    # the count's offset reads the lock point's distance 1.25 x - 0.25 x^2, so the shape is met within 4%
    p = table(kvco=3.0e9, curve=3.0e9 * 0.2 / 0.14)
    points = [pt for pt in cal.operating_points(p, 150e-12, both=True) if pt.low]
    assert len(points) >= 5 and max(pt.vctrl for pt in points) - min(pt.vctrl for pt in points) > 0.08
    for pt in points:
        assert cal.secant_ratio(p, pt) == pytest.approx(1.0, abs=0.05)
        # against the bare half's secant the gain runs from 1.25 near mid to 0.75 at 0.3 vdd
        raw = pt.kvco / (pt.d / 2 * pt.fref / cal.GAIN_CYCLES / (0.2 * p.vdd))
        assert raw == pytest.approx(1.25 - 0.5 * (0.35 - pt.vctrl) / 0.14, abs=0.03)
