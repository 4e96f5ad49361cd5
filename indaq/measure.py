from dataclasses import dataclass, field

import numpy as np


def _series(name, x, min_len=1):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {x.shape}")
    if x.size < min_len:
        raise ValueError(f"{name}: needs at least {min_len} values, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name}: holds NaN or infinite values")
    return x


def _scalar(name, x, positive=False):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a number, got {x!r}") from None
    if not np.isfinite(x):
        raise ValueError(f"{name}: not finite ({x})")
    if positive and x <= 0:
        raise ValueError(f"{name}: must be positive, got {x}")
    return x


def _waveform(t, v, tname="t", vname="v"):
    t = _series(tname, t, 2)
    v = _series(vname, v, 2)
    if t.size != v.size:
        raise ValueError(f"{tname} and {vname} differ in length ({t.size} and {v.size})")
    # ngspice may repeat a time point at a breakpoint, so equal steps are allowed
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{tname}: time is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError(f"{tname}: time spans no interval")
    return t, v


def _edges(name, edges, min_len=1):
    edges = _series(name, edges, min_len)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times are not strictly increasing")
    return edges


def _window(t, t_start, t_stop):
    if t_stop <= t_start:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:g} to {t_stop:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)"
        )


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples.

    Samples exactly on level take no side, so a waveform that sits on level
    crosses once, at the first sample that reaches it; one that touches level
    and turns back does not cross.
    """
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    side = np.sign(v - level)
    idx = np.flatnonzero(side)
    s = side[idx]
    before, after = (-1.0, 1.0) if edge == "rise" else (1.0, -1.0)
    k = np.flatnonzero((s[:-1] == before) & (s[1:] == after))
    i, j = idx[k], idx[k + 1]
    adjacent = j == i + 1
    dt = t[j] - t[i]
    frac = (level - v[i]) / (v[j] - v[i])
    return np.where(adjacent, t[i] + frac * dt, t[np.minimum(i + 1, t.size - 1)])


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_edges("edges", edges, 2))


def frequency(edges):
    """Mean frequency over the whole cycles between the first and last edge."""
    edges = _edges("edges", edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """fb edge nearest each ref edge minus that ref edge (positive: fb late).

    Only pairs closer than half the mean reference period are kept. Returns
    (ref_times, errors) of the paired ref edges.
    """
    ref = _edges("ref_edges", ref_edges, 2)
    fb = _edges("fb_edges", fb_edges, 1)
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)
    k = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1))
    lo = fb[k - 1]
    hi = fb[np.minimum(k, fb.size - 1)]
    nearest = np.where(np.abs(hi - ref) < np.abs(lo - ref), hi, lo)
    err = nearest - ref
    keep = np.abs(err) < half
    return ref[keep], err[keep]


def duty(t, v, level):
    """High time over period for each whole cycle, rise to next rise."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError(f"duty: needs two rising crossings of {level:g}, found {rises.size}")
    # crossings alternate, so the first fall after a rise precedes the next rise
    k = np.searchsorted(falls, rises[:-1], side="right")
    return (falls[k] - rises[:-1]) / np.diff(rises)


def sample_before(t, v, edges, lead):
    """v linearly interpolated at each edge minus lead."""
    t, v = _waveform(t, v)
    edges = _series("edges", edges, 1)
    at = edges - _scalar("lead", lead)
    if at.min() < t[0] or at.max() > t[-1]:
        raise ValueError(
            f"sample_before: sample times {at.min():g} to {at.max():g} s lie outside "
            f"the waveform ({t[0]:g} to {t[-1]:g} s)"
        )
    return np.interp(at, t, v)


@dataclass(frozen=True)
class LockResult:
    locked: bool
    spread: float
    drift: float
    offset: float
    vctrl: float
    ref_times: np.ndarray = field(repr=False)


