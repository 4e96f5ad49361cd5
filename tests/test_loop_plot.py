import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_lock.py"
TREF = 2.5e-9


def lock_npz(path, **extra):
    ref = 3e-9 + np.arange(40) * TREF
    errors = 100e-12 * np.exp(-np.arange(40) / 6.0)
    t = np.arange(0, ref[-1] + TREF, 20e-12)
    np.savez_compressed(path, time=t, vctrl=0.35 + 0.01 * np.exp(-t / 20e-9), ref_edges=ref, fb_edges=ref + errors,
                        cycle_times=ref, errors=errors, t_close=ref[0], corner="tt", wire=1.0, **extra)


def plot(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


@pytest.mark.parametrize("extra", [{}, {"run": "loop bench settling run"}])
def test_plots_both_bench_modes(tmp_path, extra):
    npz, png = tmp_path / "lock.npz", tmp_path / "lock.png"
    lock_npz(npz, **extra)
    done = plot(npz, png, "--run", "test run")
    assert done.returncode == 0, done.stderr
    assert png.stat().st_size > 1000


def test_title_defaults_to_the_named_run(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "scripts"))
    import plot_lock

    npz = tmp_path / "lock.npz"
    lock_npz(npz, run="loop bench settling run")
    args = plot_lock.argparse.Namespace(run=None, ref=None, fb=None, vctrl=None, level=None)
    plot_lock.load(npz, args)
    assert args.run == "loop bench settling run, tt, wire = 1"


def test_garbled_npz_fails(tmp_path):
    npz = tmp_path / "bad.npz"
    np.savez_compressed(npz, time=np.arange(5.0))
    done = plot(npz, tmp_path / "bad.png")
    assert done.returncode != 0
    assert "no array 'vctrl'" in done.stderr
