"""Synthesise indaq_ctrl with Yosys against the kit's RVT typical Liberty.

Fails on a Yosys warning that the waiver file does not list with a reason, on
an inferred latch, on a problem found by check, and on a missing tool or
Liberty file. Prints the cell count and area.
"""
import argparse
import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

LIBS = [
    "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
]
# the platform's own exclusions: fractional-drive cells
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*"]


def fail(msg):
    print(f"rtl_synth: {msg}", file=sys.stderr)
    sys.exit(1)


def read_waivers(path):
    waivers = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        pattern, sep, reason = line.rpartition(" | ")
        if not sep or not pattern.strip() or not reason.strip():
            fail(f"{path}:{n}: a waiver is 'pattern | reason'")
        waivers.append(re.compile(pattern.strip()))
    return waivers


def warnings(log):
    return sorted({l.strip() for l in log.splitlines() if re.search(r"\bwarning\b", l, re.I)})


def unwaived(lines, waivers):
    return [l for l in lines if not any(w.search(l) for w in waivers)]


def liberty(lib_dir, work):
    out = []
    for name in LIBS:
        src = Path(lib_dir) / name
        if not src.is_file():
            fail(f"Liberty file missing: {src}")
        dst = work / name.removesuffix(".gz")
        if not dst.is_file() or dst.stat().st_mtime < src.stat().st_mtime:
            if name.endswith(".gz"):
                with gzip.open(src, "rb") as f:
                    dst.write_bytes(f.read())
            else:
                shutil.copyfile(src, dst)
        out.append(dst)
    return out


def script(sources, libs, top):
    lib_args = " ".join(f"-liberty {l}" for l in libs)
    dont_use = " ".join(f"-dont_use {d}" for d in DONT_USE)
    return "\n".join([
        "read_liberty -lib " + " ".join(map(str, libs)),
        "read_slang --top " + top + " " + " ".join(map(str, sources)),
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {libs[0]} {dont_use}",
        f"abc {lib_args} {dont_use}",
        "opt_clean",
        "check -assert",
        f"tee -o stat.txt stat {lib_args}",
        "",
    ])


def parse_stat(text):
    area = re.search(r"Chip area for module '\\?(\S+)': ([0-9.]+)", text)
    cells = re.search(r"^\s*(\d+)\s+[0-9.]+\s+cells$", text, re.M)
    if not area or not cells:
        fail("no cell count or area in the Yosys statistics")
    latches = re.findall(r"\b(D[HL]Lx\d+)_ASAP7", text)
    return int(cells.group(1)), float(area.group(2)), latches


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("sources", nargs="+")
    ap.add_argument("--top", default="indaq_ctrl")
    ap.add_argument("--waivers", required=True)
    ap.add_argument("--work", default="build/rtl")
    ap.add_argument("--lib-dir", default=None)
    args = ap.parse_args()

    if shutil.which("yosys") is None:
        fail("yosys not found")
    lib_dir = args.lib_dir
    if lib_dir is None:
        if "FLOW_HOME" not in os.environ:
            fail("FLOW_HOME is not set, so the asap7 platform's Liberty cannot be found")
        lib_dir = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lib" / "NLDM"
    waivers = read_waivers(args.waivers)
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    libs = liberty(lib_dir, work)
    sources = [Path(s).resolve() for s in args.sources]
    (work / "synth.ys").write_text(script(sources, libs, args.top))
    run = subprocess.run(["yosys", "-q", "-l", "synth.log", "synth.ys"], cwd=work, capture_output=True, text=True)
    log = (work / "synth.log").read_text() if (work / "synth.log").is_file() else ""
    if run.returncode != 0:
        fail(f"yosys exited with {run.returncode}\n" + (run.stderr or log[-3000:]))
    bad = unwaived(warnings(log + run.stdout + run.stderr), waivers)
    if bad:
        fail("warnings not waived:\n  " + "\n  ".join(bad))
    cells, area, latches = parse_stat((work / "stat.txt").read_text())
    if latches:
        fail("latches inferred: " + ", ".join(sorted(set(latches))))
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")


if __name__ == "__main__":
    main()