def lock_criterion(ref_edges, fb_edges, t, vctrl, cycles=16, spread_max=2e-12, drift_max=1e-3, lead=20e-12):
    """Lock test over the last `cycles` reference cycles of a transient.

    The window is the last cycles + 1 reference edges whose pairing window
    (half a reference period each side) and vctrl sample lie inside the run.
    spread is the max - min of the fb-to-ref errors over the window, drift the
    max - min of vctrl sampled lead before each of its ref edges. A window
    edge without an fb edge within half a period gives an infinite spread
    and a NaN offset.
    offset and vctrl are the mean error and mean sampled vctrl of the window.
    """
    t, vctrl = _waveform(t, vctrl, "t", "vctrl")
    ref = _edges("ref_edges", ref_edges, 2)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")
    cycles = int(cycles)
    lead = _scalar("lead", lead)
    spread_max = _scalar("spread_max", spread_max, positive=True)
    drift_max = _scalar("drift_max", drift_max, positive=True)

    paired, err = phase_errors(ref, fb_edges)
    if paired.size < cycles + 1:
        raise ValueError(
            f"lock_criterion: {paired.size} ref edges have an fb edge within half a period, "
            f"{cycles + 1} are needed for {cycles} cycles"
        )
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)
    seen = ref[(ref + half <= t[-1]) & (ref - lead >= t[0])]
    if seen.size < cycles + 1:
        raise ValueError(
            f"lock_criterion: the run holds {seen.size} complete reference edges, "
            f"{cycles + 1} are needed for {cycles} cycles"
        )
    window = seen[-(cycles + 1):]
    hit = np.isin(window, paired)
    v = sample_before(t, vctrl, window, lead)
    drift = float(v.max() - v.min())
    if hit.all():
        e = err[np.isin(paired, window)]
        spread = float(e.max() - e.min())
        offset = float(e.mean())
    else:
        spread, offset = float("inf"), float("nan")
    locked = bool(spread < spread_max and drift < drift_max)
    return LockResult(locked, spread, drift, offset, float(v.mean()), window)


def settle_time(ref_times, errors, final, tolerance):
    """Time of the ref edge from which |error - final| stays within tolerance to the end."""
    ref_times = _edges("ref_times", ref_times, 1)
    errors = _series("errors", errors, 1)
    if errors.size != ref_times.size:
        raise ValueError(f"ref_times and errors differ in length ({ref_times.size} and {errors.size})")
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    out = np.flatnonzero(np.abs(errors - final) > tolerance)
    if out.size == 0:
        return float(ref_times[0])
    if out[-1] == errors.size - 1:
        raise ValueError(
            f"settle_time: the last error is {errors[-1]:g}, outside {final:g} +- {tolerance:g}: never settled"
        )
    return float(ref_times[out[-1] + 1])


def tone_amplitude(t, v, freq, t_start, cycles):
    """Peak amplitude of v at freq over exactly `cycles` periods from t_start."""
    t, v = _waveform(t, v)
    freq = _scalar("freq", freq, positive=True)
    t_start = _scalar("t_start", t_start)
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")
    cycles = int(cycles)
    t_stop = t_start + cycles / freq
    _window(t, t_start, t_stop)
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))
    n = cycles * max(64, -(-2 * inside // cycles))
    tk = t_start + np.arange(n) * ((t_stop - t_start) / n)
    x = np.interp(tk, t, v)
    x -= x.mean()
    bin_ = np.exp(-2j * np.pi * cycles * np.arange(n) / n)
    return float(2.0 * abs(np.dot(x, bin_)) / n)


def spur_dbc(ripple_peak_v, kvco_hz_per_v, fref_hz):
    """Reference sideband of narrow-band FM, kvco * ripple / (2 fref), in dBc.

    The sign of kvco does not matter; a zero ripple gives -inf.
    """
    ripple = _scalar("ripple_peak_v", ripple_peak_v)
    if ripple < 0:
        raise ValueError(f"ripple_peak_v: a peak amplitude cannot be negative, got {ripple}")
    kvco = abs(_scalar("kvco_hz_per_v", kvco_hz_per_v))
    if kvco == 0:
        raise ValueError("kvco_hz_per_v: is zero")
    fref = _scalar("fref_hz", fref_hz, positive=True)
    if ripple == 0:
        return float("-inf")
    return float(20.0 * np.log10(kvco * ripple / (2.0 * fref)))


def average_power(t, current, volts, t_start, t_stop):
    """Mean power delivered by a supply over t_start to t_stop, in W.

    current is the supply's ngspice branch current, i(vdd), which is negative
    while the source delivers power; the delivered power -volts * current is
    returned positive. A mean that comes out negative means the current's
    sign or the source is wrong, and raises. volts is a number or a waveform.
    """
    t, current = _waveform(t, current, "t", "current")
    if np.ndim(volts) == 0:
        volts = np.full_like(t, _scalar("volts", volts))
    else:
        t, volts = _waveform(t, volts, "t", "volts")
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    p = -np.interp(tw, t, volts) * np.interp(tw, t, current)
    mean = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tw)) / (t_stop - t_start))
    if mean < 0:
        raise ValueError(
            f"average_power: the supply absorbs {-mean:g} W on average; pass ngspice's i() "
            "of the supply source, which is negative while it delivers power"
        )
    return mean


