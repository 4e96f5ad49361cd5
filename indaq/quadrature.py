from dataclasses import dataclass

import numpy as np

from indaq.measure import crossings


@dataclass(frozen=True)
class Quadrature:
    """Per clk cycle: clkq's rising and falling edge errors from 90 degrees and both duty cycles.

    An error is positive when clkq is late. Each cycle runs from one clk rise to the next,
    and its length is the period for both of its errors.
    """

    start: np.ndarray
    period: np.ndarray
    rise_deg: np.ndarray
    fall_deg: np.ndarray
    clk_duty: np.ndarray
    clkq_duty: np.ndarray


def _one(edges, after, before, what, cycle):
    found = edges[(edges > after) & (edges < before)]
    if found.size != 1:
        raise ValueError(f"quadrature: {found.size} {what} in clk cycle {cycle}, expected 1")
    return float(found[0])


def quadrature(t, clk, clkq, level, start, cycles):
    """Errors and duty cycles over `cycles` whole clk cycles from the first clk rise at or after start.

    Edges are the crossings of level. The clkq cycle of each clk cycle runs from clkq's
    rise inside it to clkq's next rise, so the run must hold that rise too.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")
    cycles = int(cycles)
    t = np.asarray(t, dtype=float)
    if np.shape(clk) != t.shape or np.shape(clkq) != t.shape:
        raise ValueError(f"quadrature: t, clk and clkq differ in shape ({t.shape}, {np.shape(clk)}, {np.shape(clkq)})")
    clk_rise = crossings(t, clk, level, "rise")
    clk_fall = crossings(t, clk, level, "fall")
    q_rise = crossings(t, clkq, level, "rise")
    q_fall = crossings(t, clkq, level, "fall")
    rises = clk_rise[clk_rise >= start]
    if rises.size < cycles + 1:
        raise ValueError(f"quadrature: {rises.size} clk rises after {start:g} s, "
                         f"{cycles + 1} needed for {cycles} cycles")

    out = {k: np.zeros(cycles) for k in ("period", "rise_deg", "fall_deg", "clk_duty", "clkq_duty")}
    for k in range(cycles):
        a, b = rises[k], rises[k + 1]
        period = b - a
        fall = _one(clk_fall, a, b, "clk falls", k)
        q_up = _one(q_rise, a, b, "clkq rises", k)
        later = q_rise[q_rise > q_up]
        if later.size == 0:
            raise ValueError(f"quadrature: the waveform ends before clkq's cycle {k} does")
        q_down = _one(q_fall, q_up, later[0], "clkq falls", k)
        out["period"][k] = period
        out["rise_deg"][k] = 360 * (q_up - a) / period - 90
        out["fall_deg"][k] = 360 * (q_down - fall) / period - 90
        out["clk_duty"][k] = (fall - a) / period
        out["clkq_duty"][k] = (q_down - q_up) / (later[0] - q_up)
    return Quadrature(start=rises[:cycles].copy(), **out)


@dataclass(frozen=True)
class Worst:
    """The largest error by magnitude and the extreme duty cycles over a set of runs, each with where it was found.

    error_at is (label, edge, cycle); duty_min_at and duty_max_at are (label, signal, cycle).
    """

    error_deg: float
    error_at: tuple
    duty_min: float
    duty_min_at: tuple
    duty_max: float
    duty_max_at: tuple


def worst(results):
    """Worst figures over a mapping of label to Quadrature; the first found wins a tie."""
    if not results:
        raise ValueError("worst: no results")
    error = duty_min = duty_max = None
    for label, result in results.items():
        for edge, values in (("rise", result.rise_deg), ("fall", result.fall_deg)):
            k = int(np.argmax(np.abs(values)))
            if error is None or abs(values[k]) > abs(error[0]):
                error = (float(values[k]), (label, edge, k))
        for signal, values in (("clk", result.clk_duty), ("clkq", result.clkq_duty)):
            low, high = int(np.argmin(values)), int(np.argmax(values))
            if duty_min is None or values[low] < duty_min[0]:
                duty_min = (float(values[low]), (label, signal, low))
            if duty_max is None or values[high] > duty_max[0]:
                duty_max = (float(values[high]), (label, signal, high))
    return Worst(error[0], error[1], duty_min[0], duty_min[1], duty_max[0], duty_max[1])
