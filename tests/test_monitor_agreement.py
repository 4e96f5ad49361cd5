import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

import monitor_agreement as agreement  # noqa: E402
from monitor import cases  # noqa: E402

FIGURES = "error_deg = 0.9\ncpu_min = 4.1\n"


def log(change=None, drop=None):
    lines = ["monitor: tt, wire 1, split mode: mon_seq timing {}"]
    for c in cases():
        if c.name == drop:
            continue
        codes = {"000": 32 + int(c.skew // 2), "011": 32 - int(c.skew // 2), "110": 32, "111": 32}
        if change and change[0] == c.name:
            codes[change[1]] += change[2]
        shared = ", 110 and 111 shared from skew +0" if c.shares else ""
        lines.append(f"monitor: {c.name}: skew set {c.skew:+.2f} deg at the source, measured {c.skew:+.3f} deg "
                     f"(spread 0.010) at the monitor's inputs, duty clk 50.00% clkq 50.00%; codes "
                     + " ".join(f"{s}:{v}" for s, v in codes.items())
                     + f"{shared}; reading {c.skew:+.3f} deg, error +0.000 deg")
    return "\n".join(lines) + "\n"


def test_equal_runs_agree():
    full, ff = agreement.read_run(log(), FIGURES)
    split, sf = agreement.read_run(log(), FIGURES)
    text, differ = agreement.table(full, split, ff, sf, "runs")
    assert differ == 0
    # 8 cases of four readings, 4 of two
    assert "Readings compared: 40; differing: 0." in text


@pytest.mark.parametrize("step", [1, -2])
def test_a_differing_code_is_counted_with_its_sign(step):
    full, ff = agreement.read_run(log(), FIGURES)
    split, sf = agreement.read_run(log(change=("seed 2 skew +10", "011", step)), FIGURES)
    text, differ = agreement.table(full, split, ff, sf, "runs")
    assert differ == 1
    assert f"011 differs by {step:+d}" in text
    assert f"by at most {abs(step)} code" in text


def test_a_missing_case_fails():
    with pytest.raises(ValueError, match="missing: seed 3 skew -10"):
        agreement.read_run(log(drop="seed 3 skew -10"), FIGURES)


def test_a_garbled_case_line_fails():
    text = log().replace("codes 000:", "codes 000=", 1).replace("codes 000=", "codes 000:x 000=", 1)
    with pytest.raises(ValueError, match="unparsed"):
        agreement.read_run(text, FIGURES)


def test_missing_figures_fail():
    with pytest.raises(ValueError, match="not error_deg and cpu_min"):
        agreement.read_run(log(), "error_deg = 0.9\n")


def test_unequal_sharing_fails():
    full, ff = agreement.read_run(log(), FIGURES)
    split, sf = agreement.read_run(log(), FIGURES)
    split["skew +5"]["shared"] = None
    with pytest.raises(ValueError, match="shares"):
        agreement.compare(full, split)
