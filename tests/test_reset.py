import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "reset.py"
sys.path.insert(0, str(ROOT / "tb"))

import reset  # noqa: E402


def run(tmp_path, rtl):
    return subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl), "--work", str(tmp_path / "work")],
                          capture_output=True, text=True, cwd=ROOT)


def patched(tmp_path, name):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "cases" / name
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "rtl"


def count(out):
    lines = [l for l in out.splitlines() if l.startswith("unknown_outputs = ")]
    assert len(lines) == 1
    return int(lines[0].split("=")[1])


def test_reset_leaves_no_unknown_output(tmp_path):
    done = run(tmp_path, ROOT / "rtl")
    assert done.returncode == 0, done.stderr
    assert count(done.stdout) == 0


def test_undriven_output_counts_one_bit(tmp_path):
    done = run(tmp_path, patched(tmp_path, "reset_pready_undriven.patch"))
    assert done.returncode == 0, done.stderr
    assert count(done.stdout) == 1
    assert "unknown pready" in done.stdout


def test_register_without_reset_counts_its_bits(tmp_path):
    done = run(tmp_path, patched(tmp_path, "reset_icp_unreset.patch"))
    assert done.returncode == 0, done.stderr
    assert count(done.stdout) == 10
    assert "unknown icp[4]" in done.stdout and "unknown prdata[0]" in done.stdout


def test_missing_rtl_fails(tmp_path):
    done = run(tmp_path, tmp_path / "no_rtl")
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "indaq_ctrl.sv").write_text((rtl / "indaq_ctrl.sv").read_text().replace("endmodule", ""))
    done = run(tmp_path, rtl)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_output_without_its_end_fails():
    with pytest.raises(SystemExit):
        reset.parse("samples = 264\nunknown_outputs = 0\n")


def test_output_with_a_short_run_fails():
    with pytest.raises(SystemExit):
        reset.parse("samples = 12\nunknown_outputs = 0\nreset test complete\n")


def test_output_with_two_counts_fails():
    with pytest.raises(SystemExit):
        reset.parse("samples = 264\nunknown_outputs = 0\nunknown_outputs = 3\nreset test complete\n")


def test_output_parsed():
    assert reset.parse("samples = 264\nunknown_outputs = 4\nreset test complete\n") == 4
