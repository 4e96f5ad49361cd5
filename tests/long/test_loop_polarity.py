import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PATCH = ROOT / "tests" / "faults" / "swap_up_dn.patch"
PARTS = ["Makefile", "bench", "indaq", "scripts", "spice", "xschem"]
CELLS = ["bias", "ring_vco", "quad_div", "clk_buf", "fb_div", "pfd", "charge_pump", "loop_filter", "quad_monitor"]


def test_swapped_up_and_dn_do_not_lock(tmp_path):
    # the unpatched design's locked = 1 at tt is the lock_tt row of the same sign-off
    work = tmp_path / "indaq"
    work.mkdir()
    for part in PARTS:
        src = ROOT / part
        (shutil.copytree if src.is_dir() else shutil.copy)(src, work / part)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=work, check=True)
    subprocess.run(["make", "netlists"], cwd=work, check=True, capture_output=True)
    cells = work / "cells.spice"
    cells.write_text("".join((work / "build" / "cells" / f"{c}.spice").read_text() for c in CELLS))
    done = subprocess.run([sys.executable, "bench/loop.py", "--corner", "tt", "--cells", str(cells),
                           "--dir", str(work / "run")], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    found = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    assert done.returncode != 0, log
    assert found.get("locked") == 0, log
    assert found.get("settle_locked") == 0, log
