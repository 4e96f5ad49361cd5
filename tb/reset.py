"""Reset test of indaq_ctrl in Icarus: prints unknown_outputs = N.

Exits non-zero when a tool is missing, the compile fails, or the simulation
does not reach its end; the count itself is judged by the reset row.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 264


def fail(msg):
    print(f"reset: {msg}", file=sys.stderr)
    sys.exit(1)


def parse(text):
    if "reset test complete" not in text.splitlines():
        fail("simulation did not reach its end")
    counts = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    samples = re.findall(r"^samples = (\d+)$", text, re.M)
    if len(counts) != 1 or samples != [str(SAMPLES)]:
        fail("unexpected simulation output")
    return int(counts[0])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--rtl", default=str(ROOT / "rtl"))
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "reset")))
    args = ap.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    sources = sorted(Path(args.rtl).glob("*.sv"))
    if not sources:
        fail(f"no SystemVerilog in {args.rtl}")
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "reset_tb",
           *map(str, sources), str(ROOT / "tb" / "reset_tb.sv")]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    if comp.returncode != 0:
        fail("compile failed\n" + comp.stdout + comp.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}")
    n = parse(run.stdout)
    for line in run.stdout.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(f"unknown_outputs = {n}")


if __name__ == "__main__":
    main()
