import re
from dataclasses import dataclass

import numpy as np

from indaq.measure import crossings, duty
from indaq.netlist import logical_lines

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


SUPPLIES = ("vdd", "vss")


def _terminals(line):
    """(name, terminals, gate index or None) of a device line inside a subcircuit."""
    words = [w for w in line.split() if "=" not in w and not w.startswith(("$", ";"))]
    if not words:
        raise ValueError(f"cannot read the device line {line!r}")
    kind = words[0][0].lower()
    if kind in "nm":
        if len(words) < 6:
            raise ValueError(f"a transistor line needs four nets and a model: {line!r}")
        return words[0], [w.lower() for w in words[1:5]], 1
    if kind in "rcl":
        if len(words) < 4:
            raise ValueError(f"a two-terminal line needs two nets and a value: {line!r}")
        return words[0], [w.lower() for w in words[1:3]], None
    if kind == "x":
        return words[0], [w.lower() for w in words[1:-1]], None
    raise ValueError(f"the split reads transistors, R, C, L and instances only, not {line!r}")


def _subckt(text, cell):
    """(head words, device lines) of subcircuit cell."""
    lines = logical_lines(text)
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if start is not None:
                raise ValueError(f"subcircuit {cell} is defined twice")
            start = k
        elif words[0].lower() == ".ends" and start is not None and k > start:
            body = [ln for ln in lines[start + 1:k] if ln.split() and not ln.split()[0].startswith(("*", "$", ";"))]
            return [w for w in lines[start].split() if "=" not in w], body
    raise ValueError(f"no subcircuit {cell} in the netlist")


def split_cell(text, cell, inputs, cut, supplies=SUPPLIES):
    """The slow part of subcircuit cell: every device of the fast part removed, the cut made a port.

    The fast part is every device reached from the input nets without passing through the
    supplies, the cut or another port of the cell. Returns (subcircuit text named cell_slow,
    removed device names, fast nets). The new subcircuit's ports are the cell's, less the
    inputs, with the cut last. Raises ValueError when the cut does not separate the parts: a
    fast device on a port other than at a transistor gate, a cut the fast part does not
    drive, or a cut that carries more than one resistor and its wire capacitors afterwards.
    """
    head, body = _subckt(text, cell)
    ports = [p.lower() for p in head[2:]]
    inputs = [n.lower() for n in inputs]
    cut = cut.lower()
    supplies = {s.lower() for s in supplies}
    missing = [n for n in inputs if n not in ports]
    if missing:
        raise ValueError(f"{cell}: the fast inputs {', '.join(missing)} are not ports")
    devices = [(line, *_terminals(line)) for line in body]
    if not any(cut in nets for _, _, nets, _ in devices):
        raise ValueError(f"{cell}: the cut net {cut} is missing")
    stop = supplies | {cut} | (set(ports) - set(inputs))
    fast_nets, fast = set(inputs), set()
    grown = True
    while grown:
        grown = False
        for k, (_, name, nets, _) in enumerate(devices):
            if k not in fast and fast_nets.intersection(nets):
                fast.add(k)
                new = set(nets) - stop - fast_nets
                fast_nets |= new
                grown = True
    held = stop - supplies - {cut}
    for k in sorted(fast):
        _, name, nets, gate = devices[k]
        for n, net in enumerate(nets):
            # a fast gate may read a held control; nothing else of the fast part may reach one
            if net in held and n != gate:
                raise ValueError(f"{cell}: fast device {name} touches port {net}, so the cut at {cut} does not "
                                 f"separate the fast part")
    drivers = [devices[k][1] for k in fast if cut in devices[k][2]]
    if not drivers:
        raise ValueError(f"{cell}: no device of the fast part drives the cut net {cut}")
    kept = [d for k, d in enumerate(devices) if k not in fast]
    out = [" ".join([head[0], f"{head[1]}_slow", *[p for p in head[2:] if p.lower() not in inputs], cut])]
    out += [line for line, *_ in kept]
    out.append(f".ends {head[1]}_slow")
    slow = "\n".join(out) + "\n"
    check_split(slow, f"{head[1]}_slow", fast_nets, cut, supplies)
    return slow, [devices[k][1] for k in sorted(fast)], fast_nets


def check_split(text, cell, fast_nets, cut, supplies=SUPPLIES):
    """Fails unless no device of cell touches a fast net and the cut carries one resistor and capacitors to ground."""
    _, body = _subckt(text, cell)
    ground = [s.lower() for s in supplies if s.lower() != "vdd"]
    on_cut = []
    for line in body:
        name, nets, _ = _terminals(line)
        touched = sorted(set(nets) & {n.lower() for n in fast_nets})
        if touched:
            raise ValueError(f"{cell}: {name} touches the fast net {touched[0]} after the split")
        if cut.lower() in nets:
            on_cut.append((name, nets))
    resistors = [name for name, _ in on_cut if name[0].lower() == "r"]
    others = [name for name, nets in on_cut
              if name[0].lower() != "r" and not (name[0].lower() == "c" and set(nets) - {cut.lower()} <= set(ground))]
    if len(resistors) != 1 or others:
        raise ValueError(f"{cell}: the cut net {cut} carries {', '.join(n for n, _ in on_cut) or 'nothing'} after the "
                         f"split, not one resistor and its wire capacitors")


