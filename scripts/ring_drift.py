#!/usr/bin/env python3
"""Band drift after calibration: does a band kept at one temperature and supply
extreme still reach the target inside the vctrl window at the others, without band
tracking and with it?"""
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from indaq import measure  # noqa: E402
from indaq.kit import MODELS  # noqa: E402
from indaq.raw import read_raw  # noqa: E402
from model.params import WINDOW_HIGH_SHARE, WINDOW_LOW_SHARE  # noqa: E402

PROCESSES = {"tt": ("TT", 1.0), "ss": ("SS", 1.2), "ff": ("FF", 0.8)}
EXTREMES = ((0, 0.665), (0, 0.735), (105, 0.665), (105, 0.735))
TARGETS_GHZ = (4.8, 5.6, 6.4)
EDGE = 0.20
CODES = 32
COUNT_ERROR = 4 / 256
# band tracking: codes counted a step (TRK_REACH in rtl/ctrl_seq.sv), steps at one frequency
REACH = 5
STEPS = 4
# vc_window's worst thresholds over its mismatch seeds lie within 15 mV of the ladder's taps
MISMATCH = 0.015
# tracking variants: the present band's count kept from calibration, thresholds moved towards mid control
VARIANTS = {"track": (False, 0.0), "stored": (True, 0.0), "narrow": (False, MISMATCH), "wide": (False, -MISMATCH)}
ROUNDS = STEPS + 2
# '# ss kept bands ...' and the like: summaries that main prints among the tables
SUMMARIES = ("kept", "largest", "by", "filled")

START = 0.7e-9
SETTLE = 0.35e-9
PERIODS = 4
TMAX = 2.5e-12
STEP = 20e-12


def levels(vdd):
    grid = [0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, vdd / 2, vdd - EDGE, vdd - 0.15]
    return sorted({round(v, 4) for v in grid if v <= vdd - 0.15 + 1e-9})


def extreme_name(temp, vdd):
    return f"{temp:g}C/{vdd:.3f}V"


def _finite_positive(name, x):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a number, got {x!r}") from None
    if not math.isfinite(x) or x <= 0:
        raise ValueError(f"{name}: expected a positive finite number, got {x}")
    return x


def pick_band(table, target):
    """Band whose frequency at 0.5 x vdd is nearest target; the lower code on a tie."""
    target = _finite_positive("target", target)
    if not table:
        raise ValueError("band table is empty")
    for code in table:
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
            raise ValueError(f"band code {code!r} is not an integer 0..{CODES - 1}")
    best = None
    for code in sorted(table):
        f = _finite_positive(f"band {code} frequency", table[code])
        if best is None or abs(f - target) < best[1]:
            best = (code, abs(f - target))
    return best[0]


def vctrl_for(curve, target):
    """vctrl giving target on a measured (vctrl, f) curve, and whether it lies inside the
    measured span; outside it the end segment is extended."""
    target = _finite_positive("target", target)
    pts = sorted((float(v), _finite_positive("frequency", f)) for v, f in curve)
    if len(pts) < 2:
        raise ValueError(f"tuning curve needs two points, got {len(pts)}")
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    if not np.all(np.isfinite(v)) or np.any(np.diff(v) <= 0):
        raise ValueError("tuning curve vctrl values are not finite and distinct")
    if np.any(np.diff(f) <= 0):
        raise ValueError("tuning curve does not rise with vctrl")
    inside = f[0] <= target <= f[-1]
    if inside:
        return float(np.interp(target, f, v)), True
    i = 0 if target < f[0] else -2
    slope = (v[i + 1] - v[i]) / (f[i + 1] - f[i])
    return float(v[i] + (target - f[i]) * slope), False


def margin(vctrl, vdd, edge=EDGE):
    """Distance in V from vctrl to the nearer window edge; negative outside."""
    vctrl = float(vctrl)
    vdd = _finite_positive("vdd", vdd)
    if not math.isfinite(vctrl):
        raise ValueError(f"vctrl: not finite ({vctrl})")
    if vdd - 2 * edge <= 0:
        raise ValueError(f"vdd {vdd} leaves no window")
    return min(vctrl - edge, vdd - edge - vctrl)


