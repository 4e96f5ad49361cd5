import numpy as np

from indaq.measure import _scalar, _series


def threshold(sweep, out, level, edge):
    """The swept input at which out crosses level once in the direction edge ("rise" or "fall").

    The sweep runs either way but strictly monotonically; the crossing is
    interpolated linearly between the two points about it. No crossing, or more
    than one in that direction, raises ValueError.
    """
    x = _series("sweep", sweep, 2)
    y = _series("out", out, 2)
    if x.size != y.size:
        raise ValueError(f"sweep and out differ in length ({x.size} and {y.size})")
    step = np.diff(x)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError("sweep is not strictly monotonic")
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    above = y > level
    turn = np.flatnonzero(above[1:] != above[:-1])
    found = [k for k in turn if above[k + 1] == (edge == "rise")]
    if len(found) != 1:
        raise ValueError(f"out crosses {level:g} {len(found)} times on its {edge}, not once")
    k = found[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def spread(values, sigmas=3.0):
    """(lowest, highest) of a figure under mismatch: the extreme sample or the mean -/+ sigmas sample
    deviations, whichever lies further out."""
    v = _series("values", values, 2)
    sigmas = _scalar("sigmas", sigmas, positive=True)
    mean, dev = v.mean(), v.std(ddof=1)
    return float(min(v.min(), mean - sigmas * dev)), float(max(v.max(), mean + sigmas * dev))


def kick(t, d, switches, before=20e-9, after=100e-9, fit=40e-9):
    """Largest disturbance of d about any switch: its deviation from the straight line fitted over the fit
    interval that ends before ahead of the switch, from before ahead of the switch to after behind it."""
    t = _series("t", t, 2)
    d = _series("d", d, 2)
    if t.size != d.size:
        raise ValueError(f"t and d differ in length ({t.size} and {d.size})")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not monotonic")
    switches = _series("switches", switches, 1)
    for name, value in (("before", before), ("after", after), ("fit", fit)):
        _scalar(name, value, positive=True)
    worst = 0.0
    for ts in switches:
        start, stop = ts - before - fit, ts + after
        if start < t[0] or stop > t[-1]:
            raise ValueError(f"the window {start:g} to {stop:g} s about the switch at {ts:g} s lies outside "
                             f"the waveform ({t[0]:g} to {t[-1]:g} s)")
        base = (t >= start) & (t <= ts - before)
        if np.count_nonzero(base) < 2:
            raise ValueError(f"fewer than two points to fit ahead of the switch at {ts:g} s")
        slope, offset = np.polyfit(t[base], d[base], 1)
        span = (t >= ts - before) & (t <= stop)
        worst = max(worst, float(np.max(np.abs(d[span] - (slope * t[span] + offset)))))
    return worst