def edges_per_cycle(ref_edges, edges):
    """Number of edges in each reference cycle, from one ref edge up to the next."""
    ref = _edges("ref_edges", ref_edges, 2)
    edges = _edges("edges", edges, 1)
    at = np.searchsorted(edges, ref, side="left")
    return np.diff(at)


def edge_delays(cause, effect):
    """Each effect edge minus the latest cause edge before it.

    Effect edges that come before the first cause edge are dropped.
    """
    cause = _edges("cause", cause, 1)
    effect = _edges("effect", effect, 1)
    k = np.searchsorted(cause, effect, side="left") - 1
    keep = k >= 0
    if not keep.any():
        raise ValueError("edge_delays: no effect edge follows a cause edge")
    return effect[keep] - cause[k[keep]]


def edge_spread(edges):
    """Latest minus earliest of several outputs' edges, pulse by pulse.

    edges holds one array of edge times for each output, the same pulses in the same order; the spread of pulse k
    is taken over the k-th edge of every output.
    """
    if len(edges) < 2:
        raise ValueError(f"edge_spread: needs the edges of at least two outputs, got {len(edges)}")
    rows = [_edges(f"edges[{i}]", e, 1) for i, e in enumerate(edges)]
    if len({r.size for r in rows}) != 1:
        raise ValueError(f"edge_spread: the outputs have {[r.size for r in rows]} edges, not one each a pulse")
    stack = np.vstack(rows)
    return stack.max(axis=0) - stack.min(axis=0)


def rise_times(t, v, lo, hi):
    """Time from the last rising crossing of lo to each rising crossing of hi."""
    lo = _scalar("lo", lo)
    hi = _scalar("hi", hi)
    if hi <= lo:
        raise ValueError(f"rise_times: hi ({hi:g}) must lie above lo ({lo:g})")
    start = crossings(t, v, lo, "rise")
    stop = crossings(t, v, hi, "rise")
    if start.size == 0 or stop.size == 0:
        raise ValueError(f"rise_times: no rising edge through {lo:g} and {hi:g}")
    return edge_delays(start, stop)


def overlap_widths(t, a, b, level):
    """Length of each interval in which both a and b lie above level."""
    t, a = _waveform(t, a, "t", "a")
    _, b = _waveform(t, b, "t", "b")
    level = _scalar("level", level)
    both = np.minimum(a, b)
    rise = crossings(t, both, level, "rise")
    fall = crossings(t, both, level, "fall")
    if rise.size == 0:
        return np.zeros(0)
    k = np.searchsorted(fall, rise, side="right")
    keep = k < fall.size
    return fall[k[keep]] - rise[keep]


