import re
from dataclasses import dataclass

import numpy as np

from indaq.measure import crossings, duty

# quad code unit: the difference of two readings moves 4/T of the mean per second of skew
LSB_DEG = 360 / 1024
CODE_BITS = 6
# the order of mon_seq's readings: XOR(clk, clkq), XOR(clkq, clkb), clk alone, clkq alone
READING_SELS = ("000", "011", "110", "111")
STEP_LINE = re.compile(r"^mon_seq step t_ps=(\d+) sel=([01]{3}) bit=(\d) out=([01xz]) code=(\d+)\s*$")


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name}: a code is a whole number, got {value!r}")
    if not 0 <= value < 1 << CODE_BITS:
        raise ValueError(f"{name}: code {value} outside 0 to {(1 << CODE_BITS) - 1}")
    return int(value)


def quad_code(c000, c011, c110, c111):
    """mon_seq's quad: (c000 - c011) + 2 (c110 - c111), held to a signed byte as the register holds it."""
    codes = [_code(f"c{s}", c) for s, c in zip(READING_SELS, (c000, c011, c110, c111))]
    value = codes[0] - codes[1] + 2 * (codes[2] - codes[3])
    return max(-128, min(127, value))


def reading_deg(codes):
    """Rising-edge quadrature error in degrees from the four codes by sel, positive when clkq is late."""
    missing = [s for s in READING_SELS if s not in codes]
    if missing:
        raise ValueError(f"no code for sel {', '.join(missing)}")
    return quad_code(*(codes[s] for s in READING_SELS)) * LSB_DEG


@dataclass(frozen=True)
class Reading:
    sel: str
    code: int
    t_end: float
    decisions: tuple


def parse_steps(text):
    """mon_seq's decisions, as printed by the bench's d_cosim wrapper, grouped into readings.

    Every reading is six decisions on one sel, bits 5 to 0, each keeping the bits above it;
    any other run of lines raises ValueError.
    """
    steps = []
    for line in text.splitlines():
        # ngspice's progress count is printed with no line end, so a decision may follow it on its line
        at = line.find("mon_seq step")
        if at >= 0:
            line = line[at:]
            m = STEP_LINE.match(line.strip())
            if not m:
                raise ValueError(f"cannot read the decision line {line!r}")
            if m[4] not in "01":
                raise ValueError(f"comparator output unknown at a decision: {line!r}")
            steps.append((int(m[1]) * 1e-12, m[2], int(m[3]), int(m[4]), int(m[5])))
    if not steps:
        raise ValueError("no decisions of mon_seq in the text")
    if len(steps) % CODE_BITS:
        raise ValueError(f"{len(steps)} decisions are not whole readings of {CODE_BITS}")
    readings = []
    for k in range(0, len(steps), CODE_BITS):
        group = steps[k:k + CODE_BITS]
        sel = group[0][1]
        code = 0
        for n, (t, s, bit, out, now) in enumerate(group):
            if s != sel:
                raise ValueError(f"sel changes from {sel} to {s} inside a reading at {t * 1e9:.3f} ns")
            if bit != CODE_BITS - 1 - n:
                raise ValueError(f"decision {n} of the reading on sel {sel} is on bit {bit}")
            code |= out << bit
            if now != code:
                raise ValueError(f"code {now} at {t * 1e9:.3f} ns does not follow the decisions ({code})")
        if any(t2[0] <= t1[0] for t1, t2 in zip(group, group[1:])):
            raise ValueError(f"decisions of the reading on sel {sel} are not in time order")
        readings.append(Reading(sel, code, group[-1][0], tuple(g[3] for g in group)))
    return readings


def codes_by_sel(readings, sels):
    """{sel: code} of readings that must come in the order sels, once each."""
    got = [r.sel for r in readings]
    if got != list(sels):
        raise ValueError(f"readings on sel {' '.join(got)}, expected {' '.join(sels)}")
    return {r.sel: r.code for r in readings}


def skew_deg(t, clk, clkq, level, t_start, t_stop):
    """Mean rising-edge skew of clkq against a quarter period after clk, degrees, positive when clkq is late.

    Each clk rise in the window pairs with the first clkq rise after it; returns (mean, spread).
    """
    rises = crossings(t, clk, level, "rise")
    rises_q = crossings(t, clkq, level, "rise")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < 3:
        raise ValueError(f"skew: {rises.size} clk rises in the window, need 3")
    period = np.diff(rises)
    k = np.searchsorted(rises_q, rises[:-1], side="right")
    if k.max() >= rises_q.size:
        raise ValueError("skew: no clkq rise after the last clk rise of the window")
    lag = (rises_q[k] - rises[:-1]) / period
    if np.any(lag >= 1):
        raise ValueError("skew: a clk period holds no clkq rise")
    deg = 360 * lag - 90
    return float(deg.mean()), float(deg.max() - deg.min())


def duty_pct(t, v, level, t_start, t_stop):
    """Mean duty cycle, percent, of the whole cycles that start in the window."""
    rises = crossings(t, v, level, "rise")
    d = duty(t, v, level)
    keep = (rises[:-1] >= t_start) & (rises[:-1] <= t_stop)
    if keep.sum() < 2:
        raise ValueError(f"duty: {int(keep.sum())} whole cycles in the window, need 2")
    return float(100 * d[keep].mean())


def worst_error(cases):
    """(case name, error) of the largest |reading - measured skew| over {name: (reading, measured)}."""
    if not cases:
        raise ValueError("no cases")
    worst = None
    for name, (reading, measured) in cases.items():
        reading, measured = float(reading), float(measured)
        if not (np.isfinite(reading) and np.isfinite(measured)):
            raise ValueError(f"case {name}: reading {reading} or skew {measured} is not finite")
        err = abs(reading - measured)
        if worst is None or err > worst[1]:
            worst = (name, err)
    return worst
