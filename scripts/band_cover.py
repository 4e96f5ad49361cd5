#!/usr/bin/env python3
"""Band search and band tracking over 4.8 to 6.4 GHz from the ring tables, across the
seam between the two current ranges: the search runs in the RTL (rtl/band_search.sv in
Icarus), the tracking rule here."""
import argparse
import itertools
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import params as pfile  # noqa: E402
from model.calibration import lock_point  # noqa: E402
from model.params import WINDOW_HIGH_SHARE, WINDOW_LOW_SHARE  # noqa: E402

BANDS = 32
SEAM = (15, 16)
TARGET = 256
# cal_fail above 15 counts, rtl/band_search.sv
TOL = 15
COUNT_ERROR = 4
ERRORS = (-COUNT_ERROR, 0, COUNT_ERROR)
SPAN = (4.8e9, 6.4e9)
GRID = 5e6
EDGE = 0.20
# vc_window's worst thresholds over its mismatch seeds lie within 15 mV of the ladder's taps
MISMATCH = 0.015
# codes counted a step, TRK_REACH in rtl/ctrl_seq.sv
REACH = 5
# tracking compares the gain step's mid counts, 64 reference cycles of 16 ring periods
TRACK_COUNTS = 1024
# a drift of 11% after lock is two to three band steps
STEPS = 3


def frequency(p, band, vctrl):
    """Band frequency at vctrl on the quadratic through the three nearest table points."""
    grid, f = p.ring_vctrl, p.ring_hz[band]
    i = int(np.clip(np.searchsorted(grid, vctrl) - 1, 0, max(grid.size - 3, 0)))
    x = grid[i:i + 3]
    return float(np.polyfit(x - vctrl, f[i:i + 3], min(2, x.size - 1))[-1])


def mids(p):
    return np.array([frequency(p, b, 0.5 * p.vdd) for b in range(BANDS)])


def window_ok(p):
    """The table's grid must run from the window's floor to its top, where lock_point looks."""
    lo, hi = p.ring_vctrl[0], p.ring_vctrl[-1]
    if abs(lo - EDGE) > 1e-3 or abs(hi - (p.vdd - EDGE)) > 1e-3:
        raise ValueError(f"ring table spans {lo:.3f} to {hi:.3f} V, not the window {EDGE} to vdd - {EDGE} V")


def targets(span=SPAN, step=GRID):
    n = int(round((span[1] - span[0]) / step))
    return span[0] + step * np.arange(n + 1)


def counts(mid, target):
    """The search's counts at mid control over 16 reference cycles, reference target / 16."""
    return np.floor(TARGET * np.asarray(mid) / target).astype(int)


def case_lines(mid, goals, errors=ERRORS):
    """One line a search: id, 32 counts, six count errors; and the (target, errors) of each id."""
    lines, index = [], []
    for target in goals:
        c = " ".join(map(str, counts(mid, target)))
        for err in itertools.product(errors, repeat=6):
            lines.append(f"{len(index)} {c} {' '.join(map(str, err))}")
            index.append((float(target), err))
    return lines, index


