import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STANDIN = "tests/cases/ring_standin.spice"
DEAD = "tests/faults/ring_dead_code.patch"
FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_pct")
FREQ = "Bfreq fctl vss V=2.9*pow(1.044,v(code,vss))*(1+0.65*(v(vctrl,vss)-0.35))\n"

# stand-in answers: 2.9 GHz x 1.044^code x (1 + 0.65 x (vctrl - 0.35)) at vctrl 0.20 and 0.50 V
FMIN = 2.9 * (1 + 0.65 * (0.20 - 0.35))
FMAX = 2.9 * 1.044 ** 31 * (1 + 0.65 * (0.50 - 0.35))
OVERLAP = ((1 + 0.65 * 0.15) / ((1 - 0.65 * 0.15) * 1.044) - 1) * 100


def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def copy_project(folder):
    for part in ("bench/ring.sp", STANDIN, DEAD):
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, folder / part)


def run_bench(folder):
    # as signoff feeds a deck: header with models, temperature and params, the cells, then the
    # bench without its title line
    run = folder / "run"
    run.mkdir()
    shutil.copy(folder / STANDIN, run / "cells.spice")
    header = [
        "* run at tt, 0.7 V, 25 C",
        f".include {PDK_ROOT / 'asap7' / 'models' / 'ngspice' / '7nm_TT.pm'}",
        ".option seed=1",
        ".temp 25",
        ".param vdd=0.7",
        ".param rscale=1.0",
        ".param cscale=1.0",
        ".param wire=1",
        ".include cells.spice",
    ]
    body = (folder / "bench" / "ring.sp").read_text().splitlines()[1:]
    (run / "run.sp").write_text("\n".join(header + body) + "\n")
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {PDK_ROOT / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    copy_project(folder)
    return run_bench(folder)


@pytest.fixture(scope="module")
def dead(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dead")
    copy_project(folder)
    with open(folder / DEAD) as patch:
        done = subprocess.run(["patch", "-p1"], cwd=folder, stdin=patch, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return run_bench(folder)


def slowed(tmp_path_factory, name, factor):
    folder = tmp_path_factory.mktemp(name)
    copy_project(folder)
    cells = folder / STANDIN
    text = cells.read_text()
    assert text.count(FREQ) == 1
    cells.write_text(text.replace(FREQ, FREQ.rstrip("\n") + factor + "\n"))
    return run_bench(folder)


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    # code 20 at 0.6 of its speed: edges past the windows set from code 19, measured on a rerun
    return slowed(tmp_path_factory, "slow", "*(1-0.4*(abs(v(code,vss)-20)<0.5))")


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    # code 20 at a tenth of its speed below mid control: its vlow window runs past the control
    # step even on the rerun with windows four times as long
    return slowed(tmp_path_factory, "late", "*(1-0.9*(abs(v(code,vss)-20)<0.5)*(v(vctrl,vss)<0.35))")


def test_fault_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in (ROOT / DEAD).read_text().splitlines()[0]


def test_bench_gives_the_standin_figures(good):
    code, log = good
    assert code == 0, log
    found = figures(log)
    assert found["fmin_ghz"] == pytest.approx(FMIN, rel=0.005), log
    assert found["fmax_ghz"] == pytest.approx(FMAX, rel=0.005), log
    assert found["overlap_pct"] == pytest.approx(OVERLAP, abs=0.2), log
    assert len(re.findall(r"(?m)^band \d+ vlow \S+ vhigh \S+ GHz$", log)) == 32, log


def test_dead_code_fails_the_run(dead):
    code, log = dead
    assert code != 0, log
    assert "band 8 vlow" in log, log
    assert "band 9 gives no figures: the ring stops or misses its edges" in log, log
    assert "band 9 vlow" not in log, log
    for name in FIGURES:
        assert name not in log, log


def test_slow_code_is_measured(slow):
    code, log = slow
    assert code == 0, log
    # codes 20 and 21 overlap by 0.6 x 1.0975 / (0.9025 x 1.044) - 1
    expected = (0.6 * (1 + 0.65 * 0.15) / ((1 - 0.65 * 0.15) * 1.044) - 1) * 100
    assert figures(log)["overlap_pct"] == pytest.approx(expected, abs=0.3), log
    assert figures(log)["fmin_ghz"] == pytest.approx(FMIN, rel=0.005), log


def test_window_past_the_step_fails_the_run(late):
    code, log = late
    assert code != 0, log
    assert "band 20 gives no figures: its vlow window runs past the control step" in log, log
    for name in FIGURES:
        assert name not in log, log
