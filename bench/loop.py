#!/usr/bin/env python3
import argparse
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
    frequency,
    lock_criterion,
    phase_errors,
    sample_before,
    settle_time,
    spur_dbc,
    tone_amplitude,
)
from indaq.netlist import logical_lines  # noqa: E402
from indaq.raw import read_raw  # noqa: E402

CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(process="ss", vdd=0.665, temp=105, rscale=1.2, cscale=1.2),
    "ff": dict(process="ff", vdd=0.735, temp=0, rscale=0.8, cscale=0.8),
}
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = str(PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_{}.pm")
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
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
WIRE_CAP = "{0.15f*wire}"


class BenchError(Exception):
    pass


def note(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def figure(name, value, digits=4):
    text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.{digits}g}"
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
        self.cpu = 0.0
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
            extra_text += f".subckt {name} {' '.join(ports)}\n" + "".join(" ".join(w) + "\n" for w in body) + f".ends {name}\n"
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

    def includes(self):
        return [f".include {self.header}", f".include {self.cells}", f".include {self.kit}"]

    def ngspice(self, name, deck, tstop):
        path = self.dir / f"{name}.sp"
        raw = self.dir / f"{name}.raw"
        log = self.dir / f"{name}.log"
        path.write_text(deck)
        raw.unlink(missing_ok=True)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.dir), OMP_NUM_THREADS="1")
        with open(log, "w") as out:
            proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.dir, stdout=out,
                                    stderr=subprocess.STDOUT, env=env)
            _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        self.cpu += cpu
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", line, re.I)]
        if proc.returncode or bad:
            raise BenchError(f"ngspice {name} failed (exit {proc.returncode}): {'; '.join(bad[:2])}; see {log}")
        data = read_raw(raw)
        if data["time"][-1] < tstop * (1 - 1e-6):
            raise BenchError(f"ngspice {name} stopped at {data['time'][-1]:g} s of {tstop:g} s; see {log}")
        steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
        return data, dict(cpu=cpu, steps=int(steps[1]) if steps else len(data["time"]), log=text)

    def tran(self, tstop):
        # uic: TSPC nodes float in the operating point and leave Newton without a solution,
        # so every deck starts from zero with only vctrl and C1 preset
        return f"tran 1p {tstop * 1e12:.0f}p 0 {self.tmax:g} uic"

    def ring(self, name, points, tstop):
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
        lines += [OPTIONS, ".control", "set filetype=binary", f"save {' '.join(saves)}", self.tran(tstop),
                  "rusage all", f"write {name}.raw {' '.join(saves)}", ".endc", ".end"]
        data, _ = self.ngspice(name, "\n".join(lines) + "\n", tstop)
        freqs = []
        for k, (band, volts) in enumerate(points):
            edges = crossings(data["time"], data[f"v(ro{k})"], self.vdd / 2)
            edges = edges[edges > 2e-9]
            if edges.size < 8:
                raise BenchError(f"ring band {band} at {volts:.3f} V: {edges.size} edges after 2 ns")
            freqs.append(frequency(edges))
            note(f"ring band {band} at {volts:.3f} V: {freqs[-1] / 1e9:.3f} GHz")
        return np.array(freqs)

    def preset(self):
        vmid = self.vdd / 2
        coarse = [0, 4, 8, 12, 16, 20, 24, 28, 31]
        f = self.ring("ring_coarse", [(b, vmid) for b in coarse], 6e-9)
        above = np.flatnonzero(f >= F_RING)
        if above.size == 0 or f[0] > F_RING:
            raise BenchError(f"the ring spans {f.min() / 1e9:.2f} to {f.max() / 1e9:.2f} GHz at mid control, "
                             f"not {F_RING / 1e9:.1f} GHz")
        i = max(above[0], 1)
        lo, hi = coarse[i - 1], coarse[i]
        guess = lo + (hi - lo) * math.log(F_RING / f[i - 1]) / math.log(f[i] / f[i - 1])
        bands = sorted({min(31, max(0, round(guess) + d)) for d in range(-2, 3)})
        span = 0.1
        points = [(b, vmid + s) for b in bands for s in (-span, span)]
        f = self.ring("ring_bands", points, 6e-9).reshape(len(bands), 2)
        window = (0.2, self.vdd - 0.2)
        best = None
        for band, (f_low, f_high) in zip(bands, f):
            if f_high <= f_low:
                continue
            v = vmid - span + 2 * span * (F_RING - f_low) / (f_high - f_low)
            if window[0] <= v <= window[1] and (best is None or abs(v - vmid) < abs(best[1] - vmid)):
                best = (band, v)
        if best is None:
            raise BenchError(f"no band of {bands} reaches {F_RING / 1e9:.1f} GHz inside the control window")
        band, v = best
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
        net = {"vdd": "vip", "vss": "0", "ref": "ref", "clk": "clk", "clkq": "clkq", "mon_out": "mon_out"}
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

    def devices(self):
        return count_devices(self.blocks, "indaq_pll", {})


def run(args):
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
    parser.add_argument("--settle", type=int, default=SETTLE, help="reference cycles before closing")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after closing")
    parser.add_argument("--preset", help="band,vctrl,kvco_hz_per_v,icp in place of the ring measurement")
    args = parser.parse_args()
    if args.mode == "model":
        from bench.model import main as model_main
        return model_main(args)
    try:
        return run(args)
    except (BenchError, ValueError, FileNotFoundError) as why:
        note(f"failed: {why}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
