import re
import subprocess
from pathlib import Path

from model import calibration as cal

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
