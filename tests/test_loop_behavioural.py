import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "behavioural_cells.spice"
PUMP = "Bcp vss vctrl I="


def start(cells, folder):
    # the stand-ins have 10 ps edges and an instant bias, so 5 ps steps and a short settle
    return subprocess.Popen(
        [sys.executable, str(ROOT / "bench" / "loop.py"), "--corner", "tt", "--cells", str(cells),
         "--dir", str(folder), "--tmax", "5e-12", "--settle", "16"],
        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("loop")
    text = CELLS.read_text()
    assert text.count(PUMP) == 1
    swapped = base / "swapped_pump.spice"
    swapped.write_text(text.replace(PUMP, "Bcp vctrl vss I="))
    procs = {"good": start(CELLS, base / "good"), "swapped": start(swapped, base / "swapped")}
    done = {}
    for name, proc in procs.items():
        out, err = proc.communicate(timeout=300)
        done[name] = (proc.returncode, figures(out), out + err)
    return done


def test_behavioural_loop_locks(runs):
    code, found, log = runs["good"]
    assert code == 0, log
    assert found["locked"] == 1, log
    assert found["preset_band"] == 18, log
    assert found["kvco_ghz_per_v"] == pytest.approx(4.1, rel=0.05), log
    assert found["step_ps"] == pytest.approx(100, abs=2), log
    assert abs(found["phase_offset_ps"]) < 2, log
    assert found["spur_dbc"] < -45, log


def test_swapped_pump_does_not_lock(runs):
    code, found, log = runs["swapped"]
    assert code != 0, log
    assert found["locked"] == 0, log
    assert "spur_dbc" not in found, log