def run_rtl(lines, work):
    """band_search in Icarus on the case lines: {id: (band, kept_count, fail, bands counted)}."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is missing")
    work = Path(work)
    cases = work / "band_cases.txt"
    cases.write_text("\n".join(lines) + "\n")
    sim = work / "band_cover.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "rtl" / "band_search.sv"),
                    str(ROOT / "tb" / "band_cover_tb.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(sim), f"+cases={cases}"], capture_output=True, text=True,
                          timeout=1800)
    out = done.stdout.splitlines()
    errors = [x for x in out if x.startswith("error")]
    if done.returncode or errors or "end" not in out:
        raise RuntimeError(f"band_cover_tb failed: {(errors or out[-3:] or [done.stderr])[0]}")
    got = {}
    for x in out:
        if x.startswith("case "):
            try:
                w = list(map(int, x.split()[1:]))
            except ValueError:
                w = []
            if len(w) != 10:
                raise RuntimeError(f"band_cover_tb: garbled line {x!r}")
            got[w[0]] = (w[1], w[2], bool(w[3]), tuple(w[4:]))
    if len(got) != len(lines):
        raise RuntimeError(f"band_cover_tb: {len(got)} results for {len(lines)} cases")
    return got


def coverage(p, index, results):
    """Every search: no cal_fail, and the kept band's lock point for the target inside the window."""
    misses, worst_count, worst_margin, kept = [], 0, math.inf, set()
    for i, (target, err) in enumerate(index):
        band, count, fail, seen = results[i]
        kept.add(band)
        v = lock_point(p, band, target)
        off = abs(count - TARGET)
        worst_count = max(worst_count, off)
        margin = -math.inf if v is None else min(v - EDGE, p.vdd - EDGE - v)
        worst_margin = min(worst_margin, margin)
        if fail or v is None:
            misses.append({"target": target, "errors": err, "band": band, "count": count, "fail": fail,
                           "vctrl": v, "seen": seen})
    return {"searches": len(index), "misses": misses, "worst_count": worst_count,
            "worst_margin": worst_margin, "kept": sorted(kept)}


def landing(mid, band, up, reach=None, error=COUNT_ERROR, present=None):
    """Bands the tracking rule may land on from band, counting at mid control: the first of the
    next reach codes in the wanted direction whose count is beyond the present band's (present,
    its mid frequency when counted, by default now). Where a count lies within twice the count
    error of the present band's, either outcome is taken."""
    side = 1 if up else -1
    ref = mid[band] if present is None else present
    out, maybe = [], True
    for k in range(1, (REACH if reach is None else reach) + 1):
        c = band + side * k
        if not 0 <= c < BANDS:
            break
        gap = TRACK_COUNTS * (mid[c] / ref - 1) * side
        if gap > 2 * error:
            out.append(c)
            maybe = False
            break
        if gap > -2 * error:
            out.append(c)
    if maybe:
        out.append(None)
    return out


def nearest(mid, band, up):
    side = 1 if up else -1
    beyond = [c for c in range(BANDS) if c != band and side * (mid[c] - mid[band]) > 0]
    if not beyond:
        return None
    return min(beyond, key=lambda c: abs(mid[c] - mid[band]))


def thresholds(p, offset=0.0):
    """vc_window's low and high thresholds at the table's vdd, each moved offset towards mid control."""
    low, high = WINDOW_LOW_SHARE * p.vdd + offset, WINDOW_HIGH_SHARE * p.vdd - offset
    if not EDGE < low < high < p.vdd - EDGE:
        raise ValueError(f"thresholds {low:.3f} and {high:.3f} V do not lie in order inside the window")
    return low, high


def trip_point(up, th):
    return th[1] if up else th[0]


def beyond(v, up, th):
    return v > th[1] if up else v < th[0]


def chains(p, mid, band, up, th=None, error=COUNT_ERROR, depth=REACH):
    """From a trip at the threshold in band, every sequence of steps the rule may take at the
    trip's frequency: a landing beyond the same threshold but inside the window steps again.
    Each chain is a list of (band, lock vctrl or None outside the window); None for no band."""
    th = thresholds(p) if th is None else th
    f = frequency(p, band, trip_point(up, th))
    done = []

    def walk(b, path):
        for new in landing(mid, b, up, error=error):
            if new is None:
                done.append(path + [(None, None)])
                continue
            v = lock_point(p, new, f)
            step = path + [(new, v)]
            if v is not None and beyond(v, up, th) and len(step) <= depth:
                walk(new, step)
            else:
                done.append(step)

    walk(band, [(band, trip_point(up, th))])
    return done


def outcome(chain, up, th):
    band, v = chain[-1]
    if band is None:
        return "end band" if len(chain) == 2 and chain[0][0] in (0, BANDS - 1) else "no band"
    if v is None:
        return "outside"
    if beyond(v, not up, th):
        return "hunts"
    if beyond(v, up, th):
        return "beyond"
    return "ok"