def reach(curve, vdd, target, edge=EDGE):
    """Share by which the band's range over the window must grow to reach target;
    zero when target is inside."""
    target = _finite_positive("target", target)
    lo = np.interp(edge, *zip(*sorted(curve)))
    hi = np.interp(vdd - edge, *zip(*sorted(curve)))
    if target > hi:
        return target / hi - 1
    if target < lo:
        return 1 - target / lo
    return 0.0


def worst(rows, key="margin"):
    """Row with the smallest key; the first of equal rows."""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows to compare")
    for r in rows:
        if not math.isfinite(float(r[key])):
            raise ValueError(f"row {r!r}: {key} not finite")
    return min(rows, key=lambda r: r[key])


def check(pass1, pass2, targets=TARGETS_GHZ, extremes=EXTREMES):
    """Rows of the drift check for one process.

    pass1[extreme][code] is f at 0.5 x vdd in GHz; pass2[extreme][code] the
    (vctrl, f) curve of each kept band.
    """
    rows = []
    for target in targets:
        for cal in extremes:
            code = pick_band(pass1[cal], target)
            cal_error = pass1[cal][code] / target - 1
            for other in extremes:
                if other == cal:
                    continue
                if code not in pass2.get(other, {}):
                    raise ValueError(f"band {code} has no tuning curve at {extreme_name(*other)}")
                curve = pass2[other][code]
                v, inside = vctrl_for(curve, target)
                rows.append({
                    "target": target, "cal": cal, "code": code, "cal_error": cal_error,
                    "at": other, "vctrl": v, "measured": inside,
                    "margin": margin(v, other[1]),
                    "reach": reach(curve, other[1], target),
                })
    return rows


def envelope(pass1, pass2, count=COUNT_ERROR, extremes=EXTREMES, span=(min(TARGETS_GHZ), max(TARGETS_GHZ)),
             codes=None):
    """Each measured band kept at one extreme (of codes, when given) for the worst target in
    span it can be kept for: half the gap to the nearest band above or below at 0.5 x vdd,
    plus the count error."""
    rows = []
    for cal in extremes:
        mids = pass1[cal]
        for code in sorted(set(mids) & set(pass2.get(cal, {})) & (set(mids) if codes is None else set(codes))):
            f = mids[code]
            above = [g for g in mids.values() if g > f]
            below = [g for g in mids.values() if g < f]
            for side, others in ((1, above), (-1, below)):
                if not others:
                    continue
                near = min(others, key=lambda g: abs(g - f))
                target = f * (1 + side * (abs(near / f - 1) / 2 + count))
                if not span[0] <= target <= span[1]:
                    continue
                for other in extremes:
                    if other == cal or code not in pass2.get(other, {}):
                        continue
                    v, inside = vctrl_for(pass2[other][code], target)
                    rows.append({
                        "target": target, "cal": cal, "code": code,
                        "cal_error": target / f - 1, "at": other, "vctrl": v,
                        "measured": inside, "margin": margin(v, other[1]),
                        "reach": reach(pass2[other][code], other[1], target),
                    })
    return rows


class Unmeasured(KeyError):
    """A band the tracking reaches has no tuning curve at that extreme."""


def landing(mids, code, up, present=None, reach=REACH):
    """The tracking rule: the first of the next reach codes in the wanted direction whose
    frequency at 0.5 x vdd is beyond the present band's (present, as counted, by default
    mids[code]); None when there is none."""
    side = 1 if up else -1
    ref = mids[code] if present is None else _finite_positive("present", present)
    for k in range(1, reach + 1):
        c = code + side * k
        if not 0 <= c < CODES:
            return None
        if c not in mids:
            raise ValueError(f"band {c} has no frequency at 0.5 x vdd")
        if side * (_finite_positive(f"band {c} frequency", mids[c]) - ref) > 0:
            return c
    return None


