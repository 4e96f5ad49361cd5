import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
PARAMS = ROOT / "tests" / "cases" / "indaq_params_standin.txt"
BENCH = ROOT / "tests" / "cases" / "window_tb.sv"


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    out = tmp_path_factory.mktemp("icarus") / "window.vvp"
    sources = [BENCH, MODEL / "indaq_model.sv", *sorted(MODEL.glob("*_rnm.sv")), *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", f"-I{MODEL}", "-o", str(out), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return out


def run(vvp, vdd_mv, params=PARAMS):
    done = subprocess.run(["vvp", "-n", str(vvp), f"+vdd_mv={vdd_mv}", f"+params={params}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def readings(vvp, vdd_mv, params=PARAMS):
    status, text = run(vvp, vdd_mv, params)
    assert status == 0 and "done" in text, text
    rows = {float(m[1]): (int(m[2]), int(m[3])) for m in re.finditer(r"(?m)^level (\S+) low (\d) high (\d)$", text)}
    assert len(rows) == 8, text
    return rows, float(re.search(r"(?m)^drift (\S+)$", text)[1])


def test_thresholds_at_the_file_vdd(icarus):
    rows, _ = readings(icarus, 700)
    assert [rows[v] for v in (0.21, 0.24, 0.26, 0.35, 0.44, 0.46)] == [(1, 0), (1, 0), (0, 0), (0, 0), (0, 0), (0, 1)]


def test_thresholds_move_with_vdd(icarus):
    # at 0.735 V the thresholds are 0.257 and 0.478 V, at 0.665 V 0.233 and 0.432 V
    rows, _ = readings(icarus, 735)
    assert [rows[v] for v in (0.24, 0.26, 0.46, 0.48, 0.50)] == [(1, 0), (0, 0), (0, 0), (0, 1), (0, 1)]
    rows, _ = readings(icarus, 665)
    assert [rows[v] for v in (0.21, 0.24, 0.26, 0.44)] == [(1, 0), (0, 0), (0, 0), (0, 1)]


def test_thresholds_come_from_the_file(icarus, tmp_path):
    path = tmp_path / "p.txt"
    text = PARAMS.read_text().replace("window_low 0.245", "window_low 0.225").replace("window_high 0.455", "window_high 0.47")
    path.write_text(text)
    rows, _ = readings(icarus, 700, path)
    assert [rows[v] for v in (0.21, 0.24, 0.46, 0.48)] == [(1, 0), (0, 0), (0, 0), (0, 1)]


def test_drift_scales_the_ring(icarus):
    _, drift = readings(icarus, 700)
    assert drift == pytest.approx(1.11, abs=1e-6)


@pytest.mark.parametrize("old, new, why", [
    ("window_low 0.245\n", "", "missing key window_low"),
    ("window_high 0.455\n", "", "missing key window_high"),
    ("window_high 0.455", "window_high 0.2", "do not lie in order"),
    ("window_high 0.455", "window_high 0.75", "do not lie in order"),
    ("window_low 0.245", "window_low -0.25", "must be positive"),
])
def test_bad_window_keys_fail(icarus, tmp_path, old, new, why):
    path = tmp_path / "bad.txt"
    text = PARAMS.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    status, text = run(icarus, 700, path)
    assert status != 0 and why in text, text
