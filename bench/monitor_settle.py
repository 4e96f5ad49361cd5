#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from indaq.kit import CORNERS, MODELS, OSDI  # noqa: E402
from indaq.monitor import step_settle, worst_settle  # noqa: E402
from indaq.raw import read_raw  # noqa: E402
from monitor import rtl_timing  # noqa: E402

# quadrature readings step by at most the ladder's 64 codes; the self-test's clk-alone reading follows
# clk with its complement, a step of half of vdd
STEPS_LSB = (64, 128)
T_STEP = 1e-9
EDGE = 20e-12
STOP = 150e-9
HOLD = 30e-9
TMAX = 5e-12
TMAX_RETRY = 2e-12
I_MON = "4u"
WIRE_CAP = "{0.15f*wire}"
REF_MHZ = (400, 300)


def deck(header, cells, rise, vdd, tmax):
    """quad_monitor with clk high and clkq low: sel steps from 110 (clk alone) to 111 (clkq alone), or
    back, so y steps rail to rail through the buffer that drives the filter in every reading. y is low
    while the gate's output is high."""
    first, second = ("0", "{vdd}") if rise else ("{vdd}", "0")
    start = 0.0 if rise else vdd
    held = dict(en="{vdd}", s2="{vdd}", s1="{vdd}", c5="{vdd}", c4="0", c3="0", c2="0", c1="0", c0="0",
                st="0", clk="{vdd}", clkq="0")
    lines = [f"* quad_monitor filter settling, y {'rises' if rise else 'falls'}",
             f".include {header}", f".include {cells}",
             "xmon vdd 0 en clk clkq imon s2 s1 s0 c5 c4 c3 c2 c1 c0 st out quad_monitor",
             "Vdd vdd 0 {vdd}",
             f"Vs0 s0 0 PWL(0 {first} {T_STEP:g} {first} {T_STEP + EDGE:g} {second})",
             *[f"V{n} {n} 0 {v}" for n, v in held.items()],
             f"Imon vdd imon {I_MON}",
             *[f"Cw{n} {n} 0 {WIRE_CAP}" for n in ("imon", "out")],
             # from an operating point, or at a largest step of 20 ps, the step stalled at the select edge
             # at any reltol, gear or rshunt; started from the filter's state with trtol 3, as the monitor
             # bench's run A, it runs at 5 ps
             ".ic " + " ".join(f"v(xmon.{n})={start:g}" for n in ("y", "f1", "f2", "fout")),
             ".options method=trap abstol=1e-10 trtol=3",
             ".control", "set filetype=binary",
             f"tran 1p {STOP * 1e12:.0f}p 0 {tmax * 1e12:g}p uic",
             "write {tag}.raw v(xmon.y) v(xmon.fout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def failed(text):
    return [ln for ln in text.splitlines() if re.search(r"^\s*(error|fatal)\b|aborted|Timestep too small", ln, re.I)]


def run(work, corner, wire, cells):
    """Both directions at once, each run again at the finer step if its step stalls."""
    c = CORNERS[corner]
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    header = work / "header.spice"
    header.write_text(f".include {MODELS.format(c['process'].upper())}\n.temp {c['temp']}\n"
                      f".param vdd={c['vdd']} rscale={c['rscale']} cscale={c['cscale']} wire={wire}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work), OMP_NUM_THREADS="1")
    todo = {"rise": TMAX, "fall": TMAX}
    while todo:
        procs = {}
        for tag, tmax in todo.items():
            (work / f"{tag}.sp").write_text(deck(header, cells, tag == "rise", c["vdd"], tmax).replace("{tag}", tag))
            (work / f"{tag}.raw").unlink(missing_ok=True)
            with open(work / f"{tag}.log", "w") as out:
                procs[tag] = subprocess.Popen(["ngspice", "-b", f"{tag}.sp"], cwd=work, stdout=out,
                                              stderr=subprocess.STDOUT, env=env)
        again = {}
        for tag, proc in procs.items():
            code = proc.wait()
            text = (work / f"{tag}.log").read_text(errors="replace")
            bad = failed(text)
            if any("Timestep too small" in ln for ln in bad) and todo[tag] != TMAX_RETRY:
                os.replace(work / f"{tag}.log", work / f"{tag}_first.log")
                print(f"{corner} {wire:g} {tag}: the step stalled (log kept as {tag}_first.log); run again at "
                      f"{TMAX_RETRY * 1e12:g} ps", file=sys.stderr)
                again[tag] = TMAX_RETRY
            elif code or bad:
                raise RuntimeError(f"ngspice {work / tag}.sp failed (exit {code}): {'; '.join(bad[:2])}")
        todo = again
    out = {}
    for tag in ("rise", "fall"):
        data = read_raw(work / f"{tag}.raw")
        t, fout, y = data["time"], data["v(xmon.fout)"], data["v(xmon.y)"]
        for n in STEPS_LSB:
            out[(tag, n)] = step_settle(t, fout, T_STEP, n, c["vdd"], HOLD)
        out[(tag, "y")] = (float(y[0]), float(y[-1]))
    return out


def main():
    parser = argparse.ArgumentParser(description="quad_monitor's filter: time to a quarter LSB after a step of "
                                                 "its input through the gate's buffer, against mon_seq's settle.")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--wires", default="1,2")
    parser.add_argument("--cells", default=str(ROOT / "build" / "cells" / "quad_monitor.spice"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "monitor_settle"))
    args = parser.parse_args()
    cells = Path(args.cells).resolve()
    if not re.search(r"(?im)^\.subckt\s+quad_monitor\s", cells.read_text()):
        sys.exit(f"monitor_settle: {cells} defines no quad_monitor")
    timing = rtl_timing()
    if timing["settle_gate"] != timing["settle_duty"]:
        sys.exit(f"monitor_settle: settle_gate and settle_duty differ ({timing}); each step size needs its own")
    cycles = timing["settle_gate"]
    given = {f: cycles / f * 1e3 for f in REF_MHZ}
    print(f"mon_seq settle: {cycles} reference cycles, "
          + ", ".join(f"{given[f]:.1f} ns at {f} MHz" for f in REF_MHZ)
          + f"; the first decision {timing['strobe_at']} cycles later")
    print("corner wire step_lsb rise_ns fall_ns margin_400mhz_ns")
    worst = {}
    for corner in args.corners.split(","):
        for wire in (float(w) for w in args.wires.split(",")):
            got = run(Path(args.dir).resolve() / f"{corner}_w{wire:g}", corner, wire, cells)
            for n in STEPS_LSB:
                rise, fall = got[("rise", n)], got[("fall", n)]
                slowest = max(rise, fall)
                worst[f"{corner}, wire {wire:g}, {n} LSB"] = slowest
                print(f"{corner} {wire:g} {n} {rise * 1e9:.2f} {fall * 1e9:.2f} {given[400] - slowest * 1e9:.2f}")
    name, seconds = worst_settle(worst)
    print(f"worst: {name}, {seconds * 1e9:.2f} ns against {given[400]:.1f} ns at 400 MHz")
    print(f"settle_ns = {seconds * 1e9:.4g}")
    print(f"margin_ns = {given[400] - seconds * 1e9:.4g}")
    if seconds * 1e9 >= given[400]:
        sys.exit(1)


if __name__ == "__main__":
    main()