def in_use(p, kept, error=COUNT_ERROR, depth=STEPS):
    """The bands the search keeps and every band the rule reaches from them in up to depth
    steps either way, on any chain the count error allows."""
    mid = mids(p)
    found, edge = set(kept), set(kept)
    for _ in range(depth):
        nxt = set()
        for band in edge:
            for up in (True, False):
                nxt |= {b for b in landing(mid, band, up, error=error) if b is not None}
        edge = nxt - found
        found |= nxt
    return sorted(found)


def tracking(p, kept, offset=0.0, error=COUNT_ERROR):
    """Each band in use and direction: the chain with exact counts and every chain the count
    error allows, with the band nearest in frequency and each chain's outcome, at the
    thresholds moved offset towards mid control."""
    mid = mids(p)
    th = thresholds(p, offset)
    rows = []
    for band in in_use(p, kept, error):
        for up in (True, False):
            exact = chains(p, mid, band, up, th, error=0)
            if len(exact) != 1:
                raise RuntimeError(f"band {band}: exact counts gave {len(exact)} chains")
            for chain in [exact[0]] + [c for c in chains(p, mid, band, up, th, error) if c != exact[0]]:
                first, v1 = chain[1]
                rows.append({"band": band, "up": up, "chain": chain, "exact": chain is exact[0],
                             "nearest": nearest(mid, band, up), "first": first,
                             "step": None if v1 is None else v1 - chain[0][1],
                             "outcome": outcome(chain, up, th)})
    return rows


def largest(rows):
    """Row with the largest first step in vctrl; the first of equal rows."""
    rows = [r for r in rows if r["step"] is not None]
    if not rows:
        raise ValueError("no band step to compare")
    return max(rows, key=lambda r: abs(r["step"]))


def ring_log(path):
    """f at 0.20 V and vdd - 0.20 V of every band from a ring bench log, in Hz."""
    found = {}
    for line in Path(path).read_text().splitlines():
        m = re.fullmatch(r"band (\d+) vlow (\S+) vhigh (\S+) GHz", line.strip())
        if m:
            found[int(m[1])] = (float(m[2]) * 1e9, float(m[3]) * 1e9)
    missing = [b for b in range(BANDS) if b not in found]
    if missing:
        raise ValueError(f"{path}: no ring bench figures for band {', '.join(map(str, missing))}")
    if not all(math.isfinite(x) and x > 0 for pair in found.values() for x in pair):
        raise ValueError(f"{path}: a band frequency is not a positive number")
    return np.array([found[b] for b in range(BANDS)])


def seam(p):
    lo, hi = SEAM
    return [p.ring_hz[hi, 0] / p.ring_hz[lo, 0] - 1,
            frequency(p, hi, 0.5 * p.vdd) / frequency(p, lo, 0.5 * p.vdd) - 1,
            p.ring_hz[hi, -1] / p.ring_hz[lo, -1] - 1]


def label(p, path=None):
    """The run point's folder name where it names the corner (signoff sim's ss_temp_0_wire_1.0),
    else the corner and wire of the file's first line."""
    point = Path(path).parent.name if path else ""
    if p.corner and point.startswith(p.corner + "_"):
        return point.replace(".0", "")
    return f"{p.corner or 'corner'}_wire_{p.wire or '1'}"


def row_line(r):
    trip = r["chain"][0][1]
    steps = " ".join(f"{b}:{'out' if v is None else f'{v:.3f}'}" if b is not None else "none"
                     for b, v in r["chain"][1:])
    st = "     -" if r["step"] is None else f"{1000 * r['step']:+6.0f}"
    near = "-" if r["nearest"] is None else str(r["nearest"])
    return (f"  {r['band']:4d} {'up' if r['up'] else 'dn':>3} {'yes' if r['exact'] else 'no':>6} {near:>7} "
            f"{trip:6.3f}  {steps:<30} {st:>8}  {r['outcome']}")


def direction(r):
    return f"band {r['band']} {'up' if r['up'] else 'down'} to {r['first']}"


