#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from indaq.measure import (  # noqa: E402
    average_power,
    crossings,
    edge_delays,
    edges_per_cycle,
    fit_ring,
    frequency,
    lock_criterion,
    overlap_widths,
    pair_check,
    phase_errors,
    rise_times,
    sample_before,
    settle_time,
    spur_dbc,
    tone_amplitude,
)
from indaq.netlist import logical_lines  # noqa: E402
from indaq.kit import CORNERS, MODELS, OSDI  # noqa: E402
from indaq.raw import read_raw  # noqa: E402
from indaq.stoptime import reached, stop_text, stop_time  # noqa: E402
from model.calibration import CROSSOVER as CROSSOVER_AIM  # noqa: E402

TOP = ROOT / "build" / "indaq_pll.spice"
REF_BUFFER = "BUFx2_ASAP7_75t_R"

FREF = 400e6
RATIO = 16
F_RING = RATIO * FREF
T_REF = 1 / FREF
CROSSOVER = 13.5e6
# the bias sets the unit as k*vdd/R with R of the filter's type, so R*Iunit holds 15 kOhm x 1 uA
R_IUNIT = 15e3 * 1e-6
ICP_BASE = 16
STEP = 100e-12
CYCLES = 150
WINDOW = 16
LEAD = 20e-12
SETTLE_TOL = 1e-12
# bias and pump settle before the loop closes, as in the calibration sequence
SETTLE = 100
EN_RISE = 50e-12
REF_START = 0.5e-9
# abstol: trap rings in the kit cells' parasitic networks at a few pA, which a source
# feeding a quiet kit cell never settles to the default 1 pA
OPTIONS = ".options method=trap abstol=1e-10"
# KLU factors the large split decks faster than the default solver
SPLIT_OPTIONS = OPTIONS + " klu"
# at ff the kit reference buffer's parasitic nodes can stall the step when the pfd resets (3.3 ns
# into the ff settling run); the settling run is then run once more with RETRY_OPTIONS and the guard's
# fine step halved, and the bench says so
RETRY_OPTIONS = ".options method=gear abstol=1e-10 klu"
WIRE_CAP = "{0.15f*wire}"

# split loop mode: the settling run keeps these cells as transistors and stands in for the rest
SETTLE_CELLS = ("bias", "pfd", "charge_pump", "loop_filter")
PRESET_CELLS = ("bias", "charge_pump", "loop_filter")
# cells cut for a run to the devices on its moving nets (held_cells): (ports whose channel-connected devices
# stay, nets whose drivers go). The static controls hold the bias core, the monitor's mirror where no monitor
# runs, the filter's precharge logic, the pump's code inverters and the monitor's select and code drivers.
SETTLE_HELD = {"bias": (("i_cp",), ()), "charge_pump": ((), tuple(f"icpb{b}" for b in range(5))),
               "loop_filter": (("vctrl",), ())}
# the pump's code inverters and the ring's enable inverter stay whole in the transistor runs: the operating
# point that prices their static load costs more iterations than their twelve devices save
PAIR_HELD = {"bias": (("i_cp", "i_mon"), ()), "loop_filter": (("vctrl",), ()),
             "quad_monitor": ((), ("s0b", "s1b", "s2b", "gsw", *(f"lg{b}" for b in range(6))))}
FREF_RANGE = (300e6, 400e6)
RING_STOP = 3e-9
RING_FROM = 1e-9
# the starving stacks' inner nodes stall Newton above 2.5 to 3 ps
RING_TMAX = 2.5e-12
FINE_OFFSETS = (-0.04, -0.02, 0.0, 0.02, 0.04)
CHAIN_FROM = 1.5e-9
PUMP_POINTS = 9
# the pfd's start from zero and its reset settle within 1 ns
PRESET_STOP = 1.5e-9
# stands in for the monitor's bias diode, about 0.3 V at 4 uA
MON_LOAD = "75k"
SETTLE_STEP = 100e-12
SETTLE_TMAX = 200e-12
# the settling run's step guard keeps the step at GUARD_FINE from GUARD_BEFORE ahead of each fb and
# reference edge to GUARD_AFTER behind a rising one, by when the pfd has reset, and GUARD_FALL_AFTER
# behind a falling one, by when its flops' master latches have turned; longer steps inside either
# stall Newton in the kit cells
GUARD = ROOT / "bench" / "split_guard.va"
GUARD_BEFORE = 15e-12
GUARD_FINE = 5e-12
# where the pfd holds kit cells, the guard's step stays under this share of the fb edge's 20-80% rise at the
# pfd input, which stands for their fastest edges at the corner: at ff, wire 1 (6.2 ps) a 5 ps step stalled
# Newton in the pfd's first reset, and 4 ps did not
GUARD_RISE_SHARE = 0.66
KIT_CELL = re.compile(r"_ASAP7_75t_[A-Z]+$")
GUARD_AFTER = 450e-12
GUARD_FALL_AFTER = 200e-12
GUARD_START = 300e-12
PAIR_CYCLES = 10
PAIR_STEP = 20e-12
PAIR_TMAX = 3.1e-12
# steps above 2.5 ps can stall at the starving stacks' inner nodes (the ring deck): a ring measurement or
# transistor run whose step collapses runs once more at 2 ps, its first log kept beside it
STALL_RETRY_TMAX = 2e-12
STALLED = "Timestep too small"
# the transistor runs start from the ring measurement's state SNAP_LEAD ahead of a rising fb edge, which is
# longer than the ring-to-fb delay, so that edge comes SNAP_LEAD into the run whatever vctrl is; the loop
# closes on that edge, with the pfd enabled PFD_LEAD ahead of it, and the run ends PAIR_TAIL after the last
# reference edge. Both are placed before the run: stopping it to measure fb and resuming with altered sources
# stalled the time step at ff.
SNAP_LEAD = 0.4e-9
PFD_LEAD = 0.3e-9
PAIR_TAIL = 0.3e-9
# the first phase error may miss the placed step by this much before the bench stops
PAIR_PLACE_TOL = 3e-12
MON_CODE = 32
# a held cell's dropped devices draw microamperes; beyond this the operating point is false
STATIC_LOAD_MAX = 1e-3
PAIR_NETS = {"vdd": "vip", "vss": "0", "ref": "ref", "clk": "clk", "clkq": "clkq", "mon_out": "mon_out",
             "vc_low": "vc_low", "vc_high": "vc_high"}


class BenchError(Exception):
    pass


class PumpSignError(BenchError):
    pass


def note(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def figure(name, value, digits=4, run=None):
    text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.{digits}g}"
    if run:
        note(f"{name} from the {run}")
    print(f"{name} = {text}", flush=True)


def subckts(text):
    found = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            found[name] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            name = None
        elif name is not None and not key.startswith(("*", "$")):
            found[name][1].append(words)
    return found


def instance_cell(words):
    return [w for w in words if "=" not in w][-1]


def called(blocks, top_lines):
    names = set()
    todo = [instance_cell(w) for w in top_lines if w[0][0] in "xX"]
    while todo:
        cell = todo.pop()
        if cell in names:
            continue
        names.add(cell)
        if cell in blocks:
            todo += [instance_cell(w) for w in blocks[cell][1] if w[0][0] in "xX"]
    return names


def kit_cells(names):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_cells.py"), *sorted(names)],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"kit_cells.py {' '.join(sorted(names))}: {done.stderr.strip()}")
    return done.stdout


def count_devices(blocks, cell, memo):
    if cell in memo:
        return memo[cell]
    total = Counter()
    for words in blocks[cell][1]:
        kind = words[0][0].lower()
        if kind == "x":
            total += count_devices(blocks, instance_cell(words), memo)
        elif kind.isalpha():
            total[kind] += 1
    memo[cell] = total
    return total


def deck_devices(blocks, lines):
    """FinFETs in a deck's top-level lines and the subcircuits they call."""
    memo = {}
    total = 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            count = count_devices(blocks, instance_cell(words), memo)
            total += count["n"] + count["m"]
        elif kind in "nm":
            total += 1
    return total


def ic_lines(values, per_line=8):
    items = [f"v({n})={v:.9g}" for n, v in values.items()]
    return [".ic " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text, params):
    """A netlist value such as 5p or {15k*rscale}: numbers with SPICE suffixes, params, + - * /."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    tokens = re.findall(r"\d+\.?\d*(?:e[+-]?\d+)?[a-z]*|\.\d+(?:e[+-]?\d+)?[a-z]*|[a-z_]\w*|[-+*/()]|\S", body, re.I)
    out = []
    for tok in tokens:
        m = re.fullmatch(r"(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)([a-z]*)", tok, re.I)
        if m:
            unit = m[2].lower()
            scale = next((v for k, v in SUFFIX.items() if unit.startswith(k)), 1.0) if unit else 1.0
            out.append(repr(float(m[1]) * scale))
        elif tok.lower() in params:
            out.append(repr(float(params[tok.lower()])))
        elif tok in "+-*/()":
            out.append(tok)
        else:
            raise BenchError(f"cannot read the netlist value {text!r} ({tok!r})")
    try:
        return float(eval("".join(out), {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError) as why:
        raise BenchError(f"cannot read the netlist value {text!r}: {why}") from None


def channel_nets(words):
    """The nets a device's current flows between: drain and source of a FinFET, both ends of R and C."""
    kind = words[0][0].lower()
    if kind in "nm":
        return [words[1], words[3]]
    if kind in "rc":
        return words[1:3]
    raise BenchError(f"cannot hold a cell with the device {' '.join(words)!r}")


def cone(ports, body, keep):
    """The devices of a cell (ports, body) channel-connected to the nets keep, stopping at the supplies, which
    are its first two ports, and the gate nets they leave, which a held copy must drive. A dropped device that
    touches a kept net would load it, so the cell cannot be held that way."""
    rails = set(ports[:2])
    live = set(keep)
    missing = live - set(ports)
    if missing:
        raise BenchError(f"no port {', '.join(sorted(missing))} to hold the cell by")
    kept = []
    todo = list(keep)
    while todo:
        net = todo.pop()
        for k, dev in enumerate(body):
            if k in kept or net not in channel_nets(dev):
                continue
            kept.append(k)
            for other in channel_nets(dev):
                if other not in live and other not in rails:
                    live.add(other)
                    todo.append(other)
    held = []
    for k in sorted(kept):
        dev = body[k]
        if dev[0][0].lower() in "nm":
            held += [n for n in (dev[2], dev[4]) if n not in live and n not in rails and n not in held]
    for k, dev in enumerate(body):
        if k not in kept and set(device_nets(dev)) & live:
            raise BenchError(f"{dev[0]} is dropped but touches {', '.join(sorted(set(device_nets(dev)) & live))}")
    return [body[k] for k in sorted(kept)], [n for n in held if n not in ports]


