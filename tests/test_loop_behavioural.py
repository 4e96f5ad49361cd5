import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "behavioural_cells.spice"
PUMP = "Bcp vss vctrl I="


def run(cells, folder, *extra):
    done = subprocess.run(
        [sys.executable, str(ROOT / "bench" / "loop.py"), "--corner", "tt", "--cells", str(cells),
         "--dir", str(folder), *extra],
        cwd=ROOT, capture_output=True, text=True)
    return done.returncode, figures(done.stdout), done.stdout + done.stderr


def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("loop")
    text = CELLS.read_text()
    assert text.count(PUMP) == 1
    swapped = base / "swapped_pump.spice"
    swapped.write_text(text.replace(PUMP, "Bcp vctrl vss I="))
    # one bench at a time: the split bench runs its two transistor runs at once
    return {"good": run(CELLS, base / "good"), "swapped": run(swapped, base / "swapped"),
            # the stand-ins have 10 ps edges and an instant bias, so 5 ps steps and a short settle
            "full": run(CELLS, base / "full", "--mode", "full", "--tmax", "5e-12", "--settle", "16")}


def test_split_loop_locks(runs):
    code, found, log = runs["good"]
    assert code == 0, log
    assert found["locked"] == 1, log
    assert found["settle_locked"] == 1, log
    assert found["preset_band"] == 18, log
    assert found["kvco_ghz_per_v"] == pytest.approx(4.1, rel=0.05), log
    assert found["step_ps"] == pytest.approx(100, abs=1), log
    assert abs(found["phase_offset_ps"]) < 3, log
    assert found["ring_periods_min"] == found["ring_periods_max"] == 16, log
    assert found["error_gap_start_ps"] == pytest.approx(40, abs=1), log
    assert abs(found["error_gap_end_ps"]) < 20, log
    assert found["vctrl_late_minus_early_mv"] > 0, log
    assert found["spur_dbc"] < -45, log
    for run_name in ("settle", "late", "early"):
        assert found[f"{run_name}_time_steps"] > 0, log
        assert f"{run_name}_cpu_min" in found, log
    assert "mon_preset_cpu_min" in found, log
    assert "bench_cpu_min" in found, log


def test_split_loop_names_each_run(runs):
    _, _, log = runs["good"]
    assert "loop: step_ps from the settling run" in log
    assert "loop: spur_dbc from the transistor runs" in log
    assert "loop: late_cpu_min from the transistor late run" in log
    assert "loop: preset_band from the ring measurement" in log


def test_swapped_pump_does_not_lock(runs):
    code, found, log = runs["swapped"]
    assert code != 0, log
    assert found["locked"] == 0, log
    assert "drives vctrl the wrong way" in log
    assert "late_cpu_min" not in found and "spur_dbc" not in found, log


def test_full_mode_locks(runs):
    code, found, log = runs["full"]
    assert code == 0, log
    assert found["locked"] == 1, log
    assert found["step_ps"] == pytest.approx(100, abs=2), log
    assert abs(found["phase_offset_ps"]) < 2, log
    assert found["spur_dbc"] < -45, log
