#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from indaq import mismatch  # noqa: E402
from indaq.kit import CORNERS, MODELS, OSDI  # noqa: E402
from indaq.measure import crossings  # noqa: E402
from indaq.netlist import logical_lines  # noqa: E402
from indaq.raw import read_raw  # noqa: E402
from indaq.stoptime import reached, stop_text, stop_time  # noqa: E402
from indaq.window import kick, spread, threshold  # noqa: E402

KIT_CELLS = ROOT / "scripts" / "kit_cells.py"

CELL = "vc_window"
FILTER = "loop_filter"
SEEDS = tuple(range(1, 31))
PARALLEL = 2
# the largest band step in use, in mV of vctrl, that must land between the two thresholds; the ring
# table's step at the seam between band 15 and band 16 may replace it
BAND_STEP_MV = 150.0
WINDOW_EDGE = 0.20

# a kit inverter stands in for the D input of indaq_ctrl's first synchroniser flop on each output: with the
# kit's DFFHQNx1 and its parasitic network the dc sweep found no operating point near the high threshold
SYNC = "INVx1_ASAP7_75t_R"
WIRE_CAP = "{0.15f*wire}"
OPTIONS = ".options method=trap abstol=1e-12"

# dc sweeps, up from SWEEP_SPAN below the low tap to SWEEP_SPAN above the high tap and back down; each sweep
# starts from an operating point, found by gmin stepping, which costs as much as 200 points. An output flips
# within one 1 mV step, so a threshold is read within 0.5 mV. At the default 100 iterations a point that some
# mismatch seeds put on the high threshold found no solution.
DC_OPTIONS = ".options abstol=1e-12 itl2=500"
TAPS = {"low": 0.35, "high": 0.65}
SWEEP_SPAN = 0.04
SWEEP_STEP = 1e-3

# kick runs: a pump stand-in ramps vctrl from KICK_SPAN beyond a threshold through it behind loop_filter's R,
# C1 and C2, beside a second copy of them without the cell; the difference of their vctrl is the cell's
# disturbance. A ramp cannot turn within a run: R (C1 + C2) is about 80 ns, so the step of 2 I R at a turn
# would need over 200 ns more of ramp to keep the second crossing clear of it, so each direction has its own
# run. With 0.5 uA the outputs switch 110 to 130 ns into the run at tt, ss and ff.
KICK_SPAN = 0.015
KICK_CURRENT = 0.5e-6
KICK_SOFT = 10e-9
KICK_STOP = 250e-9
# the step can collapse at the instant an output switches, at one largest step and not at another, with no
# pattern over corners (failure note on the kick run): a run that stalls runs again at the next step here,
# its first log kept beside it
KICK_TMAX = (20e-12, 13e-12, 8e-12)
STALLED = "Timestep too small"
KICK_BEFORE = 20e-9
KICK_AFTER = 100e-9
KICK_FIT = 40e-9


class BenchError(Exception):
    pass


def note(text):
    print(f"window: {text}", file=sys.stderr, flush=True)


def subckt_ports(text):
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise BenchError(f"cannot read the subcircuit line {line!r}")
            found[words[1]] = [w for w in words[2:] if "=" not in w]
    return found


def filter_elements(text):
    """The value texts of R, C1 and C2 in loop_filter: R from vctrl to the node of C1, C2 from vctrl to vss."""
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == FILTER:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "rRcC" and not words[0].lower().startswith("cwire"):
            body.append(words)
    if ports is None:
        raise BenchError(f"no subcircuit {FILTER}")
    vss, vctrl = ports[1], ports[2]
    grounded = {w[1] if w[2] == vss else w[2]: w[3] for w in body if w[0][0] in "cC" and vss in w[1:3]}
    found = {}
    for words in body:
        if words[0][0] in "rR" and vctrl in words[1:3]:
            other = words[2] if words[1] == vctrl else words[1]
            if other in grounded and other not in ports:
                found.update(r=words[3], c1=grounded[other])
    if "r" not in found or vctrl not in grounded:
        raise BenchError(f"{FILTER}: no R from vctrl to C1, or no C2 on vctrl")
    return found | {"c2": grounded[vctrl]}