def report(p, cover, spread, bench=None, path=None):
    """The check's lines for one table; spread holds the tracking rows at each threshold
    offset, 0 for the ladder's taps."""
    name = tag = label(p, path)
    rows = spread[0.0]
    low, high = thresholds(p)
    out = [f"{name}: vdd {p.vdd:g} V, thresholds {low:.3f} and {high:.3f} V "
           f"({WINDOW_LOW_SHARE:g} and {WINDOW_HIGH_SHARE:g} x vdd), {1000 * MISMATCH:.0f} mV either way under "
           f"mismatch, tracking counts up to {REACH} codes a step"]
    s = seam(p)
    out.append(f"  seam 15 to 16: {100 * s[0]:+.1f}% at {EDGE:.2f} V, {100 * s[1]:+.1f}% at mid, "
               f"{100 * s[2]:+.1f}% at vdd - {EDGE:.2f} V (model bench table)")
    if bench is not None:
        dev = np.abs(bench / p.ring_hz[:, [0, -1]] - 1).max()
        b = bench
        out.append(f"  ring bench: seam {100 * (b[16, 0] / b[15, 0] - 1):+.1f}% at {EDGE:.2f} V, "
                   f"{100 * (b[16, 1] / b[15, 1] - 1):+.1f}% at the top; table ends within {100 * dev:.2f}% of it")
    m = cover["misses"]
    out.append(f"  search: {cover['searches']} searches ({cover['searches'] // 3 ** 6} targets x 3^6 count errors), "
               f"{sum(x['fail'] for x in m)} cal_fail, {sum(x['vctrl'] is None for x in m)} lock points outside, "
               f"largest kept count error {cover['worst_count']}, smallest lock margin "
               f"{1000 * cover['worst_margin']:.0f} mV, bands kept {cover['kept']}")
    for x in m[:5]:
        out.append(f"    miss: {x['target'] / 1e9:.3f} GHz errors {x['errors']} bands {x['seen']} kept {x['band']} "
                   f"count {x['count']} fail {int(x['fail'])}")
    out.append("  band dir  exact nearest  trip V  steps (band: lock V)          first mV  outcome")
    out += [row_line(r) for r in rows]
    bad = []
    for offset, group in spread.items():
        miss = [r for r in group if r["outcome"] not in ("ok", "end band")]
        bad += miss
        if offset == 0:
            continue
        lo, hi = thresholds(p, offset)
        w = largest(group)
        out.append(f"  thresholds {lo:.3f} and {hi:.3f} V: {len(group)} chains, {len(miss)} not between the "
                   f"thresholds, largest first step {1000 * abs(w['step']):.0f} mV ({direction(w)})")
        out += [row_line(r) for r in miss]
    exact = [r for r in rows if r["exact"]]
    w = largest(exact)
    out.append(f"largest_band_step_mv_{tag} = {1000 * abs(w['step']):.0f}")
    out.append(f"  (exact counts: {direction(w)})")
    w = largest(rows)
    out.append(f"largest_band_step_count_error_mv_{tag} = {1000 * abs(w['step']):.0f}")
    out.append(f"  (count error of {COUNT_ERROR} in {TRACK_COUNTS}: {direction(w)})")
    w = largest([r for group in spread.values() for r in group])
    out.append(f"largest_band_step_mismatch_mv_{tag} = {1000 * abs(w['step']):.0f}")
    out.append(f"  (count error and thresholds {1000 * MISMATCH:.0f} mV either way: {direction(w)}, "
               f"trip at {w['chain'][0][1]:.3f} V)")
    far = [r for r in exact if r["first"] is not None and r["first"] != r["nearest"]]
    out.append(f"search_misses_{tag} = {len(m)}")
    out.append(f"tracking_misses_{tag} = {len(bad)}")
    out.append(f"tracking_not_nearest_{tag} = {len(far)}")
    return out, not m and not bad