def thresholds(vdd, offset=0.0):
    """vc_window's low and high thresholds at vdd, each moved offset towards mid control."""
    vdd = _finite_positive("vdd", vdd)
    low, high = WINDOW_LOW_SHARE * vdd + offset, WINDOW_HIGH_SHARE * vdd - offset
    if not 0 < low < high < vdd:
        raise ValueError(f"thresholds {low:.3f} and {high:.3f} V leave no window at {vdd} V")
    return low, high


def track(mids, curves, code, target, vdd, present=None, offset=0.0, steps=STEPS):
    """Band tracking at one extreme: while the lock vctrl for target lies beyond a threshold,
    step by the rule. The first step compares with present, the present band's frequency as
    last counted (mids[code] when counted now); each later one with the new band's count.
    Returns the final code and vctrl, the steps as (code, vctrl) and a status: ok, hunts
    (a step lands beyond the other threshold), no band (none in reach) or steps (still
    beyond after the last step)."""
    vdd = _finite_positive("vdd", vdd)
    low, high = thresholds(vdd, offset)
    if code not in curves:
        raise Unmeasured(code)
    v = vctrl_for(curves[code], target)[0]
    path = []
    while True:
        up = v > high
        if not up and v >= low:
            return code, v, path, "ok"
        if len(path) == steps:
            return code, v, path, "steps"
        new = landing(mids, code, up, present if not path else None)
        if new is None:
            return code, v, path, "no band"
        if new not in curves:
            raise Unmeasured(new)
        code, v = new, vctrl_for(curves[new], target)[0]
        path.append((code, v))
        if (v < low) if up else (v > high):
            return code, v, path, "hunts"


def tracked(row, pass1, pass2, key):
    """row with the outcome of one tracking variant at its other extreme: the stored variant
    takes the present band's count from calibration, the others count it again at the other
    extreme."""
    stored, offset = VARIANTS[key]
    other = row["at"]
    present = pass1[row["cal"]][row["code"]] if stored else None
    code, v, path, status = track(pass1[other], pass2[other], row["code"], row["target"], other[1], present,
                                  offset)
    return {f"{key}_code": code, f"{key}_vctrl": v, f"{key}_steps": path, f"{key}_status": status,
            f"{key}_margin": margin(v, other[1])}


def with_tracking(rows, pass1, pass2):
    """Rows with every tracking variant added; raises Unmeasured for a band without a curve."""
    out = []
    for r in rows:
        r = dict(r)
        for key in VARIANTS:
            r.update(tracked(r, pass1, pass2, key))
        out.append(r)
    return out


def missing(rows, pass1, pass2):
    """(extreme, code) of every band the tracking of rows reaches without a curve."""
    need = set()
    for r in rows:
        for key in VARIANTS:
            try:
                tracked(r, pass1, pass2, key)
            except Unmeasured as gap:
                need.add((r["at"], gap.args[0]))
    return need


def deck(process, temp, vdd, code, levels, dwell, tmax, wire, raw):
    model, scale = PROCESSES[process]
    pwl = [f"0 {levels[0]}"]
    t = START + dwell
    for prev, v in zip(levels, levels[1:]):
        pwl.append(f"{t:.4e} {prev} {t + STEP:.4e} {v}")
        t += SETTLE + dwell
    bits = [(code >> b) & 1 for b in range(5)]
    lines = [
        f"ring drift {process} {temp} C {vdd} V band {code}",
        f".include {MODELS.format(model)}",
        f".temp {temp}",
        f".param vdd={vdd} rscale={scale} cscale={scale} wire={wire}",
        f".include {ROOT}/build/cells/ring_vco.spice",
        f".include {ROOT}/build/cells/quad_div.spice",
        "vdd vdd 0 {vdd}",
        "ven en 0 pwl 0 0 0.1n 0 0.12n {vdd}",
        "vctl vctrl 0 pwl " + " ".join(pwl),
    ]
    lines += [f"vb{b} band{b} 0 {{{bits[b]}*vdd}}" for b in range(4, -1, -1)]
    lines += [
        "xring vdd 0 en vctrl band4 band3 band2 band1 band0 ro ring_vco",
        "xdiv vdd 0 ro qi qq quad_div",
    ]
    lines += [f"cw{i} {n} 0 {{0.15f*wire}}" for i, n in
              enumerate(["ro", "qi", "qq", "vctrl", "en", "band4", "band3", "band2", "band1", "band0"])]
    lines += [
        ".options method=trap",
        ".control",
        f"tran {tmax:.3e} {t:.4e} 0 {tmax:.3e} uic",
        f"write {raw} v(ro) v(vctrl)",
        ".endc",
        ".end",
    ]
    windows = []
    t0 = START
    for v in levels:
        windows.append((v, t0, t0 + dwell))
        t0 += dwell + SETTLE
    return "\n".join(lines) + "\n", windows, t