def _pwl_integral(t, v, a, b):
    """Exact integral from a to b of the piecewise-linear curve through (t, v)."""
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    vv = np.concatenate([[np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]])
    return float(np.sum((vv[1:] + vv[:-1]) / 2 * np.diff(tt)))


def period_means(t, v, t0, period, count):
    """Means of v over count whole periods from t0."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or np.any(np.diff(t) < 0) or t.size != v.size:
        raise ValueError("period means: the waveform is not a time series")
    if t0 < t[0] or t0 + count * period > t[-1] * (1 + 1e-9):
        raise ValueError(f"period means: {count} periods from {t0 * 1e9:.3f} ns leave the run "
                         f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    return np.array([_pwl_integral(t, v, t0 + k * period, t0 + (k + 1) * period) / period for k in range(count)])


def output_resistance(mean_v, mean_i):
    """(R, V, worst residual) of mean_v = V - R mean_i over periods, least squares: the gate's output resistance."""
    mean_v, mean_i = np.asarray(mean_v, float), np.asarray(mean_i, float)
    if mean_v.size < 3 or mean_v.size != mean_i.size:
        raise ValueError("output resistance: need the means of at least three periods")
    a = np.c_[np.ones_like(mean_i), -mean_i]
    (v, r), *_ = np.linalg.lstsq(a, mean_v, rcond=None)
    return float(r), float(v), float(np.max(np.abs(a @ [v, r] - mean_v)))


def pooled_output_resistance(groups):
    """(R, [V per group], worst residual) of mean_v = V_g - R mean_i, one V for each group and one R for all.

    groups holds (mean_v, mean_i) over the periods of each selection: one driver sources every selection,
    so its resistance is fitted from all of them at once.
    """
    groups = [(np.asarray(v, float), np.asarray(i, float)) for v, i in groups]
    if not groups or any(v.size < 3 or v.size != i.size for v, i in groups):
        raise ValueError("output resistance: need the means of at least three periods in every selection")
    rows = sum(v.size for v, _ in groups)
    a, b, k = np.zeros((rows, len(groups) + 1)), np.zeros(rows), 0
    for g, (v, i) in enumerate(groups):
        a[k:k + v.size, g] = 1.0
        a[k:k + v.size, -1] = -i
        b[k:k + v.size] = v
        k += v.size
    x, *_ = np.linalg.lstsq(a, b, rcond=None)
    return float(x[-1]), [float(v) for v in x[:-1]], float(np.max(np.abs(a @ x - b)))


def thevenin_period(t, vy, i_load, r_out, t0, period, close_tol):
    """One period from t0 of the Thevenin source v(y) + r_out i(load), as (times from t0, volts).

    Fails when the period does not close: its two ends differ by more than close_tol.
    """
    t, vy, i_load = (np.asarray(x, float) for x in (t, vy, i_load))
    if not (t.size == vy.size == i_load.size) or t.size < 2:
        raise ValueError("thevenin: the waveforms differ in length")
    if t0 < t[0] or t0 + period > t[-1] * (1 + 1e-9):
        raise ValueError(f"thevenin: the period from {t0 * 1e9:.3f} ns leaves the run")
    v = vy + r_out * i_load
    inside = (t > t0) & (t < t0 + period)
    times = np.concatenate([[0.0], t[inside] - t0, [period]])
    volts = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t0 + period, t, v)]])
    if abs(volts[-1] - volts[0]) > close_tol:
        raise ValueError(f"thevenin: the period does not close, {volts[0]:.4f} V at its start and "
                         f"{volts[-1]:.4f} V at its end")
    return times, volts


def fourier(times, volts, period, harmonics):
    """(mean, [(cos, sin) amplitude of harmonic k = 1..harmonics]) of one period given as a PWL."""
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    if times[0] != 0 or abs(times[-1] - period) > 1e-6 * period or np.any(np.diff(times) <= 0):
        raise ValueError("fourier: the times do not span one period in order")
    mean = float(np.sum((volts[1:] + volts[:-1]) / 2 * np.diff(times)) / period)
    # exact for a PWL: each segment's slope against the harmonic's integral
    terms = []
    for k in range(1, harmonics + 1):
        w = 2 * np.pi * k / period
        e = np.exp(-1j * w * times)
        slope = np.diff(volts) / np.diff(times)
        seg = (1j / w) * (volts[1:] * e[1:] - volts[:-1] * e[:-1]) + (slope / w ** 2) * (e[1:] - e[:-1])
        c = 2 * np.sum(seg) / period
        terms.append((float(c.real), float(-c.imag)))
    return mean, terms


