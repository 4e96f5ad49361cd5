"""Model mode of the loop bench: block measurements at the corner, the parameter file, the loop budget and the cold start."""
import math
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench.loop import RATIO, GUARD_AFTER, GUARD_BEFORE, GUARD_FALL_AFTER, REF_BUFFER, WIRE_CAP, Bench, BenchError, device_nets, figure, note
from indaq.measure import crossings, cycle_charges, edge_spread
from indaq.stoptime import stop_text
from model import calibration as cal
from model import noise
from model.params import Params, read, write

ROOT = Path(__file__).resolve().parent.parent
PARAMS_FILE = "indaq_params.txt"
NOISE_FILE = "phase_noise.txt"

# ring table: four points from 0.20 V (or the low gain tap) to vdd - 0.20 V (or the high tap)
RING_POINTS = 4
RING_PROBE_BANDS = (0, 15, 16, 31)
RING_PROBE_STOP = 1.6e-9
# from uic the ring's first period is long and the next within 2%; after a step of vctrl or band
# the V-to-I settles to about 0.2% in 0.25 ns
RING_START = 0.4e-9
RING_SETTLE = 0.25e-9
RING_STEP_RISE = 10e-12
PERIOD_MARGIN = 1.15
TMAX = 2.5e-12
STEPS_PER_PERIOD = 40
PUMP_CODES = (0, 16, 31)
PUMP_POINTS = 9
PUMP_MARGIN = 0.18
PUMP_TRAN = 1e-12
# fb turns once a reference period, so the run holds a whole one after the dividers start
DIVIDER_STOP = 3.4e-9
DIVIDER_FROM = 0.8e-9
PFD_START = 0.3e-9
PFD_SKEW = 50e-12
PFD_GAP = 0.6e-9
PFD_STOP = 1.3e-9
OPTIONS = ".options method=trap abstol=1e-10"
# charge a cycle at zero phase error: bias and pump from their operating point, the pfd cleared until
# CHARGE_EN, then ref and fb from one source shape through matched kit buffers; cycles after the first
# CHARGE_SKIP are each read from mid-cycle to mid-cycle
CHARGE_START = 0.5e-9
CHARGE_EN = 0.2e-9
CHARGE_CYCLES = 6
CHARGE_SKIP = 2
CHARGE_RISE = 20e-12
CHARGE_TMAX = 1e-12
CHARGE_STEP = 50e-12

# impulse sensitivity: charge kicks on one stage node, spread over the cycle, about three periods apart;
# the ring's amplitude recovers within a period, so edges of the period after a kick are left out
STAGE_NODE = "a1"
KICKS = 24
KICK_CHARGE = 1e-15
# kicks stepping by 1/KICKS of a cycle lock to the ring where a kick delays it by as much (2 fC at ss
# did), so each kick lands a golden-ratio fraction of a cycle after the one before
KICK_PHASE_STEP = (math.sqrt(5) - 1) / 2
KICK_WIDTH = 4e-12
KICK_SPACING = 3
KICK_SETTLE = 1.0
KICK_START = 1.2e-9
KICK_FIT_FROM = 0.6e-9
KICK_STEPS = 160
EDGE_NODES = ("a1", "a3", "ro")
# device noise: the stage's terminal voltages at 16 points of the cycle before the first kick
NOISE_POINTS = 16
# above about 100 MHz the held node sees the pump's inner poles; the budget needs the low end
NOISE_SWEEP = "dec 4 1k 100meg"
NOISE_FILTER_SWEEP = "dec 10 10k 1g"
STAGE_DEVICES_MAX = 40
# the nb mirror's own noise: a step of current into nb alone after the last kick; the V-to-I settles
# to about 0.2% in 0.25 ns, and the window holds about ten periods
NB_CURRENT = 1e-6
NB_SETTLE = 0.4e-9
NB_WINDOW = 1.6e-9
# above about 30 MHz the pump's density rises through its parasitic feed-through, which W + K/f cannot follow
# (27% misfit at ss under the half-mirror fault); the loop low-passes pump noise there, so the fit stops at 10 MHz
PUMP_FIT_MAX = 10e6
# a device whose flicker stays below this share of the stage's counts as none
FLICKER_FLOOR = 1e-6
# references of the noise budget
NOISE_REFERENCES_MHZ = (300, 400)
# ngspice runs at once: the ring table's two decks, then the charge run beside the noise runs' decks
WIDTH = 3


def band_bits(band):
    return " ".join("vdd" if band >> b & 1 else "0" for b in range(4, -1, -1))


def wire_caps(nets, tag):
    return [f"Cw{tag}{i} {net} 0 {WIRE_CAP}" for i, net in enumerate(nets)]


def control(saves, tran, raw):
    return [OPTIONS, ".control", "set filetype=binary", f"save {' '.join(saves)}", tran, "rusage all",
            f"write {raw} {' '.join(saves)}", ".endc", ".end"]


def ring_grid(vdd):
    lo = min(cal.WINDOW_MARGIN, cal.TAP_LOW * vdd)
    hi = max(vdd - cal.WINDOW_MARGIN, cal.TAP_HIGH * vdd)
    return list(np.linspace(lo, hi, RING_POINTS))


def plan_rings(grid, periods, decks=2):
    """Instances that each run a run of bands through the grid, up in vctrl on even bands and down on odd ones.

    periods[b] bounds band b's period. A point takes the settling time and 1.5 periods, which hold one
    whole period between like edges; an instance starts with the ring's start-up. Returns the instances
    as lists of (band, vctrl, t_from, t_to) and the common stop time, choosing the number of instances
    for the least simulated time.
    """
    def cost(b):
        return len(grid) * (RING_SETTLE + 1.5 * periods[b])

    def fill(length):
        runs, t, run = [], None, []
        for b in range(len(periods)):
            first = RING_START + 1.2 * periods[b] - RING_SETTLE
            if run and t + cost(b) > length:
                runs.append(run)
                run = []
            if not run:
                t = first
            run.append(b)
            t += cost(b)
        return runs + [run]

    def length_of(run):
        return RING_START + 1.2 * periods[run[0]] - RING_SETTLE + sum(cost(b) for b in run)

    best = None
    for count in range(decks, len(periods) + 1):
        lo, hi = max(length_of([b]) for b in range(len(periods))), sum(cost(b) for b in range(len(periods))) + 1e-9
        for _ in range(40):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if len(fill(mid)) > count else (lo, mid)
        runs = fill(hi)
        length = max(length_of(r) for r in runs)
        if best is None or len(runs) * length < best[0] - 1e-12:
            best = (len(runs) * length, runs, length)
    _, runs, length = best
    instances = []
    for run in runs:
        t = RING_START + 1.2 * periods[run[0]] - RING_SETTLE
        steps = []
        for b in run:
            for v in (grid if b % 2 == 0 else grid[::-1]):
                steps.append((b, v, t + RING_SETTLE, t + RING_SETTLE + 1.5 * periods[b]))
                t = steps[-1][3]
        instances.append(steps)
    return instances, length


def ring_period(edges_rise, edges_fall, t_from, t_to):
    """Mean period from like edges inside a window, rising and falling; None without a whole period."""
    spans = []
    for e in (edges_rise, edges_fall):
        inside = e[(e >= t_from) & (e <= t_to)]
        if inside.size >= 2:
            spans.append((inside[-1] - inside[0], inside.size - 1))
    if not spans:
        return None
    return sum(s for s, _ in spans) / sum(n for _, n in spans)


class Ahead:
    """Decks started before the bench reads them, WIDTH at once, in the order given.

    Each deck is the text that the bench would run at that point, and is read there with the same checks, so
    the figures and notes come out as from one run after another.
    """

    def __init__(self, bench, width=WIDTH):
        self.b = bench
        self.pool = ThreadPoolExecutor(width)
        self.started = {}

    def submit(self, name, deck, tstop):
        if name in self.started:
            raise BenchError(f"{name}: started ahead twice")
        # Bench.cpu can miss a run that ends beside another; cpu_min comes from getrusage, which misses none
        self.started[name] = (deck, tstop, self.pool.submit(self.b.ngspice, name, deck, tstop))

    def ngspice(self, name, deck, tstop):
        if name not in self.started:
            return self.b.ngspice(name, deck, tstop)
        ahead, stop, future = self.started.pop(name)
        if (ahead, stop) != (deck, tstop):
            raise BenchError(f"{name}: the deck started ahead is not the one read")
        return future.result()

    def close(self):
        # a failed bench leaves no ngspice behind: queued decks are dropped and running ones waited for
        self.pool.shutdown(wait=True, cancel_futures=True)
        self.started.clear()