class Bench:
    def __init__(self, args):
        env = os.environ
        if args.corner:
            corner = CORNERS[args.corner]
            self.corner = args.corner
            self.vdd, self.wire = corner["vdd"], args.wire
            self.dir = Path(args.dir or ROOT / "build" / "window" / f"{args.corner}_w{args.wire:g}").resolve()
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(
                f".include {MODELS.format(corner['process'].upper())}\n.temp {corner['temp']}\n"
                f".param vdd={self.vdd} rscale={corner['rscale']} cscale={corner['cscale']} wire={self.wire}\n")
        else:
            try:
                self.corner = env["SIGNOFF_CORNER"]
                self.vdd, self.wire = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_WIRE"])
                self.dir = Path(env["SIGNOFF_DIR"]).resolve()
                self.header = Path(env["SIGNOFF_HEADER"]).resolve()
            except KeyError as missing:
                raise BenchError(f"{missing} is not set: run under signoff or give --corner") from None
        cells = args.cells or env.get("SIGNOFF_NETLIST")
        if not cells:
            raise BenchError("no cells: give --cells or set SIGNOFF_NETLIST")
        self.seeds = tuple(range(1, args.seeds + 1))
        self.jobs = args.jobs
        self.cpu = 0.0
        self.steps = 0
        (self.dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")

        text = Path(cells).read_text()
        self.ports = subckt_ports(text)
        missing = [c for c in (CELL, FILTER) if c not in self.ports]
        if missing:
            raise BenchError(f"the netlist {cells} holds no {', '.join(missing)}")
        if SYNC not in self.ports:
            done = subprocess.run([sys.executable, str(KIT_CELLS), SYNC], capture_output=True, text=True)
            if done.returncode:
                raise BenchError(f"kit_cells.py {SYNC}: {done.stderr.strip()}")
            text += "\n" + done.stdout
        self.cells_text = text
        self.cells = self.dir / "window_cells.spice"
        self.cells.write_text(text)

    def instance(self, name, cell, nets):
        ports = subckt_ports(self.cells_text)[cell] if cell not in self.ports else self.ports[cell]
        unknown = [p for p in ports if p.lower() not in nets]
        if unknown:
            raise BenchError(f"{cell}: no net for the port {', '.join(unknown)}")
        return f"{name} " + " ".join(nets[p.lower()] for p in ports) + f" {cell}"

    def dut(self, vctrl, loads=True):
        """The cell on vctrl, each output into the synchroniser's stand-in where loads is set, and the bench's
        own wire loads."""
        lines = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
                 self.instance("xw", CELL, {"vdd": "vdd", "vss": "0", "en": "en", "vctrl": vctrl,
                                            "vc_low": "vc_low", "vc_high": "vc_high"})]
        for k, out in enumerate(("vc_low", "vc_high") if loads else ()):
            lines.append(self.instance(f"xs{k}", SYNC, {"vss": "0", "vdd": "vdd", "a": out, "y": f"sync{k}"}))
        lines += [f"Cw{net} {net} 0 {WIRE_CAP}" for net in ("en", vctrl, "vc_low", "vc_high")]
        return lines

    # decks

    def sweep_ends(self, direction):
        # whole steps, so that both directions take the same points
        low = math.floor((TAPS["low"] * self.vdd - SWEEP_SPAN) / SWEEP_STEP) * SWEEP_STEP
        high = math.ceil((TAPS["high"] * self.vdd + SWEEP_SPAN) / SWEEP_STEP) * SWEEP_STEP
        return (low, high) if direction == "up" else (high, low)

    def dc_deck(self, name, cells, top):
        lines = [f"* window dc {name}", f".include {self.header}", f".include {cells}", *top, DC_OPTIONS,
                 ".control", "set wr_singlescale", "set numdgt=10"]
        for direction in ("up", "down"):
            start, stop = self.sweep_ends(direction)
            step = SWEEP_STEP if stop > start else -SWEEP_STEP
            lines += [f"dc Vctl {start:.6f} {stop:.6f} {step:g}",
                      f"wrdata {name}_{direction}.txt v(vc_low) v(vc_high) i(vdd)"]
        lines += ["rusage all", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def dc_job(self, seed):
        # a gate load draws nothing at dc, and the kit inverter's parasitic network doubles the sweeps' cost
        top = ["Vctl vctrl 0 0.3", *self.dut("vctrl", loads=False)]
        if seed is None:
            return "nominal", self.dc_deck("nominal", self.cells, top)
        text, draws = mismatch.apply(self.cells_text + "\n" + "\n".join(top) + "\n", seed, [CELL])
        note(mismatch.summary(seed, mismatch.SIGMA_1FIN, draws))
        name = f"seed{seed:02d}"
        (self.dir / f"{name}_draws.txt").write_text(
            "".join(f"{path} {device} {nfin} {nf} {value:.6e}\n" for path, device, nfin, nf, value in draws))
        cells = self.dir / f"{name}_cells.spice"
        cells.write_text(text)
        # the mismatched copy carries the top lines too
        return name, self.dc_deck(name, cells, [])

    def kick_deck(self, name, start, sign, tmax):
        """vctrl from start, ramped down (sign -1) or up (+1) by the pump stand-in."""
        i = -sign * KICK_CURRENT
        pwl = f"PWL(0 0 {KICK_SOFT:g} {i:g})"
        rc = filter_elements(self.cells_text)
        lines = [f"* window kick {name}", f".include {self.header}", f".include {self.cells}",
                 *self.dut("vctrl"),
                 # the pump's current source, sinking for a ramp down
                 f"Ipump vctrl 0 {pwl}", f"Ipumpr vref 0 {pwl}",
                 f"Rf vctrl c1 {rc['r']}", f"C1f c1 0 {rc['c1']}", f"C2f vctrl 0 {rc['c2']}",
                 f"Rfr vref c1r {rc['r']}", f"C1fr c1r 0 {rc['c1']}", f"C2fr vref 0 {rc['c2']}",
                 f"Cwvref vref 0 {WIRE_CAP}",
                 f".ic v(vctrl)={start:.6f} v(vref)={start:.6f} v(c1)={start:.6f} v(c1r)={start:.6f}",
                 OPTIONS, ".control", "set filetype=binary",
                 "save v(vctrl) v(vref) v(vc_low) v(vc_high)",
                 f"tran 0.1n {stop_text(KICK_STOP)} 0 {tmax * 1e12:g}p",
                 "rusage all", f"write {name}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n", KICK_STOP

    # ngspice

    def start(self, name, deck):
        (self.dir / f"{name}.sp").write_text(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), OMP_NUM_THREADS="1")
        with open(self.dir / f"{name}.log", "w") as out, open(self.dir / f"{name}.err", "w") as err:
            return name, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, stdout=out, stderr=err,
                                          env=env)

    def finish(self, job):
        name, proc = job
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        self.cpu += usage.ru_utime + usage.ru_stime
        log = self.dir / f"{name}.log"
        text = log.read_text(errors="replace") + "\n" + (self.dir / f"{name}.err").read_text(errors="replace")
        bad = [line.strip() for line in text.splitlines()
               if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|"
                            r"did not converge|no convergence", line, re.I)]
        if proc.returncode or bad:
            raise BenchError(f"ngspice {name} failed (exit {proc.returncode}): {'; '.join(bad[:2])}; see {log}")
        steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
        self.steps += int(steps[1]) if steps else 0
        return name

    def run_all(self, jobs):
        """Run (name, deck) jobs, self.jobs at a time; every started run ends before a failure is raised."""
        running, failures, done = [], [], []
        queue = list(jobs)
        while queue or running:
            while queue and len(running) < self.jobs and not failures:
                running.append(self.start(*queue.pop(0)))
            if not running:
                break
            try:
                done.append(self.finish(running.pop(0)))
            except BenchError as why:
                failures.append(str(why))
        if failures:
            raise BenchError("; ".join(failures))
        return done

    # figures

    def sweep(self, name, direction):
        path = self.dir / f"{name}_{direction}.txt"
        if not path.is_file():
            raise BenchError(f"{path}: no sweep written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 4 or data.shape[0] < 10:
            raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not the sweep of "
                             "vctrl, vc_low, vc_high and the supply current")
        ends = self.sweep_ends(direction)
        if abs(data[0, 0] - ends[0]) > 1e-6 or abs(data[-1, 0] - ends[1]) > SWEEP_STEP:
            raise BenchError(f"{path}: the sweep runs {data[0, 0]:.4f} to {data[-1, 0]:.4f} V, not "
                             f"{ends[0]:.4f} to {ends[1]:.4f} V")
        return data

    def thresholds(self, name):
        """Both thresholds of one run in both directions, and its largest supply current."""
        level = self.vdd / 2
        found, current = {}, 0.0
        for direction in ("up", "down"):
            v, low, high, idd = self.sweep(name, direction).T
            for side, out in (("low", low), ("high", high)):
                # vc_low asserts on the way down, vc_high on the way up
                asserts = (side == "low") == (direction == "down")
                try:
                    found[side, direction] = threshold(v, out, level, "rise" if asserts else "fall")
                except ValueError as why:
                    raise BenchError(f"{name}, {side} threshold, sweep {direction}: {why}") from None
            # i(vdd) is positive into the source's plus node
            current = max(current, float(np.max(-idd)))
        return found, current

    def kicks(self, nominal):
        """Four runs, each threshold crossed down and up from the nominal thresholds: {name: side}."""
        plan, queue = {}, []
        for side in ("low", "high"):
            for sign in (-1, 1):
                name = f"kick_{side}_{'down' if sign < 0 else 'up'}"
                plan[name] = (side, nominal[side, "down" if sign < 0 else "up"] - sign * KICK_SPAN, sign)
                queue.append((name, 0))
        running = []
        while queue or running:
            while queue and len(running) < self.jobs:
                name, attempt = queue.pop(0)
                side, start, sign = plan[name]
                deck, _ = self.kick_deck(name, start, sign, KICK_TMAX[attempt])
                running.append((self.start(name, deck), attempt))
            job, attempt = running.pop(0)
            try:
                self.finish(job)
            except BenchError as why:
                if STALLED not in str(why) or attempt + 1 == len(KICK_TMAX):
                    for other, _ in running:
                        other[1].wait()
                    raise
                name = job[0]
                (self.dir / f"{name}.log").rename(self.dir / f"{name}_stalled{attempt + 1}.log")
                note(f"{name} stalled at a largest step of {KICK_TMAX[attempt] * 1e12:g} ps; again at "
                     f"{KICK_TMAX[attempt + 1] * 1e12:g} ps")
                queue.append((name, attempt + 1))
        return {name: side for name, (side, _, _) in plan.items()}

    def kick_of(self, name, tstop, side):
        data = read_raw(self.dir / f"{name}.raw")
        t = data["time"]
        if not reached(t[-1], tstop):
            raise BenchError(f"ngspice {name} stopped at {t[-1]:.6g} s of {stop_time(tstop):.6g} s")
        out = data[f"v(vc_{side})"]
        switches = np.sort(np.concatenate([crossings(t, out, self.vdd / 2, edge) for edge in ("rise", "fall")]))
        if switches.size != 1:
            raise BenchError(f"{name}: vc_{side} switched {switches.size} times, not once")
        return kick(t, data["v(vctrl)"] - data["v(vref)"], switches, KICK_BEFORE, KICK_AFTER, KICK_FIT)