def sel_changes(t, bits, level, merge):
    """(time, sel) of each change of the sel word given by its bit waveforms, most significant first.

    Crossings of different bits closer than merge are one change, at their mean time.
    """
    t = np.asarray(t, float)
    high = np.array([np.asarray(b, float) > level for b in bits])
    events = sorted(x for b in bits for edge in ("rise", "fall") for x in crossings(t, b, level, edge))
    groups = []
    for x in events:
        if groups and x - groups[-1][-1] < merge:
            groups[-1].append(x)
        else:
            groups.append([x])
    out = []
    for group in groups:
        k = min(np.searchsorted(t, group[-1] + merge / 2), t.size - 1)
        out.append((float(np.mean(group)), "".join("1" if h else "0" for h in high[:, k])))
    return out


def check_schedule(expected, observed, tol):
    """Fails unless the observed (time, sel) changes are the expected ones, each within tol of its time."""
    for k, ((te, se), (to, so)) in enumerate(zip(expected, observed)):
        if se != so or abs(te - to) > tol:
            raise ValueError(f"sel change {k + 1}: to {so} at {to * 1e9:.3f} ns, the RTL's timing gives "
                             f"{se} at {te * 1e9:.3f} ns")
    if len(observed) != len(expected):
        extra = (observed if len(observed) > len(expected) else expected)[min(len(observed), len(expected))]
        raise ValueError(f"{len(observed)} sel changes against {len(expected)} in the RTL's timing "
                         f"(first unmatched: {extra[1]} at {extra[0] * 1e9:.3f} ns)")


def ripple_charge(terms, period, t0):
    """The charge whose time derivative is the ripple of a Fourier series, as a function of time.

    terms are the (cos, sin) amplitudes of harmonics 1, 2, ... about t0; returns
    f(t) = sum over k of (a_k sin(k w (t - t0)) - b_k cos(k w (t - t0))) / (k w), in volt-seconds.
    """
    w = 2 * np.pi / period

    def charge(t):
        x = np.asarray(t, float) - t0
        return sum((a * np.sin(k * w * x) - b * np.cos(k * w * x)) / (k * w) for k, (a, b) in enumerate(terms, 1))
    return charge


# the ladder's code unit, a share of vdd
LSB_VDD = 1 / 256


def step_settle(t, v, t_step, step_lsb, vdd, hold):
    """Seconds from t_step until the filter settles to a quarter LSB after a step of step_lsb codes.

    v is the filter's output after a step of its input at t_step, of any size; the filter is linear, so a
    step of step_lsb codes settles when the measured step's error falls to a quarter LSB scaled by
    (measured step / step_lsb). The final value is v's mean over the last hold seconds, which must stay
    within a tenth of that band, and the settling must end before that window.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size or t.size < 3:
        raise ValueError(f"step_settle: time and voltage must be 1-D of one length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("step_settle: the waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("step_settle: time is not monotonic")
    if not step_lsb > 0 or not vdd > 0 or not hold > 0:
        raise ValueError(f"step_settle: step {step_lsb} LSB, vdd {vdd} V and hold {hold} s must be positive")
    if not t[0] < t_step < t[-1] - hold:
        raise ValueError(f"step_settle: step at {t_step:g} s is not before the final {hold:g} s of the "
                         f"waveform ({t[0]:g} to {t[-1]:g} s)")
    lsb = vdd * LSB_VDD
    tail = t >= t[-1] - hold
    final = float(np.mean(v[tail]))
    start = float(np.interp(t_step, t, v))
    measured = abs(final - start) / lsb
    if measured < step_lsb / 8:
        raise ValueError(f"step_settle: the waveform steps by {measured:.3g} LSB, too little to scale to "
                         f"{step_lsb:g} LSB")
    band = 0.25 * lsb * measured / step_lsb
    if np.ptp(v[tail]) > band / 10:
        raise ValueError(f"step_settle: v still moves {np.ptp(v[tail]) / lsb:.3g} LSB in the final {hold:g} s: "
                         f"never settled")
    err = np.abs(v - final)
    out = np.flatnonzero((err > band) & (t >= t_step))
    if out.size == 0:
        raise ValueError("step_settle: v never leaves the band after the step")
    k = out[-1]
    if k + 1 >= t.size or t[k + 1] >= t[-1] - hold:
        raise ValueError("step_settle: settles within the final window: the run is too short")
    # the band's crossing between the last sample outside and the first inside
    frac = (err[k] - band) / (err[k] - err[k + 1])
    return float(t[k] + frac * (t[k + 1] - t[k]) - t_step)


def worst_settle(results):
    """(name, seconds) of the longest settle time over {name: seconds}."""
    if not results:
        raise ValueError("no settle times")
    worst = None
    for name, seconds in results.items():
        seconds = float(seconds)
        if not np.isfinite(seconds) or seconds < 0:
            raise ValueError(f"{name}: settle time {seconds} is not a finite time")
        if worst is None or seconds > worst[1]:
            worst = (name, seconds)
    return worst
