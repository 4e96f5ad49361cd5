"""Phase transfer of the charge-pump loop with the PFD as a sampler at the reference.

Phases are fb edge times in seconds. The pump puts a charge icp * e_n into the filter at
each reference edge n, e_n the time by which fb lags the reference. The filter is R in
series with C1, both across C2:

    Z(s) = (1 + s a) / (s (C1 + C2) (1 + s b)),   a = R C1,  b = R C1 C2 / (C1 + C2)

and a charge q at t = 0 advances the fb edges, after the loop delay tau, by

    T * kvco / N * integral of v = T * q * g(t - tau),
    g(t) = K (t + (a - b) (1 - exp(-t / b))),   K = kvco / (N (C1 + C2))

(H(s) = kvco Z(s) exp(-s tau) / (N s) in Laplace form). Sampling g at the reference edges
gives the open loop, for 0 <= tau < T:

    L(z) = icp T sum_{k>=1} g(kT - tau) z^-k
         = icp T K (T z / (z - 1)^2 + (a - b - tau) / (z - 1) - (a - b) exp(tau / b) q / (z - q)),  q = exp(-T / b)

and the closed-loop transfer from reference phase to output phase, below fref / 2, is

    T_cl(f) = icp H(j 2 pi f) / (1 + L(exp(j 2 pi f T))).
"""
import math
from dataclasses import dataclass

import numpy as np

# search range of the frequency responses, Hz
LOWEST = 1e3
HIGHEST = 1e12


@dataclass(frozen=True)
class Loop:
    r: float  # filter R, Ohm
    c1: float  # filter C1, F
    c2: float  # ripple capacitor C2, F
    icp: float  # pump current, A
    kvco: float  # ring gain, Hz/V
    n: int  # ring / fref
    fref: float  # Hz
    delay: float = 0.0  # loop delay, s

    def __post_init__(self):
        for name in ("r", "c1", "icp", "kvco", "n", "fref"):
            if not getattr(self, name) > 0:
                raise ValueError(f"loop {name} must be positive, got {getattr(self, name)}")
        if self.c2 < 0:
            raise ValueError(f"loop c2 must not be negative, got {self.c2}")
        if not 0 <= self.delay < 1 / self.fref:
            raise ValueError(f"loop delay {self.delay:g} s is outside 0 to one reference period")

    @property
    def a(self):
        return self.r * self.c1

    @property
    def b(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)


def impedance(loop, s):
    return (1 + s * loop.a) / (s * (loop.c1 + loop.c2) * (1 + s * loop.b))


def forward(loop, f):
    """icp H(s): fb time advance per second of error, continuous in time."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.icp * loop.kvco * impedance(loop, s) * np.exp(-s * loop.delay) / (loop.n * s)


def open_loop(loop, f):
    """Sampled open loop L(z) at z = exp(j 2 pi f T)."""
    t = 1 / loop.fref
    zm1 = np.expm1(2j * np.pi * np.asarray(f, dtype=float) * t)
    z = 1 + zm1
    a, b, tau = loop.a, loop.b, loop.delay
    k = loop.kvco / (loop.n * (loop.c1 + loop.c2))
    out = t * z / zm1**2 + (a - b - tau) / zm1
    if b > 0:
        q = math.exp(-t / b)
        out = out - (a - b) * math.exp(tau / b) * q / (z - q)
    return loop.icp * t * k * out


def closed_loop(loop, f):
    return forward(loop, f) / (1 + open_loop(loop, f))


def _falling_through(fun, level, lo, hi, points=4000):
    """Lowest frequency in lo..hi where |fun| falls through level, by a log grid and bisection."""
    f = np.geomspace(lo, hi, points)
    mag = np.abs(fun(f))
    if mag[0] <= level:
        raise ValueError(f"|transfer| is {mag[0]:.3g} at {lo:g} Hz, already at or below {level:.3g}")
    below = np.flatnonzero(mag <= level)
    if below.size == 0:
        raise ValueError(f"|transfer| stays above {level:.3g} up to {hi:g} Hz")
    f_lo, f_hi = f[below[0] - 1], f[below[0]]
    for _ in range(60):
        mid = math.sqrt(f_lo * f_hi)
        if abs(fun(mid)) > level:
            f_lo = mid
        else:
            f_hi = mid
    return math.sqrt(f_lo * f_hi)


def bandwidth(loop):
    """Closed-loop -3 dB frequency of the sampled transfer, Hz."""
    return _falling_through(lambda f: closed_loop(loop, f), 1 / math.sqrt(2), LOWEST, loop.fref / 2)


def crossover(loop):
    """Frequency where the sampled open loop falls through unity gain, Hz."""
    return _falling_through(lambda f: open_loop(loop, f), 1.0, LOWEST, loop.fref / 2)


def _margin(fun, f_cross, lo):
    # phase of -L, unwrapped from low frequency where it is near 0, is 180 degrees plus that of L
    f = np.geomspace(lo, f_cross, 500)
    return math.degrees(np.unwrap(np.angle(-fun(f)))[-1])


def phase_margin(loop):
    """180 degrees plus the sampled open loop's phase at its crossover."""
    return _margin(lambda f: open_loop(loop, f), crossover(loop), LOWEST)


def continuous_phase_margin(loop):
    """Phase margin of icp H(s) alone, the loop without sampling."""
    f = _falling_through(lambda x: forward(loop, x), 1.0, LOWEST, HIGHEST)
    return _margin(lambda x: forward(loop, x), f, LOWEST)