def frequencies(raw, vdd, windows, tstop):
    data = read_raw(raw)
    try:
        return window_frequencies(data["time"], data["v(ro)"], vdd, windows, tstop)
    except ValueError as err:
        raise RuntimeError(f"{raw}: {err}") from None


def window_frequencies(t, ro, vdd, windows, tstop):
    """f in GHz in each (vctrl, start, stop) window of a staircase run; fails on a
    short or unsettled run."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or t[-1] < tstop * 0.999:
        raise ValueError(f"run stopped at {t[-1] if t.size else 0:.4g} s of {tstop:.4g} s")
    edges = measure.crossings(t, ro, _finite_positive("vdd", vdd) / 2)
    out = []
    for v, a, b in windows:
        e = edges[(edges >= a) & (edges <= b)]
        if e.size < 4:
            raise ValueError(f"{e.size} edges at vctrl {v} V, too few")
        p = measure.periods(e)
        if p.max() / p.min() > 1.02:
            raise ValueError(f"period not settled at vctrl {v} V")
        out.append((v, float(measure.frequency(e)) * 1e-9))
    return out


def simulate(job):
    process, temp, vdd, code, lv, f_low, wire, work = job
    period = 1 / (f_low * 1e9)
    dwell = PERIODS * period + period
    tmax = min(TMAX, period / 60)
    tag = f"{process}_{temp}_{int(round(vdd * 1000))}_{code:02d}_{len(lv)}_w{wire}"
    raw = work / f"{tag}.raw"
    text, windows, tstop = deck(process, temp, vdd, code, lv, dwell, tmax, wire, raw)
    (work / f"{tag}.sp").write_text(text)
    log = work / f"{tag}.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=work, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0 or not raw.is_file():
        raise RuntimeError(f"ngspice failed on {tag} (exit {r.returncode}); see {log}")
    return job, frequencies(raw, vdd, windows, tstop)


def run_process(process, wire, work, jobs, targets):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pass1 = {e: {} for e in EXTREMES}
        todo = [(process, t, v, c, [v / 2], 2.0, wire, work) for t, v in EXTREMES for c in range(CODES)]
        for (_, t, v, c, *_), f in pool.map(simulate, todo):
            pass1[(t, v)][c] = f[0][1]
        kept = kept_codes(pass1, targets)
        pass2 = {e: {} for e in EXTREMES}
        fill(process, pass1, pass2, wire, work, pool, targets, {(e, c) for e in EXTREMES for c in kept})
    return pass1, pass2


def fill(process, pass1, pass2, wire, work, pool, targets=TARGETS_GHZ, need=None):
    """Tuning curves for need, then, a step a round, for the bands that band tracking reaches
    without one; the (extreme, code) pairs measured."""
    kept = kept_codes(pass1, targets)
    done = set()
    for _ in range(ROUNDS):
        if need is None:
            need = missing(check(pass1, pass2, targets) + envelope(pass1, pass2, codes=kept), pass1, pass2)
        if not need:
            break
        todo = [(process, t, v, c, levels(v), 0.7 * pass1[(t, v)][c], wire, work) for (t, v), c in sorted(need)]
        for (_, t, v, c, *_), f in pool.map(simulate, todo):
            pass2.setdefault((t, v), {})[c] = f
        done |= need
        need = None
    # a band still unmeasured stops the check in main, after the tables are printed
    return done


def kept_codes(pass1, targets=TARGETS_GHZ, extremes=EXTREMES):
    return sorted({pick_band(pass1[e], g) for e in extremes for g in targets})


def table(process, rows, pass2):
    out = []
    for r in rows:
        v, f = zip(*sorted(pass2[r["at"]][r["code"]]))
        lo, hi = np.interp([EDGE, r["at"][1] - EDGE], v, f)
        out.append(
            f"{process:4} {r['target']:4.1f} {extreme_name(*r['cal']):>12} {r['code']:4d} "
            f"{100 * r['cal_error']:+5.1f} {extreme_name(*r['at']):>12} "
            f"{lo:6.3f} {hi:6.3f} {r['vctrl']:6.3f}{' ' if r['measured'] else '*'} "
            f"{1000 * r['margin']:+6.0f} {100 * r['reach']:5.1f}"
        )
    return out


def drift_summary(pass2, codes, at=0.30):
    """Over codes: the ring's change at fixed vctrl for temperature, supply and both, Kvco/f at
    0.5 x vdd and the span over the window, each as (smallest, largest)."""
    def f(e, c, v):
        return float(np.interp(v, *zip(*sorted(pass2[e][c]))))
    temp, supply, both, gain, span = [], [], [], [], []
    for c in codes:
        for vdd in (0.665, 0.735):
            temp.append(f((105, vdd), c, at) / f((0, vdd), c, at) - 1)
        for t in (0, 105):
            supply.append(f((t, 0.735), c, at) / f((t, 0.665), c, at) - 1)
        both.append(f((105, 0.735), c, at) / f((0, 0.665), c, at) - 1)
        for e in EXTREMES:
            v = e[1] / 2
            gain.append((f(e, c, v + 0.025) - f(e, c, v - 0.025)) / 0.05 / f(e, c, v))
            span.append(f(e, c, e[1] - EDGE) / f(e, c, EDGE) - 1)
    return {k: (min(x), max(x)) for k, x in
            (("temperature", temp), ("supply", supply), ("both", both), ("gain", gain), ("span", span))}


def moves(rows):
    """Rows by the kind of move from the calibration extreme: temperature, supply or both."""
    out = {"temperature": [], "supply": [], "both": []}
    for r in rows:
        (t0, v0), (t1, v1) = r["cal"], r["at"]
        kind = "both" if t0 != t1 and v0 != v1 else "temperature" if t0 != t1 else "supply"
        out[kind].append(r)
    return {k: v for k, v in out.items() if v}


def track_table(process, rows):
    out = []
    for r in rows:
        text = (f"{process:4} {r['target']:5.3f} {extreme_name(*r['cal']):>12} {r['code']:4d} "
                f"{100 * r['cal_error']:+5.1f} {extreme_name(*r['at']):>12} {r['vctrl']:6.3f}")
        for key in VARIANTS:
            steps = ">".join(str(c) for c, _ in r[f"{key}_steps"]) or "-"
            text += (f" | {steps:>8} {r[f'{key}_vctrl']:6.3f} {1000 * r[f'{key}_margin']:+5.0f} "
                     f"{r[f'{key}_status']:7}")
        out.append(text)
    return out


def by_target(process, rows, bound):
    """Each target, and the envelope, under each tracking variant: over every calibration and
    other extreme, how many end between the thresholds and inside the window."""
    out = []
    groups = [(f"{t:.1f} GHz", [r for r in rows if r["target"] == t]) for t in TARGETS_GHZ] + [("envelope", bound)]
    for name, group in groups:
        if not group:
            continue
        for key in VARIANTS:
            w = worst(group, f"{key}_margin")
            out.append(f"{process} {name:8} {key:6} {len(group):3d} cases, "
                       f"{sum(r[f'{key}_status'] == 'ok' for r in group):3d} between the thresholds, "
                       f"{sum(r[f'{key}_margin'] >= 0 for r in group):3d} inside the window, "
                       f"smallest margin {1000 * w[f'{key}_margin']:+4.0f} mV, "
                       f"most steps {max(len(r[f'{key}_steps']) for r in group)}")
    return out


def dump(process, pass1, pass2):
    out = []
    for e in EXTREMES:
        out.append(f"# {process} {extreme_name(*e)} f(0.5 vdd) GHz: "
                   + " ".join(f"{c}:{pass1[e][c]:.4f}" for c in sorted(pass1[e])))
        for c in sorted(pass2[e]):
            out.append(f"# {process} {extreme_name(*e)} band {c}: "
                       + " ".join(f"{v:.4f}:{f:.4f}" for v, f in pass2[e][c]))
    return out


def _extreme(text):
    m = re.fullmatch(r"(-?\d+(?:\.\d+)?)C/(\d+\.\d+)V", text)
    if not m:
        raise ValueError(f"extreme {text!r} is not like 0C/0.665V")
    for e in EXTREMES:
        if float(m[1]) == e[0] and abs(float(m[2]) - e[1]) < 5e-4:
            return e
    raise ValueError(f"extreme {text!r} is not one of the checked extremes")


def _pairs(text, key):
    out = []
    for item in text.split():
        a, sep, b = item.partition(":")
        if not sep:
            raise ValueError(f"{item!r} is not key:value")
        out.append((key(a), _finite_positive("frequency", b)))
    if not out:
        raise ValueError("table line holds no values")
    return out


def parse_tables(lines):
    """Measured tables back from the # lines that main prints: {process: (pass1, pass2)}."""
    got = {}
    for line in lines:
        if not line.startswith("# "):
            continue
        head, sep, body = line[2:].partition(": ")
        words = head.split()
        if not sep or len(words) < 3 or words[0] not in PROCESSES:
            raise ValueError(f"garbled table line: {line.strip()!r}")
        if words[1] in SUMMARIES:
            continue
        pass1, pass2 = got.setdefault(words[0], ({}, {}))
        e = _extreme(words[1])
        if words[2:] == ["f(0.5", "vdd)", "GHz"]:
            pass1[e] = dict(_pairs(body, int))
        elif len(words) == 4 and words[2] == "band":
            pass2.setdefault(e, {})[int(words[3])] = _pairs(body, float)
        else:
            raise ValueError(f"garbled table line: {line.strip()!r}")
    if not got:
        raise ValueError("no measured tables found")
    for process, (pass1, _) in got.items():
        missing = [extreme_name(*e) for e in EXTREMES if e not in pass1]
        if missing:
            raise ValueError(f"{process}: no band table at {', '.join(missing)}")
    return got


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--process", nargs="+", default=list(PROCESSES), choices=list(PROCESSES))
    ap.add_argument("--wire", type=float, default=1)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--work", type=Path, default=Path.cwd())
    ap.add_argument("--tables", type=Path, help="check the tables printed by an earlier run, without simulating")
    ap.add_argument("--fill", action="store_true",
                    help="with --tables, measure the bands that tracking reaches without a curve and print the "
                         "tables again; --wire must be the earlier run's")
    args = ap.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        ap.error("--jobs is 1 or 2")
    # ngspice runs in the work folder, so the deck's raw file needs a path that holds there
    args.work = args.work.resolve()
    init = args.work / ".spiceinit"
    if args.fill and args.tables is None:
        ap.error("--fill needs --tables")
    if (args.tables is None or args.fill) and (not init.is_file() or "num_threads=1" not in init.read_text()):
        ap.error(f"{init} must set num_threads=1 and load the bsimcmg osdi")
    measured = parse_tables(args.tables.read_text().splitlines()) if args.tables else {}
    every = []
    for process in args.process:
        if args.tables:
            if process not in measured:
                continue
            pass1, pass2 = measured[process]
            if args.fill:
                with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                    added = fill(process, pass1, pass2, args.wire, args.work, pool)
                print(f"# {process} filled bands: " + " ".join(f"{extreme_name(*e)}:{c}" for e, c in sorted(added)))
                print("\n".join(dump(process, pass1, pass2)), flush=True)
        else:
            pass1, pass2 = run_process(process, args.wire, args.work, args.jobs, TARGETS_GHZ)
            print("\n".join(dump(process, pass1, pass2)), flush=True)
        kept = kept_codes(pass1)
        rows = check(pass1, pass2)
        print("proc  GHz   calibrated band  err%      then at  f_0.20 f_top  vctrl  margin  grow%")
        print("\n".join(table(process, rows, pass2)))
        w = worst(rows)
        print(f"{process}_worst_margin_mv = {1000 * w['margin']:.0f}")
        bound = envelope(pass1, pass2, codes=kept)
        w = worst(bound)
        print(f"{process}_envelope_margin_mv = {1000 * w['margin']:.0f}")
        print("\n".join(table(process, [w], pass2)))
        d = drift_summary(pass2, kept)
        print(f"# {process} kept bands at 0.30 V: temperature " + ", ".join(
            f"{k} {100 * lo:+.1f} to {100 * hi:+.1f}%" if k != "gain" else f"Kvco/f at 0.5 vdd {lo:.2f} to {hi:.2f} /V"
            for k, (lo, hi) in d.items()).removeprefix("temperature "))
        steps = [pass1[e][b] / pass1[e][a] - 1 for e in EXTREMES for a in kept for b in kept if b == a + 1 and a != 15]
        print(f"# {process} largest step to the next code among kept bands, seam aside: {100 * max(steps):.1f}%")
        rows = with_tracking(rows, pass1, pass2)
        bound = with_tracking(bound, pass1, pass2)
        print(f"# {process} by move: kind, worst margin in mV without tracking / with / with the stored count"
              f" / with thresholds {1000 * MISMATCH:.0f} mV nearer mid / {1000 * MISMATCH:.0f} mV further out")
        for name, group in (("targets", rows), ("envelope", bound)):
            for kind, part in moves(group).items():
                print(f"{process} {name:8} {kind:11} "
                      + " / ".join(f"{1000 * worst(part, k)[k]:+.0f}"
                                   for k in ("margin", *(f"{v}_margin" for v in VARIANTS))))
        print("proc  GHz   calibrated band  err%      then at  vctrl | "
              + " | ".join(f"{key}: steps, vctrl, margin, status" for key in VARIANTS))
        print("\n".join(track_table(process, [r for r in rows + bound if any(
            r[f"{key}_steps"] or r[f"{key}_status"] != "ok" for key in VARIANTS)])))
        print(f"# {process} by target: variant, cases, ending between the thresholds, inside the window, "
              f"smallest margin in mV, most steps")
        print("\n".join(by_target(process, rows, bound)))
        for key in VARIANTS:
            w = worst(rows, f"{key}_margin")
            print(f"{process}_{key}_margin_mv = {1000 * w[f'{key}_margin']:.0f}")
            w = worst(bound, f"{key}_margin")
            print(f"{process}_{key}_envelope_margin_mv = {1000 * w[f'{key}_margin']:.0f}")
            print(f"{process}_{key}_not_ok = {sum(r[f'{key}_status'] != 'ok' for r in rows + bound)}")
            print(f"{process}_{key}_steps_max = {max(len(r[f'{key}_steps']) for r in rows + bound)}")
        every += [dict(r, process=process) for r in rows + bound]
    w = worst([r for r in every if r["target"] in TARGETS_GHZ])
    print(f"worst_margin_mv = {1000 * w['margin']:.0f}")
    print(f"worst_case = {w['process']} {w['target']} GHz band {w['code']} "
          f"calibrated {extreme_name(*w['cal'])} at {extreme_name(*w['at'])}")
    for key in VARIANTS:
        w = worst(every, f"{key}_margin")
        print(f"{key}_worst_margin_mv = {1000 * w[f'{key}_margin']:.0f}")
        print(f"{key}_worst_case = {w['process']} {w['target']:.3f} GHz band {w['code']} "
              f"calibrated {extreme_name(*w['cal'])} at {extreme_name(*w['at'])}, {w[f'{key}_status']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