def run(args):
    bench = Bench(args)
    note(f"corner {bench.corner}, vdd {bench.vdd:g} V, wire {bench.wire:g}, "
         f"seeds {bench.seeds[0]} to {bench.seeds[-1]}")
    jobs = [bench.dc_job(None)] + [bench.dc_job(seed) for seed in bench.seeds]
    bench.run_all(jobs)

    nominal, current = bench.thresholds("nominal")
    note("nominal: low " + ", ".join(f"{nominal['low', d]:.4f}" for d in ("down", "up")) +
         " V, high " + ", ".join(f"{nominal['high', d]:.4f}" for d in ("up", "down")) +
         f" V (down, up / up, down), {current * 1e6:.3f} uA at most")
    found = {}
    for seed in bench.seeds:
        found[seed], _ = bench.thresholds(f"seed{seed:02d}")
    figures = {}
    for side in ("low", "high"):
        for direction in ("up", "down"):
            values = np.array([found[s][side, direction] for s in bench.seeds])
            lo, hi = spread(values)
            figures[side, direction] = (lo, hi)
            note(f"{side} threshold, sweep {direction}: {values.min():.4f} (seed {bench.seeds[values.argmin()]}) "
                 f"to {values.max():.4f} V (seed {bench.seeds[values.argmax()]}), mean {values.mean():.4f}, "
                 f"sigma {1e3 * values.std(ddof=1):.2f} mV")
    low_min = min(figures["low", d][0] for d in ("up", "down"))
    low_max = max(figures["low", d][1] for d in ("up", "down"))
    high_min = min(figures["high", d][0] for d in ("up", "down"))
    high_max = max(figures["high", d][1] for d in ("up", "down"))
    hyst = max(abs(found[s][side, "up"] - found[s][side, "down"]) for s in bench.seeds for side in ("low", "high"))
    gap = high_min - low_max

    kicks = []
    for name, side in bench.kicks(nominal).items():
        kicks.append(bench.kick_of(name, KICK_STOP, side))
        note(f"{name}: {kicks[-1] * 1e3:.4f} mV")

    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = bench.cpu + own.ru_utime + own.ru_stime
    for name, value in (("low_min_v", low_min), ("low_max_v", low_max), ("high_min_v", high_min),
                        ("high_max_v", high_max), ("gap_mv", 1e3 * gap),
                        ("gap_margin_mv", 1e3 * gap - BAND_STEP_MV), ("band_step_mv", BAND_STEP_MV),
                        ("low_inside_mv", 1e3 * (low_min - WINDOW_EDGE)),
                        ("high_inside_mv", 1e3 * (bench.vdd - WINDOW_EDGE - high_max)),
                        ("hysteresis_mv", 1e3 * hyst), ("kick_mv", 1e3 * max(kicks)),
                        ("current_ua", 1e6 * current), ("seeds", len(bench.seeds)), ("cpu_min", cpu / 60)):
        print(f"{name} = {value if isinstance(value, int) else f'{value:.4g}'}", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description="Thresholds, kick and current of the vctrl window detector "
                                                 "under mismatch.")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1, help="wire load factor with --corner")
    parser.add_argument("--dir", help="run folder with --corner")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="ngspice runs at once")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not 2 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds must lie between 2 and {len(SEEDS)}")
    try:
        return run(args)
    except (BenchError, ValueError, FileNotFoundError) as why:
        note(f"failed: {why}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
