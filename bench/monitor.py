#!/usr/bin/env python3
import argparse
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from indaq import mismatch  # noqa: E402
from indaq.monitor import (  # noqa: E402
    READING_SELS,
    codes_by_sel,
    duty_pct,
    parse_steps,
    reading_deg,
    skew_deg,
    worst_error,
)
from indaq.kit import CORNERS, MODELS, OSDI  # noqa: E402
from indaq.raw import read_raw  # noqa: E402

CELLS = ("quad_monitor", "clk_buf")
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
MON_SEQ = ROOT / "rtl" / "mon_seq.sv"
COSIM = ROOT / "bench" / "mon_seq_cosim.sv"

F_CLK = 1.6e9
T_CLK = 1 / F_CLK
F_REF = 400e6
T_REF = 1 / F_REF
SKEWS = (-10.0, -5.0, 0.0, 5.0, 10.0)
DUTY_Q = 0.51
SEEDS = (1, 2, 3)
SEED_SKEWS = (-10.0, 10.0)
# the source edge into the kit buffer; the cells' own edges follow from the buffers
SOURCE_EDGE = 15e-12
CLK_START = 0.1e-9
# stands in for fb_div and its dummy on clk and clkq, as on the chip
CLK_LOAD = "100f"
# the bias cell's monitor current
I_MON = "4u"
REF_START = 1e-9
RST_AT = 1.5e-9
RUN_FROM, RUN_TO = 2.5e-9, 5.0e-9
BRIDGE_EDGE = 20e-12
WIRE_CAP = "{0.15f*wire}"
# at 8 ps the step stalls on the kit buffer's parasitic nodes and as the comparator resolves;
# abstol as in the loop bench. A run whose step stalls all the same is run once more with a finer step
TMAX = 4e-12
TMAX_RETRY = 2.5e-12
OPTIONS = ".options method=trap abstol=1e-10"
# XNOR mean of sel 000 at zero skew, seen in the first cut: the filter's idle state
IDLE_MEAN = 0.53
FILTER_NODES = ("f1", "f2", "fout")
# the bridges' A devices lower trtol to 1 for the whole deck; 7, the analog default, stalls at reset
XTRTOL = 3
# two duty readings are shared only between runs whose clk and clkq duty agree this closely
SHARE_TOL_PCT = 0.05
JOBS = 2
EDGE_TOL = 50e-12


class BenchError(Exception):
    pass


class StepError(BenchError):
    pass