class ModelBench:
    # an Ahead for the decks started before they are read; without one each deck runs where it is read
    ahead = None

    def __init__(self, bench):
        self.b = bench
        self.vdd = bench.vdd
        self.slews = {}
        self.pfd_reset = None

    def ngspice(self, name, deck, tstop):
        return (self.ahead or self.b).ngspice(name, deck, tstop)

    def ring_text(self, name, instances, tstop, tmax):
        """The deck of a ring table part, and its stop time."""
        lines = [f"* model ring table {name}", *self.b.includes(), "Vdd vdd 0 {vdd}",
                 "Ven en 0 PWL(0 0 50p 0 70p {vdd})", *wire_caps(["en"], "en")]
        saves = []
        for k, steps in enumerate(instances):
            vc, bits = [f"0 {steps[0][1]:.6f}"], [[f"0 {{vdd*{steps[0][0] >> i & 1}}}"] for i in range(5)]
            for (b0, v0, _, t_to), (b1, v1, _, _) in zip(steps, steps[1:]):
                at, rise = f"{t_to:.6g}", f"{t_to + RING_STEP_RISE:.6g}"
                if v1 != v0:
                    vc += [f"{at} {v0:.6f}", f"{rise} {v1:.6f}"]
                for i in range(5):
                    if (b0 ^ b1) >> i & 1:
                        bits[i] += [f"{at} {{vdd*{b0 >> i & 1}}}", f"{rise} {{vdd*{b1 >> i & 1}}}"]
            lines += [f"Vc{k} vc{k} 0 PWL({' '.join(vc)})"]
            lines += [f"Vb{k}_{i} b{k}_{i} 0 PWL({' '.join(bits[i])})" for i in range(5)]
            lines += [f"xr{k} vdd 0 en vc{k} {' '.join(f'b{k}_{i}' for i in range(4, -1, -1))} ro{k} ring_vco",
                      f"xq{k} vdd 0 ro{k} qi{k} qq{k} quad_div",
                      *wire_caps([f"ro{k}", f"qi{k}", f"qq{k}", f"vc{k}", *(f"b{k}_{i}" for i in range(5))], f"r{k}_")]
            saves.append(f"v(ro{k})")
        stop = tstop + 1e-12
        lines += control(saves, f"tran 1p {stop_text(stop)} 0 {tmax:g} uic", f"{name}.raw")
        return "\n".join(lines) + "\n", stop

    def ring_deck(self, name, instances, tstop, tmax):
        deck, stop = self.ring_text(name, instances, tstop, tmax)
        data, _ = self.ngspice(name, deck, stop)
        out = []
        for k, steps in enumerate(instances):
            rise = crossings(data["time"], data[f"v(ro{k})"], self.vdd / 2, "rise")
            fall = crossings(data["time"], data[f"v(ro{k})"], self.vdd / 2, "fall")
            for band, v, t_from, t_to in steps:
                period = ring_period(rise, fall, t_from, t_to)
                if period is None:
                    raise BenchError(f"ring band {band} at {v:.3f} V: no whole period from {t_from * 1e9:.3f} to "
                                     f"{t_to * 1e9:.3f} ns in {name}")
                out.append((band, v, 1 / period))
        return out

    def ring_table(self):
        grid = ring_grid(self.vdd)
        probe = [[(b, grid[0], RING_START, RING_PROBE_STOP)] for b in RING_PROBE_BANDS]
        found = self.ring_deck("ring_probe", probe, RING_PROBE_STOP, TMAX)
        slow = {band: 1 / f for band, _, f in found}
        # within a current range the band capacitors are binary, so the period is linear in the code
        periods = []
        for b in range(32):
            lo, hi = (0, 15) if b < 16 else (16, 31)
            periods.append(PERIOD_MARGIN * (slow[lo] + (slow[hi] - slow[lo]) * (b - lo) / (hi - lo)))
        instances, tstop = plan_rings(grid, periods)
        half = len(instances) // 2
        parts = []
        for name, part in (("ring_table_a", instances[:half]), ("ring_table_b", instances[half:])):
            # the fastest ring of a deck runs about a third above its lowest grid point
            fastest = min(periods[b] for steps in part for b, _, _, _ in steps) / PERIOD_MARGIN * 0.7
            parts.append((name, part, min(TMAX, fastest / STEPS_PER_PERIOD)))
            if self.ahead:
                self.ahead.submit(name, *self.ring_text(name, part, tstop, parts[-1][2]))
        found = []
        for name, part, tmax in parts:
            note(f"ring table {name}: {len(part)} instances for {tstop * 1e9:.2f} ns at {tmax * 1e12:.2f} ps")
            found += self.ring_deck(name, part, tstop, tmax)
        table = np.zeros((32, len(grid)))
        for band, v, f in found:
            table[band, grid.index(v)] = f
        if np.any(table <= 0):
            raise BenchError("the ring table has a band or grid point without a measurement")
        return np.array(grid), table

    def pump_table(self):
        lo, hi = PUMP_MARGIN, self.vdd - PUMP_MARGIN
        step = (hi - lo) / (PUMP_POINTS - 1)
        names = [(code, way) for code in PUMP_CODES for way in ("up", "dn")]
        # one deck a pump: at ss and 0 C source stepping fails on the six pumps together although it
        # finds each alone, and the transient operating point that follows ran past the bench's time-out
        columns = []
        for k, (code, way) in enumerate(names):
            up, upb, dn, dnb = ("vdd", "0", "0", "vdd") if way == "up" else ("0", "vdd", "vdd", "0")
            lines = [f"* model pump current, {way} at icp {code}, switches held on", *self.b.includes(),
                     "Vdd vdd 0 {vdd}", f"Vsw vsw 0 {lo:.6f}", "xb vdd 0 vdd icp imon bias", "Vmon imon 0 0",
                     f"xp vdd 0 icp {up} {upb} {dn} {dnb} {band_bits(code)} vc charge_pump", "Vm vsw vc 0",
                     *wire_caps(["icp", "vc"], "p_")]
            # the pump's dummy switches (drain on source) leave Newton and gmin stepping singular;
            # source stepping finds the operating point. Bench.ngspice reads a transient, hence the short one.
            lines += [".options gminsteps=0", ".control", f"dc Vsw {lo:.6f} {hi + step / 100:.6f} {step:.6f}",
                      f"wrdata pump_{k}.txt i(vm)", f"tran 0.1p {stop_text(PUMP_TRAN)} 0 0.1p uic", "rusage all",
                      f"write pump_{k}.raw v(vsw)", ".endc", ".end"]
            self.b.ngspice(f"pump_{k}", "\n".join(lines) + "\n", PUMP_TRAN)
            path = self.b.dir / f"pump_{k}.txt"
            try:
                data = np.loadtxt(path, ndmin=2)
            except ValueError as why:
                raise BenchError(f"{path}: {why}") from None
            if data.shape != (PUMP_POINTS, 2):
                raise BenchError(f"{path}: {data.shape} values, not {PUMP_POINTS} points of one current")
            if not np.allclose(data[:, 0], lo + step * np.arange(PUMP_POINTS), atol=1e-6):
                raise BenchError(f"{path}: the sweep points {data[:, 0]} are not the grid")
            columns.append(data)
        vgrid = columns[0][:, 0]
        up, dn = {}, {}
        for (code, way), data in zip(names, columns):
            # the ammeter's current flows into the pump: an up (source) current is negative
            current = data[:, 1] * (-1 if way == "up" else 1)
            if np.any(current <= 0):
                raise BenchError(f"pump {way} at icp {code}: current {current} A is not positive")
            (up if way == "up" else dn)[code] = current
        return vgrid, up, dn

    def filter_values(self):
        ports, body = self.b.blocks["loop_filter"]
        vss, vctrl = ports[1], ports[2]
        c1_net = self.b.c1_net()
        scope = dict(rscale=self.b.rscale, cscale=self.b.cscale, wire=self.b.wire)
        r = c1 = c2 = 0.0
        for words in body:
            kind, name = words[0][0].lower(), words[0].lower()
            if kind not in "rc" or name.startswith("cwire"):
                continue
            nets, value = set(words[1:3]), spice_value(words[3], scope)
            if kind == "r" and nets == {vctrl, c1_net}:
                r += value
            elif kind == "c" and nets == {c1_net, vss}:
                c1 += value
            elif kind == "c" and nets == {vctrl, vss}:
                c2 += value
        if not (r > 0 and c1 > 0 and c2 > 0):
            raise BenchError(f"loop_filter: R {r:g}, C1 {c1:g}, C2 {c2:g} not all found")
        return r, c1, c2

    def input_load(self, cell, port, net):
        """The instances of a cell that its port feeds, copied with that port on net and their outputs open."""
        ports, body = self.b.blocks[cell]
        pin = ports[port]
        vdd, vss = ports[0], ports[1]
        lines = []
        for words in body:
            if words[0][0] in "xX" and pin in words[1:-1]:
                nets = [net if w == pin else "vdd" if w == vdd else "0" if w == vss else f"load_{w}"
                        for w in words[1:-1]]
                lines.append(f"xload_{words[0]} {' '.join(nets)} {words[-1]}")
        if not lines:
            raise BenchError(f"{cell}: nothing on its {pin} input to copy as a load")
        return lines

    def dividers(self, band, vctrl):
        """Ring in the 400 MHz band at its lock point into quad_div, clk_buf with the output loads, and fb_div."""
        lines = ["* model timing: divider delays", *self.b.includes(), "Vdd vdd 0 {vdd}",
                 "Ven en 0 PWL(0 0 50p 0 70p {vdd})", f"Vc vc 0 {vctrl:.6f}",
                 f"xr vdd 0 en vc {band_bits(band)} ro ring_vco",
                 "xq vdd 0 ro qi qq quad_div",
                 "xbi vdd 0 qi clk clk_buf", "xbq vdd 0 qq clkq clk_buf", "Cclk clk 0 100f", "Cclkq clkq 0 100f",
                 "xfb vdd 0 clk clkq fb fb_div",
                 *self.input_load("pfd", 3, "fb"),
                 *wire_caps(["en", "vc", "ro", "qi", "qq", "clk", "clkq", "fb"], "t")]
        saves = ["v(ro)", "v(clk)", "v(clkq)", "v(fb)"]
        lines += control(saves, f"tran 1p {stop_text(DIVIDER_STOP)} 0 {TMAX:g} uic", "dividers.raw")
        data, _ = self.b.ngspice("dividers", "\n".join(lines) + "\n", DIVIDER_STOP)
        t, mid = data["time"], self.vdd / 2
        edges = {(n, e): crossings(t, data[f"v({n})"], mid, e) for n in ("ro", "clk", "clkq", "fb")
                 for e in ("rise", "fall")}
        late = lambda x: x[x > DIVIDER_FROM]  # noqa: E731
        quad = np.concatenate([after(edges["ro", "rise"], late(edges[n, e]), "ro rise", f"{n} {e}")
                               for n in ("clk", "clkq") for e in ("rise", "fall")])
        fb_rise = after(edges["clk", "rise"], late(edges["fb", "rise"]), "clk rise", "fb rise")
        fb_fall = after(edges["clk", "fall"], late(edges["fb", "rise"]), "clk fall", "fb rise")
        self.slews["clk"] = slew(t, data["v(clk)"], late(edges["clk", "rise"]))
        self.slews["fb"] = slew(t, data["v(fb)"], late(edges["fb", "rise"]))
        # the delay from the clk edge that turns fb, which is the loop's delay whichever edge it is
        turn, fb_delay = ("rise", fb_rise) if fb_rise.mean() < fb_fall.mean() else ("fall", fb_fall)
        note(f"fb_div: fb rises {fb_rise.mean() * 1e12:.1f} ps after clk rises and {fb_fall.mean() * 1e12:.1f} ps "
             f"after clk falls, so it turns on clk {turn}; quad_div: clk and clkq {quad.min() * 1e12:.1f} to "
             f"{quad.max() * 1e12:.1f} ps after ro rises")
        return float(quad.mean()), float(fb_delay.mean())

    def pfd(self):
        """pfd into the pump's switches, its inputs from two buffered sources: fb 50 ps after ref, then ref after fb."""
        ref_at = (PFD_START, PFD_START + PFD_GAP + PFD_SKEW)
        fb_at = (PFD_START + PFD_SKEW, PFD_START + PFD_GAP)
        lines = ["* model timing: pfd reset and delay", *self.b.includes(), "Vdd vdd 0 {vdd}", "Vc vc 0 {vdd/2}"]
        for name, times in (("ref", ref_at), ("fb", fb_at)):
            pwl = " ".join(f"{t:.6g} 0 {t + 20e-12:.6g} {{vdd}} {t + 0.4e-9:.6g} {{vdd}} {t + 0.42e-9:.6g} 0"
                           for t in times)
            lines += [f"V{name}in {name}in 0 PWL(0 0 {pwl})", f"x{name}buf 0 vdd {name}in {name} {REF_BUFFER}"]
        lines += ["xpfd vdd 0 ref fb vdd up upb dn dnb pfd",
                  # the pump as the pfd's load, its mirrors off
                  f"xcp vdd 0 0 up upb dn dnb {band_bits(9)} vc charge_pump",
                  *wire_caps(["refin", "ref", "fbin", "fb", "up", "upb", "dn", "dnb"], "t")]
        saves = ["v(ref)", "v(fb)", "v(up)", "v(dn)"]
        lines += control(saves, f"tran 1p {stop_text(PFD_STOP)} 0 {TMAX:g} uic", "pfd.raw")
        data, _ = self.b.ngspice("pfd", "\n".join(lines) + "\n", PFD_STOP)
        t, mid = data["time"], self.vdd / 2
        # from uic the flip-flops start set
        edges = {(n, e): (lambda x: x[x > PFD_START])(crossings(t, data[f"v({n})"], mid, e))
                 for n in ("ref", "fb", "up", "dn") for e in ("rise", "fall")}
        self.slews["ref"] = slew(t, data["v(ref)"], edges["ref", "rise"])
        resets = overlaps(edges["up", "rise"], edges["up", "fall"], edges["dn", "rise"], edges["dn", "fall"])
        if resets.size != 2:
            raise BenchError(f"pfd: {resets.size} spans of up and dn both high, 2 due")
        delay = np.concatenate([after(edges["ref", "rise"], edges["up", "rise"], "ref rise", "up rise", 0.3e-9),
                                after(edges["fb", "rise"], edges["dn", "rise"], "fb rise", "dn rise", 0.3e-9)])
        if delay.size != 4:
            raise BenchError(f"pfd: {delay.size} input-to-output delays, 4 due")
        return float(resets.mean()), float(delay.mean())

    def charge_deck(self, icp, vctrl):
        """The charge run's deck, from the operating point of bias and pump and the pfd cleared, and its stop time."""
        t_ref = self.b.t_ref
        edges = CHARGE_START + t_ref * np.arange(CHARGE_CYCLES)
        pwl = " ".join(f"{t:.6g} 0 {t + CHARGE_RISE:.6g} {{vdd}} {t + t_ref / 2:.6g} {{vdd}} "
                       f"{t + t_ref / 2 + CHARGE_RISE:.6g} 0" for t in edges)
        stop = edges[-1] + t_ref
        deck = [*self.b.includes(), "Vdd vdd 0 {vdd}", "xb vdd 0 vdd icp imon bias", "Vmon imon 0 0",
                f"Vvc vc 0 {vctrl:.6f}", f"xp vdd 0 icp up upb dn dnb {band_bits(icp)} vc charge_pump",
                f"Ven en 0 PWL(0 0 {CHARGE_EN:.6g} 0 {CHARGE_EN + CHARGE_RISE:.6g} {{vdd}})", f"Vin in 0 PWL(0 0 {pwl})",
                f"xrefbuf 0 vdd in ref {REF_BUFFER}", f"xfbbuf 0 vdd in fb {REF_BUFFER}",
                "xpfd vdd 0 ref fb en up upb dn dnb pfd",
                *wire_caps(["icp", "vc", "up", "upb", "dn", "dnb", "en", "in", "ref", "fb"], "q")]
        # bias and pump settle in an operating point with the switches off: as in the pump table, source stepping
        # finds that of the dummy switches, and with the pfd's kit flops it finds none
        lines = ["* model charge: operating point of bias and pump", *deck[:8],
                 *(f"Vs{n} {n} 0 {v}" for n, v in (("up", 0), ("upb", "{vdd}"), ("dn", 0), ("dnb", "{vdd}"))),
                 *wire_caps(["icp", "vc", "up", "upb", "dn", "dnb"], "q"), OPTIONS, ".options gminsteps=0",
                 ".control", "set numdgt=12", "op", "rusage all", "print all > charge_op.txt", ".endc", ".end"]
        self.b.ngspice("charge_op", "\n".join(lines) + "\n", None)
        op = self.op_nodes(self.b.dir / "charge_op.txt")
        # the pfd joins, cleared, in a short transient from zero; under uic a net without a value starts at zero,
        # the supply too, so every other net starts from the operating point and keeps its value after
        lines = ["* model charge: the pfd cleared", *deck, *(f".ic v({n})={v:.9g}" for n, v in op.items()), OPTIONS,
                 ".control", "set filetype=binary", f"tran 0.1p {stop_text(CHARGE_EN)} 0 {CHARGE_TMAX:g} uic",
                 "rusage all", "write charge_clear.raw all", ".endc", ".end"]
        data, _ = self.b.ngspice("charge_clear", "\n".join(lines) + "\n", CHARGE_EN)
        held = {k[2:-1]: float(v[-1]) for k, v in data.items()
                if k.startswith("v(") and not k.startswith("v(n.") and "#" not in k} | op
        lines = ["* model charge: a cycle into vctrl at zero phase error", *deck,
                 # the split's step guard, read with the reference as its fb: fine steps about each edge only
                 f"Bph ph 0 V=(time-{CHARGE_START:g})/{t_ref:g}", f"Vgf gf 0 {RATIO * self.b.fref / 1e9:g}", "Vgo go 0 0",
                 "Nguard ph gf go charge_guard",
                 f".model charge_guard split_guard ratio={RATIO} tref={t_ref:g} tfirst={CHARGE_START:g} "
                 f"fine={CHARGE_TMAX:g} before={GUARD_BEFORE:g} after={GUARD_AFTER:g} fall_after={GUARD_FALL_AFTER:g} "
                 f"start={CHARGE_START:g}",
                 *(f".ic v({n})={v:.9g}" for n, v in held.items())]
        saves = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "i(vvc)"]
        lines += [OPTIONS, ".control", f"pre_osdi {self.b.guard()}", "set filetype=binary", f"save {' '.join(saves)}",
                  f"tran 0.1p {stop_text(stop)} 0 {CHARGE_STEP:g}", "rusage all", f"write charge.raw {' '.join(saves)}",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n", stop

    def charge(self, icp, vctrl, deck=None):
        """Net charge a reference cycle into vctrl, held at vctrl, from bias, pfd and pump at zero phase error."""
        deck, stop = deck or self.charge_deck(icp, vctrl)
        t_ref = self.b.t_ref
        data, _ = self.ngspice("charge", deck, stop)
        t, mid = data["time"], self.vdd / 2
        ref = crossings(t, data["v(ref)"], mid, "rise")
        fb = crossings(t, data["v(fb)"], mid, "rise")
        if ref.size != CHARGE_CYCLES or fb.size != CHARGE_CYCLES or np.max(np.abs(ref - fb)) > 0.05e-12:
            raise BenchError(f"charge: {ref.size} ref and {fb.size} fb edges, {CHARGE_CYCLES} due and aligned")
        resets = overlaps(*(crossings(t, data[f"v({n})"], mid, e) for n in ("up", "dn") for e in ("rise", "fall")))
        if resets.size < CHARGE_CYCLES:
            raise BenchError(f"charge: {resets.size} pfd reset pulses for {CHARGE_CYCLES} reference edges")
        # the architecture's cell table: the four outputs cross together where a pulse starts and where it ends
        way = {"start": (("up", "rise"), ("upb", "fall"), ("dn", "rise"), ("dnb", "fall")),
               "end": (("up", "fall"), ("upb", "rise"), ("dn", "fall"), ("dnb", "rise"))}
        spread = {k: edge_spread([crossings(t, data[f"v({n})"], mid, e)[CHARGE_SKIP:] for n, e in v])
                  for k, v in way.items()}
        note(f"pfd output edges over the last {CHARGE_CYCLES - CHARGE_SKIP} pulses: spread "
             f"{spread['start'].max() * 1e12:.2f} ps where a pulse starts, {spread['end'].max() * 1e12:.2f} ps where it ends")
        # ngspice's source current flows into its positive node, so current into vctrl reads positive
        q = cycle_charges(t, data["i(vvc)"], ref[CHARGE_SKIP - 1:] + t_ref / 2)
        note(f"charge at zero phase error: icp {icp}, vctrl {vctrl:.4f} V, cycles "
             f"{' '.join(f'{x * 1e15:+.4f}' for x in q)} fC, reset pulses {resets.min() * 1e12:.1f} to "
             f"{resets.max() * 1e12:.1f} ps")
        return float(q.mean()), data

    @staticmethod
    def op_nodes(path):
        """Node voltages of an ngspice 'print all' of an operating point, without devices' inner nodes."""
        try:
            text = Path(path).read_text()
        except OSError as why:
            raise BenchError(f"{path}: {why}") from None
        found = {}
        for line in text.splitlines():
            m = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            # a device's inner nodes take no .ic
            if not m or m[1].startswith(("i(", "@", "n.")) or "#" in m[1]:
                continue
            name = m[1][2:-1] if m[1].startswith("v(") else m[1]
            try:
                found[name] = float(m[2])
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} holds no number") from None
        if not found:
            raise BenchError(f"{path}: no node voltage in the operating point")
        return found

    # noise runs: the ring's impulse sensitivity, device noise of one stage through the cycle,
    # the V-to-I, the pump and the filter

    def stage_walk(self, node=STAGE_NODE):
        """One ring stage: the devices whose channels reach node without crossing a rail or a port,
        the nets inside it, and the nets that it takes from outside (gates, rails, ports)."""
        ports, body = self.b.blocks["ring_vco"]
        if node in ports or not any(node in device_nets(w) for w in body):
            raise BenchError(f"ring_vco: no inner stage node {node}")
        stops = set(ports)
        inner, todo, found = {node}, [node], []
        while todo:
            net = todo.pop()
            for words in body:
                kind = words[0][0].lower()
                if kind in "nm":
                    channel = [words[1], words[3]]
                elif kind in "rc":
                    channel = words[1:3]
                else:
                    continue
                if net not in channel or any(words is w for w in found):
                    continue
                found.append(words)
                for other in channel:
                    if other not in inner and other not in stops:
                        inner.add(other)
                        todo.append(other)
        if len(found) > STAGE_DEVICES_MAX:
            raise BenchError(f"ring_vco: {len(found)} devices reach {node}; the walk left the stage")
        outside = sorted({n for w in found for n in device_nets(w)} - inner)
        return found, inner, outside

    def probe_cell(self, extra):
        """ring_vco copied as ring_vco_probe, with inner nets brought out as ports after its own."""
        ports, body = self.b.blocks["ring_vco"]
        return [f".subckt ring_vco_probe {' '.join(ports + list(extra))}", *(" ".join(w) for w in body),
                ".ends ring_vco_probe"]

    def fixed_nets(self, band):
        """ring_vco's ports as the stage sees them while running: rails, enable and band bits."""
        ports = self.b.blocks["ring_vco"][0]
        fixed = {ports[0]: "vdd", ports[1]: "0", ports[2]: "vdd"}
        fixed |= dict(zip(ports[4:9], band_bits(band).split()))
        return fixed

    def kick_deck(self, band, vctrl, f_ring, tag):
        """The deck of the kick run and its stop time, with what its reading needs."""
        period = 1 / f_ring
        _, inner, outside = self.stage_walk()
        fixed = self.fixed_nets(band)
        held = [n for n in outside if n not in fixed]
        unknown = [n for n in held if n in self.b.blocks["ring_vco"][0]]
        if unknown:
            raise BenchError(f"ring_vco: the stage takes the port {unknown} that the noise runs do not set")
        if not {"nb", "pb"} <= set(held):
            raise BenchError(f"ring_vco: the stage is not starved through pb and nb (it takes {held})")
        stack = sorted(inner - {STAGE_NODE})
        probes = [STAGE_NODE] + [n for n in dict.fromkeys(held + [n for n in EDGE_NODES if n != "ro"] + stack)
                                 if n != STAGE_NODE]
        net = {n: f"k_{n}" for n in probes} | {"ro": "ro"}
        starts = kick_times(period)
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        pwl = " ".join(f"{t:.6g} 0 {t + KICK_WIDTH / 2:.6g} {peak:.6g} {t + KICK_WIDTH:.6g} 0" for t in starts)
        step_at = starts[-1] + (KICK_SPACING + 0.2) * period
        stop = math.ceil((step_at + NB_SETTLE + NB_WINDOW) * 1e12) * 1e-12
        tmax = period / KICK_STEPS
        lines = [f"* model noise: ring impulse sensitivity from charge kicks, then nb alone, {tag}", *self.b.includes(),
                 *self.probe_cell(probes), "Vdd vdd 0 {vdd}", "Ven en 0 PWL(0 0 50p 0 70p {vdd})",
                 f"Vc vc 0 {vctrl:.6f}",
                 f"xr vdd 0 en vc {band_bits(band)} ro {' '.join(net[n] for n in probes)} ring_vco_probe",
                 "xq vdd 0 ro qi qq quad_div", f"Ik 0 {net[STAGE_NODE]} PWL(0 0 {pwl})",
                 f"Inb 0 {net['nb']} PWL(0 0 {step_at:.6g} 0 {step_at + RING_STEP_RISE:.6g} {NB_CURRENT:g})",
                 *wire_caps(["en", "vc", "ro", "qi", "qq"], "k")]
        saves = [f"v({net[n]})" for n in probes] + ["v(ro)"]
        lines += control(saves, f"tran 1p {stop_text(stop)} 0 {tmax:.4g} uic", f"kicks_{tag}.raw")
        return "\n".join(lines) + "\n", stop, dict(period=period, fixed=fixed, held=held, stack=stack, net=net,
                                                   starts=starts, step_at=step_at)

    def kick_run(self, band, vctrl, f_ring, tag):
        """The ring at its lock point with KICKS charge kicks on the stage node, then NB_CURRENT into nb alone.

        Returns the impulse sensitivity, the stage's outside nets at NOISE_POINTS phases of a cycle before
        the first kick, and the ring's frequency, nb and pb before and after the step into nb.
        """
        deck, stop, k = self.kick_deck(band, vctrl, f_ring, tag)
        period, fixed, held, stack, net = k["period"], k["fixed"], k["held"], k["stack"], k["net"]
        starts, step_at = k["starts"], k["step_at"]
        data, _ = self.ngspice(f"kicks_{tag}", deck, stop)
        t, mid = data["time"], self.vdd / 2
        edges = {}
        for n in EDGE_NODES:
            for way in ("rise", "fall"):
                e = crossings(t, data[f"v({net[n]})"], mid, way)
                edges[f"{n} {way}"] = e[(e > KICK_FIT_FROM) & (e < step_at)]
        kicks = np.array(starts)
        phase, g, fitted, residual = noise.isf_from_edges(edges, kicks, KICK_CHARGE, KICK_SETTLE * period + KICK_WIDTH,
                                                          period)
        phase = (phase + KICK_WIDTH / 2 / fitted) % 1.0
        note(f"kicks {tag}: {KICKS} of {KICK_CHARGE * 1e15:g} fC on {STAGE_NODE}, band {band} at {vctrl:.3f} V, period "
             f"{fitted * 1e12:.2f} ps, edge fit residual {residual * 1e15:.1f} fs; phase step per fC "
             f"{g.min() * 1e-15:.3f} to {g.max() * 1e-15:.3f} rad, mean {g.mean() * 1e-15:.4f} rad")
        rise = edges[f"{STAGE_NODE} rise"]
        before = rise[rise + period < starts[0]]
        if before.size == 0:
            raise BenchError(f"kicks {tag}: no whole cycle of the stage node before the first kick")
        at = before[-1] + np.arange(NOISE_POINTS) * fitted / NOISE_POINTS
        samples = {n: np.interp(at, t, data[f"v({net[n]})"]) for n in [STAGE_NODE] + held + stack}
        # nb and pb over whole periods of the kicked span (the kicks leave them be) and of the window after the step
        ro = crossings(t, data["v(ro)"], mid, "rise")
        span = ro[(ro >= starts[0]) & (ro <= step_at)]
        window = ro[ro >= step_at + NB_SETTLE]
        if span.size < 2 or window.size < 4:
            raise BenchError(f"kicks {tag}: {span.size} ro edges in the kicked span and {window.size} after the step "
                             "into nb")
        nb_step = dict(f=(1 / fitted, (window.size - 1) / (window[-1] - window[0])),
                       nb=tuple(span_mean(t, data[f"v({net['nb']})"], w[0], w[-1]) for w in (span, window)),
                       pb=tuple(span_mean(t, data[f"v({net['pb']})"], w[0], w[-1]) for w in (span, window)))
        return phase, g, samples, fixed, nb_step

    def stage_noise_deck(self, band, samples, fixed, tag):
        """Short-circuit noise current of one stage into its node, held at each sampled point in turn, with
        each device's flicker on its own; returns the deck and the devices."""
        found, inner, outside = self.stage_walk()
        devices = [w[0] for w in found if w[0][0].lower() in "nm"]
        rename = dict(fixed) | {n: f"h_{n}" for n in outside if n not in fixed} | {n: n for n in inner}
        rename[STAGE_NODE] = "o"
        held = [n for n in outside if n not in fixed]
        stack = sorted(inner - {STAGE_NODE})
        lines = [f"* model noise: ring stage through the cycle, {tag}", *self.b.includes(), "Vdd vdd 0 {vdd}",
                 f"Vo o 0 {samples[STAGE_NODE][0]:.6f} ac 1", "Ho n 0 Vo 1",
                 *(f"Vh_{n} h_{n} 0 {samples[n][0]:.6f}" for n in held),
                 *wire_caps(["o", "n", *(f"h_{n}" for n in held)], "s")]
        for words in found:
            count = 4 if words[0][0].lower() in "nm" else 2
            lines.append(" ".join([words[0], *(rename[w] for w in words[1:1 + count]), *words[1 + count:]]))
        # from zero, Newton can settle the stack nodes hundreds of volts off (at 300 MHz, band 8, tt);
        # their mean over the cycle starts every operating point near the running one
        lines += [".nodeset " + " ".join(f"v({n})={np.mean(samples[n]):.6f}" for n in stack), OPTIONS, ".control"]
        columns = "onoise_spectrum " + " ".join(f"onoise_{d.lower()}_1overf" for d in devices)
        for j in range(NOISE_POINTS):
            if j:
                lines += [f"alter Vo dc = {samples[STAGE_NODE][j]:.6f}",
                          *(f"alter Vh_{n} dc = {samples[n][j]:.6f}" for n in held)]
            # the summary count of 1 keeps each device's noise in the spectrum
            lines += ["op", f"echo stage-op {j} " + " ".join(f"$&v({n})" for n in stack),
                      f"noise v(n) Vo {NOISE_SWEEP} 1", f"setplot noise{2 * j + 1}",
                      f"wrdata stage_{tag}_{j}.txt {columns}"]
        lines += ["rusage all", ".endc", ".end"]
        return "\n".join(lines) + "\n", devices, stack

    def bias_noise_deck(self, band, vctrl, tag):
        """The V-to-I's noise at the stages' bias gates pb and nb referred to vctrl, with a1 held."""
        lines = [f"* model noise: the V-to-I, {tag}", *self.b.includes(), "Vdd vdd 0 {vdd}",
                 *self.probe_cell([STAGE_NODE, "pb", "nb"]), f"Vcn vcn 0 {vctrl:.6f} ac 1", "Vva1 va1 0 {vdd/2}",
                 f"xv vdd 0 vdd vcn {band_bits(band)} rov va1 vpb vnb ring_vco_probe",
                 *wire_caps(["vcn", "rov"], "n"), OPTIONS, ".control"]
        for k, n in enumerate(("pb", "nb")):
            lines += [f"noise v(v{n}) Vcn {NOISE_SWEEP}", f"setplot noise{2 * k + 1}",
                      f"wrdata bias_{n}_{tag}.txt onoise_spectrum inoise_spectrum"]
        lines += ["rusage all", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def pump_noise_deck(self, icp, vctrl, tag, gmin=False):
        """Pump with both sources on into vctrl held at the lock point; the filter with the pump open."""
        lines = [f"* model noise: pump and filter at the lock point, {tag}", *self.b.includes(), "Vdd vdd 0 {vdd}",
                 "xb vdd 0 vdd icp imon bias", "Vmon imon 0 0",
                 f"xp vdd 0 icp vdd 0 vdd 0 {band_bits(icp)} vo charge_pump",
                 f"Vo vo 0 {vctrl:.6f} ac 1", "Ho np 0 Vo 1",
                 "xf vdd 0 vf 0 0 0 loop_filter",
                 # holds vctrl's level at DC only; noiseless, and its 1 TOhm leaves the filter open
                 "Rh vf vh 1e12 noisy=0", f"Vh vh 0 {vctrl:.6f} ac 1",
                 *wire_caps(["icp", "imon", "vo", "np", "vf", "vh"], "p"),
                 # as in the pump table, source stepping finds the operating point of the dummy switches
                 OPTIONS, *([] if gmin else [".options gminsteps=0"]), ".control",
                 f"noise v(np) Vo {NOISE_SWEEP}", "setplot noise1", f"wrdata pump_noise_{tag}.txt onoise_spectrum",
                 f"noise v(vf) Vh {NOISE_FILTER_SWEEP}", "setplot noise3",
                 f"wrdata filter_noise_{tag}.txt onoise_spectrum",
                 "rusage all", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def pump_noise(self, icp, vctrl, tag):
        name = f"pump_noise_{tag}"
        try:
            self.ngspice(name, self.pump_noise_deck(icp, vctrl, tag), None)
        except BenchError:
            # at tt, wire 2, band 18 at 400 MHz source stepping found no operating point and gmin stepping did
            note(f"pump noise {tag}: no operating point with source stepping; the deck runs once more with gmin "
                 f"stepping ({name}_srcstep.log)")
            self.b.set_aside(name, f"{name}_srcstep")
            self.b.ngspice(name, self.pump_noise_deck(icp, vctrl, tag, gmin=True), None)

    def spectrum(self, name, columns=1, zero=False):
        """A wrdata file of noise densities: frequencies and each column squared (per Hz); zero lets a
        column after the first be zero throughout."""
        path = self.b.dir / name
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as why:
            raise BenchError(f"{path}: {why}") from None
        if data.shape[1] != 2 * columns or data.shape[0] < 4:
            raise BenchError(f"{path}: {data.shape} values, not rows of {columns} frequency and density pairs")
        f = data[:, 0]
        values = data[:, 1::2]
        if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(data)) or np.any(values < 0) \
                or np.any(values[:, 0] <= 0) or (not zero and np.any(values <= 0)):
            raise BenchError(f"{path}: the frequencies do not rise or a density is not positive")
        if np.any(data[:, 2::2] != f[:, np.newaxis]):
            raise BenchError(f"{path}: the columns' frequencies differ")
        return f, [data[:, 2 * k + 1] ** 2 for k in range(columns)]

    def nb_share(self, nb_step, gain_nb, kvco, tag):
        """The share of the ring's gain that passes through nb: the frequency's slope in nb alone, from the
        step of NB_CURRENT into nb after the kicks, taken times nb's gain from vctrl."""
        (f0, f1), (nb0, nb1), (pb0, pb1) = nb_step["f"], nb_step["nb"], nb_step["pb"]
        if not nb1 - nb0 > 0 or not f1 - f0 > 0:
            raise BenchError(f"nb alone {tag}: {NB_CURRENT * 1e6:g} uA moves nb {1e3 * (nb1 - nb0):.3f} mV and the "
                             f"ring {(f1 - f0) / 1e6:.2f} MHz, not both up")
        share = (f1 - f0) / (nb1 - nb0) * gain_nb / kvco
        note(f"nb alone {tag}: {NB_CURRENT * 1e6:g} uA moves nb {1e3 * (nb1 - nb0):.2f} mV, "
             f"pb {1e3 * (pb1 - pb0):.3f} mV and the ring {(f1 - f0) / 1e6:.1f} MHz; nb follows vctrl by "
             f"{gain_nb:.4f}, so {share:.3f} of the ring's gain passes through nb")
        return share

    def noise_ahead(self, point):
        """Start a lock point's decks that need no other run's result, in the order noise_inputs reads them."""
        band, vctrl, tag = point.band, point.vctrl, point_tag(point)
        self.ahead.submit(f"pump_noise_{tag}", self.pump_noise_deck(point.icp, vctrl, tag), None)
        deck, stop, _ = self.kick_deck(band, vctrl, cal.RATIO * point.fref, tag)
        self.ahead.submit(f"kicks_{tag}", deck, stop)
        self.ahead.submit(f"bias_noise_{tag}", self.bias_noise_deck(band, vctrl, tag), None)

    def noise_inputs(self, point):
        """Every simulated input of the noise budget at one lock point."""
        band, vctrl, f_ring = point.band, point.vctrl, cal.RATIO * point.fref
        tag = point_tag(point)
        self.pump_noise(point.icp, vctrl, tag)
        phase, g, samples, fixed, nb_step = self.kick_run(band, vctrl, f_ring, tag)
        deck, devices, stack = self.stage_noise_deck(band, samples, fixed, tag)
        _, stats = self.ngspice(f"stage_noise_{tag}", deck, None)
        stage_ops(stats["log"], stack, self.vdd, tag)
        self.ngspice(f"bias_noise_{tag}", self.bias_noise_deck(band, vctrl, tag), None)
        white, flicker, lumped = [], [], []
        for j in range(NOISE_POINTS):
            f, (s, *each) = self.spectrum(f"stage_{tag}_{j}.txt", 1 + len(devices), zero=True)
            w, k = noise.fit_noise(f, s)
            white.append(w)
            lumped.append(k)
            flicker.append([noise.fit_flicker(f, d, FLICKER_FLOOR * k) for d in each])
        flicker = np.array(flicker).T
        bias = {}
        for n in ("pb", "nb"):
            f, (out, referred) = self.spectrum(f"bias_{n}_{tag}.txt", 2)
            bias[n] = noise.fit_noise(f, referred)
            if n == "nb":
                gain_nb = float(np.median(np.sqrt(out / referred)))
        share = self.nb_share(nb_step, gain_nb, point.kvco, tag)
        bias_white, bias_flicker = noise.bias_noise(bias["pb"], bias["nb"], share)
        f, (s,) = self.spectrum(f"pump_noise_{tag}.txt")
        below = f <= PUMP_FIT_MAX
        pump_white, pump_flicker = noise.fit_noise(f[below], s[below])
        filter_f, (filter_v,) = self.spectrum(f"filter_noise_{tag}.txt")
        ratio = flicker.sum(axis=0) / np.array(lumped)
        note(f"stage noise {tag} at {NOISE_POINTS} points: white {min(white):.3g} to {max(white):.3g} A^2/Hz, flicker "
             f"{min(lumped):.3g} to {max(lumped):.3g} A^2 in all, its {len(devices)} devices' own flicker summing to "
             f"{ratio.min():.2f} to {ratio.max():.2f} of it; V-to-I at vctrl {bias_white:.3g} V^2/Hz + "
             f"{bias_flicker:.3g} V^2/f; pump {pump_white:.3g} A^2/Hz + {pump_flicker:.3g} A^2/f with both on")
        return noise.Inputs(loop=point.loop, f_ring=f_ring, temp=self.b.temp, isf_phase=phase, isf=g,
                            noise_phase=np.arange(NOISE_POINTS) / NOISE_POINTS, stage_white=np.array(white),
                            stage_flicker=flicker, bias_white=bias_white, bias_flicker=bias_flicker,
                            pump_white=pump_white, pump_flicker=pump_flicker, pump_on=self.pfd_reset,
                            filter_f=filter_f, filter_v=filter_v, clk_slew=self.slews["clk"],
                            fb_slew=self.slews["fb"], ref_slew=self.slews["ref"])


def overlaps(a_rise, a_fall, b_rise, b_fall):
    """Lengths of the spans where both a and b are high, from their crossings."""
    def spans(rise, fall):
        out = []
        for r in rise:
            f = fall[fall > r]
            if f.size:
                out.append((r, f[0]))
        return out

    found = []
    for a0, a1 in spans(a_rise, a_fall):
        for b0, b1 in spans(b_rise, b_fall):
            lo, hi = max(a0, b0), min(a1, b1)
            if hi > lo:
                found.append(hi - lo)
    return np.array(found)


def stage_ops(log, nets, vdd, tag, margin=0.1):
    """The stage's operating point at each of NOISE_POINTS from its echo lines; a missing one, or a stack
    node outside the rails by more than margin, fails."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["stage-op"]:
            try:
                found[int(words[1])] = [float(w) for w in words[2:]]
            except ValueError:
                raise BenchError(f"stage noise {tag}: unread operating point {line!r}") from None
    if sorted(found) != list(range(NOISE_POINTS)) or any(len(v) != len(nets) for v in found.values()):
        raise BenchError(f"stage noise {tag}: operating points of {sorted(found)} of {NOISE_POINTS}, or not of {nets}")
    for j, volts in found.items():
        bad = [f"{n} {v:.4g} V" for n, v in zip(nets, volts) if not -margin <= v <= vdd + margin]
        if bad:
            raise BenchError(f"stage noise {tag}: at point {j} the operating point puts {', '.join(bad)}")
    return found


def span_mean(t, v, t0, t1):
    """Time-weighted mean of v from t0 to t1, the samples between and v interpolated at both ends."""
    if not t1 > t0:
        raise BenchError(f"no span from {t0:g} to {t1:g} s to take a mean over")
    inside = (t > t0) & (t < t1)
    x = np.concatenate([[t0], t[inside], [t1]])
    y = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.trapezoid(y, x) / (t1 - t0))


def point_tag(point):
    return f"f{point.fref / 1e6:.0f}_b{point.band}"


def noise_points(points, vdd, references=NOISE_REFERENCES_MHZ):
    """The lowest, middle (nearest mid-window) and highest lock points in use at each reference, each once,
    as (roles, point) in order of reference and control voltage."""
    out = []
    for mhz in references:
        at = sorted((p for p in points if abs(p.fref - mhz * 1e6) < 1), key=lambda p: (p.vctrl, p.band))
        if not at:
            raise BenchError(f"no lock point in use at {mhz} MHz for the noise budget")
        middle = min(at, key=lambda p: (abs(p.vctrl - vdd / 2), p.vctrl, p.band))
        roles = {}
        for role, p in (("lowest", at[0]), ("middle", middle), ("highest", at[-1])):
            roles.setdefault(p.band, (p, []))[1].append(role)
        out += [(tuple(r), p) for p, r in sorted(roles.values(), key=lambda x: x[0].vctrl)]
    return out


def kick_times(period):
    """Start times of the kicks: KICK_SPACING periods apart plus a golden-ratio step of phase each."""
    return [KICK_START + (k * KICK_SPACING + (k * KICK_PHASE_STEP) % 1.0) * period for k in range(KICKS)]


def slew(t, v, edges):
    """Mean slope of v at its crossings, from the samples either side of each (V/s)."""
    if edges.size == 0:
        raise BenchError("no edge to take an edge rate from")
    k = np.clip(np.searchsorted(t, edges), 1, t.size - 1)
    rates = np.abs((v[k] - v[k - 1]) / (t[k] - t[k - 1]))
    if not np.all(rates > 0):
        raise BenchError("an edge has no slope")
    return float(rates.mean())


def after(cause, effect, cname, ename, limit=0.5e-9):
    """Delay from the latest cause edge before each effect edge."""
    if cause.size == 0 or effect.size == 0:
        raise BenchError(f"no {ename} edge after a {cname} edge in the timing run")
    k = np.searchsorted(cause, effect) - 1
    ok = k >= 0
    d = effect[ok] - cause[k[ok]]
    d = d[d < limit]
    if d.size == 0:
        raise BenchError(f"no {ename} edge within {limit * 1e12:.0f} ps of a {cname} edge")
    return d


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text, scope):
    """A SPICE value: a number with a scale suffix, or {expression} of numbers and the scope's names."""
    expr = text.strip()
    if expr.startswith("{") and expr.endswith("}"):
        expr = expr[1:-1]
    elif expr.startswith("'") and expr.endswith("'"):
        expr = expr[1:-1]

    def number(m):
        scale = SUFFIX.get(m[2].lower(), None) if m[2] else 1.0
        if scale is None:
            raise BenchError(f"value {text!r}: unknown scale {m[2]!r}")
        return repr(float(m[1]) * scale)

    expr = re.sub(r"(?<![\w.])(\d+\.?\d*(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(?![\w])", number, expr, flags=re.I)
    if not re.fullmatch(r"[\d.eE+\-*/() a-z_]*", expr):
        raise BenchError(f"value {text!r} is no expression of numbers and {sorted(scope)}")
    try:
        return float(eval(expr, {"__builtins__": {}}, dict(scope)))  # noqa: S307
    except Exception as why:
        raise BenchError(f"value {text!r}: {why}") from None


COLD_REFERENCES_MHZ = (300, 400)
COLD_LIMIT = 4000
COLD_LINE = re.compile(r"(?m)^cold_start fref_mhz (\d+) locked ([01]) cal_fail ([01]) cycles (\d+) band (\d+) icp (\d+) "
                       r"vctrl (\S+)$")


def cold_start(folder, vdd, params_path):
    """indaq_ctrl with the real-number model from reset at 300 and 400 MHz; one result a reference."""
    folder = Path(folder)
    try:
        read(params_path)
    except (OSError, ValueError) as why:
        raise BenchError(f"cold start: {why}") from None
    sources = [ROOT / "tb" / "cold_start_tb.sv", ROOT / "model" / "indaq_model.sv",
               *sorted((ROOT / "model").glob("*_rnm.sv")), *sorted((ROOT / "rtl").glob("*.sv"))]
    for need in sources[:2] + [ROOT / "model" / "indaq_params.svh"]:
        if not need.is_file():
            raise BenchError(f"cold start: {need} is missing")
    sim = folder / "cold_start.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(sim), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"cold start: iverilog failed: {done.stderr.strip()[:400]}")
    out = {}
    for mhz in COLD_REFERENCES_MHZ:
        log = folder / f"cold_start_{mhz}.log"
        done = subprocess.run(["vvp", "-n", str(sim), f"+fref_mhz={mhz}", f"+vdd={vdd}",
                               f"+params={params_path}", f"+limit={COLD_LIMIT}"],
                              capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        found = COLD_LINE.search(done.stdout)
        if done.returncode or not found or re.search(r"(?mi)^\s*(error|fatal)", done.stdout + done.stderr):
            raise BenchError(f"cold start at {mhz} MHz failed (exit {done.returncode}); see {log}")
        ref, locked, fail, cycles, band, icp, vctrl = found.groups()
        out[mhz] = dict(locked=locked == "1", cal_fail=fail == "1", cycles=int(cycles), band=int(band),
                        icp=int(icp), vctrl=float(vctrl))
        note(f"cold start at {mhz} MHz: {'locked' if locked == '1' else 'no lock'}"
             f"{', cal_fail' if fail == '1' else ''} after {cycles} reference cycles, band {band}, icp {icp}, "
             f"vctrl {float(vctrl):.3f} V")
    return out


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def run(args):
    bench = Bench(args)
    mb = ModelBench(bench)
    mb.ahead = Ahead(bench)
    try:
        return run_bench(bench, mb)
    finally:
        mb.ahead.close()


def run_bench(bench, mb):
    note(f"model: corner {bench.corner} vdd {bench.vdd:g} V temp {bench.temp:g} C wire {bench.wire:g}, "
         f"cells {bench.cells}")
    vgrid, ring = mb.ring_table()
    pgrid, up, dn = mb.pump_table()
    r, c1, c2 = mb.filter_values()
    band, vctrl = timing_band(vgrid, ring, bench.vdd)
    quad_delay, fb_delay = mb.dividers(band, vctrl)
    pfd_reset, pfd_delay = mb.pfd()
    times = dict(quad_delay=quad_delay, fb_delay=fb_delay, pfd_reset=pfd_reset, pfd_delay=pfd_delay)
    p = Params(vdd=bench.vdd, rscale=bench.rscale, cscale=bench.cscale, ring_vctrl=vgrid, ring_hz=ring,
               pump_vctrl=pgrid, pump_up=up, pump_dn=dn, filter_r=r, filter_c1=c1, filter_c2=c2,
               pfd_reset=times["pfd_reset"], quad_delay=times["quad_delay"], fb_delay=times["fb_delay"])
    path = bench.dir / PARAMS_FILE
    delay = times["quad_delay"] + times["fb_delay"] + times["pfd_delay"]
    note(f"parameters in {path}; loop delay {delay * 1e12:.1f} ps (quad_div {times['quad_delay'] * 1e12:.1f}, "
         f"fb_div {times['fb_delay'] * 1e12:.1f}, pfd {times['pfd_delay'] * 1e12:.1f}), "
         f"pfd reset {times['pfd_reset'] * 1e12:.1f} ps")
    points = cal.operating_points(p, delay)
    if not points:
        raise BenchError("no band has a lock point inside the control window at any reference")
    # a mid count within one count of the threshold may take either half in the logic
    every = cal.operating_points(p, delay, both=True)
    for pt in every:
        note(f"fref {pt.fref / 1e6:.0f} MHz band {pt.band:2d}: vctrl {pt.vctrl:.3f} V, kvco "
             f"{pt.kvco / 1e9:.2f} GHz/V, D {pt.d} ({'lower' if pt.low else 'upper'} half, corrected {pt.d_eff}), "
             f"gain against the count's {cal.secant_ratio(p, pt):.3f}, icp {pt.icp:2d} "
             f"({pt.icp_a * 1e6:.1f} uA), crossover "
             f"{pt.fc / 1e6:.1f} MHz, bandwidth {pt.bw / 1e6:.1f} MHz, margin {pt.pm:.1f} deg")
    ratios = [cal.secant_ratio(p, pt) for pt in every]
    note(f"gain at the lock point against the gain that the corrected count stands for: {min(ratios):.3f} to "
         f"{max(ratios):.3f}")
    # the charge run and the noise runs need only the lock points, so they start together
    at = charge_point(points, band)
    charge_deck = mb.charge_deck(at.icp, vctrl)
    mb.ahead.submit("charge", *charge_deck)
    chosen = noise_points(points, bench.vdd)
    for _, point in chosen:
        mb.noise_ahead(point)
    p.pump_charge, _ = mb.charge(at.icp, vctrl, charge_deck)
    write(path, p, bench.corner, bench.wire)
    low_d = sorted({(pt.band, int(pt.fref / 1e6)) for pt in every if pt.d < cal.D_MIN})
    if low_d:
        note(f"gain count below the logic's floor {cal.D_MIN} (cal_fail) at band, MHz: {low_d}")
    figure("bw_min_mhz", min(pt.bw for pt in every) / 1e6)
    figure("bw_max_mhz", max(pt.bw for pt in every) / 1e6)
    figure("pm_min_deg", min(pt.pm for pt in every))
    figure("charge_fc", p.pump_charge * 1e15)
    mb.pfd_reset = times["pfd_reset"]
    phase_noise(mb, bench, chosen)
    cold = cold_start(bench.dir, bench.vdd, path)
    locked = all(c["locked"] and not c["cal_fail"] for c in cold.values())
    figure("cold_locked", int(locked))
    if locked:
        figure("lock_us", max(c["cycles"] / mhz for mhz, c in cold.items()))
    for mhz, c in cold.items():
        figure(f"band_{mhz}", c["band"])
        figure(f"icp_{mhz}", c["icp"])
    figure("loop_delay_ps", delay * 1e12)
    figure("pfd_reset_ps", times["pfd_reset"] * 1e12)
    figure("cpu_min", cpu_seconds() / 60, 3)
    return 0


def charge_point(points, band):
    """The charge run's lock point: 400 MHz in the timing band, with its pump code."""
    at = [pt for pt in points if pt.band == band and pt.fref == 400e6]
    if len(at) != 1:
        raise BenchError(f"band {band} has no 400 MHz operating point for the charge run")
    return at[0]


def phase_noise(mb, bench, chosen):
    """The noise runs at the lock points chosen by noise_points, the budgets, their tables, and the worst as
    jitter_ps."""
    results = []
    for roles, point in chosen:
        tag = point_tag(point)
        out = noise.budget(mb.noise_inputs(point))
        where = (f"fref {point.fref / 1e6:.0f} MHz, band {point.band}, vctrl {point.vctrl:.3f} V "
                 f"({', '.join(roles)} lock point at {point.fref / 1e6:.0f} MHz), icp {point.icp}")
        noise.write_table(bench.dir / f"phase_noise_{tag}.txt", out,
                          f"# generated by bench/loop.py --mode model at corner {bench.corner}, wire {bench.wire:g}; "
                          f"phase noise at the ring at {where}, integrated from {noise.band_text(out.band)}; "
                          "an estimate from simulated sensitivities and device noise")
        note(f"jitter {out.total * 1e12:.3f} ps at {where}, from {noise.band_text(out.band)}: "
             + ", ".join(f"{k} {out.jitter[k] * 1e12:.3f}" for k in noise.SOURCES))
        results.append(((where, point), out))
    (where, point), out = noise.worst(results)
    path = bench.dir / NOISE_FILE
    noise.write_table(path, out, f"# generated by bench/loop.py --mode model at corner {bench.corner}, wire "
                                 f"{bench.wire:g}; phase noise at the ring at {where}, the worst of "
                                 f"{len(results)} lock points, integrated from {noise.band_text(out.band)}; an "
                                 "estimate from simulated sensitivities and device noise")
    note(f"worst jitter of {len(results)} lock points at {where}, from {noise.band_text(out.band)}")
    for source in noise.SOURCES:
        note(f"jitter from {source}: {out.jitter[source] * 1e12:.3f} ps ({100 * out.share(source):.1f}%)")
    f_ring = out.f_ring
    l_1mhz = out.ring_l(1e6)
    note(f"free ring L(1 MHz) {l_1mhz:.1f} dBc/Hz at {f_ring / 1e9:.1f} GHz, "
         f"{l_1mhz - 20 * math.log10(f_ring / 5.6e9):.1f} dBc/Hz scaled to 5.6 GHz; table in {path}")
    figure("jitter_ps", out.total * 1e12)
    figure("jitter_fref_mhz", round(point.fref / 1e6))
    figure("jitter_band", point.band)
    figure("jitter_vctrl", point.vctrl)
    figure("jitter_top_mhz", out.band[1] / 1e6, 5)
    for source in noise.SOURCES:
        figure(f"jitter_{source}_ps", out.jitter[source] * 1e12)
    figure("ring_l1mhz_dbc", l_1mhz)


def timing_band(grid, table, vdd):
    """Band and control voltage of the 400 MHz lock point nearest mid-window."""
    target = cal.RATIO * 400e6
    best = None
    for band in range(table.shape[0]):
        f = table[band]
        if f[0] <= target <= f[-1]:
            v = float(np.interp(target, f, grid))
            if best is None or abs(v - vdd / 2) < abs(best[1] - vdd / 2):
                best = (band, v)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e9:.1f} GHz on the grid")
    return best


def main(args):
    try:
        return run(args)
    except (BenchError, ValueError, FileNotFoundError, subprocess.SubprocessError) as why:
        note(f"failed: {why}")
        return 1
