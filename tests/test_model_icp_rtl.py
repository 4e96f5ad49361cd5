import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import calibration as cal
from model.params import Params

ROOT = Path(__file__).resolve().parent.parent


def test_icp_rule_matches_the_rtl(tmp_path):
    sim = tmp_path / "icp.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "rtl" / "icp_calc.sv"),
                    str(ROOT / "tests" / "cases" / "icp_calc_tb.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(sim)], check=True, capture_output=True, text=True, timeout=60)
    assert "timeout" not in done.stdout
    assert re.search(r"(?m)^end$", done.stdout), done.stdout
    cases = [tuple(map(int, m)) for m in re.findall(r"(?m)^icp (\d+) (\d+) (\d+)$", done.stdout)]
    assert len(cases) == 15 * 5
    assert len({d for d, _, _ in cases}) >= 3
    wrong = [(d, code, icp, cal.icp_code(d, code)) for d, code, icp in cases if icp != cal.icp_code(d, code)]
    assert not wrong, wrong
    # the cases span the rule's clamps and its middle
    assert {icp for _, _, icp in cases} >= {0, 31} and len({icp for _, _, icp in cases}) > 10


def curved_table(target, offset, vdd=0.7):
    """32 bands 4.5% apart, band 12 at target x (1 + offset) at mid, gain lower below mid than above."""
    mids = target * (1 + offset) * 1.045 ** (np.arange(32) - 12)
    ring = np.stack([mids * 0.91, mids, mids * 1.13], axis=1)
    return Params(vdd=vdd, rscale=1.0, cscale=1.0, ring_vctrl=vdd * np.array([0.3, 0.5, 0.7]), ring_hz=ring,
                  pump_vctrl=np.array([0.18, vdd - 0.18]), pump_up={0: np.full(2, 16e-6), 31: np.full(2, 47e-6)},
                  pump_dn={0: np.full(2, 16e-6), 31: np.full(2, 47e-6)}, filter_r=15e3, filter_c1=5e-12,
                  filter_c2=125e-15, pfd_reset=60e-12, quad_delay=30e-12, fb_delay=40e-12)


def run_gain_step(tmp_path, p, code):
    table = tmp_path / f"table_{code}.txt"
    table.write_text("".join(" ".join(f"{f:.6e}" for f in row) + "\n" for row in p.ring_hz))
    sim = tmp_path / "gain_step.vvp"
    if not sim.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(sim), "-s", "gain_step_tb", *map(str, sorted((ROOT / "rtl").glob("*.sv"))),
                        str(ROOT / "tests" / "cases" / "gain_step_tb.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(sim), f"+table={table}", f"+code={code}"], capture_output=True, text=True,
                          timeout=120)
    return done


@pytest.mark.parametrize("mhz", [300, 400])
@pytest.mark.parametrize("offset, low", [(0.012, True), (-0.012, False)])
def test_gain_step_matches_the_rtl(tmp_path, mhz, offset, low):
    code = cal.fref_code(mhz)
    fref = mhz * 1e6
    p = curved_table(16 * fref, offset)
    done = run_gain_step(tmp_path, p, code)
    found = re.search(r"(?m)^gain (\d+) (\d+) ([01]) (\d+) (\d+) (\d+)$", done.stdout)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    band, count, rtl_low, d, icp, mid = map(int, found.groups())
    assert band == 12
    assert abs(count - cal.band_count(p, band, fref)) <= 1
    assert abs(mid - cal.ring_count(p, band, cal.TAP_MID * p.vdd, fref)) <= 1
    assert bool(rtl_low) == low == cal.lower_half(p, band, fref)
    # the halves differ by 40%, so a swapped half or a missing factor of 2 is far outside the count's step
    assert abs(d - cal.gain_count(p, band, fref)) <= 4
    assert icp == cal.icp_code(cal.corrected_gain(d, mid, bool(rtl_low)), code)
    # the lower half's correction moves icp here: a pump set from the bare count fails the line above
    assert (icp != cal.icp_code(d, code)) == low


def test_gain_step_bench_refuses_a_short_table(tmp_path):
    p = curved_table(6.4e9, 0.0)
    p.ring_hz = p.ring_hz[:20]
    done = run_gain_step(tmp_path, p, 20)
    assert "table line 21 unread" in done.stdout + done.stderr
    assert not re.search(r"(?m)^gain ", done.stdout)


def test_gain_correction_matches_the_rtl(tmp_path):
    sim = tmp_path / "corr.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "rtl" / "gain_corr.sv"),
                    str(ROOT / "tests" / "cases" / "gain_corr_tb.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(sim)], check=True, capture_output=True, text=True, timeout=60)
    assert re.search(r"(?m)^end$", done.stdout), done.stdout
    cases = [tuple(map(int, m)) for m in re.findall(r"(?m)^corr (\d+) (\d+) ([01]) (\d+)$", done.stdout)]
    assert len(cases) == 9 * 10 * 2
    wrong = [c for c in cases if c[3] != cal.corrected_gain(c[0], c[1], bool(c[2]))]
    assert not wrong, wrong
    # both clamps and the pass-through of the upper half are among the cases
    assert any(c[2] and c[3] == 0 for c in cases) and any(c[2] and c[3] == 4095 for c in cases)
    assert all(c[3] == c[0] for c in cases if not c[2])