@dataclass(frozen=True)
class RingFit:
    """f(v) = c0 + c1 (v - v0) + c2 (v - v0)^2, fitted by least squares over span."""

    v0: float
    coef: tuple
    span: tuple
    residual: float

    def freq(self, v):
        d = np.asarray(v, dtype=float) - self.v0
        return self.coef[0] + self.coef[1] * d + self.coef[2] * d * d

    def gain(self, v):
        return self.coef[1] + 2 * self.coef[2] * (np.asarray(v, dtype=float) - self.v0)

    def solve(self, target):
        """Control voltage inside the measured span where the fit reaches target."""
        target = _scalar("target", target, positive=True)
        c0, c1, c2 = self.coef
        roots = np.roots([c2, c1, c0 - target]) if c2 else np.array([(target - c0) / c1])
        lo, hi = self.span
        found = [r.real + self.v0 for r in np.atleast_1d(roots)
                 if abs(r.imag) < 1e-12 and lo <= r.real + self.v0 <= hi]
        if not found:
            raise ValueError(f"RingFit.solve: {target:g} Hz is not reached between {lo:g} and {hi:g} V")
        return float(min(found, key=lambda v: abs(v - self.v0)))


def fit_ring(volts, hz):
    """Quadratic fit of ring frequency against control voltage, centred on the span.

    Needs at least four distinct points, so that the residual says something,
    and a frequency that rises with the control voltage over the whole span.
    """
    volts = _series("volts", volts, 4)
    hz = _series("hz", hz, 4)
    if volts.size != hz.size:
        raise ValueError(f"volts and hz differ in length ({volts.size} and {hz.size})")
    order = np.argsort(volts)
    volts, hz = volts[order], hz[order]
    if np.any(np.diff(volts) <= 0):
        raise ValueError("fit_ring: control voltages repeat")
    if np.any(hz <= 0):
        raise ValueError("fit_ring: frequencies must be positive")
    if np.any(np.diff(hz) <= 0):
        raise ValueError("fit_ring: the frequency does not rise with the control voltage")
    v0 = 0.5 * (volts[0] + volts[-1])
    c2, c1, c0 = np.polyfit(volts - v0, hz, 2)
    fit = RingFit(float(v0), (float(c0), float(c1), float(c2)), (float(volts[0]), float(volts[-1])), 0.0)
    if np.any(fit.gain(volts) <= 0):
        raise ValueError("fit_ring: the fitted gain changes sign inside the span")
    residual = float(np.max(np.abs(fit.freq(volts) - hz) / hz))
    return RingFit(fit.v0, fit.coef, fit.span, residual)


@dataclass(frozen=True)
class PairResult:
    sign: bool
    converged: bool
    gap_start: float
    gap_end: float
    vctrl_difference: float


def pair_check(late_errors, early_errors, late_vctrl, early_vctrl):
    """Sign and convergence of two runs started with fb late and early.

    errors are fb - ref per reference cycle from the closing edge on, one
    list a run, cycle for cycle; vctrl is each run's control voltage at its
    end. The late run must end with the higher vctrl (sign), and the gap
    between the two phase errors must end smaller than it started.
    """
    late = _series("late_errors", late_errors, 2)
    early = _series("early_errors", early_errors, 2)
    if late.size != early.size:
        raise ValueError(f"pair_check: the runs hold {late.size} and {early.size} cycles")
    late_v = _scalar("late_vctrl", late_vctrl)
    early_v = _scalar("early_vctrl", early_vctrl)
    gap = late - early
    if gap[0] <= 0:
        raise ValueError(f"pair_check: the late run starts {gap[0]:g} s after the early run, not later")
    return PairResult(bool(late_v > early_v), bool(abs(gap[-1]) < gap[0]), float(gap[0]), float(gap[-1]),
                      float(late_v - early_v))


def cycle_charges(t, current, bounds):
    """Charge of current between each pair of successive bounds, by the trapezoid rule, in C.

    current is positive into the held node, so a positive charge pushes it up. Every bound must lie
    inside the waveform; a bound between samples is reached by linear interpolation.
    """
    t, current = _waveform(t, current, "t", "current")
    bounds = _edges("bounds", bounds, 2)
    _window(t, bounds[0], bounds[-1])
    grid = np.union1d(t[(t > bounds[0]) & (t < bounds[-1])], bounds)
    # a repeated breakpoint would stand two values at one time; the later one is kept
    keep = np.r_[np.diff(t) > 0, True]
    i = np.interp(grid, t[keep], current[keep])
    area = np.r_[0.0, np.cumsum(np.diff(grid) * (i[1:] + i[:-1]) / 2)]
    return np.diff(area[np.searchsorted(grid, bounds)])
