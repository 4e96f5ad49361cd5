#!/usr/bin/env python3
import argparse
import os
import re
import resource
import signal
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from indaq import mismatch  # noqa: E402
from indaq.monitor import (  # noqa: E402
    READING_SELS,
    check_schedule,
    codes_by_sel,
    duty_pct,
    fourier,
    output_resistance,
    pooled_output_resistance,
    parse_steps,
    period_means,
    reading_deg,
    ripple_charge,
    sel_changes,
    skew_deg,
    split_cell,
    thevenin_period,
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
# at 4 ps the gate's mean sits up to 0.26 mV off its 2 ps value, enough to move a reading at a code's
# edge (the failure note on the split's agreement); abstol as in the loop bench. A run whose step
# stalls all the same is run once more with a finer step
TMAX = 2e-12
TMAX_RETRY = 1.25e-12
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
# split mode
SPLIT_JOBS = 3
FAST_INPUTS = ("clk", "clkq")
CUT = "y"
CUT_LOAD = "r1"
# run A: clock periods 1 to 3 give the output resistance and the steady state; period 3 is the source.
# trtol as the full bench's xtrtol
FAST_PERIODS = 4
FAST_OPTIONS = ".options method=trap abstol=1e-10 trtol=3"
# ends of the recorded period and the fit's residual, against an LSB of 2.73 mV at 0.7 V
CLOSE_TOL = 2e-3
STEADY_TOL = 0.05e-3
# a run A whose filter sat further than this from the level it predicts is run again at that level; at tt,
# wire 1, presets 20 mV apart moved the filter by up to 10.8 mV and the predicted level by at most 0.01 mV
PRESET_TOL = 15e-3
R_OUT_RANGE = (300.0, 100e3)
# the ripple's shape to the fifth harmonic of clk; the rest reaches fout below a microvolt
HARMONICS = 5
# the ripple's capacitor, less than y's wire load
C_RIPPLE = 0.1e-15
# d_cosim's output delay (its default, 1 ns) and the bridges: a mon_seq output crosses half vdd
# this long after the reference edge that changed it
COSIM_DELAY = 1e-9
SEL_DELAY = BRIDGE_EDGE / 2 + 1e-12 + COSIM_DELAY + BRIDGE_EDGE / 2
SEL_MERGE = 30e-12
# run B: the filter's level does not depend on the step (see sources), so the step may reach 100 ps. Around
# each mon_seq output edge it is held short by pacing knots, closest after a strobe rise: a longer step
# stalls there 20 to 80 ps after the edge, as the bridges' ramps end and the comparator resolves. The knots
# sit off the picosecond grid of the bridges' events
TMAX_SLOW = 100e-12
XTRTOL_SLOW = 3
PACE = dict(strobe=(-40e-12, 200e-12, 2.5e-12), other=(-40e-12, 120e-12, 5e-12))
PACE_RETRY = dict(strobe=(-40e-12, 250e-12, 1.25e-12), other=(-40e-12, 150e-12, 2.5e-12))
PACE_OFFSET = 0.37e-12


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


def output_edges(timing, count):
    """(strobe rises, other edges): reference edges after the run edge at which mon_seq raises strobe, and at
    which it changes en, code, sel or lowers strobe, in the first count readings."""
    rises, other = [], [0]
    for end in reading_ends(timing, count):
        settle = end - 6 * timing["step_cycles"]
        for bit in range(6):
            base = settle + bit * timing["step_cycles"]
            rises.append(base + timing["strobe_at"])
            other += [base, base + timing["strobe_at"] + 1]
        other.append(end)
    return sorted(set(rises)), sorted(set(other) - set(rises))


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

    @staticmethod
    def clocks(case):
        """clk and clkq at the case's skew and duty through kit buffers, with their loads."""
        t_q = CLK_START + T_CLK / 4 + case.skew / 360 * T_CLK
        high = lambda d: d * T_CLK - SOURCE_EDGE  # noqa: E731
        return [f"Vsi si 0 PULSE(0 {{vdd}} {CLK_START:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {high(0.5):g} {T_CLK:g})",
                f"Vsq sq 0 PULSE(0 {{vdd}} {t_q:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {high(case.duty_q):g} {T_CLK:g})",
                f"xbi 0 vdd si bi {KIT_BUFFER}", f"xbq 0 vdd sq bq {KIT_BUFFER}",
                f"Cli clk 0 {CLK_LOAD}", f"Clq clkq 0 {CLK_LOAD}"]

    def sequencer(self, vdd):
        """Reference, reset and run sources and mon_seq in d_cosim between its bridges."""
        return [f"Vref refa 0 PULSE(0 {{vdd}} {REF_START:g} {BRIDGE_EDGE:g} {BRIDGE_EDGE:g} {T_REF / 2 - BRIDGE_EDGE:g} {T_REF:g})",
                f"Vrst rsta 0 PWL(0 0 {RST_AT:g} 0 {RST_AT + BRIDGE_EDGE:g} {{vdd}})",
                f"Vrun runa 0 PWL(0 0 {RUN_FROM:g} 0 {RUN_FROM + BRIDGE_EDGE:g} {{vdd}} {RUN_TO:g} {{vdd}} "
                f"{RUN_TO + BRIDGE_EDGE:g} 0)",
                "aadc [refa rsta runa out] [refd rstd rund outd] adcb",
                f".model adcb adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12",
                "aseq [refd rstd rund outd] [end s2d s1d s0d c5d c4d c3d c2d c1d c0d std] mseq",
                f".model mseq d_cosim simulation=\"ivlng\" sim_args=[\"{self.vvp.name}\"]",
                "adac [end s2d s1d s0d c5d c4d c3d c2d c1d c0d std] [en s2 s1 s0 c5 c4 c3 c2 c1 c0 st] dacb",
                f".model dacb dac_bridge out_low=0 out_high={vdd:g} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}"]

    def deck(self, case):
        vdd = self.vdd
        nets = ["si", "sq", "bi", "bq", "clk", "clkq", "imon", "en", "s2", "s1", "s0",
                "c5", "c4", "c3", "c2", "c1", "c0", "st", "out"]
        fout = vdd * (1 - IDLE_MEAN - 2 * case.skew / 360)
        tstop = self.tstop(case)
        lines = [f"* monitor bench: {case.name}", f".include {self.header}", *self.dut(case), f".include {self.kit}",
                 "Vdd vdd 0 {vdd}",
                 *self.clocks(case),
                 f"Imon vdd imon {I_MON}",
                 *self.sequencer(vdd),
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
        log = self.checked_log(tag, status)
        data = self.sequenced_run(case, tag, log, tstop)
        t = data["time"]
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

    def checked_log(self, tag, status):
        code = os.waitstatus_to_exitcode(status)
        log = (self.dir / f"{tag}.log").read_text(errors="replace")
        warnings = (self.dir / f"{tag}.err").read_text(errors="replace")
        bad = [line for line in (log + "\n" + warnings).splitlines()
               if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|IC on non-existent node", line, re.I)]
        if any("Timestep too small" in line for line in bad):
            for ext in ("log", "err"):
                os.replace(self.dir / f"{tag}.{ext}", self.dir / f"{tag}_first.{ext}")
            raise StepError(f"{tag}: the step stalled (log kept as {tag}_first.log)")
        if code or bad:
            raise BenchError(f"ngspice {tag} failed (exit {code}): {'; '.join(bad[:2])}; see {self.dir / tag}.log")
        return log

    def sequenced_run(self, case, tag, log, tstop):
        """The run's waveforms, once mon_seq printed the bench's timing and the run reached tstop."""
        printed = re.search(r"mon_seq timing settle_gate=(\d+) settle_duty=(\d+) step=(\d+) strobe_at=(\d+)", log)
        if not printed:
            raise BenchError(f"{case.name}: mon_seq printed no timing; see {self.dir / tag}.log")
        if tuple(map(int, printed.groups())) != tuple(self.timing[k] for k in
                                                       ("settle_gate", "settle_duty", "step_cycles", "strobe_at")):
            raise BenchError(f"{case.name}: mon_seq ran with {printed[0]}, the bench read {self.timing}")
        data = read_raw(self.dir / f"{tag}.raw")
        end = data["time"][-1]
        if end < tstop * (1 - 1e-6):
            raise BenchError(f"ngspice {case.name} stopped at {end * 1e9:.2f} of {tstop * 1e9:.2f} ns")
        return data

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
                # the Popen stays referenced, or its collection lets subprocess reap the child first
                running[proc.pid] = (case, tstop, proc)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            case, tstop, proc = running.pop(pid)
            proc.returncode = os.waitstatus_to_exitcode(status)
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


class Job:
    def __init__(self, tag, text, done, retry=None):
        self.tag, self.text, self.done, self.retry = tag, text, done, retry


class SplitBench(Bench):
    """Run A: the whole monitor at 1.6 GHz for a few periods on each selection, filter preset near its level.
    Run B: the monitor less its fast part, its gate's recorded Thevenin source on y, under mon_seq."""

    def __init__(self, args):
        super().__init__(args)
        self.preset_shift = getattr(args, "preset_shift", 0.0) * 1e-3

    def slow_cell(self, case):
        """(path of the slow part's netlist, its subcircuit's name, devices removed) for the case's draw."""
        if case.seed is None:
            text, name = self.cells_text, "quad_monitor"
        else:
            text = (self.dir / f"{self.tag(case)}_cells.spice").read_text()
            m = re.search(r"(?im)^xmon\s.*\s(\S+)\s*$", text)
            if not m:
                raise BenchError(f"{case.name}: no xmon instance in the drawn netlist")
            name = m[1]
        try:
            slow, removed, fast = split_cell(text, name, FAST_INPUTS, CUT)
        except ValueError as why:
            raise BenchError(f"{case.name}: {why}") from None
        if re.search(r"(?im)^x", slow):
            raise BenchError(f"{case.name}: the slow part of {name} calls a subcircuit, which run B does not include")
        path = self.dir / f"{self.tag(case)}_slow.spice"
        path.write_text(f"* {name} less its fast part, written by bench/monitor.py\n" + slow)
        return path, f"{name}_slow", len(removed)

    def level(self, case, sel):
        """The filter's level on sel: mon_seq's mean for the source's skew and duty, less the gate's offset."""
        d, di, dq = case.skew / 360, 0.5, case.duty_q
        xor = {"000": 0.5 + 2 * d - (di - dq), "011": 0.5 - 2 * d + (di - dq), "110": di, "111": dq}[sel]
        return self.vdd * (1 - xor - (IDLE_MEAN - 0.5))

    def fast_deck(self, case, sel, preset, dut, tmax=TMAX):
        held = dict(zip(("s2", "s1", "s0"), sel), en="1", st="0", c5="1", c4="0", c3="0", c2="0", c1="0", c0="0")
        nets = ["si", "sq", "bi", "bq", "clk", "clkq", "imon", "en", "s2", "s1", "s0",
                "c5", "c4", "c3", "c2", "c1", "c0", "st", "out"]
        tstop = CLK_START + FAST_PERIODS * T_CLK
        lines = [f"* monitor run A: {case.name}, sel {sel}", f".include {self.header}", *dut, f".include {self.kit}",
                 "Vdd vdd 0 {vdd}",
                 *self.clocks(case),
                 f"Imon vdd imon {I_MON}",
                 *[f"V{n} {n} 0 {'{vdd}' if v == '1' else '0'}" for n, v in held.items()],
                 *[f"Cw{n} {n} 0 {WIRE_CAP}" for n in nets],
                 ".ic " + " ".join(f"v(xmon.{n})={preset:.4f}" for n in self.filter_nodes),
                 FAST_OPTIONS, ".control", "set filetype=binary",
                 f"save v(clk) v(clkq) v(xmon.{CUT}) v(xmon.{self.filter_nodes[0]}) @r.xmon.{CUT_LOAD}[i]",
                 f"tran 1p {tstop * 1e12:.0f}p 0 {tmax * 1e12:g}p uic",
                 "rusage all", "write {tag}.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def fast_result(self, case, sel, preset, data):
        t = data["time"]
        vy, i = data[f"v(xmon.{CUT})"], data[f"i(@r.xmon.{CUT_LOAD}[i])"]
        t1 = CLK_START + T_CLK
        n = FAST_PERIODS - 1
        mv, mi = period_means(t, vy, t1, T_CLK, n), period_means(t, i, t1, T_CLK, n)
        r_out, v_mean, residual = output_resistance(mv, mi)
        # one selection's periods may not resolve a strong driver's resistance: then the level for the
        # preset check is the last period's, whose load current is small, and sources() fits all at once
        if not R_OUT_RANGE[0] <= r_out <= R_OUT_RANGE[1]:
            v_mean = float(mv[-1])
        if residual > STEADY_TOL:
            raise BenchError(f"{case.name}, sel {sel}: the gate is not in steady state over periods 1 to {n} "
                             f"({residual * 1e3:.3f} mV from the fit)")
        level = self.vdd / 2
        tstop = CLK_START + FAST_PERIODS * T_CLK
        skew, spread = skew_deg(t, data["v(clk)"], data["v(clkq)"], level, t1, tstop)
        load = period_means(t, data[f"v(xmon.{self.filter_nodes[0]})"], t1, T_CLK, n)[-1]
        return dict(t=t, vy=vy, i=i, r_out=r_out, mean=v_mean, load=load, skew=skew, spread=spread, mv=mv, mi=mi,
                    duty_i=duty_pct(t, data["v(clk)"], level, t1, tstop),
                    duty_q=duty_pct(t, data["v(clkq)"], level, t1, tstop), preset=preset)

    def run_jobs(self, jobs):
        """Run the decks of jobs, self.jobs at once; each job's done(log, usage) may queue more."""
        queue, running = list(jobs), {}
        try:
            while queue or running:
                while queue and len(running) < self.jobs:
                    job = queue.pop(0)
                    (self.dir / f"{job.tag}.sp").write_text(job.text.replace("{tag}", job.tag))
                    (self.dir / f"{job.tag}.raw").unlink(missing_ok=True)
                    env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), OMP_NUM_THREADS="1")
                    with open(self.dir / f"{job.tag}.log", "w") as out, open(self.dir / f"{job.tag}.err", "w") as err:
                        proc = subprocess.Popen(["ngspice", "-b", f"{job.tag}.sp"], cwd=self.dir, stdout=out,
                                                stderr=err, env=env)
                    # the Popen stays referenced, or its collection lets subprocess reap the child first
                    running[proc.pid] = (job, proc)
                pid, status, usage = os.wait4(-1, 0)
                if pid not in running:
                    continue
                job, proc = running.pop(pid)
                proc.returncode = os.waitstatus_to_exitcode(status)
                try:
                    log = self.checked_log(job.tag, status)
                except StepError as why:
                    if not job.retry:
                        raise
                    note(str(why))
                    queue.append(job.retry())
                    continue
                queue += job.done(log, usage) or []
        finally:
            # a failed job stops the bench: end its other runs
            for pid in running:
                try:
                    os.kill(pid, signal.SIGTERM)
                    os.waitpid(pid, 0)
                except (ChildProcessError, ProcessLookupError):
                    pass

    def fast_job(self, case, sel, preset, dut, tries=1, tmax=TMAX):
        tag = f"{self.tag(case)}_a{sel}"

        def done(log, usage):
            data = read_raw(self.dir / f"{tag}.raw")
            if data["time"][-1] < (CLK_START + FAST_PERIODS * T_CLK) * (1 - 1e-6):
                raise BenchError(f"ngspice {tag} stopped at {data['time'][-1] * 1e9:.3f} ns")
            r = self.fast_result(case, sel, preset, data)
            note(f"{case.name}, sel {sel}: preset {preset:.4f} V, filter at {r['load']:.4f} V, source mean "
                 f"{r['mean']:.5f} V behind {r['r_out']:.0f} ohm, {usage.ru_utime + usage.ru_stime:.1f} CPU s")
            if abs(r["load"] - r["mean"]) > PRESET_TOL and tries < 2:
                note(f"{case.name}, sel {sel}: filter {abs(r['load'] - r['mean']) * 1e3:.1f} mV from its level, "
                     f"so it is run again preset at {r['mean']:.4f} V")
                return [self.fast_job(case, sel, r["mean"], dut, tries + 1, tmax)]
            case.fast[sel] = r
            return []

        def retry():
            note(f"run A of {case.name}, sel {sel} again with a largest step of {TMAX_RETRY * 1e12:g} ps")
            return self.fast_job(case, sel, preset, dut, tries, TMAX_RETRY)
        return Job(tag, self.fast_deck(case, sel, preset, dut, tmax), done, retry if tmax == TMAX else None)

    def sources(self, case):
        """The gate's Thevenin source as a Norton pair: (piecewise-constant mean, ripple charge over C_RIPPLE, r_out).

        The mean drives y through r_out from a constant, so the filter's level does not depend on the step;
        the ripple enters as the charge of a capacitor on y, which trap integration keeps exactly. The gate
        reaches y through one buffer for every selection, so r_out is fitted from all of a case's selections.
        """
        r_out, _, residual = pooled_output_resistance([(case.fast[s]["mv"], case.fast[s]["mi"]) for s in case.sels])
        if not R_OUT_RANGE[0] <= r_out <= R_OUT_RANGE[1]:
            raise BenchError(f"{case.name}: output resistance {r_out:.0f} ohm from the period means, "
                             f"outside {R_OUT_RANGE[0]:g} to {R_OUT_RANGE[1]:g}")
        if residual > STEADY_TOL:
            raise BenchError(f"{case.name}: the gate is not in steady state ({residual * 1e3:.3f} mV from the "
                             f"fit of all its selections)")
        for s in case.sels:
            case.fast[s]["r_out"] = r_out
        means, charges, offsets = [], [], []
        t0 = CLK_START + (FAST_PERIODS - 1) * T_CLK
        switches = self.sel_times(case)
        for n, sel in enumerate(case.sels):
            f = case.fast[sel]
            mean = fourier(*thevenin_period(f["t"], f["vy"], f["i"], f["r_out"], t0, T_CLK, CLOSE_TOL), T_CLK, 0)[0]
            times, volts = thevenin_period(f["t"], f["vy"], f["i"], r_out, t0, T_CLK, CLOSE_TOL)
            terms = fourier(times, volts, T_CLK, HARMONICS)[1]
            case.means[sel] = mean
            means.append(mean)
            charges.append((terms, ripple_charge(terms, T_CLK, CLK_START)))
            # each reading's charge starts where the last one stopped
            if n:
                at = switches[n - 1]
                offsets.append(offsets[-1] + charges[-2][1](at) - charges[-1][1](at))
            else:
                offsets.append(0.0)
        w = 2 * np.pi / T_CLK
        scale = 1 / (r_out * C_RIPPLE)
        parts = []
        for (terms, _), offset in zip(charges, offsets):
            parts.append(f"{offset * scale:.6e}" + "".join(
                f" {a * scale / (k * w):+.6e}*sin({k * w:.9e}*(time-{CLK_START:g}))"
                f" {-b * scale / (k * w):+.6e}*cos({k * w:.9e}*(time-{CLK_START:g}))"
                for k, (a, b) in enumerate(terms, 1)))
        return self.by_reading(switches, [f"{m:.6f}" for m in means]), self.by_reading(switches, parts), r_out

    @staticmethod
    def by_reading(switches, exprs):
        text = exprs[-1]
        for t_change, expr in reversed(list(zip(switches, exprs))):
            text = f"(time < {t_change:.6e} ? ({expr}) : {text})"
        return text

    def sel_times(self, case):
        """Times at which each sel change of the case reaches the sel nets, by the RTL's timing."""
        ends = reading_ends(self.timing, case.readings)[:-1]
        return [self.run_edge() + k * T_REF + SEL_DELAY for k in ends]

    def slow_deck(self, case, pace):
        vdd = self.vdd
        cell, name, removed = self.slow_cell(case)
        mean_expr, ripple_expr, r_out = self.sources(case)
        tstop = self.tstop(case)
        knots = set()
        for edges, (lo, hi, step) in zip(output_edges(self.timing, case.readings), (pace["strobe"], pace["other"])):
            for k in edges:
                at = self.run_edge() + k * T_REF + COSIM_DELAY + PACE_OFFSET
                knots |= {round((at + d) * 1e15) for d in np.arange(lo, hi + step / 2, step)}
        knots = [x * 1e-15 for x in sorted(knots)]
        pace_pwl = " ".join(f"{x * 1e12:.3f}p {1e-3 * (n % 2):g}" for n, x in enumerate(knots))
        nets = ["imon", "en", "s2", "s1", "s0", "c5", "c4", "c3", "c2", "c1", "c0", "st", "out", "th", "q", "pace"]
        fout = vdd * (1 - IDLE_MEAN - 2 * case.skew / 360)
        wrap = lambda expr: "\n+ ".join(textwrap.wrap(expr, 200, break_long_words=False,  # noqa: E731
                                                       break_on_hyphens=False))
        lines = [f"* monitor run B: {case.name}, {name} with {removed} fast devices removed",
                 f".include {self.header}", f".include {cell}",
                 f"xmon vdd 0 en imon s2 s1 s0 c5 c4 c3 c2 c1 c0 st out ymon {name}",
                 "Vdd vdd 0 {vdd}",
                 f"Bth th 0 V={wrap(mean_expr)}",
                 f"Rth th ymon {r_out:.1f}",
                 f"Bq q 0 V={wrap(ripple_expr)}",
                 f"Cq q ymon {C_RIPPLE:g}",
                 f"Vpace pace 0 PWL(0 0 {pace_pwl})", "Rpace pace 0 1k",
                 f"Imon vdd imon {I_MON}",
                 *self.sequencer(vdd),
                 *[f"Cw{n} {n} 0 {WIRE_CAP}" for n in nets],
                 ".ic " + " ".join(f"v(xmon.{n})={fout:.4f}" for n in self.filter_nodes),
                 OPTIONS, ".control", "set filetype=binary", f"set xtrtol={XTRTOL_SLOW}",
                 f"tran 1p {tstop * 1e12:.0f}p 0 {TMAX_SLOW * 1e12:g}p uic",
                 "rusage all", "write {tag}.raw v(out) v(st) v(s2) v(s1) v(s0)",
                 ".endc", ".end"]
        return "\n".join(lines) + "\n", tstop

    def slow_job(self, case, retried=False):
        tag = f"{self.tag(case)}_b"
        text, tstop = self.slow_deck(case, PACE_RETRY if retried else PACE)

        def done(log, usage):
            self.slow_result(case, tag, log, tstop)
            note(f"{case.name}: run B {case.result['steps']} steps, {usage.ru_utime + usage.ru_stime:.1f} CPU s")
            return []

        def retry():
            note(f"run B of {case.name} again with pacing knots every {PACE_RETRY['strobe'][2] * 1e12:g} ps "
                 f"after a strobe rise")
            return self.slow_job(case, True)
        return Job(tag, text, done, None if retried else retry)

    def slow_result(self, case, tag, log, tstop):
        data = self.sequenced_run(case, tag, log, tstop)
        t = data["time"]
        readings = parse_steps(log)
        codes = codes_by_sel(readings, case.sels)
        ends = [self.run_edge() + k * T_REF for k in reading_ends(self.timing, case.readings)]
        got = [r.t_end for r in readings]
        if any(abs(a - b) > EDGE_TOL for a, b in zip(got, ends)):
            raise BenchError(f"{case.name}: readings end at {got}, mon_seq's timing gives {ends}")
        changes = sel_changes(t, [data["v(s2)"], data["v(s1)"], data["v(s0)"]], self.vdd / 2, SEL_MERGE)
        try:
            check_schedule(list(zip(self.sel_times(case), case.sels[1:])), changes, EDGE_TOL)
        except ValueError as why:
            raise BenchError(f"{case.name}: {why}; the sources switched at the RTL's times") from None
        fast = [case.fast[s] for s in case.sels]
        case.codes = codes
        case.result = dict(skew=float(np.mean([f["skew"] for f in fast])),
                           spread=float(max(f["spread"] for f in fast)),
                           duty_i=float(np.mean([f["duty_i"] for f in fast])),
                           duty_q=float(np.mean([f["duty_q"] for f in fast])),
                           steps=int(m[1]) if (m := re.search(r"Accepted timepoints\s*=\s*(\d+)", log)) else 0)

    def run(self, todo, slow=True):
        fast = []
        for case in todo:
            case.sels = READING_SELS[:case.readings]
            case.fast = getattr(case, "fast", None) or {}
            case.means = {}
            dut = self.dut(case)
            fast += [self.fast_job(case, sel, self.level(case, sel) + self.preset_shift, dut)
                     for sel in case.sels if sel not in case.fast]
        self.run_jobs(fast)
        if not slow:
            return
        self.run_jobs([self.slow_job(case) for case in todo])

def share(case, source):
    """Take the duty codes of source into case, when the clocks' duty agrees; False when it does not."""
    a, b = case.result, source.result
    if abs(a["duty_i"] - b["duty_i"]) > SHARE_TOL_PCT or abs(a["duty_q"] - b["duty_q"]) > SHARE_TOL_PCT:
        return False
    case.codes = dict(case.codes, **{s: source.codes[s] for s in READING_SELS[case.readings:]})
    return True


def main():
    parser = argparse.ArgumentParser(description="Monitor bench: quad_monitor's code against measured skew at 1.6 GHz.")
    parser.add_argument("--mode", choices=("split", "full"), default="split",
                        help="split: run A and run B (the sign-off bench); full: the whole transistor deck per case")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--dir", help="work directory outside signoff")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once")
    parser.add_argument("--no-seeds", action="store_true",
                        help="outside signoff: the nominal cases only, printed as error_nominal_deg")
    parser.add_argument("--preset-shift", type=float, default=0.0,
                        help="outside signoff, split mode: move run A's filter presets by this many mV")
    parser.add_argument("--fast-only", action="store_true", help="outside signoff, split mode: stop after run A")
    args = parser.parse_args()
    if args.jobs is None:
        args.jobs = SPLIT_JOBS if args.mode == "split" else JOBS
    try:
        if (args.no_seeds or args.preset_shift or args.fast_only) and not args.corner:
            raise BenchError("--no-seeds, --preset-shift and --fast-only are for runs outside signoff (give --corner)")
        if (args.preset_shift or args.fast_only) and args.mode != "split":
            raise BenchError("--preset-shift and --fast-only are for the split mode")
        bench = SplitBench(args) if args.mode == "split" else Bench(args)
        todo = cases(seeds=not args.no_seeds)
        note(f"{bench.corner}, wire {bench.wire:g}, {args.mode} mode: mon_seq timing {bench.timing}, "
             f"clk {F_CLK / 1e9:g} GHz, ref_clk {F_REF / 1e6:g} MHz")
        if args.fast_only:
            bench.run(todo, slow=False)
            for case in todo:
                for sel in case.sels:
                    r = case.fast[sel]
                    note(f"{case.name}, sel {sel}: source mean {r['mean']:.5f} V, {r['r_out']:.0f} ohm, "
                         f"filter {r['load']:.4f} V")
            children = resource.getrusage(resource.RUSAGE_CHILDREN)
            figure("cpu_min", (children.ru_utime + children.ru_stime) / 60, 3)
            return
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
