"""The logic's gain count and icp rule, and the loop at each band's lock point, from a parameter file."""
import math
from dataclasses import dataclass

import numpy as np

from model.transfer import Loop, bandwidth, crossover, phase_margin

RATIO = 16
ICP_BASE = 16
GAIN_CYCLES = 64
BAND_CYCLES = 16
BAND_TARGET = 256
# the gain step's count at mid control over its 64-cycle window, on target
MID_TARGET = 1024
TAP_LOW, TAP_MID, TAP_HIGH = 0.3, 0.5, 0.7
# K / (D * fref_mhz) = 16 + icp puts R icp kvco at 2 pi N 16.3 MHz (indaq_ctrl's icp_calc)
K_ICP = 1957700
CROSSOVER = 16.3e6
D_MIN = 134
# the logic's 12-bit gain register saturates
D_FULL = 4095
REFERENCES_MHZ = (300, 325, 350, 375, 400)
WINDOW_MARGIN = 0.20


def fref_mhz(code):
    return 300 + 5 * code


def fref_code(mhz):
    code, rest = divmod(mhz - 300, 5)
    if rest or not 0 <= code <= 20:
        raise ValueError(f"{mhz} MHz is no reference setting (300 to 400 MHz in 5 MHz steps)")
    return int(code)


def icp_code(d, code):
    """icp_calc: (16 + icp) = round(K / (D fref_mhz)) half up, clamped to 0..31; D = 0 gives 31."""
    p = d * fref_mhz(code)
    if p <= 0:
        return 31
    return min(31, max(0, (2 * K_ICP + p) // (2 * p) - ICP_BASE))


def ring_count(params, band, vctrl, fref):
    """Ring periods in the gain window at a fixed control voltage."""
    return math.floor(params.ring(band, vctrl) * GAIN_CYCLES / fref)


def band_count(params, band, fref):
    """The band search's count at mid control over its 16-cycle window."""
    return math.floor(params.ring(band, TAP_MID * params.vdd) * BAND_CYCLES / fref)


def lower_half(params, band, fref):
    """The gain step counts below mid when the band's mid count is above target."""
    return band_count(params, band, fref) > BAND_TARGET


def halves(params, band, fref):
    """The halves the gain step may count on; both where the mid count is within one count of the threshold."""
    count = band_count(params, band, fref)
    if count in (BAND_TARGET, BAND_TARGET + 1):
        return (True, False)
    return (count > BAND_TARGET,)


def gain_count(params, band, fref, low=None):
    """Twice the count difference over the half window that holds the lock point, or over the half given."""
    mid = ring_count(params, band, TAP_MID * params.vdd, fref)
    if low is None:
        low = lower_half(params, band, fref)
    if low:
        half = mid - ring_count(params, band, TAP_LOW * params.vdd, fref)
    else:
        half = ring_count(params, band, TAP_HIGH * params.vdd, fref) - mid
    return min(D_FULL, 2 * max(0, half))


def corrected_gain(d, mid, low):
    """gain_corr: on the lower half, d + d/4 - (mid - 1024), d/4 rounding down, clamped to 0..4095.

    With x = (mid - 1024) / (d / 2), the predicted lock point's distance below mid in half windows, the ring's gain
    there is taken as (1.25 - 0.5 x) times the lower half's secant, one shape for every corner. The upper half passes.
    """
    if not low:
        return d
    e = mid - MID_TARGET
    return min(D_FULL, max(0, d + (d >> 2) - e))


def secant_ratio(params, point):
    """The ring's gain at the lock point against the gain that the corrected count stands for."""
    if point.d_eff <= 0:
        raise ValueError(f"band {point.band}: corrected gain count {point.d_eff} stands for no gain")
    span = (TAP_MID - TAP_LOW) * params.vdd
    return point.kvco / (point.d_eff / 2 * point.fref / GAIN_CYCLES / span)


def _local(params, band, vctrl):
    """Frequency and slope at vctrl from the quadratic through the three nearest grid points."""
    grid = params.ring_vctrl
    i = int(np.clip(np.searchsorted(grid, vctrl) - 1, 0, max(grid.size - 3, 0)))
    x, y = grid[i:i + 3], params.ring_hz[band, i:i + 3]
    fit = np.polyfit(x - vctrl, y, min(2, x.size - 1))
    return fit[-1], fit[-2]


def lock_point(params, band, f_ring):
    """Control voltage where the band runs at f_ring, on the table's quadratic pieces, or None."""
    grid, f = params.ring_vctrl, params.ring_hz[band]
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"band {band}: the ring frequency does not rise with vctrl ({f})")
    if not f[0] <= f_ring <= f[-1]:
        return None
    v = float(np.interp(f_ring, f, grid))
    for _ in range(30):
        value, slope = _local(params, band, v)
        if slope <= 0:
            raise ValueError(f"band {band}: the ring gain at {v:.3f} V is {slope:g} Hz/V")
        step = (f_ring - value) / slope
        v += step
        if abs(step) < 1e-7:
            return v
    raise ValueError(f"band {band}: no lock point for {f_ring:g} Hz converged")


@dataclass
class Point:
    band: int
    fref: float
    vctrl: float
    kvco: float
    d: int
    d_eff: int
    low: bool
    icp: int
    icp_a: float
    loop: Loop
    bw: float
    fc: float
    pm: float


def operating_points(params, delay, references=REFERENCES_MHZ, both=False):
    """Every band and reference whose lock point lies inside the control window, with the icp the logic sets.

    With both, a band whose mid count is within one count of the threshold gives a point for each half.
    """
    v_low, v_high = WINDOW_MARGIN, params.vdd - WINDOW_MARGIN
    out = []
    for mhz in references:
        fref = mhz * 1e6
        code = fref_code(mhz)
        for band in range(params.ring_hz.shape[0]):
            v = lock_point(params, band, RATIO * fref)
            if v is None or not v_low <= v <= v_high:
                continue
            _, kvco = _local(params, band, v)
            mid = ring_count(params, band, TAP_MID * params.vdd, fref)
            for low in halves(params, band, fref) if both else (lower_half(params, band, fref),):
                d = gain_count(params, band, fref, low)
                d_eff = corrected_gain(d, mid, low)
                icp = icp_code(d_eff, code)
                up, dn = params.pump(icp, v)
                loop = Loop(r=params.filter_r, c1=params.filter_c1, c2=params.filter_c2, icp=(up + dn) / 2,
                            kvco=kvco, n=RATIO, fref=fref, delay=delay)
                out.append(Point(band=band, fref=fref, vctrl=v, kvco=kvco, d=d, d_eff=d_eff, low=low, icp=icp,
                                 icp_a=(up + dn) / 2, loop=loop, bw=bandwidth(loop), fc=crossover(loop),
                                 pm=phase_margin(loop)))
    return out