def note(text):
    print(f"monitor: {text}", file=sys.stderr, flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def rtl_timing(path=MON_SEQ):
    """mon_seq's settle, step and strobe constants, in reference cycles."""
    text = Path(path).read_text()
    out = {}
    for name in ("SETTLE_GATE", "SETTLE_DUTY", "STEP_CYCLES", "STROBE_AT"):
        m = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d*'d(\d+)\s*;", text)
        if not m:
            raise BenchError(f"{path}: no localparam {name}")
        out[name.lower()] = int(m[1])
    return out


def reading_ends(timing, count):
    """Reference edges after the run edge at which each of the first count readings ends."""
    ends, edge = [], 0
    for sel in READING_SELS[:count]:
        settle = timing["settle_duty"] if sel[:2] == "11" else timing["settle_gate"]
        edge += settle + 6 * timing["step_cycles"]
        ends.append(edge)
    return ends


class Case:
    def __init__(self, name, skew, duty_q=0.5, seed=None, readings=4, shares=None):
        self.name, self.skew, self.duty_q, self.seed = name, skew, duty_q, seed
        self.readings, self.shares = readings, shares
        self.codes = None
        self.result = None
        self.tmax = TMAX


def cases(seeds=True):
    out = [Case(f"skew {s:+g}", s, readings=4 if s == 0 else 2, shares=None if s == 0 else "skew +0") for s in SKEWS]
    out.append(Case(f"clkq duty {DUTY_Q * 100:g}%", 0.0, duty_q=DUTY_Q))
    if seeds:
        out += [Case(f"seed {seed} skew {s:+g}", s, seed=seed) for seed in SEEDS for s in SEED_SKEWS]
    return out


class Bench:
    def __init__(self, args):
        env = os.environ
        if args.corner:
            corner = CORNERS[args.corner]
            self.corner, self.vdd = args.corner, corner["vdd"]
            self.wire = args.wire
            self.dir = Path(args.dir or ROOT / "build" / "monitor" / f"{args.corner}_w{args.wire:g}").resolve()
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(
                f".include {MODELS.format(corner['process'].upper())}\n.temp {corner['temp']}\n"
                f".param vdd={self.vdd} rscale={corner['rscale']} cscale={corner['cscale']} wire={self.wire}\n")
        else:
            try:
                self.corner, self.vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
                self.wire = float(env["SIGNOFF_WIRE"])
                self.dir = Path(env["SIGNOFF_DIR"]).resolve()
                self.header = Path(env["SIGNOFF_HEADER"]).resolve()
            except KeyError as missing:
                raise BenchError(f"{missing} is not set: run under signoff or give --corner") from None
        cells = args.cells or env.get("SIGNOFF_NETLIST")
        if not cells:
            raise BenchError("no cells: give --cells or set SIGNOFF_NETLIST")
        self.cells = Path(cells).resolve()
        self.cells_text = self.cells.read_text()
        for cell in CELLS:
            if not re.search(rf"(?im)^\.subckt\s+{cell}\s", self.cells_text):
                raise BenchError(f"{self.cells} defines no {cell}")
        self.jobs = args.jobs
        self.filter_nodes = FILTER_NODES
        self.timing = rtl_timing()
        (self.dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_cells.py"), KIT_BUFFER],
                              capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"kit_cells.py {KIT_BUFFER}: {done.stderr.strip()}")
        self.kit = self.dir / "bench_kit.spice"
        self.kit.write_text(done.stdout)
        self.vvp = self.dir / "mon_seq.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(self.vvp), "-s", "mon_seq_cosim",
                               str(MON_SEQ), str(COSIM)], capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"iverilog mon_seq_cosim: {done.stderr.strip()}")

    def dut(self, case):
        lines = ["xci vdd 0 bi clk clk_buf", "xcq vdd 0 bq clkq clk_buf",
                 "xmon vdd 0 en clk clkq imon s2 s1 s0 c5 c4 c3 c2 c1 c0 st out quad_monitor"]
        if case.seed is None:
            return [f".include {self.cells}", *lines]
        text, draws = mismatch.apply(self.cells_text + "\n" + "\n".join(lines) + "\n", case.seed, CELLS)
        path = self.dir / f"{self.tag(case)}_cells.spice"
        path.write_text(text)
        note(f"{case.name}: {mismatch.summary(case.seed, mismatch.SIGMA_1FIN, draws)} in {', '.join(CELLS)}")
        return [f".include {path}"]

    @staticmethod
    def tag(case):
        return re.sub(r"[^a-z0-9]+", "_", case.name.lower().replace("+", "p").replace("-", "m")).strip("_")

    def tstop(self, case):
        return self.run_edge() + reading_ends(self.timing, case.readings)[-1] * T_REF + 0.4e-9

    @staticmethod
    def run_edge():
        """The first reference rise after run rises: mon_seq leaves IDLE on it."""
        k = 0
        while REF_START + k * T_REF <= RUN_FROM:
            k += 1
        return REF_START + k * T_REF

    def deck(self, case):
        vdd = self.vdd
        t_q = CLK_START + T_CLK / 4 + case.skew / 360 * T_CLK
        high = lambda d: d * T_CLK - SOURCE_EDGE  # noqa: E731
        nets = ["si", "sq", "bi", "bq", "clk", "clkq", "imon", "en", "s2", "s1", "s0",
                "c5", "c4", "c3", "c2", "c1", "c0", "st", "out"]
        fout = vdd * (1 - IDLE_MEAN - 2 * case.skew / 360)
        tstop = self.tstop(case)
        lines = [f"* monitor bench: {case.name}", f".include {self.header}", *self.dut(case), f".include {self.kit}",
                 "Vdd vdd 0 {vdd}",
                 f"Vsi si 0 PULSE(0 {{vdd}} {CLK_START:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {high(0.5):g} {T_CLK:g})",
                 f"Vsq sq 0 PULSE(0 {{vdd}} {t_q:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {high(case.duty_q):g} {T_CLK:g})",
                 f"xbi 0 vdd si bi {KIT_BUFFER}", f"xbq 0 vdd sq bq {KIT_BUFFER}",
                 f"Cli clk 0 {CLK_LOAD}", f"Clq clkq 0 {CLK_LOAD}",
                 f"Imon vdd imon {I_MON}",
                 f"Vref refa 0 PULSE(0 {{vdd}} {REF_START:g} {BRIDGE_EDGE:g} {BRIDGE_EDGE:g} {T_REF / 2 - BRIDGE_EDGE:g} {T_REF:g})",
                 f"Vrst rsta 0 PWL(0 0 {RST_AT:g} 0 {RST_AT + BRIDGE_EDGE:g} {{vdd}})",
                 f"Vrun runa 0 PWL(0 0 {RUN_FROM:g} 0 {RUN_FROM + BRIDGE_EDGE:g} {{vdd}} {RUN_TO:g} {{vdd}} "
                 f"{RUN_TO + BRIDGE_EDGE:g} 0)",
                 "aadc [refa rsta runa out] [refd rstd rund outd] adcb",
                 f".model adcb adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12",
                 "aseq [refd rstd rund outd] [end s2d s1d s0d c5d c4d c3d c2d c1d c0d std] mseq",
                 f".model mseq d_cosim simulation=\"ivlng\" sim_args=[\"{self.vvp.name}\"]",
                 "adac [end s2d s1d s0d c5d c4d c3d c2d c1d c0d std] [en s2 s1 s0 c5 c4 c3 c2 c1 c0 st] dacb",
                 f".model dacb dac_bridge out_low=0 out_high={vdd:g} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
                 *[f"Cw{n} {n} 0 {WIRE_CAP}" for n in nets],
                 # the idle monitor's filter has settled on sel 000 since reset
                 *([".ic " + " ".join(f"v(xmon.{n})={fout:.4f}" for n in self.filter_nodes)] if self.filter_nodes else []),
                 OPTIONS, ".control", "set filetype=binary", f"set xtrtol={XTRTOL}",
                 f"tran 1p {tstop * 1e12:.0f}p 0 {case.tmax * 1e12:g}p uic",
                 "rusage all", f"write {self.tag(case)}.raw v(clk) v(clkq) v(out) v(st)",
                 ".endc", ".end"]
        return "\n".join(lines) + "\n", tstop

    def start(self, case):
        tag = self.tag(case)
        text, tstop = self.deck(case)
        (self.dir / f"{tag}.sp").write_text(text)
        (self.dir / f"{tag}.raw").unlink(missing_ok=True)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), OMP_NUM_THREADS="1")
        with open(self.dir / f"{tag}.log", "w") as out, open(self.dir / f"{tag}.err", "w") as err:
            proc = subprocess.Popen(["ngspice", "-b", f"{tag}.sp"], cwd=self.dir, stdout=out, stderr=err, env=env)
        note(f"{case.name}: started, {case.readings} readings to {tstop * 1e9:.1f} ns")
        return proc, tstop

    def finish(self, case, status, usage, tstop):
        tag = self.tag(case)
        code = os.waitstatus_to_exitcode(status)
        log = (self.dir / f"{tag}.log").read_text(errors="replace")
        warnings = (self.dir / f"{tag}.err").read_text(errors="replace")
        bad = [line for line in (log + "\n" + warnings).splitlines()
               if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|IC on non-existent node", line, re.I)]
        if any("Timestep too small" in line for line in bad):
            for ext in ("log", "err"):
                os.replace(self.dir / f"{tag}.{ext}", self.dir / f"{tag}_first.{ext}")
            raise StepError(f"{case.name}: the step stalled (log kept as {tag}_first.log)")
        if code or bad:
            raise BenchError(f"ngspice {case.name} failed (exit {code}): {'; '.join(bad[:2])}; see {self.dir / tag}.log")
        printed = re.search(r"mon_seq timing settle_gate=(\d+) settle_duty=(\d+) step=(\d+) strobe_at=(\d+)", log)
        if not printed:
            raise BenchError(f"{case.name}: mon_seq printed no timing; see {self.dir / tag}.log")
        if tuple(map(int, printed.groups())) != tuple(self.timing[k] for k in
                                                       ("settle_gate", "settle_duty", "step_cycles", "strobe_at")):
            raise BenchError(f"{case.name}: mon_seq ran with {printed[0]}, the bench read {self.timing}")
        data = read_raw(self.dir / f"{tag}.raw")
        t = data["time"]
        if t[-1] < tstop * (1 - 1e-6):
            raise BenchError(f"ngspice {case.name} stopped at {t[-1] * 1e9:.2f} of {tstop * 1e9:.2f} ns")
        readings = parse_steps(log)
        codes = codes_by_sel(readings, READING_SELS[:case.readings])
        ends = [self.run_edge() + k * T_REF for k in reading_ends(self.timing, case.readings)]
        got = [r.t_end for r in readings]
        # the bridges put the digital edge a few ps after the reference source's
        if any(abs(a - b) > EDGE_TOL for a, b in zip(got, ends)):
            raise BenchError(f"{case.name}: readings end at {got}, mon_seq's timing gives {ends}")
        level = self.vdd / 2
        t0, t1 = self.run_edge(), ends[-1]
        skew, spread = skew_deg(t, data["v(clk)"], data["v(clkq)"], level, t0, t1)
        duty_i = duty_pct(t, data["v(clk)"], level, t0, t1)
        duty_q = duty_pct(t, data["v(clkq)"], level, t0, t1)
        case.codes = codes
        case.result = dict(skew=skew, spread=spread, duty_i=duty_i, duty_q=duty_q,
                           cpu=usage.ru_utime + usage.ru_stime,
                           steps=int(m[1]) if (m := re.search(r"Accepted timepoints\s*=\s*(\d+)", log)) else 0)

    def run(self, todo):
        running = {}
        try:
            self.run_queue(list(todo), running)
        finally:
            # a failed case stops the bench: end its other runs
            for pid in running:
                os.kill(pid, signal.SIGTERM)
                os.waitpid(pid, 0)

    def run_queue(self, queue, running):
        while queue or running:
            while queue and len(running) < self.jobs:
                case = queue.pop(0)
                proc, tstop = self.start(case)
                running[proc.pid] = (case, tstop)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            case, tstop = running.pop(pid)
            try:
                self.finish(case, status, usage, tstop)
            except StepError as why:
                if case.tmax == TMAX_RETRY:
                    raise
                # the note names the kept log: ngspice's own message in the output would void the run
                note(f"{why}; run again with a largest step of {TMAX_RETRY * 1e12:g} ps")
                case.tmax = TMAX_RETRY
                queue.insert(0, case)
                continue
            r = case.result
            note(f"{case.name}: {r['steps']} steps, {r['cpu'] / 60:.2f} CPU minutes")


def share(case, source):
    """Take the duty codes of source into case, when the clocks' duty agrees; False when it does not."""
    a, b = case.result, source.result
    if abs(a["duty_i"] - b["duty_i"]) > SHARE_TOL_PCT or abs(a["duty_q"] - b["duty_q"]) > SHARE_TOL_PCT:
        return False
    case.codes = dict(case.codes, **{s: source.codes[s] for s in READING_SELS[case.readings:]})
    return True


def main():
    parser = argparse.ArgumentParser(description="Monitor bench: quad_monitor's code against measured skew at 1.6 GHz.")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--dir", help="work directory outside signoff")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--no-seeds", action="store_true",
                        help="outside signoff: the nominal cases only, printed as error_nominal_deg")
    args = parser.parse_args()
    try:
        bench = Bench(args)
        if args.no_seeds and not args.corner:
            raise BenchError("--no-seeds is for runs outside signoff (give --corner)")
        todo = cases(seeds=not args.no_seeds)
        note(f"{bench.corner}, wire {bench.wire:g}: mon_seq timing {bench.timing}, clk {F_CLK / 1e9:g} GHz, "
             f"ref_clk {F_REF / 1e6:g} MHz")
        bench.run(sorted(todo, key=lambda c: -c.readings))
        by_name = {c.name: c for c in todo}
        again = []
        for case in todo:
            if case.shares and not share(case, by_name[case.shares]):
                note(f"{case.name}: clk or clkq duty differs from {case.shares} by more than {SHARE_TOL_PCT}%, "
                     f"so it is run again with its own duty readings")
                case.readings, case.shares = 4, None
                again.append(case)
        if again:
            bench.run(again)
        results = {}
        for case in todo:
            r = case.result
            reading = reading_deg(case.codes)
            results[case.name] = (reading, r["skew"])
            codes = " ".join(f"{s}:{case.codes[s]}" for s in READING_SELS)
            shared = f", {' and '.join(READING_SELS[case.readings:])} shared from {case.shares}" if case.shares else ""
            note(f"{case.name}: skew set {case.skew:+.2f} deg at the source, measured {r['skew']:+.3f} deg "
                 f"(spread {r['spread']:.3f}) at the monitor's inputs, duty clk {r['duty_i']:.2f}% clkq {r['duty_q']:.2f}%; "
                 f"codes {codes}{shared}; reading {reading:+.3f} deg, error {reading - r['skew']:+.3f} deg")
        name, err = worst_error(results)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"worst case: {name}")
        figure("error_nominal_deg" if args.no_seeds else "error_deg", err)
        figure("cpu_min", (children.ru_utime + children.ru_stime) / 60, 3)
    except (BenchError, ValueError, OSError) as why:
        print(f"monitor: {why}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