def drift_search(path, work, step=GRID):
    """The search at each temperature and supply extreme of a ring drift run, from its bands'
    frequencies at 0.5 x vdd: cal_fail and the kept count's error over the target grid."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import ring_drift as rd
    out, ok = [], True
    for process, (pass1, _) in rd.parse_tables(Path(path).read_text().splitlines()).items():
        for e in rd.EXTREMES:
            mid = np.array([pass1[e][b] * 1e9 for b in range(BANDS)])
            lines, index = case_lines(mid, targets(step=step))
            got = run_rtl(lines, work)
            fails = [index[i][0] for i, r in got.items() if r[2]]
            # a miss of the search: cal_fail where some band's count lies within the limit less the error
            near = {t: np.abs(counts(mid, t) - TARGET).min() <= TOL - COUNT_ERROR for t in set(fails)}
            missed = [t for t in fails if near[t]]
            # cal_fail between band 15 and band 16 at mid: the seam's own gap
            gap = [t for t in fails if min(mid[15], mid[16]) < t < max(mid[15], mid[16])]
            worst = max(abs(r[1] - TARGET) for r in got.values())
            out.append(f"  {process} {rd.extreme_name(*e):>12}: seam 15 to 16 {100 * (mid[16] / mid[15] - 1):+5.1f}% "
                       f"at mid, {len(got)} searches, {len(fails)} cal_fail, {len(missed)} with a band in reach, "
                       f"{len(gap)} in the seam's gap, "
                       f"largest kept count error {worst}"
                       + (f", cal_fail from {min(fails) / 1e9:.3f} to {max(fails) / 1e9:.3f} GHz" if fails else ""))
            ok &= not missed and not gap
    return out, ok


def main(argv=None):
    global REACH
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("tables", nargs="*", type=Path, help="parameter files of the model bench")
    ap.add_argument("--drift", nargs="*", type=Path, default=[],
                    help="outputs of scripts/ring_drift.py: the search at each extreme")
    ap.add_argument("--ring", nargs="*", type=Path, default=[],
                    help="ring bench logs, in the order of the tables")
    ap.add_argument("--step", type=float, default=GRID / 1e6, help="target grid in MHz")
    ap.add_argument("--work", type=Path, help="folder for the Icarus run")
    ap.add_argument("--reach", type=int, help=f"codes the tracking rule counts a step, {REACH} unless given")
    args = ap.parse_args(argv)
    if args.reach is not None:
        REACH = args.reach
    if args.ring and len(args.ring) != len(args.tables):
        ap.error("give one ring bench log a table, or none")
    covered = True
    for k, path in enumerate(args.tables):
        p = pfile.read(path)
        window_ok(p)
        mid = mids(p)
        lines, index = case_lines(mid, targets(step=args.step * 1e6))
        if args.work:
            args.work.mkdir(parents=True, exist_ok=True)
            results = run_rtl(lines, args.work)
        else:
            with tempfile.TemporaryDirectory() as work:
                results = run_rtl(lines, work)
        cover = coverage(p, index, results)
        # a whole signoff run holds the ring bench's log of the same point beside the model bench's
        beside = path.parents[2] / "ring" / path.parent.name / "run.log" if len(path.parents) > 2 else None
        bench = ring_log(args.ring[k]) if args.ring else ring_log(beside) if beside and beside.is_file() else None
        spread = {offset: tracking(p, cover["kept"], offset) for offset in (0.0, MISMATCH, -MISMATCH)}
        out, ok = report(p, cover, spread, bench, path)
        print("\n".join(out), flush=True)
        covered &= ok
    for path in args.drift:
        with tempfile.TemporaryDirectory() as work:
            out, ok = drift_search(path, work, args.step * 1e6)
        print(f"{path}: the search at the drift extremes")
        print("\n".join(out), flush=True)
        covered &= ok
    if not args.tables and not args.drift:
        ap.error("give parameter files, drift outputs or both")
    print(f"seam_covered = {int(covered)}")
    return 0 if covered else 1


if __name__ == "__main__":
    sys.exit(main())