def drivers(ports, body, nets, static):
    """The devices of a cell that only drive the nets given, with their current between those nets and the
    supplies and their gates on those nets or on the static ports; the rest are kept."""
    rails = set(ports[:2])
    inner = set(nets)
    missing = inner - {n for dev in body for n in device_nets(dev)}
    if missing:
        raise BenchError(f"no net {', '.join(sorted(missing))} to hold")
    kept, dropped = [], []
    for dev in body:
        chan = set(channel_nets(dev))
        (dropped if chan <= inner | rails and chan & inner else kept).append(dev)
    allowed = inner | rails | set(static)
    for dev in dropped:
        loose = set(device_nets(dev)) - allowed
        if loose:
            raise BenchError(f"{dev[0]} drives a held net but touches {', '.join(sorted(loose))}")
    return kept, [n for n in nets if n not in ports]


def device_nets(words):
    kind = words[0][0].lower()
    if kind == "x":
        return [w for w in words[1:] if "=" not in w][:-1]
    if kind in "nm":
        return words[1:5]
    if kind in "rclvibe":
        return words[1:3]
    raise BenchError(f"unknown device line {' '.join(words)!r}")


class Bench:
    def __init__(self, args):
        env = os.environ
        if args.corner:
            corner = CORNERS[args.corner]
            self.corner = args.corner
            self.vdd, self.temp = corner["vdd"], corner["temp"]
            self.rscale, self.cscale = corner["rscale"], corner["cscale"]
            self.wire = args.wire
            self.dir = Path(args.dir or ROOT / "build" / "loop" / f"{args.corner}_w{args.wire:g}").resolve()
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(
                f".include {MODELS.format(corner['process'].upper())}\n.temp {self.temp}\n"
                f".param vdd={self.vdd} rscale={self.rscale} cscale={self.cscale} wire={self.wire}\n")
        else:
            try:
                self.corner = env["SIGNOFF_CORNER"]
                self.vdd, self.temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
                self.rscale, self.cscale = float(env["SIGNOFF_RSCALE"]), float(env["SIGNOFF_CSCALE"])
                self.wire = float(env["SIGNOFF_WIRE"])
                self.dir = Path(env["SIGNOFF_DIR"]).resolve()
                self.header = Path(env["SIGNOFF_HEADER"]).resolve()
            except KeyError as missing:
                raise BenchError(f"{missing} is not set: run under signoff or give --corner") from None
        cells = args.cells or env.get("SIGNOFF_NETLIST")
        if not cells:
            raise BenchError("no cells: give --cells or set SIGNOFF_NETLIST")
        self.cells = Path(cells).resolve()
        if not TOP.is_file():
            raise BenchError(f"{TOP} is missing: run make")
        self.tmax = args.tmax
        self.fref = args.fref
        self.t_ref = 1 / self.fref
        self.f_ring = RATIO * self.fref
        self.cpu = 0.0
        self.runs = {}
        (self.dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")

        cell_text = self.cells.read_text()
        top_text = TOP.read_text()
        self.blocks = subckts(cell_text)
        top = subckts(top_text)
        self.blocks.update(top)
        self.top_ports = top["indaq_pll"][0]
        missing = called(self.blocks, [["x", "indaq_pll"]]) - set(self.blocks)
        missing.add(REF_BUFFER)
        extra = subckts(kit_cells(missing))
        extra_text = ""
        for name, (ports, body) in extra.items():
            if name in self.blocks:
                continue
            self.blocks[name] = (ports, body)
            extra_text += self.cell_text(name) + "\n"
        self.kit = self.dir / "bench_kit.spice"
        self.kit.write_text(extra_text)

        lf = [w for w in top["indaq_pll"][1] if w[0][0] in "xX" and instance_cell(w) == "loop_filter"]
        if len(lf) != 1:
            raise BenchError("indaq_pll holds no single loop_filter instance")
        self.c1_node = f"xdut.{lf[0][0].lower()}.{self.c1_net()}"

    def c1_net(self):
        ports, body = self.blocks["loop_filter"]
        vctrl, vss = ports[2], ports[1]
        nets = {}
        for words in body:
            if words[0][0] in "cC":
                a, b = words[1:3]
                if b == vss:
                    nets.setdefault(a, []).append(words[3])
                elif a == vss:
                    nets.setdefault(b, []).append(words[3])
        for words in body:
            if words[0][0] in "rR" and vctrl in words[1:3]:
                other = words[2] if words[1] == vctrl else words[1]
                if other in nets and other not in ports:
                    return other
        raise BenchError("loop_filter: no resistor from vctrl to a capacitor node (C1) found")

    def filter_values(self):
        ports, body = self.blocks["loop_filter"]
        params = dict(rscale=self.rscale, cscale=self.cscale, wire=self.wire, vdd=self.vdd)
        vctrl, vss = ports[2], ports[1]
        c1 = self.c1_net()
        found = {}
        for words in body:
            nets = set(words[1:3])
            if words[0][0] in "rR" and nets == {vctrl, c1}:
                found["r_ohm"] = spice_value(words[3], params)
            elif words[0][0] in "cC" and words[0].lower().startswith("cwire"):
                continue
            elif words[0][0] in "cC" and nets == {c1, vss}:
                found["c1_f"] = spice_value(words[3], params)
            elif words[0][0] in "cC" and nets == {vctrl, vss}:
                found["c2_f"] = spice_value(words[3], params)
        if sorted(found) != ["c1_f", "c2_f", "r_ohm"]:
            raise BenchError(f"loop_filter: found {', '.join(sorted(found)) or 'none'} of R, C1 and C2")
        return found

    def includes(self):
        return [f".include {self.header}", f".include {self.cells}", f".include {self.kit}"]

    def ngspice(self, name, deck, tstop):
        return self.finish(self.start(name, deck), tstop)

    def start(self, name, deck):
        path = self.dir / f"{name}.sp"
        raw = self.dir / f"{name}.raw"
        log = self.dir / f"{name}.log"
        path.write_text(deck)
        raw.unlink(missing_ok=True)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), OMP_NUM_THREADS="1")
        # warnings go to a file of their own: written unbuffered, they would land inside echoed values
        with open(log, "w") as out, open(self.dir / f"{name}.err", "w") as err:
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.dir, stdout=out, stderr=err, env=env)
        return name, proc

    def finish(self, started, tstop=None):
        name, proc = started
        raw = self.dir / f"{name}.raw"
        log = self.dir / f"{name}.log"
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu += cpu
        text = log.read_text(errors="replace")
        warnings = (self.dir / f"{name}.err").read_text(errors="replace")
        bad = [line for line in (text + "\n" + warnings).splitlines()
               if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", line, re.I)]
        if proc.returncode or bad:
            raise BenchError(f"ngspice {name} failed (exit {proc.returncode}): {'; '.join(bad[:2])}; see {log}")
        steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
        if tstop is None:
            return None, dict(cpu=cpu, steps=int(steps[1]) if steps else 0, log=text)
        data = read_raw(raw)
        if not reached(data["time"][-1], tstop):
            raise BenchError(f"ngspice {name} stopped at {data['time'][-1]:.6g} s of {stop_time(tstop):.6g} s; "
                             f"see {log}")
        return data, dict(cpu=cpu, steps=int(steps[1]) if steps else len(data["time"]), log=text)

    def set_aside(self, name, kept=None):
        """Keep a stalled run's log as NAME_trap.log (or kept.log) for the note to name: the rerun is judged on
        its own log, and ngspice's message quoted in the bench's output would void it."""
        for suffix in ("log", "err"):
            (self.dir / f"{name}.{suffix}").replace(self.dir / f"{kept or name + '_trap'}.{suffix}")

    def tran(self, tstop, tmax=None, uic=True):
        # uic: TSPC nodes float in the operating point and leave Newton without a solution,
        # so every deck starts from zero with only vctrl and C1 preset; the split decks hold every
        # such node by .ic instead and start from the operating point around them
        return f"tran 1p {stop_text(tstop)} 0 {self.tmax if tmax is None else tmax:g}" + (" uic" if uic else "")

    def ring(self, name, points, tstop, tmax=None, start=2e-9, chain=None, min_edges=8):
        """Ring frequency at each (band, vctrl); chain adds fb_div, the pfd and the monitor as loads on that point."""
        lines = [f"* loop ring measurement {name}", *self.includes(),
                 "Vdd vdd 0 {vdd}", f"Ven en 0 PWL(0 0 {EN_RISE:g} 0 {EN_RISE + 20e-12:g} {{vdd}})"]
        ports = self.blocks["ring_vco"][0]
        if len(ports) != 10:
            raise BenchError(f"ring_vco has {len(ports)} ports, not vdd vss en vctrl band[4:0] ro")
        saves = []
        for k, (band, volts) in enumerate(points):
            bits = " ".join("vdd" if band >> b & 1 else "0" for b in range(4, -1, -1))
            lines += [f"Vc{k} vc{k} 0 {volts:.6f}",
                      f"xr{k} vdd 0 en vc{k} {bits} ro{k} ring_vco",
                      f"xq{k} vdd 0 ro{k} qi{k} qq{k} quad_div",
                      f"xbi{k} vdd 0 qi{k} ci{k} clk_buf",
                      f"xbq{k} vdd 0 qq{k} cq{k} clk_buf",
                      f"Cli{k} ci{k} 0 100f", f"Clq{k} cq{k} 0 100f"]
            lines += [f"Cw{net}{k} {net}{k} 0 {WIRE_CAP}" for net in ("ro", "qi", "qq", "ci", "cq")]
            saves.append(f"v(ro{k})")
        snap = []
        if chain is not None:
            lines += self.chain_lines(chain)
            saves += [f"v(ci{chain})", f"v(fb{chain})"]
            snap = list(self.chain_map(chain))
        lines += [OPTIONS, ".control", "set filetype=binary",
                  f"save {' '.join(saves)}" + "".join(f" v({n})" for n in snap), self.tran(tstop, tmax)]
        if snap:
            # the state SNAP_LEAD ahead of a rising fb edge, so that the transistor runs see fb rise early
            lines += ["set numdgt=12",
                      f"meas tran fbs when v(fb{chain})={self.vdd / 2:g} rise=1 from={CHAIN_FROM + SNAP_LEAD:g}",
                      f"let tsnap = fbs - {SNAP_LEAD:g}", "echo ring-snap $&fbs $&tsnap"]
            lines += [f"meas tran rz{i} find v({n}) at=$&tsnap" for i, n in enumerate(snap)]
        lines += ["rusage all", f"write {name}.raw {' '.join(saves)}", ".endc", ".end"]
        try:
            data, stats = self.ngspice(name, "\n".join(lines) + "\n", tstop)
        except BenchError as why:
            if STALLED not in str(why):
                raise
            self.set_aside(name)
            note(f"{name}: the time step collapsed ({name}_trap.log); run once more with a largest step of "
                 f"{STALL_RETRY_TMAX * 1e12:g} ps")
            first = self.tran(tstop, tmax)
            lines = [self.tran(tstop, STALL_RETRY_TMAX) if line == first else line for line in lines]
            data, stats = self.ngspice(name, "\n".join(lines) + "\n", tstop)
            figure(f"{name}_retries", 1)
        if snap:
            taken = re.search(r"(?m)^ring-snap\s+(\S+)\s+(\S+)", stats["log"])
            found = dict(re.findall(r"(?m)^rz(\d+)\s*=\s*(\S+)", stats["log"]))
            if not taken or len(found) != len(snap):
                raise BenchError(f"{name}: {len(found)} of {len(snap)} node values read before an fb edge; "
                                 f"see {self.dir / (name + '.log')}")
            mapping = self.chain_map(chain)
            self.ring_state = {mapping[n]: float(found[str(i)]) for i, n in enumerate(snap)}
        self.runs[name] = dict(stats, devices=deck_devices(self.blocks, lines))
        self.ring_data = data
        freqs = []
        for k, (band, volts) in enumerate(points):
            edges = crossings(data["time"], data[f"v(ro{k})"], self.vdd / 2)
            edges = edges[edges > start]
            if edges.size < min_edges:
                raise BenchError(f"ring band {band} at {volts:.3f} V: {edges.size} edges after {start * 1e9:g} ns")
            freqs.append(frequency(edges))
            note(f"ring band {band} at {volts:.3f} V: {freqs[-1] / 1e9:.3f} GHz")
        return np.array(freqs)

    def preset(self):
        band, v = self.choose_band(F_RING, 6e-9)
        fine = 0.02
        volts = [v - fine, v, v + fine]
        f = self.ring("ring_fine", [(band, x) for x in volts], 8e-9)
        fit = np.polyfit(np.array(volts) - v, f, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, F_RING])) if abs(r.imag) < 1e-12 and abs(r.real) < 2 * fine]
        if not roots:
            raise BenchError(f"band {band}: {F_RING / 1e9:.1f} GHz is not within {2 * fine:g} V of {v:.3f} V")
        dv = min(roots, key=abs)
        vctrl = v + dv
        kvco = 2 * fit[0] * dv + fit[1]
        if kvco <= 0:
            raise BenchError(f"band {band}: the ring gain at {vctrl:.3f} V is {kvco:g} Hz/V")
        icp = min(31, max(0, round(2 * math.pi * RATIO * CROSSOVER / (R_IUNIT * kvco) - ICP_BASE)))
        return band, vctrl, kvco, icp

    def loop_deck(self, band, icp, vctrl, settle, cycles, saves):
        controls = {"en": None, "pfd_en": None, "pre": 0, "pre_sel[1]": 0, "pre_sel[0]": 1, "mon_en": 0,
                    "mon_strobe": 0}
        controls |= {f"band[{b}]": band >> b & 1 for b in range(5)}
        controls |= {f"icp[{b}]": icp >> b & 1 for b in range(5)}
        controls |= {f"mon_sel[{b}]": 0 for b in range(3)}
        controls |= {f"mon_code[{b}]": 0 for b in range(6)}
        net = {"vdd": "vip", "vss": "0", "ref": "ref", "clk": "clk", "clkq": "clkq", "mon_out": "mon_out",
               "vc_low": "vc_low", "vc_high": "vc_high"}
        width = T_REF / 2 - 20e-12
        lines = ["* loop closed loop", *self.includes(), f".include {TOP}",
                 "Vip vip 0 {vdd}", "Vbench vbench 0 {vdd}",
                 f"Vrefin refin 0 PULSE(0 {{vdd}} {REF_START:g} 20p 20p {width:g} {T_REF:g})",
                 f"xref 0 vbench refin ref {REF_BUFFER}",
                 "Cclk clk 0 100f", "Cclkq clkq 0 100f", f"Cwrefin refin 0 {WIRE_CAP}"]
        for port in self.top_ports:
            if port in net:
                continue
            node = re.sub(r"\[(\d+)\]", r"\1", port)
            net[port] = node
            level = controls[port]
            if port == "en":
                src = f"PWL(0 0 {EN_RISE:g} 0 {EN_RISE + 20e-12:g} {{vdd}})"
            elif port == "pfd_en":
                src = "PULSE(0 {vdd} 1 20p 20p 1 2)"
            else:
                src = "{vdd}" if level else "0"
            lines.append(f"V{node} {node} 0 {src}")
        lines.append("xdut " + " ".join(net[p] for p in self.top_ports) + " indaq_pll")
        mid = self.vdd / 2
        # close on an fb edge predicted from the two before the stop, at least 1.5 ns after it
        stop = settle * T_REF
        tstop = stop + 4e-9 + cycles * T_REF + 0.6e-9
        lines += [f".ic v(xdut.vctrl)={vctrl:.6f} v({self.c1_node})={vctrl:.6f}", OPTIONS,
                  ".control", "set filetype=binary", "set numdgt=12", f"save {' '.join(saves)}",
                  f"stop when time > {stop:g}",
                  self.tran(tstop),
                  f"meas tran fb1 when v(xdut.fb)={mid:g} rise=1 from={stop - 6e-9:g}",
                  f"meas tran fb2 when v(xdut.fb)={mid:g} rise=2 from={stop - 6e-9:g}",
                  f"meas tran rr when v(ref)={mid:g} rise=1 from={stop - T_REF - 0.5e-9:g}",
                  "let per = fb2 - fb1",
                  f"let tfb = fb2 + per * ceil(({stop:g} + 1.5e-9 - fb2) / per)",
                  f"let tclose = tfb - {STEP:g}",
                  f"let dbuf = rr - {REF_START:g} - {T_REF:g} * floor((rr - {REF_START:g}) / {T_REF:g} + 0.5)",
                  f"let td = tclose - dbuf - {T_REF:g} * floor((tclose - dbuf) / {T_REF:g})",
                  "let ten = tclose - 1e-9",
                  "echo loop-close $&fb1 $&fb2 $&per $&rr $&dbuf $&tfb $&td",
                  f"alter @vrefin[pulse] = [ 0 {self.vdd:g} $&td 20p 20p {width:g} {T_REF:g} ]",
                  f"alter @vpfd_en[pulse] = [ 0 {self.vdd:g} $&ten 20p 20p 1 2 ]",
                  "delete all", "resume", "rusage all",
                  f"write loop.raw {' '.join(saves)}", ".endc", ".end"]
        return "\n".join(lines) + "\n", tstop

    # split loop: ring measurement, pump preset, settling run, transistor pair

    def instance(self, name, cell, nets):
        ports = self.blocks[cell][0]
        missing = [p for p in ports if p not in nets]
        if missing:
            raise BenchError(f"{cell}: no net given for {', '.join(missing)}")
        return f"{name} " + " ".join(nets[p] for p in ports) + f" {cell}"

    def chain_lines(self, k):
        """fb_div, the pfd's fb input and the monitor's inputs on ring point k, as in indaq_pll."""
        mon = {p: "0" for p in self.blocks["quad_monitor"][0]}
        mon |= {"vdd": "vdd", "clk": f"ci{k}", "clkq": f"cq{k}", "out": f"mo{k}"}
        return [self.instance(f"xf{k}", "fb_div", {"vdd": "vdd", "vss": "0", "clk": f"ci{k}", "clkq": f"cq{k}",
                                                   "fb": f"fb{k}"}),
                self.instance(f"xp{k}", "pfd", {"vdd": "vdd", "vss": "0", "ref": "0", "fb": f"fb{k}", "en": "0",
                                                "up": f"up{k}", "upb": f"upb{k}", "dn": f"dn{k}", "dnb": f"dnb{k}"}),
                self.instance(f"xm{k}", "quad_monitor", mon),
                f"Cwfb{k} fb{k} 0 {WIRE_CAP}"]

    def inner_nets(self, cell):
        """Nets inside a cell that can take an initial condition: not its ports, not ground, not source-held."""
        ports, body = self.blocks[cell]
        # nets compare without case, as in SPICE: the kit cells name VSS on their ports and vss inside
        skip = {n.lower() for n in ports} | {"0"}
        skip |= {dev[1].lower() for dev in body if dev[0][0].lower() in "veh"
                 or (dev[0][0].lower() == "b" and any(w.lower().startswith("v=") for w in dev[3:]))}
        out = []
        for dev in body:
            out += [n for n in device_nets(dev) if n.lower() not in skip and n not in out]
        return out

    def all_nets(self, cell, memo=None):
        """inner_nets of cell and, below each instance in it, that instance's nets, as inst.net paths."""
        memo = {} if memo is None else memo
        if cell not in memo:
            out = list(self.inner_nets(cell))
            for dev in self.blocks[cell][1]:
                # the kit's parasitic networks (x_PM_...%...) hang on the device nodes through resistors, and
                # ngspice reads no vector whose name holds %
                if dev[0][0] in "xX" and instance_cell(dev) in self.blocks and "%" not in dev[0]:
                    out += [f"{dev[0].lower()}.{n}" for n in self.all_nets(instance_cell(dev), memo)]
            memo[cell] = out
        return memo[cell]

    def chain_map(self, k):
        """Node of ring point k in the fine deck -> the same node in the whole deck: ring, quad_div, buffers, fb_div."""
        ring, quad, fbd = (self.top_instance(c) for c in ("ring_vco", "quad_div", "fb_div"))
        qi, qq = self.net_of("quad_div", "qi"), self.net_of("quad_div", "qq")
        bufs = {}
        for words in self.blocks["indaq_pll"][1]:
            if words[0][0] in "xX" and instance_cell(words) == "clk_buf":
                nets = dict(zip(self.blocks["clk_buf"][0], device_nets(words)))
                bufs[nets["in"]] = (words[0].lower(), nets["out"])
        if set(bufs) != {qi, qq}:
            raise BenchError("indaq_pll: the two clk_buf instances do not take qi and qq")

        def top(net):
            return net if net in self.top_ports else f"xdut.{net}"

        out = {f"ro{k}": top(self.net_of("ring_vco", "ro")), f"qi{k}": top(qi), f"qq{k}": top(qq),
               f"ci{k}": top(bufs[qi][1]), f"cq{k}": top(bufs[qq][1]), f"fb{k}": top(self.net_of("fb_div", "fb"))}
        for fine, words, cell in ((f"xr{k}", ring, "ring_vco"), (f"xq{k}", quad, "quad_div"),
                                  (f"xbi{k}", None, "clk_buf"), (f"xbq{k}", None, "clk_buf"),
                                  (f"xf{k}", fbd, "fb_div")):
            inst = words[0].lower() if words else bufs[qi if fine.startswith("xbi") else qq][0]
            out |= {f"{fine}.{n}": f"xdut.{inst}.{n}" for n in self.all_nets(cell)}
        return out

    def choose_band(self, f_ring, tstop, tmax=None, start=2e-9, min_edges=8, spread=2):
        vmid = self.vdd / 2
        coarse = [0, 4, 8, 12, 16, 20, 24, 28, 31]
        f = self.ring("ring_coarse", [(b, vmid) for b in coarse], tstop, tmax, start, min_edges=min_edges)
        above = np.flatnonzero(f >= f_ring)
        if above.size == 0 or f[0] > f_ring:
            raise BenchError(f"the ring spans {f.min() / 1e9:.2f} to {f.max() / 1e9:.2f} GHz at mid control, "
                             f"not {f_ring / 1e9:.1f} GHz")
        i = max(above[0], 1)
        lo, hi = coarse[i - 1], coarse[i]
        guess = lo + (hi - lo) * math.log(f_ring / f[i - 1]) / math.log(f[i] / f[i - 1])
        bands = sorted({min(31, max(0, round(guess) + d)) for d in range(-spread, spread + 1)})
        span = 0.1
        points = [(b, vmid + s) for b in bands for s in (-span, span)]
        f = self.ring("ring_bands", points, tstop, tmax, start, min_edges=min_edges).reshape(len(bands), 2)
        window = (0.2, self.vdd - 0.2)
        best = None
        for band, (f_low, f_high) in zip(bands, f):
            if f_high <= f_low:
                continue
            v = vmid - span + 2 * span * (f_ring - f_low) / (f_high - f_low)
            if window[0] <= v <= window[1] and (best is None or abs(v - vmid) < abs(best[1] - vmid)):
                best = (band, v)
        if best is None:
            raise BenchError(f"no band of {bands} reaches {f_ring / 1e9:.1f} GHz inside the control window")
        return best

    def preset_split(self):
        band, v = self.choose_band(self.f_ring, RING_STOP, RING_TMAX, RING_FROM, min_edges=4, spread=1)
        volts = v + np.array(FINE_OFFSETS)
        centre = len(volts) // 2
        # fb_div settles within 1.5 ns; one whole fb period after that holds a clean fb edge
        stop = CHAIN_FROM + 1.1 * self.t_ref + 0.3e-9
        hz = self.ring("ring_fine", [(band, x) for x in volts], stop, PAIR_TMAX, RING_FROM, chain=centre)
        try:
            fit = fit_ring(volts, hz)
            vctrl = fit.solve(self.f_ring)
        except ValueError as why:
            raise BenchError(f"band {band}: {why}") from None
        kvco = float(fit.gain(vctrl))
        # the logic's crossover aim from the gain at the lock point; full mode keeps 13.5 MHz
        icp = min(31, max(0, round(2 * math.pi * RATIO * CROSSOVER_AIM / (R_IUNIT * kvco) - ICP_BASE)))
        note(f"ring measurement: band {band} fitted through {len(volts)} points, largest residual "
             f"{fit.residual * 1e6:.1f} ppm")

        data = self.ring_data
        t, mid = data["time"], self.vdd / 2
        late = t > CHAIN_FROM
        ro = crossings(t, data[f"v(ro{centre})"], mid)
        clk = crossings(t, data[f"v(ci{centre})"], mid)
        fb = crossings(t, data[f"v(fb{centre})"], mid)
        clk, fb = clk[clk > CHAIN_FROM], fb[fb > CHAIN_FROM]
        if fb.size == 0 or clk.size < 2:
            raise BenchError(f"ring_fine: {clk.size} clk and {fb.size} fb edges after {CHAIN_FROM * 1e9:g} ns")
        quad = edge_delays(ro, clk)
        fbd = edge_delays(clk, fb)
        rise = rise_times(t[late], data[f"v(fb{centre})"][late], 0.2 * self.vdd, 0.8 * self.vdd)
        period = 1 / hz[centre]
        if quad.max() - quad.min() > 2e-12 or quad.max() > 0.8 * period:
            raise BenchError(f"ring_fine: ro-to-clk delays {quad.min() * 1e12:.1f} to {quad.max() * 1e12:.1f} ps "
                             f"against a ring period of {period * 1e12:.1f} ps")
        chain = dict(quad_delay=float(quad.mean()), fb_delay=float(fbd.mean()), fb_rise=float(rise.mean()))
        note(f"ring measurement: ro to clk {chain['quad_delay'] * 1e12:.1f} ps, clk to fb "
             f"{chain['fb_delay'] * 1e12:.1f} ps, fb rise 20-80% {chain['fb_rise'] * 1e12:.1f} ps at the pfd input")
        return dict(band=band, vctrl=vctrl, kvco=kvco, icp=icp, fit=fit, volts=volts, hz=hz, **chain)

    def top_instance(self, cell):
        found = [w for w in self.blocks["indaq_pll"][1] if w[0][0] in "xX" and instance_cell(w) == cell]
        if len(found) != 1:
            raise BenchError(f"indaq_pll holds {len(found)} {cell} instances, not one")
        return found[0]

    def net_of(self, cell, port):
        words = self.top_instance(cell)
        return dict(zip(self.blocks[cell][0], device_nets(words)))[port]

    def wrapper(self, name, keep, exposed=(), extra=(), swap=None):
        """indaq_pll with only the cells in keep, some inner nets brought out as ports, and extra lines; swap
        maps a cell to the held copy that stands in for it."""
        ports, body = self.blocks["indaq_pll"]
        kept = [w for w in body if w[0][0] in "xX" and instance_cell(w) in keep]
        if sorted(instance_cell(w) for w in kept) != sorted(keep):
            raise BenchError(f"indaq_pll does not hold one instance each of {', '.join(keep)}")
        swap = swap or {}
        kept = [w[:-1] + [swap[w[-1]]] if w[-1] in swap else w for w in kept]
        added = [line.split() for line in extra]
        alive = set(ports) | set(exposed) | {n for w in kept + added for n in device_nets(w)}
        others = [w for w in body if w[0][0] not in "xX" and set(device_nets(w)) <= alive]
        all_ports = list(ports) + list(exposed)
        self.blocks[name] = (all_ports, kept + others + added)
        return "\n".join([f".subckt {name} {' '.join(all_ports)}", *(" ".join(w) for w in kept + others + added),
                          f".ends {name}"])

    def held_cells(self, run, plan, values, levels, supply=True):
        """Held copies for one run of the cells in plan {cell: (ports to keep, nets to hold)}: the devices
        channel-connected to those ports (all, where none are given), less those that only drive the nets to
        hold, with every net they leave undriven held by a source at its preset value and, where supply is set,
        the dropped devices' supply current drawn by a source. A cell that holds other than FinFETs, R and C
        stays whole. Returns the map from cell to its held copy."""
        made = {}
        for cell, (keep, hold) in plan.items():
            ports, body = self.blocks[cell]
            words = self.top_instance(cell)
            outer = dict(zip(ports, device_nets(words)))
            static = [p for p, n in outer.items() if n in levels and not isinstance(levels[n], str)]
            try:
                kept, held = cone(ports, body, keep) if keep else (body, [])
                kept, more = drivers(ports, kept, hold, static) if hold else (kept, [])
            except BenchError as why:
                note(f"{cell} runs whole in the {run} run: {why}")
                continue
            held += [n for n in more if n not in held]
            inst = words[0].lower()
            missing = [n for n in held if f"xdut.{inst}.{n}" not in values]
            if missing:
                raise BenchError(f"{cell}: no preset value for {', '.join(missing)} to hold")
            name = f"{cell}_held_{run}"
            body = kept + [["V" + re.sub(r"\W", "_", f"hold_{n}"), n, ports[1], f"{values[f'xdut.{inst}.{n}']:.9g}"]
                           for n in held]
            made[name] = cell
            self.blocks[name] = (ports, body)
        amps = self.static_loads(run, made, values, levels) if made and supply else {}
        for name, cell in made.items():
            ports, body = self.blocks[name]
            if supply:
                self.blocks[name] = (ports, body + [["Istatic", ports[0], ports[1], f"{amps[name]:.9g}"]])
            dropped = count_devices(self.blocks, cell, {})["n"] - count_devices(self.blocks, name, {})["n"]
            note(f"{name}: {dropped} devices held"
                 + (f", {amps[name] * 1e6:.3f} uA static supply current" if supply else ""))
        return {cell: name for name, cell in made.items()}

    def static_loads(self, run, made, values, levels):
        """Supply current of each whole cell less its held copy's, at the preset: the dropped devices' static
        load, which the copy draws from its vdd so that the transistor runs' power keeps it."""
        lines = [f"* loop held cells of the {run} run, static load", *self.includes()]
        lines += [self.cell_text(name) for name in made]
        nodesets = {}
        for k, (name, cell) in enumerate(made.items()):
            words = self.top_instance(cell)
            inst = words[0].lower()
            conn = []
            for port, net in zip(self.blocks[cell][0][2:], device_nets(words)[2:]):
                node = f"p{k}_{re.sub(r'[^0-9a-z_]', '_', port.lower())}"
                if net in levels:
                    level = levels[net]
                    src = level if isinstance(level, str) else f"{self.vdd if level else 0:g}"
                elif f"xdut.{net}" in values or net in values:
                    src = f"{values.get(f'xdut.{net}', values.get(net)):.9g}"
                else:
                    raise BenchError(f"{cell}: no preset value for its port {port} on {net}")
                lines.append(f"Vp{node} {node} 0 {src}")
                conn.append(node)
            lines += [f"Vf{k} vf{k} 0 {{vdd}}", f"Vr{k} vr{k} 0 {{vdd}}",
                      f"xf{k} vf{k} 0 {' '.join(conn)} {cell}", f"xr{k} vr{k} 0 {' '.join(conn)} {name}"]
            nodesets |= {f"xf{k}.{n}": values[f"xdut.{inst}.{n}"] for n in self.inner_nets(cell)
                         if f"xdut.{inst}.{n}" in values}
        lines += [line.replace(".ic", ".nodeset", 1) for line in ic_lines(nodesets)]
        lines += [SPLIT_OPTIONS, ".control", "set numdgt=12", "op"]
        for k in range(len(made)):
            lines += [f"let sz{k} = i(vr{k}) - i(vf{k})", f'echo "sz{k} = $&sz{k}"']
        lines += ["rusage all", ".endc", ".end"]
        label = f"{run}_held"
        loads = self.held_op(label, run, lines, made)
        if max(abs(x) for x in loads.values()) > STATIC_LOAD_MAX:
            # at ss, wire 1 gmin stepping ended on a false point (-400 A in bias); source stepping finds the true one
            note(f"{run} run: held cells' static loads {', '.join(f'{x * 1e6:.4g}' for x in loads.values())} uA "
                 f"from gmin stepping; the operating point runs once more with source stepping ({label}_gmin.log)")
            self.set_aside(label, f"{label}_gmin")
            lines = [line + " gminsteps=0" if line == SPLIT_OPTIONS else line for line in lines]
            loads = self.held_op(label, run, lines, made)
            if max(abs(x) for x in loads.values()) > STATIC_LOAD_MAX:
                raise BenchError(f"{run} run: a held cell's static load is over {STATIC_LOAD_MAX * 1e3:g} mA "
                                 f"with source stepping too; see {self.dir / (label + '.log')}")
        return loads

    def held_op(self, label, run, lines, made):
        _, stats = self.ngspice(label, "\n".join(lines) + "\n", None)
        self.runs[label] = dict(stats, devices=deck_devices(self.blocks, lines))
        found = dict(re.findall(r"(?m)^sz(\d+) = (\S+)\s*$", stats["log"]))
        if len(found) != len(made):
            raise BenchError(f"{run} run: {len(found)} of {len(made)} held cells' static loads read; "
                             f"see {self.dir / (label + '.log')}")
        return {name: float(found[str(k)]) for k, name in enumerate(made)}

    def cell_text(self, name):
        ports, body = self.blocks[name]
        return "\n".join([f".subckt {name} {' '.join(ports)}", *(" ".join(w) for w in body), f".ends {name}"])

    def deck_nets(self, top):
        """Every net under top that an .ic can name, as xdut paths."""
        return {f"xdut.{n}" for n in self.all_nets(top)}

    def preset_nets(self, pfd=True):
        """Every net of bias, charge_pump and loop_filter and the top nets between them, and the pfd's own nets,
        named from the deck top; the pfd's fb input is left to whatever drives it."""
        ports = set(self.blocks["indaq_pll"][0])
        names = []
        for cell in PRESET_CELLS:
            words = self.top_instance(cell)
            inst = words[0].lower()
            names += [n for n in device_nets(words) if n not in ports and n not in names]
            names += [f"{inst}.{n}" for n in self.inner_nets(cell)]
        if pfd:
            # the kit cells' inner nets too: started from 0 V they leave Newton crawling for minutes
            names += [f"{self.top_instance('pfd')[0].lower()}.{n}" for n in self.all_nets("pfd")]
        out = [f"xdut.{n}" for n in names]
        if pfd:
            out += [f"xref.{n}" for n in self.all_nets(REF_BUFFER)]
        return out

    def slow_nets(self, nets):
        """Those of nets that hold a capacitor of their cell's own (not a wire load): vbp, pg, i_cp, C1, vctrl."""
        slow = set()
        for cell in PRESET_CELLS:
            words = self.top_instance(cell)
            inst = words[0].lower()
            outer = dict(zip(self.blocks[cell][0], device_nets(words)))
            for dev in self.blocks[cell][1]:
                if dev[0][0] in "cC" and not dev[0].lower().startswith("cwire"):
                    for n in dev[1:3]:
                        slow.add(f"xdut.{outer[n]}" if n in outer else f"xdut.{inst}.{n}")
        return [n for n in nets if n in slow]

    def control_levels(self, band, icp, **levels):
        out = {"pre": 0, "pre_sel[1]": 0, "pre_sel[0]": 1, "mon_en": 0, "mon_strobe": 0}
        out |= {f"band[{b}]": band >> b & 1 for b in range(5)}
        out |= {f"icp[{b}]": icp >> b & 1 for b in range(5)}
        out |= {f"mon_sel[{b}]": 0 for b in range(3)}
        out |= {f"mon_code[{b}]": 0 for b in range(6)}
        return out | levels

    def source_ic(self, net, sources, extra=("vip", "vbench")):
        """.ic lines that start each supply and static control at its level: under uic the rest start at 0, and
        a capacitor to vdd, such as the pump's 1 pF on vbp, would otherwise add the supply step to its node."""
        values = {n: self.vdd for n in extra}
        for port, level in sources.items():
            if not isinstance(level, str) and port in net:
                values[net[port]] = self.vdd if level else 0.0
        return ic_lines(values)

    def port_lines(self, net, sources):
        """Sources for every top port of indaq_pll that net does not wire; sources maps port to level or text."""
        lines = []
        for port in self.top_ports:
            if port in net:
                continue
            node = re.sub(r"\[(\d+)\]", r"\1", port)
            net[port] = node
            if port not in sources:
                raise BenchError(f"no source for the indaq_pll port {port}")
            level = sources[port]
            src = level if isinstance(level, str) else ("{vdd}" if level else "0")
            lines.append(f"V{node} {node} 0 {src}")
        return lines

    def pump_preset(self, band, icp, vctrl):
        """The pump's up and dn currents against vctrl, and the operating point of bias, pfd, pump and filter
        at vctrl with the pfd held reset: every slow node settled, as after the calibration's wait."""
        cp = {p: self.net_of("charge_pump", p) for p in ("vctrl", "up", "upb", "dn", "dnb")}
        vss = self.top_ports[1]
        load = f"Rmon_load {self.net_of('bias', 'i_mon')} {vss} {MON_LOAD}"
        net = {"vdd": "vip", "vss": "0", "ref": "0", "clk": "0", "clkq": "0", "mon_out": "0", "vc_low": "0",
               "vc_high": "0"}
        levels = self.control_levels(band, icp, en=1, pfd_en=0)
        lo, hi = 0.15, self.vdd - 0.15
        grid = np.linspace(lo, hi, PUMP_POINTS)
        step = (hi - lo) / (PUMP_POINTS - 1)

        wrap = self.wrapper("indaq_pump", PRESET_CELLS, list(cp.values()), [load])
        lines = ["* loop pump currents", *self.includes(), wrap, "Vip vip 0 {vdd}"]
        lines += self.port_lines(dict(net), levels)
        drive = {"vctrl": f"{vctrl:.6f}", "up": "0", "upb": "{vdd}", "dn": "0", "dnb": "{vdd}"}
        lines += [f"Vp{port} p{port} 0 {drive[port]}" for port in cp]
        lines.append("xdut " + " ".join(net.get(p, re.sub(r"\[(\d+)\]", r"\1", p)) for p in self.top_ports) + " "
                     + " ".join(f"p{port}" for port in cp) + " indaq_pump")
        nodes = self.preset_nets(pfd=False)
        outer = {f"xdut.{n}": f"p{port}" for port, n in cp.items()}
        lines += [SPLIT_OPTIONS, ".control", "set numdgt=12", "op"]
        for k, node in enumerate(nodes):
            lines += [f"let pz{k} = v({outer.get(node, node)})", f'echo "preset {k} $&pz{k}"']
        for name, on in (("up", {"up": "{vdd}", "upb": "0"}), ("dn", {"dn": "{vdd}", "dnb": "0"})):
            lines += [f"alter vp{p} dc = {self.vdd if v == '{vdd}' else 0}" for p, v in drive.items()
                      if p != "vctrl"]
            lines += [f"alter vp{p} dc = {self.vdd if v == '{vdd}' else 0}" for p, v in on.items()]
            lines += [f"dc vpvctrl {lo:.6f} {hi + step / 2:.6f} {step:.6f}",
                      f"let sw_{name} = v(pvctrl)", f"let cur_{name} = i(vpvctrl)",
                      f'echo "sweep {name} $&sw_{name}"', f'echo "current {name} $&cur_{name}"']
        lines += ["rusage all", ".endc", ".end"]
        _, stats = self.ngspice("pump", "\n".join(lines) + "\n", None)
        self.runs["pump"] = dict(stats, devices=deck_devices(self.blocks, lines))
        log = stats["log"]
        table = {}
        for name in ("up", "dn"):
            # echo quotes a whole vector
            sw = re.search(rf'(?m)^"?sweep {name} ([^"\n]+)"?\s*$', log)
            cur = re.search(rf'(?m)^"?current {name} ([^"\n]+)"?\s*$', log)
            if not sw or not cur:
                raise BenchError(f"pump preset: no {name} sweep; see {self.dir / 'pump.log'}")
            sw, cur = np.array(sw[1].split(), float), np.array(cur[1].split(), float)
            if sw.size != PUMP_POINTS or cur.size != PUMP_POINTS or not np.allclose(sw, grid, atol=1e-6):
                raise BenchError(f"pump preset: the {name} sweep holds {sw.size} points, not {PUMP_POINTS} "
                                 f"from {lo:g} to {hi:g} V")
            # i(source) is positive into the source, so up current into vctrl reads positive
            table[name] = cur if name == "up" else -cur
        if np.any(table["up"] <= 0) or np.any(table["dn"] <= 0):
            raise PumpSignError(f"pump preset: up {table['up'].min() * 1e6:.2f} uA and dn {table['dn'].min() * 1e6:.2f} uA "
                                "at their least, so the pump drives vctrl the wrong way")
        values = {int(k): float(v) for k, v in re.findall(r"(?m)^preset (\d+) (\S+)\s*$", log)}
        if sorted(values) != list(range(len(nodes))):
            raise BenchError(f"pump preset: {len(values)} of {len(nodes)} node values read; see {self.dir / 'pump.log'}")
        op = {node: values[k] for k, node in enumerate(nodes)}

        # the pfd's kit flops leave the operating point without a solution, so the pfd joins in a short
        # transient from the pump's operating point, held reset, with vctrl held by a source
        fb = self.net_of("pfd", "fb")
        wrap = self.wrapper("indaq_preset", SETTLE_CELLS, [cp["vctrl"], fb], [load])
        lines = ["* loop bias, pfd and pump preset", *self.includes(), wrap, "Vip vip 0 {vdd}", "Vbench vbench 0 {vdd}",
                 f"Vpvctrl pvctrl 0 {vctrl:.6f}", "Vpfb pfb 0 0", f"xref 0 vbench 0 ref {REF_BUFFER}"]
        pnet = dict(net, ref="ref")
        lines += self.port_lines(pnet, levels)
        lines.append("xdut " + " ".join(pnet[p] for p in self.top_ports) + " pvctrl pfb indaq_preset")
        held = f"xdut.{cp['vctrl']}"
        lines += ic_lines({n: v for n, v in op.items() if n != held}) + self.source_ic(pnet, levels)
        nodes = [n for n in self.preset_nets() if n != held]
        lines += [SPLIT_OPTIONS, ".control", "set numdgt=12", f"save {' '.join(f'v({n})' for n in nodes)}",
                  self.tran(PRESET_STOP, PAIR_TMAX), "let last = length(time) - 1"]
        for k, n in enumerate(nodes):
            lines += [f"let pz{k} = v({n})[last]", f'echo "pz{k} = $&pz{k}"']
        lines += ["rusage all", ".endc", ".end"]
        _, stats = self.ngspice("preset", "\n".join(lines) + "\n", None)
        self.runs["preset"] = dict(stats, devices=deck_devices(self.blocks, lines))
        values = dict(re.findall(r"(?m)^pz(\d+) = (\S+)\s*$", stats["log"]))
        if len(values) != len(nodes):
            raise BenchError(f"pump preset: {len(values)} of {len(nodes)} node values read; "
                             f"see {self.dir / 'preset.log'}")
        # bias, pump and filter keep their operating point, which the supply step at time zero disturbs here
        preset = {n: float(values[str(k)]) for k, n in enumerate(nodes)} | op | {held: vctrl}
        return preset, dict(vctrl=grid, up=table["up"], dn=table["dn"])

    def osc_text(self, ring, delay, rise, t_en, fine=GUARD_FINE):
        """Behavioural ring, quad_div, clk_buf and fb_div: fb from a phase integrated from the fitted f(vctrl)."""
        fit = ring["fit"]
        c0, c1, c2 = (c / 1e9 for c in fit.coef)
        lo, hi = (x - fit.v0 for x in fit.span)
        f_fb = self.f_ring / RATIO
        width = rise * 2 * math.pi * f_fb / (2 * math.atanh(0.6))
        return "\n".join([
            ".subckt split_osc vdd vss vctrl fb off",
            "* ring frequency in GHz, the quadratic fit inside its span and straight beyond",
            f"Bdv dv vss V=v(vctrl,vss)-{fit.v0:.9g}",
            f"Bdc dc vss V=min(max(v(dv,vss),{lo:.9g}),{hi:.9g})",
            f"Bf f vss V=max(0.1,{c0:.12g}+{c1:.12g}*v(dc,vss)+{c2:.12g}*v(dc,vss)*v(dc,vss)"
            f"+({c1:.12g}+2*{c2:.12g}*v(dc,vss))*(v(dv,vss)-v(dc,vss)))",
            "* fb phase in fb cycles on 1 nF: the current in A is the fb frequency in GHz",
            f"Bph vss ph I=v(f,vss)/{RATIO}",
            "Cph ph vss 1n",
            "Rph ph vss 1e12",
            "* fb rises where the phase, less the ring-to-fb delay, is whole; the tanh width sets the measured rise",
            f"Bfb fb vss V=v(vdd,vss)*0.5*(1+tanh(sin(6.283185307*(v(ph,vss)-v(f,vss)*{delay * 1e9 / RATIO:.9g}"
            f"+v(off,vss)))/{width:.6g}))",
            "Nguard ph f off split_guard_m",
            ".ends split_osc",
            f".model split_guard_m split_guard shift={delay * 1e9 / RATIO:.9g} ratio={RATIO} tref={self.t_ref:g} "
            f"tfirst={REF_START:g} fine={fine:g} before={GUARD_BEFORE:g} after={GUARD_AFTER:g} "
            f"fall_after={GUARD_FALL_AFTER:g} start={GUARD_START:g} tevent={t_en:g}"])

    def guard_step(self, fb_rise):
        """The step guard's fine step: shorter at a fast corner where the pfd is built of kit cells."""
        if "pfd" not in self.blocks:
            raise BenchError("no pfd cell to set the step guard by")
        kit = [c for c in called(self.blocks, [["x", "pfd"]]) if KIT_CELL.search(c)]
        return min(GUARD_FINE, GUARD_RISE_SHARE * fb_rise) if kit else GUARD_FINE

    def guard(self):
        out = self.dir / "split_guard.osdi"
        done = subprocess.run(["openvaf", str(GUARD), "-o", str(out)], capture_output=True, text=True)
        if done.returncode or not out.is_file():
            raise BenchError(f"openvaf {GUARD.name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
        return out

    def settle_levels(self, ring):
        t_en = REF_START + self.t_ref - 1e-9
        return self.control_levels(ring["band"], ring["icp"], en=1,
                                   pfd_en=f"PWL(0 0 {t_en:g} 0 {t_en + 20e-12:g} {{vdd}})")

    def settle_deck(self, ring, preset, cycles, fine=GUARD_FINE, options=SPLIT_OPTIONS, swap=None):
        vss = self.top_ports[1]
        self.blocks["split_osc"] = (["vdd", "vss", "vctrl", "fb", "off"], [])
        osc = self.instance("xosc", "split_osc", {"vdd": self.top_ports[0], "vss": vss,
                                                 "vctrl": self.net_of("charge_pump", "vctrl"),
                                                 "fb": self.net_of("fb_div", "fb"), "off": "osc_offset"})
        load = f"Rmon_load {self.net_of('bias', 'i_mon')} {vss} {MON_LOAD}"
        delay = ring["quad_delay"] + ring["fb_delay"]
        swap = swap or {}
        wrap = self.wrapper("indaq_split", SETTLE_CELLS, ["osc_offset"], [osc, load], swap)
        t_ref, mid = self.t_ref, self.vdd / 2
        width = t_ref / 2 - 20e-12
        stop = REF_START + 0.3e-9
        t_en = REF_START + t_ref - 1e-9
        tstop = REF_START + (cycles + 1.5) * t_ref
        net = {"vdd": "vip", "vss": "0", "ref": "ref", "clk": "0", "clkq": "0", "mon_out": "0", "vc_low": "0",
               "vc_high": "0"}
        levels = self.settle_levels(ring)
        lines = ["* loop settling run", *self.includes(), self.osc_text(ring, delay, ring["fb_rise"], t_en, fine),
                 *(self.cell_text(name) for name in swap.values()), wrap,
                 "Vip vip 0 {vdd}", "Vbench vbench 0 {vdd}",
                 f"Vrefin refin 0 PULSE(0 {{vdd}} {REF_START:g} 20p 20p {width:g} {t_ref:g})",
                 f"xref 0 vbench refin ref {REF_BUFFER}", f"Cwrefin refin 0 {WIRE_CAP}", "Voff osc_offset 0 0"]
        lines += self.port_lines(net, levels)
        lines.append("xdut " + " ".join(net[p] for p in self.top_ports) + " osc_offset indaq_split")
        present = self.deck_nets("indaq_split")
        preset = {n: v for n, v in preset.items() if not n.startswith("xdut.") or n in present}
        lines += ic_lines(preset) + [".ic v(xdut.xosc.ph)=0"]
        # saving every preset net over the run makes ngspice take minutes to exit, so only the slow ones
        nodes = self.slow_nets(list(preset))
        saves = ["v(ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)"]
        shift = delay * 1e9 / RATIO
        lines += [options, ".control", f"pre_osdi {self.guard()}", "set filetype=binary", "set numdgt=12",
                  f"save {' '.join(saves)} v(xdut.xosc.ph) v(xdut.xosc.f) " + " ".join(f"v({n})" for n in nodes),
                  f"stop when time > {stop:g}",
                  self.tran(tstop, SETTLE_TMAX, uic=False),
                  f"meas tran rr when v(ref)={mid:g} rise=1",
                  f"meas tran pnow find v(xdut.xosc.ph) at={stop:g}",
                  f"meas tran fnow find v(xdut.xosc.f) at={stop:g}",
                  # fb rises where ph - f*shift + off is whole: place that STEP after the second ref edge
                  f"let tfb = rr + {t_ref:g} + {SETTLE_STEP:g}",
                  f"let phase = pnow - fnow * {shift:.9g} + fnow * 1e9 / {RATIO} * (tfb - {stop:g})",
                  "let off = ceil(phase) - phase",
                  "echo settle-close $&rr $&pnow $&fnow $&off",
                  "alter voff dc = $&off",
                  "delete all", "resume"]
        lines += [f"meas tran fz{k} find v({n}) at={tstop - 1e-12:g}" for k, n in enumerate(nodes)]
        lines += ["rusage all", f"write settle.raw {' '.join(saves)}", ".endc", ".end"]
        return lines, tstop, nodes

    def pair_deck(self, name, band, icp, preset, step, cycles, ref_delay, swap=None):
        """The whole transistor deck from the preset, closing with fb step after ref (negative: before).

        The preset holds the settling run's end for bias, pump and filter, the ring measurement's state
        SNAP_LEAD ahead of an fb edge for the ring, quad_div, buffers and fb_div, and the monitor's operating
        point, so that nothing starts up and kicks vctrl. The loop closes on that first fb edge; ref_delay is
        the reference buffer's delay in the settling run. swap maps a cell to its held copy."""
        t_ref = self.t_ref
        width = t_ref / 2 - 20e-12
        t_close = SNAP_LEAD - step
        td = t_close - ref_delay
        # whole picoseconds, as the tran line gives it
        tstop = math.ceil((t_close + cycles * t_ref + PAIR_TAIL) * 1e12) * 1e-12
        net = dict(PAIR_NETS)
        levels = self.pair_levels(band, icp)
        levels["pfd_en"] = f"PWL(0 0 {t_close - PFD_LEAD:.6g} 0 {t_close - PFD_LEAD + 20e-12:.6g} {{vdd}})"
        swap = swap or {}
        cells = [instance_cell(w) for w in self.blocks["indaq_pll"][1] if w[0][0] in "xX"]
        wrap = self.wrapper("indaq_pair", cells, swap=swap)
        lines = [f"* loop transistor run {name}, fb {step * 1e12:+.2f} ps", *self.includes(),
                 *(self.cell_text(name) for name in swap.values()), wrap,
                 "Vip vip 0 {vdd}", "Vbench vbench 0 {vdd}",
                 f"Vrefin refin 0 PULSE(0 {{vdd}} {td:.9g} 20p 20p {width:g} {t_ref:g})",
                 f"xref 0 vbench refin ref {REF_BUFFER}",
                 "Cclk clk 0 100f", "Cclkq clkq 0 100f", f"Cwrefin refin 0 {WIRE_CAP}"]
        lines += self.port_lines(net, levels)
        lines.append("xdut " + " ".join(net[p] for p in self.top_ports) + " indaq_pair")
        present = self.deck_nets("indaq_pair")
        lines += ic_lines({n: v for n, v in preset.items() if not n.startswith("xdut.") or n in present})
        saves = ["v(ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.ro)", "i(vip)"]
        lines += [SPLIT_OPTIONS, ".control", "set filetype=binary", f"save {' '.join(saves)}",
                  self.tran(tstop, PAIR_TMAX, uic=False), "rusage all",
                  f"write {name}.raw {' '.join(saves)}", ".endc", ".end"]
        return lines, tstop, t_close

    def pair_levels(self, band, icp):
        t_ref = self.t_ref
        levels = self.control_levels(band, icp, en=1, pfd_en="PULSE(0 {vdd} 1 20p 20p 1 2)", mon_en=1,
                                     mon_strobe=f"PULSE(0 {{vdd}} {t_ref / 2:g} 20p 20p {t_ref - 20e-12:g} "
                                                f"{2 * t_ref:g})")
        return levels | {f"mon_code[{b}]": MON_CODE >> b & 1 for b in range(6)}

    def monitor_preset(self, band, icp, held):
        """The monitor's own nets in the transistor runs' operating point, from an operating point of the
        monitor alone with its inputs, bias and controls as those runs hold them at time zero. Left to the
        whole deck, these nets take about a CPU minute of gmin stepping in each run."""
        words = self.top_instance("quad_monitor")
        inst = words[0].lower()
        outer = dict(zip(self.blocks["quad_monitor"][0], device_nets(words)))
        net = dict(PAIR_NETS)
        lines = ["* loop monitor preset", *self.includes(), "Vip vip 0 {vdd}"]
        lines += self.port_lines(net, self.pair_levels(band, icp))
        conn = []
        for port, name in outer.items():
            if name in net:
                node = net[name]
                if node in held:
                    lines.append(f"Vh{node} {node} 0 {held[node]:.9g}")
            else:
                node = f"h_{name}"
                if f"xdut.{name}" not in held:
                    raise BenchError(f"monitor preset: quad_monitor port {port} is on {name}, "
                                     "which the preset does not hold")
                lines.append(f"Vh{node} {node} 0 {held[f'xdut.{name}']:.9g}")
            conn.append(node)
        lines.append(f"{inst} {' '.join(conn)} quad_monitor")
        out = net[outer["out"]]
        nodes = [f"{inst}.{n}" for n in self.all_nets("quad_monitor")] + [out]
        lines += [SPLIT_OPTIONS, ".control", "set numdgt=12", "op"]
        for k, node in enumerate(nodes):
            lines += [f"let mz{k} = v({node})", f'echo "mz{k} = $&mz{k}"']
        lines += ["rusage all", ".endc", ".end"]
        _, stats = self.ngspice("mon_preset", "\n".join(lines) + "\n", None)
        self.runs["mon_preset"] = dict(stats, devices=deck_devices(self.blocks, lines))
        values = dict(re.findall(r"(?m)^mz(\d+) = (\S+)\s*$", stats["log"]))
        if len(values) != len(nodes):
            raise BenchError(f"monitor preset: {len(values)} of {len(nodes)} node values read; "
                             f"see {self.dir / 'mon_preset.log'}")
        return {(f"xdut.{n}" if n != out else n): float(values[str(k)]) for k, n in enumerate(nodes)}

    def devices(self):
        return count_devices(self.blocks, "indaq_pll", {})


def run_figures(bench, name, label):
    stats = bench.runs[name]
    figure(f"{name}_devices", stats["devices"], run=label)
    if stats["steps"]:
        figure(f"{name}_time_steps", stats["steps"], run=label)
    figure(f"{name}_cpu_min", stats["cpu"] / 60, 3, run=label)


def pair_run(bench, name, data, step, t_close, kvco):
    """Closing edge, per-cycle ring counts, phase errors and end vctrl of one transistor run."""
    t, mid = data["time"], bench.vdd / 2
    ref = crossings(t, data["v(ref)"], mid)
    ref = ref[ref > t_close - bench.t_ref / 4][:PAIR_CYCLES + 1]
    if ref.size < PAIR_CYCLES + 1 or abs(ref[0] - t_close) > 5e-12:
        raise BenchError(f"{name}: {ref.size} reference edges from the closing edge at {t_close * 1e9:.4f} ns, "
                         f"first at {ref[0] * 1e9 if ref.size else float('nan'):.4f} ns")
    fb = crossings(t, data["v(xdut.fb)"], mid)
    times, errors = phase_errors(ref, fb[fb > t_close - bench.t_ref / 2])
    if times.size != ref.size:
        raise BenchError(f"{name}: {ref.size - times.size} reference edges have no fb edge within half a period")
    if abs(errors[0] - step) > PAIR_PLACE_TOL:
        raise BenchError(f"{name}: the first phase error is {errors[0] * 1e12:+.2f} ps against the placed "
                         f"{step * 1e12:+.0f} ps")
    counts = edges_per_cycle(ref, crossings(t, data["v(xdut.ro)"], mid))
    vc = data["v(xdut.vctrl)"]
    v_end = float(sample_before(t, vc, ref[-1:], LEAD)[0])
    power = average_power(t, data["i(vip)"], bench.vdd, ref[2], ref[-1])
    ripple = tone_amplitude(t, vc, bench.fref, ref[2], PAIR_CYCLES - 2)
    first = fb[fb > SNAP_LEAD / 2]
    note(f"transistor {name} run: first fb edge at {first[0] * 1e12 if first.size else float('nan'):.2f} ps "
         f"({SNAP_LEAD * 1e12:.0f} ps in the ring measurement), closing reference edge at {ref[0] * 1e9:.4f} ns; "
         f"errors {errors[0] * 1e12:+.2f} to {errors[-1] * 1e12:+.2f} ps, "
         f"ring periods a cycle {counts.min()} to {counts.max()}, vctrl {v_end:.5f} V at the end, "
         f"own ripple spur {spur_dbc(ripple, kvco, bench.fref):.1f} dBc, power {power * 1e3:.3f} mW")
    return dict(ref=ref, errors=errors, counts=counts, v_end=v_end, power=power, t=t, vctrl=vc)


def aligned_ripple(runs, t_ref, cycles):
    """Ripple at fref of the mean of the runs' vctrl, each sampled at the same phase of its own cycles."""
    n = 64
    phase = np.arange(cycles * n + 1) / n
    mean = np.zeros(phase.size)
    for run in runs:
        ref = run["ref"][2:2 + cycles + 1]
        at = np.interp(phase, np.arange(ref.size), ref)
        mean += np.interp(at, run["t"], run["vctrl"]) / len(runs)
    return tone_amplitude(phase * t_ref, mean, 1 / t_ref, 0.0, cycles)


def run_split(args):
    bench = Bench(args)
    note(f"corner {bench.corner} vdd {bench.vdd:g} V temp {bench.temp:g} C wire {bench.wire:g}, "
         f"fref {bench.fref / 1e6:g} MHz, cells {bench.cells}")
    if args.preset:
        raise BenchError("--preset serves --mode full; loop mode fits its stand-in ring to its own measurement")
    ring = bench.preset_split()
    label = "ring measurement"
    figure("preset_band", ring["band"], run=label)
    figure("preset_vctrl", ring["vctrl"], run=label)
    figure("kvco_ghz_per_v", ring["kvco"] / 1e9, run=label)
    figure("icp_code", ring["icp"], run=label)
    for name in ("ring_coarse", "ring_bands", "ring_fine"):
        run_figures(bench, name, label)

    try:
        preset, pump = bench.pump_preset(ring["band"], ring["icp"], ring["vctrl"])
    except PumpSignError as why:
        note(f"{why}; the loop cannot lock, so the settling and transistor runs are skipped")
        figure("locked", 0, run="pump preset")
        figure("bench_cpu_min", bench.cpu / 60, 3, run="whole bench")
        return 1
    label = "pump preset"
    vbp = next((v for n, v in preset.items() if n.endswith(".vbp")), None)
    note(f"pump preset: {len(preset)} nets of bias, charge_pump and loop_filter"
         + (f", vbp {vbp:.4f} V" if vbp is not None else "")
         + f"; up {np.interp(ring['vctrl'], pump['vctrl'], pump['up']) * 1e6:.2f} uA and dn "
         f"{np.interp(ring['vctrl'], pump['vctrl'], pump['dn']) * 1e6:.2f} uA at {ring['vctrl']:.4f} V")
    run_figures(bench, "pump", label)
    run_figures(bench, "preset", label)
    # the model bench's charge run at this run's lock point and pump code: the model's pump term
    from bench.model import ModelBench
    charge, _ = ModelBench(bench).charge(ring["icp"], ring["vctrl"])
    figure("charge_fc", charge * 1e15, run="charge run")

    # the settling run's supply is ideal and no figure reads its current, so its held cells draw no static load
    settle_swap = bench.held_cells("settle", SETTLE_HELD, preset, bench.settle_levels(ring), supply=False)
    fine = bench.guard_step(ring["fb_rise"])
    note(f"settling run: guard step {fine * 1e12:.2f} ps")
    lines, tstop, nodes = bench.settle_deck(ring, preset, args.cycles, fine, swap=settle_swap)
    try:
        data, stats = bench.ngspice("settle", "\n".join(lines) + "\n", tstop)
    except BenchError as why:
        if STALLED not in str(why):
            raise
        bench.set_aside("settle")
        note(f"settling run: the time step collapsed under trap (settle_trap.log); run once more with "
             f"{RETRY_OPTIONS[9:]} and a {fine / 2 * 1e12:.3g} ps guard step")
        lines, tstop, nodes = bench.settle_deck(ring, preset, args.cycles, fine / 2, RETRY_OPTIONS, settle_swap)
        data, stats = bench.ngspice("settle", "\n".join(lines) + "\n", tstop)
        figure("settle_retries", 1)
    bench.runs["settle"] = dict(stats, devices=deck_devices(bench.blocks, lines))
    label = "settling run"
    close = re.search(r"(?m)^settle-close" + r"\s+(\S+)" * 4, stats["log"])
    if not close:
        raise BenchError(f"settling run: the closing edge could not be placed; see {bench.dir / 'settle.log'}")
    rr, _, f_now, _ = map(float, close.groups())
    t_close = rr + bench.t_ref
    # the fast nets follow the slow ones within a reference cycle, so they keep their preset
    final = dict(preset)
    for k, node in enumerate(nodes):
        found = re.search(rf"(?m)^fz{k}\s*=\s*(\S+)", stats["log"])
        if not found:
            raise BenchError(f"settling run: no final value of {node}; see {bench.dir / 'settle.log'}")
        final[node] = float(found[1])
    t, mid = data["time"], bench.vdd / 2
    vc = data["v(xdut.vctrl)"]
    held = np.interp(t_close - LEAD, t, vc)
    note(f"settling run: stand-in ring at {f_now:.6g} GHz before closing, vctrl {held:.5f} V at the closing edge "
         f"at {t_close * 1e9:.4f} ns")
    if abs(held - ring["vctrl"]) > 2e-3:
        raise BenchError(f"settling run: vctrl moved from the preset {ring['vctrl']:.4f} V to {held:.4f} V "
                         "with the loop open")
    ref_edges = crossings(t, data["v(ref)"], mid)
    ref_edges = ref_edges[ref_edges > t_close - bench.t_ref / 4]
    fb_edges = crossings(t, data["v(xdut.fb)"], mid)
    fb_edges = fb_edges[fb_edges > t_close - bench.t_ref / 2]
    run_figures(bench, "settle", label)
    times, errors = phase_errors(ref_edges, fb_edges)
    if times.size == 0 or abs(times[0] - t_close) > bench.t_ref / 4:
        raise BenchError("settling run: no fb edge pairs with the closing reference edge")
    figure("step_ps", errors[0] * 1e12, run=label)
    grid = np.arange(t_close - 5e-9 if t_close > 5e-9 else t[0], t[-1], 20e-12)
    np.savez_compressed(bench.dir / "loop_lock.npz", time=grid, vctrl=np.interp(grid, t, vc),
                        ref_edges=ref_edges, fb_edges=fb_edges, cycle_times=times, errors=errors,
                        vctrl_samples=sample_before(t, vc, times, LEAD), t_close=t_close, corner=bench.corner,
                        wire=bench.wire, cells=str(bench.cells), kvco=ring["kvco"], band=ring["band"],
                        icp=ring["icp"], run="loop bench settling run, stand-in ring and dividers, schematic")
    try:
        lock = lock_criterion(ref_edges, fb_edges, t, vc, cycles=WINDOW, lead=LEAD)
    except ValueError as why:
        note(f"settling run: no lock: {why}")
        lock = None
    if lock is None or not lock.locked:
        if lock is not None:
            note(f"settling run: last {WINDOW} cycles: spread {lock.spread * 1e12:.3f} ps, "
                 f"vctrl drift {lock.drift * 1e3:.3f} mV")
        note("the settling run does not lock, so the transistor runs are skipped")
        figure("settle_locked", 0, run=label)
        figure("locked", 0, run=label)
        figure("bench_cpu_min", bench.cpu / 60, 3, run="whole bench")
        return 1
    note(f"settling run: last {WINDOW} cycles: spread {lock.spread * 1e12:.3f} ps, "
         f"vctrl drift {lock.drift * 1e3:.3f} mV")
    figure("settle_locked", 1, run=label)
    figure("phase_offset_ps", lock.offset * 1e12, run=label)
    figure("settle_ns", (settle_time(times, errors, lock.offset, SETTLE_TOL) - t_close) * 1e9, run=label)
    last = t > lock.ref_times[0]
    widths = overlap_widths(t[last], data["v(xdut.up)"][last], data["v(xdut.dn)"][last], mid)
    if widths.size < WINDOW // 2:
        raise BenchError(f"settling run: {widths.size} pfd reset pulses in the last {WINDOW} cycles")
    figure("pfd_reset_ps", widths.mean() * 1e12, run=label)
    fit = ring["fit"]
    record = dict(
        corner=bench.corner, vdd=bench.vdd, temp=bench.temp, rscale=bench.rscale, cscale=bench.cscale,
        wire=bench.wire, fref_hz=bench.fref, ratio=RATIO, band=int(ring["band"]), icp=int(ring["icp"]),
        vctrl0=float(ring["vctrl"]),
        ring=dict(vctrl=[float(v) for v in ring["volts"]], hz=[float(f) for f in fit.freq(ring["volts"])]),
        pump=dict(vctrl=[float(v) for v in pump["vctrl"]], up_a=[float(i) for i in pump["up"]],
                  dn_a=[float(i) for i in pump["dn"]]),
        filter=bench.filter_values(), pfd_reset_s=float(widths.mean()), fb_delay_s=float(ring["fb_delay"]),
        quad_delay_s=float(ring["quad_delay"]), pump_charge_c=float(charge),
        close_s=float(t_close), ref_times=[float(x) for x in times], errors_s=[float(e) for e in errors])
    settle_json = bench.dir / "settle.json"
    settle_json.write_text(json.dumps(record, indent=1) + "\n")
    status = 0
    try:
        from model.agreement import model_error_pct
    except ImportError as why:
        note("*** THE MODEL COMPARISON IS NOT BUILT: model.agreement cannot be imported "
             f"({why}), so no model_error_pct is printed ***")
    else:
        try:
            figure("model_error_pct", model_error_pct(str(settle_json)), run="settling run against the model")
        except Exception as why:  # noqa: BLE001 - any failure of the comparison fails the bench, after the rest
            note(f"the model comparison failed: {why}")
            status = 1

    vctrl_node = f"xdut.{bench.net_of('charge_pump', 'vctrl')}"
    if vctrl_node not in final:
        raise BenchError(f"settling run: no final value of {vctrl_node}")
    start = final | bench.ring_state
    start |= bench.monitor_preset(ring["band"], ring["icp"], start)
    run_figures(bench, "mon_preset", "monitor preset")
    pair_swap = bench.held_cells("pair", PAIR_HELD, start, bench.pair_levels(ring["band"], ring["icp"]))
    if "pair_held" in bench.runs:
        run_figures(bench, "pair_held", "held cells' static load")
    ref_delay = rr - REF_START
    # about the settling run's lock point, so that each run starts PAIR_STEP from where the loop rests
    steps = {"late": lock.offset + PAIR_STEP, "early": lock.offset - PAIR_STEP}
    note(f"transistor runs: fb {steps['late'] * 1e12:+.2f} and {steps['early'] * 1e12:+.2f} ps from ref, "
         f"{PAIR_STEP * 1e12:.0f} ps either side of the lock point")
    started, close_at, decks = [], {}, {}
    try:
        for name, step in steps.items():
            lines, tstop, close_at[name] = bench.pair_deck(name, ring["band"], ring["icp"], start, step, PAIR_CYCLES,
                                                           ref_delay, pair_swap)
            decks[name] = (lines, tstop)
            bench.runs[name] = dict(devices=deck_devices(bench.blocks, lines))
            started.append((name, tstop, bench.start(name, "\n".join(lines) + "\n")))
    finally:
        done, errors_seen, stalled = {}, [], []
        for name, tstop, proc in started:
            try:
                done[name] = bench.finish(proc, tstop)
            except BenchError as why:
                if STALLED in str(why):
                    stalled.append(name)
                else:
                    errors_seen.append(str(why))
        if errors_seen:
            raise BenchError("; ".join(errors_seen))
    retried = []
    for name in stalled:
        bench.set_aside(name)
        note(f"transistor {name} run: the time step collapsed ({name}_trap.log); run once more with a largest "
             f"step of {STALL_RETRY_TMAX * 1e12:g} ps")
        lines, tstop = decks[name]
        first = bench.tran(tstop, PAIR_TMAX, uic=False)
        lines = [bench.tran(tstop, STALL_RETRY_TMAX, uic=False) if line == first else line for line in lines]
        retried.append((name, tstop, bench.start(name, "\n".join(lines) + "\n")))
    for name, tstop, proc in retried:
        done[name] = bench.finish(proc, tstop)
        figure(f"{name}_retries", 1)
    runs = {}
    for name, step in steps.items():
        data, stats = done[name]
        bench.runs[name] |= stats
        run_figures(bench, name, f"transistor {name} run")
        runs[name] = pair_run(bench, name, data, step, close_at[name], ring["kvco"])
    label = "transistor runs"
    counts = np.concatenate([runs["late"]["counts"], runs["early"]["counts"]])
    figure("ring_periods_min", int(counts.min()), run=label)
    figure("ring_periods_max", int(counts.max()), run=label)
    pair = pair_check(runs["late"]["errors"], runs["early"]["errors"], runs["late"]["v_end"], runs["early"]["v_end"])
    figure("vctrl_late_minus_early_mv", pair.vctrl_difference * 1e3, run=label)
    figure("error_gap_start_ps", pair.gap_start * 1e12, run=label)
    figure("error_gap_end_ps", pair.gap_end * 1e12, run=label)
    ripple = aligned_ripple(list(runs.values()), bench.t_ref, PAIR_CYCLES - 2)
    figure("spur_dbc", spur_dbc(ripple, ring["kvco"], bench.fref), run=label)
    figure("power_mw", np.mean([r["power"] for r in runs.values()]) * 1e3, run=label)
    count_ok = bool(np.all(counts == RATIO))
    if not count_ok:
        note(f"transistor runs: a reference cycle holds {counts.min()} to {counts.max()} ring periods, not {RATIO}")
    if not pair.sign:
        note("transistor runs: the late run ends with vctrl below the early run's")
    if not pair.converged:
        note("transistor runs: the phase errors of the two runs do not converge")
    locked = count_ok and pair.sign and pair.converged
    figure("locked", int(locked), run="settling run and transistor runs")
    figure("bench_cpu_min", bench.cpu / 60, 3, run="whole bench")
    return status if locked else 1


def run_full(args):
    bench = Bench(args)
    note(f"corner {bench.corner} vdd {bench.vdd:g} V temp {bench.temp:g} C wire {bench.wire:g}, cells {bench.cells}")
    if args.preset:
        band, vctrl, kvco, icp = (f(x) for f, x in zip((int, float, float, int), args.preset.split(",")))
    else:
        band, vctrl, kvco, icp = bench.preset()
    figure("preset_band", band)
    figure("preset_vctrl", vctrl)
    figure("kvco_ghz_per_v", kvco / 1e9)
    figure("icp_code", icp)

    mid = bench.vdd / 2
    saves = ["v(ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(clk)", "v(clkq)", "i(vip)"]
    deck, tstop = bench.loop_deck(band, icp, vctrl, args.settle, args.cycles, saves)
    data, stats = bench.ngspice("loop", deck, tstop)
    close = re.search(r"(?m)^loop-close" + r"\s+(\S+)" * 7, stats["log"])
    if not close:
        raise BenchError(f"the closing edge could not be placed; see {bench.dir / 'loop.log'}")
    fb1, fb2, period, ref_pin, delay, t_fb, ref_delay = map(float, close.groups())
    t_close = t_fb - STEP
    note(f"reference buffer delay {delay * 1e12:.1f} ps, open-loop fb period {period * 1e12:.2f} ps, "
         f"closing fb edge at {t_fb * 1e9:.4f} ns, reference delayed {ref_delay * 1e12:.1f} ps")
    held = np.interp(args.settle * T_REF, data["time"], data["v(xdut.vctrl)"])
    if abs(held - vctrl) > 2e-3:
        raise BenchError(f"vctrl drifted from the preset {vctrl:.4f} V to {held:.4f} V with the loop open")
    t, vc = data["time"], data["v(xdut.vctrl)"]
    ref_edges = crossings(t, data["v(ref)"], mid)
    ref_edges = ref_edges[ref_edges > t_close - T_REF / 4]
    fb_edges = crossings(t, data["v(xdut.fb)"], mid)
    fb_edges = fb_edges[fb_edges > t_close - T_REF / 2]
    count = bench.devices()
    figure("devices", count["n"] + count["m"])
    figure("elements", sum(count.values()))
    figure("time_steps", stats["steps"])
    figure("cpu_min", stats["cpu"] / 60, 3)
    figure("bench_cpu_min", bench.cpu / 60, 3)

    times, errors = phase_errors(ref_edges, fb_edges)
    if times.size == 0 or abs(times[0] - t_close) > T_REF / 4:
        raise BenchError("no fb edge pairs with the closing reference edge")
    figure("step_ps", errors[0] * 1e12)
    grid = np.arange(t_close - 5e-9, t[-1], 20e-12)
    np.savez_compressed(bench.dir / "loop_lock.npz", time=grid, vctrl=np.interp(grid, t, vc),
                        ref_edges=ref_edges, fb_edges=fb_edges, cycle_times=times, errors=errors,
                        vctrl_samples=sample_before(t, vc, times, LEAD), t_close=t_close, corner=bench.corner,
                        wire=bench.wire, cells=str(bench.cells), kvco=kvco, band=band, icp=icp)
    try:
        lock = lock_criterion(ref_edges, fb_edges, t, vc, cycles=WINDOW, lead=LEAD)
    except ValueError as why:
        note(f"no lock: {why}")
        figure("locked", 0)
        return 1
    note(f"last {WINDOW} cycles: spread {lock.spread * 1e12:.3f} ps, vctrl drift {lock.drift * 1e3:.3f} mV")
    figure("locked", int(lock.locked))
    window = lock.ref_times
    figure("power_mw", average_power(t, data["i(vip)"], bench.vdd, window[0], window[-1]) * 1e3)
    if not lock.locked:
        return 1
    figure("phase_offset_ps", lock.offset * 1e12)
    figure("settle_ns", (settle_time(times, errors, lock.offset, SETTLE_TOL) - t_close) * 1e9)
    ripple = tone_amplitude(t, vc, FREF, window[0], WINDOW)
    figure("spur_dbc", spur_dbc(ripple, kvco, FREF))
    return 0


def main():
    parser = argparse.ArgumentParser(description="Closed-loop bench of indaq_pll at 400 MHz.")
    parser.add_argument("--mode", choices=["loop", "model", "full"], default="loop")
    parser.add_argument("--cells", help="cell netlist in place of $SIGNOFF_NETLIST")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="run outside signoff at this corner")
    parser.add_argument("--wire", type=float, default=1, help="wire load factor with --corner")
    parser.add_argument("--dir", help="run folder with --corner")
    parser.add_argument("--tmax", type=float, default=2e-12, help="largest time step")
    parser.add_argument("--settle", type=int, default=SETTLE, help="reference cycles before closing (full mode)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after closing")
    parser.add_argument("--preset", help="band,vctrl,kvco_hz_per_v,icp in place of the ring measurement (full mode)")
    parser.add_argument("--fref", type=float, default=FREF, help="reference frequency, 300e6 to 400e6 Hz")
    args = parser.parse_args()
    if not FREF_RANGE[0] <= args.fref <= FREF_RANGE[1]:
        parser.error(f"--fref {args.fref:g} lies outside {FREF_RANGE[0]:g} to {FREF_RANGE[1]:g} Hz")
    if args.mode == "model":
        from bench.model import main as model_main
        return model_main(args)
    if args.mode == "full" and args.fref != FREF:
        parser.error(f"--mode full runs at {FREF:g} Hz only")
    try:
        return run_split(args) if args.mode == "loop" else run_full(args)
    except (BenchError, ValueError, FileNotFoundError) as why:
        note(f"failed: {why}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
